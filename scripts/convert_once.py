#!/usr/bin/env python3
"""One conversion of the whole converter at the typical corner, from the built netlists."""
import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kaistep.codes import ideal_code  # noqa: E402
from kaistep.converter import ROOT, Converter  # noqa: E402

# Every leaf is drawn, so its extraction stands in for its schematic.
LEAVES = [ROOT / "build/extracted" / f"{leaf}.spice"
          for leaf in ("kaistep_dac", "kaistep_comparator", "kaistep_driver", "kaistep_bootstrap",
                       "kaistep_input_switch", "kaistep_top_switch")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vd", type=float, default=0.3, help="differential input in volts")
    parser.add_argument("--folder", default="build/run/convert_tt")
    arguments = parser.parse_args()

    folder = ROOT / arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    header = folder / "header.spice"
    header.write_text(f".lib {library} tt\n.temp 27\n.param vdd=1.8 vrefp=1.3 vrefm=0.3 vcm=0.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(leaf.read_text() for leaf in LEAVES))

    started = time.time()
    converter = Converter(header, netlist, folder, vdd=1.8, vcm=0.8, conversions=1)
    code = converter.convert(arguments.vd)
    print(f"input {arguments.vd * 1e3:+.2f} mV at tt: code {code}, ideal {ideal_code(arguments.vd)}, "
          f"{time.time() - started:.0f} s")


if __name__ == "__main__":
    main()

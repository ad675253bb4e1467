#!/usr/bin/env python3
"""Draws the datasheet's wake-up codes and power split from one signoff run of the converter.

Usage: scripts/plot_datasheet.py SPEC_FOLDER [FIGURE_FOLDER]
SPEC_FOLDER is a run's spec/ folder (build/signoff/kaistep/spec after make test).
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kaistep.codes import MeasureError, columns, conversions, read_table  # noqa: E402

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}     # corner and its VDDA
REFERENCES = {"VREFP": 1.3, "VREFM": 0.3, "VCM": 0.8}
PD_FALLS = 500e-9                                            # in the wake-up deck
FIGURE_LIMIT = 100_000


def wakeup_codes(spec):
    found = {}
    for corner, vdd in CORNERS.items():
        found[corner] = conversions(read_table(spec / "wakeup" / corner / "codes.txt", columns()), vdd)
        if len(found[corner]) != 4:
            raise MeasureError(f"wakeup at {corner}: {len(found[corner])} conversions, 4 expected")
    return found


def power_split(spec):
    """Power of each supply and reference (uW) at every corner, from dc_codes' printed currents."""
    split = {}
    for corner, vdd in CORNERS.items():
        log = (spec / "dc_codes" / corner / "command.log").read_text()
        currents = {}
        for name in ("vdda", "vrefp", "vrefm", "vcm"):
            values = re.findall(rf"(?m)^i_{name} = (\S+)$", log)
            if len(values) != 1:
                raise MeasureError(f"dc_codes at {corner} printed i_{name} {len(values)} times")
            currents[name] = abs(float(values[0]))
        levels = {"vdda": vdd, "vrefp": REFERENCES["VREFP"], "vrefm": REFERENCES["VREFM"], "vcm": REFERENCES["VCM"]}
        split[corner] = {name.upper(): 1e6 * levels[name] * current for name, current in currents.items()}
    return split


def draw_wakeup(found, path):
    figure, axes = plt.subplots(figsize=(5, 3))
    # Equal codes at two corners would hide one line, so each has its own style and size.
    for corner, marker, style, size in zip(CORNERS, "osd", ("-", "--", ":"), (11, 7, 5)):
        times = [(instant - PD_FALLS) * 1e6 for instant, _, _ in found[corner]]
        axes.plot(times, [code for _, _, code in found[corner]], marker=marker, linestyle=style,
                  markersize=size, markerfacecolor="none", label=corner)
    axes.set_xlabel("sampling instant after PD falls (µs)")
    axes.set_ylabel("code")
    axes.set_title("Codes after a wake from empty bootstraps, input at code 900", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def draw_power(split, path):
    figure, axes = plt.subplots(figsize=(5.5, 3))
    bottom = [0.0] * len(CORNERS)
    for name in ("VDDA", "VREFP", "VREFM", "VCM"):
        values = [split[corner][name] for corner in CORNERS]
        axes.bar(list(CORNERS), values, bottom=bottom, label=name)
        bottom = [low + value for low, value in zip(bottom, values)]
    axes.set_ylabel("power at 1 MS/s (µW)")
    axes.set_title("Analog power by supply and reference, dc_codes", fontsize=9)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1))
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    spec = Path(sys.argv[1])
    folder = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc")
    found, split = wakeup_codes(spec), power_split(spec)
    for corner in CORNERS:
        print(f"{corner}: codes after PD falls " + " ".join(str(code) for _, _, code in found[corner])
              + "; power " + ", ".join(f"{name} {value:.2f} uW" for name, value in split[corner].items()))
    paths = [folder / "kaistep_wakeup_codes.png", folder / "kaistep_power.png"]
    draw_wakeup(found, paths[0])
    draw_power(split, paths[1])
    for path in paths:
        if path.stat().st_size > FIGURE_LIMIT:
            raise MeasureError(f"{path} is {path.stat().st_size} bytes, over {FIGURE_LIMIT}")
        print(f"wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"plot_datasheet: {error}")

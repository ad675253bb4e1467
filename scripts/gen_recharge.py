#!/usr/bin/env python3
"""Types out benches/recharge.spice: each bootstrap's charge at the second tracking after wake-up."""
import sys

BOOTSTRAPS = (["bootp", "bootn", "top"]
              + [f"drv{side}{group}" for side in "pn" for group in [*range(8, -1, -1), "d"]])
SECOND = "{tstart+tconv-tclk}"
FOURTH = "{tstart+3*tconv-tclk}"

HEADER = """\
* Typed out by scripts/gen_recharge.py; edit the script, not this file.
* Charge of each bootstrap capacitor when the second conversion's tracking starts, as a share
* of its charge at the same instant of the fourth conversion, when it has settled. Comparing
* the same instant keeps each bootstrap in the same phase, because a capacitor that is across
* its switch's gate has shared charge with it. Each plate is measured on its own: a par()
* expression would need a vector that the deck's .save lines leave out."""


def text():
    lines = HEADER.splitlines()
    lines += [f".save v(xcore.xanalog.x{name}.cap_top) v(xcore.xanalog.x{name}.cap_bot)" for name in BOOTSTRAPS]
    for name in BOOTSTRAPS:
        lines += ["",
                  f".meas tran top_{name} find v(xcore.xanalog.x{name}.cap_top) at={SECOND}",
                  f".meas tran bot_{name} find v(xcore.xanalog.x{name}.cap_bot) at={SECOND}",
                  f".meas tran settled_top_{name} find v(xcore.xanalog.x{name}.cap_top) at={FOURTH}",
                  f".meas tran settled_bot_{name} find v(xcore.xanalog.x{name}.cap_bot) at={FOURTH}",
                  f".meas tran boot_{name}_pct param='100*(top_{name}-bot_{name})"
                  f"/(settled_top_{name}-settled_bot_{name})'"]
    least = f"boot_{BOOTSTRAPS[0]}_pct"
    for name in BOOTSTRAPS[1:]:
        least = f"min({least}, boot_{name}_pct)"
    lines += ["", "* LEAST CHARGED", f".meas tran boot_charge_min_pct param='{least}'"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    with open(sys.argv[1], "w") as handle:
        handle.write(text())

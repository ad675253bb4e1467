"""Reads the wake-up deck's codes.txt and prints its figures."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kaistep.codes import MeasureError, columns, conversions, read_table  # noqa: E402


def wakeup(found, expected):
    if len(found) != expected:
        raise MeasureError(f"{len(found)} conversions after PD fell, {expected} expected")
    for number, (instant, vd, code) in enumerate(found, 1):
        print(f"conversion {number} sampled at {instant * 1e9:.1f} ns: input {vd * 1e3:+.2f} mV, code {code}")
    settled = found[-1][2]
    print(f"code_error_lsb = {abs(found[1][2] - settled)}")


def main():
    mode, expected = sys.argv[1], int(sys.argv[2])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(sys.argv[3])
    found = conversions(read_table(folder / "codes.txt", columns()), vdd)
    {"wakeup": wakeup}[mode](found, expected)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"codes_post: {error}")

"""The controller's self-checking bench around the SV model and its Icarus reset test."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kaistep.sv_model import SvModelError as BenchError, run  # noqa: E402

PARAMETERS = Path("tests/cases/model_nominal.txt")
MODEL = ["model/kaistep_adc_top.sv", "model/kaistep_adc.sv", "rtl/kaistep_sar.sv"]
RUNS = {
    "kaistep_logic_tb": (["model/kaistep_logic_tb.sv"] + MODEL, "failures", "FAIL "),
    "kaistep_reset_tb": (["model/kaistep_reset_tb.sv", "rtl/kaistep_sar.sv"], "reset_unknown_outputs",
                         "UNKNOWN "),
}


def figure(output, name, marker):
    """The count on the bench's last line, which must agree with the lines that it reports."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    lines = [line for line in lines if "$finish called at" not in line]
    if any(word in output for word in ("FATAL", "ERROR", "Error")):
        raise BenchError(f"the run reported an error before its {name} line")
    if not lines:
        raise BenchError(f"no output, so no {name} line")
    match = re.fullmatch(rf"{name} = (\d+)", lines[-1])
    if not match:
        raise BenchError(f"last line is '{lines[-1]}', not '{name} = N'")
    value = int(match.group(1))
    reported = sum(1 for line in lines if line.startswith(marker))
    if marker == "FAIL " and reported != value:
        raise BenchError(f"{name} = {value}, but {reported} failures are listed")
    if marker == "UNKNOWN " and (reported > 0) != (value > 0):
        raise BenchError(f"{name} = {value} disagrees with {reported} listed samples")
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    if not PARAMETERS.is_file():
        print(f"logic: {PARAMETERS} is missing", file=sys.stderr)
        return 1

    status = 0
    for top, (sources, name, marker) in RUNS.items():
        program = folder / f"{top}.vvp"
        try:
            run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program)] + sources,
                f"iverilog {top}")
            output = run(["vvp", "-n", str(program), f"+parameters={PARAMETERS.resolve()}"],
                         f"vvp {top}")
            (folder / f"{top}.log").write_text(output)
            value = figure(output, name, marker)
        except BenchError as error:
            print(f"logic: {top}: {error}", file=sys.stderr)
            status = 1
            continue
        for line in output.splitlines():
            if line.startswith(marker):
                print(line, file=sys.stderr)
        print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())

"""Codes of the real-number SystemVerilog model of the converter, run in Icarus Verilog."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model/kaistep_dc_tb.sv", "model/kaistep_adc_top.sv", "model/kaistep_adc.sv",
           "rtl/kaistep_sar.sv"]
TIMEOUT_S = 600
CODE_LINE = re.compile(r"code ([01]{10})")


class SvModelError(RuntimeError):
    pass


def run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SvModelError(f"{what}: {error}") from None
    if result.returncode != 0:
        raise SvModelError(f"{what} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    if "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise SvModelError(f"{what} reported a failure:\n{result.stdout}")
    return result.stdout


def read_codes(output, count):
    """Codes printed by kaistep_dc_tb; every line must be a code or the closing count."""
    codes = []
    closed = False
    for line in output.splitlines():
        line = line.strip()
        if not line or "$finish called at" in line:
            continue
        match = CODE_LINE.fullmatch(line)
        if match:
            codes.append(int(match.group(1), 2))
        elif line.startswith("code "):
            raise SvModelError(f"unknown or malformed code: {line}")
        elif line == f"conversions = {count}":
            closed = True
        else:
            raise SvModelError(f"unexpected line from the testbench: {line}")
    if not closed or len(codes) != count:
        raise SvModelError(f"{len(codes)} codes for {count} inputs")
    return codes


def sv_codes(parameter_file, differential_inputs_volts, folder, seed=1):
    """Code of one conversion for each differential input, held for its whole conversion."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs = [float(value) for value in differential_inputs_volts]
    if not inputs:
        raise SvModelError("no inputs")
    parameter_file = Path(parameter_file).resolve()
    if not parameter_file.is_file():
        raise SvModelError(f"{parameter_file} is missing")

    input_file = folder / "sv_inputs.txt"
    input_file.write_text("".join(f"{value:.9e}\n" for value in inputs))
    program = folder / "kaistep_dc_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", "kaistep_dc_tb", "-o", str(program)]
        + [str(ROOT / source) for source in SOURCES], "iverilog")
    output = run(["vvp", "-n", str(program), f"+parameters={parameter_file}",
                  f"+inputs={input_file.resolve()}", f"+seed={int(seed)}"], "vvp")
    return read_codes(output, len(inputs))

"""Eight dc conversions of the whole converter, then both models on the same inputs."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kaistep.codes import MeasureError, columns, conversions, ideal_code, read_table  # noqa: E402
from kaistep.converter import deck_lines, signoff_paths  # noqa: E402
from kaistep.model import Model  # noqa: E402
from kaistep.ngshared import SimulationError, batch  # noqa: E402
from kaistep.parameters import measure, print_report  # noqa: E402
from kaistep.sv_model import sv_codes  # noqa: E402

DECK = Path(__file__).resolve().parent / "dc_codes.sp"
CONVERSIONS = 8
MODEL_SEED = 1
MEASURES = ["i_vdda", "i_vrefp", "i_vrefm", "i_vcm", "analog_power_uw", "start_control_sum_v"]


def run_deck(header, netlist, folder):
    """The converter deck; returns its measures."""
    log = batch(folder, "dc_codes", "\n".join(deck_lines(DECK, header, netlist, folder)) + "\n", timeout=1800)
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", log):
        found.setdefault(name, []).append(value)
    measures = {}
    for name in MEASURES:
        if len(found.get(name, [])) != 1:
            raise MeasureError(f"the converter deck printed {name} {len(found.get(name, []))} times")
        measures[name] = float(found[name][0])
    return measures


def main():
    header, netlist, folder = signoff_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm, vrefp, vrefm = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VCM", "VREFP", "VREFM"))

    # TRANSISTORS
    measures = run_deck(header, netlist, folder)
    found = conversions(read_table(folder / "codes.txt", columns()), vdd)
    if len(found) != CONVERSIONS:
        raise MeasureError(f"{len(found)} conversions found, {CONVERSIONS} expected")
    inputs = [vd for _, vd, _ in found]
    codes = [code for _, _, code in found]

    # MODELS
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    parameters, report = measure(header, netlist, folder, vdd, vcm, vrefp, vrefm,
                                 f"parameter run of kaistep_analog in dc_codes at {corner}, nominal devices")
    parameters.write(folder / "parameters.txt")
    print_report(parameters, report)
    model = Model(parameters, MODEL_SEED)
    model_codes = [int(model.convert(vcm + vd / 2, vcm - vd / 2)) for vd in inputs]
    sv_model_codes = sv_codes(folder / "parameters.txt", inputs, folder, seed=MODEL_SEED)
    if len(sv_model_codes) != CONVERSIONS:
        raise MeasureError(f"the SV model gave {len(sv_model_codes)} codes, {CONVERSIONS} expected")

    for number, (instant, vd, code) in enumerate(found):
        print(f"conversion {number + 1} sampled at {instant * 1e9:.1f} ns: input {vd * 1e3:+.2f} mV, code {code}, "
              f"ideal {ideal_code(vd)}, model {model_codes[number]}, SV model {sv_model_codes[number]}")
    for name in MEASURES:
        print(f"{name} = {measures[name]:.6g}")
    print(f"code_error_lsb = {max(abs(code - ideal_code(vd)) for vd, code in zip(inputs, codes))}")
    print(f"model_error_lsb = {max(abs(mine - code) for mine, code in zip(model_codes, codes))}")
    print(f"sv_model_error_lsb = {max(abs(mine - code) for mine, code in zip(sv_model_codes, codes))}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        sys.exit(f"dc_codes: {error}")

"""SNDR of the converter's model on a coherent record near Nyquist, from one parameter file."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kaistep.model import Model, Parameters  # noqa: E402
from kaistep.converter import signoff_paths  # noqa: E402
from kaistep.parameters import measure, print_parameters, print_report  # noqa: E402
from kaistep.spectrum import coherent_sine, enob, sndr_db  # noqa: E402

SEED = 1


def _parameters(parameters):
    return parameters if isinstance(parameters, Parameters) else Parameters.read(parameters)


def sndr_figures(parameters, seed=SEED):
    """sndr_db and enob of the 4096-point record at -0.5 dBFS, offset and gain fitted out."""
    parameters = _parameters(parameters)
    vd, cycles = coherent_sine()
    codes = Model(parameters, seed).convert(parameters.vcm + vd / 2, parameters.vcm - vd / 2)
    sndr = sndr_db(codes, cycles)
    return {"sndr_db": sndr, "enob": enob(sndr), "cycles": cycles, "points": vd.size}


def main(parameters, seed=SEED, quiet=False):
    parameters = _parameters(parameters)
    figures = sndr_figures(parameters, seed)
    if not quiet:
        print_parameters(parameters)
    print(f"record: {figures['points']} points, {figures['cycles']} cycles, -0.5 dBFS, noise seed {seed}")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"enob = {figures['enob']:.4f}")
    return figures


def bench():
    """Under signoff: the parameter run of this corner and sample, then the record on the model.

    The sample's seed draws the transistors' mismatch and the model's comparator noise alike.
    """
    header, netlist, folder = signoff_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm, vrefp, vrefm = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VCM", "VREFP", "VREFM"))
    seed = int(os.environ["SIGNOFF_SEED"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    parameters, report = measure(header, netlist, folder, vdd, vcm, vrefp, vrefm,
                                 f"parameter run of kaistep_analog in the model bench at {corner}, seed {seed}")
    parameters.write(folder / "parameters.txt")
    print_report(parameters, report)
    main(parameters, seed, quiet=True)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("parameter_file", nargs="?", help="a parameter file; without one, run under signoff")
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args()
    if arguments.parameter_file:
        main(arguments.parameter_file, arguments.seed)
    else:
        bench()

#!/usr/bin/env python3
"""Code-density linearity and a long spectrum of the model at each parameter file."""
import argparse
import datetime
import shlex
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kaistep.model import Model, ParameterError, Parameters  # noqa: E402
from kaistep.spectrum import code_density, coherent_sine, enob, near_nyquist, sndr_db, spectrum_dbfs  # noqa: E402

SEED = 1
DENSITY_POINTS = 1 << 22
DENSITY_PEAK_V = 1.02             # overdrives both end codes at every weight spread we expect
SPECTRUM_POINTS = 1 << 16
FIGURE_LIMIT = 100_000            # bytes


def corner_name(path):
    path = Path(path)
    return path.parent.name if path.name == "parameters.txt" else path.stem


def convert(parameters, vd):
    return Model(parameters, SEED).convert(parameters.vcm + vd / 2, parameters.vcm - vd / 2)


def measure(parameters):
    samples = np.arange(DENSITY_POINTS)
    cycles = near_nyquist(DENSITY_POINTS)
    overdriven = DENSITY_PEAK_V * np.sin(2 * np.pi * cycles * samples / DENSITY_POINTS + 0.3)
    codes, dnl, inl = code_density(convert(parameters, overdriven))

    vd, cycles = coherent_sine(SPECTRUM_POINTS)
    record = convert(parameters, vd)
    sndr = sndr_db(record, cycles)
    power = spectrum_dbfs(record)
    spurs = power.copy()
    spurs[[0, cycles]] = -np.inf
    return {"codes": codes, "dnl": dnl, "inl": inl, "power": power, "cycles": cycles, "sndr": sndr,
            "enob": enob(sndr), "sfdr": power[cycles] - spurs.max(), "missing": int(np.sum(dnl <= -0.9))}


# FIGURES
def plot(name, result, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    Path(folder).mkdir(parents=True, exist_ok=True)
    written = []
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    upper.plot(result["codes"], result["dnl"], linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(result["codes"], result["inl"], linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"Model at {name}, code density of {DENSITY_POINTS} samples, seed {SEED}", fontsize=9)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    written.append(Path(folder) / "kaistep_inl_dnl.png")
    figure.savefig(written[-1], dpi=80)
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    frequency = np.arange(result["power"].size) / SPECTRUM_POINTS * 1e3      # kHz at 1 MS/s
    axes.plot(frequency, result["power"], linewidth=0.4)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"Model at {name}, {SPECTRUM_POINTS} points, -0.5 dBFS, SNDR {result['sndr']:.2f} dB, "
                   f"seed {SEED}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    written.append(Path(folder) / "kaistep_spectrum.png")
    figure.savefig(written[-1], dpi=80)
    plt.close(figure)

    for path in written:
        if path.stat().st_size > FIGURE_LIMIT:
            raise RuntimeError(f"{path} is {path.stat().st_size} bytes, over {FIGURE_LIMIT}")
    return written


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("files", nargs="*", help="parameter files, one a corner")
    parser.add_argument("--worst", help="corner whose figures are drawn")
    parser.add_argument("--figures", default="doc", help="folder for the two PNGs")
    arguments = parser.parse_args()
    if not arguments.files:
        print("linearity: no parameter file given", file=sys.stderr)
        return 1

    failed = 0
    results = {}
    for path in arguments.files:
        name = corner_name(path)
        try:
            parameters = Parameters.read(path)
        except (OSError, ParameterError) as error:
            print(f"linearity: FAILED {path}: {error}", file=sys.stderr)
            failed += 1
            continue
        if name in results:
            print(f"linearity: FAILED {path}: corner {name} is given twice", file=sys.stderr)
            failed += 1
            continue
        results[name] = (parameters, measure(parameters))

    command = "python3 scripts/linearity.py " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    print(f"Run `{command}` on {datetime.date.today().isoformat()}, noise seed {SEED}.")
    print(f"Code density from {DENSITY_POINTS} samples of a {DENSITY_PEAK_V} V peak sine, codes 1 to 1022. "
          f"Spectrum from {SPECTRUM_POINTS} points at -0.5 dBFS near Nyquist.")
    print()
    print("| corner | SNDR (dB) | ENOB | SFDR (dB) | DNL min | DNL max | INL min | INL max | missing codes |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, (parameters, result) in results.items():
        print(f"| {name} | {result['sndr']:.2f} | {result['enob']:.3f} | {result['sfdr']:.1f} "
              f"| {result['dnl'].min():+.3f} | {result['dnl'].max():+.3f} "
              f"| {result['inl'].min():+.3f} | {result['inl'].max():+.3f} | {result['missing']} |")
    print()
    for name, (parameters, _) in results.items():
        print(f"- {name}: {parameters.source}")

    worst = arguments.worst
    if worst is None and len(arguments.files) == 1 and results:
        worst = next(iter(results))
    if worst is not None:
        if worst not in results:
            print(f"linearity: FAILED worst corner {worst} has no result", file=sys.stderr)
            failed += 1
        else:
            paths = plot(worst, results[worst][1], arguments.figures)
            print(f"\nThe figures {' and '.join(str(path) for path in paths)} are drawn at {worst}.")
    elif results:
        print("linearity: FAILED no --worst corner named among several, so no figure is drawn", file=sys.stderr)
        failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

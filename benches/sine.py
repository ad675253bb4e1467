"""A coherent sine near Nyquist through the whole converter, and the model at the same sampling instants."""
import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kaistep.codes import MeasureError, crossings  # noqa: E402
from kaistep.converter import (COMPARISON_CYCLES, CYCLES, FIRST_CONVERSION, PERIOD, Converter,  # noqa: E402
                               signoff_paths)
from kaistep.model import Model  # noqa: E402
from kaistep.ngshared import SimulationError  # noqa: E402
from kaistep.parameters import measure_in_child  # noqa: E402
from kaistep.spectrum import FULL_SCALE_V, LEVEL_DBFS, PHASE, near_nyquist, sndr_db  # noqa: E402

CONVERSIONS = 64
SAMPLING_CYCLE = 4                # TOPSW falls at the edge that starts this cycle
DECISION_RELTOL = 1e-4
MODEL_SEED = 1
PROBES = ["v(xcore.topsw)", "v(in_p)", "v(in_n)"]


def sine_input(conversions):
    """The differential input (volts against time) and its cycles.

    At the controller's nominal sampling instants it gives exactly the samples of
    kaistep.spectrum.coherent_sine(conversions).
    """
    cycles = near_nyquist(conversions)
    amplitude = FULL_SCALE_V * 10 ** (LEVEL_DBFS / 20)
    frequency = cycles / (conversions * CYCLES * PERIOD)
    first = FIRST_CONVERSION + SAMPLING_CYCLE * PERIOD

    def differential(instant):
        return amplitude * math.sin(2 * math.pi * frequency * (instant - first) + PHASE)

    return differential, cycles


def sampling_instants(times, topsw, vdd, conversions):
    """Each conversion's sampling instant, the falling edge of TOPSW inside its own 16 cycles."""
    falls = np.array(crossings(np.asarray(times), np.asarray(topsw), vdd / 2, rising=False))
    instants = []
    for index in range(conversions):
        start = FIRST_CONVERSION + index * CYCLES * PERIOD
        inside = falls[(falls >= start) & (falls < start + CYCLES * PERIOD)]
        if inside.size != 1:
            raise MeasureError(f"TOPSW falls {inside.size} times in conversion {index}")
        instants.append(float(inside[0]))
    return instants


def fitted_phase(record, cycles):
    """Phase (radians) of the sine fitted at the record's known frequency, as in coherent_sine."""
    angle = 2 * np.pi * cycles * np.arange(len(record)) / len(record)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, np.asarray(record, dtype=float), rcond=None)
    return math.atan2(cosine, sine)


def lag(record, reference, cycles):
    """Time (seconds) by which `record` trails `reference`, both sampled once a conversion."""
    turn = (fitted_phase(reference, cycles) - fitted_phase(record, cycles)) / (2 * math.pi)
    turn -= round(turn)
    return turn * len(record) * CYCLES * PERIOD / cycles


def main(conversions):
    header, netlist, folder = signoff_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm, vrefp, vrefm = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VCM", "VREFP", "VREFM"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    differential, cycles = sine_input(conversions)

    # TRANSISTORS
    started = time.process_time()
    converter = Converter(header, netlist, folder, vdd, vcm, conversions=conversions,
                          decision_reltol=DECISION_RELTOL, comparison_cycles=COMPARISON_CYCLES,
                          differential=differential, saved=PROBES)
    codes = [converter.convert() for _ in range(conversions)]
    seconds = time.process_time() - started

    times = converter.spice.vector("time")
    instants = sampling_instants(times, converter.spice.vector("v(xcore.topsw)"), vdd, conversions)
    difference = np.subtract(converter.spice.vector("v(in_p)"), converter.spice.vector("v(in_n)"))
    inputs = np.interp(instants, times, difference)

    # MODEL
    # The converter holds this process's libngspice, so the parameter run has a process of its own.
    parameters, report = measure_in_child(header, netlist, folder, vdd, vcm, vrefp, vrefm,
                                          f"parameter run of kaistep_analog in the sine bench at {corner}")
    print(report, end="")
    model_codes = Model(parameters, MODEL_SEED).convert(vcm + inputs / 2, vcm - inputs / 2)

    # RESULTS
    print(f"record: {conversions} conversions, {cycles} cycles, {LEVEL_DBFS} dBFS, comparisons at reltol "
          f"{DECISION_RELTOL:g}, model noise seed {MODEL_SEED}")
    for number, (instant, vd, code, mine) in enumerate(zip(instants, inputs, codes, model_codes)):
        print(f"conversion {number} sampled at {instant * 1e9:.3f} ns: input {vd * 1e3:+.3f} mV, "
              f"code {code}, model {mine}")
    # The bottom plates track through the 1 kohm sources, so the sampled charge trails the input
    # at TOPSW, and near Nyquist that alone moves codes by several LSB against the model. The
    # model is run again on the input that much earlier to tell the two apart.
    delay = lag(codes, model_codes, cycles)
    earlier = np.array([differential(instant - delay) for instant in instants])
    earlier_codes = Model(parameters, MODEL_SEED).convert(vcm + earlier / 2, vcm - earlier / 2)
    print(f"the transistors' codes trail the model's by {delay * 1e9:.2f} ns (phase of the fitted sines); "
          f"with the model's input taken that much earlier the codes differ by at most "
          f"{int(np.max(np.abs(np.subtract(earlier_codes, codes))))} LSB")
    print(f"sndr_db = {sndr_db(codes, cycles):.3f}")
    print(f"model_sndr_db = {sndr_db(model_codes, cycles):.3f}")
    print(f"model_code_difference_lsb = {int(np.max(np.abs(np.subtract(model_codes, codes))))}")
    print(f"cpu_s = {seconds:.1f}")


def record_length(text):
    conversions = int(text)
    if conversions < 4:
        raise argparse.ArgumentTypeError("a sine fit needs at least 4 conversions")
    return conversions


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--conversions", type=record_length, default=CONVERSIONS,
                        help="record length; the number of cycles follows it, so any length stays coherent")
    try:
        main(parser.parse_args().conversions)
    except (MeasureError, SimulationError) as error:
        sys.exit(f"sine: {error}")

"""The converter under one mismatch draw: its settled code after a wake from empty, and its offset."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kaistep.converter import LSB, Converter, SimulationError, signoff_paths  # noqa: E402
from kaistep.weights import OFFSET_FORCE, OFFSET_SPAN, RESOLUTION, bisect, ideal_threshold  # noqa: E402

# The wake-up deck's input, the middle of code 900.
INPUT = 388.5 * LSB
CONVERSIONS = 4
FIGURES = ("settled_code", "converted", "offset_lsb")


class Stopped(RuntimeError):
    pass


def rises(converter, name):
    time = np.array(converter.spice.vector("time"))
    level = np.array(converter.spice.vector(name)) > converter.vdd / 2
    return time[1:][level[1:] & ~level[:-1]]


def waveform_facts(converter):
    done = rises(converter, "v(done)")
    listed = ", ".join(f"{instant * 1e9:.1f}" for instant in done) or "none"
    bits = " ".join(f"{converter.spice.last(f'v(code{bit})'):.2f}" for bit in range(9, -1, -1))
    return [f"DONE rose at (ns): {listed}",
            f"at {converter.spice.now() * 1e9:.1f} ns: DONE {converter.spice.last('v(done)'):.3f} V, "
            f"DEC {converter.spice.last('v(dec)'):.3f} V, CODE[9:0] {bits} V"]


def guarded(call, *arguments):
    """The call's result, or Stopped where DONE is missing or an output is undecided."""
    try:
        return call(*arguments)
    except SimulationError as error:
        # Failures of ngspice itself are errors of the run, not of the converter.
        if str(error).startswith(("ngspice failed", "the transient stopped")):
            raise
        raise Stopped(str(error)) from None


def convert(converter, vd):
    return guarded(converter.convert, vd)


def decide(converter, vd_lsb, force):
    decision = guarded(converter.decide, vd_lsb * LSB, force << 1)
    if converter.spice.last("v(done)") < converter.vdd / 2:
        raise Stopped(f"no DONE in test-mode conversion {converter.index - 1}")
    return decision


# BENCH
def bench():
    header, netlist, folder = signoff_paths()
    vdd, vcm = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCM"])
    converter = Converter(header, netlist, folder, vdd, vcm, precharge=False, conversions=24)

    try:
        codes = []
        for number in range(1, CONVERSIONS + 1):
            codes.append(convert(converter, INPUT))
            print(f"conversion {number} after PD fell: code {codes[-1]}")
        print(f"settled_code = {codes[-1]}")
        print(f"wakeup_error_lsb = {abs(codes[1] - codes[-1])}")

        ideal = ideal_threshold(OFFSET_FORCE)
        found = bisect(lambda vd_lsb, force: decide(converter, vd_lsb, force), OFFSET_FORCE,
                       ideal - OFFSET_SPAN, ideal + OFFSET_SPAN, RESOLUTION)
    except Stopped as stop:
        print(f"the converter stopped converting: {stop}")
        for line in waveform_facts(converter):
            print(line)
        print("converted = 0")
        return
    print(f"threshold of FORCE[9:1] {OFFSET_FORCE}: {found:+.3f} LSB, {converter.conversions} conversions")
    print(f"offset_lsb = {found - ideal:.3f}")
    print("converted = 1")


# REPORT
def figures(log):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log):
        found[name] = float(value)
    return found


def wakeup_settled(folder):
    """The wake-up deck's fourth code at this corner, from its post script's log."""
    log = folder / "post.log"
    codes = re.findall(r"(?m)^conversion \d+ sampled at .* code (\d+)$", log.read_text()) if log.is_file() else []
    if len(codes) != CONVERSIONS:
        raise RuntimeError(f"{log}: {len(codes)} wake-up codes, {CONVERSIONS} expected")
    return int(codes[-1])


def report(out):
    runs = Path(out) / "spec" / "mismatch"
    failed = False
    # The wake-up deck's own draw of the same seed is another draw, printed beside for comparison.
    print(f"{'corner':<8} {'seed':>7} {'settled':>7} {'shift':>5} {'offset LSB':>10} {'converted':>9} {'wake-up deck':>12}")
    for corner in ("tt", "ss_cold"):
        nominal = None
        for folder in [runs / corner] + sorted(runs.glob(f"{corner}_sample_*")):
            log = folder / "command.log"
            values = figures(log.read_text()) if log.is_file() else {}
            header = (folder / "header.spice").read_text() if (folder / "header.spice").is_file() else ""
            seed = re.search(r"(?m)^\.option seed=(\d+)", header)
            sampled = re.search(r"(?m)^\.param MC_MM_SWITCH=1", header)
            label = f"{seed.group(1)}" if sampled and seed else "nominal"
            if values.get("converted") != 1 or any(name not in values for name in FIGURES):
                print(f"{corner:<8} {label:>7} did not convert or printed no figures, see {log}")
                failed = True
                continue
            settled = int(values["settled_code"])
            if folder.name == corner:
                nominal = settled
            shift = f"{settled - nominal:+d}" if nominal is not None else "?"
            try:
                deck = str(wakeup_settled(Path(out) / "spec" / "wakeup" / folder.name))
            except RuntimeError:
                deck = "not run"
            print(f"{corner:<8} {label:>7} {settled:>7} {shift:>5} {values['offset_lsb']:>+10.2f} {'yes':>9} {deck:>12}")
        if nominal is None:
            print(f"{corner}: no nominal run")
            failed = True
            continue
        deck = wakeup_settled(Path(out) / "spec" / "wakeup" / corner)
        agree = "equals" if deck == nominal else "differs from"
        print(f"{corner}: the nominal settled code {nominal} {agree} the wake-up deck's {deck}")
        failed |= deck != nominal
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) > 1:
        sys.exit(report(sys.argv[1]))
    try:
        bench()
    except SimulationError as error:
        sys.exit(f"mismatch: {error}")

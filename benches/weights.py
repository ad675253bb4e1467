"""Recovers the four MSB weights through test mode and holds them to the DAC's capacitances."""
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kaistep.converter import LSB, Converter, signoff_paths  # noqa: E402
from kaistep.model import Model  # noqa: E402
from kaistep.ngshared import batch, with_cells  # noqa: E402
from kaistep.parameters import measure_in_child  # noqa: E402
from kaistep.weights import computed, recover, search, weight_error, window_margin  # noqa: E402

GROUPS = [str(bit) for bit in range(8, -1, -1)] + ["d"]
CAPACITANCE_DECK = Path(__file__).resolve().parent / "dac_array.sp"


def parse_capacitances(log):
    """Each side's ten groups (fF), MSB first and the dummy last, from the deck's log.

    Returns the capacitances to the group's own top plate and to the other side's, each as
    [P side, N side].
    """
    found = {}
    for kind, side, group, value in re.findall(r"(?m)^(cap|cross)_([pn])([0-8d])_ff\s*=\s*(\S+)", log):
        if (kind, side, group) in found:
            raise RuntimeError(f"{kind}_{side}{group}_ff is printed twice")
        found[kind, side, group] = float(value)
    missing = [f"{kind}_{side}{group}_ff" for kind in ("cap", "cross") for side in "pn" for group in GROUPS
               if (kind, side, group) not in found]
    if missing:
        raise RuntimeError(f"the capacitance deck printed no {', '.join(missing)}")
    return [[[found[kind, side, group] for group in GROUPS] for side in "pn"] for kind in ("cap", "cross")]


def dac_capacitances(header, netlist, folder):
    """Capacitances of every group of the array in `netlist`, MIM and wiring together.

    The array's own deck (benches/dac_array.sp) is run again on the same header and netlist.
    """
    return parse_capacitances(batch(folder, "dac_capacitance", with_cells(CAPACITANCE_DECK, header, netlist)))


def switched(own, cross):
    """Each top plate's share of every group, [TOPP, TOPN]: its own side's capacitance less the other's.

    Both sides of a group switch together in opposite directions, so the other side's bottom
    plate coupling to a top plate subtracts from the group's weight there. cross[0] holds the
    P groups' coupling to TOPN and cross[1] the N groups' coupling to TOPP.
    """
    return [[mine - other for mine, other in zip(own[0], cross[1])],
            [mine - other for mine, other in zip(own[1], cross[0])]]


def main():
    header, netlist, folder = signoff_paths()
    vdd, vcm = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCM"])
    own, cross = dac_capacitances(header, netlist, folder)
    expected = computed(switched(own, cross))
    for side, mine, other in zip("PN", own, cross):
        print(f"{side} groups to own top plate (fF): " + " ".join(f"{value:.2f}" for value in mine))
        print(f"{side} groups to other top plate (fF): " + " ".join(f"{value:.3f}" for value in other))

    started = time.process_time()
    # At the default reltol a decision on less than about 0.3 LSB is set by the integration
    # error at ss_cold, and each threshold lands anywhere in that band (design notes). The read
    # decision's evaluation runs at 1e-4, and the rest of the conversion at the default.
    converter = Converter(header, netlist, folder, vdd, vcm, conversions=100, decision_reltol=1e-4)

    # FORCE[9:1] holds the forced code and FORCE[0] is ignored.
    result = search(lambda vd_lsb, force: converter.decide(vd_lsb * LSB, force << 1))
    seconds = time.process_time() - started

    recovered = recover(result.thresholds)
    for force, threshold in result.thresholds.items():
        print(f"threshold of FORCE[9:1] {force}: {threshold:+.3f} LSB")
    print(f"offset {result.offset:+.3f} LSB, {result.conversions} test-mode conversions")
    for units, found, wanted in zip((256, 128, 64, 32), recovered, expected):
        print(f"group of {units}: recovered {found:.3f}, computed {wanted:.3f}")
    print(f"weight_error_lsb = {weight_error(recovered, expected):.4f}")
    print(f"window_margin_lsb = {window_margin(result):.3f}")
    print(f"core_seconds_per_conversion = {seconds / converter.conversions:.2f}")

    # MODEL'S THRESHOLDS
    # The parameter run is a second ngspice instance, which libngspice allows once a process.
    vrefp, vrefm = float(os.environ["SIGNOFF_VREFP"]), float(os.environ["SIGNOFF_VREFM"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    parameters, report = measure_in_child(header, netlist, folder, vdd, vcm, vrefp, vrefm,
                                          f"parameter run of kaistep_analog in the weights bench at {corner}")
    print(report, end="")
    model = Model(parameters, seed=1)
    worst = 0.0
    for force, threshold in result.thresholds.items():
        mine = model.threshold(force)
        worst = max(worst, abs(mine - threshold))
        print(f"threshold of FORCE[9:1] {force}: transistors {threshold:+.3f} LSB, model {mine:+.3f} LSB")
    print(f"model_threshold_error_lsb = {worst:.3f}")


if __name__ == "__main__":
    main()

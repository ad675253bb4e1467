import math
from pathlib import Path

import numpy as np
import pytest

from kaistep.weights import (FORCES, LSB_VOLTS, SearchError, bisect, computed, ideal_threshold, recover,
                             search, weight_error, window_margin)

ROOT = Path(__file__).resolve().parents[1]

IDEAL_SIDE = [256, 128, 64, 32, 16, 8, 4, 2, 1, 1]
FAULTED_SIDE = [256, 128, 63, 32, 16, 8, 4, 2, 1, 2]


class Part:
    """A converter in test mode: each side's units, and a comparator offset in volts."""

    def __init__(self, side_p, side_n, offset_volts=0.0):
        steps = []
        for group in range(9):
            ratios = [side[group] / sum(side) for side in (side_p, side_n)]
            steps.append(512 * sum(ratios) / 2)     # LSB moved by the group, from VCM to a reference
        self.steps = steps
        self.offset = offset_volts / LSB_VOLTS

    def threshold(self, force):
        levels = [(force >> (8 - group)) & 1 for group in range(9)]
        return sum((2 * level - 1) * step for level, step in zip(levels, self.steps)) + self.offset

    def decide(self, vd_lsb, force):
        return int(vd_lsb > self.threshold(force))


# RECOVERY
def test_ideal_thresholds_give_binary_weights():
    thresholds = {force: ideal_threshold(force) for force in FORCES}
    assert recover(thresholds) == [512, 256, 128, 64]


def test_unit_moved_to_dummy_shifts_the_weights():
    part = Part(FAULTED_SIDE, FAULTED_SIDE)
    recovered = recover({force: part.threshold(force) for force in FORCES})
    assert recovered == pytest.approx([513, 256.5, 126.25, 64.125], abs=1e-9)
    extracted = computed([FAULTED_SIDE, FAULTED_SIDE])
    assert extracted[:4] == pytest.approx([512, 256, 126, 64], abs=1e-9)
    assert weight_error(recovered, extracted) == pytest.approx(1.0, abs=1e-9)


def test_recovery_follows_the_sign_of_each_difference():
    thresholds = {force: ideal_threshold(force) for force in FORCES}
    thresholds[256] += 1.0
    assert recover(thresholds) == pytest.approx([512.5, 255.75, 127.875, 63.9375])
    thresholds = {force: ideal_threshold(force) for force in FORCES}
    thresholds[255] += 1.0
    assert recover(thresholds) == pytest.approx([511.5, 256.25, 128.125, 64.0625])


def test_computed_weights():
    assert computed([IDEAL_SIDE, IDEAL_SIDE]) == pytest.approx([512, 256, 128, 64, 32, 16, 8, 4, 2])
    scaled = [9.25e-15 * units for units in IDEAL_SIDE]
    assert computed([scaled, [1.1 * value for value in scaled]])[0] == pytest.approx(512)
    wide_msb = [258, *IDEAL_SIDE[1:]]
    assert computed([wide_msb, IDEAL_SIDE])[0] == pytest.approx((1024 * 258 / 514 + 512) / 2)
    assert computed([IDEAL_SIDE, wide_msb])[0] == pytest.approx((1024 * 258 / 514 + 512) / 2)


def test_weight_error_takes_the_largest_in_either_order():
    assert weight_error([512.2, 256, 128, 63.9], [512, 256, 128, 64]) == pytest.approx(0.2)
    assert weight_error([512.1, 256, 128, 63.7], [512, 256, 128, 64]) == pytest.approx(0.3)


# SEARCH
def test_search_finds_ideal_thresholds():
    part = Part(IDEAL_SIDE, IDEAL_SIDE)
    result = search(part.decide)
    for force in FORCES:
        assert abs(result.thresholds[force] - ideal_threshold(force)) <= 0.05
    assert max(abs(a - b) for a, b in zip(recover(result.thresholds), [512, 256, 128, 64])) <= 0.17
    assert abs(result.offset) <= 0.1
    assert result.conversions <= 65
    assert window_margin(result) >= 3.9


@pytest.mark.parametrize("offset_volts", [10e-3, -10e-3])
@pytest.mark.parametrize("msb_units", [257, 255])
def test_offset_first_search_recovers_a_wrong_msb(offset_volts, msb_units):
    side = [msb_units, *IDEAL_SIDE[1:]]
    part = Part(side, side, offset_volts)
    truth = computed([side, side])
    assert abs(truth[0] - 512) == pytest.approx(1.0, abs=0.01)

    result = search(part.decide)
    assert weight_error(recover(result.thresholds), truth) <= 0.17
    assert result.offset == pytest.approx(offset_volts / LSB_VOLTS, abs=1.1)
    assert 55 <= result.conversions <= 65
    # A 1 LSB wrong MSB moves the thresholds of the other forced codes by about 2 LSB against
    # the one that measured the offset, inside their 4 LSB windows.
    assert 1.9 <= window_margin(result) <= 2.1


def test_window_that_misses_fails():
    part = Part(IDEAL_SIDE, IDEAL_SIDE, 10e-3)
    with pytest.raises(SearchError):
        search(part.decide, offset=0.0)


@pytest.mark.parametrize("answer", [0, 1])
def test_constant_decisions_fail(answer):
    with pytest.raises(SearchError):
        bisect(lambda vd, force: answer, 256, -3.0, 5.0)


def test_threshold_at_a_window_edge_needs_that_edge_decided():
    calls = []

    def decide(vd, force):
        calls.append(vd)
        return int(vd > -2.98)

    assert bisect(decide, 256, -3.0, 5.0) == pytest.approx(-2.96875)
    assert -3.0 in calls


# GARBLED INPUT
def test_garbled_thresholds_fail():
    good = {force: ideal_threshold(force) for force in FORCES}
    with pytest.raises(ValueError):
        recover({force: value for force, value in good.items() if force != 127})
    with pytest.raises(ValueError):
        recover({**good, 64: math.nan})
    with pytest.raises(ValueError):
        recover({**good, 64: "1.0 LSB"})
    with pytest.raises(ValueError):
        recover({**good, 100: 0.0})
    with pytest.raises(ValueError):
        recover(list(good.values()))


def test_garbled_capacitances_fail():
    with pytest.raises(ValueError):
        computed([IDEAL_SIDE])
    with pytest.raises(ValueError):
        computed([IDEAL_SIDE, IDEAL_SIDE[:-1]])
    with pytest.raises(ValueError):
        computed([IDEAL_SIDE, [0, *IDEAL_SIDE[1:]]])
    with pytest.raises(ValueError):
        computed([IDEAL_SIDE, [math.nan, *IDEAL_SIDE[1:]]])
    with pytest.raises(ValueError):
        computed([IDEAL_SIDE, ["x", *IDEAL_SIDE[1:]]])


@pytest.mark.parametrize("answer", [0.5, None, "1", 2, np.nan])
def test_garbled_decisions_fail(answer):
    with pytest.raises(ValueError):
        search(lambda vd, force: answer)


# CAPACITANCE DECK
def _bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("weights_bench", ROOT / "benches" / "weights.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_capacitance_log_and_cross_terms():
    bench = _bench()
    lines = []
    for side in "pn":
        for group, units in zip("876543210d", (256, 128, 64, 32, 16, 8, 4, 2, 1, 1)):
            lines.append(f"cap_{side}{group}_ff = {units * 11.0:e}")
            lines.append(f"cross_{side}{group}_ff = {0.5 if group == '0' else 0.0:e}")
    own, cross = bench.parse_capacitances("\n".join(lines))
    assert own[0][0] == pytest.approx(2816.0) and cross[1][8] == pytest.approx(0.5)
    weights = computed(bench.switched(own, cross))
    assert weights[0] == pytest.approx(1024 * 2816 / (5632 - 0.5))
    assert weights[8] == pytest.approx(1024 * 10.5 / (5632 - 0.5))


def test_capacitance_log_with_a_group_missing_fails():
    bench = _bench()
    with pytest.raises(RuntimeError, match="cross_nd_ff"):
        bench.parse_capacitances("cap_p8_ff = 1.0\n")

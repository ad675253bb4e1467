import numpy as np
import pytest

from kaistep.parameters import Steps, normalise, offset_at_input

UNIT = 11.4e-15
UNITS = [256, 128, 64, 32, 16, 8, 4, 2, 1, 1]        # nine groups, then the dummy
TOP_PARASITIC = 0.5e-12
COUPLING = 100e-15
SWING = 0.5


def synthetic(capacitances_p, capacitances_n, parasitic=TOP_PARASITIC, coupling=COUPLING):
    """Top-plate steps of an array of ideal capacitors, each group moved by +-SWING on its side."""
    sides = []
    for capacitances, swing in ((capacitances_p, SWING), (capacitances_n, -SWING)):
        total = sum(capacitances) + parasitic + coupling
        sides.append(([swing * value / total for value in capacitances], coupling / total))
    (topp, share_p), (topn, share_n) = sides
    return Steps(topp, topn, SWING, -SWING, share_p, share_n)


def truth(capacitances):
    return [1024 * value / sum(capacitances) for value in capacitances]


def nine_step_weights(steps):
    """The slip that the normalisation must not make: the nine switched steps alone."""
    return [[1024 * step / sum(side[:9]) for step in side] for side in (steps.topp, steps.topn)]


# NORMALISATION
def test_nominal_array_gives_binary_weights_through_the_parasitic():
    capacitances = [units * UNIT for units in UNITS]
    weights, gains = normalise(synthetic(capacitances, capacitances))
    for side in weights:
        assert side == pytest.approx([512, 256, 128, 64, 32, 16, 8, 4, 2, 2], abs=1e-9)
    total = sum(capacitances)
    assert gains == pytest.approx([total / (total + TOP_PARASITIC)] * 2, rel=1e-12)


def test_mismatched_sides_keep_their_own_ratios():
    rng = np.random.default_rng(7)
    capacitances_p = [units * UNIT * (1 + 0.01 * rng.standard_normal()) for units in UNITS]
    capacitances_n = [units * UNIT * (1 + 0.01 * rng.standard_normal()) for units in UNITS]
    weights, gains = normalise(synthetic(capacitances_p, capacitances_n, parasitic=0.3e-12))
    assert weights[0] == pytest.approx(truth(capacitances_p), abs=1e-9)
    assert weights[1] == pytest.approx(truth(capacitances_n), abs=1e-9)
    assert gains[0] != pytest.approx(gains[1], rel=1e-6)


def test_normalising_by_nine_steps_would_be_caught():
    capacitances = [units * UNIT for units in UNITS]
    steps = synthetic(capacitances, capacitances)
    wrong = nine_step_weights(steps)
    assert wrong[0][0] == pytest.approx(1024 * 256 / 511, abs=1e-9)      # the MSB at 513.0
    assert max(abs(a - b) for a, b in zip(wrong[0], truth(capacitances))) > 0.9
    weights, _ = normalise(steps)
    assert max(abs(a - b) for a, b in zip(weights[0], truth(capacitances))) < 1e-9


def test_normalising_by_the_swing_would_be_caught():
    capacitances = [units * UNIT for units in UNITS]
    steps = synthetic(capacitances, capacitances)
    by_swing = [1024 * step / SWING for step in steps.topp]
    assert by_swing[0] / 512 == pytest.approx(sum(capacitances) / (sum(capacitances) + TOP_PARASITIC + COUPLING))
    assert by_swing[0] < 512 * 0.93


def test_coupling_share_is_taken_out_of_the_gain():
    capacitances = [units * UNIT for units in UNITS]
    with_coupling = normalise(synthetic(capacitances, capacitances, coupling=COUPLING))[1]
    without = normalise(synthetic(capacitances, capacitances, coupling=0.0))[1]
    assert with_coupling == pytest.approx(without, rel=1e-12)


# OFFSET
def test_offset_is_referred_by_the_mean_gain():
    assert offset_at_input(1e-3, [0.9, 0.95]) == pytest.approx(1e-3 / 0.925)
    assert offset_at_input(-2e-3, [0.95, 0.9]) == pytest.approx(-2e-3 / 0.925)


# BAD STEPS
def test_wrong_count_or_sign_fails():
    capacitances = [units * UNIT for units in UNITS]
    steps = synthetic(capacitances, capacitances)
    with pytest.raises(ValueError):
        normalise(Steps(steps.topp[:9], steps.topn, SWING, -SWING))
    flipped = list(steps.topp)
    flipped[4] = -flipped[4]
    with pytest.raises(ValueError):
        normalise(Steps(flipped, steps.topn, SWING, -SWING))
    with pytest.raises(ValueError):
        normalise(Steps(steps.topp, steps.topn, -SWING, -SWING))

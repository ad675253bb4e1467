import math

import pytest

from kaistep.yield_mc import monte_carlo
from kaistep.yield_model import (enob, sigma_for_yield, size_unit, smallest_square_unit, unit_sigma,
                                 yield_fraction)


# YIELD EQUATION
def test_review_check_point():
    assert yield_fraction(9, 0.1, 7.7) == pytest.approx(0.95, abs=0.005)
    assert sigma_for_yield(9, 0.95, 7.7) == pytest.approx(0.1, abs=1e-3)


def test_yield_falls_as_sigma_or_enob_rises():
    assert yield_fraction(9, 0.05, 7.7) > yield_fraction(9, 0.1, 7.7) > yield_fraction(9, 0.2, 7.7)
    assert yield_fraction(9, 0.1, 7.5) > yield_fraction(9, 0.1, 7.7) > yield_fraction(9, 0.1, 8.0)


@pytest.mark.parametrize("target", [0.5, 0.9, 0.99])
def test_inverse_round_trip(target):
    assert yield_fraction(10, sigma_for_yield(10, target, 9.5), 9.5) == pytest.approx(target, abs=1e-9)


def test_enob_definition():
    assert enob(10, 1 / 12) == pytest.approx(10)
    assert enob(10, 4 / 12) == pytest.approx(9)


# UNIT SIZING
def test_unit_sizing():
    combined, fd_pr = size_unit()
    assert combined.sigma_allowed == pytest.approx(0.0258, abs=5e-5)
    assert fd_pr.sigma == pytest.approx(0.028 / 2.185)
    assert combined.sigma == pytest.approx(0.0047 / 2.36)
    assert fd_pr.margin == pytest.approx(0.0258 / 0.012815, rel=2e-3)
    assert fd_pr.smallest_side_um == pytest.approx(2.8 / 2.58 + 0.025, abs=2e-3)
    assert unit_sigma("sky130_fd_pr", fd_pr.smallest_side_um, fd_pr.smallest_side_um) == pytest.approx(
        fd_pr.sigma_allowed)
    assert smallest_square_unit("combined", combined.sigma_allowed) < fd_pr.smallest_side_um


# MONTE CARLO
def test_monte_carlo_limits():
    assert monte_carlo(10, 1e-6, 9.9, 50) == 1.0
    assert monte_carlo(10, 0.2, 9.5, 50) == 0.0


# GARBLED INPUT
@pytest.mark.parametrize("bits, sigma, enob_min", [(9, 0.0, 7.7), (9, -0.1, 7.7), (9, math.nan, 7.7),
                                                   (9, 0.1, 9.0), (9, 0.1, math.nan), (9.5, 0.1, 7.7),
                                                   (0, 0.1, -1.0)])
def test_garbled_yield_arguments_fail(bits, sigma, enob_min):
    with pytest.raises(ValueError):
        yield_fraction(bits, sigma, enob_min)


@pytest.mark.parametrize("target", [0.0, 1.0, 1.5, math.nan])
def test_garbled_yield_target_fails(target):
    with pytest.raises(ValueError):
        sigma_for_yield(10, target, 9.5)


def test_garbled_unit_fails():
    with pytest.raises(KeyError):
        unit_sigma("mim", 2.0, 2.0)
    with pytest.raises(ValueError):
        unit_sigma("combined", 0.0, 2.0)
    with pytest.raises(ValueError):
        smallest_square_unit("combined", -0.01)

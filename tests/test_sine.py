import argparse
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kaistep.codes import MeasureError
from kaistep.converter import CYCLES, FIRST_CONVERSION, PERIOD
from kaistep.spectrum import coherent_sine

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sine", ROOT / "benches" / "sine.py")
sine = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sine)

VDD = 1.8
CONVERSION = CYCLES * PERIOD


def nominal_instants(conversions):
    return FIRST_CONVERSION + sine.SAMPLING_CYCLE * PERIOD + np.arange(conversions) * CONVERSION


def topsw_wave(falls, end, step=1e-9, edge=2e-9):
    """TOPSW high from 0, falling at each instant and rising again 200 ns later."""
    times = np.arange(0.0, end, step)
    level = np.full(times.size, VDD)
    for fall in falls:
        ramp = np.clip((times - fall) / edge + 0.5, 0, 1)
        rise = np.clip((times - fall - 200e-9) / edge + 0.5, 0, 1)
        level -= VDD * (ramp - rise)
    return times, level


# INPUT
@pytest.mark.parametrize("conversions", [4, 8, 16, 64])
def test_input_at_nominal_instants_is_the_coherent_record(conversions):
    differential, cycles = sine.sine_input(conversions)
    expected, expected_cycles = coherent_sine(conversions)
    sampled = [differential(instant) for instant in nominal_instants(conversions)]
    assert cycles == expected_cycles
    assert np.allclose(sampled, expected, atol=1e-12)


def test_record_of_64_has_31_cycles():
    assert sine.sine_input(64)[1] == 31


def test_short_record_is_refused():
    with pytest.raises(argparse.ArgumentTypeError):
        sine.record_length("3")
    assert sine.record_length("8") == 8


# SAMPLING INSTANTS
def test_one_fall_a_conversion_is_found():
    falls = nominal_instants(4) + 1.7e-9
    times, topsw = topsw_wave(falls, FIRST_CONVERSION + 5 * CONVERSION)
    found = sine.sampling_instants(times, topsw, VDD, 4)
    assert np.allclose(found, falls, atol=0.05e-9)


def test_missing_fall_fails():
    falls = nominal_instants(4)[[0, 1, 3]]
    times, topsw = topsw_wave(falls, FIRST_CONVERSION + 5 * CONVERSION)
    with pytest.raises(MeasureError, match="conversion 2"):
        sine.sampling_instants(times, topsw, VDD, 4)


# LAG
@pytest.mark.parametrize("delay", [0.0, 9.7e-9, -4e-9])
def test_lag_of_a_delayed_record(delay):
    differential, cycles = sine.sine_input(64)
    instants = nominal_instants(64)
    reference = [differential(instant) for instant in instants]
    delayed = [differential(instant - delay) for instant in instants]
    assert sine.lag(delayed, reference, cycles) == pytest.approx(delay, abs=1e-15)


def test_lag_survives_offset_and_gain():
    differential, cycles = sine.sine_input(16)
    reference = np.array([differential(instant) for instant in nominal_instants(16)])
    delayed = np.array([differential(instant - 3e-9) for instant in nominal_instants(16)])
    assert sine.lag(512 + 500 * delayed, reference, cycles) == pytest.approx(3e-9, abs=1e-15)

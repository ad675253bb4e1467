import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from kaistep.model import LSB, NOMINAL_WEIGHTS, Model, ParameterError, Parameters
from kaistep.spectrum import code_density, coherent_sine, enob, near_nyquist, sndr_db

ROOT = Path(__file__).resolve().parents[1]
NOMINAL_FILE = ROOT / "tests/cases/model_nominal.txt"


def nominal(**changes):
    return dataclasses.replace(Parameters.nominal(), **changes)


def quiet(**changes):
    return nominal(noise_v=0.0, **changes)


def record_sndr(parameters, seed=1):
    vd, cycles = coherent_sine()
    codes = Model(parameters, seed).convert(parameters.vcm + vd / 2, parameters.vcm - vd / 2)
    return sndr_db(codes, cycles)


def density(parameters, points=1 << 20):
    samples = np.arange(points)
    vd = 1.02 * np.sin(2 * np.pi * near_nyquist(points) * samples / points + 0.3)
    return code_density(Model(parameters, 1).convert(parameters.vcm + vd / 2, parameters.vcm - vd / 2))


def reference_sar(vd_lsb, sigma_lsb, seed):
    """A plain binary search in LSB, each comparison with its own noise draw."""
    random = np.random.default_rng(seed)
    codes = []
    for value in vd_lsb:
        code, threshold = 0, 0.0
        for step in (256, 128, 64, 32, 16, 8, 4, 2, 1, None):
            decision = value - threshold + sigma_lsb * random.standard_normal() > 0
            code = 2 * code + int(decision)
            if step is not None:
                threshold += step if decision else -step
        codes.append(code)
    return np.array(codes)


# PARAMETER FILE
def test_nominal_file_reads_as_nominal(tmp_path):
    parameters = Parameters.read(NOMINAL_FILE)
    assert parameters == Parameters.nominal()
    copy = tmp_path / "parameters.txt"
    changed = nominal(gain_p=0.93161, offset_v=1.23e-3,
                      weights_p=(512.03, 255.98, 128.01, 63.99, 32.0, 16.0, 8.0, 4.0, 2.0, 1.99))
    changed.write(copy)
    assert Parameters.read(copy) == changed


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("offset_v")],
    lambda lines: lines + ["gain_n 0.93"],
    lambda lines: lines + ["trim 3"],
    lambda lines: [line.replace("gain_p 0.93", "gain_p 0.93 0.94") for line in lines],
    lambda lines: [line.replace("noise_v 0.00025", "noise_v 0.25m") for line in lines],
    lambda lines: [line.replace("vcm 0.8", "vcm nan") for line in lines],
    lambda lines: [line.replace(" 2 2", " 2") if line.startswith("weights_n") else line for line in lines],
    lambda lines: [line.replace("512", "513") if line.startswith("weights_p") else line for line in lines],
    lambda lines: lines[:4],
], ids=["missing", "twice", "unknown", "count", "garbled", "nan", "nine_weights", "sum", "cut"])
def test_bad_file_raises(tmp_path, edit):
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(edit(NOMINAL_FILE.read_text().splitlines())) + "\n")
    with pytest.raises(ParameterError):
        Parameters.read(path)


def test_comments_and_order_are_free(tmp_path):
    path = tmp_path / "parameters.txt"
    lines = NOMINAL_FILE.read_text().splitlines()
    path.write_text("# a comment\n\n" + "\n".join(reversed(lines)) + "\n")
    assert Parameters.read(path) == Parameters.nominal()


# CONVERSION
def test_codes_follow_the_ideal_quantiser():
    model = Model(quiet(), 1)
    middles = (np.arange(1024) - 512 + 0.5) * LSB
    ends = np.array([-1.5, -1.01, -1.0 + 0.25 * LSB, 1.0 - 0.25 * LSB, 1.01, 1.5])
    vd = np.concatenate([middles, ends])
    codes = model.convert(0.8 + vd / 2, 0.8 - vd / 2)
    assert codes.tolist() == np.clip(np.floor(vd / LSB) + 512, 0, 1023).astype(int).tolist()
    assert codes[-6:].tolist() == [0, 0, 0, 1023, 1023, 1023]
    assert model.convert(0.8 + 0.3 / 2, 0.8 - 0.3 / 2) == math.floor(0.3 / LSB) + 512


@pytest.mark.parametrize("gain", [1.0, 0.93])
def test_thresholds_of_nominal_weights(gain):
    model = Model(quiet(gain_p=gain, gain_n=gain), 1)
    forces = np.arange(512)
    assert [model.threshold(force) for force in forces] == pytest.approx(2.0 * forces - 511, abs=1e-9)


def test_decisions_turn_at_the_threshold():
    model = Model(quiet(gain_p=0.931, gain_n=0.925, weights_n=(511.0, 257.0, 128, 64, 32, 16, 8, 4, 2, 2)), 1)
    for force in (0, 1, 255, 256, 300, 511):
        threshold = model.threshold(force)
        assert model.decide((threshold - 0.01) * LSB, force) == 0
        assert model.decide((threshold + 0.01) * LSB, force) == 1


def test_offset_moves_every_threshold_up():
    offset = 3.3 * LSB
    shifted = Model(quiet(offset_v=offset), 1)
    for force in (0, 128, 256, 511):
        assert shifted.threshold(force) == pytest.approx(2 * force - 511 + 3.3, abs=1e-9)
        assert shifted.decide((2 * force - 511 + 3.2) * LSB, force) == 0
        assert shifted.decide((2 * force - 511 + 3.4) * LSB, force) == 1
    assert shifted.convert(0.8 + 3.2 * LSB / 2, 0.8 - 3.2 * LSB / 2) == 511


def test_weight_moves_its_thresholds():
    weights = list(NOMINAL_WEIGHTS)
    weights[0], weights[9] = 513.0, 1.0
    model = Model(quiet(weights_p=tuple(weights)), 1)
    # Half a unit of weight on one side is a quarter LSB of differential input.
    assert model.threshold(256) == pytest.approx(1 + 0.25, abs=1e-9)
    assert model.threshold(255) == pytest.approx(-1 - 0.25, abs=1e-9)


# SPECTRUM
def test_ideal_quantiser_sndr():
    sndr = record_sndr(quiet())
    assert sndr == pytest.approx(61.5, abs=0.3)
    assert enob(sndr) == pytest.approx(9.92, abs=0.05)


def test_swapped_groups_of_32_and_16():
    weights = list(NOMINAL_WEIGHTS)
    weights[3], weights[4] = weights[4], weights[3]
    assert record_sndr(quiet(weights_p=tuple(weights))) < 40


def test_comparator_noise_of_one_lsb():
    ideal = record_sndr(quiet())
    noisy = record_sndr(nominal(noise_v=LSB))
    vd, cycles = coherent_sine()
    expected = sndr_db(reference_sar(vd / LSB, 1.0, seed=2), cycles)
    assert noisy == pytest.approx(expected, abs=0.4)
    assert 9.0 < ideal - noisy < 11.2


# CODE DENSITY
def test_nominal_linearity():
    _, dnl, inl = density(Parameters.nominal())
    assert np.abs(dnl).max() < 0.1
    assert np.abs(inl).max() < 0.1


def test_doubled_group_of_16():
    weights = np.array(NOMINAL_WEIGHTS)
    weights[4] *= 2
    codes, dnl, _ = density(quiet(weights_p=tuple(weights * 1024 / weights.sum())))
    interior = (codes >= 64) & (codes < 960)
    codes, dnl = codes[interior], dnl[interior]
    phase = codes % 64

    # 32 more units on one side widen the codes either side of every bit-5 transition by
    # 8 LSB, less the side's renormalisation (7.76 LSB), and as many codes go missing.
    wide = (phase == 31) | (phase == 32)
    missing = (phase <= 6) | (phase >= 57)
    partial = (phase == 7) | (phase == 56)
    assert np.all((dnl[wide] > 7.0) & (dnl[wide] < 8.5))
    assert dnl[missing] == pytest.approx(-1.0, abs=1e-9)
    assert np.all((dnl[partial] > -0.95) & (dnl[partial] < -0.8))
    assert np.abs(dnl[~wide & ~missing & ~partial]).max() < 0.1

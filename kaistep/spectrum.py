"""Sine records, the three-parameter sine fit and code-density linearity of a 10-bit converter."""
import math

import numpy as np

CODES = 1024
FULL_SCALE_V = 1.0                # peak differential
RECORD = 4096
LEVEL_DBFS = -0.5
PHASE = 0.3                       # radians, keeps samples off the code edges at zero crossings


def near_nyquist(points):
    """Largest odd number of cycles below points/2 that shares no factor with points."""
    cycles = points // 2 - 1
    while cycles % 2 == 0 or math.gcd(cycles, points) != 1:
        cycles -= 1
    return cycles


def coherent_sine(points=RECORD, cycles=None, level_dbfs=LEVEL_DBFS, phase=PHASE):
    """Differential input (V) of a coherent record and its number of cycles."""
    if cycles is None:
        cycles = near_nyquist(points)
    if math.gcd(cycles, points) != 1:
        raise ValueError(f"{cycles} cycles in {points} points is not coherent")
    amplitude = FULL_SCALE_V * 10 ** (level_dbfs / 20)
    samples = np.arange(points)
    return amplitude * np.sin(2 * np.pi * cycles * samples / points + phase), cycles


# SINE FIT
def sine_fit(record, cycles):
    """Least-squares fit of a sine at the known frequency, with offset: (amplitude, residual)."""
    record = np.asarray(record, dtype=float)
    angle = 2 * np.pi * cycles * np.arange(record.size) / record.size
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    solution, *_ = np.linalg.lstsq(basis, record, rcond=None)
    return math.hypot(solution[0], solution[1]), record - basis @ solution


def sndr_db(record, cycles):
    amplitude, residual = sine_fit(record, cycles)
    noise = float(np.mean(residual ** 2))
    if noise == 0:
        raise ValueError("the record fits a sine exactly, so it holds no quantisation")
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def spectrum_dbfs(codes):
    """One-sided power spectrum of a coherent code record (dB relative to a full-scale sine)."""
    codes = np.asarray(codes, dtype=float)
    spectrum = np.fft.rfft(codes - codes.mean()) / codes.size
    power = 2 * np.abs(spectrum) ** 2
    full_scale = (CODES / 2) ** 2 / 2
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


# CODE DENSITY
def code_density(codes, bits=10):
    """DNL and INL (LSB) of codes 1 to 2^bits - 2 from a long sine record that overdrives both ends.

    Each transition is placed by the arcsine law at -cos(pi H/S), with H the count of samples
    below it and S the record length. The sine's amplitude and offset then scale every width
    alike, so the end-point line takes them out. INL is the upper transition of each code against
    the line through the first and last transitions.
    """
    top = (1 << bits) - 1
    counts = np.bincount(np.asarray(codes, dtype=np.int64), minlength=top + 1)
    if counts.size != top + 1:
        raise ValueError(f"codes beyond {top} in the record")
    if counts[0] == 0 or counts[top] == 0:
        raise ValueError("the record does not reach both end codes, so it cannot overdrive them")
    below = np.cumsum(counts)[:-1]                   # samples under transitions 1 to top
    transitions = -np.cos(np.pi * below / counts.sum())
    widths = np.diff(transitions)                    # codes 1 to top - 1
    dnl = widths / widths.mean() - 1
    inl = np.cumsum(dnl)
    return np.arange(1, top), dnl, inl

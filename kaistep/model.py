"""Behavioural model of the converter: ten weights a side, a gain a side, comparator offset and noise."""
import math
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

FULL_SCALE = 1024
LSB = 2.0 / FULL_SCALE            # volts of differential input
GROUPS = 10                       # nine switched groups, MSB first, then the dummy
SWITCHED = 9
NOMINAL_WEIGHTS = (512.0, 256.0, 128.0, 64.0, 32.0, 16.0, 8.0, 4.0, 2.0, 2.0)
SUM_TOLERANCE = 1e-6              # relative
SIDES = ("P", "N")

SCALARS = ("vcm", "vrefp", "vrefm", "gain_p", "gain_n", "offset_v", "noise_v")
VECTORS = ("weights_p", "weights_n")
KEYS = ("source",) + SCALARS[:5] + VECTORS + SCALARS[5:]


class ParameterError(ValueError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ParameterError(f"{what} is not finite: {text!r}")
    return value


# PARAMETERS
@dataclass(frozen=True)
class Parameters:
    source: str
    vcm: float
    vrefp: float
    vrefm: float
    gain_p: float
    gain_n: float
    weights_p: tuple = field(default=NOMINAL_WEIGHTS)
    weights_n: tuple = field(default=NOMINAL_WEIGHTS)
    offset_v: float = 0.0
    noise_v: float = 0.0

    def __post_init__(self):
        if not isinstance(self.source, str) or not self.source.strip():
            raise ParameterError("source must be a non-empty line of text")
        for name in SCALARS:
            object.__setattr__(self, name, _number(getattr(self, name), name))
        for name in VECTORS:
            values = tuple(_number(value, name) for value in getattr(self, name))
            if len(values) != GROUPS:
                raise ParameterError(f"{name} holds {len(values)} values, not {GROUPS}")
            total = sum(values)
            if abs(total - FULL_SCALE) > SUM_TOLERANCE * FULL_SCALE:
                raise ParameterError(f"{name} sums to {total!r}, not {FULL_SCALE}")
            object.__setattr__(self, name, values)
        if self.gain_p <= 0 or self.gain_n <= 0:
            raise ParameterError("both gains must be positive")
        if not self.vrefm < self.vcm < self.vrefp:
            raise ParameterError("the references must lie either side of vcm")
        if self.noise_v < 0:
            raise ParameterError("noise_v must not be negative")

    @classmethod
    def nominal(cls):
        return cls(source="nominal test case for the model, not a parameter run", vcm=0.8, vrefp=1.3, vrefm=0.3,
                   gain_p=0.93, gain_n=0.93, weights_p=NOMINAL_WEIGHTS, weights_n=NOMINAL_WEIGHTS,
                   offset_v=0.0, noise_v=0.25e-3)

    @classmethod
    def read(cls, path):
        path = Path(path)
        found = {}
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            stripped = line.strip()
            if not stripped or stripped.startswith("#"):
                continue
            key, *rest = stripped.split(None, 1)
            rest = rest[0] if rest else ""
            where = f"{path}:{number}"
            if key not in KEYS:
                raise ParameterError(f"{where}: unknown key {key!r}")
            if key in found:
                raise ParameterError(f"{where}: {key} is given twice")
            if key == "source":
                found[key] = rest.strip()
                continue
            values = rest.split()
            wanted = GROUPS if key in VECTORS else 1
            if len(values) != wanted:
                raise ParameterError(f"{where}: {key} takes {wanted} values, got {len(values)}")
            numbers = tuple(_number(value, f"{where}: {key}") for value in values)
            found[key] = numbers if key in VECTORS else numbers[0]
        missing = [key for key in KEYS if key not in found]
        if missing:
            raise ParameterError(f"{path} lacks {', '.join(missing)}")
        try:
            return cls(**found)
        except ParameterError as error:
            raise ParameterError(f"{path}: {error}") from None

    def write(self, path):
        lines = [f"source {self.source}"]
        for item in fields(self)[1:]:
            value = getattr(self, item.name)
            if item.name in VECTORS:
                lines.append(f"{item.name} " + " ".join(repr(number) for number in value))
            else:
                lines.append(f"{item.name} {value!r}")
        Path(path).write_text("\n".join(lines) + "\n")

    def gain(self, side):
        return self.gain_p if side == "P" else self.gain_n

    def weights(self, side):
        return self.weights_p if side == "P" else self.weights_n


# MODEL
class Model:
    def __init__(self, parameters, seed):
        self.parameters = parameters
        self.seed = seed
        self.random = np.random.default_rng(seed)
        self.gain = (parameters.gain_p + parameters.gain_n) / 2

    def weight(self, side, group):
        """Share of the side's top-plate capacitance that the group switches."""
        return self.parameters.weights(side)[group] / FULL_SCALE

    def sampled(self, side, vin):
        """Top plate (relative to VCM) once sampled, every bottom plate back at VCM."""
        return -self.parameters.gain(side) * (vin - self.parameters.vcm)

    def moved(self, side, group, level):
        """Step of the top plate when the group's bottom plate goes from VCM to `level`."""
        return self.parameters.gain(side) * self.weight(side, group) * (level - self.parameters.vcm)

    def compare(self, top_p, top_n):
        noise = self.random.standard_normal(np.shape(top_p))
        p = self.parameters
        return (top_n - top_p) - self.gain * p.offset_v + self.gain * p.noise_v * noise > 0

    def levels(self, decision):
        """Bottom-plate levels of a group (P side, N side) for its decision."""
        p = self.parameters
        return np.where(decision, p.vrefp, p.vrefm), np.where(decision, p.vrefm, p.vrefp)

    def convert(self, vinp, vinn):
        vinp, vinn = np.broadcast_arrays(np.asarray(vinp, dtype=float), np.asarray(vinn, dtype=float))
        top_p, top_n = self.sampled("P", vinp), self.sampled("N", vinn)
        code = np.zeros(vinp.shape, dtype=np.int64)
        for comparison in range(1, 11):
            decision = self.compare(top_p, top_n)
            code += decision.astype(np.int64) << (10 - comparison)
            if comparison <= SWITCHED:
                group = comparison - 1
                level_p, level_n = self.levels(decision)
                top_p = top_p + self.moved("P", group, level_p)
                top_n = top_n + self.moved("N", group, level_n)
        return int(code) if code.ndim == 0 else code

    def _centred(self, vd):
        vd = np.asarray(vd, dtype=float)
        return self.parameters.vcm + vd / 2, self.parameters.vcm - vd / 2

    def _forced(self, force):
        if not 0 <= int(force) < 1 << SWITCHED:
            raise ValueError(f"FORCE[9:1] must be 0 to 511, got {force}")
        return [bool((int(force) >> (SWITCHED - 1 - group)) & 1) for group in range(SWITCHED)]

    def decide(self, vd, force):
        """Last decision (cycle 14) of a test-mode conversion with FORCE[9:1] = force.

        The input vd is differential and centred on VCM.
        """
        vinp, vinn = self._centred(vd)
        top_p, top_n = self.sampled("P", vinp), self.sampled("N", vinn)
        for group, bit in enumerate(self._forced(force)):
            level_p, level_n = self.levels(bit)
            top_p = top_p + self.moved("P", group, level_p)
            top_n = top_n + self.moved("N", group, level_n)

        # Ten decisions on the same charge, each with its own noise draw.
        for _ in range(10):
            decision = self.compare(top_p, top_n)
        decision = decision.astype(np.int64)
        return int(decision) if decision.ndim == 0 else decision

    def threshold(self, force):
        """Noise-free threshold (LSB of input centred on VCM) of FORCE[9:1] = force."""
        p = self.parameters
        shares = {}
        for side, high, low in (("P", p.vrefp, p.vrefm), ("N", p.vrefm, p.vrefp)):
            shares[side] = sum(self.weight(side, group) * ((high if bit else low) - p.vcm)
                               for group, bit in enumerate(self._forced(force)))
        volts = p.offset_v + (p.gain_p * shares["P"] - p.gain_n * shares["N"]) / self.gain
        return volts / LSB

import math
from dataclasses import dataclass

import numpy as np

FULL_SCALE = 1024                 # weights are in LSB of the 10-bit code
GROUP_UNITS = (256, 128, 64, 32, 16, 8, 4, 2, 1)
DUMMY_WEIGHT = 2.0                # nominal, never extracted
MSB_GROUPS = 4
LSB_VOLTS = 2.0 / FULL_SCALE

# Forced codes FORCE[9:1] of each recovered group: (bit k = 1 with lower bits 0, bit k = 0 with
# lower bits 1), higher bits 0
PAIRS = tuple((1 << (8 - k), (1 << (8 - k)) - 1) for k in range(MSB_GROUPS))
FORCES = tuple(force for pair in PAIRS for force in pair)

OFFSET_FORCE = 256
OFFSET_SPAN = 16.0                # LSB either side of the ideal threshold, 10 offset sigmas
WINDOW = 4.0
RESOLUTION = 0.1


class SearchError(RuntimeError):
    pass


def ideal_threshold(force):
    """Input in LSB at which FORCE[9:1] = force turns the decision, between codes 2F and 2F+1."""
    return 2.0 * force - 511.0


def _finite(value, what):
    if isinstance(value, bool):
        raise ValueError(f"{what} is a boolean, not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{what} is not finite: {value!r}")
    return number


# RECOVERY
def recover(thresholds):
    """The four MSB weights from the thresholds (LSB) of the eight forced codes in PAIRS.

    thresholds maps each forced code FORCE[9:1] to its threshold. Each weight is
    (1024 - dummy - higher weights + D) / 2, with D the difference of its pair's thresholds.
    """
    if not hasattr(thresholds, "keys"):
        raise ValueError("thresholds must map each forced code to its threshold")
    missing = [force for force in FORCES if force not in thresholds]
    if missing:
        raise ValueError(f"thresholds of forced codes {missing} are missing")
    extra = sorted(set(thresholds) - set(FORCES))
    if extra:
        raise ValueError(f"unexpected forced codes {extra}")
    values = {force: _finite(thresholds[force], f"threshold of {force}") for force in FORCES}

    weights = []
    for high, low in PAIRS:
        difference = values[high] - values[low]
        weights.append((FULL_SCALE - DUMMY_WEIGHT - sum(weights) + difference) / 2)
    return weights


def computed(capacitances):
    """Weights of the nine groups, MSB first, from each side's capacitances.

    capacitances holds two sides, each the nine groups (MSB first) and then the dummy, between
    the bottom-plate net and the top-plate net. Each weight is 1024 C_k / C_side averaged over
    both sides, where C_side is the sum of all ten.
    """
    try:
        array = np.array(capacitances, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("capacitances are not numbers") from None
    if array.shape != (2, len(GROUP_UNITS) + 1):
        raise ValueError(f"capacitances must be 2 sides of 10 values, got shape {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError("every capacitance must be positive and finite")
    ratios = array[:, :-1] / array.sum(axis=1, keepdims=True)
    return [float(weight) for weight in FULL_SCALE * ratios.mean(axis=0)]


def weight_error(recovered, computed_weights):
    """Largest |recovered - computed| over the four MSB groups, in LSB."""
    if len(recovered) != MSB_GROUPS or len(computed_weights) < MSB_GROUPS:
        raise ValueError("four recovered and at least four computed weights are needed")
    return max(abs(_finite(a, "recovered weight") - _finite(b, "computed weight"))
               for a, b in zip(recovered, computed_weights))


# THRESHOLD SEARCH
@dataclass
class SearchResult:
    thresholds: dict
    offset: float                 # LSB, measured threshold minus ideal
    conversions: int


class _Counted:
    def __init__(self, decide):
        self.decide = decide
        self.count = 0

    def __call__(self, vd_lsb, force):
        result = self.decide(vd_lsb, force)
        self.count += 1
        if isinstance(result, (bool, np.bool_)):
            return int(result)
        if isinstance(result, (int, np.integer)) and result in (0, 1):
            return int(result)
        raise ValueError(f"a decision must be 0 or 1, got {result!r} at {vd_lsb} LSB, force {force}")


def bisect(decide, force, low, high, resolution=RESOLUTION):
    """Threshold of one forced code, the midpoint of an interval of at most `resolution`.

    decide(vd_lsb, force) is 1 when the input is above the threshold. Both ends of the final
    interval must have been decided, 0 below and 1 above, or the threshold lies outside [low, high]
    and SearchError is raised.
    """
    if not low < high or resolution <= 0:
        raise ValueError("the search needs low < high and a positive resolution")
    decided = {}
    while high - low > resolution:
        middle = (low + high) / 2
        decided[middle] = decide(middle, force)
        if decided[middle]:
            high = middle
        else:
            low = middle

    # An end that is still the window's own edge is decided now, since the threshold may lie past it.
    for end in (low, high):
        if end not in decided:
            decided[end] = decide(end, force)
    if decided[low] != 0 or decided[high] != 1:
        raise SearchError(f"force {force}: decisions {decided[low]} at {low:.3f} LSB and "
                          f"{decided[high]} at {high:.3f} LSB do not bracket a threshold")
    return (low + high) / 2


def search(decide, offset=None, window=WINDOW, resolution=RESOLUTION):
    """Thresholds of the eight forced codes, each searched within `window` of ideal plus offset.

    The offset (LSB) is measured first with a wide search at OFFSET_FORCE unless it is given;
    that search also gives OFFSET_FORCE's threshold.
    """
    counted = _Counted(decide)
    thresholds = {}
    if offset is None:
        ideal = ideal_threshold(OFFSET_FORCE)
        found = bisect(counted, OFFSET_FORCE, ideal - OFFSET_SPAN, ideal + OFFSET_SPAN, resolution)
        offset = found - ideal
        # The wide search ends at the same resolution, so it is this forced code's threshold too.
        thresholds[OFFSET_FORCE] = found
    offset = _finite(offset, "offset")

    for force in FORCES:
        if force in thresholds:
            continue
        center = ideal_threshold(force) + offset
        thresholds[force] = bisect(counted, force, center - window, center + window, resolution)
    return SearchResult(thresholds, offset, counted.count)


def window_margin(result, window=WINDOW):
    """Least distance (LSB) of a threshold from an end of its window, over the narrow searches.

    OFFSET_FORCE is left out where the wide search gave its threshold.
    """
    margins = [window - abs(threshold - ideal_threshold(force) - result.offset)
               for force, threshold in result.thresholds.items() if force != OFFSET_FORCE]
    if not margins:
        raise ValueError("no narrow search in the result")
    return min(margins)

import math
from dataclasses import dataclass

from scipy.special import gammainc, gammaincinv

# Closed-form yield of a binary-weighted converter against capacitor mismatch, equation (27) of the
# SAR ADC energy limits review (Section IV), in the form of its example code (Fig. 9). The review's
# fitted gamma distribution has shape k and scale factor b. scipy's gammainc takes (a, x), shape
# first, the reverse of the example's argument order.
SHAPE = 7.944
SCALE = 13.146

# cap_mim_m3_1 mismatch: sigma(C)/C = A / sqrt(wc * lc), with wc = w + dw and lc = l + dw in um.
# The combined models take A from sw_mm_cmim and dw from sw_cap_mim_dw, and the sky130_fd_pr
# model has 2.8 % um and dw = m3_dw, at typical.
MIM_MISMATCH = {
    "combined": (0.47e-2, 0.15),
    "sky130_fd_pr": (2.8e-2, -0.025),
}

UNIT_SIDE_UM = 2.21


def _check(bits, enob_min):
    if not isinstance(bits, int) or isinstance(bits, bool) or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    if not math.isfinite(enob_min) or enob_min >= bits:
        raise ValueError(f"ENOBmin must be finite and below {bits} bits, got {enob_min!r}")
    return 4.0 ** (bits - enob_min) - 1


def enob(bits, error_power_lsb2):
    """ENOB from the total error power (quantisation and mismatch) in LSB^2, the review's definition."""
    if not math.isfinite(error_power_lsb2) or error_power_lsb2 <= 0:
        raise ValueError(f"error power must be positive and finite, got {error_power_lsb2!r}")
    return bits - 0.5 * math.log2(12 * error_power_lsb2)


def yield_fraction(bits, sigma, enob_min):
    """Fraction of converters with ENOB >= enob_min, for a unit sigma(C)/C of sigma."""
    excess = _check(bits, enob_min)
    if not math.isfinite(sigma) or sigma <= 0:
        raise ValueError(f"sigma must be positive and finite, got {sigma!r}")
    z = excess / 2 ** bits / sigma ** 2
    return float(gammainc(SHAPE, SCALE * math.sqrt(z)))


def sigma_for_yield(bits, yield_target, enob_min):
    """Largest unit sigma(C)/C that still gives yield_target."""
    excess = _check(bits, enob_min)
    if not 0 < yield_target < 1:
        raise ValueError(f"yield must lie strictly between 0 and 1, got {yield_target!r}")
    z = (gammaincinv(SHAPE, yield_target) / SCALE) ** 2
    return math.sqrt(excess / z / 2 ** bits)


# UNIT SIZING
def unit_sigma(figure, width_um, length_um):
    coefficient, dw = MIM_MISMATCH[figure]
    if not (width_um > 0 and length_um > 0):
        raise ValueError("width and length must be positive")
    return coefficient / math.sqrt((width_um + dw) * (length_um + dw))


def smallest_square_unit(figure, sigma_allowed):
    """Side in um of the smallest square unit whose sigma(C)/C is sigma_allowed."""
    coefficient, dw = MIM_MISMATCH[figure]
    if not math.isfinite(sigma_allowed) or sigma_allowed <= 0:
        raise ValueError(f"sigma must be positive and finite, got {sigma_allowed!r}")
    return coefficient / sigma_allowed - dw


@dataclass
class UnitSizing:
    figure: str
    sigma_allowed: float
    smallest_side_um: float
    sigma: float                  # of the chosen unit
    margin: float                 # sigma_allowed / sigma


def size_unit(bits=10, enob_min=9.5, yield_target=0.99, side_um=UNIT_SIDE_UM):
    allowed = sigma_for_yield(bits, yield_target, enob_min)
    return [UnitSizing(figure, allowed, smallest_square_unit(figure, allowed),
                       unit_sigma(figure, side_um, side_um), allowed / unit_sigma(figure, side_um, side_um))
            for figure in MIM_MISMATCH]


if __name__ == "__main__":
    for sizing in size_unit():
        print(f"{sizing.figure}: allowed sigma(C)/C {100 * sizing.sigma_allowed:.3f} %, smallest square unit "
              f"{sizing.smallest_side_um:.3f} um, {UNIT_SIDE_UM:g} um unit {100 * sizing.sigma:.3f} %, "
              f"margin {sizing.margin:.2f}")

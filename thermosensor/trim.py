"""Two-point production trim: counts at 27 and 125 C to the offset and gain codes."""

import math

from . import reference
from .reference import TrimCodes


# Conversions taken and averaged at each trim point. The oscillator's noise in the two trim
# conversions reaches the reading at -40 C about twice as strongly as the noise of the reading's own
# conversion, and 16 conversions bring the trim's share below a fifth of the reading's.
TRIM_CONVERSIONS = 16


class TrimError(ValueError):
    pass


def _count(name, value):
    if value is None:
        raise TrimError(f"{name} is missing")
    if isinstance(value, bool):
        raise TrimError(f"{name} must be a count, not {value!r}")
    if isinstance(value, str):
        try:
            value = int(value.strip(), 0)
        except ValueError:
            raise TrimError(f"{name} is not a number: {value!r}") from None
    if isinstance(value, float):
        if not math.isfinite(value) or value != int(value):
            raise TrimError(f"{name} is not a whole count: {value!r}")
        value = int(value)
    if not isinstance(value, int):
        raise TrimError(f"{name} must be a count, not {value!r}")
    if not 0 < value < 1 << reference.COUNT_BITS:
        raise TrimError(f"{name} = {value} is outside 1..{(1 << reference.COUNT_BITS) - 1}")
    return value


def _conversions(name, value):
    """The counts of one network at one trim point, a single count or a sequence of them."""
    if isinstance(value, (list, tuple)):
        if not value:
            raise TrimError(f"{name} holds no conversion")
        return [_count(f"{name}, conversion {index + 1}", item) for index, item in enumerate(value)]
    return [_count(name, value)]


def _mean_ratio(name, counts_h, counts_g):
    """rho of the mean counts, truncated like the divider, so that N conversions act as one long window."""
    if len(counts_h) != len(counts_g):
        raise TrimError(f"{len(counts_h)} count_h against {len(counts_g)} count_g at {name}")
    return reference.saturated_ratio(sum(counts_h), sum(counts_g))


def solve(count_h_low, count_g_low, count_h_high, count_g_high):
    """O and G that make the logic read exactly 27 C and 125 C at the two trim points.

    Each argument is one count or a sequence of counts from successive conversions, in the same
    order for H and G. The counts of each network are averaged before the ratio is formed.
    """
    counts = {
        "count_h at 27 C": count_h_low,
        "count_g at 27 C": count_g_low,
        "count_h at 125 C": count_h_high,
        "count_g at 125 C": count_g_high,
    }
    h_low, g_low, h_high, g_high = (_conversions(name, value) for name, value in counts.items())

    rho_low = _mean_ratio("27 C", h_low, g_low)
    rho_high = _mean_ratio("125 C", h_high, g_high)
    if rho_low == rho_high:
        raise TrimError("the 27 C and 125 C conversions give the same ratio, so there is no slope to trim")
    if rho_high > rho_low:
        raise TrimError("the ratio rises with temperature: the two conversions, or H and G, are swapped")

    span = reference.TRIM_HIGH_C - reference.TRIM_LOW_C
    one = 1 << reference.RHO_FRACTION
    gain_c = span * one / (rho_high - rho_low)
    gain = round(gain_c * (1 << reference.GAIN_FRACTION))
    low, high = -(1 << (reference.GAIN_BITS - 1)), (1 << (reference.GAIN_BITS - 1)) - 1
    if not low <= gain <= high:
        raise TrimError(f"gain {gain_c:.1f} C per unit of rho is outside the gain code's range")

    # Offset from both points, so that the rounding of G splits between them
    mid_rho = (rho_low + rho_high) / 2 - one
    offset_c = (reference.TRIM_LOW_C + reference.TRIM_HIGH_C) / 2 - gain / (1 << reference.GAIN_FRACTION) * mid_rho / one
    offset = round(offset_c * (1 << reference.OFFSET_FRACTION))
    low, high = -(1 << (reference.OFFSET_BITS - 1)), (1 << (reference.OFFSET_BITS - 1)) - 1
    if not low <= offset <= high:
        raise TrimError(f"offset {offset_c:.1f} C is outside the offset code's range")
    return TrimCodes(offset, gain)


def read(count_h, count_g, codes, k_code):
    """Temperature in C that the logic reports for one conversion."""
    return reference.code_to_celsius(
        reference.convert(_count("count_h", count_h), _count("count_g", count_g), codes.offset, codes.gain, k_code))

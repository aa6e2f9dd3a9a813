"""Bit-exact reference of the temperature arithmetic in rtl/ts_convert.sv."""

from dataclasses import dataclass

# Code formats
COUNT_BITS = 18          # unsigned, quarter half-cycles (two fractional bits)
COUNT_FRACTION = 2
RHO_BITS = 18            # unsigned, 16 fractional bits
RHO_FRACTION = 16
OFFSET_BITS = 16         # signed, 1/16 C
OFFSET_FRACTION = 4
GAIN_BITS = 16           # signed, 1/4 C per unit of rho
GAIN_FRACTION = 2
K_BITS = 16              # signed, 2^-20 per C
K_FRACTION = 20
TEMP_BITS = 12           # signed, 1/16 C
TEMP_FRACTION = 4

# Internal temperature in 1/256 C: T1 held within +-4096 C, the iterate within +-256 C so that a
# garbled ratio saturates the code instead of sending the iteration off
WORK_FRACTION = 8
WORK_LIMIT = (1 << 20) - 1
ITERATE_LIMIT = (1 << 16) - 1
ITERATIONS = 16

# The correction term vanishes at the two trim temperatures
TRIM_LOW_C = 27
TRIM_HIGH_C = 125


def _signed_range(bits):
    return -(1 << (bits - 1)), (1 << (bits - 1)) - 1


def round_shift(value, shift):
    """Arithmetic right shift with rounding half up, as `(v + 2**(s-1)) >>> s` in the RTL."""
    return (value + (1 << (shift - 1))) >> shift


def clamp(value, low, high):
    return max(low, min(high, value))


def check_code(name, value, bits, signed):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an integer code, not {value!r}")
    low, high = _signed_range(bits) if signed else (0, (1 << bits) - 1)
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} lies outside the {bits}-bit {'signed' if signed else 'unsigned'} range")
    return value


def divide(count_h, count_g):
    """rho = N_H / N_G with 16 fractional bits, truncated and saturated like the sequential divider."""
    check_code("count_h", count_h, COUNT_BITS, False)
    check_code("count_g", count_g, COUNT_BITS, False)
    return saturated_ratio(count_h, count_g)


def saturated_ratio(count_h, count_g):
    """N_H / N_G with 16 fractional bits, truncated and saturated like the divider, for counts of any width."""
    if count_g == 0:
        raise ZeroDivisionError("count_g is zero")
    return min((count_h << RHO_FRACTION) // count_g, (1 << RHO_BITS) - 1)


def linear(rho, offset, gain):
    """T1 = O + G (rho - 1) in 1/256 C."""
    check_code("rho", rho, RHO_BITS, False)
    check_code("offset", offset, OFFSET_BITS, True)
    check_code("gain", gain, GAIN_BITS, True)
    shift = GAIN_FRACTION + RHO_FRACTION - WORK_FRACTION
    value = (offset << (WORK_FRACTION - OFFSET_FRACTION)) + round_shift(gain * (rho - (1 << RHO_FRACTION)), shift)
    return clamp(value, -WORK_LIMIT, WORK_LIMIT)


def correct(t1, k_code):
    """Iterates T = T1 + K (T - 27)(T - 125) from T1, all in 1/256 C."""
    check_code("k", k_code, K_BITS, True)
    low = TRIM_LOW_C << WORK_FRACTION
    high = TRIM_HIGH_C << WORK_FRACTION
    shift = 2 * WORK_FRACTION + K_FRACTION - WORK_FRACTION
    t = clamp(t1, -ITERATE_LIMIT, ITERATE_LIMIT)
    for _ in range(ITERATIONS):
        t = clamp(t1 + round_shift(k_code * (t - low) * (t - high), shift), -ITERATE_LIMIT, ITERATE_LIMIT)
    return t


def temperature_code(rho, offset, gain, k_code):
    """The 12-bit temperature code in 1/16 C, saturated."""
    t = correct(linear(rho, offset, gain), k_code)
    low, high = _signed_range(TEMP_BITS)
    return clamp(round_shift(t, WORK_FRACTION - TEMP_FRACTION), low, high)


def convert(count_h, count_g, offset, gain, k_code):
    return temperature_code(divide(count_h, count_g), offset, gain, k_code)


def code_to_celsius(code):
    return code / (1 << TEMP_FRACTION)


@dataclass(frozen=True)
class TrimCodes:
    offset: int
    gain: int

    @property
    def offset_c(self):
        return self.offset / (1 << OFFSET_FRACTION)

    @property
    def gain_c(self):
        return self.gain / (1 << GAIN_FRACTION)

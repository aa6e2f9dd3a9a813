import numpy as np
import pytest

from thermosensor import curvature_constant, reference, trim

from benches import kit
from thermosensor.reference import TrimCodes


def quadratic_rho(rho27, temp_c, k=kit.kit_k()):
    """A ratio with the kit's slope whose curvature the fixed K removes exactly."""
    slope = -3.85e-4
    r2 = -k * slope / (1 + 98 * k)
    chord = slope + 98 * r2
    assert abs(-r2 / chord - k) < 1e-12
    d = temp_c - 27.0
    return rho27 * (1 + slope * d + r2 * d * d)


def counts_for(rho, count_g=200000):
    return round(rho * count_g), count_g


def test_known_answer():
    # rho = 1.25 exactly: O = 20 C, G = -8 C per unit reads 18 C at K = 0
    assert reference.divide(250000, 200000) == 81920
    codes = TrimCodes(offset=20 * 16, gain=-8 * 4)
    assert reference.convert(250000, 200000, codes.offset, codes.gain, 0) == 18 * 16
    # a factor of two on either count, or the counts swapped, moves the answer far
    assert reference.convert(125000, 200000, codes.offset, codes.gain, 0) == 23 * 16
    assert reference.convert(200000, 250000, codes.offset, codes.gain, 0) != 18 * 16


def test_correction_is_zero_at_trim_points():
    for t in (27, 125):
        t1 = t << reference.WORK_FRACTION
        assert reference.correct(t1, curvature_constant.K_CODE) == t1


def test_iteration_meets_exact_root():
    k = curvature_constant.K_CODE / (1 << reference.K_FRACTION)
    for target in np.arange(-55.0, 150.0 + 1e-9, 2.5):
        t1 = target - k * (target - 27) * (target - 125)
        t1_code = round(t1 * 256)
        got = reference.correct(t1_code, curvature_constant.K_CODE) / 256
        assert abs(got - target) < 0.05, target


@pytest.mark.parametrize("rho27", [0.95, 1.00, 1.01])
def test_trimmed_reading_at_minus_40(rho27):
    k = curvature_constant.K_CODE / (1 << reference.K_FRACTION)
    codes = trim.solve(*counts_for(quadratic_rho(rho27, 27.0, k)), *counts_for(quadratic_rho(rho27, 125.0, k)))
    for t in (27.0, 125.0):
        assert abs(trim.read(*counts_for(quadratic_rho(rho27, t, k)), codes, curvature_constant.K_CODE) - t) <= 0.1
    assert abs(trim.read(*counts_for(quadratic_rho(rho27, -40.0, k)), codes, curvature_constant.K_CODE) + 40.0) <= 0.1


def test_skewed_materials_trim():
    # res_high_po 10 % above res_generic_po, and the reverse
    for rho27 in (1.10, 0.90):
        k = curvature_constant.K_CODE / (1 << reference.K_FRACTION)
        codes = trim.solve(*counts_for(quadratic_rho(rho27, 27.0, k)), *counts_for(quadratic_rho(rho27, 125.0, k)))
        assert abs(trim.read(*counts_for(quadratic_rho(rho27, -40.0, k)), codes, curvature_constant.K_CODE) + 40.0) <= 0.1


def test_swapped_counts_refused():
    low = counts_for(quadratic_rho(1.0, 27.0))
    high = counts_for(quadratic_rho(1.0, 125.0))
    with pytest.raises(trim.TrimError, match="swapped"):
        trim.solve(*high, *low)
    with pytest.raises(trim.TrimError, match="swapped"):
        trim.solve(low[1], low[0], high[1], high[0])


@pytest.mark.parametrize("bad, message", [
    ((None, 51200, 50000, 51200), "missing"),
    (("abc", 51200, 50000, 51200), "not a number"),
    ((51200.5, 51200, 50000, 51200), "whole count"),
    ((0, 51200, 50000, 51200), "outside"),
    ((1 << 18, 51200, 50000, 51200), "outside"),
    ((51200, 51200, 51200, 51200), "same ratio"),
    ((51200, 51200, 51199, 51200), "gain"),
])
def test_garbled_trim_input_refused(bad, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.solve(*bad)


def test_codes_checked():
    with pytest.raises(ValueError):
        reference.convert(1 << 18, 51200, 0, 0, 0)
    with pytest.raises(ZeroDivisionError):
        reference.divide(51200, 0)
    with pytest.raises(TypeError):
        reference.linear(65536, 1.5, 0)


def test_saturation():
    assert reference.convert((1 << 18) - 1, 1, 0, -32768, curvature_constant.K_CODE) == -2048
    assert reference.convert(1, (1 << 18) - 1, 0, -32768, curvature_constant.K_CODE) == 2047


def test_rtl_holds_the_same_k():
    import re
    from pathlib import Path
    text = (Path(__file__).resolve().parent.parent / "rtl" / "ts_curvature.svh").read_text()
    found = re.findall(r"^`define TS_CURVATURE_K (-?)16'sd(\d+)$", text, re.M)
    assert [int(sign + digits) for sign, digits in found] == [curvature_constant.K_CODE]
    assert curvature_constant.K_PER_C == curvature_constant.K_CODE / (1 << reference.K_FRACTION)


def test_trim_averages_conversions():
    low = counts_for(quadratic_rho(1.0, 27.0))
    high = counts_for(quadratic_rho(1.0, 125.0))
    single = trim.solve(*low, *high)

    # Counts 40 apart on either side of the single conversion average back to it, in either order
    spread_low = ([low[0] - 40, low[0] + 40], [low[1]] * 2)
    assert trim.solve(*spread_low, *high) == single
    assert trim.solve([low[0] + 40, low[0] - 40], [low[1]] * 2, *high) == single

    # Sixteen identical conversions trim as one of them does
    shifted = trim.solve(low[0] + 16, low[1], *high)
    assert shifted != single
    assert trim.solve([low[0] + 16] * 16, [low[1]] * 16, [high[0]] * 16, [high[1]] * 16) == shifted
    assert trim.TRIM_CONVERSIONS >= 1


@pytest.mark.parametrize("bad, message", [
    (([], [], 50000, 51200), "no conversion"),
    (([51200, 51201], [51200], 50000, 51200), "2 count_h against 1 count_g"),
    (([51200, "x"], [51200, 51200], 50000, 51200), "conversion 2 is not a number"),
    (([51200, None], [51200, 51200], 50000, 51200), "conversion 2 is missing"),
])
def test_garbled_trim_conversions_refused(bad, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.solve(*bad)

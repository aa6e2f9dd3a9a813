import math

import numpy as np
import pytest

from benches import bench_trim, jitter

BOLTZMANN = 1.380649e-23

# Parallel RLC tank driven by a noiseless transconductor, the textbook oscillator
TANK_OHM = 50e3
TANK_F = 2.4e-12
TANK_HZ = 1e6
TANK_H = 1 / ((2 * math.pi * TANK_HZ) ** 2 * TANK_F)
KELVIN = 300.0


def tank_admittance(frequency):
    omega = 2 * math.pi * np.asarray(frequency, float)
    return 1 / TANK_OHM + 1j * omega * TANK_F + 1 / (1j * omega * TANK_H)


def tank_q(resistance):
    return resistance * 2 * math.pi * TANK_HZ * TANK_F


def test_phase_slope_of_tank_is_two_q():
    frequency = np.linspace(0.9e6, 1.1e6, 2001)
    loop = (1 / TANK_OHM) / tank_admittance(frequency)
    f0, gain = jitter.zero_phase(frequency, loop)
    assert f0 == pytest.approx(TANK_HZ, rel=1e-5)
    assert gain == pytest.approx(1.0, rel=1e-5)
    assert jitter.phase_slope(frequency, loop, f0) == pytest.approx(-2 * tank_q(TANK_OHM), rel=1e-4)


def test_linearise_finds_the_missing_conductance():
    # A transconductance 1.3 times the tank's loss leaves 0.3 / R for the clamp
    gm = 1.3 / TANK_OHM
    probe = 1 / 200e3
    frequency = np.linspace(0.8e6, 1.2e6, 4001)
    loop_open = gm / tank_admittance(frequency)
    loop_probe = gm / (tank_admittance(frequency) + probe)
    linear = jitter.linearise(frequency, loop_open, loop_probe, probe)
    assert linear.frequency == pytest.approx(TANK_HZ, rel=1e-5)
    assert linear.conductance == pytest.approx(0.3 / TANK_OHM, rel=1e-6)
    assert linear.phase_slope == pytest.approx(-2 * tank_q(1 / gm), rel=1e-4)


def test_window_jitter_matches_leeson():
    # Tank noise 4kTR at the break point; Leeson's L(df) = 2kT/P (f0 / 2Q df)^2 with P = A^2 / 2R, and a
    # diffusing phase has L(df) = c f0^2 / df^2 with the window's timing variance c times its length
    amplitude = 0.2
    window = 64 / TANK_HZ
    q = tank_q(TANK_OHM)
    density = math.sqrt(4 * BOLTZMANN * KELVIN * TANK_OHM)
    power = amplitude ** 2 / (2 * TANK_OHM)
    offset = 1e3
    leeson = 2 * BOLTZMANN * KELVIN / power * (TANK_HZ / (2 * q * offset)) ** 2
    diffusion = leeson * offset ** 2 / TANK_HZ ** 2
    expected = math.sqrt(diffusion * window)
    assert jitter.window_jitter(density, amplitude, -2 * q, window) == pytest.approx(expected, rel=1e-12)

    # Four times the window, twice the jitter
    assert jitter.window_jitter(density, amplitude, 2 * q, 4 * window) == pytest.approx(2 * expected, rel=1e-12)


def test_reading_spread_of_a_straight_line():
    # With K = 0 the reading is 27 + 98 (rho - rho_27) / (rho_125 - rho_27)
    rho_low, rho_high, rho_read = 1.0, 0.963, 1.0255
    span = rho_high - rho_low
    sensitivity = jitter.reading_sensitivity(rho_low, rho_high, rho_read, 0.0)
    expected = [98 * (rho_read - rho_high) / span ** 2 * rho_low,
                -98 * (rho_read - rho_low) / span ** 2 * rho_high,
                98 * rho_read / span]
    assert sensitivity == pytest.approx(expected, rel=1e-6)
    assert bench_trim.exact_reading(rho_low, rho_high, rho_read, 0.0) == pytest.approx(27 + 98 * 0.0255 / span)

    # 1 ns on each 64 us window gives rho a relative spread of sqrt(2) ppm at every conversion
    relative = jitter.ratio_sigma(1e-9, 64e-6, 1e-9, 64e-6)
    assert relative == pytest.approx(math.sqrt(2) / 64e3 * 1e0, rel=1e-12)
    spread = jitter.reading_sigma(sensitivity, [relative] * 3)
    assert spread == pytest.approx(relative * math.sqrt(sum(s * s for s in expected)), rel=1e-6)

    # Four trim conversions a point halve the trim terms and leave the reading's own
    averaged = jitter.reading_sigma(sensitivity, [relative] * 3, 4)
    halved = [expected[0] / 2, expected[1] / 2, expected[2]]
    assert averaged == pytest.approx(relative * math.sqrt(sum(s * s for s in halved)), rel=1e-6)
    with pytest.raises(jitter.JitterError, match="at least one conversion"):
        jitter.reading_sigma(sensitivity, [relative] * 3, 0)
    with pytest.raises(jitter.JitterError, match="at least one conversion"):
        jitter.reading_sigma(sensitivity, [relative] * 3, 2.0)


def test_device_shares_by_kind():
    names = ["onoise.m.xccii.xms2.msky130_fd_pr__nfet_01v8",
             "onoise.m.xccii.xms2.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xccii.xms2.msky130_fd_pr__nfet_01v8.1overf",
             "onoise.m.xccii.xms2.msky130_fd_pr__nfet_01v8.rd",
             "onoise_r.xbridge.xrxh1.rsky130_fd_pr__res_high_po",
             "onoise_r.xbridge.xrxh1.rsky130_fd_pr__res_high_po_thermal",
             "onoise_r.xbridge.xrxh1.rsky130_fd_pr__res_high_po_1overf",
             "onoise_spectrum"]
    # Device totals and the spectrum are left out, so only the generators add up
    densities = [5.0, 3.0, 2.0, 0.0, 1.0, 1.0, 0.0, 9.0]
    shares = jitter.device_shares(names, densities)
    assert shares[("xccii.xms2", "thermal")] == pytest.approx(9 / 14)
    assert shares[("xccii.xms2", "flicker")] == pytest.approx(4 / 14)
    assert shares[("xbridge.xrxh1", "thermal")] == pytest.approx(1 / 14)
    assert shares[("xccii.xms2", "other")] == 0
    with pytest.raises(jitter.JitterError, match="not finite|is nan"):
        jitter.device_shares(names[1:2], [float("nan")])
    with pytest.raises(jitter.JitterError, match="no device noise"):
        jitter.device_shares(names[:1], [1.0])


def test_bad_inputs_raise():
    with pytest.raises(jitter.JitterError):
        jitter.window_jitter(0.0, 0.1, 0.6, 64e-6)
    with pytest.raises(jitter.JitterError):
        jitter.window_jitter(1e-7, 0.1, 0.0, 64e-6)
    with pytest.raises(jitter.JitterError):
        jitter.reading_sensitivity(1.0, 1.0, 1.02, 0.0)
    with pytest.raises(jitter.JitterError):
        jitter.reading_sigma([1.0, 2.0], [1e-6, 1e-6])

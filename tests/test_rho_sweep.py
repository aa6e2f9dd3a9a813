import numpy as np
import pytest

from benches import kit, rho_sweep, waveform

SUPPLY = 1.8


def oscillation(period, stop, dc=0.004, amplitude=0.28, h2_db=-30.0, h3_db=-16.0, step=2e-9, delay=0.137e-6):
    """zn - vcm with known harmonics, and a comparator that squares it with a fixed delay."""
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * time / period
    h2 = amplitude * 10 ** (h2_db / 20)
    h3 = amplitude * 10 ** (h3_db / 20)
    zn = dc + amplitude * np.sin(phase) + h2 * np.sin(2 * phase + 0.4) + h3 * np.sin(3 * phase)
    reference = np.sin(2 * np.pi * (time - delay) / period)
    comp = SUPPLY * np.clip(0.5 + 20 * reference, 0.0, 1.0)
    return time, comp, zn + 0.9, np.full_like(time, 0.9)


def test_settled_oscillation_known_answer():
    period = 1.19414e-6
    time, comp, zn, vcm = oscillation(period, 26e-6)
    result = rho_sweep.measure(time, comp, zn, vcm, SUPPLY, 8e-6, 16e-6)
    assert abs(result.period_s / period - 1) < 2e-6
    assert result.periods in (12, 13)
    assert abs(result.dc_v - 0.004) < 2e-4
    assert abs(result.amplitude_v - 0.28) < 2e-3
    assert abs(result.h2_db + 30.0) < 0.3
    assert abs(result.h3_db + 16.0) < 0.3


def test_ratio_is_high_over_generic():
    time, comp, zn, vcm = oscillation(1.2e-6, 26e-6)
    high = rho_sweep.measure(time, comp, zn, vcm, SUPPLY, 8e-6, 16e-6)
    time, comp, zn, vcm = oscillation(1.0e-6, 26e-6)
    generic = rho_sweep.measure(time, comp, zn, vcm, SUPPLY, 8e-6, 16e-6)
    assert abs(rho_sweep.ratio({"h": high, "g": generic}) - 1.2) < 1e-5
    assert abs(rho_sweep.ratio({"h": generic, "g": high}) - 1 / 1.2) < 1e-5


def test_rising_edges_only():
    # A 25 % duty cycle: counting both edges would halve the period
    time = np.arange(0.0, 26e-6, 1e-9)
    comp = np.where((time % 1e-6) < 0.25e-6, SUPPLY, 0.0)
    zn = 0.9 + 0.3 * np.sin(2 * np.pi * time / 1e-6)
    result = rho_sweep.measure(time, comp, zn, np.full_like(time, 0.9), SUPPLY, 8e-6, 16e-6)
    assert abs(result.period_s - 1e-6) < 1e-12


def test_reading_of_the_kit_ratio():
    # The kit's own quadratic ratio, trimmed at 27 and 125 C, reads -40 C within the curvature left by the kit's K
    rho = {temp: float(kit.rho(temp)) for temp in (27.0, 125.0, -40.0)}
    k = kit.k_code(kit.kit_k()) / 2 ** 20
    assert abs(rho_sweep.reading(rho[27.0], rho[125.0], rho[-40.0], k) + 40.0) < 0.1
    assert abs(rho_sweep.reading(rho[27.0], rho[125.0], rho[125.0]) - 125.0) < 1e-9
    with pytest.raises(rho_sweep.SweepError, match="equal"):
        rho_sweep.reading(1.0, 1.0, 0.98)


def test_short_run_and_missing_edges_fail():
    time, comp, zn, vcm = oscillation(1e-6, 20e-6)
    with pytest.raises(rho_sweep.SweepError, match="before the window ends"):
        rho_sweep.measure(time, comp, zn, vcm, SUPPLY, 8e-6, 16e-6)
    flat = np.zeros_like(time)
    with pytest.raises(rho_sweep.SweepError, match="edges"):
        rho_sweep.measure(time, flat, zn, vcm, SUPPLY, 8e-6, 10e-6)


def test_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="missing"):
        rho_sweep.read(tmp_path / "none.txt", SUPPLY)
    path = tmp_path / "wave.txt"
    path.write_text("time v(comp) v(xanalog.zn) v(xanalog.vcm)\n0 0 0.9 0.9\n1e-9 1.8 0.9x 0.9\n")
    with pytest.raises(waveform.WaveformError, match="not numeric"):
        rho_sweep.read(path, SUPPLY)
    path.write_text("time v(comp) v(xanalog.vcm)\n0 0 0.9\n1e-9 1.8 0.9\n")
    with pytest.raises(waveform.WaveformError, match="no column"):
        rho_sweep.read(path, SUPPLY)


def test_unknown_network_fails(tmp_path):
    with pytest.raises(rho_sweep.SweepError, match="neither"):
        rho_sweep.run(tmp_path, tmp_path / "header", tmp_path / "cells", 27.0, 1.8, "x")

"""Trim bench: conversions at 27 and 125 C at 1.8 V, trim, and the reading at -40 C at the corner's supply."""

import math
import os
import sys

import numpy as np

from thermosensor import counting, curvature_constant, reference, trim

from . import oscillator, tools, waveform

TRIM_SUPPLY_V = 1.8
READ_C = -40.0


def exact_reading(rho_low, rho_high, rho, k):
    """The same trim and inversion without quantisation, from interpolated edge times."""
    gain = (reference.TRIM_HIGH_C - reference.TRIM_LOW_C) / (rho_high - rho_low)
    t1 = reference.TRIM_LOW_C + gain * (rho - rho_low)
    t = t1
    for _ in range(60):
        t = t1 + k * (t - reference.TRIM_LOW_C) * (t - reference.TRIM_HIGH_C)
    return t


def main():
    corner_supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(corner_supply):
        raise tools.RunError("SIGNOFF_VDD is not set")
    runs = oscillator.run_all({
        "low": ("trim_27", 27.0, TRIM_SUPPLY_V),
        "high": ("trim_125", 125.0, TRIM_SUPPLY_V),
        "read": ("trim_m40", READ_C, corner_supply),
    })
    codes = trim.solve(runs["low"].high.count, runs["low"].generic.count,
                       runs["high"].high.count, runs["high"].generic.count)
    reading = trim.read(runs["read"].high.count, runs["read"].generic.count, codes, curvature_constant.K_CODE)

    rho = {key: run.exact_rho for key, run in runs.items()}
    exact = exact_reading(rho["low"], rho["high"], rho["read"], curvature_constant.K_PER_C)

    # Slope of ln(rho) at 27 C from the parabola through the three points
    temps = np.array([27.0, 125.0, READ_C])
    fit = np.polyfit(temps - 27.0, np.log([rho["low"], rho["high"], rho["read"]]), 2)

    logic_error = max(abs(run.logic_count_h - run.high.count) for run in runs.values())
    logic_error = max(logic_error, max(abs(run.logic_count_g - run.generic.count) for run in runs.values()))

    print(f"error_m40_c = {reading - READ_C:.4f}")
    print(f"error_m40_exact_c = {exact - READ_C:.4f}")
    print(f"slope_27_pct_per_k = {100 * fit[1]:.6f}")
    print(f"rho_27 = {rho['low']:.6f}")
    print(f"rho_125 = {rho['high']:.6f}")
    print(f"rho_m40 = {rho['read']:.6f}")
    print(f"count_h_27 = {runs['low'].high.count}")
    print(f"count_g_27 = {runs['low'].generic.count}")
    print(f"gain_code = {codes.gain}")
    print(f"offset_code = {codes.offset}")
    print(f"logic_count_difference = {logic_error / 4:.2f}")
    print(f"conversion_seconds = {max(run.seconds for run in runs.values()):.1f}")
    print(f"conversion_points = {max(run.points for run in runs.values())}")


if __name__ == "__main__":
    try:
        main()
    except (tools.RunError, counting.CountError, trim.TrimError, waveform.WaveformError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)

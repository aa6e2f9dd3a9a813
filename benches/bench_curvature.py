"""Curvature bench: the settled period ratio over temperature with sel held, and the second-order term K."""

import sys

from thermosensor import reference

from . import kit, oscillator, rho_sweep, tools, waveform

TEMPS_C = (-40.0, -15.0, 10.0, 27.0, 50.0, 75.0, 100.0, 125.0)

# Two ngspice runs at a time, each single-threaded
PARALLEL_RUNS = 2


def fit(rhos):
    """K of the logic from rho over temperature, and the largest residual of the quadratic in C."""
    temps = sorted(rhos)
    r0, r1, r2 = kit.quadratic(temps, [rhos[temp] for temp in temps])
    residual = max(abs(rhos[temp] - (r0 + r1 * (temp - 27) + r2 * (temp - 27) ** 2)) for temp in temps)
    return kit.k_from_quadratic(r1, r2), residual / abs(r1)


def main():
    env = oscillator.environment()
    supply = float(env["SIGNOFF_VDD"])
    points = rho_sweep.sweep(tools.work_dir() / "curvature", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                             TEMPS_C, supply, jobs=PARALLEL_RUNS)
    rhos = {temp: rho_sweep.ratio(points[temp]) for temp in TEMPS_C}
    for temp in TEMPS_C:
        label = f"{temp:g}".replace("-", "m")
        print(f"rho_{label} = {rhos[temp]:.7f}")
        print(f"period_h_{label}_ns = {points[temp]['h'].period_s * 1e9:.3f}")
    k_per_c, residual_c = fit(rhos)
    print(f"k_per_c = {k_per_c:.6e}")
    print(f"k_code = {kit.k_code(k_per_c)}")
    print(f"k_kit_code = {kit.k_code(kit.kit_k())}")
    print(f"quadratic_residual_c = {residual_c:.3f}")
    error = rho_sweep.reading(rhos[reference.TRIM_LOW_C], rhos[reference.TRIM_HIGH_C], rhos[-40.0],
                              kit.k_code(k_per_c) / (1 << reference.K_FRACTION)) + 40.0
    print(f"error_m40_held_c = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (tools.RunError, rho_sweep.SweepError, waveform.WaveformError, OSError) as error:
        print(f"curvature bench: {error}", file=sys.stderr)
        sys.exit(1)

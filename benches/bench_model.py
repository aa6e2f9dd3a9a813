"""Model bench: block runs at the corner, the model's parameters, and its period ratio over -40 to 125 C."""

import sys
from pathlib import Path

import numpy as np

from thermosensor import counting, curvature_constant, reference, trim

from . import kit, model, netlist, oscillator, tools, waveform


def residual_pct_span(temps_c, rho, k_per_c):
    """Largest distance of rho from a straight line in T - K (T - 27)(T - 125), in % of rho's span."""
    corrected = temps_c - k_per_c * (temps_c - reference.TRIM_LOW_C) * (temps_c - reference.TRIM_HIGH_C)
    slope, offset = np.polyfit(corrected, rho, 1)
    return 100 * np.max(np.abs(rho - (offset + slope * corrected))) / (rho.max() - rho.min())


def count(period_s):
    """The 64-period count, in quarter half-cycles, of a noise-free window."""
    return int(round(counting.count_units(counting.MEASURE_PERIODS * period_s)))


def trimmed_errors(result, k_code):
    """Reading minus temperature at every point of the sweep after the 27 and 125 C trim."""
    at = {float(temp): index for index, temp in enumerate(result.temps_c)}
    missing = [temp for temp in (reference.TRIM_LOW_C, reference.TRIM_HIGH_C) if float(temp) not in at]
    if missing:
        raise model.ModelError(f"the sweep has no point at {missing} C")
    low, high = at[float(reference.TRIM_LOW_C)], at[float(reference.TRIM_HIGH_C)]
    h = [count(period) for period in result.period_h_s]
    g = [count(period) for period in result.period_g_s]
    codes = trim.solve(h[low], g[low], h[high], g[high])
    return np.array([trim.read(h[i], g[i], codes, k_code) - temp for i, temp in enumerate(result.temps_c)])


def write_sweep(path, temps_c, rho, errors_c):
    """The sweep's ratio and trimmed reading error at every temperature, for the datasheet's error plot."""
    if not len(temps_c) == len(rho) == len(errors_c) or len(temps_c) < 3:
        raise model.ModelError("the sweep has fewer than three points or unequal columns")
    lines = ["temp_c,rho,error_c"] + [f"{temp:.3f},{ratio:.8f},{error:.4f}" for temp, ratio, error in zip(temps_c, rho, errors_c)]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    env = oscillator.environment()
    supply = float(env["SIGNOFF_VDD"])
    folder = tools.work_dir() / "model"
    parameters, quality = model.blocks_and_fit(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], supply)
    result = model.sweep(folder, parameters)

    residual = residual_pct_span(result.temps_c, result.rho, curvature_constant.K_PER_C)
    errors = trimmed_errors(result, curvature_constant.K_CODE)
    worst = errors[np.argmax(np.abs(errors))]
    write_sweep(folder / "sweep.csv", result.temps_c, result.rho, errors)
    _, r1, r2 = kit.quadratic(result.temps_c, result.rho)
    k_model = kit.k_code(kit.k_from_quadratic(r1, r2))

    print(f"residual_pct_span = {residual:.4f}")
    print(f"temp_error_c = {worst:.3f}")
    print(f"k_code_model = {k_model}")
    print(f"k_code_logic = {curvature_constant.K_CODE}")
    print(f"k_difference_pct = {100 * (k_model / curvature_constant.K_CODE - 1):.2f}")
    errors_own_k = trimmed_errors(result, k_model)
    print(f"residual_own_k_pct_span = {residual_pct_span(result.temps_c, result.rho, k_model / (1 << reference.K_FRACTION)):.4f}")
    print(f"temp_error_own_k_c = {errors_own_k[np.argmax(np.abs(errors_own_k))]:.3f}")
    for temp in (-40.0, 27.0, 125.0):
        index = int(np.argmin(np.abs(result.temps_c - temp)))
        label = f"{temp:g}".replace("-", "m")
        print(f"rho_{label} = {result.rho[index]:.6f}")
        for network, period, linear, amplitude in (("h", result.period_h_s, result.linear_h_s, result.amplitude_h_v),
                                                   ("g", result.period_g_s, result.linear_g_s, result.amplitude_g_v)):
            print(f"period_{network}_{label}_ns = {period[index] * 1e9:.3f}")
            print(f"clamp_share_{network}_{label}_pct = {100 * (period[index] / linear[index] - 1):.3f}")
            print(f"zn_amp_{network}_{label}_v = {amplitude[index]:.4f}")
    for name, value in parameters.items():
        if name.startswith(("high_", "head_", "generic_")):
            print(f"{name}_ohm = {value:.2f}")
        elif name.startswith(("csub_", "end_", "wire_", "chain_")) or name in ("cs", "cp"):
            print(f"{name}_ff = {value * 1e15:.3f}")
    for index in (1, 2, 3):
        label = f"{parameters[f't{index}']:g}".replace("-", "m").replace(".", "p")
        print(f"alpha_{label} = {parameters[f'alpha{index}']:.5f}")
        print(f"rx_{label}_ohm = {parameters[f'rx{index}']:.1f}")
        print(f"lag_{label}_deg = {parameters[f'lag{index}'] * 360 * model.FREQUENCY_HZ:.3f}")
        print(f"x_pin_{label}_ff = {parameters[f'cx{index}'] * 1e15:.2f}")
        print(f"czn_{label}_ff = {parameters[f'czn{index}'] * 1e15:.2f}")
        print(f"clamp_onset_p_{label}_v = {parameters[f'vp{index}']:.4f}")
        print(f"clamp_onset_n_{label}_v = {parameters[f'vn{index}']:.4f}")
    print(f"resistor_fit_error_pct = {100 * quality['resistor_fit_error']:.4f}")
    print(f"clamp_fit_error_pct = {100 * quality['clamp_fit_error']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (tools.RunError, model.ModelError, trim.TrimError, netlist.NetlistError, waveform.WaveformError,
            OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

"""Agreement bench: the model's period ratio against the extracted core's, with sel held, at the corner temperature."""

import sys
from concurrent.futures import ThreadPoolExecutor

from . import model, netlist, oscillator, rho_sweep, tools, waveform


def main():
    env = oscillator.environment()
    supply = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    folder = tools.work_dir() / "agree"

    # Model fit and the held periods share the two ngspice slots in turn
    parameters, _ = model.blocks_and_fit(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], supply)
    # the wave reader wants two rows at least, so the sweep takes a point either side
    result = model.sweep(folder / "model", parameters, start=temp - 1, stop=temp + 1, step=1.0)
    at = int(abs(result.temps_c - temp).argmin())
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {network: pool.submit(rho_sweep.run, folder / f"core_{network}", env["SIGNOFF_HEADER"],
                                        env["SIGNOFF_NETLIST"], temp, supply, network)
                   for network in rho_sweep.NETWORKS}
        core = {network: future.result() for network, future in futures.items()}
    rho_core = core["h"].period_s / core["g"].period_s
    rho_model = float(result.rho[at])

    print(f"ratio_error_pct = {100 * (rho_model / rho_core - 1):.4f}")
    print(f"rho_model = {rho_model:.6f}")
    print(f"rho_core = {rho_core:.6f}")
    for network, period in (("h", result.period_h_s[at]), ("g", result.period_g_s[at])):
        print(f"period_{network}_model_ns = {period * 1e9:.3f}")
        print(f"period_{network}_core_ns = {core[network].period_s * 1e9:.3f}")
        print(f"period_{network}_error_pct = {100 * (period / core[network].period_s - 1):.3f}")
        print(f"zn_amp_{network}_core_v = {core[network].amplitude_v:.4f}")
    print(f"zn_amp_h_model_v = {result.amplitude_h_v[at]:.4f}")
    print(f"zn_amp_g_model_v = {result.amplitude_g_v[at]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (tools.RunError, model.ModelError, rho_sweep.SweepError, netlist.NetlistError, waveform.WaveformError,
            OSError) as error:
        print(f"agree bench: {error}", file=sys.stderr)
        sys.exit(1)

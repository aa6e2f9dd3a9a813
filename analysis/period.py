"""Period accounting at tt, 27 C: the settled H and G periods as the oscillator is made ideal step by step.

Run from the repository root as `python3 -m analysis.period HEADER SPICEINIT`, where HEADER is the model
header of a tt run that signoff wrote (the lines of a dcop deck up to its `.include cells.spice`) and
SPICEINIT the .spiceinit of that run. Every rung keeps the ones above it, so the steps add up to the
whole gap. `python3 -m analysis.period --table` prints the steps of the last run again.

At another corner give its header with --temp and --supply and stop at linear_clamp (--rungs), because
the ideal vcm and xref of the later rungs hold tt's operating points. The rung clamp_alone replaces the
clamp of the real circuit alone. --clamp runs a candidate clamp file in place of spice/ts_clamp.spice.
"""

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thermosensor import rho_sweep, tools

from .common import block_source, use_spiceinit

HERE = Path(__file__).resolve().parent / "period"
SPICE = tools.ROOT / "spice"
WORK = tools.ROOT / "build" / "analysis" / "period"
BLOCKS = ["ts_bias", "ts_vcm", "ts_comp", "ts_ccii", "ts_bridge", "ts_clamp", "ts_servo"]

# Operating points of the real circuit at tt, 27 C, en high, H selected
VCM_V = 0.8972941
XREF_V = 0.4128856
CLAMP_CAP_F = 13.6e-15

# Nominal Wien period with Cs = Cp = C, Rx = 20 kOhm, Rp = 80 kOhm, alpha = 1 and rx = 0
RX, RP, C = 20e3, 80e3, 2.4e-12
RS = 2 * RX * RP / (RP - RX)
NOMINAL_S = 2 * math.pi * C * math.sqrt(RS * RP)

RUNGS = [
    ("real", "the circuit as it stands", {}),
    ("detached", "off network removed", {"ts_bridge": "bridge_detached_{network}.spice"}),
    ("ideal_r", "resistor units ideal at their own value", {"ts_bridge": "bridge_ideal_r_{network}.spice"}),
    ("linear_clamp", "clamp replaced by a linear conductance held by a slow amplitude loop",
     {"ts_bridge": "bridge_ideal_r_{network}.spice", "ts_clamp": "clamp_agc.spice"}),
    ("ideal_returns", "vcm and xref from ideal sources",
     {"ts_bridge": "bridge_ideal_r_{network}.spice", "ts_clamp": "clamp_agc.spice", "ts_vcm": "vcm_ideal.spice"}),
    ("ideal_conveyor", "ideal conveyor with the real pin capacitances",
     {"ts_bridge": "bridge_ideal_r_{network}.spice", "ts_clamp": "clamp_agc.spice", "ts_vcm": "vcm_ideal.spice",
      "ts_ccii": "ccii_ideal.spice"}),
    ("no_node_caps", "no capacitance at zn, y and x",
     {"ts_bridge": "bridge_ideal_r_{network}.spice", "ts_clamp": "clamp_agc.spice", "ts_vcm": "vcm_ideal.spice",
      "ts_ccii": "ccii_ideal.spice", "analog": "analog_nocap.spice"}),
    ("exact", "ideal 20 kOhm units and 2.4 pF, switches shorted",
     {"ts_bridge": "bridge_exact_{network}.spice", "ts_clamp": "clamp_agc.spice", "ts_vcm": "vcm_ideal.spice",
      "ts_ccii": "ccii_ideal.spice", "analog": "analog_nocap.spice"}),
]
EXTRA_RUNGS = [
    ("clamp_alone", "clamp of the real circuit replaced by the linear conductance", {"ts_clamp": "clamp_agc.spice"}),
]


def netlist(folder, network, replaced, amplitude, clamp=SPICE / "ts_clamp.spice", clamp_cap=CLAMP_CAP_F):
    parts = [f".param ideal_vcm={VCM_V} ideal_xref={XREF_V}",
             f".param ideal_pin_caps={0 if 'analog' in replaced else 1}",
             f".param agc_amplitude={amplitude:.5f}",
             f".param agc_clamp_cap={0 if 'analog' in replaced else clamp_cap}"]
    for block in BLOCKS:
        if block in replaced:
            source = HERE / replaced[block].format(network=network)
        else:
            source = clamp if block == "ts_clamp" else block_source(block)
        parts.append(source.read_text())
    path = folder / f"cells_{network}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    return path


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("header", nargs="?")
    parser.add_argument("spiceinit", nargs="?")
    parser.add_argument("--table", action="store_true", help="print the steps of the last run in --out again")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--supply", type=float, default=1.8)
    parser.add_argument("--rungs", help="rung names with commas between them (default: the whole ladder)")
    parser.add_argument("--clamp", type=Path, default=SPICE / "ts_clamp.spice", help="clamp file to run as the real one")
    parser.add_argument("--clamp-cap", type=float, default=CLAMP_CAP_F, help="clamp capacitance at zn (F)")
    parser.add_argument("--out", default="", help="folder under build/analysis/period")
    options = parser.parse_args(argv)
    work = WORK / options.out
    if options.table:
        print(table(json.loads((work / "results.json").read_text())))
        return
    if not options.header or not options.spiceinit:
        raise tools.RunError("usage: python3 -m analysis.period HEADER SPICEINIT [options]")
    known = {name: (about, replaced) for name, about, replaced in RUNGS + EXTRA_RUNGS}
    names = options.rungs.split(",") if options.rungs else [name for name, _, _ in RUNGS]
    for name in names:
        if name not in known:
            raise tools.RunError(f"no rung named {name}")
    header = Path(options.header).resolve()
    use_spiceinit(options.spiceinit)
    clamp = options.clamp.resolve()

    results = {"order": names}
    amplitude = {}
    for name in names:
        about, replaced = known[name]
        levels = {"core": SPICE / "ts_core.spice",
                  "analog": HERE / replaced["analog"] if "analog" in replaced else SPICE / "ts_analog.spice"}
        extra = ".ic v(xanalog.xcore.xclamp.gain_node)=8" if "ts_clamp" in replaced else ""
        if "ts_ccii" in replaced:
            # The ideal conveyor sits at an exact equilibrium, so a short pulse into zn starts it
            extra += "\nIkick avss xanalog.zn pulse(0 1u 200n 10n 10n 100n)"
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {network: pool.submit(
                rho_sweep.run, work / name / network, header,
                netlist(work / name, network, replaced, amplitude.get(network, 0.3), clamp, options.clamp_cap),
                options.temp, options.supply, network, levels=levels, extra=extra, settle_us=20.0, window_us=16.0)
                for network in rho_sweep.NETWORKS}
            found = {network: future.result() for network, future in futures.items()}
        if "ts_clamp" not in replaced:
            amplitude = {network: found[network].amplitude_v for network in found}
        results[name] = {network: vars(found[network]) | {"period_ns": found[network].period_s * 1e9}
                         for network in found}
        results[name]["about"] = about
        print(f"{name:16s} H {found['h'].period_s * 1e9:9.3f} ns  G {found['g'].period_s * 1e9:9.3f} ns  "
              f"amp {found['h'].amplitude_v:.3f} {found['g'].amplitude_v:.3f} V  "
              f"h3 {found['h'].h3_db:6.1f} {found['g'].h3_db:6.1f} dB", flush=True)
    print(f"{'nominal':16s} {NOMINAL_S * 1e9:9.3f} ns")
    work.mkdir(parents=True, exist_ok=True)
    (work / "results.json").write_text(json.dumps(results, indent=1, default=float))
    print(table(results))


def table(results):
    """The steps between rungs as a reStructuredText list table, shares in ns and in % of the real period."""
    rows = []
    names = results.get("order", [name for name, _, _ in RUNGS])
    for before, after in zip(names, names[1:]):
        rows.append((results[after]["about"], {network: results[before][network]["period_ns"]
                                                - results[after][network]["period_ns"]
                                                for network in rho_sweep.NETWORKS}, after))
    rows.append(("left against 2 pi C sqrt(Rs Rp)", {network: results[names[-1]][network]["period_ns"]
                                                     - NOMINAL_S * 1e9 for network in rho_sweep.NETWORKS}, "nominal"))
    real = {network: results[names[0]][network]["period_ns"] for network in rho_sweep.NETWORKS}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Step (rung)", "     - H (ns)", "     - H (%)",
             "     - G (ns)", "     - G (%)"]
    for about, share, name in rows:
        lines += [f"   * - {about} ({name})", f"     - {share['h']:.1f}", f"     - {100 * share['h'] / real['h']:.1f}",
                  f"     - {share['g']:.1f}", f"     - {100 * share['g'] / real['g']:.1f}"]
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (tools.RunError, rho_sweep.SweepError, OSError) as error:
        print(f"period accounting: {error}", file=sys.stderr)
        sys.exit(1)

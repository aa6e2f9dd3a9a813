"""Supply ladder: how the sel-held periods and rho move between 1.62 and 1.98 V as the oscillator is made ideal
step by step, on the schematic core.

Run from the repository root as `python3 -m analysis.supply_ladder --spiceinit=FILE --header=HEADER
[--temps=27,125] [--jobs=2] [--rungs=NAME,...] [--extracted=CELLS] [--clamp=FILE] [--ccii=FILE] [--out=NAME]`,
HEADER and FILE from a tt run of signoff. With --extracted the real circuit is also run on that netlist (signoff's
cells.spice, holding the extracted core). --clamp runs a candidate clamp in place of spice/ts_clamp.spice in every
rung that keeps the real clamp, --ccii a candidate conveyor in every rung that keeps the real one, and --out puts the
runs in their own folder under build/analysis/supply_ladder. Each rung keeps the
ones above it, so the steps add up to the whole change.
"""

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import rho_sweep, tools

from . import samples
from .common import cells, use_spiceinit

HERE = Path(__file__).resolve().parent
PERIOD = HERE / "period"
SUPPLY = HERE / "supply"
SPICE = tools.ROOT / "spice"
WORK = tools.ROOT / "build" / "analysis" / "supply_ladder"
SUPPLIES_V = (1.62, 1.98)

RUNGS = [
    ("real", "the circuit as it stands", {}),
    ("no_servo", "zn servo left out", {"analog": SUPPLY / "analog_no_servo.spice"}),
    ("linear_clamp", "clamp replaced by a linear conductance held at one amplitude for both supplies",
     {"analog": SUPPLY / "analog_no_servo.spice", "ts_clamp": PERIOD / "clamp_agc.spice"}),
    ("ideal_returns", "vcm and xref from ideal sources at their operating points",
     {"analog": SUPPLY / "analog_no_servo.spice", "ts_clamp": PERIOD / "clamp_agc.spice",
      "ts_vcm": PERIOD / "vcm_ideal.spice"}),
    ("ideal_conveyor", "ideal conveyor with the real pin capacitances",
     {"analog": SUPPLY / "analog_no_servo.spice", "ts_clamp": PERIOD / "clamp_agc.spice",
      "ts_vcm": PERIOD / "vcm_ideal.spice", "ts_ccii": PERIOD / "ccii_ideal.spice"}),
    ("buffered_comparator", "comparator behind an ideal buffer",
     {"analog": SUPPLY / "analog_buffered.spice", "ts_clamp": PERIOD / "clamp_agc.spice",
      "ts_vcm": PERIOD / "vcm_ideal.spice", "ts_ccii": PERIOD / "ccii_ideal.spice"}),
]

# Side runs outside the ladder, read against no_servo: ideal returns at each supply's own operating point
# or at the 1.8 V one for both supplies with the real clamp and conveyor, and the ideal conveyor inside the
# real clamp
SIDE = [
    ("own_returns", "no servo, ideal vcm and xref at each supply's operating point",
     {"analog": SUPPLY / "analog_no_servo.spice", "ts_vcm": PERIOD / "vcm_ideal.spice"}),
    ("fixed_returns", "no servo, ideal vcm and xref at their 1.8 V operating point for both supplies",
     {"analog": SUPPLY / "analog_no_servo.spice", "ts_vcm": PERIOD / "vcm_ideal.spice", "fixed": True}),
    ("own_returns_ideal_conveyor", "no servo, ideal vcm and xref at each supply's operating point, ideal conveyor",
     {"analog": SUPPLY / "analog_no_servo.spice", "ts_vcm": PERIOD / "vcm_ideal.spice",
      "ts_ccii": PERIOD / "ccii_ideal.spice"}),
]

OPERATING_POINT = """op
let vcm_v = v(xanalog.vcm)
let xref_v = v(xanalog.xref)
print vcm_v xref_v
"""


def operating_point(header, temp, supply, candidates):
    folder = WORK / "op" / f"{temp:g}_{supply:g}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = cells(folder / "cells.spice", candidates)
    text = samples.probe_deck(folder, "op", header, netlist, temp, supply, "h", OPERATING_POINT)
    return tools.figures(text, ["vcm_v", "xref_v"])


def held(name, header, netlist, temp, supply, network, levels, extra, settle_us):
    folder = WORK / name / f"{network}_{temp:g}_{supply:g}"
    saved = folder / "result.json"
    deck = folder / "run.sp"
    if saved.is_file() and deck.is_file() and (folder / "netlist.txt").read_text() == Path(netlist).read_text():
        return rho_sweep.Oscillation(**json.loads(saved.read_text()))
    found = rho_sweep.run(folder, header, netlist, temp, supply, network, levels=levels, extra=extra,
                          settle_us=settle_us, window_us=16.0)
    (folder / "netlist.txt").write_text(Path(netlist).read_text())
    saved.write_text(json.dumps(vars(found), default=float))
    return found


def rung_netlist(name, temp, supply, replaced, amplitude, point, candidates):
    params = [f".param ideal_vcm={point['vcm_v']:.7f} ideal_xref={point['xref_v']:.7f}",
              f".param ideal_pin_caps=1 agc_amplitude={amplitude:.5f} agc_clamp_cap=13.6f"]
    blocks = {block: path for block, path in replaced.items() if block not in ("analog", "fixed")}
    for block, path in candidates.items():
        blocks.setdefault(block, path)
    return cells(WORK / name / f"cells_{temp:g}_{supply:g}.spice", blocks, params)


def main(argv):
    global WORK
    options = dict(item.split("=", 1) for item in argv if item.startswith("--"))
    candidates = {block: Path(options[f"--{name}"]).resolve() for block, name in (("ts_clamp", "clamp"), ("ts_ccii", "ccii"))
                  if f"--{name}" in options}
    if "--out" in options:
        WORK = WORK / options["--out"]
    use_spiceinit(options["--spiceinit"])
    header = Path(options["--header"]).resolve()
    temps = [float(value) for value in options.get("--temps", "27,125").split(",")]
    chosen = options.get("--rungs")
    rungs = [rung for rung in RUNGS + SIDE if rung in RUNGS and chosen is None
             or chosen is not None and rung[0] in chosen.split(",")]
    jobs = int(options.get("--jobs", 2))
    points = {(temp, supply): operating_point(header, temp, supply, candidates) for temp in temps for supply in SUPPLIES_V + (1.8,)}
    results = {}

    if "--extracted" in options:
        netlist = Path(options["--extracted"]).resolve()
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {(temp, supply, network): pool.submit(held, "extracted", header, netlist, temp, supply, network,
                                                            None, "", 8.0)
                       for temp in temps for supply in (1.62, 1.8, 1.98) for network in rho_sweep.NETWORKS}
            results["extracted"] = {key: future.result() for key, future in futures.items()}
        report("extracted", results["extracted"], temps, (1.62, 1.8, 1.98))

    amplitude = {}
    for name, about, replaced in rungs:
        levels = {"core": SPICE / "ts_core.spice", "analog": replaced.get("analog", SPICE / "ts_analog.spice")}
        extra = ".ic v(xanalog.xcore.xclamp.gain_node)=8" if "ts_clamp" in replaced else ""
        if "ts_ccii" in replaced:
            # The ideal conveyor sits at an exact equilibrium, so a short pulse into zn starts it
            extra += "\nIkick avss xanalog.zn pulse(0 1u 200n 10n 10n 100n)"
        settle = 20.0 if "ts_clamp" in replaced else 8.0
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {}
            for temp in temps:
                for supply in SUPPLIES_V:
                    for network in rho_sweep.NETWORKS:
                        netlist = rung_netlist(name, temp, supply, replaced,
                                               amplitude.get((temp, network), 0.3),
                                               points[temp, 1.8 if "fixed" in replaced else supply], candidates)
                        futures[temp, supply, network] = pool.submit(held, name, header, netlist, temp, supply,
                                                                     network, levels, extra, settle)
            results[name] = {key: future.result() for key, future in futures.items()}
        if "ts_clamp" not in replaced:
            amplitude = {(temp, network): sum(results[name][temp, supply, network].amplitude_v
                                              for supply in SUPPLIES_V) / len(SUPPLIES_V)
                         for temp in temps for network in rho_sweep.NETWORKS}
        print(f"--- {name}: {about}")
        report(name, results[name], temps, SUPPLIES_V)
    for temp in temps:
        print(f"ln(rho) change from {SUPPLIES_V[0]} to {SUPPLIES_V[1]} V at {temp:g} C, ppm, by rung")
        names = [name for name, _, _ in rungs]
        changes = {name: change(results[name], temp) for name in names}
        print(f"  {names[0]:20s}                left {1e6 * changes[names[0]]:+8.1f}")
        for before, after in zip(names, names[1:]):
            print(f"  {after:20s} step {1e6 * (changes[before] - changes[after]):+8.1f}   left {1e6 * changes[after]:+8.1f}")
        for name in names:
            moves = [100 * (results[name][temp, SUPPLIES_V[1], network].period_s
                            / results[name][temp, SUPPLIES_V[0], network].period_s - 1) for network in rho_sweep.NETWORKS]
            print(f"  {name:20s} period change H {moves[0]:+.3f} %  G {moves[1]:+.3f} %")
    (WORK / "results.json").write_text(json.dumps({name: {f"{key[0]:g}_{key[1]:g}_{key[2]}": vars(value)
                                                           for key, value in rows.items()}
                                                    for name, rows in results.items()}, indent=1, default=float))


def change(rows, temp):
    rho = {supply: rows[temp, supply, "h"].period_s / rows[temp, supply, "g"].period_s for supply in SUPPLIES_V}
    return math.log(rho[SUPPLIES_V[1]]) - math.log(rho[SUPPLIES_V[0]])


def report(name, rows, temps, supplies):
    for temp in temps:
        for supply in supplies:
            h, g = rows[temp, supply, "h"], rows[temp, supply, "g"]
            print(f"{name:20s} {temp:5g} C {supply:4.2f} V  H {h.period_s * 1e9:9.3f} ns  G {g.period_s * 1e9:9.3f} ns  "
                  f"rho {h.period_s / g.period_s:.6f}  amp {h.amplitude_v:.4f} {g.amplitude_v:.4f} V  "
                  f"dc {h.dc_v * 1e3:+6.2f} {g.dc_v * 1e3:+6.2f} mV  h2 {h.h2_db:5.1f} {g.h2_db:5.1f}  "
                  f"h3 {h.h3_db:5.1f} {g.h3_db:5.1f} dB", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (tools.RunError, rho_sweep.SweepError, OSError, KeyError) as error:
        print(f"supply ladder: {error}", file=sys.stderr)
        sys.exit(1)

"""Per-die figures behind the trimmed reading: sel-held periods, zn's DC level and harmonics, the
conveyor's small-signal figures at the oscillation frequency and the clamp's onsets.

Run from the repository root as `python3 -m analysis.samples --spiceinit=FILE --netlist=CELLS NAME=HEADER ...`, each
HEADER the model header of one run that signoff wrote (a deck's lines up to its `.include cells.spice`),
FILE the .spiceinit of those runs and CELLS the blocks in signoff's order. The probe decks hold the instances of a conversion in the same
order and add only sensors and an ideal loop break, so a seed draws the same die as the trim bench.
`python3 -m analysis.samples --table[=PREFIX]` prints the correlation of each figure with the reading error
over the dies PREFIXs1, PREFIXs2 and so on.
"""

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import oscillator, rho_sweep, tools

from .common import use_spiceinit

TEMPS = (27.0, 125.0, -40.0)
WORK = tools.ROOT / "build" / "analysis" / "samples"
PROBE_CORE = Path(__file__).resolve().parent / "probe" / "ts_core.spice"

CONTROL = """{extra}
.control
{control}
.endc
.end
"""

# y driven through the loop break, then a test current into x
SMALL_SIGNAL = """op
let zn_dc_mv = (v(xanalog.zn) - v(xanalog.vcm)) * 1000
let x_offset_mv = (v(xanalog.x) - v(xanalog.xref)) * 1000
let vcm_v = v(xanalog.vcm)
print zn_dc_mv x_offset_mv vcm_v
ac lin 1 {frequency} {frequency}
let alpha = real(i(v.xanalog.xcore.vpz) / i(v.xanalog.xcore.vpx))
let lag_deg = -180 / pi * cph(i(v.xanalog.xcore.vpz) / v(xanalog.xcore.yc))
print alpha lag_deg
alter @v.xanalog.xcore.vdrive[acmag] = 0
alter @i.xanalog.xcore.ixt[acmag] = 1
ac lin 1 {frequency} {frequency}
let rx_ohm = real(-v(xanalog.x) / i(v.xanalog.xcore.vpx))
print rx_ohm
"""

# zn forced against vcm by a slow ramp, so the clamp current can be read. A DC sweep
# crawls through the comparator's hysteresis, and a transient does not.
CLAMP_EXTRA = "Vforce xanalog.zn xanalog.vcm pwl(0 -0.4 10u 0.4)"
SERVO_HOLD = "Vhold xanalog.xservo.zf2 xanalog.vcm 0\nVhold_state xanalog.xservo.hold xanalog.vcm 0"
CLAMP = """tran 10n 10u
let iclamp = i(v.xanalog.xcore.vpc)
let forced = v(xanalog.zn) - v(xanalog.vcm)
meas tran onset_high_v find forced when iclamp = 1u
meas tran onset_low_v find forced when iclamp = -1u
"""


def probe_deck(folder, name, header, netlist, temp, supply, network, control, extra=""):
    deck = oscillator.held_deck(f"sample probe (analysis only, ideal loop break): {name} at {temp} C, {network}",
                                header, netlist, temp, supply, rho_sweep.NETWORKS[network], core=PROBE_CORE)
    deck += CONTROL.format(extra=extra, control=control)
    (folder / f"{name}.sp").write_text(deck)
    return tools.run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")


def probe(folder, header, netlist, temp, supply, frequencies):
    """Small-signal figures on each network at its own frequency, and the clamp onsets."""
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for network, frequency in frequencies.items():
        text = probe_deck(folder, f"small_{network}", header, netlist, temp, supply, network,
                          SMALL_SIGNAL.format(frequency=frequency))
        for key, value in tools.figures(text, ["zn_dc_mv", "x_offset_mv", "vcm_v", "alpha", "lag_deg",
                                               "rx_ohm"]).items():
            found[f"{key}_{network}"] = value
    extra = CLAMP_EXTRA
    if tools.defines_subckt(netlist, "ts_servo"):
        # The servo drives zn, so its input and its integrator's state are held to read the clamp alone
        extra += "\n" + SERVO_HOLD
    text = probe_deck(folder, "clamp", header, netlist, temp, supply, "h", CLAMP, extra)
    found |= tools.figures(text, ["onset_high_v", "onset_low_v"])
    return found


def held(folder, header, netlist, temp, supply, network):
    """One sel-held run, read again from its folder when an earlier run left its waveform."""
    wave = folder / "wave.txt"
    if wave.is_file() and (folder / "run.log").is_file() and "Simulation executed" in (folder / "run.log").read_text():
        deck = (folder / "run.sp").read_text()
        if str(header) in deck and str(netlist) in deck and f"at {temp} C, {supply} V" in deck:
            return rho_sweep.read(wave, supply)
    # Blocks without a core (the probes bring their own) take the schematic core here
    levels = None
    if not tools.defines_subckt(netlist, "ts_core"):
        levels = dict(oscillator.LEVELS, core=tools.ROOT / "spice" / "ts_core.spice")
    return rho_sweep.run(folder, header, netlist, temp, supply, network, levels=levels)


def die(name, header, netlist, supply, jobs):
    header = Path(header).resolve()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(temp, network): pool.submit(held, WORK / name / f"{network}_{temp:g}", header, netlist, temp,
                                                supply, network)
                   for temp in TEMPS for network in rho_sweep.NETWORKS}
        points = {temp: {network: futures[temp, network].result() for network in rho_sweep.NETWORKS}
                  for temp in TEMPS}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {temp: pool.submit(probe, WORK / name / f"probe_{temp:g}", header, netlist, temp, supply,
                                     {network: 1 / points[temp][network].period_s for network in rho_sweep.NETWORKS})
                   for temp in TEMPS}
        probes = {temp: future.result() for temp, future in futures.items()}
    result = {}
    for temp in TEMPS:
        row = dict(probes[temp])
        row["rho"] = rho_sweep.ratio(points[temp])
        for network in rho_sweep.NETWORKS:
            for key, value in vars(points[temp][network]).items():
                row[f"{key}_{network}"] = float(value)
        result[f"{temp:g}"] = row
    low, high, cold = (result[f"{temp:g}"]["rho"] for temp in TEMPS)
    result["error_m40_c"] = rho_sweep.reading(low, high, cold) + 40.0
    result["chord_ln_rho"] = (math.log(high) - math.log(low)) / 98.0
    return result


FIGURES = ["zn_dc_mv_h", "x_offset_mv_h", "dc_v_h", "h2_db_h", "h3_db_h", "amplitude_v_h", "amplitude_v_g",
           "onset_high_v", "onset_low_v", "alpha_h", "rx_ohm_h", "lag_deg_h", "alpha_g", "rx_ohm_g", "lag_deg_g"]


def table(prefix="", folder=WORK):
    """Mean, spread and correlation with the reading error of every figure at every temperature.

    The dies are the mismatch samples PREFIXsN of the folder.
    """
    dies = {path.stem: json.loads(path.read_text()) for path in sorted(folder.glob(f"{prefix}s*.json"))
            if path.stem[len(prefix) + 1:].isdigit()}
    if len(dies) < 3:
        raise tools.RunError(f"{len(dies)} dies in {folder}, three at least are needed")
    errors = np.array([die["error_m40_c"] for die in dies.values()])
    print(f"{len(dies)} dies: error at -40 C " + " ".join(f"{name} {value:+.2f}" for name, value in
                                                      zip(dies, errors)))
    print(f"{'figure':16s} {'temp':>5s} {'mean':>10s} {'sd':>9s} {'r':>6s}")
    for temp in TEMPS:
        for figure in FIGURES:
            values = np.array([die[f"{temp:g}"][figure] for die in dies.values()])
            r = np.corrcoef(values, errors)[0, 1] if values.std() > 0 else float("nan")
            print(f"{figure:16s} {temp:5.0f} {values.mean():10.4g} {values.std(ddof=1):9.3g} {r:+6.2f}")
    # the asymmetry of the clamp seen from the oscillation's own centre
    for temp in TEMPS:
        values = np.array([die[f"{temp:g}"]["onset_high_v"] + die[f"{temp:g}"]["onset_low_v"]
                           - 2e-3 * die[f"{temp:g}"]["zn_dc_mv_h"] for die in dies.values()])
        r = np.corrcoef(values, errors)[0, 1]
        print(f"{'clamp_skew_v':16s} {temp:5.0f} {values.mean():10.4g} {values.std(ddof=1):9.3g} {r:+6.2f}")


def main(argv):
    if len(argv) == 1 and argv[0].startswith("--table"):
        table(argv[0].partition("=")[2])
        return
    supply = 1.8
    jobs = 3
    netlist = None
    dies = []
    for item in argv:
        key, _, value = item.partition("=")
        if key == "--supply":
            supply = float(value)
        elif key == "--spiceinit":
            use_spiceinit(value)
        elif key == "--jobs":
            jobs = int(value)
        elif key == "--netlist":
            netlist = Path(value).resolve()
        elif value:
            dies.append((key, value))
        else:
            raise tools.RunError(f"argument {item!r} is not NAME=HEADER")
    if not dies or netlist is None or "HOME" not in os.environ or not (Path(os.environ["HOME"]) / ".spiceinit").is_file():
        raise tools.RunError("usage: python3 -m analysis.samples --spiceinit=FILE --netlist=CELLS [--supply=V] "
                             "[--jobs=N] NAME=HEADER ...")
    WORK.mkdir(parents=True, exist_ok=True)
    for name, header in dies:
        result = die(name, header, netlist, supply, jobs)
        print(f"{name}: error at -40 C {result['error_m40_c']:+.3f} C, "
              f"zn at 27 C {result['27']['zn_dc_mv_h']:+.1f} mV", flush=True)
        (WORK / f"{name}.json").write_text(json.dumps(result, indent=1, default=float))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (tools.RunError, rho_sweep.SweepError, OSError) as error:
        print(f"samples: {error}", file=sys.stderr)
        sys.exit(1)

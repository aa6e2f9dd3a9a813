"""Settling of the zn servo's integrator after en, from the state it holds and from either end of its range.

Run as `python3 -m analysis.servo_settle --spiceinit=FILE HEADER [TEMP] [SUPPLY]` with the header and .spiceinit
of a signoff run. The blocks come from spice/ with the schematic core, on the H network at code 16.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import oscillator, tools, waveform

from .common import cells, use_spiceinit

WORK = tools.ROOT / "build" / "analysis" / "servo_settle"
CORE = tools.ROOT / "spice" / "ts_core.spice"
ENABLE_S = 100e-9
WAIT_S = 40.96e-6
STOP_S = 80e-6
STEP_S = 5e-9
AVERAGE_S = 4e-6

# The free start keeps the state of the operating point with en low, as a conversion bench does.
# The others start from beyond either end, which the bound then takes back to its own edge.
STARTS = {"free": "", "high": ".ic v(xanalog.xservo.hold)={supply}", "low": ".ic v(xanalog.xservo.hold)=0"}

DECK = """* servo settling (analysis only): {name} at {temp} C, {supply} V
.include {header}
.include {netlist}
.include {core}
.include {analog}
.include {drivers}
.temp {temp}
.param supply={supply}

Vavdd avdd 0 {{supply}}
Vavss avss 0 0
Iref avdd ibias 10u
{trim}
Vsel sel_l 0 0
Ven en_l 0 pwl(0 0 {enable} 0 {enable_end} {{supply}})
Xen en_l en avdd avss bench_buffer
Xsel sel_l sel avdd avss bench_buffer
Xanalog avdd avss en sel ibias trim0 trim1 trim2 trim3 trim4 comp ts_analog
Xload comp avdd avss bench_input
{start}
.options num_threads=1 klu
.control
save v(xanalog.zn) v(xanalog.vcm) v(xanalog.xservo.hold) v(xanalog.xservo.zf2)
tran 1n {stop} 0 5n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(xanalog.vcm) v(xanalog.xservo.hold) v(xanalog.xservo.zf2)
.endc
.end
"""


def run(name, header, netlist, temp, supply):
    folder = WORK / f"{Path(header).stem}_{temp:g}_{supply:g}" / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.format(name=name, header=header, netlist=netlist, core=CORE, analog=oscillator.LEVELS["analog"],
                       drivers=oscillator.DRIVERS, temp=temp, supply=supply, trim=oscillator.trim_lines(16),
                       enable=ENABLE_S, enable_end=ENABLE_S + 1e-10, start=STARTS[name].format(supply=supply),
                       stop=STOP_S)
    (folder / "run.sp").write_text(deck)
    tools.run(["ngspice", "-b", "run.sp"], folder, "run.log")
    time, vectors = waveform.read(folder / "wave.txt", ["v(xanalog.vcm)", "v(xanalog.xservo.hold)",
                                                        "v(xanalog.xservo.zf2)"])
    vcm = vectors["v(xanalog.vcm)"]
    # zf2 still carries about 1 mV of the oscillation, so it is averaged over AVERAGE_S
    grid = np.arange(0.0, time[-1], STEP_S)
    state = np.interp(grid, time, vectors["v(xanalog.xservo.hold)"] - vcm)
    filtered = np.interp(grid, time, vectors["v(xanalog.xservo.zf2)"] - vcm)
    width = round(AVERAGE_S / STEP_S)
    filtered = np.convolve(filtered, np.ones(width) / width, mode="full")[:grid.size]
    return grid - ENABLE_S, state, filtered


def settled_after(time, value, final, tolerance):
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    return 0.0 if outside.size == 0 else time[min(outside[-1] + 1, time.size - 1)]


def main(argv):
    options = dict(item.split("=", 1) for item in argv if item.startswith("--"))
    rest = [item for item in argv if not item.startswith("--")]
    use_spiceinit(options["--spiceinit"])
    header = Path(rest[0]).resolve()
    temp = float(rest[1]) if len(rest) > 1 else 27.0
    supply = float(rest[2]) if len(rest) > 2 else 1.8
    netlist = cells(WORK / "cells.spice")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, name, header, netlist, temp, supply) for name in STARTS}
        runs = {name: future.result() for name, future in futures.items()}
    # the free start's last 10 us stand for the settled state
    time, state, filtered = runs["free"]
    tail = time > time[-1] - 10e-6
    final_state, final_zn = state[tail].mean(), filtered[tail].mean()
    for name, (time, state, filtered) in runs.items():
        start = np.searchsorted(time, 0.0)
        wait = np.searchsorted(time, WAIT_S)
        print(f"{name} at {temp:g} C, {supply:g} V: state {1e3 * state[start]:+.0f} mV at en, "
              f"{1e3 * state[wait]:+.1f} mV at the end of the wait (final {1e3 * final_state:+.1f} mV), "
              f"filtered zn {1e3 * filtered[wait]:+.2f} mV (final {1e3 * final_zn:+.2f} mV), "
              f"within 0.5 mV from {1e6 * settled_after(time, filtered, final_zn, 0.5e-3):.1f} us", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (tools.RunError, waveform.WaveformError, OSError, KeyError, IndexError) as error:
        print(f"servo settle: {error}", file=sys.stderr)
        sys.exit(1)

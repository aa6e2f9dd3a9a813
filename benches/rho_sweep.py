"""Settled period ratio with sel held on each network, far cheaper than a whole conversion.

Each network runs in its own ngspice from the enable step. After the amplitude has settled we fit
the rising comparator edges of a window by least squares, and take zn's DC level and harmonics over
the same whole periods. The deck holds the instances of a conversion in the same order, so a
mismatch seed draws the same die as the trim bench.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thermosensor import curvature_constant, reference

from . import oscillator, tools, waveform

SETTLE_US = 8.0
WINDOW_US = 16.0
POINTS_PER_PERIOD = 128

CONTROL = """{extra}
.control
save v(comp) v(xanalog.zn) v(xanalog.vcm)
tran 1n {stop_us}u 0 2n
set wr_singlescale
set wr_vecnames
wrdata {wave} v(comp) v(xanalog.zn) v(xanalog.vcm)
.endc
.end
"""

NETWORKS = {"h": 0, "g": 1}


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Oscillation:
    period_s: float
    periods: int
    dc_v: float           # mean of zn - vcm over whole periods
    amplitude_v: float    # fundamental of zn - vcm
    h2_db: float          # second and third harmonics against the fundamental
    h3_db: float
    peak_high_v: float
    peak_low_v: float


def period_fit(edges):
    """Least-squares slope of edge time against edge number."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise SweepError(f"{edges.size} edges in the window, three at least are needed")
    if np.any(np.diff(edges) <= 0):
        raise SweepError("edge times are not strictly increasing")
    return np.polyfit(np.arange(edges.size), edges, 1)[0]


def harmonics(time, signal, first, last, periods):
    """DC, fundamental and harmonics 2 and 3 of signal over the whole periods from first to last."""
    samples = POINTS_PER_PERIOD * periods
    grid = first + (last - first) * np.arange(samples) / samples
    values = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(values) / samples
    fundamental = abs(spectrum[periods])
    if fundamental == 0:
        raise SweepError("no fundamental in the window")
    return (spectrum[0].real, 2 * fundamental, 20 * np.log10(abs(spectrum[2 * periods]) / fundamental),
            20 * np.log10(abs(spectrum[3 * periods]) / fundamental))


def measure(time, comp, zn, vcm, supply_v, settle_s, window_s):
    """The settled oscillation in the window from settle_s to settle_s + window_s."""
    time = np.asarray(time, float)
    if time[-1] < settle_s + window_s:
        raise SweepError(f"the run stops at {time[-1] * 1e6:.2f} us, before the window ends")
    edges = waveform.crossings(time, comp, supply_v / 2, hysteresis=0.1 * supply_v)
    edges = edges[(edges >= settle_s) & (edges <= settle_s + window_s)]
    period = period_fit(edges)
    periods = edges.size - 1
    inside = (time >= edges[0]) & (time <= edges[-1])
    swing = np.asarray(zn, float) - np.asarray(vcm, float)
    dc, amplitude, h2, h3 = harmonics(time, swing, edges[0], edges[-1], periods)
    return Oscillation(period, periods, dc, amplitude, h2, h3, swing[inside].max(), swing[inside].min())


def read(path, supply_v, settle_s=SETTLE_US * 1e-6, window_s=WINDOW_US * 1e-6):
    names = ["v(comp)", "v(xanalog.zn)", "v(xanalog.vcm)"]
    time, vectors = waveform.read(path, names)
    return measure(time, *(vectors[name] for name in names), supply_v, settle_s, window_s)


def run(folder, header, netlist, temp_c, supply_v, network, code=16, settle_us=SETTLE_US, window_us=WINDOW_US,
        levels=None, extra=""):
    """One network at one temperature, in its own folder.

    levels replaces the ts_analog file (and with a "core" entry includes that core file first), and
    extra adds deck lines, for edited copies of the blocks.
    """
    if network not in NETWORKS:
        raise SweepError(f"network {network!r} is neither h nor g")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise tools.RunError(f"{path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wave = folder / "wave.txt"
    wave.unlink(missing_ok=True)
    levels = dict(levels or oscillator.LEVELS)
    core = levels.pop("core", None)
    deck = oscillator.held_deck(f"rho sweep: {network} held at {temp_c} C, {supply_v} V, code {code}", header,
                                netlist, temp_c, supply_v, NETWORKS[network], code, core, levels["analog"],
                                enable="pwl(0 0 100n 0 100.1n {supply})")
    deck += CONTROL.format(extra=extra, stop_us=settle_us + window_us + 0.5, wave=wave.name)
    (folder / "run.sp").write_text(deck)
    tools.run(["ngspice", "-b", "run.sp"], folder, "run.log")
    return read(wave, supply_v, settle_us * 1e-6, window_us * 1e-6)


def sweep(folder, header, netlist, temps_c, supply_v, code=16, jobs=3, levels=None, extra=""):
    """Both networks at every temperature; returns {temp: {network: Oscillation}}."""
    tasks = {(temp, network): (Path(folder) / f"{network}_{temp:g}", header, netlist, temp, supply_v, network, code)
             for temp in temps_c for network in NETWORKS}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run, *args, levels=levels, extra=extra) for key, args in tasks.items()}
        done = {key: future.result() for key, future in futures.items()}
    return {temp: {network: done[temp, network] for network in NETWORKS} for temp in temps_c}


def ratio(point):
    return point["h"].period_s / point["g"].period_s


def reading(rho_low, rho_high, rho, k=curvature_constant.K_PER_C):
    """Temperature read from rho after a trim at 27 and 125 C, exact arithmetic with the fixed K."""
    if rho_low == rho_high:
        raise SweepError("equal ratios at the two trim points")
    gain = (reference.TRIM_HIGH_C - reference.TRIM_LOW_C) / (rho_high - rho_low)
    linear = reference.TRIM_LOW_C + gain * (rho - rho_low)
    temp = linear
    for _ in range(60):
        temp = linear + k * (temp - reference.TRIM_LOW_C) * (temp - reference.TRIM_HIGH_C)
    return temp


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--read", type=float, default=-40.0, help="temperature read after the trim (C)")
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args(argv)

    env = oscillator.environment()
    supply = float(env["SIGNOFF_VDD"])
    temps = (float(reference.TRIM_LOW_C), float(reference.TRIM_HIGH_C), options.read)
    points = sweep(tools.work_dir() / "rho_sweep", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], temps, supply,
                   jobs=options.jobs)
    rho = {temp: ratio(points[temp]) for temp in temps}
    error = reading(*(rho[temp] for temp in temps)) - options.read
    for temp in temps:
        label = f"{temp:g}".replace("-", "m")
        print(f"rho_{label} = {rho[temp]:.6f}")
        for network in NETWORKS:
            result = points[temp][network]
            print(f"period_{network}_{label}_ns = {result.period_s * 1e9:.3f}")
            print(f"zn_dc_{network}_{label}_mv = {result.dc_v * 1e3:.2f}")
            print(f"zn_amp_{network}_{label}_v = {result.amplitude_v:.4f}")
            print(f"h2_{network}_{label}_db = {result.h2_db:.1f}")
            print(f"h3_{network}_{label}_db = {result.h3_db:.1f}")
    print(f"error_read_c = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (tools.RunError, SweepError, waveform.WaveformError, OSError) as error:
        print(f"rho sweep: {error}", file=sys.stderr)
        sys.exit(1)

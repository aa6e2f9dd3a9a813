"""Start-up time and amplitudes from a start-up waveform."""

import os
import sys
from pathlib import Path

import numpy as np

from . import tools, waveform

ENABLE_S = 100e-9
TOLERANCE = 0.10
FINAL_CYCLES = 5


class SettleError(ValueError):
    pass


def cycle_amplitudes(time, signal, edges):
    """Peak-to-peak of signal within each cycle between consecutive edges."""
    amplitudes = []
    for start, stop in zip(edges, edges[1:]):
        part = signal[(time >= start) & (time < stop)]
        if part.size < 4:
            raise SettleError("a cycle holds fewer than four samples")
        amplitudes.append(part.max() - part.min())
    return np.array(amplitudes)


def settle_time(time, zn, comp, supply):
    """Time from the enable step to the first cycle after which every cycle's zn amplitude stays within
    10 % of the final one, with the comparator toggling; None where it never settles in the run."""
    edges = waveform.crossings(time, comp, supply / 2, hysteresis=0.1 * supply)
    if len(edges) < 2 * FINAL_CYCLES + 2:
        return None, 0.0
    amplitudes = cycle_amplitudes(time, zn, edges)
    final = np.median(amplitudes[-FINAL_CYCLES:])
    outside = np.nonzero(np.abs(amplitudes - final) > TOLERANCE * final)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first > len(amplitudes) - FINAL_CYCLES:
        return None, final
    return edges[first] - ENABLE_S, final


def measure(path, supply):
    time, vectors = waveform.read(path, ["v(comp)", "v(xanalog.zn)", "v(xanalog.y)", "v(xanalog.vcm)"])
    zn = vectors["v(xanalog.zn)"] - vectors["v(xanalog.vcm)"]
    y = vectors["v(xanalog.y)"] - vectors["v(xanalog.vcm)"]
    settled, zn_peak_to_peak = settle_time(time, zn, vectors["v(comp)"], supply)
    tail = time > time[-1] - 5e-6
    return {
        "settle_us": (time[-1] - ENABLE_S) * 1e6 if settled is None else settled * 1e6,
        "settled": settled is not None,
        "zn_amp_v": zn_peak_to_peak / 2,
        "y_amp_v": (y[tail].max() - y[tail].min()) / 2,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    runs = {name: measure(folder / f"startup_{name}.txt", supply) for name in ("h", "g", "code0", "code31")}
    for name, run in runs.items():
        if not run["settled"]:
            print(f"startup: {name} did not settle within the run", file=sys.stderr)
    print(f"t_settle_us = {max(runs['h']['settle_us'], runs['g']['settle_us']):.3f}")
    print(f"t_settle_code0_us = {runs['code0']['settle_us']:.3f}")
    print(f"t_settle_code31_us = {runs['code31']['settle_us']:.3f}")
    for name in ("h", "g"):
        print(f"zn_amp_{name}_v = {runs[name]['zn_amp_v']:.4f}")
        print(f"y_amp_{name}_v = {runs[name]['y_amp_v']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SettleError, waveform.WaveformError, tools.RunError, KeyError, OSError) as error:
        print(f"startup bench: {error}", file=sys.stderr)
        sys.exit(1)

"""Supply bench: trim at 1.8 V, read at 1.62 and 1.98 V at 27 and 125 C, from interpolated edge times."""

import sys

from thermosensor import counting, curvature_constant, trim

from . import bench_trim, oscillator, tools, waveform
from .top_post import worst

TRIM_SUPPLY_V = 1.8
SUPPLIES_V = (1.62, 1.98)
TEMPS_C = (27.0, 125.0)


def main():
    jobs = {(t, TRIM_SUPPLY_V): (f"supply_{t:.0f}_{TRIM_SUPPLY_V:.2f}", t, TRIM_SUPPLY_V) for t in TEMPS_C}
    jobs.update({(t, v): (f"supply_{t:.0f}_{v:.2f}", t, v) for t in TEMPS_C for v in SUPPLIES_V})
    runs = oscillator.run_all(jobs)
    trimmed = {t: runs[t, TRIM_SUPPLY_V].exact_rho for t in TEMPS_C}
    errors, changes = [], []
    for t in TEMPS_C:
        readings = {}
        for supply in SUPPLIES_V:
            readings[supply] = bench_trim.exact_reading(trimmed[TEMPS_C[0]], trimmed[TEMPS_C[1]], runs[t, supply].exact_rho,
                                                       curvature_constant.K_PER_C)
            errors.append(readings[supply] - t)
            print(f"reading_{t:.0f}c_{supply * 100:.0f}_c = {readings[supply]:.4f}")
        changes.append(readings[SUPPLIES_V[1]] - readings[SUPPLIES_V[0]])
    print(f"change_c = {worst(changes):.4f}")
    print(f"error_c = {worst(errors + changes):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (tools.RunError, counting.CountError, trim.TrimError, waveform.WaveformError, OSError) as error:
        print(f"supply bench: {error}", file=sys.stderr)
        sys.exit(1)

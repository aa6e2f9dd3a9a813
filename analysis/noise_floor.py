"""Spread of the reading at -40 C from chosen noise sources alone, recomputed from a noise bench run.

Run as `python3 -m analysis.noise_floor FOLDER`, where FOLDER is the --out folder of
`signoff sim signoff/thermosensor.toml noise --corner tt --out FOLDER`.
"""

import math
import sys
from pathlib import Path

from thermosensor import curvature_constant, trim

from benches import bench_noise, jitter, tools, waveform

CONDITIONS = ("27", "125", "m40")

SOURCES = {
    "bridge resistors": lambda device: device.startswith("xbridge.xr"),
    "all but conveyor and servo": lambda device: not device.startswith(("xccii", "xservo")),
    "all but servo": lambda device: not device.startswith("xservo"),
    "all": lambda device: True,
}


def figures(path):
    values = {}
    for line in path.read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return values


def main(folder):
    run = Path(folder) / "spec" / "noise" / "tt"
    printed = figures(run / "command.log")
    points = {}
    for key in CONDITIONS:
        for network in "hg":
            base = run / "noise" / f"{key}_{network}"
            names, columns = bench_noise.noise_table(base / "noise" / "noise.txt")
            devices = jitter.device_shares(names, [columns[n][1] for n in names])
            times, vectors = waveform.read(base / "settled" / "settled.txt", ["v(xanalog.y)"])
            _, period = jitter.fundamental(times, vectors["v(xanalog.y)"], bench_noise.MEASURE_FROM_US * 1e-6)
            shares = {source: sum(v for (device, _), v in devices.items() if keep(device))
                      for source, keep in SOURCES.items()}
            points[key, network] = (period, printed[f"jitter_{network}_{key}_ns"] * 1e-9, shares)

    rho = {key: points[key, "h"][0] / points[key, "g"][0] for key in CONDITIONS}
    sensitivity = jitter.reading_sensitivity(rho["27"], rho["125"], rho["m40"], curvature_constant.K_PER_C)
    for source in SOURCES:
        sigmas = []
        for key in CONDITIONS:
            (period_h, jitter_h, shares_h), (period_g, jitter_g, shares_g) = points[key, "h"], points[key, "g"]
            sigmas.append(jitter.ratio_sigma(jitter_h * math.sqrt(shares_h[source]), jitter.WINDOW_PERIODS * period_h,
                                             jitter_g * math.sqrt(shares_g[source]), jitter.WINDOW_PERIODS * period_g))
        one = 3 * jitter.reading_sigma(sensitivity, sigmas)
        averaged = 3 * jitter.reading_sigma(sensitivity, sigmas, trim.TRIM_CONVERSIONS)
        print(f"{source}: share at 27 C (H) {100 * points['27', 'h'][2][source]:.1f} %, "
              f"ratio sigma at 27 C {1e6 * sigmas[0]:.1f} ppm, 3 sigma at -40 C {one:.3f} C with one conversion "
              f"a point, {averaged:.3f} C with {trim.TRIM_CONVERSIONS}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m analysis.noise_floor FOLDER")
    try:
        main(sys.argv[1])
    except (jitter.JitterError, waveform.WaveformError, KeyError, OSError, tools.RunError) as error:
        sys.exit(f"noise floor: {error}")

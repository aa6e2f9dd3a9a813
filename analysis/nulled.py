"""The trimmed reading of one die with its conveyor's standing-current error cancelled, to test it as a cause.

An ideal DC current source (analysis only) into zn cancels the error that the operating point shows,
(zn - vcm) / Rz at each temperature, with Rz from the kit's res_high_po body coefficients. It is the
same on both networks, as the error is the conveyor's own. Run as
`python3 -m analysis.nulled --spiceinit=FILE --netlist=CELLS NAME=HEADER`, after analysis.samples has
written the die's figures.
"""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import rho_sweep, tools

from .common import use_spiceinit
from .samples import TEMPS, WORK as SAMPLES

WORK = tools.ROOT / "build" / "analysis" / "nulled"
RZ_OHM = 100e3


def rz(temp):
    step = temp - 30.0
    return RZ_OHM * (1 + 0.514e-3 * step + 1.22e-6 * step * step) / (1 + 0.514e-3 * -3 + 1.22e-6 * 9)


def main(argv):
    options = dict(item.split("=", 1) for item in argv if item.startswith("--"))
    dies = [item.split("=", 1) for item in argv if not item.startswith("--")]
    use_spiceinit(options["--spiceinit"])
    netlist = Path(options["--netlist"]).resolve()
    jobs = int(options.get("--jobs", 1))
    for name, header in dies:
        header = Path(header).resolve()
        figures = json.loads((SAMPLES / f"{name}.json").read_text())
        current = {temp: -figures[f"{temp:g}"]["zn_dc_mv_h"] * 1e-3 / rz(temp) for temp in TEMPS}
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {(temp, network): pool.submit(
                rho_sweep.run, WORK / name / f"{network}_{temp:g}", header, netlist, temp, 1.8, network,
                extra=f"Inull avss xanalog.zn dc {current[temp]:.5e}")
                for temp in TEMPS for network in rho_sweep.NETWORKS}
            points = {temp: {network: futures[temp, network].result() for network in rho_sweep.NETWORKS}
                      for temp in TEMPS}
        rho = [rho_sweep.ratio(points[temp]) for temp in TEMPS]
        error = rho_sweep.reading(*rho) + 40.0
        print(f"{name} nulled: error at -40 C {error:+.3f} C (was {figures['error_m40_c']:+.3f} C), "
              + ", ".join(f"{temp:g} C: {current[temp] * 1e6:+.3f} uA, zn mean {points[temp]['h'].dc_v * 1e3:+.1f} mV, "
                          f"h2 {points[temp]['h'].h2_db:.1f} dB" for temp in TEMPS), flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (tools.RunError, rho_sweep.SweepError, OSError, KeyError) as error:
        print(f"nulled: {error}", file=sys.stderr)
        sys.exit(1)

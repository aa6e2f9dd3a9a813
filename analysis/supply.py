"""Supply change of the trimmed reading from sel-held periods: trim at 1.8 V, read at 1.62 and 1.98 V.

Run as `python3 -m analysis.supply --spiceinit=FILE --netlist=CELLS [--jobs=N] NAME=HEADER`. The trim
points at 1.8 V are read again from analysis.samples's folder of the same NAME when it holds them.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import rho_sweep, tools

from .common import use_spiceinit
from .samples import WORK as SAMPLES, held

WORK = tools.ROOT / "build" / "analysis" / "supply"
TRIM = ((27.0, 1.8), (125.0, 1.8))
READ = ((27.0, 1.62), (27.0, 1.98), (125.0, 1.62), (125.0, 1.98))


def main(argv):
    options = dict(item.split("=", 1) for item in argv if item.startswith("--"))
    dies = [item.split("=", 1) for item in argv if not item.startswith("--")]
    use_spiceinit(options["--spiceinit"])
    netlist = Path(options["--netlist"]).resolve()
    reads = READ if "--hot" in options else READ[:2]
    for name, header in dies:
        header = Path(header).resolve()
        folders = {point: (SAMPLES if point in TRIM else WORK) / name
                   / (f"{{network}}_{point[0]:g}" + ("" if point in TRIM else f"_{point[1]:g}"))
                   for point in TRIM + reads}
        with ThreadPoolExecutor(max_workers=int(options.get("--jobs", 1))) as pool:
            futures = {(point, network): pool.submit(held, Path(str(folders[point]).format(network=network)), header,
                                                     netlist, point[0], point[1], network)
                       for point in TRIM + reads for network in rho_sweep.NETWORKS}
            rho = {point: futures[point, "h"].result().period_s / futures[point, "g"].result().period_s
                   for point in TRIM + reads}
        for temp, supply in reads:
            reading = rho_sweep.reading(rho[TRIM[0]], rho[TRIM[1]], rho[temp, supply])
            print(f"{name}: {temp:g} C at {supply:g} V reads {reading:.3f} C ({reading - temp:+.3f} C)", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (tools.RunError, rho_sweep.SweepError, OSError, KeyError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)

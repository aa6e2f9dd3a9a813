"""Skewed materials split by cause: the period ladder at -40, 27 and 125 C with the materials skewed.

Run from the repository root as `python3 -m analysis.skew_split HEADER SPICEINIT --run` to run the ladder
for the nominal materials and both skew cases of the skew bench (nine runs of analysis.period, --jobs at a
time, each with two ngspice), and without --run to print the split from runs already made. HEADER is a tt
header of a signoff run (the lines of a dcop deck up to its `.include cells.spice`) and SPICEINIT that
run's .spiceinit. The ladder runs on the schematic core with both networks held.

For each rung the trimmed reading at -40 C comes from the three ratios with the logic's K, exactly as the
skew bench forms its exact reading, and the skew effect is that reading less the nominal case's on the
same rung. The bow is rho at -40 C off the chord through 27 and 125 C, in degrees of that chord.
"""

import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thermosensor import curvature_constant

from benches import bench_skew, bench_trim, tools

from .period import WORK

TEMPS = ["-40", "27", "125"]
CASES = ["nominal", *bench_skew.CASES]
RUNGS = "real,ideal_r,linear_clamp,ideal_returns,ideal_conveyor,no_node_caps"
HEADERS = tools.ROOT / "build" / "analysis" / "skew_split"


def folder(case, temp):
    return f"skew_{case}_{temp}"


def run(header, spiceinit, jobs):
    text = Path(header).read_text()
    headers = {"nominal": Path(header).resolve()}
    for case, corners in bench_skew.CASES.items():
        headers[case] = bench_skew.skewed_header(text, corners, HEADERS / case)

    def one(case, temp):
        command = [sys.executable, "-m", "analysis.period", str(headers[case]), str(spiceinit), "--temp", temp,
                   "--rungs", RUNGS, "--settle-us", "30", "--out", folder(case, temp)]
        log = HEADERS / f"{folder(case, temp)}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        with log.open("w") as stream:
            done = subprocess.run(command, cwd=tools.ROOT, stdout=stream, stderr=subprocess.STDOUT)
        if done.returncode:
            raise tools.RunError(f"the ladder for {case} at {temp} C failed, see {log}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(one, case, temp) for case in CASES for temp in TEMPS]:
            future.result()


def ratios():
    """rho = T_G / T_H for every case, temperature and rung."""
    rho, order = {}, None
    for case in CASES:
        for temp in TEMPS:
            path = WORK / folder(case, temp) / "results.json"
            if not path.is_file():
                raise tools.RunError(f"{path} is missing: run with --run first")
            results = json.loads(path.read_text())
            order = [name for name in results["order"] if name in RUNGS.split(",")]
            for name in order:
                if name not in results:
                    raise tools.RunError(f"{path} has no rung {name}")
                rho[case, temp, name] = results[name]["g"]["period_ns"] / results[name]["h"]["period_ns"]
    return rho, order


def bow(low, high, cold):
    """rho at -40 C off the chord through 27 and 125 C, in degrees of the chord."""
    slope = (high - low) / (125 - 27)
    return (cold - (low + slope * (-40 - 27))) / slope


def split(rho, order):
    lines = [f"{'rung':16s}" + "".join(f"{case + ' (C)':>16s}" for case in CASES)
             + "".join(f"{case + ' skew (C)':>18s}" for case in CASES[1:])
             + "".join(f"{case + ' bow (C)':>16s}" for case in CASES)]
    for name in order:
        error = {case: bench_trim.exact_reading(rho[case, "27", name], rho[case, "125", name], rho[case, "-40", name],
                                                curvature_constant.K_PER_C) + 40 for case in CASES}
        bows = {case: bow(rho[case, "27", name], rho[case, "125", name], rho[case, "-40", name]) for case in CASES}
        lines.append(f"{name:16s}" + "".join(f"{error[case]:16.2f}" for case in CASES)
                     + "".join(f"{error[case] - error['nominal']:+18.2f}" for case in CASES[1:])
                     + "".join(f"{bows[case]:16.2f}" for case in CASES))
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("header", nargs="?")
    parser.add_argument("spiceinit", nargs="?")
    parser.add_argument("--run", action="store_true", help="run the nine ladders first")
    parser.add_argument("--jobs", type=int, default=4, help="ladders at a time, two ngspice each")
    options = parser.parse_args(argv)
    if options.run:
        if not options.header or not options.spiceinit:
            raise tools.RunError("usage: python3 -m analysis.skew_split HEADER SPICEINIT --run")
        run(options.header, options.spiceinit, options.jobs)
    print(split(*ratios()))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (tools.RunError, OSError, KeyError, ValueError) as error:
        print(f"skew split: {error}", file=sys.stderr)
        sys.exit(1)

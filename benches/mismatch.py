"""The trim bench on many mismatch samples at tt, with the mean, spread and worst reading at -40 C."""

import statistics
import subprocess
import sys
from pathlib import Path

from . import tools

CONFIG = "signoff/thermosensor.toml"
LIMIT_C = 2.5
FIGURES = ("error_m40_c", "error_m40_exact_c", "slope_27_pct_per_k", "rho_27")


def main(argv):
    reuse = "--reuse" in argv
    argv = [arg for arg in argv if arg != "--reuse"]
    if len(argv) != 2:
        raise tools.RunError("usage: python3 -m benches.mismatch SAMPLES JOBS [--reuse]")
    samples, jobs = int(argv[0]), int(argv[1])
    out = tools.ROOT / "build" / "records" / f"mismatch_{samples}"
    command = ["signoff", "sim", CONFIG, "trim", "--corner", "tt", "--samples", str(samples), "-j", str(jobs),
               "--out", str(out)]
    if reuse:
        # Only the summary: the runs under out were made earlier by the command printed here
        print(f"reading the runs of an earlier {' '.join(command)}", flush=True)
        status = 0
    else:
        print(" ".join(command), flush=True)
        result = subprocess.run(command, cwd=tools.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        print(result.stdout)
        status = result.returncode

    # Every sample must have printed its figures, or the record says which did not
    rows, missing = [], []
    for sample in range(1, samples + 1):
        log = next(Path(out).glob(f"**/trim/tt_sample_{sample}/command.log"), None)
        try:
            if log is None:
                raise tools.RunError("no run folder")
            rows.append((sample, tools.figures(log.read_text(), FIGURES)))
        except tools.RunError as error:
            missing.append(f"sample {sample}: {error}")

    print(f"{'sample':>6} {'error_m40_c':>12} {'exact_c':>9} {'slope_%/K':>10} {'rho_27':>9}")
    for sample, figures in rows:
        print(f"{sample:>6} {figures['error_m40_c']:>12.3f} {figures['error_m40_exact_c']:>9.3f} "
              f"{figures['slope_27_pct_per_k']:>10.5f} {figures['rho_27']:>9.6f}")
    for line in missing:
        print(f"missing {line}")
    errors = [figures["error_m40_c"] for _, figures in rows]
    if len(errors) >= 2:
        worst = max(errors, key=abs)
        outside = sum(abs(error) > LIMIT_C for error in errors)
        print(f"samples_read = {len(errors)} of {samples}")
        print(f"mean_c = {statistics.fmean(errors):.3f}")
        print(f"sd_c = {statistics.stdev(errors):.3f}")
        print(f"worst_c = {worst:.3f}")
        print(f"outside_limit = {outside} (limit +-{LIMIT_C} C)")
    return 1 if missing or len(errors) < 2 or status not in (0, 1) else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (tools.RunError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(2)

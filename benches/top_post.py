"""Figures of the whole-circuit bench: the logic's reading and its counts against the waveform."""

import os
import sys
from pathlib import Path

from thermosensor import counting, reference

from . import oscillator, tools, waveform


def worst(values):
    """The value of largest magnitude, keeping its sign; the first one wins a tie."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def figures(folder, supply_v, temp_c):
    results = oscillator.read_results(folder / "logic_results.txt")
    for name in ("clock_start_ns", "start_time_ns", "enable_time_ns", "done_time_ns", "count_h", "count_g", "temp",
                 "error"):
        if name not in results:
            raise tools.RunError(f"the logic wrote no {name}: the conversion did not finish")
    if results["error"]:
        raise tools.RunError("the logic ended the conversion with error set")

    edges, _ = oscillator.comparator_edges(folder / "wave.txt", supply_v)
    clock_start = results["clock_start_ns"] * 1e-9
    high, generic = counting.conversion(edges, clock_start, oscillator.enable_cycle(results["enable_time_ns"], clock_start))

    quarter = 1 << reference.COUNT_FRACTION
    errors = [results["count_h"] / quarter - high.exact_count / quarter,
              results["count_g"] / quarter - generic.exact_count / quarter]
    return {
        "temp_code": int(results["temp"]),
        "temp_error_c": reference.code_to_celsius(results["temp"]) - temp_c,
        "count_error": worst(errors),
        "count_h": int(results["count_h"]),
        "count_g": int(results["count_g"]),
        "conversion_us": (results["done_time_ns"] - results["start_time_ns"]) / 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    for name, value in figures(folder, supply, temp).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (tools.RunError, counting.CountError, waveform.WaveformError, KeyError, ValueError, OSError) as error:
        print(f"top bench: {error}", file=sys.stderr)
        sys.exit(1)

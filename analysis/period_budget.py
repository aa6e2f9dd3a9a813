"""The period accounting's shares held against the Period budget, and the split of k0's change from tt.

Run as `python3 -m analysis.period_budget TT [CORNER ...]`, each name a --out folder of analysis.period.
The first must be at tt and 27 C. --top real reads runs that start at the extracted rung as the
schematic core's. k0 is the H period of the top rung over 2 pi sqrt(Rz Rp Cs Cp) of
the instances at the corner, as the rc bench takes it.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from benches import bench_rc, tools

from .period import WORK

CLAMP_PULL_PCT = 2.0
FIXED_CAP_PCT = 5.0
LIKENESS_PCT = 0.3
K0_PCT = {"whole": 2.2, "fixed": 0.65, "conveyor": 1.0, "clamp": 0.5}

# Step into each rung, grouped as the budget groups them
GROUPS = {
    "fixed": ["real", "detached", "no_body_cap", "no_node_caps"],
    "conveyor": ["ideal_returns", "ideal_conveyor"],
    "clamp": ["linear_clamp"],
}
FIXED_PARTS = [("real", "wiring of the drawn core"), ("detached", "off network"),
               ("no_body_cap", "resistors' body capacitance"), ("no_node_caps", "pins, clamp, comparator, servo")]
GROUP_NAMES = {"whole": "Whole change of k0", "fixed": "Fixed capacitance", "conveyor": "Conveyor (rx, xref, alpha, lag)",
               "clamp": "Change of the clamp's pull", "rest": "Rest (resistor model, switches, left against the formula)"}


class BudgetError(ValueError):
    pass


def load(name, top=None):
    path = WORK / name / "results.json"
    if not path.is_file():
        raise tools.RunError(f"{path} is missing: run analysis.period with --out {name}")
    results = json.loads(path.read_text())
    if top:
        if top not in results["order"]:
            raise BudgetError(f"{name} has no rung {top}")
        results["order"] = results["order"][results["order"].index(top):]
    return results


def label(name, results):
    """Process, supply and temperature from the title line of the run's header, else the folder name."""
    header = Path(results["header"])
    title = header.read_text().splitlines()[0] if header.is_file() else ""
    found = re.match(r"\*\s*run at (\w+), ([-+0-9.]+ V), ([-+0-9.]+ C)", title)
    return ", ".join(found.groups()) if found else name


def steps(results, network):
    """Period step into each rung from the one above it (ns)."""
    order = results["order"]
    return {after: results[before][network]["period_ns"] - results[after][network]["period_ns"]
            for before, after in zip(order, order[1:])}


def shares(results, network):
    """Clamp pull and fixed capacitance with its parts, in % of the top rung's period (None where not run)."""
    top = results[results["order"][0]][network]["period_ns"]
    step = steps(results, network)
    found = {"clamp": step.get("linear_clamp")}
    for rung, _ in FIXED_PARTS:
        found[rung] = step.get(rung)
    parts = [found[rung] for rung, _ in FIXED_PARTS if rung != "real"]
    found["fixed"] = None if None in parts else sum(parts) + (found["real"] or 0)
    return {key: None if value is None else 100 * value / top for key, value in found.items()}


def k0_terms(results):
    """k0 of the top rung and each group's share of it."""
    probe = results["probe"]
    scale = 2 * math.pi * probe["rc_s"] * 1e9
    order = results["order"]
    step = steps(results, "h")
    k0 = results[order[0]]["h"]["period_ns"] / scale
    terms = {"whole": k0}
    for group, rungs in GROUPS.items():
        missing = [rung for rung in rungs if rung not in step and not (rung == "real" and order[0] == "real")]
        if missing:
            raise BudgetError(f"the run at {results['header']} lacks the rungs {', '.join(missing)}")
        terms[group] = sum(step.get(rung, 0.0) for rung in rungs) / scale
    # The rest holds the resistor model's step, the switches and the ideal Wien k0 sqrt(Rs / Rz) itself
    terms["rest"] = k0 - sum(terms[group] for group in GROUPS)
    return terms


def k0_split(reference, corner):
    """Each group's part of the tt-to-corner change of k0, in % of k0 at tt."""
    before, after = k0_terms(reference), k0_terms(corner)
    split = {key: 100 * (after[key] - before[key]) / before["whole"] for key in ["fixed", "conveyor", "clamp", "rest"]}
    split["whole"] = 100 * (after["whole"] / before["whole"] - 1)
    return split


def likeness(results):
    """rho of the top rung against the ratio of the resistors alone (%)."""
    probe, top = results["probe"], results[results["order"][0]]
    rho = top["h"]["period_ns"] / top["g"]["period_ns"]
    own = bench_rc.network_period(probe["rx"], probe["rp"]) / bench_rc.network_period(probe["rx_g"], probe["rp_g"])
    return rho, own, 100 * (rho / own - 1)


def cell(value, digits=2):
    return "not run" if value is None else f"{value:.{digits}f}"


def verdict(value, limit):
    return "" if value is None else (" (met)" if abs(value) <= limit else " (over)")


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="--out folders of analysis.period, tt at 27 C first")
    parser.add_argument("--top", help="rung to read each run from")
    options = parser.parse_args(argv)
    argv = options.runs
    runs = {name: load(name, options.top) for name in argv}
    labels = {name: label(name, results) for name, results in runs.items()}
    reference = runs[argv[0]]
    if reference["temp"] != 27.0:
        raise BudgetError(f"{argv[0]} is at {reference['temp']} C, the reference must be at 27 C")
    tops = {results["order"][0] for results in runs.values()}
    if len(tops) != 1:
        raise BudgetError(f"the runs start from different rungs ({', '.join(sorted(tops))})")

    header = ["Share of the period (%)", "Budget"] + [f"{labels[name]}, {network.upper()}" for name in argv
                                                      for network in "hg"]
    found = {(name, network): shares(results, network) for name, results in runs.items() for network in "hg"}
    rows = [["Clamp's harmonic pull (linear_clamp)", f"at most {CLAMP_PULL_PCT:g}"]
            + [cell(found[name, network]["clamp"]) + verdict(found[name, network]["clamp"], CLAMP_PULL_PCT)
               for name in argv for network in "hg"],
            ["Fixed capacitance at zn, y and x, all parts below", f"at most {FIXED_CAP_PCT:g}"]
            + [cell(found[name, network]["fixed"]) + verdict(found[name, network]["fixed"], FIXED_CAP_PCT)
               for name in argv for network in "hg"]]
    for rung, about in FIXED_PARTS:
        rows.append([f"Part: {about} ({rung})", ""]
                    + [cell(found[name, network][rung]) for name in argv for network in "hg"])
    print(list_table("Shares against the Period budget", header, rows))

    rho, own, off = likeness(reference)
    print()
    print(list_table("Likeness of the networks at 27 C", ["Figure", "Budget", labels[argv[0]]],
                     [["rho, top rung", "", f"{rho:.5f}"], ["rho of the resistors alone", "", f"{own:.5f}"],
                      ["rho against the resistors' own ratio (%)", f"at most {LIKENESS_PCT:g}",
                       f"{off:.3f}{verdict(off, LIKENESS_PCT)}"]]))

    corners = argv[1:]
    if not corners:
        return
    splits = {name: k0_split(reference, runs[name]) for name in corners}
    rows = [[f"k0 at {labels[argv[0]]}", "", f"{k0_terms(reference)['whole']:.5f}"] + [""] * (len(corners) - 1)]
    rows += [[f"k0 at the corner", ""] + [f"{k0_terms(runs[name])['whole']:.5f}" for name in corners]]
    for key in ["whole", "fixed", "conveyor", "clamp", "rest"]:
        limit = K0_PCT.get(key)
        rows.append([f"{GROUP_NAMES[key]} (%)", "" if limit is None else f"at most {limit:g}"]
                    + [f"{splits[name][key]:.2f}" + ("" if limit is None else verdict(splits[name][key], limit))
                       for name in corners])
    print()
    print(list_table(f"Change of k0 from {labels[argv[0]]}", ["Figure", "Budget"] + [labels[name] for name in corners],
                     rows))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (tools.RunError, BudgetError, ValueError, OSError, KeyError) as error:
        print(f"period budget: {error}", file=sys.stderr)
        sys.exit(1)

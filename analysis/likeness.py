"""Held rho of the extracted core with the wiring of one network's chain nets taken out, from an rc run.

    signoff sim signoff/thermosensor.toml rc --corner tt --out build/runs/rc_tt
    python3 -m analysis.likeness build/runs/rc_tt/spec/rc/tt

Analysis only: it reruns the rc bench's held decks (rc_held_h, rc_held_g) on edited copies of the
run's cells.spice. A chain net is any net of a res_high_po or res_generic_po piece other than zn, y,
x and the substrate.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import rho_sweep, tools

from . import common

MATERIALS = {"h": "res_high_po", "g": "res_generic_po"}
SHARED = {"zn", "y", "x", "avss"}


def chain_nets(lines, material):
    nets = set()
    for line in lines:
        words = line.split()
        if words and words[0].upper().startswith("X") and not words[0].upper().startswith("XB") and \
                any(material in word for word in words):
            nets.update(words[1:3])
    return nets - SHARED


def without_wiring(lines, nets):
    """The netlist without the extracted capacitors that touch any of nets."""
    return [line for line in lines if not (line.startswith("Cw") and set(line.split()[1:3]) & nets)]


def held_rho(run, label, lines):
    done = common.rerun_held(run, run / "likeness" / label, lambda network: run / f"rc_held_{network}" / "run.sp",
                             lines)
    periods = {network: rho_sweep.read(folder / "wave.txt", common.deck_value(deck, ".param supply=")).period_s
               for network, (folder, deck) in done.items()}
    return periods["h"] / periods["g"]


def main(argv):
    if len(argv) != 1:
        raise tools.RunError("usage: python3 -m analysis.likeness RC_RUN_FOLDER")
    run = Path(argv[0]).resolve()
    lines = (run / "cells.spice").read_text().splitlines()
    cases = {"as extracted": lines}
    for network, material in MATERIALS.items():
        nets = chain_nets(lines, material)
        if not nets:
            raise tools.RunError(f"no {material} chain nets in {run / 'cells.spice'}")
        cases[f"no wiring on {network.upper()} chains"] = without_wiring(lines, nets)
    both = chain_nets(lines, MATERIALS["h"]) | chain_nets(lines, MATERIALS["g"])
    cases["no wiring on either"] = without_wiring(lines, both)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {label: pool.submit(held_rho, run, f"case{k}", case) for k, (label, case) in enumerate(cases.items())}
        for label, future in futures.items():
            print(f"{label:28s} rho {future.result():.6f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (tools.RunError, rho_sweep.SweepError, OSError) as error:
        print(f"likeness: {error}", file=sys.stderr)
        sys.exit(1)

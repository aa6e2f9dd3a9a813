"""Held periods of the extracted core with parts of its wiring taken out, against the model, from an agree run.

    signoff sim signoff/thermosensor.toml agree --corner tt --out build/try/agree_tt
    python3 -m analysis.agreement build/try/agree_tt/spec/agree/tt
    python3 -m analysis.agreement --linear build/try/agree_tt/spec/agree/tt

Analysis only: it reruns the agree bench's held decks (core_h, core_g) on edited copies of the run's
cells.spice, and the model with some of its wiring terms set to zero. With --linear it gives instead
the linear loop's period of the schematic and the extracted core, where the susceptance at zn
crosses zero in an AC run about the operating point with en high, against the model's. That AC run
holds the off switches at zero drain-source voltage and the comparator at its switching point, where
their capacitance depends on which side rounding puts them (benches/model.py, PORT_SWING_V), so its
core periods can differ from the running core's by that much.
"""

import re
import sys

import numpy as np
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from analysis import common
from benches import model, rho_sweep, tools

CORE_WIRE = re.compile(r"^Cw\S*\s+(\S+)\s+(\S+)\s", re.I)


def wiring_nets(lines):
    """Chain nets of each network (the nodes between pieces and the far ends), and the far ends, from the extracted core."""
    arms = model.extracted_arms(lines)
    nets = {"h": set(), "g": set()}
    ends = set()
    for key, arm in arms.items():
        nets[key[1]].update(arm.nodes[1:])
        ends.add(arm.far)
    return nets, ends


def without(lines, nets):
    return [line for line in lines
            if not ((match := CORE_WIRE.match(line)) and {match[1].lower(), match[2].lower()} & nets)]


def schematic_cells(lines):
    """cells.spice with the extracted ts_core replaced by the schematic one."""
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt ts_core "))
    stop = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    schematic = (tools.ROOT / "spice" / "ts_core.spice").read_text().splitlines()
    return lines[:start] + schematic + lines[stop + 1:]


def agree_deck(run):
    return lambda network: run / "agree" / f"core_{network}" / "run.sp"


def held(run, label, lines):
    done = common.rerun_held(run, run / "agreement" / label, agree_deck(run), lines)
    return {network: rho_sweep.read(folder / "wave.txt", common.deck_value(deck, ".param supply=")).period_s
            for network, (folder, deck) in done.items()}


LINEAR_CONTROL = """Iprobe 0 xanalog.zn dc 0 ac 1
.control
op
ac lin 801 0.4meg 1.6meg
let admittance = 1 / v(xanalog.zn)
set wr_singlescale
wrdata ac.txt real(admittance) imag(admittance)
.endc"""


def linear_deck(deck):
    """The held deck with en held high and an AC run about the operating point in place of its transient."""
    deck = re.sub(r"^Ven .*$", "Ven en_l 0 {supply}", deck, flags=re.M)
    return deck[:deck.index(".control")] + LINEAR_CONTROL + deck[deck.index(".endc") + len(".endc"):]


def linear(run, label, lines):
    """Period at which the susceptance at zn crosses zero, each network, from an AC run with en high."""
    periods = {}
    for network, (folder, _) in common.rerun_held(run, run / "agreement" / label, agree_deck(run), lines,
                                                 linear_deck).items():
        frequency, _, susceptance = np.loadtxt(folder / "ac.txt", unpack=True)
        crossing = np.flatnonzero(np.diff(np.sign(susceptance)))
        if crossing.size != 1:
            raise tools.RunError(f"{folder}: the susceptance at zn crosses zero {crossing.size} times")
        k = crossing[0]
        zero = frequency[k] - susceptance[k] * (frequency[k + 1] - frequency[k]) / (susceptance[k + 1] - susceptance[k])
        periods[network] = 1 / zero
    return periods


def main(argv):
    linear_only = argv[:1] == ["--linear"]
    argv = argv[1:] if linear_only else argv
    if len(argv) != 1:
        raise tools.RunError("usage: python3 -m analysis.agreement [--linear] AGREE_RUN_FOLDER")
    run = Path(argv[0]).resolve()
    common.use_spiceinit(run.parents[2] / "spice" / ".spiceinit")
    lines = (run / "cells.spice").read_text().splitlines()
    nets, ends = wiring_nets(model.core_lines("\n".join(lines)))
    deck = (run / "agree" / "core_h" / "run.sp").read_text()
    temp, supply = common.deck_value(deck, ".temp "), common.deck_value(deck, ".param supply=")
    parameters, _ = model.blocks_and_fit(run / "agreement" / "model", run / "header.spice", run / "cells.spice", supply)
    variants = {"full": parameters}
    for prefixes, label in ((("chain_",), "no chain wiring terms"), (("wire_",), "no port wiring terms"),
                            (("chain_", "wire_"), "no wiring terms")):
        variants[label] = {name: (0.0 if name.startswith(prefixes) else value) for name, value in parameters.items()}

    if linear_only:
        for label, case in (("as extracted", lines), ("schematic core", schematic_cells(lines))):
            periods = linear(run, f"linear_{label.split()[0]}", case)
            print(f"core  {label:22s} linear H {periods['h'] * 1e9:9.3f} ns  G {periods['g'] * 1e9:9.3f} ns")
        for k, label in enumerate(("full", "no wiring terms")):
            result = model.sweep(run / "agreement" / f"model_linear_{k}", variants[label], start=temp - 1,
                                 stop=temp + 1, step=1.0)
            at = int(abs(result.temps_c - temp).argmin())
            print(f"model {label:22s} linear H {result.linear_h_s[at] * 1e9:9.3f} ns  "
                  f"G {result.linear_g_s[at] * 1e9:9.3f} ns")
        return

    cases = {
        "as extracted": lines,
        "no H chain wiring": without(lines, nets["h"]),
        "no G chain wiring": without(lines, nets["g"]),
        "no chain wiring": without(lines, nets["h"] | nets["g"]),
        "no far-end wiring": without(lines, ends),
        "no port wiring": without(lines, {"zn", "y", "x"}),
        "no wiring": [line for line in lines if not CORE_WIRE.match(line)],
        "schematic core": schematic_cells(lines),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {label: pool.submit(held, run, f"case{k}", case) for k, (label, case) in enumerate(cases.items())}
        core_periods = {label: future.result() for label, future in futures.items()}
    for label, periods in core_periods.items():
        print(f"core  {label:22s} H {periods['h'] * 1e9:9.3f} ns  G {periods['g'] * 1e9:9.3f} ns  "
              f"rho {periods['h'] / periods['g']:.6f}")

    for k, (label, values) in enumerate(variants.items()):
        result = model.sweep(run / "agreement" / f"model_{k}", values, start=temp - 1, stop=temp + 1, step=1.0)
        at = int(abs(result.temps_c - temp).argmin())
        print(f"model {label:22s} H {result.period_h_s[at] * 1e9:9.3f} ns  G {result.period_g_s[at] * 1e9:9.3f} ns  "
              f"rho {result.rho[at]:.6f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (tools.RunError, rho_sweep.SweepError, model.ModelError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)

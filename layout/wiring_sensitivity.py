"""Conveyor phase margin with the wiring capacitance of one net taken out, from a core stability run.

    signoff sim signoff/ts_core.toml stability --corner tt --out build/runs/stability_tt
    python3 layout/wiring_sensitivity.py build/runs/stability_tt/spec/stability/tt x s2 a

Analysis only: it reruns the H deck of that run on edited copies of its netlist.
"""
import re
import subprocess
import sys
from pathlib import Path

CORE_PREFIX = {"s2": "xccii_xf_s2", "a": "xccii_a", "sn": "xccii_sn", "pcas": "xccii_pcas", "nb": "xccii_nb"}

run_folder = Path(sys.argv[1]) / "core_stability_h"
deck = (run_folder / "run.sp").read_text()
netlist = (run_folder / "split.spice").read_text().splitlines()


def margin(lines, label):
    work = run_folder / "sensitivity"
    work.mkdir(exist_ok=True)
    (work / "split.spice").write_text("\n".join(lines) + "\n")
    (work / "run.sp").write_text(deck.replace(".include split.spice", f".include {work.resolve()}/split.spice"))
    text = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True).stdout
    values = dict(re.findall(r"^(fu_hz|pm_deg) = (\S+)", text, re.M))
    if len(values) != 2:
        sys.exit(f"{label}: ngspice printed no margin; see {work}")
    print(f"{label:12s} {float(values['fu_hz']) / 1e6:7.2f} MHz {float(values['pm_deg']):7.2f} deg")


def wiring(line):
    words = line.split()
    return words[1:3] if words and words[0].startswith("Cw") else []


margin(netlist, "as extracted")
for name in sys.argv[2:]:
    net = CORE_PREFIX.get(name, name)
    # The copy holds the core twice (as extracted and split), so each pair counts once.
    total = sum(float(line.split()[3]) for line in netlist if net in wiring(line)) / 2
    margin([line for line in netlist if net not in wiring(line)], f"{name} ({total * 1e15:.0f} fF)")

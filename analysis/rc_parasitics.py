"""Which of the extracted core's capacitances moves k0 between tt and fast.

Run from the repository root as `python3 -m analysis.rc_parasitics TT_RUN FAST_RUN SPICEINIT`, where each RUN
is the corner folder of an rc bench (it holds header.spice and cells.spice) and SPICEINIT the .spiceinit of
those runs. The H period is held with sel low, and the fast netlist is run again with Magic's wiring
capacitances in ts_core scaled by the MIM's own change between the two corners, first those across the MIM
pair alone (zn to y and y to vcm) and then all of them.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import rho_sweep, tools

from .common import use_spiceinit

WORK = tools.ROOT / "build" / "analysis" / "rc_parasitics"
PLATE_PAIRS = [{"zn", "y"}, {"y", "vcm"}]


def corner_values(folder):
    """Temperature, supply and the instances' sqrt(Rz Rp Cs Cp) printed by the rc bench in that folder."""
    log = (folder / "command.log").read_text()
    values = tools.figures(log, ["rc_kit_ns", "cs_pf"])
    deck = (folder / "rc_period" / "run.sp").read_text()
    temp = float(re.search(r"^\.temp\s+(\S+)", deck, re.M).group(1))
    supply = float(re.search(r"^\.param supply=(\S+)", deck, re.M).group(1))
    return temp, supply, values["rc_kit_ns"], values["cs_pf"]


def scaled(text, factor, plates_only):
    """cells.spice with ts_core's Cw capacitors multiplied by factor."""
    lines, inside, count = [], False, 0
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ts_core"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        if inside and words and re.fullmatch(r"Cw\d+", words[0]):
            pair = {words[1], words[2]}
            if not plates_only or pair in PLATE_PAIRS:
                words[3] = f"{float(words[3]) * factor:.6g}"
                line = " ".join(words)
                count += 1
        lines.append(line)
    if count == 0:
        raise tools.RunError("no Cw capacitor of ts_core was scaled")
    return "\n".join(lines) + "\n", count


def main(argv):
    if len(argv) != 3:
        raise tools.RunError("usage: python3 -m analysis.rc_parasitics TT_RUN FAST_RUN SPICEINIT")
    typical, fast = Path(argv[0]).resolve(), Path(argv[1]).resolve()
    use_spiceinit(argv[2])
    temp_tt, supply_tt, rc_tt, cs_tt = corner_values(typical)
    temp_fast, supply_fast, rc_fast, cs_fast = corner_values(fast)
    factor = cs_fast / cs_tt

    cases = {"tt": (typical, typical / "cells.spice", temp_tt, supply_tt, rc_tt),
             "fast": (fast, fast / "cells.spice", temp_fast, supply_fast, rc_fast)}
    source = (fast / "cells.spice").read_text()
    for name, plates_only in [("fast_plates_scaled", True), ("fast_all_scaled", False)]:
        text, count = scaled(source, factor, plates_only)
        path = WORK / name / "cells.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"{name}: {count} capacitors times {factor:.5f}")
        cases[name] = (fast, path, temp_fast, supply_fast, rc_fast)

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(rho_sweep.run, WORK / name / "h", folder / "header.spice", netlist, temp, supply,
                                     "h", settle_us=12.0, window_us=16.0)
                   for name, (folder, netlist, temp, supply, _) in cases.items()}
        found = {name: future.result() for name, future in futures.items()}

    k0_tt = found["tt"].period_s * 1e9 / (2 * 3.141592653589793 * rc_tt)
    for name, (_, _, _, _, rc) in cases.items():
        k0 = found[name].period_s * 1e9 / (2 * 3.141592653589793 * rc)
        print(f"{name:20s} period {found[name].period_s * 1e9:9.3f} ns  amp {found[name].amplitude_v:.3f} V  "
              f"h3 {found[name].h3_db:6.1f} dB  k0 {k0:.5f}  against tt {100 * (k0 / k0_tt - 1):+.3f} %")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (tools.RunError, rho_sweep.SweepError, OSError) as error:
        print(f"rc parasitics: {error}", file=sys.stderr)
        sys.exit(1)

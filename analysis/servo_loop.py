"""Loop gain of the zn servo, broken at the input of both its paths, with the oscillator loop broken at y.

Run as `python3 -m analysis.servo_loop --spiceinit=FILE HEADER [TEMP] [SUPPLY]`. The cells come from
spice/ with analysis/servo/ts_servo.spice in place of the servo, which must be kept in step with it.
"""

import sys
from pathlib import Path

from benches import tools

from . import samples
from .common import cells, use_spiceinit

WORK = tools.ROOT / "build" / "analysis" / "servo_loop"
BROKEN = Path(__file__).resolve().parent / "servo" / "ts_servo.spice"

CONTROL = """alter @v.xanalog.xcore.vdrive[acmag] = 0
op
ac dec 50 1 100meg
let loop = -v(xanalog.xservo.zf2) / v(xanalog.xservo.gate)
let loop_db = db(loop)
meas ac dc_gain find vm(loop) at=1
meas ac gain_1khz find vm(loop) at=1e3
meas ac crossover_hz when loop_db = 0
meas ac phase_deg find vp(loop) at=crossover_hz
let margin = 180 + phase_deg * 180 / pi
print margin
meas ac gain_1mhz find vm(loop) at=1e6
"""


def main(argv):
    options = dict(item.split("=", 1) for item in argv if item.startswith("--"))
    rest = [item for item in argv if not item.startswith("--")]
    use_spiceinit(options["--spiceinit"])
    header = Path(rest[0]).resolve()
    temp = float(rest[1]) if len(rest) > 1 else 27.0
    supply = float(rest[2]) if len(rest) > 2 else 1.8
    netlist = cells(WORK / "cells.spice", {"ts_servo": BROKEN})
    folder = WORK / f"{header.stem}_{temp:g}_{supply:g}"
    folder.mkdir(parents=True, exist_ok=True)
    for network in ("h", "g"):
        text = samples.probe_deck(folder, f"servo_{network}", header, netlist, temp, supply, network, CONTROL)
        found = tools.figures(text, ["dc_gain", "gain_1khz", "crossover_hz", "margin", "gain_1mhz"])
        print(f"{network} at {temp:g} C, {supply:g} V: loop gain {found['dc_gain']:.3g} at 1 Hz and "
              f"{found['gain_1khz']:.3g} at 1 kHz, crossover "
              f"{found['crossover_hz'] / 1e3:.1f} kHz, phase margin {found['margin']:.1f} degrees, "
              f"|T| at 1 MHz {found['gain_1mhz']:.2e}", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (tools.RunError, OSError, KeyError, IndexError) as error:
        print(f"servo loop: {error}", file=sys.stderr)
        sys.exit(1)

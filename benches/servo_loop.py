"""Servo loop bench: loop gain of the zn servo, opened at its filter input, on each network.

The servo senses zn through the first resistor of its low-pass filter and drives zn back, so both of
its paths are opened at that resistor's zn end. The bench copies the servo from signoff's netlist with
that end moved to a net of its own and the loop broken there by an inductor for DC and a capacitor to
a test source for AC, both analysis fixtures inside the copy. The rest of the circuit (the drawn core
where signoff's netlist has its extraction) runs as in a conversion, enabled, at its DC operating point.
"""

import sys

from . import netlist, oscillator, tools

SERVO = "ts_servo"
SENSED = "zn"

CONTROL = """.control
op
ac dec 40 1 300k
let loop = -v(xanalog.zn) / v(xanalog.xservo.servo_sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain find vm(loop) at=1
meas ac crossover_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let margin = 180 + phase_deg
echo "margin_deg = $&margin"
.endc
.end
"""


def is_resistor_on(line, net):
    """True for a kit resistor instance with one end on net."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    return (words[0].lower().startswith("x") and len(positional) >= 3
            and positional[-1].startswith("sky130_fd_pr__res_") and net in positional[:2])


def opened_servo(text):
    """The servo subcircuit with its one sensing resistor moved off zn and the loop broken there."""
    lines = netlist.subcircuit(text, SERVO)
    header = netlist.subcircuit_header(text, SERVO)
    if SENSED not in header.split()[2:]:
        raise netlist.NetlistError(f"{SERVO} has no port {SENSED}")
    sensing = [line for line in lines if is_resistor_on(line, SENSED)]
    if len(sensing) != 1:
        raise netlist.NetlistError(f"{SERVO} has {len(sensing)} resistors on {SENSED}, expected its one filter input")
    opened = [" ".join("servo_sense" if word == SENSED and line is sensing[0] else word for word in line.split())
              for line in lines]
    fixture = ["* loop break, analysis fixture: DC through the inductor, AC from the test source",
               f"Lbreak {SENSED} servo_sense 1g", "Cbreak servo_sense servo_test 1", "Vtest servo_test vcm dc 0 ac 1"]
    return "\n".join([header, *opened, *fixture, ".ends"])


def replace_servo(text):
    """signoff's netlist with the servo's subcircuit swapped for the opened one."""
    return netlist.replace_subcircuit(text, SERVO, opened_servo(text))


def main():
    env = oscillator.environment()
    supply = float(env["SIGNOFF_VDD"])
    folder = tools.work_dir()
    (folder / "cells.spice").write_text(replace_servo(open(env["SIGNOFF_NETLIST"]).read()))

    found = {}
    for network, select in (("h", 0), ("g", 1)):
        deck = oscillator.held_deck(f"servo loop: zn servo opened at its filter input, {network} network",
                                    env["SIGNOFF_HEADER"], "cells.spice", env["SIGNOFF_TEMP"], supply, select)
        deck += "\n" + CONTROL
        (folder / f"servo_{network}.sp").write_text(deck)
        text = tools.run(["ngspice", "-b", f"servo_{network}.sp"], folder, f"servo_{network}.log")
        found[network] = tools.figures(text, ["dc_gain", "crossover_hz", "margin_deg"])

    for network, values in found.items():
        print(f"dc_gain_{network} = {values['dc_gain']:.4g}")
        print(f"crossover_{network}_hz = {values['crossover_hz']:.4g}")
        print(f"margin_{network}_deg = {values['margin_deg']:.3f}")
    print(f"phase_margin_deg = {min(values['margin_deg'] for values in found.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (tools.RunError, netlist.NetlistError, OSError) as error:
        print(f"servo loop bench: {error}", file=sys.stderr)
        sys.exit(1)

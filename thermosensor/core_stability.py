"""Phase margin of the conveyor loop in the drawn core, opened at the follower drain in its extracted netlist.

The extracted ts_core is flat, so the follower drain (M1 and M1b) and the node it drives (a) are one net.
We copy the netlist with those two drains moved to a net of their own, bring both nets out as ports, and
break the loop between them as benches/stability.sp does on the schematic. Everything else stays as
extracted, including the wiring capacitance of a. The deck is analysis-only and feeds vcm, xref and
both biases from ideal sources.
"""

import re
import sys

from . import netlist, oscillator, tools

CORE = "ts_core"
FOLLOWER_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
FOLLOWER_WIDTH_UM = 16.0
CCII_BIAS_A = 10e-6
CLAMP_BIAS_A = 2e-6

DECK = """* core stability: conveyor loop of the extracted core opened at the follower drain, {network} network
.include {header}
.include split.spice
.options num_threads=1

* ideal vcm, xref and biases, analysis only
Vavdd avdd 0 {supply}
Ven en 0 {supply}
Vsel sel 0 {sel}
Vvcm vcm 0 {mid}
Vxref xref 0 {mid}
Vy y vcm 0
Ibias bias_ccii 0 {ccii_bias}
Iclamp bias_clamp 0 {clamp_bias}
Xcore avdd 0 en sel zn y x vcm xref bias_ccii bias_clamp drain_split a_split {core}_split

* DC through the inductor, AC return through the capacitor
Lbreak drain_split a_split 1g
Cbreak drain_split return 1
Vreturn return 0 0
Iinject 0 a_split dc 0 ac 1

.control
save v(x) i(vreturn)
op
let settled = v(x)
alter vxref dc = $&settled
op
let settled = v(x)
alter vxref dc = $&settled
op
ac dec 40 10k 10g
let loop = -i(vreturn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover when loop_db=0
meas ac phase find loop_deg when loop_db=0
let margin = 180 + phase
echo "fu_hz = $&crossover"
echo "pm_deg = $&margin"
.endc
.end
"""


def split_follower(text):
    """The core's subcircuit with the follower drains on drain_split and a brought out as a_split."""
    lines = netlist.subcircuit(text, CORE)
    header = next(line for line in netlist.logical_lines(text)
                  if line.split()[0].lower() == ".subckt" and line.split()[1].lower() == CORE)
    ports = header.split()[2:]
    for port in ("y", "x"):
        if port not in ports:
            raise netlist.NetlistError(f"{CORE} has no port {port}")

    followers = [(name, nodes, parameters) for name, nodes, parameters in netlist.instances(lines, FOLLOWER_MODEL)
                 if nodes[1] == "y" and "x" in (nodes[0], nodes[2])]
    if not followers:
        raise netlist.NetlistError(f"no {FOLLOWER_MODEL} with its gate on y and its source on x")
    drains = {nodes[2] if nodes[0] == "x" else nodes[0] for _, nodes, _ in followers}
    if len(drains) != 1:
        raise netlist.NetlistError(f"the follower drains are on several nets: {sorted(drains)}")
    drain = drains.pop()
    width = sum(float(parameters["w"]) * float(parameters.get("m", 1)) for _, _, parameters in followers)
    if abs(width - FOLLOWER_WIDTH_UM) > 0.01:
        raise netlist.NetlistError(f"the follower devices add up to {width} um, not {FOLLOWER_WIDTH_UM} um")

    names = {name for name, _, _ in followers}
    body = []
    for line in lines:
        words = line.split()
        if words[0] in names:
            words = [("drain_split" if word == drain else word) for word in words]
        body.append(" ".join(words))
    split = [f".subckt {CORE}_split {' '.join(ports)} drain_split {drain}", *body, f".ends {CORE}_split"]
    return "\n".join(split) + "\n", len(followers)


def main():
    env = oscillator.environment()
    supply = float(env["SIGNOFF_VDD"])
    text = open(env["SIGNOFF_NETLIST"]).read()
    split, count = split_follower(text)

    margins = {}
    for network, sel in (("h", 0.0), ("g", supply)):
        folder = tools.work_dir() / f"core_stability_{network}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "split.spice").write_text(text + "\n" + split)
        (folder / "run.sp").write_text(DECK.format(
            network=network.upper(), header=env["SIGNOFF_HEADER"], supply=supply, sel=sel, mid=supply / 2,
            ccii_bias=CCII_BIAS_A, clamp_bias=CLAMP_BIAS_A, core=CORE))
        values = tools.figures(tools.run(["ngspice", "-b", "run.sp"], folder, "run.log"), ["fu_hz", "pm_deg"])
        margins[network] = values["pm_deg"]
        print(f"fu_{network}_mhz = {values['fu_hz'] / 1e6:.4f}")
        print(f"pm_{network}_deg = {values['pm_deg']:.4f}")
    print(f"follower_devices = {count}")
    print(f"phase_margin_deg = {min(margins.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (tools.RunError, netlist.NetlistError, OSError, StopIteration, KeyError, ValueError) as error:
        print(f"core stability bench: {error}", file=sys.stderr)
        sys.exit(1)

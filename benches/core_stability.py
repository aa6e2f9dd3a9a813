"""Phase margin of the conveyor loop in the drawn core, opened at the follower drain in its extracted netlist.

The extracted ts_core is flat, so the drains of M1 and M1b and the node they drive (a) are one net. We
copy the netlist with those drains moved to a net of their own and break the loop between the two,
an inductor carrying the DC and a capacitor the injected AC, keeping every extracted capacitance. The
G pieces get the body capacitance that the main configuration's benches carry. The deck is
analysis-only and feeds vcm, xref and both biases from ideal sources; the main configuration's
stability bench measures the same loop with the real vcm buffer and replica.
"""

import re
import sys

from . import body_capacitance, netlist, oscillator, tools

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


def follower_devices(lines):
    """Names of the flat core's follower devices (gate y, source x) and the one net of their drains."""
    followers = [(name, nodes, parameters) for name, nodes, parameters in netlist.instances(lines, FOLLOWER_MODEL)
                 if nodes[1] == "y" and "x" in (nodes[0], nodes[2])]
    drains = {nodes[2] if nodes[0] == "x" else nodes[0] for _, nodes, _ in followers}
    if len(drains) != 1:
        raise netlist.NetlistError(f"the follower drains are on {len(drains)} nets: {sorted(drains)}")
    width = sum(float(parameters["w"]) * float(parameters.get("m", 1)) for _, _, parameters in followers)
    if abs(width - FOLLOWER_WIDTH_UM) > 0.01:
        raise netlist.NetlistError(f"the follower devices add up to {width} um, not {FOLLOWER_WIDTH_UM} um")
    return {name for name, _, _ in followers}, drains.pop()


def split_extracted(text, lines, ports):
    """The flat core with the follower drains on drain_split, and a brought out beside it."""
    names, drain = follower_devices(lines)
    body = [" ".join("drain_split" if word == drain else word for word in line.split())
            if line.split()[0] in names else line for line in lines]
    # Magic's netlist has no body capacitance on the G pieces, the simulated bridge does
    body, added = body_capacitance.add(body, "avss")
    if added == 0:
        raise netlist.NetlistError("the extracted core holds no res_generic_po piece")
    body = [line.rstrip("\n") for line in body]
    return [f".subckt {CORE}_split {' '.join(ports)} drain_split {drain}", *body, f".ends {CORE}_split"], len(names)


def split_schematic(text, lines, ports):
    """The hierarchical core with ts_ccii's follower instance given its own drain net."""
    conveyor = netlist.subcircuit(text, "ts_ccii")
    follower = [line for line in conveyor if line.split()[-1].lower() == "ts_ccii_follower"]
    if len(follower) != 1:
        raise netlist.NetlistError("ts_ccii holds no single ts_ccii_follower")
    words = follower[0].split()
    if words[6] != words[7]:
        raise netlist.NetlistError("the follower's a and d are not one net in ts_ccii")
    split_follower = " ".join(words[:7] + ["drain_split"] + words[8:])
    conveyor_split = [f".subckt ts_ccii_split {' '.join(netlist.ports(text, 'ts_ccii'))} drain_split {words[6]}",
                      *[split_follower if line == follower[0] else line for line in conveyor], ".ends ts_ccii_split"]
    core = []
    for line in lines:
        words = line.split()
        if words[-1].lower() == "ts_ccii":
            line = " ".join(words[:-1] + ["drain_split", "a_split", "ts_ccii_split"])
        core.append(line)
    if core == lines:
        raise netlist.NetlistError(f"{CORE} holds no ts_ccii")
    return conveyor_split + [f".subckt {CORE}_split {' '.join(ports)} drain_split a_split", *core,
                             f".ends {CORE}_split"], 2


def split_follower(text):
    """A copy of the core whose last two ports are the follower drain and the node a it drives."""
    lines = netlist.subcircuit(text, CORE)
    ports = netlist.ports(text, CORE)
    for port in ("y", "x"):
        if port not in ports:
            raise netlist.NetlistError(f"{CORE} has no port {port}")
    flat = any(nodes[1] == "y" for _, nodes, _ in netlist.instances(lines, FOLLOWER_MODEL))
    split, count = (split_extracted if flat else split_schematic)(text, lines, ports)
    return "\n".join(split) + "\n", count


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

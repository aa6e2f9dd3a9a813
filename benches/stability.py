"""Stability bench: the loops of the conveyor, the vcm buffer and the xref replica, each measured in place.

Each loop is broken inside its own block and measured by Middlebrook's double injection, a voltage and
then a current injected at the same break, while every other loop stays closed. The oscillator itself
is opened at the conveyor's z output, whose devices drive a node held at zn's own DC level, so zn, y,
x, vcm and xref keep their real networks: the drawn core where signoff's netlist has its extraction,
the servo, the comparator, both networks' switches and the top level's estimated wire.
"""

import sys
from dataclasses import dataclass

import numpy as np

from . import core_stability, netlist, oscillator, tools

VCM = "ts_vcm"
VCM_CORE = "ts_vcm_core"
CORE = "ts_core"

# ts_vcm_core's port pairs that ts_vcm ties together, each loop's driver side first
VCM_TIES = {"vcm_outer": ("vcm", "fb"), "vcm_inner": ("d", "d1"), "replica": ("rd", "ra")}

# Output devices of the conveyor's z node: total width by model, um
Z_WIDTHS_UM = {"sky130_fd_pr__pfet_01v8_lvt": 20.0, "sky130_fd_pr__nfet_01v8_lvt": 64.0}

START_HZ, STOP_HZ, POINTS_PER_DECADE = 1e3, 1e10, 40


@dataclass(frozen=True)
class Break:
    name: str
    block: str  # cell whose instance in ts_analog holds the break
    about: str

    @property
    def load(self):
        """The net of the load side, local to the opened block."""
        return f"{self.name}_load"


BREAKS = (
    Break("ccii", CORE, "conveyor follower, opened at the follower drain"),
    Break("vcm_outer", VCM, "vcm buffer outer loop, opened at the amplifier input"),
    Break("vcm_inner", VCM, "vcm buffer inner loop, opened at the follower drain"),
    Break("replica", VCM, "xref replica, opened at its follower drain"),
)


def fixture(name, driver):
    """Break fixture: a series source from the driver side to the load side, and a shunt source into the driver side."""
    return [f"Vbrk_{name} {name}_load {driver} dc 0 ac 0", f"Ibrk_{name} 0 {driver} dc 0 ac 0"]


def renamed(line, old, new):
    """line with the node old renamed new, past the instance name and before the parameters."""
    words = line.split()
    return " ".join(words[:1] + [new if word == old and "=" not in word else word for word in words[1:]])


def opened_vcm(text):
    """ts_vcm with its three loops cut at the ties of ts_vcm_core's split ports, and a break fixture at each."""
    header = netlist.subcircuit_header(text, VCM)
    for port in ("vcm", "xref"):
        if port not in header.split()[2:]:
            raise netlist.NetlistError(f"{VCM} has no port {port}")
    lines = netlist.subcircuit(text, VCM)
    ports = netlist.ports(text, VCM_CORE)
    cores = [line for line in lines if line.split()[-1].lower() == VCM_CORE]
    if len(cores) != 1:
        raise netlist.NetlistError(f"{VCM} holds {len(cores)} instances of {VCM_CORE}, expected one")
    words = cores[0].split()
    if len(words) - 2 != len(ports):
        raise netlist.NetlistError(f"{VCM}'s {VCM_CORE} instance has {len(words) - 2} nodes for {len(ports)} ports")
    nodes = dict(zip(ports, words[1:-1]))
    for driver, load in VCM_TIES.values():
        if driver not in nodes or load not in nodes:
            raise netlist.NetlistError(f"{VCM_CORE} has no ports {driver} and {load}")
        if nodes[driver] != nodes[load]:
            raise netlist.NetlistError(f"{VCM} does not tie {VCM_CORE}'s {driver} to {load}")

    # the load side of each tie gets a net of its own, the driver side keeps the tied net
    for name, (_, load) in VCM_TIES.items():
        nodes[load] = f"{name}_load"
    instance = " ".join([words[0], *(nodes[port] for port in ports), words[-1]])
    body = [instance if line is cores[0] else line for line in lines]
    body.append("* loop breaks, analysis fixtures")
    for name, (driver, _) in VCM_TIES.items():
        body += fixture(name, nodes[driver])
    return "\n".join([header, *body, ".ends"])


def z_devices(lines):
    """Names of the flat core's devices with a drain or source on zn that are not the clamp's (other end on vcm)."""
    found, widths = set(), {}
    for model in Z_WIDTHS_UM:
        for name, nodes, parameters in netlist.instances(lines, model):
            ends = (nodes[0], nodes[2])
            if "zn" in ends and "vcm" not in ends:
                found.add(name)
                widths[model] = widths.get(model, 0.0) + float(parameters["w"]) * float(parameters.get("m", 1))
    for model, width in Z_WIDTHS_UM.items():
        if abs(widths.get(model, 0.0) - width) > 0.01:
            raise netlist.NetlistError(f"the z output's {model} devices add up to {widths.get(model, 0.0)} um, "
                                       f"not {width} um")
    return found


def opened_core(text):
    """The flat core with node a split from the follower drains and the z output moved off zn, with fixtures."""
    header = netlist.subcircuit_header(text, CORE)
    lines = netlist.subcircuit(text, CORE)
    for port in ("zn", "y", "x", "vcm"):
        if port not in header.split()[2:]:
            raise netlist.NetlistError(f"{CORE} has no port {port}")
    if not any(nodes[1] == "y" for _, nodes, _ in netlist.instances(lines, core_stability.FOLLOWER_MODEL)):
        raise netlist.NetlistError(f"{CORE} is not flat: the bench opens the extracted core")
    followers, drain = core_stability.follower_devices(lines)
    if drain in header.split()[2:]:
        raise netlist.NetlistError(f"the follower drain {drain} is a port of {CORE}")
    outputs = z_devices(lines)

    # the follower drains keep their net, everything else on it moves to the load side
    body = []
    for line in lines:
        name = line.split()[0]
        if name in outputs:
            words = line.split()
            line = " ".join(words[:1] + ["z_open" if word == "zn" and index in (0, 2) else word
                                         for index, word in enumerate(words[1:])])
        body.append(line if name in followers else renamed(line, drain, "ccii_load"))
    body += ["* loop break, analysis fixture", *fixture("ccii", drain),
             "* oscillator opened at z: DC through the inductor, AC to ground",
             "Lopen z_open zn 1g", "Copen z_open 0 1"]
    return "\n".join([header, *body, ".ends"])


def opened_netlist(text):
    return netlist.replace_subcircuit(netlist.replace_subcircuit(text, VCM, opened_vcm(text)), CORE, opened_core(text))


def instance_names(analog_text):
    """Flattened names of the instances of ts_vcm and ts_core in ts_analog."""
    found = {}
    for line in netlist.subcircuit(analog_text, "ts_analog"):
        words = line.split()
        if words[-1].lower() in (VCM, CORE):
            if words[-1].lower() in found:
                raise netlist.NetlistError(f"ts_analog holds {words[-1]} twice")
            found[words[-1].lower()] = f"xanalog.{words[0].lower()}"
    if set(found) != {VCM, CORE}:
        raise netlist.NetlistError("ts_analog must hold one ts_vcm and one ts_core")
    return found


def control(paths):
    lines = [".control"]
    saves = []
    for loop in BREAKS:
        path = paths[loop.block]
        saves += [f"v({path}.{loop.load})", f"i(v.{path}.vbrk_{loop.name})"]
    lines.append("save " + " ".join(saves))
    lines += ["op", "set wr_singlescale", "set wr_vecnames"]
    for loop in BREAKS:
        path = paths[loop.block]
        source = f"v.{path}.vbrk_{loop.name}"
        vectors = f"v({path}.{loop.load}) i({source})"
        sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
        lines += [f"* {loop.about}", f"alter {source} acmag=1", sweep, f"wrdata {loop.name}_v.txt {vectors}",
                  f"alter {source} acmag=0", f"alter i.{path}.ibrk_{loop.name} acmag=1", sweep,
                  f"wrdata {loop.name}_i.txt {vectors}", f"alter i.{path}.ibrk_{loop.name} acmag=0"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_ac(path):
    """Frequency and the complex columns of a wrdata file of an AC run (one frequency column, then real and imaginary pairs)."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise tools.RunError(f"{path}: {error}") from None
    if len(lines) < 3:
        raise tools.RunError(f"{path}: no AC data")
    names = lines[0].split()
    if names[0] != "frequency" or len(names) % 2 != 1:
        raise tools.RunError(f"{path}: unexpected header {lines[0]!r}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise tools.RunError(f"{path}: a line is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise tools.RunError(f"{path}: expected {len(names)} columns on every line")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise tools.RunError(f"{path}: frequency does not rise")
    columns = [data[:, index] + 1j * data[:, index + 1] for index in range(1, len(names), 2)]
    return data[:, 0], columns


def loop_gain(voltage_run_load, current_run_source):
    """Middlebrook's double injection.

    voltage_run_load is the load-side voltage with 1 V injected in series (load minus driver), and
    current_run_source the series source's current (load to driver through the source) with 1 A
    injected into the driver side. Tv = -v_driver/v_load, Ti = -i_return/i_forward, and
    T = (Tv Ti - 1)/(Tv + Ti + 2).
    """
    load = np.asarray(voltage_run_load, complex)
    forward = -np.asarray(current_run_source, complex)
    tv = -(load - 1) / load
    ti = -(forward - 1) / forward
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, loop):
    """(crossover frequency, phase margin in degrees) at each frequency where |loop| crosses 1."""
    frequency = np.asarray(frequency, float)
    loop = np.asarray(loop, complex)
    if frequency.shape != loop.shape or frequency.size < 2:
        raise tools.RunError("frequency and loop gain must be equal arrays of two points at least")
    magnitude = np.log(np.abs(loop))
    found = []
    for index in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossing = np.exp(np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index]))
        # interpolate the phase along the unit circle between the two points
        step = np.angle(loop[index + 1] / loop[index])
        phase = np.angle(loop[index]) + fraction * step
        phase = np.angle(np.exp(1j * phase))
        found.append((float(crossing), 180.0 - abs(np.degrees(phase))))
    if not found:
        raise tools.RunError("the loop gain never crosses 1 in the sweep")
    return found


def measure(folder, name):
    """The loop gain of one break from its two wrdata files, and its worst margin with its crossover."""
    frequency_v, (load, _) = read_ac(folder / f"{name}_v.txt")
    frequency_i, (_, source) = read_ac(folder / f"{name}_i.txt")
    if frequency_v.shape != frequency_i.shape or np.any(frequency_v != frequency_i):
        raise tools.RunError(f"{name}: the two injections were swept at different frequencies")
    if abs(load[0]) == 0 or np.any(source == 0):
        raise tools.RunError(f"{name}: an injection reached nothing")
    crossings = margins(frequency_v, loop_gain(load, source))
    return min(crossings, key=lambda crossing: crossing[1]), len(crossings)


def main():
    env = oscillator.environment()
    supply = float(env["SIGNOFF_VDD"])
    paths = instance_names(oscillator.LEVELS["analog"].read_text())
    folder = tools.work_dir().resolve()
    (folder / "cells.spice").write_text(opened_netlist(open(env["SIGNOFF_NETLIST"]).read()))

    worst = {}
    for network, select in (("h", 0), ("g", 1)):
        run = folder / f"stability_{network}"
        run.mkdir(parents=True, exist_ok=True)
        deck = oscillator.held_deck(f"stability: every loop in place, oscillator opened at z, {network} network",
                                    env["SIGNOFF_HEADER"], folder / "cells.spice", env["SIGNOFF_TEMP"], supply, select)
        (run / "run.sp").write_text(deck + "\n" + control(paths))
        tools.run(["ngspice", "-b", "run.sp"], run, "run.log")
        for loop in BREAKS:
            (crossover, margin), count = measure(run, loop.name)
            print(f"fu_{loop.name}_{network}_mhz = {crossover / 1e6:.4g}")
            print(f"pm_{loop.name}_{network}_deg = {margin:.3f}")
            if count > 1:
                print(f"crossings_{loop.name}_{network} = {count}")
            worst[loop.name] = min(worst.get(loop.name, margin), margin)

    for loop in BREAKS:
        print(f"pm_{loop.name}_deg = {worst[loop.name]:.3f}")
    print(f"buffer_margin_deg = {min(worst['vcm_outer'], worst['vcm_inner'], worst['replica']):.3f}")
    print(f"phase_margin_deg = {min(worst.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (tools.RunError, netlist.NetlistError, OSError) as error:
        print(f"stability bench: {error}", file=sys.stderr)
        sys.exit(1)

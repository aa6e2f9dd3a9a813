"""Parameters of the Verilog-A oscillator model from block runs at the corner, and the model's temperature sweep."""

import cmath
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench_rc, body_capacitance, netlist, tools, waveform

SOURCE = tools.ROOT / "model" / "ts_oscillator.va"
HIGH_PO = "sky130_fd_pr__res_high_po"
GENERIC_PO = "sky130_fd_pr__res_generic_po"

# The block runs, and the points between which the model interpolates alpha, rx, loads and clamp
BLOCK_TEMPS_C = (-40.0, 42.5, 125.0)
FREQUENCY_HZ = 1e6
SWEEP_V = 0.5
FIT_V = 0.45
SWEEP_C = np.arange(-40.0, 125.0 + 1e-9, 5.0)
PARALLEL_RUNS = 2

# The three x loads that separate the conveyor's alpha, its x terminal and its own x pin
LOAD_LOW_OHM = 20e3
LOAD_HIGH_OHM = 40e3
LOAD_CAP_F = 400e-15

# Units of each arm; the model chains an arm piece by piece, and a G unit has four pieces
UNITS = {"z": 5, "p": 4, "x": 1}

BLOCKS = """* model blocks at {temp} C: resistor units, bridge ports, conveyor and the loads at zn
* Sources and E copies of vcm and xref are measurement fixtures of this analysis deck, not of the product.
.include {header}
.include {netlist}
.temp {temp}
.param supply={supply}
.options num_threads=1
Vavdd avdd 0 {{supply}}

* bias and common mode, one set a fixture
{bias_sets}

* each arm of the bridge alone, far end grounded
{arms}

* MIM instances alone
{caps}

* bridge ports, each driven alone with the others held
Evcmb vcmb 0 vcm0 0 1
Exrefb xrefb 0 xref0 0 1
{bridges}

* conveyor into three x loads, and its z output
Vy1 y1 vcm1 dc 0 ac 1
Xc1 avdd 0 avdd y1 x1 z1 bc1 ts_ccii
Rl1 x1 xref1 {load_low}
Vz1 z1 vcm1 0
Vy2 y2 vcm2 dc 0 ac 1
Xc2 avdd 0 avdd y2 x2 z2 bc2 ts_ccii
Rl2 x2 xref2 {load_high}
Vz2 z2 vcm2 0
Vy3 y3 vcm3 0
Xc3 avdd 0 avdd y3 x3 z3 bc3 ts_ccii
Rl3 x3 xref3 {load_low}
Vz3 z3 vcm3 dc 0 ac 1
Vy5 y5 vcm5 dc 0 ac 1
Xc5 avdd 0 avdd y5 x5 z5 bc5 ts_ccii
Rl5 x5 xref5 {load_low}
Cl5 x5 xref5 {load_cap}
Vz5 z5 vcm5 0

* servo on zn at vcm, where it holds zn's mean; the clamp beside it only sets their shared bias
Vzn zn vcm4 dc 0 ac 1
Xservo avdd 0 zn vcm4 bl4 ts_servo
Vcb zb vcm4 0
Xclampb avdd 0 zb vcm4 bl4 ts_clamp

* clamp and comparator on zn at +-half its swing; Vcl carries the clamp's own current
Vzn6 zn6 vcm6 dc {zn_half} ac 1
Vcl6 zn6 zc6 0
Xclamp6 avdd 0 zc6 vcm6 bl6 ts_clamp
Xcomp6 avdd 0 avdd zn6 vcm6 bp6 comp6 ts_comp
Vzn7 zn7 vcm7 dc -{zn_half} ac 1
Vcl7 zn7 zc7 0
Xclamp7 avdd 0 zc7 vcm7 bl7 ts_clamp
Xcomp7 avdd 0 avdd zn7 vcm7 bp7 comp7 ts_comp

* The first point (1 Hz) gives the arms' DC resistance, the second is at {frequency} Hz
.control
ac lin 3 1 {top}
{prints}
.endc
.end
"""

# A DC sweep needs gmin stepping at every point here, so a slow ramp takes the clamp's curve
CLAMP = """* clamp current against zn - vcm at {temp} C, a ramp slow against the clamp's own poles
.include {header}
.include {netlist}
.temp {temp}
.param supply={supply}
.options num_threads=1
Vavdd avdd 0 {{supply}}
{bias_set}
Vzn zn vcm0 pwl(0 0 {ramp_us}u {sweep} {ramp_end_us}u -{sweep})
Vcl zn zc 0
Xclamp avdd 0 zc vcm0 bl0 ts_clamp
.control
save v(zn) v(vcm0) i(vcl)
tran 10n {ramp_end_us}u 0 20n
set wr_singlescale
set wr_vecnames
wrdata clamp.txt v(zn) v(vcm0) i(vcl)
.endc
.end
"""
RAMP_US = 5.0
RAMP_END_US = 45.0

BIAS_SET = """Xb{n} avdd 0 avdd ibias{n} t0_{n} t1_{n} t2_{n} t3_{n} t4_{n} bc{n} bv{n} bp{n} bl{n} ts_bias
Ib{n} avdd ibias{n} 10u
Vt0_{n} t0_{n} 0 0
Vt1_{n} t1_{n} 0 0
Vt2_{n} t2_{n} 0 0
Vt3_{n} t3_{n} 0 0
Vt4_{n} t4_{n} 0 {{supply}}
Xv{n} avdd 0 avdd bv{n} vcm{n} xref{n} ts_vcm"""

# Ports of the bridge test copies: name, driven port, select level
BRIDGE_PORTS = [("hz", "zn", 0), ("hy", "y", 0), ("hx", "x", 0), ("gz", "zn", 1), ("gy", "y", 1), ("gx", "x", 1)]

# A node held at its reference leaves some devices where their small-signal values are not defined:
# the off switches' capacitance at their arm's end jumps where their drain-source voltage changes sign
# (the kit's lvt models; 244 against 271 fF for an off Rx switch pair at ff, 125 C, 1.62 V), and the
# comparator sits at its switching point, latched either way or balanced between (12 fF apart at zn
# at tt, 125 C, 1.98 V). Rounding picks the side. The oscillating core swings them across it, so the
# bridge ports and the clamp and comparator at zn are taken at two DC offsets, +-half the node's
# swing, and the admittances averaged: the two-point quadrature of the fundamental's describing
# function, whose weight is sin^2 of the phase.
# Swing: zn about 0.25 V (the clamp holds 0.15 to 0.35 V), y and x about a third of it.
PORT_SWING_V = {"zn": 0.25, "y": 0.085, "x": 0.085}

MODEL_DECK = """* ts_oscillator swept from -40 to 125 C
.model oscillator ts_oscillator {parameters}
Nosc period_h period_g rho amplitude_h amplitude_g linear_h linear_g oscillator
.control
pre_osdi {osdi}
dc temp {start} {stop} {step}
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(period_h) v(period_g) v(rho) v(amplitude_h) v(amplitude_g) v(linear_h) v(linear_g)
.endc
.end
"""


class ModelError(ValueError):
    pass


def compile_model(folder):
    """The .osdi of the model, built by OpenVAF in the run's own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "ts_oscillator.osdi"
    tools.run(["openvaf", str(SOURCE), "-o", str(osdi)], folder, "openvaf.log")
    if not osdi.is_file():
        raise tools.RunError(f"openvaf wrote no {osdi}")
    return osdi


ARMS = {"zh": "zn", "ph": "y", "xh": "x", "zg": "zn", "pg": "y", "xg": "x"}


def arms(text):
    """Resistor instances of each arm of ts_bridge by name (XRZH..., XRPG...), with their models and nodes.

    The G pieces' body capacitors (XBRZG..., written by body_capacitance) belong to the arm of their piece.
    """
    bridge = netlist.subcircuit(text, "ts_bridge")
    found = {key: [] for key in ARMS}
    for model_name in (HIGH_PO, GENERIC_PO, body_capacitance.BODY):
        prefix = "XBR" if model_name == body_capacitance.BODY else "XR"
        for name, nodes, parameters in netlist.instances(bridge, model_name):
            key = name[len(prefix):len(prefix) + 2].lower()
            if name.upper().startswith(prefix) and key in found:
                found[key].append((name, model_name, nodes, parameters))
    for key, members in found.items():
        if not any(member[1] != body_capacitance.BODY for member in members):
            raise netlist.NetlistError(f"ts_bridge has no resistor of arm {key}")
    return found


def arm_lines(key, members):
    """The arm re-instantiated alone: its port end driven, its switch end grounded."""
    ends = {}
    for _, model_name, nodes, _ in members:
        if model_name == body_capacitance.BODY:
            continue
        for node in nodes[:2]:
            ends[node.lower()] = ends.get(node.lower(), 0) + 1
    port = ARMS[key]
    far = [node for node, uses in ends.items() if uses == 1 and node != port]
    if port not in ends or len(far) != 1:
        raise netlist.NetlistError(f"arm {key} of ts_bridge is not one chain from {port}")
    rename = lambda node: "0" if node.lower() == far[0] else f"{key}_{node.lower()}"
    lines = [f"Varm_{key} {key}_{port} 0 dc 0.1 ac 1"]
    for name, model_name, nodes, parameters in members:
        if model_name == body_capacitance.BODY:
            terminals = [rename(nodes[0]), "0"]
        else:
            terminals = [rename(node) for node in nodes[:2]] + (["0"] if model_name == HIGH_PO else [])
        words = " ".join(f"{k}={v}" for k, v in parameters.items())
        lines.append(f"{name}_{key} {' '.join(terminals)} {model_name} {words}")
    return lines


def block_deck(temp_c, header, net, supply_v):
    text = Path(net).read_text()
    found = arms(text)
    arm_text = "\n".join(line for key, members in found.items() for line in arm_lines(key, members))

    groups = bench_rc.capacitors(text)
    caps, prints = [], []
    for key, members in groups.items():
        for index, parameters in enumerate(members):
            node = f"{key}_{index}"
            caps.append(f"V{node} {node} 0 dc 0 ac 1\nXC{node} {node} 0 {bench_rc.MIM} {parameters}")
            prints.append(f"y_{node}")

    bridges = []
    for name, driven, select in BRIDGE_PORTS:
        for side, sign in (("p", 1), ("n", -1)):
            copy = f"{name}{side}"
            nodes = {port: f"{port}_{copy}" for port in ("zn", "y", "x")}
            for port, node in nodes.items():
                reference = "xrefb" if port == "x" else "vcmb"
                level = f"dc {sign * PORT_SWING_V[port] / 2:g} ac 1" if port == driven else "dc 0"
                bridges.append(f"V{port}_{copy} {node} {reference} {level}")
            bridges.append(f"Xbr_{copy} avdd 0 {nodes['zn']} {nodes['y']} {nodes['x']} vcmb xrefb sel_{copy} "
                           "ts_bridge")
            bridges.append(f"Vsel_{copy} sel_{copy} 0 {{supply*{select}}}")
        prints.append(f"y_{name}")

    lines = []
    for node in [f"{key}_{i}" for key, members in groups.items() for i in range(len(members))]:
        lines.append(f"let y_{node} = -i(v{node})")
    for name, driven, _ in BRIDGE_PORTS:
        lines.append(f"let y_{name} = -(i(v{driven}_{name}p) + i(v{driven}_{name}n)) / 2")
    lines += [f"let y_arm_{key} = -i(varm_{key})" for key in found]
    prints += [f"y_arm_{key}" for key in found]
    lines += ["let conv_low = i(vz1)", "let conv_high = i(vz2)", "let conv_cap = i(vz5)",
              "let y_in = -i(vy1)", "let y_z = -i(vz3)",
              "let y_zn = -i(vzn) - (i(vzn6) + i(vzn7)) / 2", "let y_clamp = (i(vcl6) + i(vcl7)) / 2"]
    prints += ["conv_low", "conv_high", "conv_cap", "y_in", "y_z", "y_zn", "y_clamp"]
    for name in prints:
        lines.append(f"let {name}_dc = real({name}[0])\nlet {name}_re = real({name}[1])\n"
                     f"let {name}_im = imag({name}[1])\necho \"{name}_dc = $&{name}_dc\"\n"
                     f"echo \"{name}_re = $&{name}_re\"\necho \"{name}_im = $&{name}_im\"")
    deck = BLOCKS.format(temp=temp_c, header=header, netlist=net, supply=supply_v,
                         bias_sets="\n".join(BIAS_SET.format(n=n) for n in range(8)), arms=arm_text,
                         caps="\n".join(caps), bridges="\n".join(bridges), load_low=LOAD_LOW_OHM,
                         load_high=LOAD_HIGH_OHM, load_cap=LOAD_CAP_F, zn_half=PORT_SWING_V["zn"] / 2,
                         frequency=FREQUENCY_HZ, top=2 * FREQUENCY_HZ - 1, prints="\n".join(lines))
    clamp = CLAMP.format(temp=temp_c, header=header, netlist=net, supply=supply_v, bias_set=BIAS_SET.format(n=0),
                         ramp_us=RAMP_US, ramp_end_us=RAMP_END_US, sweep=SWEEP_V)
    return deck, clamp, prints, groups, found


@dataclass
class BlockRun:
    temp_c: float
    values: dict
    groups: dict
    arms: dict
    clamp_v: np.ndarray
    clamp_i: np.ndarray

    def y(self, name):
        return complex(self.values[f"{name}_re"], self.values[f"{name}_im"])


def run_blocks(folder, header, net, supply_v, temp_c):
    """The AC deck and the clamp's ramp at one temperature, one after the other."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, clamp, prints, groups, found = block_deck(temp_c, Path(header).resolve(), Path(net).resolve(), supply_v)
    (folder / "clamp.txt").unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / "clamp.sp").write_text(clamp)
    text = tools.run(["ngspice", "-b", "run.sp"], folder, "run.log")
    names = [f"{name}_{part}" for name in prints for part in ("dc", "re", "im")]
    values = tools.figures(text, names)
    tools.run(["ngspice", "-b", "clamp.sp"], folder, "clamp.log")
    time, vectors = waveform.read(folder / "clamp.txt", ["v(zn)", "v(vcm0)", "i(vcl)"])
    falling = time > RAMP_US * 1e-6 * 1.01
    swing = (vectors["v(zn)"] - vectors["v(vcm0)"])[falling]
    order = np.argsort(swing)
    return BlockRun(temp_c, values, groups, found, swing[order], vectors["i(vcl)"][falling][order])


def chain(w, r, c, count, open_end, end_c=0.0, wire_c=0.0):
    """Admittance of count pieces, each r with c/2 at both ends and wire_c at every inner node, as the model's chain()."""
    y = 1j * w * end_c if open_end else 0j
    for index in range(count):
        if index == 0 and not open_end:
            y = 1 / r
        else:
            if index > 0:
                y += 1j * w * wire_c
            y += 1j * w * c / 2
            y = y / (1 + r * y)
        y += 1j * w * c / 2
    return y


def end_capacitance(w, measured_im, r, c, count):
    """Far-end capacitance of an off arm that gives the measured susceptance, by bisection."""
    low, high = -2e-12, 5e-12
    for _ in range(80):
        middle = (low + high) / 2
        if chain(w, r, c, count, True, middle).imag > measured_im:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def softplus2(u):
    return np.logaddexp(0.0, u) ** 2


def clamp_fit(volts, amps):
    """ip F((v - vp)/sp) - in F((-v - vn)/sn) + g v, each side by a grid over onset and slope."""
    sides = {}
    for side, sign in (("p", 1.0), ("n", -1.0)):
        keep = (sign * volts >= 0) & (np.abs(volts) <= FIT_V)
        v, i = sign * volts[keep], sign * amps[keep]
        best = None
        for onset in np.arange(0.0, 0.45, 0.0025):
            for slope in np.arange(0.01, 0.15, 0.001):
                basis = np.column_stack([softplus2((v - onset) / slope), v])
                solution, residual, *_ = np.linalg.lstsq(basis, i, rcond=None)
                error = float(np.sum((basis @ solution - i) ** 2))
                if best is None or error < best[0]:
                    best = (error, onset, slope, solution)
        error, onset, slope, (scale, conductance) = best
        sides[side] = (scale, onset, slope, conductance, math.sqrt(error / v.size) / max(abs(i).max(), 1e-12))
    return sides


def conveyor_fit(w, low, high, cap):
    """alpha, x terminal and x pin from the z currents per volt at y into the three x loads.

    The z output copies the current into the x load and into the follower's own x pin (y_pin), so
    i_z / v_y = alpha (Y + y_pin) / (1 + z_x (Y + y_pin)) for a load Y. Writing u = v_y / i_z =
    a / (Y + y_pin) + b, the ratio of two differences of u gives y_pin in closed form.
    """
    loads = [1 / LOAD_LOW_OHM, 1 / LOAD_HIGH_OHM, 1 / LOAD_LOW_OHM + 1j * w * LOAD_CAP_F]
    if any(current == 0 for current in (low, high, cap)):
        raise ModelError("the conveyor gives no z current into one of its x loads")
    u = [1 / current for current in (low, high, cap)]
    ratio = (u[0] - u[1]) / (u[0] - u[2])
    ya, yb, yc = loads
    denominator = ratio * (yc - ya) - (yb - ya)
    if denominator == 0:
        raise ModelError("the conveyor's three x loads do not separate its x pin")
    pin = ((yb - ya) * yc - ratio * (yc - ya) * yb) / denominator
    a = (u[0] - u[1]) / (1 / (ya + pin) - 1 / (yb + pin))
    b = u[0] - a / (ya + pin)
    return 1 / a, b / a, pin


def block_parameters(run, w=2 * math.pi * FREQUENCY_HZ):
    """Per-temperature parameters of one block run."""
    alpha, rx, pin = conveyor_fit(w, run.y("conv_low"), run.y("conv_high"), run.y("conv_cap"))
    other = run.y("y_zn") - run.y("y_clamp")
    sides = clamp_fit(run.clamp_v, run.clamp_i)
    return {
        "alpha": abs(alpha), "lag": -cmath.phase(alpha) / w, "rx": rx.real, "lx": rx.imag / w,
        "gx": pin.real, "cx": pin.imag / w,
        "gz": run.y("y_z").real, "cz": run.y("y_z").imag / w, "cy": run.y("y_in").imag / w,
        "gzn": other.real, "czn": run.y("y_zn").imag / w,
        "ip": sides["p"][0], "vp": sides["p"][1], "sp": sides["p"][2],
        "in": sides["n"][0], "vn": sides["n"][1], "sn": sides["n"][2],
        "gc": (sides["p"][3] + sides["n"][3]) / 2,
        "clamp_fit_error": max(sides["p"][4], sides["n"][4]),
    }


def kit_factor(temp_c, tc1, tc2, tnom):
    d = temp_c - tnom
    return 1 + tc1 * d + tc2 * d * d


def fit(runs, w=2 * math.pi * FREQUENCY_HZ):
    """Model parameters from the three block runs."""
    from . import kit

    # each arm: res_high_po body and heads on the kit's body coefficients, res_generic_po body on its own
    temps = np.array([run.temp_c for run in runs])
    middle = runs[1]
    resistor_error = 0.0
    parameters = {}
    arm_values = {}
    for key, members in middle.arms.items():
        measured = np.array([1 / run.values[f"y_arm_{key}_dc"] for run in runs])
        columns, names = [], []
        if any(member[1] == HIGH_PO for member in members):
            columns += [kit_factor(temps, kit.HIGH_PO_TC1, kit.HIGH_PO_TC2, kit.HIGH_PO_TNOM), np.ones_like(temps)]
            names += [f"high_{key}", f"head_{key}"]
        if any(member[1] == GENERIC_PO for member in members):
            columns.append(kit_factor(temps, kit.GENERIC_PO_TC1, kit.GENERIC_PO_TC2, kit.GENERIC_PO_TNOM))
            names.append(f"generic_{key}")
        basis = np.column_stack(columns)
        solution, *_ = np.linalg.lstsq(basis, measured, rcond=None)
        resistor_error = max(resistor_error, float(np.max(np.abs(basis @ solution / measured - 1))))
        parameters.update({name: float(value) for name, value in zip(names, solution)})
        resistance = float(measured[1])
        count = sum(1 for member in members if member[1] != body_capacitance.BODY)
        parameters[f"pieces_{key}"] = count
        # substrate capacitance of the arm from its susceptance with the far end grounded
        target = middle.y(f"y_arm_{key}").imag
        low, high = 0.0, 5e-12
        for _ in range(80):
            guess = (low + high) / 2
            if chain(w, resistance / count, guess / count, count, False).imag > target:
                high = guess
            else:
                low = guess
        parameters[f"csub_{key}"] = (low + high) / 2
        arm_values[key] = (resistance, parameters[f"csub_{key}"], count)

    # MIM pair, and the off arms' far ends from the bridge's ports
    cs = sum(middle.y(f"y_cs_{i}").imag for i in range(len(middle.groups["cs"]))) / w
    cp = sum(middle.y(f"y_cp_{i}").imag for i in range(len(middle.groups["cp"]))) / w
    for on, off in (("h", "g"), ("g", "h")):
        for arm, mim, port in (("z", cs, "z"), ("p", cs + cp, "y"), ("x", 0.0, "x")):
            r_on, c_on, n_on = arm_values[arm + on]
            r_off, c_off, n_off = arm_values[arm + off]
            measured = middle.y(f"y_{on}{port}").imag
            known = chain(w, r_on / n_on, c_on / n_on, n_on, False).imag + w * mim
            parameters[f"end_{arm}_{off}"] = end_capacitance(w, measured - known, r_off / n_off, c_off / n_off, n_off)
    parameters.update({"cs": cs, "cp": cp})
    blocks = [block_parameters(run, w) for run in runs]
    for index, run in enumerate(runs, start=1):
        parameters[f"t{index}"] = run.temp_c
        for name, value in blocks[index - 1].items():
            if name != "clamp_fit_error":
                parameters[f"{name}{index}"] = value
    quality = {"resistor_fit_error": resistor_error, "clamp_fit_error": max(b["clamp_fit_error"] for b in blocks)}
    return parameters, quality


PORTS = {"z": "zn", "p": "y", "x": "x"}
TOP_LEVEL = tools.ROOT / "spice" / "ts_analog.spice"
# The model's wiring parameter of each port net
WIRE_PORTS = {"zn": "wire_zn", "y": "wire_y", "x": "wire_x"}
FAR_END = "xbridge_{key}_end"
CORE_WIRE = re.compile(r"^c\S*$", re.I)


@dataclass
class ExtractedArm:
    nodes: list
    units: int

    @property
    def port(self):
        return self.nodes[0]

    @property
    def far(self):
        return self.nodes[-1]


def core_lines(text):
    return netlist.subcircuit(text, "ts_core")


def extracted_arms(lines):
    """Each arm of the extracted core as its chain of nodes from the port to the switch end.

    The far ends keep the bridge's own names (xbridge_zh_end ...), the unit nodes between have none.
    """
    links = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x") or not any(
                word.lower().startswith(("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_generic_po"))
                for word in words):
            continue
        a, b = words[1].lower(), words[2].lower()
        links.setdefault(a, []).append(b)
        links.setdefault(b, []).append(a)
    found = {}
    for key in ARMS:
        port, far = PORTS[key[0]], FAR_END.format(key=key)
        if far not in links:
            raise netlist.NetlistError(f"the extracted core has no net {far}")
        path = [far]
        while path[-1] != port:
            following = [node for node in links[path[-1]] if node not in path]
            if len(following) != 1 or len(path) > 200:
                raise netlist.NetlistError(f"arm {key} of the extracted core is not one chain from {far} to {port}")
            path.append(following[0])
        nodes = path[::-1]
        units = UNITS[key[0]]
        # An arm of mixed material (H bars and G pieces in one chain) is a whole number of neither
        if len(nodes) - 1 < units:
            raise netlist.NetlistError(f"arm {key} has {len(nodes) - 1} pieces, fewer than its {units} units")
        found[key] = ExtractedArm(nodes, units)
    return found


def node_wiring(lines):
    """The extracted core's capacitors as (net, net, farads)."""
    pairs = []
    for line in lines:
        words = line.split()
        if len(words) >= 4 and CORE_WIRE.match(words[0]):
            try:
                value = float(words[3])
            except ValueError:
                raise netlist.NetlistError(f"capacitor {words[0]} of the extracted core has value {words[3]!r}") from None
            pairs.append((words[1].lower(), words[2].lower(), value))
    return pairs


def chain_wiring(lines, ratio):
    """Wiring of the chain nets of the extracted core, as the model's chain terms.

    Each capacitor counts at a chain node as the capacitance to ground that draws the same current,
    C (1 - v_other / v_node), with the voltages of a plain chain: an on arm falls linearly from its
    port to zero at the switch, an off arm sits at its port, and y and x are ratio times zn. Returns
    chain_ARM and chain_off_ARM (at each inner node of the arm's pieces, the arm on and off) and
    chain_end_ARM (far end, arm off).
    """
    arms = extracted_arms(lines)
    where = {node: (key, index / (len(arm.nodes) - 1)) for key, arm in arms.items()
             for index, node in enumerate(arm.nodes) if index}
    port_voltage = {"z": 1.0, "p": ratio, "x": ratio}
    fixed = {"zn": 1.0, "y": ratio, "x": ratio}

    def voltage(node, network):
        if node in where:
            key, position = where[node]
            return port_voltage[key[0]] * ((1 - position) if key[1] == network else 1.0)
        return fixed.get(node, 0.0)

    pairs = node_wiring(lines)
    parameters = {}
    for key, arm in arms.items():
        count = len(arm.nodes) - 1
        for network in ("h", "g"):
            load = {}
            for a, b, value in pairs:
                for node, other in ((a, b), (b, a)):
                    here = voltage(node, network)
                    if node in arm.nodes[1:] and here:
                        load[node] = load.get(node, 0.0) + value * (1 - voltage(other, network) / here)
            inner = [load.get(node, 0.0) for node in arm.nodes[1:-1]]

            # an on arm passes a node's current to its port in proportion to 1 - position, so the
            # mean over its nodes is weighted by the square of that
            weight = [(1 - k / count) ** 2 if network == key[1] else 1.0 for k in range(1, count)]
            mean = sum(w * c for w, c in zip(weight, inner)) / sum(weight) if inner else 0.0
            if network == key[1]:
                parameters[f"chain_{key}"] = mean
            else:
                parameters[f"chain_off_{key}"] = mean
                parameters[f"chain_end_{key}"] = load.get(arm.far, 0.0)
    return parameters


def port_ratio(parameters, temp_c):
    """Real part of y / zn of a plain Wien network of the H arms at its own frequency."""
    rp = arm_resistance(parameters, "ph", temp_c)
    rx = arm_resistance(parameters, "xh", temp_c)
    cs, cp = parameters["cs"], parameters["cp"]
    rs = 2 * rx * rp / (rp - rx)
    w = 1 / math.sqrt(cs * cp * rs * rp)
    return (1j * w * cs / (1 / rp + 1j * w * (cs + cp))).real


def port_wiring(lines):
    """Wiring of the extracted core at zn, y and x, not counting what the chain terms already carry.

    zn to y sits beside Cs. x follows y, so a capacitor between x and either other port carries
    almost no current and is left out. Anything else counts as a capacitor to ground.
    """
    chains = {node for arm in extracted_arms(lines).values() for node in arm.nodes[1:]}
    ports = WIRE_PORTS
    parameters = {name: 0.0 for name in ports.values()}
    parameters["wire_cs"] = 0.0
    for a, b, value in node_wiring(lines):
        if {a, b} == {"zn", "y"}:
            parameters["wire_cs"] += value
        elif a in ports and b in ports:
            continue
        else:
            for node, other in ((a, b), (b, a)):
                if node in ports and other not in chains:
                    parameters[ports[node]] += value
    return parameters


def top_wiring(text):
    """The top level's estimated wire at zn, y and x: ts_analog's capacitors from a port to avss.

    Its wire on vcm and xref is left out of the model, beside the 2 pF and 1.3 pF that the bridge and
    the switches put on those nets.
    """
    ports = WIRE_PORTS
    parameters = {name: 0.0 for name in ports.values()}
    for line in netlist.subcircuit(text, "ts_analog"):
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise netlist.NetlistError(f"ts_analog's capacitor {words[0]} has no value")
        nodes = {words[1].lower(), words[2].lower()}
        port = nodes & set(ports)
        if port and nodes - port == {"avss"}:
            parameters[ports[port.pop()]] += netlist.value(words[3])
    return parameters


def arm_resistance(parameters, key, temp_c):
    from . import kit

    high = kit_factor(temp_c, kit.HIGH_PO_TC1, kit.HIGH_PO_TC2, kit.HIGH_PO_TNOM)
    generic = kit_factor(temp_c, kit.GENERIC_PO_TC1, kit.GENERIC_PO_TC2, kit.GENERIC_PO_TNOM)
    return (parameters.get(f"high_{key}", 0.0) * high + parameters.get(f"head_{key}", 0.0)
            + parameters.get(f"generic_{key}", 0.0) * generic)


def blocks_and_fit(folder, header, net, supply_v):
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(run_blocks, folder / f"blocks_{temp:g}", header, net, supply_v, temp)
                   for temp in BLOCK_TEMPS_C]
        runs = [future.result() for future in futures]
    parameters, quality = fit(runs)
    core = core_lines(Path(net).read_text())
    parameters.update(chain_wiring(core, port_ratio(parameters, BLOCK_TEMPS_C[1])))
    parameters.update(port_wiring(core))
    for name, value in top_wiring(TOP_LEVEL.read_text()).items():
        parameters[name] += value
    return parameters, quality


@dataclass
class Sweep:
    temps_c: np.ndarray
    period_h_s: np.ndarray
    period_g_s: np.ndarray
    rho: np.ndarray
    amplitude_h_v: np.ndarray
    amplitude_g_v: np.ndarray
    linear_h_s: np.ndarray
    linear_g_s: np.ndarray


def sweep(folder, parameters, start=-40.0, stop=125.0, step=1.0):
    """The model from start to stop with .dc temp."""
    folder = Path(folder)
    osdi = compile_model(folder)
    text = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    (folder / "sweep.txt").unlink(missing_ok=True)
    (folder / "model.sp").write_text(MODEL_DECK.format(parameters=text, osdi=osdi, start=start, stop=stop,
                                                       step=step))
    tools.run(["ngspice", "-b", "model.sp"], folder, "model.log")
    names = ["v(period_h)", "v(period_g)", "v(rho)", "v(amplitude_h)", "v(amplitude_g)", "v(linear_h)",
             "v(linear_g)"]
    temps, vectors = waveform.read(folder / "sweep.txt", names)
    data = [np.asarray(vectors[name], float) for name in names]
    for name, values in zip(names, data):
        if not np.all(np.isfinite(values)) or (name != "v(rho)" and np.any(values <= 0)):
            raise ModelError(f"the model gives {name} out of range")
    return Sweep(np.asarray(temps, float), data[0] * 1e-9, data[1] * 1e-9, data[2], data[3], data[4],
                 data[5] * 1e-9, data[6] * 1e-9)

"""RC bench: the res_high_po period read as an RC product against the instances' own R and C."""

import math
import os
import sys
from pathlib import Path

from thermosensor import counting, reference

from . import netlist, oscillator, rho_sweep, tools, waveform
from thermosensor.rc_constant import K0

MIM = "sky130_fd_pr__cap_mim_m3_1"
FREQUENCY_HZ = 1e6

DECK = """* rc: arms and capacitors of the H network at {temp} C
.include {header}
.include {netlist}
.temp {temp}
.options num_threads=1
Vavdd avdd 0 {supply}
Vvcm vcm 0 {mid}
Vxref xref 0 {mid}
Vsel sel 0 0
Izn 0 zn dc 0
Iy 0 y dc 0
Ix 0 x dc 0
Xbridge avdd 0 zn y x vcm xref sel ts_bridge
{caps}
.control
save v(zn) v(y) v(x) {cap_currents}
alter izn dc = 1u
op
let rz = (v(zn) - {mid}) / 1u
set rz_text = "$&rz"
alter izn dc = 0
alter iy dc = 1u
op
let rp = (v(y) - {mid}) / 1u
set rp_text = "$&rp"
alter iy dc = 0
alter ix dc = 1u
op
let rx = (v(x) - {mid}) / 1u
set rx_text = "$&rx"
alter vsel dc = {supply}
op
let rx_g = (v(x) - {mid}) / 1u
set rx_g_text = "$&rx_g"
alter ix dc = 0
alter iy dc = 1u
op
let rp_g = (v(y) - {mid}) / 1u
set rp_g_text = "$&rp_g"
alter vsel dc = 0
alter iy dc = 0
ac lin 1 {frequency} {frequency}
{cap_prints}
echo "rz = $rz_text"
echo "rp = $rp_text"
echo "rx = $rx_text"
echo "rx_g = $rx_g_text"
echo "rp_g = $rp_g_text"
.endc
.end
"""


def network_period(rx, rp):
    """2 pi sqrt(Rs Rp) without C, Rs being the source resistance at zn where the loop gain is one."""
    if not 0 < rx < rp:
        raise ValueError(f"Rx {rx} and Rp {rp} give no oscillation")
    return 2 * math.pi * math.sqrt(2 * rx * rp / (rp - rx) * rp)


def capacitors(text):
    """Cs (zn to y) and Cp (y to vcm) instances of ts_bridge, each re-instantiated alone."""
    found = netlist.instances(netlist.subcircuit(text, "ts_bridge"), MIM)
    groups = {"cs": [], "cp": []}
    for name, nodes, parameters in found:
        pair = {node.lower() for node in nodes}
        key = "cs" if pair == {"zn", "y"} else "cp" if pair == {"y", "vcm"} else None
        if key is None:
            raise netlist.NetlistError(f"{MIM} {name} joins {nodes}, neither zn-y nor y-vcm")
        groups[key].append(" ".join(f"{k}={v}" for k, v in parameters.items()))
    if not groups["cs"] or not groups["cp"]:
        raise netlist.NetlistError("ts_bridge has no Cs or no Cp of cap_mim_m3_1")
    return groups


def passives(folder, header, net, temp, supply):
    """Rz, Rp and Rx of H, Rx and Rp of G, and Cs and Cp, of the instances in net at temp."""
    groups = capacitors(Path(net).read_text())
    lines, currents, prints = [], [], []
    for key, members in groups.items():
        for index, parameters in enumerate(members):
            node = f"{key}_{index}"
            lines.append(f"V{node} {node} 0 dc 0 ac 1\nXC{node} {node} 0 {MIM} {parameters}")
            currents.append(f"i(v{node})")
            prints.append(f"let c_{node} = abs(imag(i(v{node}))) / (2 * pi * {FREQUENCY_HZ})\n"
                          f"echo \"c_{node} = $&c_{node}\"")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(DECK.format(
        temp=temp, header=header, netlist=net, supply=supply, mid=supply / 2,
        caps="\n".join(lines), cap_currents=" ".join(currents), frequency=FREQUENCY_HZ, cap_prints="\n".join(prints)))
    text = tools.run(["ngspice", "-b", "run.sp"], folder, "run.log")

    arms = ["rz", "rp", "rx", "rx_g", "rp_g"]
    found = tools.figures(text, arms + [f"c_{key}_{i}" for key, members in groups.items() for i in range(len(members))])
    values = {name: found[name] for name in arms}
    for key, members in groups.items():
        values[key] = sum(found[f"c_{key}_{i}"] for i in range(len(members)))
    return values


def main():
    env = oscillator.environment()
    temp = float(env["SIGNOFF_TEMP"])
    supply = float(env["SIGNOFF_VDD"])
    values = passives(tools.work_dir() / "rc_passives", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], temp, supply)
    cs, cp = values["cs"], values["cp"]
    rc_kit = math.sqrt(values["rz"] * values["rp"] * cs * cp)

    run = oscillator.run("rc_period", temp, supply, high_only=True)
    period = run.high.count / (1 << reference.COUNT_FRACTION) * counting.HALF_PERIOD_S / counting.MEASURE_PERIODS
    exact_period = (run.high.last_time - run.high.first_time) / counting.MEASURE_PERIODS
    rc_read = period / (2 * math.pi * K0)

    print(f"error_pct = {100 * (rc_read / rc_kit - 1):.4f}")
    print(f"rc_read_ns = {rc_read * 1e9:.4f}")
    print(f"rc_kit_ns = {rc_kit * 1e9:.4f}")
    print(f"rz_kohm = {values['rz'] / 1e3:.4f}")
    print(f"rp_kohm = {values['rp'] / 1e3:.4f}")
    print(f"cs_pf = {cs * 1e12:.5f}")
    print(f"cp_pf = {cp * 1e12:.5f}")
    print(f"period_ns = {exact_period * 1e9:.4f}")
    print(f"k0 = {exact_period / (2 * math.pi * rc_kit):.6f}")

    # Both networks held at the corner, against the ratio that their resistors alone would give
    held = {network: rho_sweep.run(tools.work_dir() / f"rc_held_{network}", env["SIGNOFF_HEADER"],
                                   env["SIGNOFF_NETLIST"], temp, supply, network)
            for network in rho_sweep.NETWORKS}
    rho = held["h"].period_s / held["g"].period_s
    rho_resistors = (network_period(values["rx"], values["rp"]) / network_period(values["rx_g"], values["rp_g"]))
    print(f"rho_held = {rho:.6f}")
    print(f"rho_resistors = {rho_resistors:.6f}")
    print(f"likeness_pct = {100 * (rho / rho_resistors - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (tools.RunError, counting.CountError, waveform.WaveformError, netlist.NetlistError, rho_sweep.SweepError,
            ValueError, OSError) as error:
        print(f"rc bench: {error}", file=sys.stderr)
        sys.exit(1)

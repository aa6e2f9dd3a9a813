"""Period accounting: the settled H and G periods as the oscillator is made ideal step by step.

Run from the repository root as `python3 -m analysis.period HEADER SPICEINIT`, where HEADER is the model
header of a run that signoff wrote (the lines of a dcop deck up to its `.include cells.spice`) and
SPICEINIT the .spiceinit of that run. The header's .temp and vdd set the temperature and supply unless
--temp and --supply are given. Every rung keeps the ones above it, so the steps add up to the whole
gap. `python3 -m analysis.period --table --out NAME` prints the steps of a run again (of the rungs in
--rungs where it is given), and `python3 -m analysis.period_budget` holds them against the Period budget.

The ideal units, vcm and xref take their values from an operating point of the real circuit at the
header's corner and temperature, so the ladder runs at every corner. Rungs with the linear clamp run
twice, the second time with the amplitude loop tuned to the frequency of the first. The pin and clamp
capacitances of the stand-ins stay at their tt, 27 C values, and the exact rung means something only
at tt.
The rung extracted puts the drawn core's extracted netlist (--extracted) in place of the schematic
core and goes first, so that the wiring shows as its step to real. clamp_alone replaces the clamp of
the real circuit alone, and --clamp runs a candidate clamp file in place of spice/ts_clamp.spice.
"""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import bench_rc, body_capacitance, oscillator, rho_sweep, tools

from .common import block_source, use_spiceinit

HERE = Path(__file__).resolve().parent / "period"
SPICE = tools.ROOT / "spice"
WORK = tools.ROOT / "build" / "analysis" / "period"
EXTRACTED = tools.ROOT / "build" / "core" / "ts_core.spice"
BLOCKS = ["ts_bias", "ts_vcm", "ts_comp", "ts_ccii", "ts_bridge", "ts_clamp", "ts_servo"]
G_PIECE = "sky130_fd_pr__res_generic_po"

# Clamp's small-signal capacitance at zn at tt, 27 C
CLAMP_CAP_F = 13.6e-15

# Nominal Wien period with Cs = Cp = C, Rx = 20 kOhm, Rp = 80 kOhm, alpha = 1 and rx = 0
RX, RP, C = 20e3, 80e3, 2.4e-12
RS = 2 * RX * RP / (RP - RX)
NOMINAL_S = 2 * math.pi * C * math.sqrt(RS * RP)

IDEAL_R = "bridge_bare_r_{network}.spice"
LINEAR = {"ts_bridge": IDEAL_R, "ts_clamp": "clamp_agc_quadrature.spice"}
RETURNS = LINEAR | {"ts_vcm": "vcm_ideal.spice"}
CONVEYOR = RETURNS | {"ts_ccii": "ccii_ideal.spice"}
NO_CAPS = CONVEYOR | {"analog": "analog_nocap.spice"}

RUNGS = [
    ("real", "the circuit as it stands", {}),
    ("detached", "off network removed", {"ts_bridge": "bridge_detached_{network}.spice"}),
    ("ideal_r", "resistors ideal at the units' own value, their body capacitance kept",
     {"ts_bridge": "bridge_ideal_r_{network}.spice"}),
    ("no_body_cap", "resistors' body capacitance removed", {"ts_bridge": IDEAL_R}),
    ("linear_clamp", "clamp replaced by a linear conductance held by an amplitude loop", LINEAR),
    ("ideal_returns", "vcm and xref from ideal sources", RETURNS),
    ("ideal_conveyor", "ideal conveyor with the real pin capacitances", CONVEYOR),
    ("no_node_caps", "no capacitance at zn, y and x", NO_CAPS),
    ("exact", "ideal 20 kOhm units and 2.4 pF, switches shorted",
     NO_CAPS | {"ts_bridge": "bridge_exact_{network}.spice"}),
]
EXTRA_RUNGS = [
    ("extracted", "the drawn core's extraction in place of the schematic core", {}),
    ("clamp_alone", "clamp of the real circuit replaced by the linear conductance",
     {"ts_clamp": "clamp_agc_quadrature.spice"}),
]

PROBE = """* period accounting: operating point and unit values at {temp} C, {supply} V
.include {header}
.include {netlist}
.include {core}
.include {analog}
.include {drivers}
.temp {temp}
.param supply={supply}
.options num_threads=1

Vavdd avdd 0 {{supply}}
Vavss avss 0 0
Iref avdd ibias 10u
{trim}
Ven en 0 {{supply}}
Vsel sel 0 0
Xanalog avdd avss en sel ibias trim0 trim1 trim2 trim3 trim4 comp ts_analog
Xload comp avdd avss bench_input

* units alone, at vcm
Vunit_h unit_h 0 {mid}
XUH unit_h 0 0 sky130_fd_pr__res_high_po w=1.41 l=85.63
Vunit_g unit_g 0 {mid}
XUGA unit_g ug1 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XUGB ug1 ug2 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XUGC ug2 ug3 sky130_fd_pr__res_generic_po w=0.575 l=53.84
XUGD ug3 0 sky130_fd_pr__res_generic_po w=0.575 l=53.84

.control
op
let vcm = v(xanalog.vcm)
let xref = v(xanalog.xref)
let unit_h = {mid} / abs(i(vunit_h))
let unit_g = {mid} / abs(i(vunit_g))
echo "vcm = $&vcm"
echo "xref = $&xref"
echo "unit_h = $&unit_h"
echo "unit_g = $&unit_g"
.endc
.end
"""


class ExtractionError(ValueError):
    pass


def header_setting(header, pattern, given):
    """A value from the header's .temp or .param vdd line unless given on the command line."""
    if given is not None:
        return given
    found = re.findall(pattern, Path(header).read_text(), re.M | re.I)
    if len(found) != 1:
        raise tools.RunError(f"{header} does not set {pattern!r} once: give it on the command line")
    return float(found[0])


def piece_sizes(path):
    """The w and l of every res_generic_po piece in a netlist, leaving out dummies shorted on one net."""
    sizes = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if G_PIECE not in words or line.lstrip().startswith("*") or words[1] == words[2]:
            continue
        values = dict(re.findall(r"\b([wl])\s*=\s*([0-9.eE+-]+)", line))
        sizes.add((round(float(values["w"]), 3), round(float(values["l"]), 3)))
    return sizes


def check_extraction(path):
    """Refuse an extracted core whose G pieces are not those of the schematic bridge."""
    path = Path(path)
    if not path.is_file():
        raise tools.RunError(f"{path} is missing: make writes it from the drawn core")
    drawn, schematic = piece_sizes(path), piece_sizes(SPICE / "ts_bridge.spice")
    if drawn != schematic:
        raise ExtractionError(f"the G pieces of {path} ({sorted(drawn)}) are not the schematic's ({sorted(schematic)})")
    if "cap_p2ps" not in path.read_text():
        raise ExtractionError(f"{path} carries no body capacitance on its G pieces")


def netlist(folder, network, replaced, params, clamp=SPICE / "ts_clamp.spice"):
    parts = [".param " + " ".join(f"{name}={value:.7g}" for name, value in params.items())]
    for block in BLOCKS:
        if block in replaced:
            source = HERE / replaced[block].format(network=network)
        else:
            source = clamp if block == "ts_clamp" else block_source(block)
        text = source.read_text()
        if block == "ts_bridge" and block in replaced and G_PIECE in text:
            # Kit G pieces in a stand-in get their body capacitance as the simulated bridge does
            text = "".join(body_capacitance.add(text.splitlines(keepends=True), "avss")[0])
        parts.append(text)
    path = folder / f"cells_{network}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    return path


def probe(folder, header, temp, supply, clamp):
    """Operating point, unit values and the bench_rc arm and capacitor values of the real circuit."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = netlist(folder, "real", {}, {"ideal_vcm": 0, "ideal_xref": 0}, clamp)
    (folder / "op.sp").write_text(PROBE.format(
        temp=temp, supply=supply, mid=supply / 2, header=header, netlist=cells, core=SPICE / "ts_core.spice",
        analog=SPICE / "ts_analog.spice", drivers=oscillator.DRIVERS, trim=oscillator.trim_lines(16)))
    values = tools.figures(tools.run(["ngspice", "-b", "op.sp"], folder, "op.log"), ["vcm", "xref", "unit_h", "unit_g"])

    values |= bench_rc.passives(folder / "rc", header, cells, temp, supply)
    values["rc_s"] = math.sqrt(values["rz"] * values["rp"] * values["cs"] * values["cp"])
    values["ideal_period_s"] = bench_rc.network_period(values["rx"], values["rp"]) * math.sqrt(values["cs"] * values["cp"])
    return values


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("header", nargs="?")
    parser.add_argument("spiceinit", nargs="?")
    parser.add_argument("--table", action="store_true", help="print the steps of the last run in --out again")
    parser.add_argument("--temp", type=float, help="temperature (C), else the header's")
    parser.add_argument("--supply", type=float, help="supply (V), else the header's vdd")
    parser.add_argument("--rungs", help="rung names with commas between them (default: the whole ladder)")
    parser.add_argument("--clamp", type=Path, default=SPICE / "ts_clamp.spice", help="clamp file to run as the real one")
    parser.add_argument("--clamp-cap", type=float, default=CLAMP_CAP_F, help="clamp capacitance at zn (F)")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="extracted core for the rung extracted")
    parser.add_argument("--settle-us", type=float, default=20.0, help="wait before the measured window (us)")
    parser.add_argument("--out", default="", help="folder under build/analysis/period")
    options = parser.parse_args(argv)
    work = WORK / options.out
    if options.table:
        results = json.loads((work / "results.json").read_text())
        if options.rungs:
            results["order"] = [name for name in results["order"] if name in options.rungs.split(",")]
        print(table(results))
        return
    if not options.header or not options.spiceinit:
        raise tools.RunError("usage: python3 -m analysis.period HEADER SPICEINIT [options]")
    known = {name: (about, replaced) for name, about, replaced in RUNGS + EXTRA_RUNGS}
    names = options.rungs.split(",") if options.rungs else [name for name, _, _ in RUNGS]
    for name in names:
        if name not in known:
            raise tools.RunError(f"no rung named {name}")
    if "extracted" in names:
        check_extraction(options.extracted)
        names = ["extracted"] + [name for name in names if name != "extracted"]
    header = Path(options.header).resolve()
    temp = header_setting(header, r"^\.temp\s+([-+0-9.eE]+)", options.temp)
    supply = header_setting(header, r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", options.supply)
    use_spiceinit(options.spiceinit)
    clamp = options.clamp.resolve()

    corner = probe(work / "probe", header, temp, supply, clamp)
    print(f"probe            vcm {corner['vcm']:.5f} V  xref {corner['xref']:.5f} V  "
          f"units H {corner['unit_h']:.1f} G {corner['unit_g']:.1f} Ohm  "
          f"Cs {corner['cs'] * 1e12:.4f} Cp {corner['cp'] * 1e12:.4f} pF", flush=True)
    results = {"order": names, "temp": temp, "supply": supply, "header": str(header), "settle_us": options.settle_us,
               "probe": corner}
    amplitude, omega = {}, {}
    critical_us = 1e6 * (1 / (2 * corner["rx"] * corner["rp"] / (corner["rp"] - corner["rx"])) - 1 / corner["rz"])
    for name in names:
        about, replaced = known[name]
        core = options.extracted.resolve() if name == "extracted" else SPICE / "ts_core.spice"
        levels = {"core": core,
                  "analog": HERE / replaced["analog"] if "analog" in replaced else SPICE / "ts_analog.spice"}
        # The amplitude loop starts from the conductance that an ideal conveyor would need
        extra = f".ic v(xanalog.xcore.xclamp.gain_node)={critical_us:.4f}" if "ts_clamp" in replaced else ""
        if "ts_ccii" in replaced:
            # The ideal conveyor sits at an exact equilibrium, so a short pulse into zn starts it
            extra += "\nIkick avss xanalog.zn pulse(0 1u 200n 10n 10n 100n)"

        def attempt(guess):
            with ThreadPoolExecutor(max_workers=2) as pool:
                futures = {}
                for network in rho_sweep.NETWORKS:
                    params = {"ideal_vcm": corner["vcm"], "ideal_xref": corner["xref"],
                              "ideal_unit_h": corner["unit_h"], "ideal_unit_g": corner["unit_g"],
                              "ideal_pin_caps": 0 if "analog" in replaced else 1,
                              "agc_amplitude": amplitude.get(network, 0.3),
                              "agc_omega": guess.get(network, 2 * math.pi / corner["ideal_period_s"]),
                              "agc_clamp_cap": 0 if "analog" in replaced else options.clamp_cap}
                    cells = netlist(work / name, network, replaced, params, clamp)
                    futures[network] = pool.submit(rho_sweep.run, work / name / network, header, cells, temp, supply,
                                                   network, levels=levels, extra=extra, settle_us=options.settle_us,
                                                   window_us=16.0)
                return {network: future.result() for network, future in futures.items()}

        found = attempt(omega)
        retry = {}
        if "ts_clamp" in replaced:
            # The loop senses the envelope without ripple only at the frequency that it is given, so the
            # rung runs again at the frequency of its own first run
            first = found
            found = attempt({network: 2 * math.pi / first[network].period_s for network in first})
            retry = {network: (found[network].period_s - first[network].period_s) * 1e9 for network in found}
        if "ts_clamp" not in replaced:
            amplitude = {network: found[network].amplitude_v for network in found}
        omega = {network: 2 * math.pi / found[network].period_s for network in found}
        results[name] = {network: vars(found[network]) | {"period_ns": found[network].period_s * 1e9}
                         | ({"retry_change_ns": retry[network]} if retry else {}) for network in found}
        results[name]["about"] = about
        print(f"{name:16s} H {found['h'].period_s * 1e9:9.3f} ns  G {found['g'].period_s * 1e9:9.3f} ns  "
              f"amp {found['h'].amplitude_v:.3f} {found['g'].amplitude_v:.3f} V  "
              f"h3 {found['h'].h3_db:6.1f} {found['g'].h3_db:6.1f} dB"
              + (f"  second run {retry['h']:+.3f} {retry['g']:+.3f} ns" if retry else ""), flush=True)
    print(f"{'nominal':16s} {NOMINAL_S * 1e9:9.3f} ns")
    work.mkdir(parents=True, exist_ok=True)
    (work / "results.json").write_text(json.dumps(results, indent=1, default=float))
    print(table(results))


def table(results):
    """The steps between rungs as a reStructuredText list table, shares in ns and in % of the top rung's period."""
    rows = []
    names = results.get("order", [name for name, _, _ in RUNGS])
    about = {name: text for name, text, _ in RUNGS + EXTRA_RUNGS}
    about["real"] = "schematic core in place of the drawn core's extraction, the wiring"
    for before, after in zip(names, names[1:]):
        rows.append((about.get(after, results[after]["about"]), {network: results[before][network]["period_ns"]
                                                - results[after][network]["period_ns"]
                                                for network in rho_sweep.NETWORKS}, after))
    if names[-1] == "exact" or "probe" not in results:
        text, formula = "left against 2 pi C sqrt(Rs Rp)", {network: NOMINAL_S for network in rho_sweep.NETWORKS}
    else:
        probe = results["probe"]
        text = "left against 2 pi sqrt(Rs Rp Cs Cp) of the instances"
        formula = {network: bench_rc.network_period(probe["rx" + suffix], probe["rp" + suffix])
                   * math.sqrt(probe["cs"] * probe["cp"]) for network, suffix in (("h", ""), ("g", "_g"))}
    rows.append((text, {network: results[names[-1]][network]["period_ns"] - formula[network] * 1e9
                        for network in rho_sweep.NETWORKS}, "formula"))
    top = {network: results[names[0]][network]["period_ns"] for network in rho_sweep.NETWORKS}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Step (rung)", "     - H (ns)", "     - H (%)",
             "     - G (ns)", "     - G (%)"]
    for about, share, name in rows:
        lines += [f"   * - {about} ({name})", f"     - {share['h']:.1f}", f"     - {100 * share['h'] / top['h']:.1f}",
                  f"     - {share['g']:.1f}", f"     - {100 * share['g'] / top['g']:.1f}"]
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (tools.RunError, rho_sweep.SweepError, ExtractionError, body_capacitance.BodyError, OSError) as error:
        print(f"period accounting: {error}", file=sys.stderr)
        sys.exit(1)

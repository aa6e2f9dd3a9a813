import subprocess

import numpy as np
import pytest

from benches import netlist, stability, tools

VCM = (tools.ROOT / "spice" / "ts_vcm.spice").read_text()

# A loop of known gain: a buffered pole, then a transconductance into the driver's own RC, which meets
# the load's RC across the break, so that neither side is ideal
GM, R_SOURCE, C_SOURCE, R_LOAD, C_LOAD, R_POLE, C_POLE = 2e-3, 50e3, 2e-12, 20e3, 5e-12, 1e3, 1e-9

KNOWN_LOOP = f"""known loop
Rl load 0 {R_LOAD}
Cl load 0 {C_LOAD}
Ebuf buffered 0 load 0 1
Rpole buffered pole {R_POLE}
Cpole pole 0 {C_POLE}
Gdrive 0 driver pole 0 {-GM}
Rs driver 0 {R_SOURCE}
Cs driver 0 {C_SOURCE}
Vbrk_known load driver dc 0 ac 0
Ibrk_known 0 driver dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
alter vbrk_known acmag=1
ac dec 40 1k 10g
wrdata known_v.txt v(load) i(vbrk_known)
alter vbrk_known acmag=0
alter ibrk_known acmag=1
ac dec 40 1k 10g
wrdata known_i.txt v(load) i(vbrk_known)
.endc
.end
"""


def known_gain(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    source = R_SOURCE / (1 + s * R_SOURCE * C_SOURCE)
    load = R_LOAD / (1 + s * R_LOAD * C_LOAD)
    return GM * source * load / (source + load) / (1 + s * R_POLE * C_POLE)


def two_pole(frequency, dc, first, second):
    s = 2j * np.pi * np.asarray(frequency)
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def injections(loop, source_over_load):
    """Load voltage and series-source current of the two injections for a loop of gain loop."""
    # driver Thevenin source -A v_load with impedance r Z_load, so loop = A / (1 + r)
    gain = loop * (1 + source_over_load)
    load = 1 / (1 + gain + source_over_load)
    forward = source_over_load / (1 + gain + source_over_load)
    return load, -forward


def test_double_injection_returns_the_loop_whatever_the_impedances():
    frequency = np.logspace(3, 9, 200)
    loop = two_pole(frequency, 1000, 1e4, 3e7)
    for ratio in (1e-3, 0.5, 40.0):
        load, source = injections(loop, ratio)
        assert np.allclose(stability.loop_gain(load, source), loop, rtol=1e-9)


def test_a_turned_current_gives_another_loop():
    frequency = np.logspace(3, 9, 200)
    loop = two_pole(frequency, 1000, 1e4, 3e7)
    load, source = injections(loop, 0.5)
    assert not np.allclose(stability.loop_gain(load, -source), loop, rtol=1e-2)
    assert not np.allclose(stability.loop_gain(-load, source), loop, rtol=1e-2)


def test_margin_of_a_two_pole_loop():
    # dc 1000, poles at 10 kHz and 30 MHz: crossover near 9.5 MHz, margin 90 - atan(9.5/30) = 72.4 degrees
    frequency = np.logspace(3, 10, 701)
    loop = two_pole(frequency, 1000, 1e4, 3e7)
    (crossover, margin), = stability.margins(frequency, loop)
    exact = np.sqrt(-(1e4 ** 2 + 3e7 ** 2) / 2 + np.sqrt(((1e4 ** 2 + 3e7 ** 2) / 2) ** 2 + (1000 ** 2 - 1) * 1e8 * 9e14))
    assert crossover == pytest.approx(exact, rel=1e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(exact / 1e4) + np.arctan(exact / 3e7)), abs=0.05)
    # the same loop with the sign of feedback turned has no margin at all
    (_, flipped), = stability.margins(frequency, -loop)
    assert flipped == pytest.approx(180 - margin, abs=0.05)


def test_every_crossing_is_reported():
    frequency = np.logspace(3, 10, 701)
    # a resonance that lifts the gain above 1 again after the first crossover
    s = 2j * np.pi * frequency
    peak = 1 + 2 * (s / 6e8) / (1 + s / 6e8 * 0.01 + (s / 6e8) ** 2)
    crossings = stability.margins(frequency, two_pole(frequency, 1000, 1e4, 3e7) * peak)
    assert len(crossings) == 3


def test_a_loop_below_one_everywhere_is_refused():
    frequency = np.logspace(3, 10, 50)
    with pytest.raises(tools.RunError, match="never crosses"):
        stability.margins(frequency, two_pole(frequency, 0.5, 1e4, 3e7))


def test_ac_data_must_be_whole(tmp_path):
    good = "frequency v(a) v(a) i(b) i(b)\n1e3 1 0 2 0\n1e4 1 1 2 2\n"
    (tmp_path / "good.txt").write_text(good)
    frequency, (a, b) = stability.read_ac(tmp_path / "good.txt")
    assert list(frequency) == [1e3, 1e4] and a[1] == 1 + 1j and b[0] == 2
    for name, text in {"short": good.replace(" 2 2\n", "\n"), "text": good.replace("1e4 1", "1e4 x"),
                       "falling": good.replace("1e4", "1e2"), "header": good.replace("frequency", "time"),
                       "empty": ""}.items():
        (tmp_path / f"{name}.txt").write_text(text)
        with pytest.raises(tools.RunError):
            stability.read_ac(tmp_path / f"{name}.txt")
    with pytest.raises(tools.RunError):
        stability.read_ac(tmp_path / "missing.txt")


def test_the_fixture_measures_a_known_loop_in_ngspice(tmp_path):
    (tmp_path / "known.sp").write_text(KNOWN_LOOP)
    subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, check=True, capture_output=True)
    (crossover, margin), count = stability.measure(tmp_path, "known")
    frequency = np.logspace(3, 10, 70001)
    expected = stability.margins(frequency, known_gain(frequency))
    assert count == 1 and len(expected) == 1
    assert crossover == pytest.approx(expected[0][0], rel=2e-3)
    assert margin == pytest.approx(expected[0][1], abs=0.2)


def test_the_buffer_is_cut_at_each_tie():
    opened = stability.opened_vcm(VCM)
    lines = opened.splitlines()
    core = next(line for line in lines if line.split()[-1] == "ts_vcm_core").split()
    ports = netlist.ports(VCM, "ts_vcm_core")
    nodes = dict(zip(ports, core[1:-1]))
    assert (nodes["vcm"], nodes["fb"]) == ("vcm", "vcm_outer_load")
    assert (nodes["d"], nodes["d1"]) == ("d1", "vcm_inner_load")
    assert (nodes["rd"], nodes["ra"]) == ("ra", "replica_load")
    assert "Vbrk_vcm_outer vcm_outer_load vcm dc 0 ac 0" in lines
    assert "Ibrk_replica 0 ra dc 0 ac 0" in lines
    assert lines[0].split()[:2] == [".subckt", "ts_vcm"]


def test_a_buffer_without_its_ties_is_refused():
    untied = VCM.replace("vcm d1 d1 ra ra ts_vcm_core", "vcm d1 d1 ra rb ts_vcm_core")
    with pytest.raises(netlist.NetlistError, match="does not tie"):
        stability.opened_vcm(untied)


CORE = """.subckt ts_core avdd avss en sel zn y x vcm xref bias_ccii bias_clamp
X0 x y xccii_a x sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 m=2
X1 xccii_a xccii_pcas xccii_pa avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=2
X2 vcm xclamp_gp zn avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=3
X65 zn y xccii_sn xccii_sn sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 m=8
X71 zn xccii_pcas xccii_sz avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=4
X84 xccii_pz xccii_pcas zn avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2
C5 xccii_a avss 3f
.ends
"""


def test_the_core_is_opened_at_the_follower_drain_and_at_z():
    lines = stability.opened_core(CORE).splitlines()
    assert "X0 x y xccii_a x sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 m=2" in lines
    assert any(line.startswith("X1 ccii_load ") for line in lines) and "C5 ccii_load avss 3f" in lines
    assert any(line.startswith("X65 z_open y ") for line in lines)
    assert any(line.startswith("X84 xccii_pz xccii_pcas z_open ") for line in lines)
    assert any(line.startswith("X2 vcm xclamp_gp zn ") for line in lines)
    assert "Vbrk_ccii ccii_load xccii_a dc 0 ac 0" in lines and "Lopen z_open zn 1g" in lines


def test_a_z_output_of_another_size_is_refused():
    with pytest.raises(netlist.NetlistError, match="16.0 um, not 20.0 um"):
        stability.opened_core(CORE.replace("X84 xccii_pz xccii_pcas zn", "X84 xccii_pz xccii_pcas zq"))


def test_a_hierarchical_core_is_refused():
    hierarchical = ".subckt ts_core avdd avss en sel zn y x vcm xref bias_ccii bias_clamp\nXc y x zn ts_ccii\n.ends\n"
    with pytest.raises(netlist.NetlistError, match="not flat"):
        stability.opened_core(hierarchical)

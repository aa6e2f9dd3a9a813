import math
import numpy as np
import pytest

from thermosensor import curvature_constant, reference

from benches import bench_rc, bench_trim, netlist, oscillator, settle, tools, top_post


def test_worst_keeps_sign_in_both_orders():
    assert top_post.worst([0.5, -1.5]) == -1.5
    assert top_post.worst([-1.5, 0.5]) == -1.5
    assert top_post.worst([1.2, -0.3]) == 1.2
    assert top_post.worst([-0.3, 1.2]) == 1.2
    with pytest.raises(ValueError):
        top_post.worst([])


def growing_sine(final_amplitude, tau, period=1e-6, stop=40e-6, step=2e-9):
    time = np.arange(0, stop, step)
    envelope = final_amplitude * (1 - np.exp(-np.clip(time - settle.ENABLE_S, 0, None) / tau))
    zn = envelope * np.sin(2 * np.pi * time / period)
    comp = np.where(zn > 0, 1.8, 0.0)
    return time, zn, comp


def test_settle_time_known_answer():
    # 10 % of the final amplitude is reached at tau ln 10 after the step
    time, zn, comp = growing_sine(0.3, 2e-6)
    settled, peak_to_peak = settle.settle_time(time, zn, comp, 1.8)
    assert abs(peak_to_peak - 0.6) < 0.01
    assert 2e-6 * np.log(10) - 1.5e-6 < settled < 2e-6 * np.log(10) + 1e-6
    slower, _ = settle.settle_time(*growing_sine(0.3, 4e-6), 1.8)
    assert slower > 1.7 * settled


def test_settle_time_without_oscillation():
    time = np.arange(0, 40e-6, 2e-9)
    settled, _ = settle.settle_time(time, np.zeros_like(time), np.zeros_like(time), 1.8)
    assert settled is None


def test_exact_reading_known_answer():
    k = curvature_constant.K_CODE / (1 << reference.K_FRACTION)
    slope = -3.85e-4
    r2 = -k * slope / (1 + 98 * k)

    def rho(t):
        return 1 + slope * (t - 27) + r2 * (t - 27) ** 2

    assert abs(bench_trim.exact_reading(rho(27), rho(125), rho(-40), k) + 40) < 1e-6
    # swapping the trim points turns the slope's sign and the reading far off
    assert abs(bench_trim.exact_reading(rho(125), rho(27), rho(-40), k) + 40) > 50


def test_results_file(tmp_path):
    path = tmp_path / "logic_results.txt"
    path.write_text("enable_time_ns 67.5000\ncount_h 51388\ntemp -640\n")
    assert oscillator.read_results(path) == {"enable_time_ns": 67.5, "count_h": 51388, "temp": -640}
    path.write_text("count_h 51388\ncount_g\n")
    with pytest.raises(tools.RunError, match="unparsed"):
        oscillator.read_results(path)
    with pytest.raises(tools.RunError, match="missing"):
        oscillator.read_results(tmp_path / "none.txt")


BRIDGE = """* bridge
.subckt ts_bridge avdd avss zn y x vcm xref sel
XCS zn y sky130_fd_pr__cap_mim_m3_1 w=34.49
+ l=34.49
XCP y vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR1 zn z1 avss sky130_fd_pr__res_high_po w=1.41 l=85.63
.ends ts_bridge
"""


def test_bridge_capacitors():
    groups = bench_rc.capacitors(BRIDGE)
    assert groups == {"cs": ["w=34.49 l=34.49"], "cp": ["w=30 l=30"]}
    with pytest.raises(netlist.NetlistError, match="neither"):
        bench_rc.capacitors(BRIDGE.replace("XCP y vcm", "XCP y avss"))
    with pytest.raises(netlist.NetlistError, match="no Cs"):
        bench_rc.capacitors(BRIDGE.replace("XCS zn y sky130_fd_pr__cap_mim_m3_1", "XCS zn y sky130_fd_pr__cap_mim_m3_2"))
    with pytest.raises(netlist.NetlistError, match="no complete"):
        bench_rc.capacitors(BRIDGE.replace(".ends ts_bridge", ""))


def test_trim_lines():
    lines = oscillator.trim_lines(16)
    assert "Vtrim4 trim4_source 0 {supply*1}" in lines and "Vtrim0 trim0_source 0 {supply*0}" in lines
    assert "Rtrim4 trim4_source trim4 1k" in lines
    with pytest.raises(ValueError):
        oscillator.trim_lines(32)


def test_bench_logic_waits_as_the_count_model_does():
    import re
    text = (tools.ROOT / "tb" / "ts_logic_clocked.sv").read_text()
    found = re.findall(r"parameter int\s+WAIT_CYCLES = (\d+)", text)
    assert [int(value) for value in found] == [oscillator.WAIT_CYCLES]


def test_network_period_known_answer():
    # Rs = 2 Rx Rp / (Rp - Rx) = 53.33 kOhm for the 20/80 kOhm arms
    assert bench_rc.network_period(20e3, 80e3) == pytest.approx(2 * math.pi * math.sqrt(160e3 / 3 * 80e3))
    assert bench_rc.network_period(40e3, 160e3) == pytest.approx(2 * bench_rc.network_period(20e3, 80e3))
    # Rx weighs about twice as much as Rp
    rx_step = bench_rc.network_period(20.2e3, 80e3) / bench_rc.network_period(20e3, 80e3) - 1
    rp_step = bench_rc.network_period(20e3, 80.8e3) / bench_rc.network_period(20e3, 80e3) - 1
    assert rx_step == pytest.approx(2 * rp_step, rel=0.05)


def test_network_period_refuses_no_oscillation():
    for rx, rp in ((80e3, 20e3), (20e3, 20e3), (0.0, 80e3)):
        with pytest.raises(ValueError):
            bench_rc.network_period(rx, rp)

import math
import re

import pytest

from analysis import period, period_budget
from benches import body_capacitance

STAND_INS = sorted(period.HERE.glob("*.spice"))
PARAMS = {"ideal_vcm": 0.9, "ideal_xref": 0.4, "ideal_unit_h": 2e4, "ideal_unit_g": 2e4}


def body_area(text):
    """Sum of w x l x m over the p2ps capacitors in a netlist (um2), at the tt width where w is an expression."""
    area = 0.0
    for line in text.splitlines():
        if body_capacitance.BODY not in line:
            continue
        values = dict(re.findall(r"\b([wlm])\s*=\s*\{?([^\s}]+)\}?", line))
        width = 1.409 if "sw_polycd" in line else float(values["w"])
        area += width * float(values["l"]) * float(values.get("m", 1))
    return area


def test_every_stand_in_says_it_is_analysis_only():
    assert STAND_INS
    for path in STAND_INS:
        assert "(analysis only)" in path.read_text().splitlines()[0], path.name


def test_kit_g_pieces_are_those_of_the_schematic():
    schematic = period.piece_sizes(period.SPICE / "ts_bridge.spice")
    assert schematic == {(0.575, 53.84)}
    assert period.piece_sizes(period.HERE / "bridge_detached_g.spice") == schematic


def test_detached_g_gets_the_body_capacitance_of_the_ideal_rung(tmp_path):
    kit = period.netlist(tmp_path, "g", {"ts_bridge": "bridge_detached_{network}.spice"}, PARAMS).read_text()
    ideal = period.netlist(tmp_path, "g", {"ts_bridge": "bridge_ideal_r_{network}.spice"}, PARAMS).read_text()
    bare = period.netlist(tmp_path, "g", {"ts_bridge": "bridge_bare_r_{network}.spice"}, PARAMS).read_text()
    # ten units of four 0.575 x 53.84 um pieces
    assert body_area(kit) == pytest.approx(10 * 4 * 0.575 * 53.84)
    assert body_area(ideal) == pytest.approx(body_area(kit))
    assert body_area(bare) == 0


def test_ideal_h_keeps_the_model_caps_at_each_unit_end():
    text = (period.HERE / "bridge_ideal_r_h.spice").read_text()
    assert body_area(text) == pytest.approx(10 * 1.409 * (85.63 + 2.08))
    assert "sky130_fd_pr__res_high_po" not in text


def test_extraction_with_other_g_pieces_is_refused(tmp_path):
    old = tmp_path / "old.spice"
    old.write_text("X5 a b sky130_fd_pr__res_generic_po w=1 l=97.925\n"
                   "XB5_0 a avss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=48.9625\n")
    with pytest.raises(period.ExtractionError, match="not the schematic"):
        period.check_extraction(old)
    new = tmp_path / "new.spice"
    new.write_text("X5 a b sky130_fd_pr__res_generic_po w=0.575 l=53.84\n"
                   "X11 avss avss sky130_fd_pr__res_generic_po w=0.575 l=92.23\n")
    with pytest.raises(period.ExtractionError, match="no body capacitance"):
        period.check_extraction(new)
    new.write_text(new.read_text() + "XB5_0 a avss sky130_fd_pr__model__parasitic__cap_p2ps w=0.575 l=26.92\n")
    period.check_extraction(new)


def ladder(scale, clamp, conveyor, fixed, temp=27.0):
    """Results of a ladder whose steps are the given shares of 2 pi RC (k0 units)."""
    rc = 2.4e-12 * 1e5 * scale
    unit = 2 * math.pi * rc * 1e9
    base = 0.73
    periods = {"no_node_caps": base, "ideal_conveyor": base + fixed, "ideal_returns": base + fixed + conveyor / 2,
               "linear_clamp": base + fixed + conveyor, "no_body_cap": base + fixed + conveyor + clamp,
               "ideal_r": base + fixed + conveyor + clamp, "detached": base + fixed + conveyor + clamp,
               "real": base + fixed + conveyor + clamp}
    order = ["real", "detached", "ideal_r", "no_body_cap", "linear_clamp", "ideal_returns", "ideal_conveyor",
             "no_node_caps"]
    results = {"order": order, "temp": temp, "header": "test",
               "probe": {"rc_s": rc, "rx": 2e4, "rp": 8e4, "rx_g": 2e4, "rp_g": 8e4}}
    for name in order:
        results[name] = {network: {"period_ns": periods[name] * unit} for network in "hg"}
    return results


def test_k0_split_adds_up_to_the_whole_change():
    tt = ladder(1.0, clamp=0.05, conveyor=0.01, fixed=0.03)
    fast = ladder(0.8, clamp=0.052, conveyor=0.015, fixed=0.036, temp=125.0)
    split = period_budget.k0_split(tt, fast)
    whole = 100 * ((0.73 + 0.052 + 0.015 + 0.036) / (0.73 + 0.05 + 0.01 + 0.03) - 1)
    assert split["whole"] == pytest.approx(whole)
    assert split["fixed"] + split["conveyor"] + split["clamp"] + split["rest"] == pytest.approx(whole)
    assert split["clamp"] == pytest.approx(100 * 0.002 / 0.82)
    assert split["rest"] == pytest.approx(0)


def test_shares_are_of_the_top_period():
    found = period_budget.shares(ladder(1.0, clamp=0.05, conveyor=0.01, fixed=0.03), "h")
    assert found["clamp"] == pytest.approx(100 * 0.05 / 0.82)
    assert found["fixed"] == pytest.approx(100 * 0.03 / 0.82)
    assert found["real"] is None


def test_linear_clamp_keeps_the_gate_line_of_the_servo():
    def diode(text):
        return [line for line in text.splitlines() if line.startswith("XMPB ")]

    real = diode((period.SPICE / "ts_clamp.spice").read_text())
    assert len(real) == 1
    assert diode((period.HERE / period.LINEAR["ts_clamp"]).read_text()) == real

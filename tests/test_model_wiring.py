import cmath
import math

import pytest

from benches import model, netlist

PIECES = {"zh": 5, "ph": 4, "xh": 1, "zg": 20, "pg": 16, "xg": 4}
PORT = {"z": "zn", "p": "y", "x": "x"}


def node(key, index):
    if index == 0:
        return PORT[key[0]]
    if index == PIECES[key]:
        return f"xbridge_{key}_end"
    return f"net_{key}_{index}"


def core(extra=(), skip=()):
    lines = [".subckt ts_core avdd avss en sel zn y x vcm xref bias_ccii bias_clamp"]
    for key, count in PIECES.items():
        for index in range(count):
            if (key, index) in skip:
                continue
            if key[1] == "h":
                lines.append(f"X{key}{index} {node(key, index)} {node(key, index + 1)} avss "
                             f"sky130_fd_pr__res_high_po_1p41 l=85.63")
            else:
                lines.append(f"X{key}{index} {node(key, index)} {node(key, index + 1)} "
                             f"sky130_fd_pr__res_generic_po w=0.575 l=53.84")
    lines += list(extra)
    lines.append(".ends ts_core")
    return model.core_lines("\n".join(lines))


def test_arms_follow_the_chain_from_port_to_switch():
    arms = model.extracted_arms(core())
    assert arms["zg"].nodes == [node("zg", k) for k in range(21)]
    assert arms["xh"].nodes == ["x", "xbridge_xh_end"]


def test_wiring_to_ground_on_an_inner_node():
    # 10 fF at the second node of Rz H: weights 0.64, 0.36, 0.16, 0.04 with the arm on
    found = model.chain_wiring(core(["Cw0 net_zh_2 avss 10e-15"]), 0.5)
    assert found["chain_zh"] == pytest.approx(0.36 * 10e-15 / 1.2)
    assert found["chain_off_zh"] == pytest.approx(10e-15 / 4)
    assert found["chain_end_zh"] == 0


def test_coupling_between_the_two_rz_arms():
    # zh's last inner node sits at a fifth of zn with H on, the off G end at zn
    found = model.chain_wiring(core(["Cw0 net_zh_4 xbridge_zg_end 4e-15"]), 0.5)
    assert found["chain_zh"] == pytest.approx(0.04 * 4e-15 * (1 - 5) / 1.2)
    assert found["chain_off_zh"] == pytest.approx(4e-15 / 4)
    assert found["chain_end_zg"] == pytest.approx(4e-15 * (1 - 0.2))


def test_coupling_from_y_chain_to_zn():
    # the on Rp H node at half of y = 0.5 zn, so a quarter of zn, against zn itself
    found = model.chain_wiring(core(["Cw0 net_ph_2 zn 2e-15"]), 0.5)
    assert found["chain_ph"] == pytest.approx(0.25 * 2e-15 * (1 - 4) / (0.5625 + 0.25 + 0.0625))
    assert found["chain_off_ph"] == pytest.approx(2e-15 * (1 - 2) / 3)


def test_port_wiring():
    found = model.port_wiring(core(["Cw0 zn y 12e-15", "Cw1 x y 3e-15", "Cw2 zn avss 5e-15",
                                    "Cw3 y net_zg_2 1e-15", "Cw4 x avdd 2e-15"]))
    assert found == pytest.approx({"wire_zn": 5e-15, "wire_y": 0.0, "wire_x": 2e-15, "wire_cs": 12e-15})


def test_port_ratio_of_a_plain_wien_network():
    # w Cp Rp = sqrt(Rp / Rs) = sqrt(1.5) for Rp = 4 Rx, so Re(y / zn) = 3 / 7
    parameters = {"head_ph": 80e3, "head_xh": 20e3, "cs": 1e-12, "cp": 1e-12}
    assert model.port_ratio(parameters, 27.0) == pytest.approx(3 / 7)


def test_chain_with_inner_wiring():
    w, r, c = 2 * math.pi * 1e6, 20e3, 50e-15
    expected = 1 / (r + 1 / (1j * w * c + 1 / r))
    assert model.chain(w, r, 0.0, 2, False, wire_c=c) == pytest.approx(expected)


def test_conveyor_fit_recovers_its_own_terms():
    w = 2 * math.pi * 1e6
    alpha, terminal, pin = 0.97 * cmath.exp(-0.01j), complex(340, 160), complex(5e-8, w * 140e-15)
    loads = [1 / model.LOAD_LOW_OHM, 1 / model.LOAD_HIGH_OHM, 1 / model.LOAD_LOW_OHM + 1j * w * model.LOAD_CAP_F]
    currents = [alpha * (load + pin) / (1 + terminal * (load + pin)) for load in loads]
    found = model.conveyor_fit(w, *currents)
    assert found[0] == pytest.approx(alpha, rel=1e-9)
    assert found[1] == pytest.approx(terminal, rel=1e-9)
    assert found[2] == pytest.approx(pin, rel=1e-9)


def test_conveyor_fit_refuses_a_dead_output():
    with pytest.raises(model.ModelError):
        model.conveyor_fit(2 * math.pi * 1e6, 1e-5, 0j, 1e-5)


def test_garbled_capacitor_fails():
    with pytest.raises(netlist.NetlistError):
        model.chain_wiring(core(["Cw0 net_zh_2 avss ten"]), 0.5)


def test_missing_far_end_fails():
    with pytest.raises(netlist.NetlistError):
        model.extracted_arms(core(skip=[("xg", 3)]))


def test_broken_chain_fails():
    with pytest.raises(netlist.NetlistError):
        model.extracted_arms(core(skip=[("zh", 2)]))


def test_an_arm_of_mixed_material_is_traced_as_drawn():
    # Rp H as the crossed-units fault draws it: a four-piece G unit, then three H bars
    lines = [line for line in core() if not line.startswith("Xph")]
    pieces = ["y", "mix_1", "mix_2", "mix_3", "net_ph_1", "net_ph_2", "net_ph_3", "xbridge_ph_end"]
    for k, (a, b) in enumerate(zip(pieces, pieces[1:])):
        model_name = "sky130_fd_pr__res_generic_po w=0.575 l=53.84" if k < 4 else "avss sky130_fd_pr__res_high_po_1p41 l=85.63"
        lines.insert(1, f"Xmix{k} {a} {b} {model_name}")
    assert model.extracted_arms(lines)["ph"].nodes == pieces


def test_an_arm_shorter_than_its_units_fails():
    lines = [line for line in core() if not line.startswith("Xph")]
    lines.insert(1, "Xshort y xbridge_ph_end avss sky130_fd_pr__res_high_po_1p41 l=85.63")
    with pytest.raises(netlist.NetlistError, match="fewer than its 4 units"):
        model.extracted_arms(lines)


def test_sweep_file_holds_every_point(tmp_path):
    from benches import bench_model
    path = tmp_path / "sweep.csv"
    bench_model.write_sweep(path, [-40.0, 27.0, 125.0], [1.02, 1.0, 0.97], [0.5, 0.0, 0.0])
    assert path.read_text().splitlines() == ["temp_c,rho,error_c", "-40.000,1.02000000,0.5000",
                                             "27.000,1.00000000,0.0000", "125.000,0.97000000,0.0000"]
    with pytest.raises(model.ModelError):
        bench_model.write_sweep(path, [27.0, 125.0], [1.0, 0.97], [0.0, 0.0])


def test_top_wiring():
    text = "\n".join([".subckt ts_analog avdd avss zn vcm", "Xcore avdd avss zn y x vcm xref ts_core",
                      "Cwire_zn zn avss 10f", "Cwire_vcm vcm avss 10f", "Cwire_y avss y 2.5e-15",
                      "Cc zn y 1p", ".ends ts_analog"])
    assert model.top_wiring(text) == pytest.approx({"wire_zn": 10e-15, "wire_y": 2.5e-15, "wire_x": 0.0})


def test_top_wiring_refuses_a_capacitor_without_value():
    with pytest.raises(netlist.NetlistError):
        model.top_wiring(".subckt ts_analog zn avss\nCwire_zn zn avss\n.ends")


@pytest.mark.parametrize("text, expected", [("10f", 10e-15), ("2.5meg", 2.5e6), ("1e-15", 1e-15), ("3pF", 3e-12),
                                            ("47", 47.0), ("1.5k", 1.5e3)])
def test_spice_value(text, expected):
    assert netlist.value(text) == pytest.approx(expected)


def test_spice_value_refuses_words():
    with pytest.raises(netlist.NetlistError):
        netlist.value("ten")

import re

from benches import model, tools


def deck():
    text, *_ = model.block_deck(27.0, "header.spice", tools.ROOT / "spice" / "ts_bridge.spice", 1.8)
    return text


def test_each_bridge_port_is_taken_either_side_of_its_reference():
    text = deck()
    for name, driven, _ in model.BRIDGE_PORTS:
        half = model.PORT_SWING_V[driven] / 2
        for side, sign in (("p", 1), ("n", -1)):
            source = re.search(rf"^V{driven}_{name}{side} \S+ \S+ dc (\S+) ac 1$", text, re.M)
            assert source and float(source[1]) == sign * half
            held = [port for port in ("zn", "y", "x") if port != driven]
            for port in held:
                assert re.search(rf"^V{port}_{name}{side} \S+ \S+ dc 0$", text, re.M)
        assert f"let y_{name} = -(i(v{driven}_{name}p) + i(v{driven}_{name}n)) / 2" in text


def test_clamp_and_comparator_either_side_of_vcm_and_the_servo_at_it():
    text = deck()
    half = model.PORT_SWING_V["zn"] / 2
    assert re.search(rf"^Vzn6 zn6 vcm6 dc {half:g} ac 1$", text, re.M)
    assert re.search(rf"^Vzn7 zn7 vcm7 dc -{half:g} ac 1$", text, re.M)
    assert re.search(r"^Vzn zn vcm4 dc 0 ac 1$", text, re.M)
    assert re.search(r"^Xservo avdd 0 zn vcm4 bl4 ts_servo$", text, re.M)
    # each copy has a bias set of its own, so that no mirror is shared between two clamps
    for n in (4, 6, 7):
        assert len(re.findall(rf"^X\S+ avdd 0 \S+ vcm{n} bl{n} ts_clamp$", text, re.M)) == 1
    assert "let y_zn = -i(vzn) - (i(vzn6) + i(vzn7)) / 2" in text
    assert "let y_clamp = (i(vcl6) + i(vcl7)) / 2" in text

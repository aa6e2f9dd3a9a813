import pytest

from benches import netlist, servo_loop, tools

SERVO = (tools.ROOT / "spice" / "ts_servo.spice").read_text()


def test_the_filter_input_alone_leaves_zn():
    opened = servo_loop.opened_servo(SERVO)
    moved = [line for line in opened.splitlines() if "servo_sense" in line.split()[1:3]]
    assert [line.split()[0] for line in moved] == ["XRF1A", "Lbreak", "Cbreak"]
    # every other device on zn stays on zn, so the servo's outputs still drive it
    before = [line.split()[0] for line in netlist.subcircuit(SERVO, "ts_servo") if "zn" in line.split()[1:4]]
    after = [line.split()[0] for line in opened.splitlines() if "zn" in line.split()[1:4] and line.split()[0] != "Lbreak"]
    assert sorted(after) == sorted(name for name in before if name != "XRF1A")
    assert opened.splitlines()[0].split()[:2] == [".subckt", "ts_servo"]


def test_netlist_keeps_everything_but_the_servo():
    text = "* cells\n.subckt other a b\nR1 a b 1k\n.ends\n" + SERVO + ".subckt last c\nR2 c 0 1k\n.ends\n"
    replaced = servo_loop.replace_servo(text)
    assert replaced.count(".subckt") == 3
    assert "Vtest servo_test vcm dc 0 ac 1" in replaced
    assert ".subckt last c" in replaced and "R1 a b 1k" in replaced


def test_a_second_resistor_on_zn_is_refused():
    doubled = SERVO.replace("XRF1B f1a f1b", "XRF1B zn f1b")
    with pytest.raises(netlist.NetlistError, match="2 resistors"):
        servo_loop.opened_servo(doubled)


def test_a_netlist_without_the_servo_is_refused():
    with pytest.raises(netlist.NetlistError):
        servo_loop.replace_servo("* cells\n.subckt other a b\nR1 a b 1k\n.ends\n")

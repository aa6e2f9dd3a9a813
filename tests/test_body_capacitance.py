import subprocess
import sys

import pytest

from benches import body_capacitance, tools

PIECES = """.subckt chain a b avss
XR1 a m sky130_fd_pr__res_generic_po w=0.575 l=53.84
XR2 m b sky130_fd_pr__res_generic_po w=0.575 l=20
XD avss avss sky130_fd_pr__res_generic_po w=1 l=10
XH a b avss sky130_fd_pr__res_high_po w=1.41 l=85.63
.ends chain
""".splitlines(keepends=True)


def capacitors(lines):
    return [line.split() for line in lines if body_capacitance.BODY in line]


def test_half_of_each_piece_at_each_end():
    out, added = body_capacitance.add(PIECES, "avss")
    found = capacitors(out)
    assert added == 4 == len(found)
    assert [words[1:3] for words in found] == [["a", "avss"], ["m", "avss"], ["m", "avss"], ["b", "avss"]]
    assert [words[-1] for words in found] == ["l=26.92", "l=26.92", "l=10", "l=10"]
    assert all(words[-2] == "w=0.575" for words in found)
    # each capacitor follows its own piece
    assert out.index(PIECES[2]) < out.index(next(line for line in out if line.startswith("XBR2_0")))


def test_area_matches_the_piece():
    out, _ = body_capacitance.add(PIECES[1:2], "avss")
    area = sum(float(words[-2][2:]) * float(words[-1][2:]) for words in capacitors(out))
    assert area == pytest.approx(0.575 * 53.84)


def test_substrate_name_is_honoured():
    out, added = body_capacitance.add(PIECES, "vsub")
    # the dummy's ends now sit off the substrate, so it gets two as well
    assert added == 6
    assert all(words[2] == "vsub" for words in capacitors(out))


def test_copies_each_get_their_own():
    out, added = body_capacitance.add(["X1 a b sky130_fd_pr__res_generic_po w=1 l=4 m=2\n"], "avss")
    assert added == 4


def test_garbled_piece_fails():
    with pytest.raises(body_capacitance.BodyError):
        body_capacitance.add(["X1 a sky130_fd_pr__res_generic_po w=1 l=4\n"], "avss")
    with pytest.raises(body_capacitance.BodyError):
        body_capacitance.add(["X1 a b sky130_fd_pr__res_generic_po w=1\n"], "avss")
    with pytest.raises(body_capacitance.BodyError):
        body_capacitance.add(["X1 a b sky130_fd_pr__res_generic_po w=1 l=4 tc1=0\n"], "avss")


def test_command_refuses_a_netlist_without_pieces(tmp_path):
    source = tmp_path / "none.spice"
    source.write_text("XH a b avss sky130_fd_pr__res_high_po w=1.41 l=85.63\n")
    result = subprocess.run([sys.executable, "-m", "benches.body_capacitance", str(source), "avss",
                             str(tmp_path / "out.spice")], cwd=tools.ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_bridge_pieces_all_carry_it(tmp_path):
    target = tmp_path / "bridge.spice"
    subprocess.run([sys.executable, "-m", "benches.body_capacitance", str(tools.ROOT / "spice" / "ts_bridge.spice"),
                    "avss", str(target)], cwd=tools.ROOT, check=True, capture_output=True)
    text = target.read_text()
    pieces = text.count("sky130_fd_pr__res_generic_po w=")
    assert pieces == 40
    assert text.count(body_capacitance.BODY) == 2 * pieces

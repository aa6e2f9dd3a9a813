import pytest

from analysis import skew_split
from benches import tools


def test_bow_of_a_straight_line_is_zero():
    # rho falling 0.0003 a degree: 27 C at 1.0, 125 C at 0.9706, -40 C on the same line
    assert skew_split.bow(1.0, 0.9706, 1.0201) == pytest.approx(0.0, abs=1e-9)


def test_bow_is_in_degrees_of_the_chord():
    # the same chord, with rho at -40 C three degrees' worth of it off the line either way
    assert skew_split.bow(1.0, 0.9706, 1.0201 - 3 * 0.0003) == pytest.approx(3.0)
    assert skew_split.bow(1.0, 0.9706, 1.0201 + 3 * 0.0003) == pytest.approx(-3.0)


def test_missing_ladder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(skew_split, "WORK", tmp_path)
    with pytest.raises(tools.RunError, match="missing"):
        skew_split.ratios()

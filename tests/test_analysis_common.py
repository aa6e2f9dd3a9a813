import pytest

from analysis import common
from benches import tools

DECK = "* held deck\n.include {cells}\n.temp 27\n.param supply=1.8\nVen en_l 0 pwl(0 0 100n 0 100.1n {{supply}})\n"


def test_deck_value_reads_the_line_it_names():
    deck = DECK.format(cells="/run/cells.spice")
    assert common.deck_value(deck, ".temp ") == 27.0
    assert common.deck_value(deck, ".param supply=") == 1.8


def test_deck_value_fails_on_a_missing_line():
    with pytest.raises(tools.RunError, match="no line"):
        common.deck_value("* empty deck\n", ".temp ")


def test_rerun_held_points_each_deck_at_the_new_cells(tmp_path, monkeypatch):
    run = tmp_path / "run"
    for network in ("h", "g"):
        (run / f"held_{network}").mkdir(parents=True)
        (run / f"held_{network}" / "run.sp").write_text(DECK.format(cells=run / "cells.spice"))
    ran = []
    monkeypatch.setattr(tools, "run", lambda argv, cwd, log: ran.append(cwd))
    work = run / "case"
    done = common.rerun_held(run, work, lambda network: run / f"held_{network}" / "run.sp", ["R1 a b 1k"],
                             edit=lambda deck: deck.replace(".temp 27", ".temp 125"))
    assert sorted(done) == ["g", "h"] and sorted(ran) == [work / "g", work / "h"]
    assert (work / "cells.spice").read_text() == "R1 a b 1k\n"
    for network, (folder, deck) in done.items():
        assert f".include {(work / 'cells.spice').resolve()}" in deck and ".temp 125" in deck
        assert (folder / "run.sp").read_text() == deck

import csv
import subprocess
import sys
from pathlib import Path

import pytest

from thermosensor import trim

from benches import tools
from thermosensor.reference import TrimCodes

CASES = Path(__file__).resolve().parent / "cases" / "trim"

# Trim bench at tt on commit 8e0ecef: the logic's counts, and the codes the bench printed from its count
# model (its gain of -26985 in 1/8 C is -13493 in the gain pins' 1/4 C unit)
BENCH_COUNTS = (66600, 67876, 71080, 74660)
MODEL_COUNTS = (66596, 67876, 71080, 74656)
BENCH_PRINTED = TrimCodes(offset=-586, gain=-13493)
GOOD_DIE = ("D001", trim.solve(*BENCH_COUNTS))


def run(tmp_path, name, *options):
    """Exit status, codes written and standard error of one command."""
    output = tmp_path / "codes.csv"
    process = subprocess.run([sys.executable, "-m", "thermosensor.trim", str(CASES / name), "-o", str(output),
                              *options], cwd=tools.ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    with open(output, newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == list(trim.CODE_COLUMNS)
    codes = [(die, TrimCodes(int(offset), int(gain))) for die, offset, gain in rows[1:]]
    return process.returncode, codes, process.stderr


def test_known_answer(tmp_path):
    assert trim.solve(*MODEL_COUNTS) == BENCH_PRINTED
    assert trim.solve(*BENCH_COUNTS) == TrimCodes(offset=-580, gain=-13450)

    status, codes, errors = run(tmp_path, "known_answer.csv")
    assert status == 0
    assert codes == [GOOD_DIE, ("D002", BENCH_PRINTED), ("D003", GOOD_DIE[1])]
    assert errors.strip().splitlines() == [f"{CASES / 'known_answer.csv'}: 3 of 3 dies trimmed, 0 refused"]


def test_several_conversions(tmp_path):
    dies, stray = trim.read_dies(CASES / "several_conversions.csv")
    assert not stray
    expected = [(die.name, trim.solve(*die.counts[27], *die.counts[125])) for die in dies]
    assert [len(die.counts[temp][0]) for die in dies for temp in (27, 125)] == [trim.TRIM_CONVERSIONS] * 4

    status, codes, _ = run(tmp_path, "several_conversions.csv", "--conversions", str(trim.TRIM_CONVERSIONS))
    assert status == 0
    assert codes == expected

    # D001's conversions average to the bench's counts, and D002's 27 C count_h sum lies 64 above them
    assert codes[0] == GOOD_DIE
    assert codes[1][1] == trim.solve(BENCH_COUNTS[0] + 4, *BENCH_COUNTS[1:])


def test_conversions_required(tmp_path):
    status, codes, errors = run(tmp_path, "known_answer.csv", "--conversions", "16")
    assert status == 1 and codes == []
    assert "has 1 conversion at 27 C where 16 are required" in errors


@pytest.mark.parametrize("name, line, message", [
    ("short_row.csv", 5, "3 fields against 4 in the header, a column is missing"),
    ("text_count.csv", 7, "count_h is not a number: '6660O'"),
    ("fractional_count.csv", 7, "count_h is not a whole count"),
    ("zero_count.csv", 7, "count_g = 0 is not a positive count"),
    ("negative_count.csv", 8, "count_h = -71080 is not a positive count"),
    ("other_temperature.csv", 8, "temp_c = 85 is not a trim point"),
    ("swapped_temperatures.csv", 5, "swapped"),
    ("repeated_die.csv", 9, "die D002 appears again after other dies (its rows began at line 5)"),
    ("missing_point.csv", 7, "die D002 (lines 7 to 8) has no conversion at 125 C"),
    ("gain_out_of_range.csv", 7, "outside the gain code's range (-8192 to 8191.75)"),
    ("offset_out_of_range.csv", 7, "outside the offset code's range (-2048 to 2047.9375 C)"),
])
def test_garbled_die_refused(tmp_path, name, line, message):
    status, codes, errors = run(tmp_path, name)
    assert status == 1
    assert codes == [GOOD_DIE]
    lines = errors.strip().splitlines()
    assert len(lines) == 2
    assert lines[0].startswith(f"{CASES / name}:{line}: ") and message in lines[0]
    assert lines[1] == f"{CASES / name}: 1 of 2 dies trimmed, 1 refused"


def test_line_without_die(tmp_path):
    status, codes, errors = run(tmp_path, "no_die_id.csv")
    assert status == 1
    assert codes == [GOOD_DIE]
    assert errors.strip().splitlines() == [
        f"{CASES / 'no_die_id.csv'}:5: the line has no die id, so it belongs to no die",
        f"{CASES / 'no_die_id.csv'}: 1 of 1 dies trimmed, 0 refused, 1 line without a die id"]


@pytest.mark.parametrize("name, message", [
    ("empty.csv", ": the file is empty"),
    ("header_only.csv", ": the file holds a header and no die"),
    ("missing_column.csv", ":4: the header has no count_g column"),
])
def test_garbled_file_refused(tmp_path, name, message):
    # A codes file is still written, holding the header alone, so that a stale one is not programmed
    status, codes, errors = run(tmp_path, name)
    assert status == 1
    assert codes == []
    lines = errors.strip().splitlines()
    assert lines[0].startswith(f"{CASES / name}{message}")
    assert lines[1] == f"{CASES / name}: no die trimmed, the file was refused"


def test_missing_file(tmp_path):
    status, codes, errors = run(tmp_path, "no_such_file.csv")
    assert status == 1 and codes == []
    assert "cannot be read" in errors


def test_codes_on_standard_output():
    process = subprocess.run([sys.executable, "-m", "thermosensor.trim", str(CASES / "known_answer.csv")],
                             cwd=tools.ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert process.returncode == 0
    assert process.stdout.splitlines() == ["die,offset,gain", "D001,-580,-13450", "D002,-586,-13493",
                                           "D003,-580,-13450"]

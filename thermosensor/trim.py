"""Two-point production trim: counts at 27 and 125 C to the offset and gain codes."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field

from . import reference
from .reference import TrimCodes


# Conversions taken and averaged at each trim point. The oscillator's noise in the two trim
# conversions reaches the reading at -40 C about twice as strongly as the noise of the reading's own
# conversion, and 16 conversions bring the trim's share below a fifth of the reading's.
TRIM_CONVERSIONS = 16


class TrimError(ValueError):
    pass


def _count(name, value):
    if value is None:
        raise TrimError(f"{name} is missing")
    if isinstance(value, bool):
        raise TrimError(f"{name} must be a count, not {value!r}")
    if isinstance(value, str):
        try:
            value = int(value.strip(), 0)
        except ValueError:
            raise TrimError(f"{name} is not a number: {value!r}") from None
    if isinstance(value, float):
        if not math.isfinite(value) or value != int(value):
            raise TrimError(f"{name} is not a whole count: {value!r}")
        value = int(value)
    if not isinstance(value, int):
        raise TrimError(f"{name} must be a count, not {value!r}")
    if not 0 < value < 1 << reference.COUNT_BITS:
        raise TrimError(f"{name} = {value} is outside 1..{(1 << reference.COUNT_BITS) - 1}")
    return value


def _conversions(name, value):
    """The counts of one network at one trim point, a single count or a sequence of them."""
    if isinstance(value, (list, tuple)):
        if not value:
            raise TrimError(f"{name} holds no conversion")
        return [_count(f"{name}, conversion {index + 1}", item) for index, item in enumerate(value)]
    return [_count(name, value)]


def _mean_ratio(name, counts_h, counts_g):
    """rho of the mean counts, truncated like the divider, so that N conversions act as one long window."""
    if len(counts_h) != len(counts_g):
        raise TrimError(f"{len(counts_h)} count_h against {len(counts_g)} count_g at {name}")
    return reference.saturated_ratio(sum(counts_h), sum(counts_g))


def solve(count_h_low, count_g_low, count_h_high, count_g_high):
    """O and G that make the logic read exactly 27 C and 125 C at the two trim points.

    Each argument is one count or a sequence of counts from successive conversions, in the same
    order for H and G. The counts of each network are averaged before the ratio is formed.
    """
    counts = {
        "count_h at 27 C": count_h_low,
        "count_g at 27 C": count_g_low,
        "count_h at 125 C": count_h_high,
        "count_g at 125 C": count_g_high,
    }
    h_low, g_low, h_high, g_high = (_conversions(name, value) for name, value in counts.items())

    rho_low = _mean_ratio("27 C", h_low, g_low)
    rho_high = _mean_ratio("125 C", h_high, g_high)
    if rho_low == rho_high:
        raise TrimError("the 27 C and 125 C conversions give the same ratio, so there is no slope to trim")
    if rho_high > rho_low:
        raise TrimError("the ratio rises with temperature: the two conversions, or H and G, are swapped")

    span = reference.TRIM_HIGH_C - reference.TRIM_LOW_C
    one = 1 << reference.RHO_FRACTION
    gain_c = span * one / (rho_high - rho_low)
    gain = round(gain_c * (1 << reference.GAIN_FRACTION))
    low, high = -(1 << (reference.GAIN_BITS - 1)), (1 << (reference.GAIN_BITS - 1)) - 1
    if not low <= gain <= high:
        unit = 1 << reference.GAIN_FRACTION
        raise TrimError(f"gain {gain_c:.1f} C per unit of rho is outside the gain code's range "
                        f"({low / unit:.10g} to {high / unit:.10g})")

    # Offset from both points, so that the rounding of G splits between them
    mid_rho = (rho_low + rho_high) / 2 - one
    offset_c = (reference.TRIM_LOW_C + reference.TRIM_HIGH_C) / 2 - gain / (1 << reference.GAIN_FRACTION) * mid_rho / one
    offset = round(offset_c * (1 << reference.OFFSET_FRACTION))
    low, high = -(1 << (reference.OFFSET_BITS - 1)), (1 << (reference.OFFSET_BITS - 1)) - 1
    if not low <= offset <= high:
        unit = 1 << reference.OFFSET_FRACTION
        raise TrimError(f"offset {offset_c:.1f} C is outside the offset code's range "
                        f"({low / unit:.10g} to {high / unit:.10g} C)")
    return TrimCodes(offset, gain)


def read(count_h, count_g, codes, k_code):
    """Temperature in C that the logic reports for one conversion."""
    return reference.code_to_celsius(
        reference.convert(_count("count_h", count_h), _count("count_g", count_g), codes.offset, codes.gain, k_code))


# Production files
COLUMNS = ("die", "temp_c", "count_h", "count_g")
CODE_COLUMNS = ("die", "offset", "gain")
TRIM_POINTS_C = (reference.TRIM_LOW_C, reference.TRIM_HIGH_C)


class FileError(TrimError):
    """A fault that leaves no die of the file readable."""


@dataclass
class Die:
    name: str
    first_line: int
    last_line: int = 0
    counts: dict = field(default_factory=lambda: {temp: ([], []) for temp in TRIM_POINTS_C})
    faults: list = field(default_factory=list)

    @property
    def lines(self):
        if self.first_line == self.last_line:
            return f"line {self.first_line}"
        return f"lines {self.first_line} to {self.last_line}"


def _parse_count(column, text):
    text = text.strip()
    if not text:
        raise TrimError(f"{column} is empty")
    if re.fullmatch(r"[+-]?[0-9]+", text):
        value = int(text)
    else:
        try:
            number = float(text)
        except ValueError:
            raise TrimError(f"{column} is not a number: {text!r}") from None
        raise TrimError(f"{column} is not a whole count: {text!r}" if math.isfinite(number)
                        else f"{column} is not a number: {text!r}")
    if value <= 0:
        raise TrimError(f"{column} = {value} is not a positive count")
    if value >= 1 << reference.COUNT_BITS:
        raise TrimError(f"{column} = {value} does not fit the {reference.COUNT_BITS}-bit count")
    return value


def _parse_temperature(text):
    text = text.strip()
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"temp_c is not a number: {text!r}") from None
    if value not in TRIM_POINTS_C:
        raise TrimError(f"temp_c = {text} is not a trim point ({TRIM_POINTS_C[0]} or {TRIM_POINTS_C[1]} C)")
    return int(value)


def _rows(handle):
    """Line number and fields of every row that is not blank or a comment."""
    reader = csv.reader(handle)
    for row in reader:
        if not any(item.strip() for item in row) or row[0].lstrip().startswith("#"):
            continue
        yield reader.line_num, row


def read_dies(path):
    """The dies of a production file in their order, and the faults of lines that belong to no die."""
    try:
        with open(path, newline="", encoding="utf-8-sig") as handle:
            rows = list(_rows(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise FileError(f"{path}: cannot be read: {error}") from None
    if not rows:
        raise FileError(f"{path}: the file is empty, so there is no header and no die")

    header_line, header = rows[0]
    names = [name.strip().lower() for name in header]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise FileError(f"{path}:{header_line}: the header names {', '.join(repeated)} more than once")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise FileError(f"{path}:{header_line}: the header has no {', '.join(missing)} column "
                        f"(it needs {', '.join(COLUMNS)})")
    index = {name: names.index(name) for name in COLUMNS}
    if len(rows) == 1:
        raise FileError(f"{path}: the file holds a header and no die")

    dies = {}
    stray = []
    current = None
    for line, row in rows[1:]:
        name = row[index["die"]].strip() if index["die"] < len(row) else ""
        if not name:
            stray.append(f"{path}:{line}: the line has no die id, so it belongs to no die")
            continue

        # A die's rows must be together, so a die seen again after another one is a repeated die
        die = dies.get(name)
        if die is None:
            die = dies[name] = Die(name, line)
        elif name != current:
            die.faults.append(f"{path}:{line}: die {name} appears again after other dies (its rows began at "
                              f"line {die.first_line}), so every row of it is refused")
        die.last_line = line
        current = name

        if len(row) != len(names):
            fault = "a column is missing" if len(row) < len(names) else "it has extra fields"
            die.faults.append(f"{path}:{line}: die {name}: {len(row)} fields against {len(names)} in the header, "
                              f"{fault}")
            continue
        try:
            temp = _parse_temperature(row[index["temp_c"]])
            count_h = _parse_count("count_h", row[index["count_h"]])
            count_g = _parse_count("count_g", row[index["count_g"]])
        except TrimError as error:
            die.faults.append(f"{path}:{line}: die {name}: {error}")
            continue
        die.counts[temp][0].append(count_h)
        die.counts[temp][1].append(count_g)
    return list(dies.values()), stray


def trim_die(path, die, conversions=None):
    """The codes of one die whose rows were read without fault."""
    for temp in TRIM_POINTS_C:
        taken = len(die.counts[temp][0])
        if not taken:
            raise TrimError(f"{path}:{die.first_line}: die {die.name} ({die.lines}) has no conversion at {temp} C")
        if conversions is not None and taken != conversions:
            raise TrimError(f"{path}:{die.first_line}: die {die.name} ({die.lines}) has {taken} conversion"
                            f"{'' if taken == 1 else 's'} at {temp} C where {conversions} are required")
    low, high = (die.counts[temp] for temp in TRIM_POINTS_C)
    try:
        return solve(*low, *high)
    except TrimError as error:
        raise TrimError(f"{path}:{die.first_line}: die {die.name} ({die.lines}): {error}") from None


def trim_file(path, conversions=None):
    """Codes of every die that can be trimmed, in file order, the refusals, and the counts of dies and stray lines."""
    dies, stray = read_dies(path)
    codes = []
    refusals = list(stray)
    for die in dies:
        if die.faults:
            refusals.extend(die.faults)
            continue
        try:
            codes.append((die.name, trim_die(path, die, conversions)))
        except TrimError as error:
            refusals.append(str(error))
    return codes, refusals, len(dies), len(stray)


def write_codes(handle, codes):
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(CODE_COLUMNS)
    for name, die_codes in codes:
        writer.writerow([name, die_codes.offset, die_codes.gain])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thermosensor.trim",
                                     description="Offset and gain codes of every die from its counts at 27 and 125 C.")
    parser.add_argument("dies", help="CSV file with the columns die, temp_c, count_h and count_g, one row a conversion")
    parser.add_argument("-o", "--output", help="CSV file for the codes (default: standard output)")
    parser.add_argument("--conversions", type=int, metavar="N",
                        help="refuse a die without exactly N conversions at each trim point")
    args = parser.parse_args(argv)
    if args.conversions is not None and args.conversions < 1:
        parser.error("--conversions must be at least 1")

    try:
        codes, refusals, die_count, stray = trim_file(args.dies, args.conversions)
        summary = f"{args.dies}: {len(codes)} of {die_count} dies trimmed, {die_count - len(codes)} refused"
        if stray:
            summary += f", {stray} line{'s' if stray > 1 else ''} without a die id"
    except FileError as error:
        codes, refusals = [], [str(error)]
        summary = f"{args.dies}: no die trimmed, the file was refused"

    # The codes file is written even when dies are refused, so that no stale file is left behind
    try:
        if args.output:
            with open(args.output, "w", newline="") as handle:
                write_codes(handle, codes)
        else:
            write_codes(sys.stdout, codes)
    except OSError as error:
        refusals.append(f"{args.output}: cannot be written: {error}")
        summary += ", and no codes file was written"

    for message in refusals:
        print(message, file=sys.stderr)
    print(summary, file=sys.stderr)
    return 1 if refusals else 0


if __name__ == "__main__":
    sys.exit(main())

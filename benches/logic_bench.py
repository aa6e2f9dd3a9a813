"""Icarus bench of the logic: reference vectors, whole conversions against the count model, reset."""

import re
import sys

from thermosensor import counting, curvature_constant, reference

from . import tools, vectors

RTL = ["ts_edge_sampler.sv", "ts_period.sv", "ts_sequencer.sv", "ts_divider.sv", "ts_multiply.sv", "ts_convert.sv", "ts_logic.sv"]

# period_h and period_g in ns, comparator phase in ns, periods before the comparator stops (0: never)
SCENARIOS = [
    (1003.7, 1011.2, 1.3, 0),
    (998.1, 1004.9, 4.7, 0),
    (1311.9, 1377.5, 2.2, 0),
    (752.3, 742.7, 0.0, 0),
    (1000.0, 1000.0, 5.0, 0),
    (1040.02, 960.01, 3.33, 0),
    (1003.7, 1011.2, 1.3, 60),
]


def compile_bench(folder, top, extra):
    argv = ["iverilog", "-g2012", "-Wall", f"-I{tools.ROOT / 'rtl'}", "-o", f"{top}.vvp",
            *[str(tools.ROOT / "rtl" / f) for f in RTL], str(tools.ROOT / "tb" / extra)]
    tools.run(argv, folder, f"{top}.compile.log")


def arithmetic(folder):
    rows = vectors.arithmetic()
    vectors.write_arithmetic(folder / "arith.hex", rows)
    compile_bench(folder, "arith", "ts_arith_tb.sv")
    text = tools.run(["vvp", "-n", "arith.vvp", "+vectors=arith.hex"], folder, "arith.log")
    got = tools.figures(text, ["arith_vectors", "arith_failures"])
    if got["arith_vectors"] != len(rows):
        raise tools.RunError(f"the bench read {got['arith_vectors']:.0f} of {len(rows)} vectors")
    return int(got["arith_vectors"]), int(got["arith_failures"])


def outputs(text, names):
    """Integer outputs printed as 'name = value'; an unknown value (x or z in any digit) reads as None."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
        if len(values) != 1:
            raise tools.RunError(f"'{name} = ...' printed {len(values)} times, expected once")
        found[name] = int(values[0]) if re.fullmatch(r"-?\d+", values[0]) else None
    return found


def conversions(folder):
    compile_bench(folder, "logic", "ts_logic_tb.sv")
    failures, unknown = 0, 0
    codes = reference.TrimCodes(offset=432, gain=-25200)
    for index, (period_h, period_g, phase, stop) in enumerate(SCENARIOS):
        edges_path = folder / f"edges_{index}.txt"
        text = tools.run(["vvp", "-n", "logic.vvp", f"+period_h={period_h}", f"+period_g={period_g}",
                          f"+phase={phase}", f"+stop_after={stop}", f"+gain={codes.gain}", f"+offset={codes.offset}",
                          f"+edges={edges_path.name}"], folder, f"logic_{index}.log")
        timing = tools.figures(text, ["enable_time_ns", "unknown_outputs"])
        got = outputs(text, ["count_h", "count_g", "temp", "error", "done"])
        unknown += int(timing["unknown_outputs"])
        edges = [float(line) * 1e-9 for line in edges_path.read_text().split()]
        enable_cycle = round((timing["enable_time_ns"] * 1e-9 - 5e-9) / counting.CLOCK_PERIOD_S)
        if stop:
            expected = {"error": 1, "done": 1}
        else:
            # The comparator runs only while en is high, so logic that ends a window early leaves
            # the count model short of edges: that is a failure of the logic, not of the bench
            try:
                high, generic = counting.conversion(edges, 5e-9, enable_cycle)
            except counting.CountError as error:
                failures += 1
                print(f"scenario {index}: no expected counts ({error})")
                continue
            temp = reference.convert(high.count, generic.count, codes.offset, codes.gain, curvature_constant.K_CODE)
            expected = {"count_h": high.count, "count_g": generic.count, "temp": temp & 0xFFF, "error": 0, "done": 1}
        for name, value in expected.items():
            seen = got[name]
            if seen is not None and name == "temp":
                seen &= 0xFFF
            if seen != value:
                failures += 1
                print(f"scenario {index}: {name} = {'unknown' if seen is None else seen}, expected {value}")
    return len(SCENARIOS), failures, unknown


def main():
    folder = tools.work_dir()
    total, arith_failures = arithmetic(folder)
    runs, run_failures, unknown = conversions(folder)
    print(f"conversions = {runs}")
    print(f"vectors = {total + runs}")
    print(f"failures = {arith_failures + run_failures}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (tools.RunError, counting.CountError, OSError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

"""Test vectors for the logic bench, from the reference arithmetic and the count model."""

import random

from thermosensor import counting, curvature_constant, reference

SEED = 20261222


def _pack(fields):
    value = 0
    for width, field in fields:
        value = (value << width) | (field & ((1 << width) - 1))
    return value


def arithmetic(count=1200, seed=SEED):
    """Rows of (count_h, count_g, offset, gain, rho, temp): plausible dies first, then the code ranges' edges."""
    rng = random.Random(seed)
    rows = []
    for _ in range(count):
        count_g = rng.randint(30000, 90000)
        rho = rng.uniform(0.85, 1.15)
        count_h = min(max(round(count_g * rho), 1), (1 << 18) - 1)
        offset = rng.randint(-16384, 16383)
        gain = rng.randint(-32768, -8000)
        rows.append((count_h, count_g, offset, gain))
    edges = [(1, 1, 0, 0), ((1 << 18) - 1, 1, 32767, -32768), (1, (1 << 18) - 1, -32768, 32767),
             (51200, 51200, 432, -12600), ((1 << 18) - 1, (1 << 18) - 1, 0, 0), (65536, 16384, -32768, -32768)]
    for _ in range(100):
        edges.append((rng.randint(1, (1 << 18) - 1), rng.randint(1, (1 << 18) - 1),
                      rng.randint(-32768, 32767), rng.randint(-32768, 32767)))
    rows += edges
    return [(h, g, o, k, reference.divide(h, g), reference.convert(h, g, o, k, curvature_constant.K_CODE)) for h, g, o, k in rows]


def write_arithmetic(path, rows):
    with open(path, "w") as handle:
        for h, g, o, k, rho, temp in rows:
            handle.write(f"{_pack([(18, h), (18, g), (16, o), (16, k), (18, rho), (12, temp)]):025x}\n")
    return len(rows)


def comparator_edges(period_h, period_g, start, switch, stop, phase=0.0):
    """Rising edge times of a comparator that runs at period_h before switch and period_g after."""
    edges, t = [], start + phase
    while t < stop:
        edges.append(t)
        t += period_h if t < switch else period_g
    return edges


def expected_counts(edges, clock_start, enable_cycle):
    high, generic = counting.conversion(edges, clock_start, enable_cycle)
    return high, generic

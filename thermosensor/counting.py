"""Counts formed from comparator edge times exactly as rtl/ts_period.sv and rtl/ts_sequencer.sv form them."""

import math
from dataclasses import dataclass

from . import reference

CLOCK_PERIOD_S = 10e-9
HALF_PERIOD_S = CLOCK_PERIOD_S / 2
WAIT_CYCLES = 4096
DISCARD_PERIODS = 16
MEASURE_PERIODS = 64


class CountError(ValueError):
    pass


def count_units(seconds):
    """A time in the count's unit, quarter half-cycles of the clock."""
    return seconds / HALF_PERIOD_S * (1 << reference.COUNT_FRACTION)


def stamp(edge_time, clock_start):
    """Index of the first half-cycle sample that sees the comparator high.

    Samples are taken at clock_start + j * 5 ns, rising clock edges at even j. A sample that falls exactly
    on the edge still reads low.
    """
    return math.floor((edge_time - clock_start) / HALF_PERIOD_S) + 1


def detect_cycle(sample):
    """Clock cycle in which the synchronised pair of samples shows the edge (two stages on either clock edge)."""
    return (sample + 3) // 2


@dataclass(frozen=True)
class Window:
    count: int            # quarter half-cycles, as count_h and count_g
    first_sample: int     # stamps of edges 16 and 80 of the window
    last_sample: int
    first_time: float     # comparator edge times of the same two edges, from the waveform
    last_time: float
    end_cycle: int        # cycle whose register update switches sel or ends the conversion

    @property
    def exact_count(self):
        """The 64-period time in the count's unit, from interpolated edge times."""
        return count_units(self.last_time - self.first_time)


def window(edge_times, clock_start, open_cycle):
    """One network's window: edges detected in cycles from open_cycle on, 16 discarded, 64 measured."""
    if any(b <= a for a, b in zip(edge_times, edge_times[1:])):
        raise CountError("edge times are not strictly increasing")
    seen = [(t, stamp(t, clock_start)) for t in edge_times]
    seen = [(t, s) for t, s in seen if detect_cycle(s) >= open_cycle]
    needed = DISCARD_PERIODS + MEASURE_PERIODS + 1
    if len(seen) < needed:
        raise CountError(f"only {len(seen)} comparator edges after cycle {open_cycle}, {needed} needed")
    (t0, s0), (t1, s1) = seen[DISCARD_PERIODS], seen[DISCARD_PERIODS + MEASURE_PERIODS]
    count = (s1 - s0) << reference.COUNT_FRACTION
    if count >= 1 << reference.COUNT_BITS:
        raise CountError(f"count {count} saturates")
    return Window(count, s0, s1, t0, t1, detect_cycle(s1) + 1)


def cycle_of(time, clock_start):
    """The first rising clock edge at or after a time, as a cycle number."""
    return math.ceil((time - clock_start) / CLOCK_PERIOD_S - 1e-9)


def conversion(edge_times, clock_start, enable_cycle, select_time=None, wait_cycles=WAIT_CYCLES):
    """count_h and count_g of one conversion.

    enable_cycle is the cycle whose register update raises en. The logic switches sel after edge 80 of H;
    a bench that switches it at a fixed time passes select_time, and the G window then opens at the
    first clock edge after it.
    """
    high = window(edge_times, clock_start, enable_cycle + wait_cycles)
    if select_time is None:
        open_g = high.end_cycle
    else:
        if select_time < high.last_time:
            raise CountError("sel switched before the H window closed")
        open_g = cycle_of(select_time, clock_start)
    generic = window(edge_times, clock_start, open_g)
    return high, generic

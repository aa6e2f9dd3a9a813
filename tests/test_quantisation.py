"""Clock-phase sweep of the plain count at the fast corner's periods (DR4)."""

import itertools

import numpy as np

from thermosensor import counting, curvature_constant, reference, trim

# Periods in ns at the fast corner: 27 C from the trim bench's counts at fast (count_h 44856,
# count_g 45392), 125 and -40 C scaled from them with the kit's res_generic_po coefficients and the
# bench's ratios (rho 0.95852 at 125 C, 1.0166 at -40 C)
PERIOD_G_NS = {27: 886.56, 125: 971.25, -40: 836.92}
RHO = {27: 44856 / 45392, 125: 0.95852, -40: 1.0166}
STEPS = 32


def counts_over_phase(period_ns):
    """count of one window for each of 32 clock phases over one half-cycle."""
    found = []
    for step in range(STEPS):
        phase = step / STEPS * counting.HALF_PERIOD_S
        edges = [41.3e-6 + phase + n * period_ns * 1e-9 for n in range(100)]
        found.append(counting.window(edges, 0.0, 0).count)
    return found


def sweep():
    """Worst trimmed reading error at -40 C over every extreme of the six counts."""
    ranges = {}
    for temp, period_g in PERIOD_G_NS.items():
        ranges[temp, "h"] = counts_over_phase(period_g * RHO[temp])
        ranges[temp, "g"] = counts_over_phase(period_g)
    extremes = [(min(values), max(values)) for values in ranges.values()]
    exact = {key: np.mean(values) for key, values in ranges.items()}
    errors = []
    for choice in itertools.product(*extremes):
        counts = dict(zip(ranges, choice))
        codes = trim.solve(counts[27, "h"], counts[27, "g"], counts[125, "h"], counts[125, "g"])
        errors.append(trim.read(counts[-40, "h"], counts[-40, "g"], codes, curvature_constant.K_CODE))
    codes = trim.solve(*(round(exact[key]) for key in [(27, "h"), (27, "g"), (125, "h"), (125, "g")]))
    centre = trim.read(round(exact[-40, "h"]), round(exact[-40, "g"]), codes, curvature_constant.K_CODE)
    return max(abs(e - centre) for e in errors), ranges


def test_phase_sweep_worst_case(capsys):
    worst, ranges = sweep()
    spread = max(max(v) - min(v) for v in ranges.values())
    with capsys.disabled():
        print(f"\nquantisation at the fast corner, 32 clock phases: worst {worst:.2f} C, count spread {spread} (quarter half-cycles)")
    # a plain count moves by one half-cycle (4 in its unit) over the phase
    assert spread == 4
    assert 0.5 < worst < 2.5

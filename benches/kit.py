"""Resistor temperature coefficients of the kit and the second-order term derived from them."""

import numpy as np

from thermosensor import reference

# libs.tech/combined continuous models: res_high_po body (tnom 30 C, the head has none) and res_generic_po (tnom 27 C)
HIGH_PO_TC1 = 0.514e-3
HIGH_PO_TC2 = 1.22e-6
HIGH_PO_TNOM = 30.0
GENERIC_PO_TC1 = 8.916e-4
GENERIC_PO_TC2 = 8.443e-7
GENERIC_PO_TNOM = 27.0

SWEEP_C = np.arange(-40.0, 125.0 + 1e-9, 5.0)


def high_po(temp_c):
    d = np.asarray(temp_c, float) - HIGH_PO_TNOM
    return 1.0 + HIGH_PO_TC1 * d + HIGH_PO_TC2 * d * d


def generic_po(temp_c):
    d = np.asarray(temp_c, float) - GENERIC_PO_TNOM
    return 1.0 + GENERIC_PO_TC1 * d + GENERIC_PO_TC2 * d * d


def rho(temp_c):
    """Period ratio T_H/T_G of two exactly scaled networks, normalised to the bodies alone."""
    return high_po(temp_c) / generic_po(temp_c)


def quadratic(temps_c, rhos):
    """rho = r0 + r1 (T - 27) + r2 (T - 27)^2, least squares."""
    r2, r1, r0 = np.polyfit(np.asarray(temps_c, float) - reference.TRIM_LOW_C, np.asarray(rhos, float), 2)
    return r0, r1, r2


def k_from_quadratic(r1, r2):
    """Second-order coefficient over the chord slope between the trim temperatures, with the sign of the inversion."""
    span = reference.TRIM_HIGH_C - reference.TRIM_LOW_C
    return -r2 / (r1 + span * r2)


def k_code(k_per_c):
    return int(round(k_per_c * (1 << reference.K_FRACTION)))


def kit_k():
    _, r1, r2 = quadratic(SWEEP_C, rho(SWEEP_C))
    return k_from_quadratic(r1, r2)


# Gain-equalized coupled tank after Bhagavatula et al., "An Ultra-Wideband IF
# Millimeter-Wave Receiver With a 20 GHz Channel Bandwidth Using Gain-Equalized
# Transformers", IEEE JSSC 2016, Section III. The cross capacitors add an
# electric coupling that evens out the two peaks of a negatively coupled pair.

import numpy as np


def electric_coupling(k_m):
    return -2.0 * k_m / (1.0 - k_m)


def cross_capacitor(k_m, c2):
    """Value of each of the two cross capacitors (P+ to S-, P- to S+).

    k_c = Cc / (Cc + C2) holds for the whole Cc seen by the half circuit,
    and the differential circuit splits it into two capacitors of Cc/2.
    """
    k_c = electric_coupling(k_m)
    c_c = k_c * c2 / (1.0 - k_c)
    return c_c / 2.0


def transimpedance(f, inductance, c1, c2, k_m, c_cross, q=7.5, f_q=32e9,
                   r_damp1=None, r_damp2=None):
    """v_S / i_P of the half circuit for current injected at the primary node P."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    omega = 2.0 * np.pi * f
    r_series = 2.0 * np.pi * f_q * inductance / q
    mutual = k_m * inductance

    # INDUCTOR PAIR
    z_self = r_series + 1j * omega * inductance
    z_mutual = 1j * omega * mutual
    determinant = z_self * z_self - z_mutual * z_mutual
    y_self = z_self / determinant
    y_mutual = -z_mutual / determinant

    # NODE ADMITTANCES
    y_cross = 1j * omega * c_cross
    g1 = 0.0 if r_damp1 is None else 1.0 / r_damp1
    g2 = 0.0 if r_damp2 is None else 1.0 / r_damp2
    y_pp = y_self + 1j * omega * c1 + y_cross + g1
    y_ss = y_self + 1j * omega * c2 + y_cross + g2
    y_ps = y_mutual - y_cross

    # SOLVE FOR v_S WITH i_P = 1
    return -y_ps / (y_pp * y_ss - y_ps * y_ps)


def coil_admittances(f, inductance, k_m, q=7.5, f_q=32e9):
    """Self and mutual admittance of the coupled half coils, P to S, at each frequency."""
    omega = 2.0 * np.pi * np.asarray(f, dtype=float)
    r_series = 2.0 * np.pi * f_q * inductance / q
    z_self = r_series + 1j * omega * inductance
    z_mutual = 1j * omega * k_m * inductance
    determinant = z_self * z_self - z_mutual * z_mutual
    return z_self / determinant, -z_mutual / determinant


def loaded_transimpedance(f, inductance, k_m, y_primary, y_secondary, y_cross, q=7.5, f_q=32e9):
    """v_S / i_P of the half circuit with every node load given as an admittance.

    y_primary and y_secondary load P and S to ground, and y_cross joins P
    to S (a cross capacitor with its loss). Arrays broadcast, so a set of
    loads of shape (N, 1) against F frequencies gives N rows of F values.
    """
    y_self, y_mutual = coil_admittances(f, inductance, k_m, q, f_q)
    y_pp = y_self + y_primary + y_cross
    y_ss = y_self + y_secondary + y_cross
    y_ps = y_mutual - y_cross
    return -y_ps / (y_pp * y_ss - y_ps * y_ps)


def peaks(f, z):
    """Local maxima of |z| as (frequency, magnitude) pairs, lowest frequency first."""
    f = np.asarray(f, dtype=float)
    magnitude = np.abs(np.asarray(z))
    inner = (magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:])
    return [(float(f[index]), float(magnitude[index])) for index in np.nonzero(inner)[0] + 1]

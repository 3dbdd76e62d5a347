import argparse
import os
import sys

import numpy as np
import skrf

from .cli import input_file, run, run_dir
from .ngspice_data import DataError, read_wrdata

PORTS = 4                       # 1 inp, 2 inn, 3 outp, 4 outn
Z0 = 50.0                       # ohm, each single-ended port
SWEEP = (1e9, 100e9)
INPUT_WINDOW = (15e9, 60e9)     # Hz, where the record takes the lowest differential input resistance
MIN_POINTS = 10
EDGE_TOLERANCE = 1e-6


def read_sparams(path):
    """Frequency and the single-ended S matrix (f x 4 x 4) from an sp table.

    ngspice names the sp vectors S_i_j for the wave out of port i due to
    port j, and wrdata writes each as a real and an imaginary column.
    """
    table = read_wrdata(path, scale="frequency")
    s = np.empty((len(table.scale), PORTS, PORTS), dtype=complex)
    for row in range(PORTS):
        for column in range(PORTS):
            s[:, row, column] = table.complex(f"S_{row + 1}_{column + 1}")
    return table.scale.copy(), s


def mixed_mode(frequency, s):
    """Differential and common-mode two-ports (f x 2 x 2) of a 4-port.

    skrf pairs ports 1,2 and 3,4, takes the first port of a pair as its
    positive side, and orders the result d1, d2, c1, c2 with 100 ohm
    differential and 25 ohm common-mode references.
    """
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)
    network.se2gmm(p=2)
    return network.s[:, 0:2, 0:2], network.s[:, 2:4, 2:4]


def mu(s):
    """Edwards-Sinsky mu (load side) of a two-port, one value per frequency."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1.0 - np.abs(s11) ** 2
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        value = numerator / denominator
    return np.where(denominator > 0, value, np.inf)


def mu_prime(s):
    """Edwards-Sinsky mu' (source side), mu with the ports exchanged."""
    return mu(s[:, ::-1, ::-1])


def covered(frequency, low, high):
    """Mask of the sweep points from low to high, which the sweep must cover."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise DataError(f"sweep {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz "
                        f"does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    inside = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
    if np.count_nonzero(inside) < MIN_POINTS:
        raise DataError(f"{np.count_nonzero(inside)} sweep points from {low / 1e9:g} to "
                        f"{high / 1e9:g} GHz, need at least {MIN_POINTS}")
    return inside


def mu_min(frequency, s):
    inside = covered(frequency, *SWEEP)
    differential, common = mixed_mode(np.asarray(frequency, dtype=float)[inside], s[inside])
    return float(min(np.min(mu(differential)), np.min(mu(common))))


def record(frequency, s, band):
    """Lowest mu and mu' of each mode over the row's sweep, and mu over all of the run's sweep."""
    frequency = np.asarray(frequency, dtype=float)
    inside = covered(frequency, *SWEEP)
    figures = {}
    modes = mixed_mode(frequency, s)
    for mode, two_port in zip(("dd", "cc"), modes):
        for name, values in (("mu", mu(two_port[inside])), ("mu_prime", mu_prime(two_port[inside])),
                             ("mu_wide", mu(two_port))):
            swept = frequency[inside] if name != "mu_wide" else frequency
            worst = int(np.argmin(values))
            figures[f"{name}_{mode}_{band}"] = float(values[worst])
            figures[f"{name}_{mode}_{band}_ghz"] = float(swept[worst] / 1e9)
    # Input resistance of the differential mode, where an under-neutralized first stage turns negative
    s11 = modes[0][:, 0, 0]
    resistance = np.real(2 * Z0 * (1 + s11) / (1 - s11))
    window = (frequency >= INPUT_WINDOW[0]) & (frequency <= INPUT_WINDOW[1])
    if not window.any():
        raise DataError(f"no sweep points from {INPUT_WINDOW[0] / 1e9:g} to {INPUT_WINDOW[1] / 1e9:g} GHz")
    worst = int(np.argmin(np.where(window, resistance, np.inf)))
    figures[f"rin_dd_min_{band}_ohm"] = float(resistance[worst])
    figures[f"rin_dd_min_{band}_ghz"] = float(frequency[worst] / 1e9)
    figures[f"sweep_end_{band}_ghz"] = float(frequency[-1] / 1e9)
    return figures


def band_mu_min(path):
    return mu_min(*read_sparams(path))


def band_record(path, band):
    return record(*read_sparams(path), band)


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m mikrobandamp.stability",
                                     description="Lowest mu of the differential and common modes.")
    parser.add_argument("--dir", help="run folder (default SIGNOFF_DIR)")
    parser.add_argument("--h", dest="file_h", help="band H table (default sp_h.dat in the run folder)")
    parser.add_argument("--l", dest="file_l", help="band L table (default sp_l.dat in the run folder)")
    parser.add_argument("--record", action="store_true",
                        help="print mu and mu' of each mode with their frequencies, over the whole sweep too")
    args = parser.parse_args(argv)

    def compute():
        folder = run_dir(args.dir, environ)
        if args.record:
            return {**band_record(input_file(args.file_h, "sp_h.dat", folder), "h"),
                    **band_record(input_file(args.file_l, "sp_l.dat", folder), "l")}
        return {
            "mu_min_h": band_mu_min(input_file(args.file_h, "sp_h.dat", folder)),
            "mu_min_l": band_mu_min(input_file(args.file_l, "sp_l.dat", folder)),
        }

    return run(compute, parser.prog)


if __name__ == "__main__":
    sys.exit(main())

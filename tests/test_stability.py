import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mikrobandamp import stability
from mikrobandamp.ngspice_data import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "sparams_gm_stage"
SWEEP = np.linspace(1e9, 100e9, 100)

# Mixed-mode waves for pairs (1, 2) and (3, 4), ordered d1, d2, c1, c2
MIXED = np.array([[1, -1, 0, 0],
                  [0, 0, 1, -1],
                  [1, 1, 0, 0],
                  [0, 0, 1, 1]]) / np.sqrt(2)


def single_ended(s_dd, s_cc):
    """4-port S matrix with the given dd and cc two-ports and no mode conversion."""
    count = len(s_dd)
    s_mm = np.zeros((count, 4, 4), dtype=complex)
    s_mm[:, 0:2, 0:2] = s_dd
    s_mm[:, 2:4, 2:4] = s_cc
    return MIXED.T @ s_mm @ MIXED


def two_port(count, s11, s12, s21, s22):
    s = np.empty((count, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return s


def write_sparams(path, frequency, s):
    vectors = {f"S_{row + 1}_{column + 1}": s[:, row, column] for row in range(4) for column in range(4)}
    write_wrdata(path, "frequency", frequency, vectors)


def reference_mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def run_main(capsys, argv):
    status = stability.main(argv, environ={})
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def write_pair(folder, s_h, s_l, frequency=SWEEP):
    write_sparams(folder / "sp_h.dat", frequency, s_h)
    write_sparams(folder / "sp_l.dat", frequency, s_l)


COUNT = len(SWEEP)
ATTENUATOR_6DB = two_port(COUNT, 0, 0.5, 0.5, 0)        # mu = 1 / |S21|^2 = 4
ATTENUATOR_12DB = two_port(COUNT, 0, 0.25, 0.25, 0)     # mu = 16
MISMATCHED_INPUT = two_port(COUNT, 0.5, 0.5, 0.5, 0)    # mu = 2, mu' = 4/3
UNILATERAL_GAIN = two_port(COUNT, 0.5, 0, 4, 1.25)      # mu = 1/|S22| = 0.8, mu' = -2


# PORT CONVENTIONS

def test_skrf_pairs_and_polarity():
    through = np.zeros((1, 4, 4))
    through[0, 0, 2] = through[0, 2, 0] = through[0, 1, 3] = through[0, 3, 1] = 1
    s_dd, s_cc = stability.mixed_mode(np.array([1e9]), through)
    np.testing.assert_allclose(s_dd[0], [[0, 1], [1, 0]], atol=1e-12)
    np.testing.assert_allclose(s_cc[0], [[0, 1], [1, 0]], atol=1e-12)

    crossed = np.zeros((1, 4, 4))
    crossed[0, 0, 3] = crossed[0, 3, 0] = crossed[0, 1, 2] = crossed[0, 2, 1] = 1
    s_dd, s_cc = stability.mixed_mode(np.array([1e9]), crossed)
    np.testing.assert_allclose(s_dd[0], [[0, -1], [-1, 0]], atol=1e-12)
    np.testing.assert_allclose(s_cc[0], [[0, 1], [1, 0]], atol=1e-12)

    # inp tied to inn: an open for the differential mode at pair 1
    tied = np.zeros((1, 4, 4))
    tied[0, 0, 1] = tied[0, 1, 0] = 1
    s_dd, s_cc = stability.mixed_mode(np.array([1e9]), tied)
    assert s_dd[0, 0, 0] == pytest.approx(-1)
    assert s_cc[0, 0, 0] == pytest.approx(1)
    assert s_dd[0, 1, 1] == pytest.approx(0)


def test_mixed_mode_round_trip():
    s = single_ended(MISMATCHED_INPUT, UNILATERAL_GAIN)
    s_dd, s_cc = stability.mixed_mode(SWEEP, s)
    np.testing.assert_allclose(s_dd, MISMATCHED_INPUT, atol=1e-12)
    np.testing.assert_allclose(s_cc, UNILATERAL_GAIN, atol=1e-12)


# KNOWN ANSWERS

def test_analytic_mu_values():
    assert stability.mu(ATTENUATOR_6DB) == pytest.approx(4.0)
    assert stability.mu(ATTENUATOR_12DB) == pytest.approx(16.0)
    assert stability.mu(MISMATCHED_INPUT) == pytest.approx(2.0)
    assert stability.mu(UNILATERAL_GAIN) == pytest.approx(0.8)


def test_analytic_mu_prime_values():
    assert stability.mu_prime(ATTENUATOR_6DB) == pytest.approx(4.0)
    assert stability.mu_prime(MISMATCHED_INPUT) == pytest.approx(4 / 3)
    assert stability.mu_prime(UNILATERAL_GAIN) == pytest.approx(-2.0)


def test_record_takes_each_mode_and_the_wide_sweep(tmp_path, capsys):
    # The differential mode is worst at 150 GHz, past the row's sweep, and the
    # common mode's mu' falls below its mu.
    frequency = np.linspace(1e9, 200e9, 200)
    rising = np.where(frequency > 140e9, 1.6, 1.0)
    s_dd = two_port(len(frequency), 0.5, 0, 4, rising)
    s = single_ended(s_dd, two_port(len(frequency), 0.5, 0.5, 0.5, 0))
    write_pair(tmp_path, s, single_ended(ATTENUATOR_6DB[:1].repeat(len(frequency), 0), s_dd), frequency)
    status, out, _ = run_main(capsys, ["--dir", str(tmp_path), "--record"])
    assert status == 0
    values = figures(out)
    assert values["mu_dd_h"] == pytest.approx(1.0, abs=1e-4)
    assert values["mu_wide_dd_h"] == pytest.approx(1 / 1.6, abs=1e-4)
    assert values["mu_wide_dd_h_ghz"] > 140
    assert values["mu_cc_h"] == pytest.approx(2.0, abs=1e-4)
    assert values["mu_prime_cc_h"] == pytest.approx(4 / 3, abs=1e-4)
    assert values["mu_dd_l"] == pytest.approx(4.0, abs=1e-4)
    assert values["sweep_end_h_ghz"] == pytest.approx(200.0)
    # S11 = 0.5 on a 100 ohm differential reference is 300 ohm
    assert values["rin_dd_min_h_ohm"] == pytest.approx(300.0, rel=1e-6)
    assert 15 <= values["rin_dd_min_h_ghz"] <= 60


def test_passive_and_amplifier_networks(tmp_path, capsys):
    write_pair(tmp_path, single_ended(ATTENUATOR_6DB, ATTENUATOR_12DB),
               single_ended(UNILATERAL_GAIN, ATTENUATOR_6DB))
    status, out, _ = run_main(capsys, ["--dir", str(tmp_path)])
    assert status == 0
    assert figures(out) == pytest.approx({"mu_min_h": 4.0, "mu_min_l": 0.8}, abs=1e-4)


def test_output_side_mu_not_input_side(tmp_path, capsys):
    write_pair(tmp_path, single_ended(MISMATCHED_INPUT, ATTENUATOR_12DB),
               single_ended(MISMATCHED_INPUT, ATTENUATOR_6DB))
    status, out, _ = run_main(capsys, ["--dir", str(tmp_path)])
    assert status == 0
    assert figures(out) == pytest.approx({"mu_min_h": 2.0, "mu_min_l": 2.0}, abs=1e-4)


def test_common_mode_only_unstable(tmp_path, capsys):
    # Band H: worst mode is common (listed last), band L: worst is differential (first)
    write_pair(tmp_path, single_ended(ATTENUATOR_6DB, UNILATERAL_GAIN),
               single_ended(UNILATERAL_GAIN, MISMATCHED_INPUT))
    status, out, _ = run_main(capsys, ["--dir", str(tmp_path)])
    assert status == 0
    assert figures(out) == pytest.approx({"mu_min_h": 0.8, "mu_min_l": 0.8}, abs=1e-4)


def test_worst_frequency_first_and_last(tmp_path, capsys):
    rising = np.linspace(1.0, 1.6, COUNT)       # |S22| against frequency
    worst_last = two_port(COUNT, 0.5, 0, 4, rising)
    worst_first = two_port(COUNT, 0.5, 0, 4, rising[::-1])
    write_pair(tmp_path, single_ended(ATTENUATOR_6DB, worst_last),
               single_ended(worst_first, ATTENUATOR_6DB))
    status, out, _ = run_main(capsys, ["--dir", str(tmp_path)])
    assert status == 0
    assert figures(out) == pytest.approx({"mu_min_h": 1 / 1.6, "mu_min_l": 1 / 1.6}, abs=1e-4)


def test_points_outside_sweep_are_ignored(tmp_path, capsys):
    frequency = np.concatenate(([0.5e9], SWEEP, [110e9]))
    s_cc = two_port(len(frequency), 0.5, 0, 4, 0.5)
    s_cc[0, 1, 1] = s_cc[-1, 1, 1] = 2.0
    s = single_ended(two_port(len(frequency), 0, 0.5, 0.5, 0), s_cc)
    write_pair(tmp_path, s, s, frequency)
    status, out, _ = run_main(capsys, ["--dir", str(tmp_path)])
    assert status == 0
    assert figures(out) == pytest.approx({"mu_min_h": 2.0, "mu_min_l": 2.0}, abs=1e-4)


# NGSPICE CASE

def stage_sparams(frequency, gx):
    """Nodal analysis of the deck's transconductance stage, all four nodes being ports."""
    s = np.empty((len(frequency), 4, 4), dtype=complex)
    for index, f in enumerate(frequency):
        omega = 2 * np.pi * f
        y = np.zeros((4, 4), dtype=complex)
        inp, inn, outp, outn = range(4)
        y[inp, inp] += 1 / 100
        y[inn, inn] += 1 / 100
        for a, b, admittance in ((inp, inn, 1 / 200), (outp, inp, 1j * omega * 5e-15),
                                 (outn, inn, 1j * omega * 5e-15)):
            y[a, a] += admittance
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance
        y[outp, inp] += 20e-3
        y[outp, inn] -= 20e-3
        y[outn, inn] += 20e-3
        y[outn, inp] -= 20e-3
        for node in (outp, outn):
            y[node, node] += 1 / 200 + 1j * omega * 50e-15
        y[outp, outn] -= gx
        y[outn, outp] -= gx
        identity = np.eye(4)
        s[index] = (identity - 50 * y) @ np.linalg.inv(identity + 50 * y)
    return s


@pytest.mark.parametrize("band, gx", [("h", 8e-3), ("l", -8e-3)])
def test_ngspice_layout_matches_nodal_analysis(band, gx):
    frequency, s = stability.read_sparams(CASE / f"sp_{band}.dat")
    np.testing.assert_allclose(frequency, SWEEP, rtol=1e-8)
    np.testing.assert_allclose(s, stage_sparams(frequency, gx), rtol=0, atol=2e-7)
    assert not np.allclose(s[:, 0, 2], s[:, 2, 0], atol=1e-3)


def test_ngspice_case_modes(capsys):
    expected = {}
    for band in ("h", "l"):
        frequency, s = stability.read_sparams(CASE / f"sp_{band}.dat")
        s_mm = MIXED @ s @ MIXED.T
        mu_dd = reference_mu(s_mm[:, 0:2, 0:2]).min()
        mu_cc = reference_mu(s_mm[:, 2:4, 2:4]).min()
        expected[f"mu_min_{band}"] = min(mu_dd, mu_cc)
        if band == "h":
            assert mu_cc < 1 < mu_dd
        else:
            assert mu_dd < 1 < mu_cc

    status, out, _ = run_main(capsys, ["--dir", str(CASE)])
    assert status == 0
    assert figures(out) == pytest.approx(expected, abs=1e-4)


def test_command_line_output_format():
    environ = {"SIGNOFF_DIR": str(CASE), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "mikrobandamp.stability"], cwd=ROOT, env=environ,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    assert re.fullmatch(r"mu_min_h = \d+\.\d+", lines[0])
    assert re.fullmatch(r"mu_min_l = \d+\.\d+", lines[1])


# FAILURES

def assert_fails(capsys, argv):
    status, out, err = run_main(capsys, argv)
    assert status != 0
    assert out == ""
    assert "error" in err


GOOD = single_ended(ATTENUATOR_6DB, ATTENUATOR_6DB)


@pytest.mark.parametrize("start, stop", [(2e9, 100e9), (1e9, 90e9)])
def test_short_sweep_fails(tmp_path, capsys, start, stop):
    frequency = np.linspace(start, stop, 50)
    write_pair(tmp_path, GOOD[:50], GOOD[:50], frequency)
    assert_fails(capsys, ["--dir", str(tmp_path)])


def test_missing_file_fails(tmp_path, capsys):
    write_sparams(tmp_path / "sp_h.dat", SWEEP, GOOD)
    assert_fails(capsys, ["--dir", str(tmp_path)])


def test_missing_vector_fails(tmp_path, capsys):
    write_pair(tmp_path, GOOD, GOOD)
    vectors = {f"S_{row + 1}_{column + 1}": GOOD[:, row, column]
               for row in range(4) for column in range(4) if (row, column) != (2, 3)}
    write_wrdata(tmp_path / "sp_l.dat", "frequency", SWEEP, vectors)
    assert_fails(capsys, ["--dir", str(tmp_path)])


def test_real_column_for_complex_vector_fails(tmp_path, capsys):
    write_pair(tmp_path, GOOD, GOOD)
    vectors = {f"S_{row + 1}_{column + 1}": GOOD[:, row, column] for row in range(4) for column in range(4)}
    vectors["S_2_1"] = vectors["S_2_1"].real
    write_wrdata(tmp_path / "sp_h.dat", "frequency", SWEEP, vectors)
    assert_fails(capsys, ["--dir", str(tmp_path)])


def test_garbled_line_fails(tmp_path, capsys):
    write_pair(tmp_path, GOOD, GOOD)
    path = tmp_path / "sp_h.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40][: len(lines[40]) // 2]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(capsys, ["--dir", str(tmp_path)])


def test_second_sweep_in_file_fails(tmp_path, capsys):
    write_pair(tmp_path, GOOD, GOOD)
    path = tmp_path / "sp_l.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + lines[1:]) + "\n")
    assert_fails(capsys, ["--dir", str(tmp_path)])

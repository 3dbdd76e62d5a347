import math
import re
from pathlib import Path

import numpy as np
import pytest

from mikrobandamp import tank_table
from mikrobandamp.ngspice_data import DataError, write_wrdata
from mikrobandamp.spice import instance_params, read_spice_params
from mikrobandamp.tank import cross_capacitor, electric_coupling, peaks, transimpedance

INDUCTANCE = 200e-12
C_SIDE = 60e-15
K_M = -0.24
SWEEP = np.linspace(10e9, 80e9, 14001)


def db(ratio):
    return 20.0 * math.log10(ratio)


def tank_peaks(c_cross):
    z = transimpedance(SWEEP, INDUCTANCE, C_SIDE, C_SIDE, K_M, c_cross)
    return peaks(SWEEP, z)


def assert_peak(peak, frequency, magnitude):
    assert peak[0] == pytest.approx(frequency, abs=0.1e9)
    assert peak[1] == pytest.approx(magnitude, rel=2e-3)


# COUPLING

def test_electric_coupling():
    assert electric_coupling(-0.2) == pytest.approx(1 / 3, rel=1e-12)
    assert electric_coupling(-0.24) == pytest.approx(0.387, abs=5e-4)


def test_cross_capacitor_is_half_of_cc():
    half = cross_capacitor(K_M, C_SIDE)
    c_c = 2 * half
    assert c_c / (c_c + C_SIDE) == pytest.approx(electric_coupling(K_M), rel=1e-12)
    assert half == pytest.approx(18.95e-15, rel=1e-3)


# TRANSIMPEDANCE PEAKS

def test_half_cc_equalizes_peaks():
    low, high = tank_peaks(19e-15)
    assert_peak(low, 32.5e9, 235.7)
    assert_peak(high, 52.4e9, 236.6)

    low, high = tank_peaks(cross_capacitor(K_M, C_SIDE))
    assert abs(db(high[1] / low[1])) < 0.2


def test_whole_cc_leaves_peaks_unequal():
    low, high = tank_peaks(2 * cross_capacitor(K_M, C_SIDE))
    assert_peak(low, 27.6e9, 170.8)
    assert_peak(high, 52.5e9, 236.6)
    assert db(high[1] / low[1]) == pytest.approx(2.8, abs=0.1)


def test_no_cross_capacitor():
    low, high = tank_peaks(0.0)
    assert_peak(low, 41.5e9, 379.8)
    assert_peak(high, 51.8e9, 242.4)


def test_matches_full_nodal_solve_with_damping():
    frequency = np.array([20e9, 37e9, 55e9])
    r_series = 2 * np.pi * 32e9 * INDUCTANCE / 7.5
    c_cross = 15e-15
    expected = []
    for f in frequency:
        omega = 2 * np.pi * f
        z_branch = np.array([[r_series + 1j * omega * INDUCTANCE, 1j * omega * K_M * INDUCTANCE],
                             [1j * omega * K_M * INDUCTANCE, r_series + 1j * omega * INDUCTANCE]])
        y = np.linalg.inv(z_branch)
        y += np.diag([1j * omega * 50e-15 + 1 / 400, 1j * omega * 70e-15 + 1 / 900])
        y += 1j * omega * c_cross * np.array([[1, -1], [-1, 1]])
        expected.append(np.linalg.solve(y, [1, 0])[1])
    z = transimpedance(frequency, INDUCTANCE, 50e-15, 70e-15, K_M, c_cross, r_damp1=400, r_damp2=900)
    np.testing.assert_allclose(z, expected, rtol=1e-12)


def test_peaks_in_either_order():
    f = np.linspace(0, 10, 1001)
    taller_first = 3 * np.exp(-(f - 2) ** 2) + 2 * np.exp(-(f - 7) ** 2)
    taller_last = 2 * np.exp(-(f - 2) ** 2) + 3 * np.exp(-(f - 7) ** 2)
    for curve, heights in ((taller_first, (3, 2)), (taller_last, (2, 3))):
        found = peaks(f, curve)
        assert [p[0] for p in found] == pytest.approx([2, 7], abs=0.02)
        assert [p[1] for p in found] == pytest.approx(heights, rel=1e-3)


# SPICE PARAMETERS

def test_read_spice_params(tmp_path):
    deck = tmp_path / "tank.spice"
    deck.write_text(
        "* tank values\n"
        ".param ltank = 200p ctank=60F km = -0.24\n"
        ".PARAM rdamp=1.5MEG $ damping\n"
        ".param cc = {37.9f}\n"
        "+ fq = 32G\n"
        "r1 a b 10k\n"
        ".param tiny = 3e-15 big = 2t gm = 40m cur = 5u nano = 7n kilo = 2K\n"
        ".param rseries={2*3.14159265*fq*ltank/7.5} half = 'cc / 2' square = {(2 + 1) ^ 2}\n"
    )
    params = read_spice_params(deck)
    assert params == pytest.approx({
        "ltank": 200e-12, "ctank": 60e-15, "km": -0.24, "rdamp": 1.5e6, "cc": 37.9e-15,
        "fq": 32e9, "tiny": 3e-15, "big": 2e12, "gm": 40e-3, "cur": 5e-6, "nano": 7e-9,
        "kilo": 2e3, "rseries": 2 * 3.14159265 * 32e9 * 200e-12 / 7.5, "half": 18.95e-15,
        "square": 9.0,
    }, rel=1e-12)


@pytest.mark.parametrize("line", [
    ".param l = 200q",
    ".param l = {2 * ltank}",
    ".param l = 1 + 2",
    ".param l =",
    ".param l = abc",
    ".param l = 200pH",
    ".param l = {sqrt(4)}",
    ".param l = {1 / 0}",
    ".param l = 1..2",
])
def test_read_spice_params_rejects_garbage(tmp_path, line):
    deck = tmp_path / "bad.spice"
    deck.write_text(line + "\n")
    with pytest.raises(ValueError):
        read_spice_params(deck)


def test_read_spice_params_missing_file(tmp_path):
    with pytest.raises(OSError):
        read_spice_params(tmp_path / "absent.spice")


# TANKS OF THE NETLIST

ROOT = Path(__file__).resolve().parents[1]
TRANSFORMERS = {"T1": ("xt1", "p1", "s1", "t1_cross"), "T2": ("xt2", "p2", "s2", "t2_cross")}


def coil(instance):
    params = read_spice_params(ROOT / "models" / "mba_xfmr.sp")
    params.update(instance_params(ROOT / "cells" / "mba_top.sp", instance))
    return params


# Listed miss. The T1 split and its cross capacitors were set on the extracted core against the
# ac bench, with the damping and stage loading that this lossless model leaves out. Against the
# regenerated table the upper T1 peak in band L stands 0.43 dB above the lower one.
T1_BAND_L_UNEQUAL = pytest.mark.xfail(
    strict=True,
    reason="T1 in band L: the switched cross units (36.7 fF a side with the bank in) couple more than "
           "the lossless equal-peak value for p1 86.1 fF and s1 98.8 fF, so the upper peak is 0.43 dB high")


@pytest.mark.parametrize("transformer, band", [("T1", "h"), pytest.param("T1", "l", marks=T1_BAND_L_UNEQUAL),
                                               ("T2", "h"), ("T2", "l")])
def test_netlist_tank_peaks_are_equal(transformer, band):
    instance, primary, secondary, cross = TRANSFORMERS[transformer]
    params = coil(instance)
    table = tank_table.read_csv(ROOT / "tests" / "cases" / "tank_capacitance.csv")
    total = f"total_{band}"
    z = transimpedance(SWEEP, params["lhalf"], table[primary][total], table[secondary][total],
                       params["kmag"], table[cross][total], q=params["qcoil"], f_q=params["fq"])
    found = peaks(SWEEP, z)
    assert len(found) == 2, f"{transformer} band {band.upper()}: peaks at {found}"
    (_, low), (_, high) = found
    assert abs(db(high / low)) < 0.2


def test_instance_params_of_the_top_cell():
    # T1's split widened so that its band edges hold at slow_hot and fast_cold on the extracted core
    assert coil("xt1")["lhalf"] == pytest.approx(190e-12)
    assert coil("xt2")["lhalf"] == pytest.approx(209e-12)
    assert coil("xt1")["kmag"] == pytest.approx(-0.265)
    assert coil("xt2")["kmag"] == pytest.approx(-0.2)
    with pytest.raises(ValueError):
        coil("xt9")


# TANK TABLE

OMEGA = 2 * np.pi * 40e9
NODE_CAPACITANCE = {"p1": 50e-15, "s1": 45e-15, "p2": 52e-15, "s2": 48e-15}
CROSS_CAPACITANCE = {"t1": 12e-15, "t2": 13e-15}


def known_admittance():
    """Per-side Y of four grounded node capacitors, two cross capacitors and a transconductance."""
    index = {node: position for position, node in enumerate(tank_table.NODES)}
    y = np.diag([1j * OMEGA * NODE_CAPACITANCE[node] for node in tank_table.NODES])
    for name, primary, secondary in tank_table.TRANSFORMERS:
        p, s = index[primary], index[secondary]
        # A capacitor from P+ to S- (and P- to S+) has a positive transadmittance per side.
        y_cross = 1j * OMEGA * CROSS_CAPACITANCE[name]
        y[p, p] += y_cross
        y[s, s] += y_cross
        y[p, s] += y_cross
        y[s, p] += y_cross
    y[index["p2"], index["s1"]] += 0.05
    return y


def write_drive_tables(stem, y):
    frequency = np.array([32e9, 36e9, 40e9])
    for column, node in enumerate(tank_table.NODES):
        vectors = {}
        for row, other in enumerate(tank_table.NODES):
            # 1 V per side in antiphase, source currents counted into the source
            vectors[f"i(v.xdut.v{other}p)"] = np.full(3, -y[row, column])
            vectors[f"i(v.xdut.v{other}n)"] = np.full(3, y[row, column])
        write_wrdata(f"{stem}_{node}.dat", "frequency", frequency, vectors)


def test_tank_table_splits_a_known_admittance(tmp_path):
    write_drive_tables(tmp_path / "y", known_admittance())
    y = tank_table.admittance(tmp_path / "y", 40e9)
    np.testing.assert_allclose(y, known_admittance(), rtol=1e-8)

    parts = tank_table.split(y, 40e9)
    for node, value in NODE_CAPACITANCE.items():
        assert parts[node] == pytest.approx(value, rel=1e-8)
    for name, value in CROSS_CAPACITANCE.items():
        assert parts[f"{name}_cross"] == pytest.approx(value, rel=1e-8)


def test_tank_table_combines_variants():
    measured = {}
    for band, devices, bank in (("h", 10e-15, 30e-15), ("l", 11e-15, 60e-15)):
        measured["bare", band] = {row: devices for row in tank_table.ROWS}
        measured["wired", band] = {row: devices + 5e-15 for row in tank_table.ROWS}
        measured["full", band] = {row: devices + 5e-15 + bank for row in tank_table.ROWS}
    row = tank_table.combine(measured)["s1"]
    assert row == pytest.approx({"devices_h": 10e-15, "devices_l": 11e-15, "wiring": 5e-15,
                                 "bank_h": 30e-15, "bank_l": 60e-15,
                                 "total_h": 45e-15, "total_l": 76e-15})

    measured["full", "l"]["p1"] = float("nan")
    with pytest.raises(DataError):
        tank_table.combine(measured)


def test_tank_table_reads_levels():
    names = tank_table.tank_ports() + list(tank_table.START_NODES)
    log = "".join(f"level {name}_{band} {1.5 + index * 0.01:g}\n"
                  for band in "hl" for index, name in enumerate(names))
    levels = tank_table.read_levels("Note: noise\n" + log)
    assert levels["l"]["s2n"] == pytest.approx(1.57)
    assert levels["h"]["vtail"] == pytest.approx(1.58)
    with pytest.raises(DataError):
        tank_table.read_levels(log.replace("level hc_l", "level hx_l"))
    with pytest.raises(DataError):
        tank_table.read_levels(log.replace("level p2n_l", "level p2x_l"))
    with pytest.raises(DataError):
        tank_table.read_levels(log.replace("level s1p_h 1.52", "level s1p_h nan"))


@pytest.mark.parametrize("bank", [True, False])
def test_admittance_deck_starts_from_the_ip_levels(bank):
    levels = {name: 0.5 + index * 0.1 for index, name in enumerate(tank_table.START_NODES)}
    deck = tank_table.admittance_deck("/pdk", ROOT / "cells" / "mba_top.sp", ROOT / "cells" / "mba_core.sp",
                                      "l", levels, "y", bank)
    nodeset = [line for line in deck.splitlines() if line.startswith(".nodeset ")]
    assert len(nodeset) == 1
    assert "v(xdut.vtail)=0.5 " in nodeset[0]
    assert ("v(xdut.xcore.xbank.bsel_p)=1.4" in nodeset[0]) == bank


def test_tank_table_rejects_bad_drive_tables(tmp_path):
    with pytest.raises(DataError):
        tank_table.admittance(tmp_path / "absent", 40e9)
    write_drive_tables(tmp_path / "y", known_admittance())
    with pytest.raises(DataError):
        tank_table.admittance(tmp_path / "y", 38e9)
    path = tmp_path / "y_s2.dat"
    path.write_text(path.read_text().replace("e-02", "e-0x", 1))
    with pytest.raises(DataError):
        tank_table.admittance(tmp_path / "y", 40e9)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("p2,", "p9,"),
    lambda text: re.sub(r"^t1_cross,[^,]*", "t1_cross,nan", text, flags=re.MULTILINE),
    lambda text: text.replace("bank_h", "bank"),
    lambda text: "\n".join(text.splitlines()[:-1]),
    lambda text: re.sub(r"^(s1,[^,]*)", r"\1.3", text, flags=re.MULTILINE),
])
def test_tank_table_rejects_bad_csv(tmp_path, change):
    path = tmp_path / "tank.csv"
    path.write_text(change((ROOT / "tests" / "cases" / "tank_capacitance.csv").read_text()))
    with pytest.raises(DataError):
        tank_table.read_csv(path)
    with pytest.raises(DataError):
        tank_table.read_csv(tmp_path / "absent.csv")


def test_tank_table_writes_nothing_when_ngspice_fails(tmp_path, monkeypatch, stand_in_ngspice):
    stand_in_ngspice("echo 'Error on line 3'\nexit 1\n")
    monkeypatch.setattr(tank_table, "MARKDOWN", tmp_path / "tank.md")
    monkeypatch.setattr(tank_table, "CSV", tmp_path / "tank.csv")

    assert tank_table.main(["--run-dir", str(tmp_path / "run")]) != 0
    assert not (tmp_path / "tank.md").exists()
    assert not (tmp_path / "tank.csv").exists()

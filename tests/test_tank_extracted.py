import math

import numpy as np
import pytest

from mikrobandamp import tank_extracted
from mikrobandamp.ngspice_data import DataError

OMEGA = 2 * np.pi * 40e9
TANKS = {"p1": 70e-15, "s1": 88e-15, "p2": 72e-15, "s2": 71e-15}
LOSS = {"p1": 0.3e-3, "s1": 1.7e-3, "p2": 3.9e-3, "s2": 3.1e-3}
CROSS = {"t1": 22e-15, "t2": 16e-15}


def known_admittance():
    """Per-side Y of four lossy tank capacitors and two cross capacitors from P+ to S-."""
    nodes = tank_extracted.NODES
    y = np.diag([LOSS[node] + 1j * OMEGA * TANKS[node] for node in nodes]).astype(complex)
    for name, primary, secondary in (("t1", 0, 1), ("t2", 2, 3)):
        # P+ to S- seen from the S+ side: the driven P+ pushes current into S+ through -1 times S-
        cross = 1j * OMEGA * CROSS[name]
        y[primary, primary] += cross
        y[secondary, secondary] += cross
        y[primary, secondary] += cross
        y[secondary, primary] += cross
    return y


def test_tank_parts_of_a_known_admittance():
    parts = tank_extracted.tank_parts(known_admittance(), 40e9)
    for node, capacitance in TANKS.items():
        assert parts[node][0] == pytest.approx(capacitance, rel=1e-9)
        assert parts[node][1] == pytest.approx(LOSS[node], rel=1e-9)
    assert parts["t1_cross"][0] == pytest.approx(CROSS["t1"], rel=1e-9)
    assert parts["t2_cross"][0] == pytest.approx(CROSS["t2"], rel=1e-9)


def test_tank_parts_reject_a_garbled_admittance():
    with pytest.raises(DataError):
        tank_extracted.tank_parts(np.zeros((3, 3)), 40e9)
    y = known_admittance()
    y[1, 2] = np.nan
    with pytest.raises(DataError):
        tank_extracted.tank_parts(y, 40e9)


def linear_bank(scale, slope_high, slope_low):
    """Band H and band L capacitance of each group, linear in the switched area factor."""
    return {group: (60e-15 + slope_high * scale, 50e-15 + slope_low * scale) for group in tank_extracted.GROUPS}


@pytest.mark.parametrize("scales", [(1.0, 1.45), (1.45, 1.0)])
def test_step_scale_finds_the_known_factor(scales):
    slope_high, slope_low = 5e-15, 60e-15
    first = linear_bank(scales[0], slope_high, slope_low)
    second = linear_bank(scales[1], slope_high, slope_low)
    expected = (tank_extracted.STEP * 60e-15 - 50e-15) / (slope_low - tank_extracted.STEP * slope_high)
    for factor in tank_extracted.step_scale(first, second, scales).values():
        assert factor == pytest.approx(expected, rel=1e-9)
    high, low = linear_bank(expected, slope_high, slope_low)["p1"]
    assert low / high == pytest.approx(1 / 0.8 ** 2, rel=1e-9)


def test_step_scale_rejects_missing_or_flat_runs():
    first = linear_bank(1.0, 5e-15, 60e-15)
    second = dict(first)
    with pytest.raises(DataError):
        tank_extracted.step_scale(first, second, (1.0, 1.45))
    del second["s2"]
    with pytest.raises(DataError):
        tank_extracted.step_scale(first, second, (1.0, 1.45))


def test_scaled_cells_touches_only_switched_mims():
    text = "\n".join([
        "X1 xbank_p1_switch_a p1p cap_cmim l=3.62u w=3.62u",
        "X2 xbank_t2_cross_n_b s2p cap_cmim l=2.99u w=2.99u",
        "X3 p1p s1n cap_cmim l=2.335u w=2.335u",
        "X4 xbank_p1_switch_a enable_l xbank_p1_switch_b gnd sg13_lv_nmos w=3.2u l=0.13u"])
    lines = tank_extracted.scaled_cells(text, 4.0).splitlines()
    assert lines[0].endswith("l=7.24u w=7.24u")
    assert lines[1].endswith("l=5.98u w=5.98u")
    assert lines[2:] == text.splitlines()[2:]
    with pytest.raises(DataError):
        tank_extracted.scaled_cells(lines[2], 4.0)


def test_probe_top_replaces_both_transformers():
    top = "\n".join([".subckt mba_top inp inn outp outn bsel iref vcc vddl gnd",
                     "Xcore inp inn p1p p1n s1p s1n p2p p2n outp outn vb1 vcasc vtail bsel vddl gnd mba_core",
                     "XT1 p1p p1n vcc s1p s1n cts1 mba_xfmr lhalf=197p kmag=-0.235",
                     "XT2 p2p p2n ctp2 outp outn cts2 mba_xfmr lhalf=220p kmag=-0.206",
                     ".ends mba_top"])
    text, coils = tank_extracted.probe_top(top)
    assert coils == {"xt1": pytest.approx(197e-12), "xt2": pytest.approx(220e-12)}
    assert "mba_xfmr" not in text
    assert text.count("Lfeed_") == 8
    assert text.splitlines()[0].endswith("gnd p1p p1n s1p s1n p2p p2n")
    with pytest.raises(DataError):
        tank_extracted.probe_top(top.replace("XT2", "* XT2"))


def test_split_run_rejects_a_deck_without_sections(tmp_path):
    (tmp_path / "run.sp").write_text("* no subcircuits here\n.end\n")
    with pytest.raises(DataError):
        tank_extracted.split_run(tmp_path)

from pathlib import Path

import numpy as np
import pytest

from mikrobandamp import contributions
from mikrobandamp.ngspice_data import DataError

CASE = Path(__file__).resolve().parent / "cases" / "noise_groups"

# Output noise power of each device of the case, in units of 1e-18 V^2/Hz, and its group
DEVICES = {
    "onoise_rsrcp": (10, "source"),
    "onoise_rsrcn": (10, "source"),
    "onoise_r.xdut.xcore.x0.r1": (1, "input feed"),
    "onoise_n.xdut.xcore.x1.nr1": (2, "input feed"),
    "onoise_q.xdut.xcore.x2.qnpn13g2": (16, "stage-1 input HBTs"),
    "onoise_r.xdut.xcore.x2.rsub": (1, "stage-1 input HBTs"),
    "onoise_q.xdut.xcore.x3.qnpn13g2": (8, "stage-1 input HBTs"),
    "onoise_r.xdut.xcore.x20.r1": (0.5, "stage-1 input HBTs"),
    "onoise_n.xdut.xcore.x4.nr1": (6, "stage-1 degeneration"),
    "onoise_q.xdut.xcore.x5.qnpn13g2": (7, "stage-1 cascodes"),
    "onoise_q.xdut.xcore.x6.qnpn13g2": (5, "stage-1 cascodes"),
    "onoise_q.xdut.xcore.x7.qnpn13g2": (0.5, "stage-1 tail"),
    "onoise_n.xdut.xcore.x8.nr1": (0.5, "stage-1 tail"),
    "onoise_r.xdut.xcore.x9.r1": (1, "T1 and its bank"),
    "onoise_n.xdut.xcore.x10.nsg13_lv_nmos": (1, "T1 and its bank"),
    "onoise_n.xdut.xcore.x11.nr1": (1, "T1 and its bank"),
    "onoise_r.xdut.xt1.rp1": (3, "T1 and its bank"),
    "onoise_n.xdut.xrctp1.nr1": (2, "T1 and its bank"),
    "onoise_q.xdut.xcore.x12.qnpn13g2": (9, "stage 2"),
    "onoise_q.xdut.xcore.x13.qnpn13g2": (4, "stage 2"),
    "onoise_n.xdut.xcore.x14.nr1": (2, "stage 2"),
    "onoise_n.xdut.xcore.x15.nr1": (3, "T2 and its bank"),
    "onoise_r.xdut.xcore.x16.r1": (1, "T2 and its bank"),
    "onoise_r.xdut.xt2.rs1": (2, "T2 and its bank"),
    "onoise_n.xdut.xrctp2.nr1": (1, "T2 and its bank"),
    "onoise_q.xmix.xqgp.qnpn13g2": (1, "mixer load"),
    "onoise_n.xmix.xrlp.nr1": (1, "mixer load"),
    "onoise_n.xdut.xcore.x17.nsg13_lv_nmos": (0.25, "bias"),
    "onoise_n.xdut.xcore.x18.nsg13_lv_pmos": (0.25, "bias"),
    "onoise_r.xdut.xcore.x19.r1": (0.5, "bias"),
    "onoise_q.xdut.xbias.xqref.qnpn13g2": (1, "bias"),
    "onoise_r.xdut.xcore.rfloat0": (0.01, "floating metal"),
}
# Sources of the two input HBTs, with blanks in one name as the OSDI models write them
SOURCES = {
    "onoise_q.xdut.xcore.x2.qnpn13g2": {"rb": 4, "rbi": 4, "rbp": 2, "ic": 5, "ib": 0.5, "re": 0.5},
    "onoise_q.xdut.xcore.x3.qnpn13g2": {"rb": 2, "rbi": 2, "ic": 4},
    "onoise_n.xdut.xcore.x1.nr1": {"body thermal noise": 2},
}
TOTAL = 101.51
EXPECTED = {"source": 20, "input feed": 3, "stage-1 input HBTs": 25.5, "stage-1 degeneration": 6,
            "stage-1 cascodes": 12, "stage-1 tail": 1, "T1 and its bank": 8, "stage 2": 15,
            "T2 and its bank": 7, "mixer load": 2, "bias": 2, "floating metal": 0.01,
            "base resistance": 12, "parasitic base resistance": 2, "shot": 9.5, "other": 2}


def spectra(scale=None):
    """Names and values of a noise plot with the case's devices at every point."""
    scale = scale or {}
    frequency = np.linspace(24e9, 50e9, 27)
    vectors = {"frequency": frequency, "inoise_spectrum": np.full_like(frequency, 2e-9)}
    for name, (power, _) in DEVICES.items():
        vectors[name] = np.full_like(frequency, np.sqrt(power * scale.get(name, 1) * 1e-18))
        for source, part in SOURCES.get(name, {}).items():
            vectors[f"{name}_{source}"] = np.full_like(frequency, np.sqrt(part * 1e-18))
    vectors["onoise_spectrum"] = np.full_like(frequency, np.sqrt(TOTAL * 1e-18))
    return list(vectors), np.column_stack(list(vectors.values()))


def write_raw(path, names, values):
    lines = ["Title: case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(values):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def case():
    leaves = contributions.flatten(*contributions.read_netlist(CASE / "run.sp"))
    return leaves, contributions.group_leaves(leaves)


# KNOWN ANSWERS

def test_every_case_device_lands_in_its_group(case):
    leaves, groups = case
    for vector, (_, group) in DEVICES.items():
        assert groups[contributions.device_of(vector, leaves)] == group, vector


def test_shares_add_up_by_group(case, tmp_path):
    names, values = contributions.read_raw(write_raw(tmp_path / "case.raw", *spectra()))
    result = contributions.shares(names, values, 3, *case)
    for group, power in EXPECTED.items():
        assert result[group] == pytest.approx(power / TOTAL, rel=1e-6), group


def test_rawfile_keeps_names_with_blanks(tmp_path):
    names, values = contributions.read_raw(write_raw(tmp_path / "case.raw", *spectra()))
    assert "onoise_n.xdut.xcore.x1.nr1_body thermal noise" in names
    totals, sources = contributions.split_sources(names)
    assert "onoise_n.xdut.xcore.x1.nr1" in totals
    assert len(sources["onoise_q.xdut.xcore.x2.qnpn13g2"]) == 6


@pytest.mark.parametrize("peak", [5, 20])
def test_worst_point_is_the_highest_noise_figure_in_band(tmp_path, peak):
    names, values = spectra()
    values[:, 1] = 2e-9
    values[peak, 1] = 3e-9
    values[25 - peak, 1] = 2.5e-9
    band = (values[0, 0], values[-1, 0])
    index, frequency, _ = contributions.worst_point(names, values, 85, band)
    assert index == peak and frequency == values[peak, 0]


def test_variant_deck_asks_for_device_noise_and_rawfiles():
    text = contributions.variant_deck((CASE / "run.sp").read_text())
    assert text.count("noise v(outp,outn) vemf lin 105 24g 50g 1\n") == 2
    assert "write contributions_h.raw" in text and "write contributions_l.raw" in text
    assert "set filetype=ascii" in text


# FAILURES

def test_sum_off_by_more_than_a_tenth_of_a_percent_fails(case, tmp_path):
    names, values = spectra({"onoise_q.xdut.xcore.x5.qnpn13g2": 1.02})
    with pytest.raises(DataError, match="adds up"):
        contributions.shares(names, values, 3, *case)


def test_device_in_no_group_fails(tmp_path):
    netlist = (CASE / "cells.spice").read_text().replace(
        "Rfloat0 net_12_3 0 1e15", "Rfloat0 net_12_3 0 1e15\nX21 net_12_3 net_99 gnd rppd l=1u w=1u b=0")
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "run.sp").write_text((CASE / "run.sp").read_text())
    leaves = contributions.flatten(*contributions.read_netlist(tmp_path / "run.sp"))
    names, values = spectra()
    names.insert(2, "onoise_n.xdut.xcore.x21.nr1")
    values = np.insert(values, 2, 0.0, axis=1)
    with pytest.raises(DataError, match="in no group"):
        contributions.shares(names, values, 3, leaves, contributions.group_leaves(leaves))


@pytest.mark.parametrize("damage", ["count", "value", "names"])
def test_garbled_rawfile_fails(tmp_path, damage):
    path = write_raw(tmp_path / "case.raw", *spectra())
    text = path.read_text()
    if damage == "count":
        text = text.replace("No. Points: 27", "No. Points: 28")
    elif damage == "value":
        text = text.replace("\t2.000000000000000e-09", "\tnan", 1)
    else:
        text = text.replace("\t3\t", "\t4\t", 1)
    path.write_text(text)
    with pytest.raises(DataError):
        contributions.read_raw(path)


def test_deck_without_its_noise_sweeps_fails():
    with pytest.raises(DataError, match="two noise sweeps"):
        contributions.variant_deck("* deck\n.control\nop\n.endc\n.end\n")


def test_missing_run_folder_fails(tmp_path, capsys):
    assert contributions.main([str(tmp_path / "none"), str(tmp_path / "work")]) == 1
    assert "error" in capsys.readouterr().err

import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "op_count"
HEADER = CASE / "header.sp"
CELLS = CASE / "cells"
MERGED = [CASE / "merged.sp", CELLS / "mba_top.sp"]

spec = importlib.util.spec_from_file_location("op_bench", ROOT / "benches" / "op.py")
op = importlib.util.module_from_spec(spec)
spec.loader.exec_module(op)

from mikrobandamp import ngspice  # noqa: E402
from mikrobandamp.ngspice_data import DataError  # noqa: E402

# Known answers of the case. Schematic: bias 1 + 2 HBTs, four stage pairs
# (one of them placed with m=3 standing for three) of 4 HBTs and 2 + 2 + 4 + 2
# emitters. The merged netlist keeps the emitters in 12 devices.
SCHEMATIC_DEVICES = 19
MERGED_DEVICES = 12
EMITTERS = 43

# Node levels for the merged netlist's HBTs, so its VCE are known
NODES = {"vcc": 2.5, "vddl": 1.2, "iref": 0.8, "xdut.vtail": 0.7, "outp": 2.4, "outn": 2.45,
         "xdut.xcore.stage_cp": 2.0, "xdut.xcore.stage_cn": 2.05, "xdut.xcore.stage_tail": 0.9,
         "xdut.xcore.spare_cp": 2.1, "xdut.xcore.spare_cn": 2.2, "xdut.xcore.spare_tail": 0.8,
         "xdut.cts1": 1.21, "xdut.cts2": 1.43}


def listing(folder, cells):
    ngspice.run(folder, "count.sp", op.deck(HEADER, cells))
    return folder / "listing.txt"


@pytest.fixture(scope="module")
def merged_listing(tmp_path_factory):
    return listing(tmp_path_factory.mktemp("merged"), MERGED)


def edited_listing(folder, source, old, new):
    text = Path(source).read_text()
    assert old in text
    (folder / "listing.txt").write_text(text.replace(old, new))
    return folder / "listing.txt"


def write_band(path, nodes=NODES, supply_current=2e-3, drift=0.0):
    time = np.linspace(op.TSTOP - 2 * op.WINDOW - 0.1e-9, op.TSTOP, 400)
    vectors = {name: np.full_like(time, value) for name, value in nodes.items()}
    vectors["vcc#branch"] = -supply_current * (1 + drift * (time - time[0]) / (time[-1] - time[0]))
    vectors["vddl#branch"] = np.full_like(time, -1e-4)
    names = ["time"] + list(vectors)
    columns = np.column_stack([time] + list(vectors.values()))
    np.savetxt(path, columns, fmt="% .10e", header=" ".join(names), comments=" ")


def good_run(folder, merged_listing):
    shutil.copy(merged_listing, folder / "listing.txt")
    for band in op.BANDS:
        write_band(folder / f"tran_{band}.txt")


# COUNTS FROM NGSPICE

def test_schematic_emitters_as_ngspice_places_them(tmp_path):
    assert op.schematic_emitters(tmp_path, HEADER, CELLS) == EMITTERS


def test_listing_gives_each_hbt_with_terminals_multiplier_and_emitters(tmp_path):
    devices = {device.name: device for device in op.read_listing(listing(tmp_path, sorted(CELLS.glob("*.sp"))))}
    assert len(devices) == 10
    assert sum(device.multiplier for device in devices.values()) == SCHEMATIC_DEVICES
    mirror = devices["q.xdut.xbias.xqmir.qnpn13g2"]
    assert (mirror.collector, mirror.emitter, mirror.multiplier, mirror.emitters) == ("xdut.vtail", "0", 2, 1)
    tail = devices["q.xdut.xcore.xstage.xqt.qnpn13g2"]
    assert (tail.collector, tail.multiplier, tail.emitters) == ("xdut.xcore.xstage.tail", 3, 4)
    assert not any(name.startswith("q.xmix.") for name in devices)


def test_merged_netlist_keeps_the_emitters_but_not_the_devices(merged_listing):
    devices = op.read_listing(merged_listing)
    assert op.emitter_count(devices) == EMITTERS
    assert sum(device.multiplier for device in devices) == MERGED_DEVICES
    op.check_counts(devices, EMITTERS, MERGED_DEVICES)


@pytest.mark.parametrize("units, found", [(5, EMITTERS + 1), (3, EMITTERS - 1)])
def test_emitter_mismatch_fails_either_way(tmp_path, units, found):
    netlist = tmp_path / "merged.sp"
    netlist.write_text(MERGED[0].read_text().replace("X9 spare_tail vtail gnd gnd npn13G2 Nx=4",
                                                     f"X9 spare_tail vtail gnd gnd npn13G2 Nx={units}"))
    devices = op.read_listing(listing(tmp_path, [netlist, MERGED[1]]))
    with pytest.raises(DataError, match=f"has {found} HBT emitters, the schematic {EMITTERS}"):
        op.check_counts(devices, EMITTERS, MERGED_DEVICES)


@pytest.mark.parametrize("netlist_devices", [MERGED_DEVICES + 1, MERGED_DEVICES - 1])
def test_device_mismatch_fails_either_way(merged_listing, netlist_devices):
    devices = op.read_listing(merged_listing)
    with pytest.raises(DataError, match=f"placed {MERGED_DEVICES} HBTs"):
        op.check_counts(devices, EMITTERS, netlist_devices)


def test_schematic_with_an_undefined_cell_fails(tmp_path):
    shutil.copytree(CELLS, tmp_path / "cells")
    core = tmp_path / "cells" / "mba_core.sp"
    core.write_text(core.read_text().replace("vcc gnd mba_pair          ;", "vcc gnd mba_pair_spare    ;"))
    with pytest.raises(DataError, match="ngspice"):
        op.schematic_emitters(tmp_path / "run", HEADER, tmp_path / "cells")


@pytest.mark.parametrize("old, new, message", [
    (":npn13g2_nx_vbic dtemp", ":npn13g2l_nx_vbic dtemp", "not an npn13G2"),
    ("level=9 ikf=", "level=9 ikr=", "no ikf"),
    ("ikf=    8.999999999999999e-03", "ikf=    7.875e-03", "Nx of"),
    ("ikf=    8.999999999999999e-03", "ikf=    9.0e-03.5", "SPICE value"),
    ("m=1\n", "m=0\n", "m of"),
    ("q.xdut.xcore.x9.qnpn13g2 xdut.xcore.spare_tail xdut.vtail 0 xdut.xcore.x9.s1 xdut.xcore.x9.t",
     "q.xdut.xcore.x9.qnpn13g2", "cannot read the device line"),
])
def test_garbled_listing_fails(tmp_path, merged_listing, old, new, message):
    with pytest.raises(ValueError, match=message):
        op.read_listing(edited_listing(tmp_path, merged_listing, old, new))


@pytest.mark.parametrize("text", ["", "Error: unknown subckt: xdut\nno simulations run!\n"])
def test_listing_without_netlist_lines_fails(tmp_path, text):
    (tmp_path / "listing.txt").write_text(text)
    with pytest.raises(DataError, match="expanded listing"):
        op.read_listing(tmp_path / "listing.txt")


def test_missing_listing_fails(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        op.read_listing(tmp_path / "listing.txt")


# COUNT OF THE NETLIST

def test_netlist_count_multiplies_down_the_hierarchy():
    assert op.netlist_count(sorted(CELLS.glob("*.sp"))) == SCHEMATIC_DEVICES
    assert op.netlist_count(MERGED) == MERGED_DEVICES


@pytest.mark.parametrize("old, new, message", [
    ("mba_pair m=3", "mba_pair m={npairs}", "unknown name"),
    ("mba_pair m=3", "mba_pair m=1.5", "m of xstage"),
    (".ends mba_pair", "", "mba_pair has no .ends"),
    ("XQt tail vtail gnd gnd npn13G2 Nx=4", ".subckt mba_bias a b c d\n.ends", "inside another"),
    ("Xcasc outp outn cp cn vcc gnd mba_cascode", "Xcasc outp outn cp cn vcc gnd mba_pair", "contains itself"),
])
def test_unreadable_netlist_fails(tmp_path, old, new, message):
    shutil.copytree(CELLS, tmp_path / "cells")
    core = tmp_path / "cells" / "mba_core.sp"
    assert old in core.read_text()
    core.write_text(core.read_text().replace(old, new))
    with pytest.raises(ValueError, match=message):
        op.netlist_count(sorted((tmp_path / "cells").glob("*.sp")))


def test_netlist_defining_a_cell_twice_fails():
    with pytest.raises(ValueError, match="defined twice"):
        op.netlist_count([MERGED[0], *sorted(CELLS.glob("*.sp"))])


def test_netlist_without_the_top_cell_or_file_fails(tmp_path):
    with pytest.raises(DataError, match="no subcircuit mba_top"):
        op.netlist_count([MERGED[0]])
    with pytest.raises(DataError, match="cannot read"):
        op.netlist_count([MERGED[0], tmp_path / "absent.sp"])


# WORST VCE

@pytest.mark.parametrize("high_band", ["h", "l"])
def test_worst_vce_is_the_highest_in_either_band(high_band):
    low_band = "l" if high_band == "h" else "h"
    per_band = {high_band: {"q.xdut.a": 1.21, "q.xdut.b": 1.43},
                low_band: {"q.xdut.a": 1.38, "q.xdut.b": 0.95}}
    assert op.worst_vce(per_band) == (1.43, "q.xdut.b", high_band)
    per_band = dict(reversed(list(per_band.items())))
    assert op.worst_vce(per_band) == (1.43, "q.xdut.b", high_band)


def test_worst_vce_refuses_nan():
    with pytest.raises(DataError):
        op.worst_vce({"h": {"q.xdut.a": 1.0}, "l": {"q.xdut.a": math.nan}})


# FIGURES

def test_figures_from_good_tables(tmp_path, merged_listing):
    good_run(tmp_path, merged_listing)
    figures = op.figures(tmp_path, EMITTERS, MERGED_DEVICES)
    assert figures["power_mw"] == pytest.approx(2.5 * 2.0 + 1.2 * 0.1)
    assert figures["vce_max_v"] == pytest.approx(2.2 - 0.8)      # x8, spare pair
    assert figures["vce_min_v"] == pytest.approx(2.4 - 2.1)      # x10, spare cascode
    assert figures["cts1_v"] == pytest.approx(1.21)
    assert figures["cts2_v"] == pytest.approx(1.43)


def test_figures_take_the_extreme_vce_and_lowest_tap_level_of_both_bands(tmp_path, merged_listing):
    good_run(tmp_path, merged_listing)
    write_band(tmp_path / "tran_l.txt", nodes=dict(NODES, **{"xdut.xcore.spare_tail": 0.7, "xdut.cts1": 1.11}))
    figures = op.figures(tmp_path, EMITTERS, MERGED_DEVICES)
    assert figures["vce_max_v"] == pytest.approx(2.2 - 0.7)
    assert figures["cts1_v"] == pytest.approx(1.11)


def test_row_dummies_stay_out_of_the_vce(tmp_path):
    write_band(tmp_path / "tran_h.txt")
    devices = [op.Device("q.live", "outp", "xdut.xcore.stage_cp", 1, 1), op.Device("q.dummy", "0", "0", 1, 1)]
    power, vce, levels = op.band_results(tmp_path / "tran_h.txt", devices)
    assert vce == {"q.live": pytest.approx(2.4 - 2.0)}


def test_figures_check_the_counts(tmp_path, merged_listing):
    good_run(tmp_path, merged_listing)
    with pytest.raises(DataError, match="emitters"):
        op.figures(tmp_path, EMITTERS + 1, MERGED_DEVICES)
    with pytest.raises(DataError, match="placed"):
        op.figures(tmp_path, EMITTERS, MERGED_DEVICES - 1)


@pytest.mark.parametrize("damage", ["missing_listing", "garbled_listing", "missing_band",
                                    "truncated_table", "missing_node", "missing_tap", "nan", "drifting"])
def test_bad_ngspice_output_fails(tmp_path, merged_listing, damage):
    good_run(tmp_path, merged_listing)
    table = tmp_path / "tran_l.txt"
    if damage == "missing_listing":
        (tmp_path / "listing.txt").unlink()
    elif damage == "garbled_listing":
        (tmp_path / "listing.txt").write_text("Error: unknown subckt: xdut\nno simulations run!\n")
    elif damage == "missing_band":
        table.unlink()
    elif damage == "truncated_table":
        lines = table.read_text().splitlines()
        table.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    elif damage == "missing_node":
        write_band(table, nodes={name: value for name, value in NODES.items() if name != "iref"})
    elif damage == "missing_tap":
        write_band(table, nodes={name: value for name, value in NODES.items() if name != "xdut.cts2"})
    elif damage == "nan":
        write_band(table, nodes=dict(NODES, **{"xdut.xcore.stage_cp": math.nan}))
    elif damage == "drifting":
        write_band(table, drift=0.2)
    with pytest.raises(DataError):
        op.figures(tmp_path, EMITTERS, MERGED_DEVICES)


# COMMAND

def test_command_prints_no_figures_when_ngspice_writes_nothing(tmp_path, monkeypatch, capsys, stand_in_ngspice):
    stand_in_ngspice("echo 'Circuit: stand-in'\nexit 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(MERGED[0]))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    assert op.main(["--cells", str(CELLS)]) != 0
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "listing.txt" in output.err

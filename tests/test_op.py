import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "op_count"

spec = importlib.util.spec_from_file_location("op_bench", ROOT / "benches" / "op.py")
op = importlib.util.module_from_spec(spec)
spec.loader.exec_module(op)

from mikrobandamp.ngspice_data import DataError  # noqa: E402

# Terminal voltages of the IP HBTs in the stored listing
NODES = {"vcc": 2.5, "vddl": 1.2, "iref": 0.79, "xdut.xbias.etap": 0.66,
         "xdut.xcore.cp": 2.35, "xdut.xcore.cn": 2.30, "xdut.xcore.xpair.tail": 0.21,
         "xdut.cts1": 1.21, "xdut.cts2": 1.43}


def write_band(path, nodes=NODES, supply_current=2e-3, drift=0.0):
    time = np.linspace(op.TSTOP - 2 * op.WINDOW - 0.1e-9, op.TSTOP, 400)
    vectors = {name: np.full_like(time, value) for name, value in nodes.items()}
    vectors["vcc#branch"] = -supply_current * (1 + drift * (time - time[0]) / (time[-1] - time[0]))
    vectors["vddl#branch"] = np.full_like(time, -1e-4)
    names = ["time"] + list(vectors)
    columns = np.column_stack([time] + list(vectors.values()))
    np.savetxt(path, columns, fmt="% .10e", header=" ".join(names), comments=" ")


def copy_listing(folder):
    shutil.copy(CASE / "listing.txt", folder / "listing.txt")


# SCHEMATIC COUNT

def test_schematic_count_multiplies_down_the_hierarchy():
    # bias 1 + 2, stage 3 x (2 + 2 + 1 + 1), spare 1 + 1 + 1 + 1
    assert op.schematic_hbt_count(CASE / "cells", CASE / "header.sp") == 25


def test_emitter_count_weighs_each_hbt_by_nx():
    # bias 1 + 2, stage 3 x (4 + 4 + 4 + 2), spare 2 + 2 + 4 + 2
    assert op.schematic_hbt_count(CASE / "cells", CASE / "header.sp", emitters=True) == 55


def test_merged_netlist_keeps_the_emitters_but_not_the_devices(tmp_path):
    # Parallel units merged as an extraction does: the stage pair of two Nx=2
    # devices with m=2 becomes one Nx=4 device a side.
    merged = tmp_path / "merged.spice"
    merged.write_text(".subckt mba_core inp inn outp outn vtail vcc gnd\n"
                      "Xstage inp inn outp outn vtail vcc gnd mba_pair m=3\n"
                      "Xspare outp outn outp outn vtail vcc gnd mba_pair ncell=1\n"
                      ".ends mba_core\n"
                      ".subckt mba_pair inp inn outp outn vtail vcc gnd ncell={nbank}\n"
                      "XQp cp inp tail gnd npn13G2 Nx={2*ncell}\n"
                      "XQn cn inn tail gnd npn13G2 Nx={2*ncell}\n"
                      "XQt tail vtail gnd gnd npn13G2 Nx=4\n"
                      "Xcasc outp outn cp cn vcc gnd mba_cascode\n"
                      ".ends mba_pair\n")
    header = CASE / "header.sp"
    assert op.schematic_hbt_count(CASE / "cells", header, merged, emitters=True) == 55
    assert op.schematic_hbt_count(CASE / "cells", header, merged) == 19


def test_emitter_count_refuses_a_fractional_nx(tmp_path):
    shutil.copytree(CASE / "cells", tmp_path / "cells")
    bias = tmp_path / "cells" / "mba_bias.sp"
    bias.write_text(bias.read_text().replace("XQref iref iref gnd gnd npn13G2 Nx=1", "XQref iref iref gnd gnd npn13G2 Nx=1.5"))
    with pytest.raises(DataError, match="Nx"):
        op.schematic_hbt_count(tmp_path / "cells", CASE / "header.sp", emitters=True)


def test_schematic_count_fails_on_a_cell_without_source(tmp_path):
    shutil.copytree(CASE / "cells", tmp_path / "cells")
    core = tmp_path / "cells" / "mba_core.sp"
    core.write_text(core.read_text().replace("mba_pair ncell=1", "mba_pair_spare ncell=1"))
    with pytest.raises(DataError, match="mba_pair_spare"):
        op.schematic_hbt_count(tmp_path / "cells", CASE / "header.sp")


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


# NGSPICE OUTPUT

def test_listing_gives_the_ip_devices_with_their_terminals():
    devices = op.dut_devices(op.read_listing(CASE / "listing.txt"))
    assert len(devices) == 5
    assert sum(device.multiplier for device in devices) == 6
    tap = next(device for device in devices if device.name == "q.xdut.xbias.xqtap.qnpn13g2")
    assert (tap.collector, tap.emitter, tap.multiplier) == ("vcc", "xdut.xbias.etap", 2.0)


def test_figures_from_good_tables(tmp_path):
    copy_listing(tmp_path)
    for band in op.BANDS:
        write_band(tmp_path / f"tran_{band}.txt")
    figures = op.figures(tmp_path, expected=6)
    assert figures["power_mw"] == pytest.approx(2.5 * 2.0 + 1.2 * 0.1)
    assert figures["vce_max_v"] == pytest.approx(2.35 - 0.21)
    assert figures["cts1_v"] == pytest.approx(1.21)
    assert figures["cts2_v"] == pytest.approx(1.43)


def test_figures_take_the_lowest_vce_and_tap_level_of_both_bands(tmp_path):
    copy_listing(tmp_path)
    write_band(tmp_path / "tran_h.txt")
    write_band(tmp_path / "tran_l.txt", nodes=dict(NODES, **{"xdut.xcore.xpair.tail": 0.31, "xdut.cts1": 1.11}))
    figures = op.figures(tmp_path, expected=6)
    assert figures["cts1_v"] == pytest.approx(1.11)
    assert figures["vce_min_v"] < figures["vce_max_v"]


@pytest.mark.parametrize("damage", ["missing_listing", "garbled_listing", "missing_band",
                                    "truncated_table", "missing_node", "missing_tap", "nan", "drifting"])
def test_bad_ngspice_output_fails(tmp_path, damage):
    copy_listing(tmp_path)
    for band in op.BANDS:
        write_band(tmp_path / f"tran_{band}.txt")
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
        write_band(table, nodes=dict(NODES, **{"xdut.xcore.cp": math.nan}))
    elif damage == "drifting":
        write_band(table, drift=0.2)
    with pytest.raises(DataError):
        op.figures(tmp_path, expected=6)


def test_count_mismatch_fails(tmp_path):
    copy_listing(tmp_path)
    for band in op.BANDS:
        write_band(tmp_path / f"tran_{band}.txt")
    with pytest.raises(DataError, match="schematic has 7"):
        op.figures(tmp_path, expected=7)


# COMMAND

def test_command_prints_no_figures_when_ngspice_writes_nothing(tmp_path, monkeypatch, capsys):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    ngspice = bin_folder / "ngspice"
    ngspice.write_text("#!/bin/sh\necho 'Circuit: stand-in'\nexit 0\n")
    ngspice.chmod(0o755)
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in op.OSDI_FILES:
        (osdi / name).write_text("")

    monkeypatch.setenv("PATH", f"{bin_folder}:{Path(shutil.which('sh')).parent}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASE / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE / "cells" / "mba_core.sp"))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    assert op.main(["--cells", str(CASE / "cells")]) != 0
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "listing.txt" in output.err

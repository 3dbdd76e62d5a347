import csv

import pytest

from mikrobandamp import results


def write_values(root, bench, rows):
    folder = root / "build" / "signoff" / f"mikrobandamp.sim.{bench}" / "spec"
    folder.mkdir(parents=True)
    with (folder / "values.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["row", "where", "value", "unit", "netlist"])
        writer.writeheader()
        writer.writerows(rows)


def test_table_names_run_and_source(tmp_path, monkeypatch):
    write_values(tmp_path, "ac", [{"row": "gain_h", "where": "tt", "value": "18.1", "unit": "dB", "netlist": "schematic"}])
    write_values(tmp_path, "noise", [{"row": "nf_h", "where": "tt", "value": "6.2", "unit": "dB", "netlist": "schematic"}])
    monkeypatch.chdir(tmp_path)

    lines = results.table(["ac", "noise"]).splitlines()

    assert lines[2] == "| gain_h | 18.1 | dB | tt | schematic | signoff sim ac --corner tt |"
    assert lines[3] == "| nf_h | 6.2 | dB | tt | schematic | signoff sim noise --corner tt |"


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    write_values(tmp_path, "ac", [{"row": "gain_h", "where": "tt", "value": "18.1", "unit": "dB", "netlist": "schematic"}])
    monkeypatch.chdir(tmp_path)

    assert results.main(["ac", "noise"]) == 1
    assert capsys.readouterr().out == ""


def test_empty_run_fails(tmp_path, monkeypatch):
    write_values(tmp_path, "ac", [])
    monkeypatch.chdir(tmp_path)

    with pytest.raises(ValueError):
        results.table(["ac"])


def write_config(root):
    (root / "signoff").mkdir()
    (root / "signoff" / "mikrobandamp.limits.toml").write_text(
        '[[spec]]\nname = "nf_h"\nfigure = "noise.nf_max_h_db"\nmax = 9\n\n'
        '[[spec]]\nname = "nf_l"\nfigure = "noise.nf_max_l_db"\nmax = 9\n\n'
        '[[spec]]\nname = "phase_spread_h"\nfigure = "ac.phase_c_h_deg"\nsamples = 40\nmax = 1.6\n')
    (root / "signoff" / "mikrobandamp.toml").write_text(
        'include = "signoff/mikrobandamp.limits.toml"\n\n'
        '[[spec]]\nname = "gain_h"\nfigure = "ac.gain_min_h_db"\nmin = 10\n')


def test_every_row_of_a_bench_needs_a_value(tmp_path, monkeypatch, capsys):
    write_config(tmp_path)
    monkeypatch.chdir(tmp_path)
    rows = results.spec_rows("signoff/mikrobandamp.toml")
    assert results.expected_rows("ac", rows) == {"gain_h"}
    assert results.expected_rows("noise", rows) == {"nf_h", "nf_l"}

    write_values(tmp_path, "ac", [{"row": "gain_h", "where": "tt", "value": "18.1", "unit": "dB", "netlist": "layout"}])
    write_values(tmp_path, "noise", [{"row": "nf_h", "where": "tt", "value": "6.2", "unit": "dB", "netlist": "layout"}])
    assert results.main(["ac", "--config", "signoff/mikrobandamp.toml"]) == 0
    assert "| gain_h | 18.1 |" in capsys.readouterr().out
    assert results.main(["ac", "noise", "--config", "signoff/mikrobandamp.toml"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no value for nf_l" in output.err


def test_every_missing_bench_is_named(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError, match="ac run.*noise run"):
        results.table(["ac", "noise"])

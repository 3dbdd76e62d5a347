import re

import pytest

from mikrobandamp import ngspice
from mikrobandamp.ngspice_data import DataError

DECK = "* stand-in deck\n.end\n"


def test_run_writes_deck_and_one_thread_init(tmp_path, stand_in_ngspice):
    stand_in_ngspice('echo "init $SPICE_USERINIT_DIR"\ncat .spiceinit\necho "deck $2"\n')
    log = ngspice.run(tmp_path / "run", "deck.sp", DECK)
    assert (tmp_path / "run" / "deck.sp").read_text() == DECK
    assert (tmp_path / "run" / "deck.log").read_text() == log
    assert f"init {tmp_path / 'run'}\n" in log
    assert "set num_threads=1\n" in log
    assert "deck deck.sp\n" in log


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node q1#base",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-12",
    "Error: no such vector v(out)",
    "ngspice stopped: simulation(s) aborted",
    "Error on line 12 :",
    "Could not find include file x.sp",
])
def test_fatal_line_fails_the_run_despite_exit_0(tmp_path, stand_in_ngspice, line):
    stand_in_ngspice(f"echo 'Note: fine'\necho '{line}'\nexit 0\n")
    with pytest.raises(DataError, match="ngspice reported"):
        ngspice.run(tmp_path, "deck.sp", DECK)


def test_singular_matrix_resolved_by_gmin_steps_is_a_warning(tmp_path, stand_in_ngspice):
    resolved = ("echo 'Warning: singular matrix:  check node x#gp'\necho\n"
                "echo 'Note: Starting dynamic gmin stepping'\necho 'Note: Dynamic gmin stepping completed'\n")
    stand_in_ngspice(resolved + "exit 0\n")
    assert "gmin stepping completed" in ngspice.run(tmp_path, "deck.sp", DECK)
    stand_in_ngspice("echo 'Note: Starting dynamic gmin stepping'\necho 'Warning: singular matrix:  check node q#bi'\n"
                     "echo\necho 'Note: Dynamic gmin stepping completed'\nexit 0\n")
    assert "gmin stepping completed" in ngspice.run(tmp_path, "deck.sp", DECK)
    stand_in_ngspice("echo 'Warning: singular matrix:  check node x#gp'\necho\n"
                     "echo 'Note: Starting dynamic gmin stepping'\necho 'Warning: Dynamic gmin stepping failed'\nexit 0\n")
    with pytest.raises(DataError, match="singular matrix"):
        ngspice.run(tmp_path, "deck.sp", DECK)


def test_extra_fatal_pattern_is_for_its_deck_only(tmp_path, stand_in_ngspice):
    stand_in_ngspice("echo 'meas gain_h failed!'\nexit 0\n")
    assert "failed" in ngspice.run(tmp_path, "deck.sp", DECK)
    with pytest.raises(DataError, match="failed"):
        ngspice.run(tmp_path, "deck.sp", DECK, extra_fatal=re.compile("failed"))


def test_non_zero_exit_fails_with_the_first_error(tmp_path, stand_in_ngspice):
    stand_in_ngspice("echo 'Error: unknown subckt: xdut'\nexit 1\n")
    with pytest.raises(DataError, match="status 1 .Error: unknown subckt"):
        ngspice.run(tmp_path, "deck.sp", DECK)


def test_missing_kit_fails(tmp_path, stand_in_ngspice, monkeypatch):
    stand_in_ngspice("exit 0\n")
    with pytest.raises(DataError, match="OSDI model not found"):
        ngspice.run(tmp_path, "deck.sp", DECK, root=tmp_path / "elsewhere")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(DataError, match="PDK_ROOT is not set"):
        ngspice.run(tmp_path, "deck.sp", DECK)

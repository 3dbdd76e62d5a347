import os

import pytest

from mikrobandamp import ngspice


@pytest.fixture
def stand_in_ngspice(tmp_path, monkeypatch):
    """Install a shell script as ngspice, first on PATH, beside a kit of empty OSDI files."""
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in ngspice.OSDI_FILES:
        (osdi / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def install(body):
        script = folder / "ngspice"
        script.write_text("#!/bin/sh\n" + body)
        script.chmod(0o755)

    return install

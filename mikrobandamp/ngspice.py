import os
import re
import subprocess
from pathlib import Path

from .cli import environment
from .ngspice_data import DataError

OSDI_FILES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# A failed operating point falls back to a transient one, and a failed measure
# keeps its old value, so these log lines void a run even when ngspice exits 0.
# A singular matrix that the gmin steps resolve is only a warning: the off bank
# switches and the row dummies, with every terminal at 0 V, start there.
FATAL_LOG = re.compile(r"timestep too small|simulation\(s\) aborted|error on line|unknown subckt|"
                       r"singular matrix(?![^\n]*\n(?:\s*Note: Starting dynamic gmin stepping\s*\n)?"
                       r"\s*Note: Dynamic gmin stepping completed)|"
                       r"no such vector|could not find|^\s*error\b",
                       re.IGNORECASE | re.MULTILINE)


def pdk_root():
    return Path(environment("PDK_ROOT"))


def spiceinit(root=None):
    osdi = Path(root or pdk_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI_FILES:
        if not (osdi / name).is_file():
            raise DataError(f"{osdi / name}: OSDI model not found")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def run(run_dir, deck_name, text, root=None, extra_fatal=None):
    """Write the deck and a .spiceinit into run_dir, run ngspice in batch and return its log.

    Raises DataError on a non-zero exit or a fatal log line. extra_fatal is a
    compiled pattern for lines that void this deck only.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit(root))
    (run_dir / deck_name).write_text(text)
    log_path = run_dir / (Path(deck_name).stem + ".log")

    # ngspice reads .spiceinit from SPICE_USERINIT_DIR first, then from HOME
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir.resolve()))
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck_name], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    log_text = log_path.read_text(errors="replace")
    if status != 0:
        first_error = next((line.strip() for line in log_text.splitlines()
                            if line.lstrip().lower().startswith("error")), "no error line")
        raise DataError(f"ngspice exited with status {status} ({first_error}), see {log_path}")
    for pattern in (FATAL_LOG, extra_fatal):
        fatal = pattern.search(log_text) if pattern else None
        if fatal:
            raise DataError(f"ngspice reported '{fatal.group(0).strip()}', see {log_path}")
    return log_text

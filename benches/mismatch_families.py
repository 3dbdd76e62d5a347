#!/usr/bin/env python3

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "mikrobandamp.sim.ac" / "spec" / "ac"
OUT = ROOT / "build" / "mismatch_families"

FIGURES = ("phase_c_h_deg", "phase_c_l_deg", "gain_c_h_db", "gain_c_l_db")
OSDI_FILES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
WORKERS = 2

# KIT FAMILIES
# Each family has its own mismatch section in the kit's corner libraries, and every
# device subcircuit of the family takes mm_ok=0 to stay at its typical value.
FAMILIES = {
    "hbt": {"libraries": ("cornerHBT.lib",), "devices": ("npn13g2",)},
    "mim": {"libraries": ("cornerCAP.lib",), "devices": ("cap_cmim",)},
    "rppd": {"libraries": ("cornerRES.lib",), "devices": ("rppd",)},
    "mos": {"libraries": ("cornerMOSlv.lib", "cornerMOShv.lib"), "devices": ("sg13_lv_nmos", "sg13_lv_pmos")},
}

# DEVICE GROUPS
# Patterns match "subcircuit.instance" in lower case.
GROUPS = {
    "hbt": [
        ("stage-1 pair", r"mba_stage1\.xqin[pn]"),
        ("stage-1 cascodes", r"mba_stage1\.xqc[pn]"),
        ("stage-1 tail", r"mba_stage1\.xqt[12]"),
        ("stage-2 pair", r"mba_stage2\.xqin[pn]"),
        ("stage-2 cascodes", r"mba_stage2\.xqc[pn]"),
        ("stage-2 tail", r"mba_stage2\.xqt[12]"),
        ("bias block", r"mba_bias\."),
        ("bench mixer load", r"mixer_load\."),
    ],
    "mim": [
        ("bank fixed units", r"mba_bank\.xcap_[ps][12]_fixed_"),
        ("bank switched units", r"mba_bank\.xcap_[ps][12]_switch_"),
        ("cross capacitors", r"mba_bank\.xcap_t[12]_cross_"),
        ("levelling", r"mba_bank\.xcap_level_"),
        ("coupling and bypass", r"mba_(stage[12]|bias)\.|mixer_load\."),
    ],
    "rppd": [
        ("degeneration", r"mba_stage[12]\.xre[pn]"),
        ("tail emitters", r"mba_stage[12]\.xrt[12]"),
        ("bank", r"mba_bank\."),
        ("bias and base feed", r"mba_bias\.|mba_stage[12]\.xr(b[pn]|tb)"),
        ("bench mixer load", r"mixer_load\."),
    ],
    "mos": [
        ("tank switches", r"mba_bank\.xswitch_[ps][12]"),
        ("cross switches", r"mba_bank\.xswitch_t[12]_cross_"),
        ("levelling switch and drivers", r"mba_bank\.x(switch_level|driver_)"),
    ],
}

LIBRARY_LINE = re.compile(r"^(\.lib\s+\S*/(corner\w+\.lib)\s+)(\w+?)(_mismatch)?\s*$", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
FATAL_LINE = re.compile(r"^\s*error|failed|aborted|timestep too small|interrupted", re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    pass


# DECK EDITS

def set_libraries(deck, varying):
    mismatch = {library.lower() for family in varying for library in FAMILIES[family]["libraries"]}
    lines = []
    for line in deck.splitlines():
        match = LIBRARY_LINE.match(line)
        if match and match.group(2).lower() in {name.lower() for family in FAMILIES.values()
                                                for name in family["libraries"]}:
            suffix = "_mismatch" if match.group(2).lower() in mismatch else ""
            line = f"{match.group(1)}{match.group(3)}{suffix}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def device_family(tokens):
    names = [token for token in tokens[1:] if "=" not in token]
    if not names:
        return None
    model = names[-1].lower()
    return next((family for family, entry in FAMILIES.items() if model in entry["devices"]), None)


def freeze(netlist, family, pattern):
    lines = []
    subcircuit = ""
    for line in netlist.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            subcircuit = tokens[1].lower()
        elif tokens and tokens[0].lower() == ".ends":
            subcircuit = ""
        elif tokens and tokens[0][0] in "xX" and device_family(tokens) == family:
            if not re.search(pattern, f"{subcircuit}.{tokens[0].lower()}"):
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


# RUNS

def sample_folders(runs):
    folders = sorted((folder for folder in Path(runs).glob("tt_sample_*") if folder.is_dir()),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise RunError(f"no tt_sample_* folders in {runs}, run signoff sim first")
    for folder in folders:
        for name in ("run.sp", "cells.spice"):
            if not (folder / name).is_file():
                raise RunError(f"{folder / name}: not found")
    return folders


def write_decks(variant, folders, out, cells):
    decks = []
    for folder in folders:
        target = out / re.sub(r"\W+", "_", variant["name"]) / folder.name
        if target.exists():
            shutil.rmtree(target)
        target.mkdir(parents=True)
        deck = set_libraries((folder / "run.sp").read_text(), variant["varying"])
        netlist = Path(cells or folder / "cells.spice").read_text()
        if variant.get("pattern"):
            deck = freeze(deck, variant["family"], variant["pattern"])
            netlist = freeze(netlist, variant["family"], variant["pattern"])
        (target / "run.sp").write_text(deck)
        (target / "cells.spice").write_text(netlist)
        decks.append(target)
    return decks


def simulate(folder, environment):
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0:
        raise RunError(f"{folder}: ngspice exited with status {status}")
    fatal = FATAL_LINE.search(text)
    if fatal:
        raise RunError(f"{folder}: ngspice reported '{fatal.group(0).strip()}'")
    values = dict(FIGURE_LINE.findall(text))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise RunError(f"{folder}: no figure for {', '.join(missing)}")
    try:
        return {name: float(values[name]) for name in FIGURES}
    except ValueError as error:
        raise RunError(f"{folder}: {error}") from None


def spiceinit(out):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI_FILES:
        if not (osdi / name).is_file():
            raise RunError(f"{osdi / name}: OSDI model not found")
        lines.append(f"osdi {osdi / name}")
    (out / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(out))


def variants(selection):
    chosen = [{"name": "all", "varying": tuple(FAMILIES)},
              {"name": "typical", "varying": ()}]
    for family in FAMILIES:
        if family in selection or "families" in selection:
            chosen.append({"name": family, "varying": (family,)})
        if family in selection:
            for label, pattern in GROUPS[family]:
                chosen.append({"name": f"{family}: {label}", "varying": (family,),
                               "family": family, "pattern": pattern})
    return chosen


# TABLE

def sigmas(results):
    return {name: statistics.stdev(result[name] for result in results) for name in FIGURES}


def table(rows):
    reference = next(sigma for name, sigma in rows if name == "all")
    header = ("| Mismatch in | Phase H (deg) | Phase L (deg) | Share H | Share L "
              "| Gain H (dB) | Gain L (dB) |")
    lines = [header, "|---|---|---|---|---|---|---|"]
    for name, sigma in rows:
        shares = []
        for figure in ("phase_c_h_deg", "phase_c_l_deg"):
            total = reference[figure] ** 2
            shares.append(f"{100 * sigma[figure] ** 2 / total:.0f} %" if total > 0 else "-")
        lines.append(f"| {name} | {sigma['phase_c_h_deg']:.3f} | {sigma['phase_c_l_deg']:.3f} "
                     f"| {shares[0]} | {shares[1]} "
                     f"| {sigma['gain_c_h_db']:.3f} | {sigma['gain_c_l_db']:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Sigma of the ac bench's band-centre figures with one mismatch family or group at a time.")
    parser.add_argument("--runs", default=str(RUNS), help="the ac run folders left by signoff sim (tt_sample_N)")
    parser.add_argument("--out", default=str(OUT), help="folder for the decks and logs")
    parser.add_argument("--cells", help="a cells.spice to simulate in place of the one in the run folders")
    parser.add_argument("--split", nargs="*", default=["families"],
                        help="families, or the families to split into groups (hbt, mim, rppd, mos)")
    args = parser.parse_args(argv)

    unknown = set(args.split) - set(FAMILIES) - {"families"}
    if unknown:
        parser.error(f"unknown family {', '.join(sorted(unknown))}")

    try:
        folders = sample_folders(args.runs)
        out = Path(args.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        environment = spiceinit(out)
        rows = []
        nominal = {}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for variant in variants(args.split):
                decks = write_decks(variant, folders, out, args.cells)
                results = list(pool.map(lambda folder: simulate(folder, environment), decks))
                rows.append((variant["name"], sigmas(results)))
                if not variant["varying"]:
                    nominal = results[0]
                print(f"mismatch_families: {variant['name']} done, {len(results)} samples", file=sys.stderr)
    except (OSError, RunError) as error:
        print(f"mismatch_families: error: {error}", file=sys.stderr)
        return 1

    print(f"Sigma over {len(folders)} samples, ac bench at tt, schematic")
    print(table(rows))
    print()
    print("Typical models: " + ", ".join(f"{name} = {value:g}" for name, value in nominal.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3

import argparse
import re
import shutil
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikrobandamp import ngspice  # noqa: E402
from mikrobandamp.ngspice_data import DataError  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "mikrobandamp.sim.ac" / "spec" / "ac"
OUT = ROOT / "build" / "mismatch_families"

FIGURES = ("phase_c_h_deg", "phase_c_l_deg", "gain_c_h_db", "gain_c_l_db")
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
FAILED_MEASURE = re.compile(r"failed|aborted|interrupted", re.IGNORECASE)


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
    if len(folders) < 2:
        raise DataError(f"{len(folders)} tt_sample_* folders in {runs}, a sigma needs two or more "
                        "(run signoff sim with samples first)")
    for folder in folders:
        for name in ("run.sp", "cells.spice"):
            if not (folder / name).is_file():
                raise DataError(f"{folder / name}: not found")
    return folders


def write_decks(variant, folders, out, cells):
    """Sample folders of one variant with its cells.spice, as (folder, deck text) pairs."""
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
        (target / "cells.spice").write_text(netlist)
        decks.append((target, deck))
    return decks


def simulate(folder, deck):
    # A failed measure keeps its old value, so any failure voids the sample
    text = ngspice.run(folder, "run.sp", deck, extra_fatal=FAILED_MEASURE)
    values = dict(FIGURE_LINE.findall(text))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise DataError(f"{folder}: no figure for {', '.join(missing)}")
    try:
        return {name: float(values[name]) for name in FIGURES}
    except ValueError as error:
        raise DataError(f"{folder}: {error}") from None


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

def netlist_source(path):
    comments = [line for line in Path(path).read_text().splitlines() if line.startswith("*")]
    return "extracted core" if any("extracted" in line for line in comments) else "schematic"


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
        rows = []
        nominal = {}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for variant in variants(args.split):
                decks = write_decks(variant, folders, out, args.cells)
                results = list(pool.map(lambda pair: simulate(*pair), decks))
                rows.append((variant["name"], sigmas(results)))
                if not variant["varying"]:
                    nominal = results[0]
                print(f"mismatch_families: {variant['name']} done, {len(results)} samples", file=sys.stderr)
        source = netlist_source(args.cells or folders[0] / "cells.spice")
    except (OSError, DataError) as error:
        print(f"mismatch_families: error: {error}", file=sys.stderr)
        return 1

    print(f"Sigma over {len(folders)} samples, ac bench at tt, {source}")
    print(table(rows))
    print()
    print("Typical models: " + ", ".join(f"{name} = {value:g}" for name, value in nominal.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

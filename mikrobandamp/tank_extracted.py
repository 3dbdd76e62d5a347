import argparse
import math
import re
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import ngspice
from .ngspice_data import DataError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python3 -m mikrobandamp.tank_extracted"

NODES = ("p1", "s1", "p2", "s2")
PORTS = {"p1": ("p1p", "p1n"), "s1": ("s1p", "s1n"), "p2": ("p2p", "p2n"), "s2": ("outp", "outn")}
GROUPS = NODES + ("t1_cross", "t2_cross")
CENTRES = {"h": 40e9, "l": 32e9}
STEP = 1 / 0.8 ** 2
TRIAL_SCALE = 1.45                  # area factor of the second run

# Each transformer is replaced by feeds from its ends to its own centre taps, which carry its DC and
# are open at AC.
FEED_INDUCTANCE = "1m"
TEE_CAPACITANCE = "1u"
TRANSFORMERS = ("xt1", "xt2")
COILS = {"p1": "xt1", "s1": "xt1", "p2": "xt2", "s2": "xt2"}

SWITCHED = re.compile(r"\bxbank_(p1|s1|p2|s2)_switch_[ab]\b|\bxbank_(t1|t2)_cross_[pn]_[ab]\b")


# DECK

def split_run(run_folder):
    """Header, mixer load and harness of a signoff ac run deck."""
    text = (Path(run_folder) / "run.sp").read_text()
    try:
        head, rest = text.split(".subckt mba_top", 1)
        mixer = ".subckt mixer_load" + rest.split(".subckt mixer_load", 1)[1].split(".ends mixer_load")[0]
        harness = rest.split(".ends mixer_load", 1)[1].split(".control")[0]
    except (IndexError, ValueError):
        raise DataError(f"{run_folder}/run.sp: no mba_top, mixer_load or .control section") from None
    cells = Path(run_folder).resolve() / "cells.spice"
    if ".include cells.spice" not in head or not cells.is_file():
        raise DataError(f"{run_folder}: run.sp does not include an extracted cells.spice")
    head = head.replace(".include cells.spice", f".include {cells}")
    return head, mixer + ".ends mixer_load\n", harness


def probe_top(top_text):
    """mba_top with feeds in place of the transformers and the tank nodes brought out; coil halves in henry."""
    try:
        body = top_text.split(".subckt mba_top", 1)[1].split(".ends mba_top")[0]
    except (IndexError, ValueError):
        raise DataError("mba_top.sp has no mba_top subcircuit") from None
    first, *lines = body.strip("\n").split("\n")
    out = [".subckt mba_top_probe" + first + " p1p p1n s1p s1n p2p p2n"]
    coils = {}
    for line in lines:
        words = line.split()
        name = words[0].lower() if words else ""
        if name in TRANSFORMERS:
            found = re.search(r"lhalf=([\d.]+)p", line)
            if not found or len(words) < 7:
                raise DataError(f"mba_top.sp: no six nodes and lhalf in pH on '{line.strip()}'")
            coils[name] = float(found.group(1)) * 1e-12
            primary_p, primary_n, primary_tap, secondary_p, secondary_n, secondary_tap = words[1:7]
            feeds = ((primary_p, primary_tap), (primary_n, primary_tap),
                     (secondary_p, secondary_tap), (secondary_n, secondary_tap))
            out += [f"Lfeed_{name}_{index} {a} {b} {FEED_INDUCTANCE}" for index, (a, b) in enumerate(feeds)]
        else:
            out.append(line)
    if set(coils) != set(TRANSFORMERS):
        raise DataError("mba_top.sp: XT1 or XT2 missing")
    return "\n".join(out) + "\n.ends mba_top_probe\n", coils


def deck(run_folder, top_text):
    head, mixer, harness = split_run(run_folder)
    top, coils = probe_top(top_text)
    dut = "Xdut inp inn outp outn bsel iref vcc vddl 0 mba_top"
    if dut not in harness or "Vemf emf 0 dc 0 ac 1" not in harness:
        raise DataError(f"{run_folder}/run.sp: harness lines not as expected")
    harness = harness.replace(dut, dut.replace(" mba_top", " p1p p1n s1p s1n p2p p2n mba_top_probe"))
    harness = harness.replace("Vemf emf 0 dc 0 ac 1", "Vemf emf 0 dc 0 ac 0")

    # PORT TEES
    tees = []
    for node in NODES:
        for port in PORTS[node]:
            tees += [f"Vdrive_{port} drive_{port} 0 dc 0 ac 0", f"Ctee_{port} drive_{port} {port} {TEE_CAPACITANCE}"]

    # Each tank in turn is driven 1 V a side in antiphase, with the others at AC ground.
    currents = " ".join(f"i(vdrive_{port})" for node in NODES for port in PORTS[node])
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
               'set band_l_level = "$&v(vddl)"']
    for band, centre in CENTRES.items():
        control.append("alter vbsel dc = " + ("0" if band == "h" else "$band_l_level"))
        for node in NODES:
            positive, negative = PORTS[node]
            control += [f"alter @vdrive_{positive}[acmag] = 1", f"alter @vdrive_{negative}[acmag] = 1",
                        f"alter @vdrive_{negative}[acphase] = 180",
                        f"ac lin 3 {centre - 1e9:g} {centre + 1e9:g}",
                        f"wrdata y_{band}_{node}.dat {currents}",
                        f"alter @vdrive_{positive}[acmag] = 0", f"alter @vdrive_{negative}[acmag] = 0",
                        f"alter @vdrive_{negative}[acphase] = 0"]
    text = head + top + mixer + harness + "\n".join(tees + control + [".endc", ".end"]) + "\n"
    return text, coils


# RESULTS

def tank_parts(y, frequency):
    """Per-side capacitance and conductance of each tank, and each transformer's cross capacitance.

    y is the 4 x 4 half-circuit admittance in NODES order, entry [row, column]
    the current into tank row for a volt on tank column.
    """
    y = np.asarray(y)
    if y.shape != (4, 4) or not np.all(np.isfinite(y)):
        raise DataError(f"admittance of shape {y.shape}, expected finite 4 x 4")
    omega = 2 * math.pi * frequency
    parts = {}
    for cross, primary, secondary in (("t1_cross", 0, 1), ("t2_cross", 2, 3)):
        for own, other in ((primary, secondary), (secondary, primary)):
            tank = y[own, own] - y[own, other]
            parts[NODES[own]] = (tank.imag / omega, tank.real)
        parts[cross] = (y[secondary, primary].imag / omega, 0.0)
    return parts


def read_band(folder, band):
    y = np.zeros((4, 4), dtype=complex)
    for column, node in enumerate(NODES):
        table = read_wrdata(Path(folder) / f"y_{band}_{node}.dat", scale="frequency")
        if table.scale.size != 3:
            raise DataError(f"y_{band}_{node}.dat: {table.scale.size} rows, expected 3")
        for row, other in enumerate(NODES):
            positive, negative = PORTS[other]
            # ngspice gives the source current flowing into its plus node, out of the circuit
            y[row, column] = -(table.complex(f"i(vdrive_{positive})")[1]
                               - table.complex(f"i(vdrive_{negative})")[1]) / 2
    return tank_parts(y, CENTRES[band])


def run_ngspice(work, text):
    for path in Path(work).glob("y_*.dat"):
        path.unlink()
    ngspice.run(work, "tanks.sp", text)


def measure(run_folder, work, top_text):
    text, coils = deck(run_folder, top_text)
    run_ngspice(work, text)
    return {band: read_band(work, band) for band in CENTRES}, coils


def step_scale(first, second, scales):
    """Area factor of a group's switched MIMs that puts its band-L capacitance at STEP times band H.

    first and second map a group to (band H, band L) capacitance at the area
    factors scales[0] and scales[1]; the answer is the secant through both.
    """
    result = {}
    for group in GROUPS:
        try:
            miss = [low - STEP * high for high, low in (first[group], second[group])]
        except (KeyError, TypeError, ValueError):
            raise DataError(f"no band H and band L capacitance for {group}") from None
        if not all(math.isfinite(value) for value in miss) or miss[0] == miss[1]:
            raise DataError(f"{group}: the two runs give no slope ({miss[0]:.3g}, {miss[1]:.3g})")
        result[group] = scales[1] - miss[1] * (scales[1] - scales[0]) / (miss[1] - miss[0])
    return result


def scaled_cells(text, factor):
    """Extracted netlist with every switched MIM of the bank scaled in area."""
    lines = []
    count = 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 3 and words[3].lower() == "cap_cmim" and SWITCHED.search(line):
            edge = math.sqrt(factor)
            line = re.sub(r"\b([lw])=([\d.]+)u", lambda m: f"{m.group(1)}={float(m.group(2)) * edge:.5g}u", line)
            count += 1
        lines.append(line)
    if count == 0:
        raise DataError("no switched MIM of the bank in the extracted netlist")
    return "\n".join(lines) + "\n"


# OUTPUT

def capacitance_rows(bands, coils):
    rows = []
    for group in GROUPS:
        high, low = bands["h"][group][0], bands["l"][group][0]
        row = [group, f"{high * 1e15:.2f}", f"{low * 1e15:.2f}", f"{low / high:.4f}"]
        if group in COILS:
            lhalf = coils[COILS[group]]
            f_high = 1 / (2 * math.pi * math.sqrt(lhalf * high))
            f_low = 1 / (2 * math.pi * math.sqrt(lhalf * low))
            row += [f"{f_high / 1e9:.2f}", f"{f_low / 1e9:.2f}", f"{f_low / f_high:.4f}",
                    f"{bands['h'][group][1] * 1e3:.3f}", f"{bands['l'][group][1] * 1e3:.3f}"]
        else:
            row += [""] * 5
        rows.append(row)
    return rows


def table_text(rows):
    header = ["tank", "C H (fF)", "C L (fF)", "L/H", "f H (GHz)", "f L (GHz)", "fL/fH", "G H (mS)", "G L (mS)"]
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Tank capacitance per side of the extracted core in both bands, from a signoff ac run folder.")
    parser.add_argument("run_folder", help="a run folder of signoff sim ... ac, e.g. "
                        "build/signoff/mikrobandamp.sim.ac/spec/ac/slow_hot")
    parser.add_argument("--step", action="store_true",
                        help="also run with the switched MIMs scaled and print the area factor of each group "
                        "that gives a band-L capacitance of 1/0.8^2 times band H")
    parser.add_argument("--work", help="keep the decks here (default: a temporary folder)")
    args = parser.parse_args(argv)

    top_text = (ROOT / "cells" / "mba_top.sp").read_text()
    try:
        with tempfile.TemporaryDirectory(prefix="tank_extracted_") as scratch:
            work = Path(args.work or scratch).resolve()
            bands, coils = measure(args.run_folder, work / "as_drawn", top_text)
            print(table_text(capacitance_rows(bands, coils)))
            if args.step:
                copy = work / "scaled_run"
                if copy.exists():
                    shutil.rmtree(copy)
                shutil.copytree(args.run_folder, copy)
                cells = copy / "cells.spice"
                cells.write_text(scaled_cells(cells.read_text(), TRIAL_SCALE))
                trial, _ = measure(copy, work / "scaled", top_text)
                capacitance = {group: (bands["h"][group][0], bands["l"][group][0]) for group in GROUPS}
                scaled = {group: (trial["h"][group][0], trial["l"][group][0]) for group in GROUPS}
                factors = step_scale(capacitance, scaled, (1.0, TRIAL_SCALE))
                print("\narea factor of the switched MIMs for a 1/0.8^2 step:")
                for group, factor in factors.items():
                    print(f"{group} {factor:.4f} (edge x{math.sqrt(factor):.4f})")
    except (DataError, OSError) as error:
        print(f"tank_extracted: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

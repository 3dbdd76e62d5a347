import argparse
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import ngspice
from .ngspice_data import DataError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
MARKDOWN = ROOT / "doc" / "tank_capacitance.md"
CSV = ROOT / "tests" / "cases" / "tank_capacitance.csv"
COMMAND = "python3 -m mikrobandamp.tank_table"

# TYPICAL CORNER
TEMPERATURE = 27
VDD = 2.5
VDDL = 1.2
LIBRARIES = (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
             ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"))

BANDS = {"h": (0.0, 40e9), "l": (VDDL, 32e9)}     # bsel level, evaluation frequency
NODES = ("p1", "s1", "p2", "s2")
TRANSFORMERS = (("t1", "p1", "s1"), ("t2", "p2", "s2"))
ROWS = NODES + ("t1_cross", "t2_cross")
COLUMNS = ("devices_h", "devices_l", "wiring", "bank_h", "bank_l", "total_h", "total_l")
HARNESS_NODES = {"s2p": "outp", "s2n": "outn"}     # the rest are inside xdut
START_NODES = {"vtail": "xdut.vtail", "vcasc": "xdut.vcasc", "vb1": "xdut.vb1", "hc": "xdut.xbias.hc",
               "iref": "iref", "bsel": "bsel", "enable_h": "xdut.xcore.enable_h",
               "enable_l": "xdut.xcore.enable_l", "bsel_n": "xdut.xcore.xbank.bsel_n",
               "bsel_p": "xdut.xcore.xbank.bsel_p"}
WIRING_SPREAD = 1e-18                              # F, H against L
WIRES = "xcore_wires"                              # wire loads of the core, a subcircuit of mba_top.sp

LEVEL = re.compile(r"^level (\w+) (\S+)\s*$", re.MULTILINE)


# NETLIST COPIES

def without_instances(text, prefixes):
    """Netlist text with every instance whose name starts with one of the prefixes removed."""
    kept = []
    removed = {prefix: 0 for prefix in prefixes}
    for line in text.splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        match = next((prefix for prefix in prefixes if name.startswith(prefix)), None)
        if match:
            removed[match] += 1
        else:
            kept.append(line)
    missing = [prefix for prefix, count in removed.items() if count == 0]
    if missing:
        raise DataError(f"no instance named {', '.join(missing)}* in the netlist")
    return "\n".join(kept) + "\n"


def driven_top(text, levels, wired=True):
    """mba_top with both transformers replaced by sources on the tank nodes at their own levels,
    and with or without the wire loads of the core."""
    # The T2 centre-tap resistor would hang from the removed transformer by one end,
    # and a dangling kit resistor makes the operating point singular, so it goes too.
    names = [line.split()[0].lower() for line in text.splitlines() if line.split()]
    prefixes = ("xt1", "xt2", "xrctp2") + ((WIRES,) if WIRES in names else ())
    text = without_instances(text, prefixes)
    sources = [f"V{node} {HARNESS_NODES.get(node, node)} gnd dc {levels[node]:.9g} ac 0"
               for node in sorted(tank_ports())]
    if wired:
        sources.append(f"{WIRES} p1p p1n s1p s1n p2p p2n outp outn gnd mba_core_wires")
    text, count = re.subn(r"^\.ends\s+mba_top\b", "\n".join(sources) + "\n.ends mba_top", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise DataError("mba_top has no single .ends mba_top line")
    return text


# DECKS

def header(pdk_root, includes):
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models / name} {section}" for name, section in LIBRARIES]
    for path in includes:
        if not Path(path).is_file():
            raise DataError(f"{path}: file not found")
        lines.append(f".include {Path(path).resolve()}")
    lines += [f".temp {TEMPERATURE}", f".param vdd={VDD} vddl={VDDL}", ".options reltol=1e-4",
              f".include {ROOT / 'benches' / 'lib' / 'harness.sp'}", "Vemf emf 0 dc 0"]
    return lines


def cell_files(core):
    cells = ROOT / "cells"
    return [core, cells / "mba_stage1.sp", cells / "mba_stage2.sp", cells / "mba_bias.sp",
            cells / "mba_bank.sp", ROOT / "benches" / "lib" / "mixer_load.sp"]


def operating_point_deck(pdk_root):
    cells = ROOT / "cells"
    includes = [ROOT / "models" / "mba_xfmr.sp", cells / "mba_top.sp"] + cell_files(cells / "mba_core.sp")
    lines = ["* Mikrobandamp tank node levels"] + header(pdk_root, includes)
    lines += [".control", "set num_threads=1"]
    for band, (bsel, _) in BANDS.items():
        lines += [f"alter vbsel dc = {bsel}", "op"]
        for name in tank_ports() + list(START_NODES):
            lines.append(f'echo "level {name}_{band} $&v({probe(name)})"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def admittance_deck(pdk_root, top, core, band, levels, stem, bank=True):
    """Drive each tank node in turn, 1 V per side in antiphase, every other one at AC ground."""
    bsel = BANDS[band][0]
    lines = ["* Mikrobandamp tank admittance"] + header(pdk_root, [top] + cell_files(core))
    lines.append(f".param enable_h={VDDL - bsel:g} enable_l={bsel:g}")

    # Start Newton from the whole IP's levels at the bias and band-select nodes. From
    # zero the HBT self-heating goes to NaN, and the gmin steps end on a singular
    # matrix at xqhd in the bank-less copy and at a cross-switch gate resistor in band L.
    lines.append(".nodeset " + " ".join(f"v({node})={levels[name]:.9g}" for name, node in START_NODES.items()
                                        if bank or ".xbank." not in node))
    currents = " ".join(f"i(v.xdut.v{port})" for port in tank_ports())
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"alter vbsel dc = {bsel}"]
    for node in NODES:
        lines += [f"alter @v.xdut.v{other}{side}[acmag] = {int(other == node)}"
                  for other in NODES for side in "pn"]
        lines += [f"alter @v.xdut.v{node}n[acphase] = 180", "ac lin 9 32g 40g",
                  f"wrdata {stem}_{node}.dat {currents}",
                  f"alter @v.xdut.v{node}n[acphase] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tank_ports():
    return [node + side for node in NODES for side in "pn"]


def probe(name):
    return START_NODES.get(name) or HARNESS_NODES.get(name, f"xdut.{name}")


# RESULTS

def read_levels(log_text):
    """Tank port and start node levels per band from the operating-point log, as {band: {name: volts}}."""
    found = {}
    for name, value in LEVEL.findall(log_text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise DataError(f"level {name} is '{value}', not a number") from None
    levels = {}
    for band in BANDS:
        levels[band] = {}
        for name in tank_ports() + list(START_NODES):
            value = found.get(f"{name}_{band}")
            if value is None or not math.isfinite(value):
                raise DataError(f"no operating level for {name} in band {band.upper()}")
            levels[band][name] = value
    return levels


def admittance(stem, frequency):
    """Per-side differential Y matrix over the four tank nodes, rows and columns in NODES order."""
    y = np.zeros((len(NODES), len(NODES)), dtype=complex)
    for column, node in enumerate(NODES):
        table = read_wrdata(f"{stem}_{node}.dat", scale="frequency")
        rows = np.nonzero(np.isclose(table.scale, frequency, rtol=1e-9))[0]
        if len(rows) != 1:
            raise DataError(f"{table.path}: no single row at {frequency:.4g} Hz")
        for row, other in enumerate(NODES):
            positive = table.complex(f"i(v.xdut.v{other}p)")[rows[0]]
            negative = table.complex(f"i(v.xdut.v{other}n)")[rows[0]]
            # ngspice counts source current from the plus node into the source, so the
            # current into the circuit is its negative.
            y[row, column] = -(positive - negative) / 2.0
    return y


def split(y, frequency):
    """Tank part of each node and cross part of each transformer in farads per side."""
    omega = 2.0 * math.pi * frequency
    parts = {}
    for name, primary, secondary in TRANSFORMERS:
        p, s = NODES.index(primary), NODES.index(secondary)
        parts[primary] = (y[p, p] - y[p, s]).imag / omega
        parts[secondary] = (y[s, s] - y[s, p]).imag / omega
        parts[f"{name}_cross"] = y[s, p].imag / omega
    return parts


def combine(measured):
    """Table columns from the tank and cross parts of the three variants in both bands.

    measured maps (variant, band) to the split() result, with variants 'bare'
    (no bank, no wire loads), 'wired' (no bank) and 'full'.
    """
    table = {}
    for row in ROWS:
        parts = {key: value[row] for key, value in measured.items()}
        wiring = {band: parts["wired", band] - parts["bare", band] for band in BANDS}
        if abs(wiring["h"] - wiring["l"]) > WIRING_SPREAD:
            raise DataError(f"{row}: wire load differs between bands "
                            f"({wiring['h'] * 1e15:.4f} and {wiring['l'] * 1e15:.4f} fF)")
        table[row] = {"devices_h": parts["bare", "h"], "devices_l": parts["bare", "l"],
                      "wiring": wiring["h"],
                      "bank_h": parts["full", "h"] - parts["wired", "h"],
                      "bank_l": parts["full", "l"] - parts["wired", "l"],
                      "total_h": parts["full", "h"], "total_l": parts["full", "l"]}
        for column, value in table[row].items():
            if not math.isfinite(value):
                raise DataError(f"{row} {column} is not a finite number")
    return table


def measure(run_dir, pdk_root):
    levels = read_levels(ngspice.run(run_dir, "levels.sp", operating_point_deck(pdk_root), pdk_root))

    # CORE COPIES
    core = (ROOT / "cells" / "mba_core.sp").read_text()
    # Without the bank nothing drives the band-select nets of the stage-2 degeneration
    # switch, so the bank-less copies hold them at the levels of the band being run.
    bankless = without_instances(core, ("xbank",))
    bankless = re.sub(r"^\.ends\b", "Venable_h enable_h gnd dc {enable_h}\nVenable_l enable_l gnd dc {enable_l}\n.ends",
                      bankless, count=1, flags=re.MULTILINE | re.IGNORECASE)
    variants = {"full": (core, True), "wired": (bankless, True), "bare": (bankless, False)}
    for variant, (text, _) in variants.items():
        (run_dir / f"mba_core_{variant}.sp").write_text(text)
    top = (ROOT / "cells" / "mba_top.sp").read_text()

    # ADMITTANCE RUNS
    measured = {}
    for band, (_, frequency) in BANDS.items():
        for wired in (True, False):
            (run_dir / f"mba_top_{band}_{int(wired)}.sp").write_text(driven_top(top, levels[band], wired))
        for variant, (_, wired) in variants.items():
            top_path = run_dir / f"mba_top_{band}_{int(wired)}.sp"
            core_path = run_dir / f"mba_core_{variant}.sp"
            stem = f"y_{variant}_{band}"
            for node in NODES:
                (run_dir / f"{stem}_{node}.dat").unlink(missing_ok=True)
            deck = admittance_deck(pdk_root, top_path, core_path, band, levels[band], stem, variant == "full")
            ngspice.run(run_dir, f"{stem}.sp", deck, pdk_root)
            measured[variant, band] = split(admittance(run_dir / stem, frequency), frequency)
    return combine(measured)


# OUTPUT

def femto(value):
    return f"{round(value * 1e15, 2) + 0.0:.2f}"      # no "-0.00"


def markdown(table):
    names = {"p1": "p1", "s1": "s1", "p2": "p2", "s2": "s2",
             "t1_cross": "T1 cross, p1 to s1", "t2_cross": "T2 cross, p2 to s2"}
    lines = [
        "# Tank capacitance",
        "",
        f"Generated by `{COMMAND}` (`make tank`). Do not edit by hand.",
        "",
        "The table splits the capacitance of the four tank nodes of T1 and T2, and the cross "
        "capacitance of each transformer, into what the stage devices, the wiring and the bank "
        "contribute. It describes the schematic core (mba_core with its stages and bank) loaded by "
        "the wire loads of mba_core_wires in mba_top.sp. Those are the wiring of each tank net in "
        "the extracted core, the mean of both sides, from `signoff extract signoff/mba_core.toml "
        "mba_core`. The benches simulate the extracted core itself, so this table is a schematic "
        "view of it.",
        "",
        "## Method",
        "",
        f"- Every run is at the typical corner ({TEMPERATURE} °C, vcc {VDD} V, vddl {VDDL} V, kit "
        "libraries mos_tt, res_typ, cap_typ and hbt_typ).",
        "- An operating point of the whole IP in the testbench harness, with both transformers and "
        "the mixer load, gives the levels of the tank nodes, the bias nodes and the band-select nets.",
        "- The transformers are then replaced by ideal sources at the tank levels, and each tank node "
        "in turn is driven differentially with every other tank node at AC ground. The operating "
        "point of these runs starts from the levels of the whole IP, because from zero the bank-less "
        "copy and the band-L runs end on a singular matrix.",
        "- Three copies of the core are driven: without bank and wire loads (devices), without bank "
        "(wiring) and complete (bank). Without the bank, sources hold the band-select nets of the "
        "stage-2 degeneration switch at the levels of the band.",
        "",
        "## Values",
        "",
        "Values are differential capacitance per side in fF, at 40 GHz in band H and 32 GHz in "
        "band L. A node row is the tank part Im(Y_PP - Y_PS)/ω, and a cross row is Im(Y_SP)/ω, "
        "one of the two cross capacitors of that transformer. Devices are the stage HBTs and, on "
        "s2, the mixer load. Bank is what mba_bank adds in each band.",
        "",
        "| Quantity | Devices H | Devices L | Wiring | Bank H | Bank L | Total H | Total L |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for row in ROWS:
        lines.append(f"| {names[row]} | " + " | ".join(femto(table[row][column]) for column in COLUMNS)
                     + " |")
    return "\n".join(lines) + "\n"


def csv(table):
    lines = [f"# Generated by {COMMAND} from schematic runs at tt with the extracted wire loads of "
             "mba_core_wires. Do not edit by hand. Capacitance per side in fF.",
             "quantity," + ",".join(COLUMNS)]
    for row in ROWS:
        lines.append(row + "," + ",".join(femto(table[row][column]) for column in COLUMNS))
    return "\n".join(lines) + "\n"


def read_csv(path):
    """Table written by csv(), in farads, as {row: {column: value}}."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines()
                 if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or lines[0].split(",") != ["quantity", *COLUMNS]:
        raise DataError(f"{path}: header is not quantity,{','.join(COLUMNS)}")
    table = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS) + 1 or fields[0] not in ROWS or fields[0] in table:
            raise DataError(f"{path}: cannot read '{line}'")
        try:
            values = [float(field) * 1e-15 for field in fields[1:]]
        except ValueError:
            raise DataError(f"{path}: unparsable value in '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}: value is not finite in '{line}'")
        table[fields[0]] = dict(zip(COLUMNS, values))
    missing = [row for row in ROWS if row not in table]
    if missing:
        raise DataError(f"{path}: no row for {', '.join(missing)}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Tank and cross capacitance per side at tt, written to the doc and the test cases.")
    parser.add_argument("--run-dir", help="keep the decks and logs in this folder "
                        "(default: a temporary folder, removed afterwards)")
    args = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise DataError("PDK_ROOT is not set")
        if args.run_dir:
            table = measure(Path(args.run_dir).resolve(), pdk_root)
        else:
            with tempfile.TemporaryDirectory(prefix="tank_table_") as folder:
                table = measure(Path(folder), pdk_root)
    except (DataError, OSError, ValueError) as error:
        print(f"tank_table: error: {error}", file=sys.stderr)
        return 1

    MARKDOWN.write_text(markdown(table))
    CSV.write_text(csv(table))
    print(f"tank_table: wrote {MARKDOWN.relative_to(ROOT)} and {CSV.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

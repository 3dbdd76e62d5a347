#!/usr/bin/env python3

import argparse
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikrobandamp import ngspice  # noqa: E402
from mikrobandamp.cli import environment, run  # noqa: E402
from mikrobandamp.ngspice_data import DataError, read_wrdata  # noqa: E402
from mikrobandamp.spice import parse_spice_value, read_subcircuits  # noqa: E402

DUT = "xdut"
TOP_CELL = "mba_top"
HBT = "npn13g2"
HBT_MODEL = ":npn13g2_nx_vbic"       # ngspice names each expanded model <instance path>:<model>
IKF_PER_EMITTER = 2.25e-3            # A, the kit sets ikf = 0.009 Nx / 4
BANDS = ("h", "l")
CENTRE_TAPS = ("xdut.cts1", "xdut.cts2")
BENCH_CELLS = (ROOT / "benches" / "lib" / "mixer_load.sp", ROOT / "benches" / "lib" / "harness.sp")

TSTEP = 10e-12
TSTOP = 10e-9
WINDOW = 2e-9                   # averaged at the end of each transient
SETTLE_POWER = 0.02             # relative change between the last two windows
SETTLE_VCE = 0.02               # V


# DEVICES AS PLACED BY NGSPICE

Device = namedtuple("Device", "name collector emitter multiplier emitters")


def whole(value, what):
    if not (math.isfinite(value) and value >= 1 and abs(value - round(value)) < 1e-6):
        raise DataError(f"{what} is {value:g}, not a whole number")
    return round(value)


def read_listing(path):
    """HBTs under the DUT in an expanded listing ('listing e'). A kit npn13G2 xq1 in xdut becomes
    q.xdut.xq1.qnpn13g2 with the model xdut.xq1:npn13g2_nx_vbic, whose ikf gives back Nx."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None

    statements = [re.sub(r"\s*=\s*", "=", match.group(1).lower()).split()
                  for match in re.finditer(r"^\s*\d+\s*:\s*(.*)$", text, re.MULTILINE)]
    if not statements:
        raise DataError(f"{path}: no numbered netlist lines (not an expanded listing)")
    # ngspice cuts listing lines at about 4 kB. The model's ikf comes early enough to survive.
    models = {words[1]: dict(word.split("=", 1) for word in words if "=" in word)
              for words in statements if words[0] == ".model" and len(words) > 1}
    knee = {name: values["ikf"] for name, values in models.items() if "ikf" in values}
    elements = [words for words in statements if words[0].startswith(f"q.{DUT}.")]

    devices = []
    for words in elements:
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 4:
            raise DataError(f"{path}: cannot read the device line '{' '.join(words)}'")
        model = nodes[-1]
        if not model.endswith(HBT_MODEL):
            raise DataError(f"{path}: {words[0]} is not an npn13G2 (model {model})")
        if model not in knee:
            raise DataError(f"{path}: no ikf for the model {model} of {words[0]}")
        multipliers = [word.split("=", 1)[1] for word in words if word.startswith("m=")] or ["1"]
        multiplier = whole(parse_spice_value(multipliers[-1]), f"m of {words[0]}")
        emitters = whole(parse_spice_value(knee[model]) / IKF_PER_EMITTER, f"Nx of {words[0]}")
        devices.append(Device(words[0], nodes[0], nodes[2], multiplier, emitters))
    return devices


def emitter_count(devices):
    return sum(device.multiplier * device.emitters for device in devices)


# DEVICES OF THE NETLIST

def netlist_count(paths, cell=TOP_CELL, trail=(), subcircuits=None):
    """npn13G2 instances below one cell of the SPICE files, with every m= applied."""
    if subcircuits is None:
        try:
            subcircuits = read_subcircuits(paths)
        except OSError as error:
            raise DataError(f"{error.filename}: cannot read ({error.strerror})") from None
    if cell not in subcircuits:
        raise DataError(f"no subcircuit {cell} in the simulated netlist")
    if cell in trail:
        raise DataError(f"subcircuit {cell} contains itself ({' > '.join(trail + (cell,))})")
    total = 0
    for instance, child, params in subcircuits[cell]:
        multiplier = whole(parse_spice_value(params.get("m", "1")), f"m of {instance} in {cell}")
        if child == HBT:
            total += multiplier
        elif child in subcircuits:
            total += multiplier * netlist_count(paths, child, trail + (cell,), subcircuits)
    return total


def check_counts(devices, schematic_emitters, netlist_devices):
    """Emitters against the schematic, placed devices against the simulated netlist. The extracted
    core merges parallel units into one device, so only the emitters are shared with the schematic."""
    emitters = emitter_count(devices)
    placed_devices = sum(device.multiplier for device in devices)
    print(f"op: {placed_devices} HBTs with {emitters} emitters under {DUT}, the netlist has "
          f"{netlist_devices} HBTs and the schematic {schematic_emitters} emitters", file=sys.stderr)
    if emitters != schematic_emitters:
        raise DataError(f"the simulated netlist has {emitters} HBT emitters, the schematic {schematic_emitters}")
    if placed_devices != netlist_devices:
        raise DataError(f"ngspice placed {placed_devices} HBTs under {DUT}, the simulated netlist has {netlist_devices}")


# TRANSIENT RESULTS

def window_mean(time, values, start, stop):
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if inside.sum() < 2:
        raise DataError(f"fewer than two samples between {start:.3g} s and {stop:.3g} s")
    t, v = time[inside], values[inside]
    return float(((v[1:] + v[:-1]) * 0.5 * (t[1:] - t[:-1])).sum() / (t[-1] - t[0]))


def node_voltage(table, node):
    try:
        return table.scale * 0.0 if node in ("0", "gnd!") else table.real(node)
    except DataError:
        raise DataError(f"{table.path}: no vector for node {node}") from None


def band_results(path, devices):
    """Supply power (W), VCE of each device (V) and centre-tap levels (V) over the last window."""
    table = read_wrdata(path, strictly_increasing=False)
    time = table.scale
    if time[-1] < TSTOP * (1 - 1e-6):
        raise DataError(f"{path}: transient stopped at {time[-1]:.4g} s, before {TSTOP:.4g} s")

    def settled(values, tolerance, what):
        late = window_mean(time, values, TSTOP - WINDOW, TSTOP)
        early = window_mean(time, values, TSTOP - 2 * WINDOW, TSTOP - WINDOW)
        if abs(late - early) > tolerance:
            raise DataError(f"{path}: {what} still moves ({early:.5g}, then {late:.5g})")
        return late

    supply = -(table.real("vcc") * table.real("vcc#branch") + table.real("vddl") * table.real("vddl#branch"))
    power = window_mean(time, supply, TSTOP - WINDOW, TSTOP)
    if not power > 0:
        raise DataError(f"{path}: supply power is {power:.4g} W")
    settled(supply, SETTLE_POWER * power, "supply power (W)")
    # A row dummy has every terminal on gnd, and its zero VCE would hide the lowest working device.
    vce = {device.name: settled(node_voltage(table, device.collector) - node_voltage(table, device.emitter),
                                SETTLE_VCE, f"VCE of {device.name}")
           for device in devices if device.collector != device.emitter}
    levels = {node: window_mean(time, node_voltage(table, node), TSTOP - WINDOW, TSTOP) for node in CENTRE_TAPS}
    return power, vce, levels


def worst_vce(per_band, highest=True):
    """Highest (or lowest) VCE over the bands, as (value, device, band)."""
    found = [(value, device, band) for band, values in per_band.items() for device, value in values.items()]
    for value, device, band in (item for item in found if not math.isfinite(item[0])):
        raise DataError(f"VCE of {device} in band {band.upper()} is not a number")
    if not found:
        raise DataError("no HBT voltages")
    return (max if highest else min)(found, key=lambda item: item[0])


def figures(run_dir, schematic_emitters, netlist_devices):
    devices = read_listing(Path(run_dir) / "listing.txt")
    check_counts(devices, schematic_emitters, netlist_devices)

    results = {band: band_results(Path(run_dir) / f"tran_{band}.txt", devices) for band in BANDS}
    power, vce, levels = ({band: result[index] for band, result in results.items()} for index in range(3))
    extremes = {which: worst_vce(vce, highest=(which == "highest")) for which in ("highest", "lowest")}
    for which, (_, device, band) in extremes.items():
        print(f"op: {which} collector-emitter voltage on {device} (band {band.upper()})", file=sys.stderr)

    # Centre taps, lower of the two bands
    taps = {f"{node.split('.')[-1]}_v": min(levels[band][node] for band in BANDS) for node in CENTRE_TAPS}
    return {"power_mw": power["h"] * 1e3, "power_l_mw": power["l"] * 1e3, "vce_max_v": extremes["highest"][0],
            "vce_min_v": extremes["lowest"][0], **taps}


# DECKS AND RUNS

def deck(header, cells, vddl=None):
    """The IP in the bench harness. Without vddl the deck writes its listing and stops."""
    includes = [header, *cells, *BENCH_CELLS]
    missing = [str(path) for path in includes if not Path(path).is_file()]
    if missing:
        raise DataError(f"{missing[0]}: file not found")
    lines = ["* Mikrobandamp " + ("HBT listing" if vddl is None else "idle operating point")]
    lines += [f".include {Path(path).resolve()}" for path in includes] + ["Vemf emf 0 dc 0", "", ".control"]
    lines += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "listing e > listing.txt"]
    if vddl is None:  # ngspice -b fails a deck that runs no analysis unless it quits first
        return "\n".join(lines + ["quit 0", ".endc", ".end"]) + "\n"

    # ngspice 45 reads freed memory when a source is altered after a transient. A reset first avoids it.
    tran = f"tran {TSTEP:g} {TSTOP:g} {TSTOP - 2 * WINDOW - 10 * TSTEP:g}"
    lines += [tran, "wrdata tran_h.txt all", "reset", f"alter vbsel dc = {vddl}", tran, "wrdata tran_l.txt all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def schematic_emitters(run_dir, header, cells):
    """Emitters of the IP with every cell from its schematic source, as ngspice places them."""
    sources = sorted(Path(cells).glob("*.sp"))
    if not sources:
        raise DataError(f"{cells}: no cell sources")
    (Path(run_dir) / "listing.txt").unlink(missing_ok=True)
    ngspice.run(run_dir, "count.sp", deck(header, sources))
    devices = read_listing(Path(run_dir) / "listing.txt")
    if not devices:
        raise DataError(f"no HBT under {DUT} in the schematic of {TOP_CELL}")
    return emitter_count(devices)


def measure(cells):
    run_dir, header, netlist = (Path(environment(name)) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    vddl = parse_spice_value(environment("SIGNOFF_VDDL"))
    environment("SIGNOFF_VDD")
    print(f"op: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C",
          file=sys.stderr)

    # Remove old results first. A failed run must not leave them behind to be read.
    for name in ("listing.txt", "tran_h.txt", "tran_l.txt"):
        (run_dir / name).unlink(missing_ok=True)

    simulated = [netlist, Path(cells) / f"{TOP_CELL}.sp"]
    wanted = schematic_emitters(run_dir / "schematic", header, cells)
    ngspice.run(run_dir, "op.sp", deck(header, simulated, vddl))
    return figures(run_dir, wanted, netlist_count(simulated))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Idle power and worst VCE of the IP at one corner.")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder with mba_top.sp and the cell sources")
    args = parser.parse_args(argv)
    return run(lambda: measure(args.cells), "op")


if __name__ == "__main__":
    sys.exit(main())

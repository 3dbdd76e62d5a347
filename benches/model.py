#!/usr/bin/env python3

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikrobandamp import model  # noqa: E402
from mikrobandamp.cli import environment, run  # noqa: E402
from mikrobandamp.ngspice import run as ngspice  # noqa: E402
from mikrobandamp.ngspice_data import DataError, read_wrdata  # noqa: E402
from mikrobandamp.spice import instance_params, read_spice_params, statements  # noqa: E402

TOP_CELL = "mba_top"
CORE_CELL = "mba_core"
COIL_CELL = "mba_xfmr"
PARAMETER_FILE = "model_parameters.json"

# The feeds carry the DC of the coils they replace and are open at AC, and
# the tees short every port to its own DC level at AC.
FEED_INDUCTANCE = "1m"
TEE_CAPACITANCE = "1u"

# Most operating points of these decks need gmin stepping, at slow_hot all of
# them, so the direct iteration is skipped. It saves a quarter to a third of
# the run time.
OPTIONS = ".options noopiter"

PORT_NODES = {"in": ("inp", "inn"), "p1": ("p1p", "p1n"), "s1": ("s1p", "s1n"),
              "p2": ("p2p", "p2n"), "s2": ("outp", "outn"), "load": ("loadp", "loadn")}
BASE_NODES = ("bp", "bn")       # stage-1 bases, behind the input coupling capacitors

# SWEEPS
CORE_SWEEP = {"h": (30e9, 50e9, 21), "l": (24e9, 40e9, 17)}
WHOLE_SWEEP = (24e9, 50e9, 27)
NOISE_POINTS = 9
NOISE_RESISTANCES = (100, 200, 50)     # ohm, differential; the first is the bench's own

# LARGE SIGNAL
# Stage 1 runs at the other band's centre, so both tones fit whole cycles into
# one 125 ps window (4 and 5 cycles). The bias nodes settle within 100 ps.
TONES = {"h": (32e9, 40e9), "l": (40e9, 32e9)}
TRAN_STEP = 0.5e-12
TRAN_STOP = 0.25e-9
WINDOW = 0.125e-9
HARMONICS = 3


# NETLIST TEXT

def subckt(path, name):
    """Port names and body statements of one subcircuit."""
    body = None
    for line in statements(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            body = []
        elif body is not None and keyword == ".ends":
            return ports, body
        elif body is not None:
            body.append(line)
    raise DataError(f"{path}: no complete .subckt {name}")


def instance(line):
    """Name, nodes and cell of an X line."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise DataError(f"cannot read the instance '{line}'")
    return words[0], positional[:-1], positional[-1].lower()


def feed_top(top_path, coil_path):
    """The top cell with each coil replaced by DC feeds, and its tank nodes as extra ports."""
    ports, body = subckt(top_path, TOP_CELL)
    coil_ports, _ = subckt(coil_path, COIL_CELL)
    defaults = read_spice_params(coil_path)
    lines = []
    tank_nodes = []
    core = None
    replaced = 0
    for line in body:
        if not line.lower().startswith("x"):
            lines.append(line)
            continue
        name, nodes, cell = instance(line)
        if cell == CORE_CELL:
            core = name.lower()
        if cell != COIL_CELL:
            lines.append(line)
            continue
        if len(nodes) != len(coil_ports):
            raise DataError(f"{name} has {len(nodes)} nodes, {COIL_CELL} has {len(coil_ports)}")
        values = dict(defaults)
        values.update(instance_params(top_path, name))
        r_half = 2 * math.pi * values["fq"] * values["lhalf"] / values["qcoil"]
        wiring = dict(zip([port.lower() for port in coil_ports], nodes))
        for end, centre in (("pp", "pc"), ("pn", "pc"), ("sp", "sc"), ("sn", "sc")):
            label = f"{name}_{end}".lower()
            lines.append(f"Lfeed_{label} {wiring[end]} feed_{label} {FEED_INDUCTANCE}")
            lines.append(f"Rfeed_{label} feed_{label} {wiring[centre]} {r_half:.6g}")
            if wiring[end] not in ports and wiring[end] not in tank_nodes:
                tank_nodes.append(wiring[end])
        replaced += 1
    if replaced != 2 or core is None:
        raise DataError(f"{top_path}: expected two {COIL_CELL} and one {CORE_CELL} in {TOP_CELL}, "
                        f"found {replaced} and {'one' if core else 'none'}")
    text = "\n".join([f".subckt mba_top_feeds {' '.join(ports + tank_nodes)}"] + lines + [".ends"])
    return text, ports, tank_nodes, core


def base_probes(netlist, core):
    """Stage-1 base nodes as the simulated core names them (flat extracted or schematic)."""
    _, body = subckt(netlist, CORE_CELL)
    words = {word.lower() for line in body for word in line.split()}
    if all(f"xstage1_{node}" in words for node in BASE_NODES):
        return tuple(f"xdut.{core}.xstage1_{node}" for node in BASE_NODES)
    if any(line.lower().startswith("xstage1 ") for line in body):
        return tuple(f"xdut.{core}.xstage1.{node}" for node in BASE_NODES)
    raise DataError(f"{netlist}: no stage-1 base nodes {BASE_NODES} in {CORE_CELL}")


# DECKS

SUPPLIES = """Vcc vcc 0 {vdd}
Vddl vddl 0 {vddl}
Iref vcc iref 100u
Rirefsrc vcc iref 1meg
Cirefsrc iref 0 0.2p
Vbsel bsel_drive 0 dc 0
Rbsel bsel_drive bsel 1k"""


def core_deck(header, netlist, top_text, ports, tank_nodes, control):
    """The core and bias with tees at the input, the four tank ports, the output and the load."""
    lines = ["* Mikrobandamp core ports for the model", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'benches' / 'lib' / 'mixer_load.sp'}", top_text, SUPPLIES,
             f"Xdut {' '.join(ports + tank_nodes)} mba_top_feeds",
             "Vmix vmix 0 {vdd}", "Xmix loadp loadn vmix 0 mixer_load"]

    # DC PATHS
    # The pins sit at 0 V behind the source resistors, and the load at the output level.
    lines += [f"Lfeed_inp inp 0 {FEED_INDUCTANCE}", f"Lfeed_inn inn 0 {FEED_INDUCTANCE}",
              f"Lfeed_loadp outp loadp {FEED_INDUCTANCE}", f"Lfeed_loadn outn loadn {FEED_INDUCTANCE}"]

    # PORT TEES
    for port, (positive, negative) in PORT_NODES.items():
        lines += [f"Vdrive_{port} drive_{port} 0 dc 0 ac 0 sin(0 0 1g)",
                  f"Eport_{port}_p tee_{port}_p 0 drive_{port} 0 0.5",
                  f"Cport_{port}_p tee_{port}_p {positive} {TEE_CAPACITANCE}",
                  f"Eport_{port}_n tee_{port}_n 0 drive_{port} 0 -0.5",
                  f"Cport_{port}_n tee_{port}_n {negative} {TEE_CAPACITANCE}"]
    return "\n".join(lines + control + [".end"]) + "\n"


def top_ports(ports):
    """Nodes that the deck gives the ports of mba_top, in order."""
    wiring = {"gnd": "0"}
    return [wiring.get(port.lower(), port) for port in ports]


def core_ac_control(probes, vddl):
    currents = " ".join(f"i(eport_{port}_p) i(eport_{port}_n)" for port in PORT_NODES)
    feeds = " ".join(f"i(l.xdut.lfeed_{label})" for label in ("xt1_pp", "xt1_pn", "xt2_pp", "xt2_pn"))
    lines = [OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for band, level in (("h", 0), ("l", vddl)):
        low, high, points = CORE_SWEEP[band]
        lines += [f"alter vbsel dc = {level}", "op", f"wrdata feeds_{band}.dat {feeds}"]
        for port in PORT_NODES:
            lines += [f"alter @vdrive_{port}[acmag] = 1", f"ac lin {points} {low:g} {high:g}",
                      f"let base = v({probes[0]}) - v({probes[1]})",
                      f"wrdata y_{band}_{port}.dat {currents} base",
                      f"alter @vdrive_{port}[acmag] = 0"]
    return lines + [".endc"]


def core_tran_control(probes, vddl, drives):
    """Both stages at once: stage 1 from the pins, stage 2 from s1, with p1 and p2 held by their tees."""
    lines = [OPTIONS, ".options method=gear", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames"]

    # An alter after a transient needs a reset first, or ngspice reads freed memory.
    for band, level in (("h", 0), ("l", vddl)):
        first, second = TONES[band]
        pins, s1 = drives[band]
        lines += ["reset", f"alter vbsel dc = {level}",
                  f"alter @vdrive_in[sin] = [ 0 {pins:.6g} {first:g} ]",
                  f"alter @vdrive_s1[sin] = [ 0 {s1:.6g} {second:g} ]",
                  f"tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}",
                  "let i_p1 = i(eport_p1_n) - i(eport_p1_p)",
                  "let i_p2 = i(eport_p2_n) - i(eport_p2_p)",
                  f"let v_base = v({probes[0]}) - v({probes[1]})",
                  "let v_s1 = v(s1p) - v(s1n)",
                  f"wrdata tran_{band}.dat i_p1 i_p2 v_base v_s1"]
    return lines + [".endc"]


def whole_deck(header, netlist, vddl):
    """The whole amplifier as the ac and noise benches see it: gain and input noise."""
    lib = ROOT / "benches" / "lib"
    lines = ["* Mikrobandamp gain and noise for the model", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'cells' / 'mba_top.sp'}", f".include {lib / 'mixer_load.sp'}",
             f".include {lib / 'harness.sp'}", "Vemf emf 0 dc 0 ac 1", OPTIONS,
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    low, high, points = WHOLE_SWEEP
    for band, level in (("h", 0), ("l", vddl)):
        plan = model.BANDS[band]
        lines += [f"alter vbsel dc = {level}", f"ac lin {points} {low:g} {high:g}",
                  "let gain = v(outp,outn)/0.5", f"wrdata gain_{band}.dat gain"]
        for resistance in NOISE_RESISTANCES:
            lines += [f"alter rsrcp = {resistance / 2:g}", f"alter rsrcn = {resistance / 2:g}",
                      f"noise v(outp,outn) vemf lin {NOISE_POINTS} {plan.low:g} {plan.high:g}",
                      "setplot previous", f"wrdata noise_{band}_{resistance}.dat inoise_spectrum"]
        half = NOISE_RESISTANCES[0] / 2
        lines += [f"alter rsrcp = {half:g}", f"alter rsrcn = {half:g}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# TABLES

def sweep_table(path, low, high, points):
    table = read_wrdata(path, scale="frequency")
    expected = np.linspace(low, high, points)
    if table.scale.size != points or not np.allclose(table.scale, expected, rtol=1e-9):
        raise DataError(f"{path}: frequencies differ from the {points}-point sweep "
                        f"{low / 1e9:g} to {high / 1e9:g} GHz")
    return table


def y_matrix(folder, band):
    """Half-circuit Y of the core at its six ports and the base over the pin voltage."""
    low, high, points = CORE_SWEEP[band]
    y = np.zeros((points, len(model.PORTS), len(model.PORTS)), dtype=complex)
    base_ratio = None
    for column, driven in enumerate(model.PORTS):
        table = sweep_table(Path(folder) / f"y_{band}_{driven}.dat", low, high, points)
        for row, port in enumerate(model.PORTS):
            # The tee source's branch current flows out of the circuit.
            into_p = -table.complex(f"i(eport_{port}_p)")
            into_n = -table.complex(f"i(eport_{port}_n)")
            y[:, row, column] = (into_p - into_n) / 2 / 0.5
        if driven == "in":
            base_ratio = table.complex("base")
    return table.scale, y, base_ratio


def feed_currents(folder, band):
    table = read_wrdata(Path(folder) / f"feeds_{band}.dat", min_rows=1, strictly_increasing=False)
    currents = {}
    for stage, coil in (("stage1", "xt1"), ("stage2", "xt2")):
        sides = [float(table.real(f"i(l.xdut.lfeed_{coil}_{end})")[0]) for end in ("pp", "pn")]
        # Collector current flows from the centre tap into the core.
        currents[stage] = -0.5 * sum(sides)
        if not currents[stage] > 0:
            raise DataError(f"{stage}: collector current {currents[stage]:.3g} A through the feeds")
    return currents


def tones(time, signal, frequencies):
    """Fundamental phasors of two tones, fitted with their harmonics over the whole window."""
    span = np.zeros_like(time)
    span[1:] += 0.5 * np.diff(time)
    span[:-1] += 0.5 * np.diff(time)
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        for order in range(1, HARMONICS + 1):
            phase = 2 * np.pi * order * frequency * (time - time[0])
            columns += [np.cos(phase), np.sin(phase)]
    weight = np.sqrt(span)
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns) * weight[:, None], signal * weight,
                                       rcond=None)
    return [complex(coefficients[1 + 2 * HARMONICS * k], -coefficients[2 + 2 * HARMONICS * k])
            for k in range(len(frequencies))]


def large_signal(folder, band):
    """Fundamental transadmittance of each stage and its input amplitude from the two-tone run."""
    table = read_wrdata(Path(folder) / f"tran_{band}.dat", scale="time", strictly_increasing=False)
    time = table.scale
    if time[-1] < TRAN_STOP * (1 - 1e-6):
        raise DataError(f"tran_{band}.dat stops at {time[-1] * 1e12:.1f} ps, before "
                        f"{TRAN_STOP * 1e12:.0f} ps")
    inside = time >= time[-1] - WINDOW - 1e-15
    if np.count_nonzero(inside) < 8 * max(TONES[band]) * WINDOW:
        raise DataError(f"tran_{band}.dat: {np.count_nonzero(inside)} samples in the window")
    frequencies = TONES[band]
    values = {name: tones(time[inside], table.real(name)[inside], frequencies)
              for name in ("i_p1", "i_p2", "v_base", "v_s1")}
    results = {}
    for stage, current, voltage, index in (("stage1", "i_p1", "v_base", 0), ("stage2", "i_p2", "v_s1", 1)):
        amplitude = abs(values[voltage][index])
        if not amplitude > 1e-3:
            raise DataError(f"tran_{band}.dat: {stage} input has no tone at "
                            f"{frequencies[index] / 1e9:g} GHz")
        results[stage] = (amplitude, values[current][index] / values[voltage][index])
    return results


def noise_table(folder, band):
    plan = model.BANDS[band]
    densities = []
    frequency = None
    for resistance in NOISE_RESISTANCES:
        table = sweep_table(Path(folder) / f"noise_{band}_{resistance}.dat", plan.low, plan.high,
                            NOISE_POINTS)
        frequency = table.scale
        densities.append(table.real("inoise_spectrum"))
    return frequency, np.array(densities)


def at_frequency(f, values, wanted):
    index = int(np.argmin(np.abs(np.asarray(f) - wanted)))
    if abs(f[index] - wanted) > 1e-6 * wanted:
        raise DataError(f"no point at {wanted / 1e9:g} GHz in the sweep")
    return values[index]


# MEASUREMENT

def characterize(folder, header, netlist, vddl, temp_c):
    top_path = ROOT / "cells" / f"{TOP_CELL}.sp"
    coil_path = ROOT / "models" / f"{COIL_CELL}.sp"
    coils = model.read_coils(top_path, coil_path)
    top_text, ports, tank_nodes, core = feed_top(top_path, coil_path)
    probes = base_probes(netlist, core)
    ports = top_ports(ports)

    # SMALL SIGNAL
    ngspice(folder, "core_ac.sp", core_deck(header, netlist, top_text, ports, tank_nodes,
                                            core_ac_control(probes, vddl)))
    bands = {}
    ratios = {}
    measured = {}
    for band, plan in model.BANDS.items():
        f, y, base_ratio = y_matrix(folder, band)
        bands[band] = model.fit_band(plan.centre, f, y, base_ratio, feed_currents(folder, band), temp_c)
        ratios[band] = (f, base_ratio)
        measured[band] = (f, y[:, 1, 0] / base_ratio, y[:, 3, 2])

    # LARGE SIGNAL AT -14 DBM
    emf = model.emf_amplitude(model.COMPRESSION_DBM)
    drives = {}
    for band, parameters in bands.items():
        first, second = model.stage_amplitudes(emf, parameters, coils)
        f, base_ratio = ratios[band]
        drives[band] = (first / abs(at_frequency(f, base_ratio, TONES[band][0])), second)
    ngspice(folder, "core_tran.sp", core_deck(header, netlist, top_text, ports, tank_nodes,
                                              core_tran_control(probes, vddl, drives)))
    for band, parameters in bands.items():
        f, stage1, stage2 = measured[band]
        results = large_signal(folder, band)
        for stage, small in (("stage1", at_frequency(f, stage1, TONES[band][0])),
                             ("stage2", at_frequency(f, stage2, TONES[band][1]))):
            amplitude, large = results[stage]
            getattr(parameters, stage).k3 = model.fit_k3(amplitude, large, small)
    return coils, bands


def measure():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    vddl = float(environment("SIGNOFF_VDDL"))
    temp_c = float(environment("SIGNOFF_TEMP"))
    corner = environment("SIGNOFF_CORNER")
    for path in (header, netlist):
        if not path.is_file():
            raise DataError(f"{path}: file not found")

    # Old tables must not survive a failed run to be read again.
    folder.mkdir(parents=True, exist_ok=True)
    for pattern in ("*.dat", PARAMETER_FILE):
        for path in folder.glob(pattern):
            path.unlink()

    coils, bands = characterize(folder, header, netlist, vddl, temp_c)

    # TRANSISTORS
    ngspice(folder, "whole.sp", whole_deck(header, netlist, vddl))
    figures = {}
    record = {"corner": corner, "temp_c": temp_c, "seed": os.environ.get("SIGNOFF_SEED"),
              "coils": {name: vars(coil) for name, coil in coils.items()}, "bands": {},
              "transistors": {}}
    for band, parameters in bands.items():
        plan = model.BANDS[band]
        noise_f, densities = noise_table(folder, band)
        parameters.noise = model.fit_noise(noise_f, NOISE_RESISTANCES, densities, temp_c)

        table = sweep_table(folder / f"gain_{band}.dat", *WHOLE_SWEEP)
        transistor = at_frequency(table.scale, table.complex("gain"), plan.centre)
        predicted = complex(model.gain(plan.centre, parameters, coils))
        inside = (table.scale >= plan.low * (1 - 1e-9)) & (table.scale <= plan.high * (1 + 1e-9))
        transistor_db = 20 * np.log10(np.abs(table.complex("gain")[inside]))
        model_db = model.gain_db(table.scale[inside], parameters, coils)

        figures[f"gain_error_{band}_db"] = abs(20 * math.log10(abs(predicted) / abs(transistor)))
        figures[f"gain_model_{band}_db"] = 20 * math.log10(abs(predicted))
        figures[f"gain_transistor_{band}_db"] = 20 * math.log10(abs(transistor))
        figures[f"phase_error_{band}_deg"] = abs(math.degrees(np.angle(predicted / transistor)))
        figures[f"ripple_model_{band}_db"] = float(np.ptp(model_db))
        figures[f"ripple_transistor_{band}_db"] = float(np.ptp(transistor_db))
        figures[f"nf_model_{band}_db"] = float(np.max(10 * np.log10(
            parameters.noise.factor(noise_f))))
        figures[f"compression_model_{band}_db"] = abs(float(model.compression_db(
            model.emf_amplitude(model.COMPRESSION_DBM), parameters, coils)))

        record["bands"][band] = model.band_to_dict(parameters)
        record["transistors"][band] = {"gain_c": [transistor.real, transistor.imag],
                                       "gain_db": transistor_db.tolist(),
                                       "frequency": table.scale[inside].tolist()}
    (folder / PARAMETER_FILE).write_text(json.dumps(record, indent=1) + "\n")
    return figures


# MONTE CARLO

DRAWS = 10000
DRAW_SEED = 20261220
GRID_STEP = 0.25e9              # as the ac bench
SWEEP_DBM = np.arange(-30.0, 0.5, 1.0)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def printed_figures(path, names):
    """Figures a bench printed as 'name = value' in one of its logs."""
    try:
        found = dict(FIGURE.findall(Path(path).read_text(errors="replace")))
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for name in names:
        if name not in found:
            raise DataError(f"{path}: no figure {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise DataError(f"{path}: figure {name} is '{found[name]}'") from None
        if not math.isfinite(values[name]):
            raise DataError(f"{path}: figure {name} is not finite")
    return values


def sample_folders(folder, count):
    folders = [Path(folder) / f"tt_sample_{index}" for index in range(1, count + 1)]
    missing = [path.name for path in folders if not path.is_dir()]
    if missing:
        raise DataError(f"{folder}: no run folder for {', '.join(missing[:5])}"
                        f"{' and more' if len(missing) > 5 else ''}")
    return folders


def phase_deviation_deg(values, reference):
    return np.degrees(np.angle(np.asarray(values) / reference))


def spread(values):
    values = np.ravel(values)
    return float(np.std(values, ddof=1))


def montecarlo_figures(model_runs, ac_runs, compression_log, samples):
    """Every figure of the record, from the model runs, the ac samples and the compression run."""
    coils, nominal = model.read_parameters(Path(model_runs) / "tt" / PARAMETER_FILE)
    fitted = {band: [] for band in model.BANDS}
    for folder in sample_folders(model_runs, samples):
        sample_coils, bands = model.read_parameters(folder / PARAMETER_FILE)
        if sample_coils != coils:
            raise DataError(f"{folder}: other coils than the nominal run")
        for band in model.BANDS:
            fitted[band].append(bands[band])
    transistor = {}
    for folder in sample_folders(ac_runs, samples):
        names = [f"{kind}_{band}_{unit}" for band in model.BANDS
                 for kind, unit in (("gain_c", "db"), ("phase_c", "deg"), ("ripple", "db"))]
        for name, value in printed_figures(folder / "run.log", names).items():
            transistor.setdefault(name, []).append(value)

    results = {"bands": {}, "samples": samples, "draws": DRAWS}
    for band, plan in model.BANDS.items():
        grid = np.arange(plan.low, plan.high + GRID_STEP / 2, GRID_STEP)
        drawn = model.sample_bands(fitted[band], DRAWS, DRAW_SEED)
        reference = complex(model.gain(plan.centre, nominal[band], coils))
        centre = model.gain(plan.centre, drawn, coils).ravel()
        ripple = np.ptp(model.gain_db(grid, drawn, coils), axis=1)
        own = np.array([complex(model.gain(plan.centre, parameters, coils)) for parameters in fitted[band]])
        own_ripple = np.array([np.ptp(model.gain_db(grid, parameters, coils)) for parameters in fitted[band]])
        phases = np.array(transistor[f"phase_c_{band}_deg"])
        results["bands"][band] = {
            "model_phase": phase_deviation_deg(centre, reference),
            "transistor_phase": phases - phases.mean(),
            "phase_sigma": (spread(phase_deviation_deg(centre, reference)),
                            spread(phase_deviation_deg(own, reference)), spread(phases)),
            "gain_sigma": (spread(20 * np.log10(np.abs(centre))), spread(20 * np.log10(np.abs(own))),
                           spread(transistor[f"gain_c_{band}_db"])),
            "gain_mean": (float(np.mean(20 * np.log10(np.abs(centre)))),
                          float(np.mean(20 * np.log10(np.abs(own)))),
                          float(np.mean(transistor[f"gain_c_{band}_db"]))),
            "ripple_mean": (float(np.mean(ripple)), float(np.mean(own_ripple)),
                            float(np.mean(transistor[f"ripple_{band}_db"]))),
            "ripple_sigma": (spread(ripple), spread(own_ripple), spread(transistor[f"ripple_{band}_db"])),
            "ripple_max": (float(np.max(ripple)), float(np.max(own_ripple)),
                           float(np.max(transistor[f"ripple_{band}_db"]))),
        }

    # INPUT POWER SWEEP AT TT
    measured = printed_figures(compression_log, [f"gain_dev_{band}_db" for band in model.BANDS])
    results["compression"] = {
        band: {"sweep": [float(model.compression_db(model.emf_amplitude(dbm), nominal[band], coils))
                         for dbm in SWEEP_DBM],
               "p1db": model.input_p1db_dbm(nominal[band], coils),
               "model": abs(float(model.compression_db(model.emf_amplitude(model.COMPRESSION_DBM),
                                                       nominal[band], coils))),
               "transistor": measured[f"gain_dev_{band}_db"]}
        for band in model.BANDS}
    return results


def phase_histogram(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7, 2.6))
    for axis, (band, values) in zip(axes, results["bands"].items()):
        plan = model.BANDS[band]
        bins = np.linspace(-6, 6, 49)
        axis.hist(values["model_phase"], bins=bins, density=True, color="0.75",
                  label=f"model, {results['draws']} draws")
        axis.hist(values["transistor_phase"], bins=bins, density=True, histtype="step", color="k",
                  label=f"transistors, {results['samples']} samples")
        axis.set_title(f"band {band.upper()}, {plan.centre / 1e9:g} GHz", fontsize=9)
        axis.set_xlabel("phase from the mean (deg)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("density", fontsize=8)
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def record_text(results, commands, date, image, failure=None):
    lines = ["# Model Monte Carlo at tt", "",
             f"Generated by `make montecarlo` (benches/model.py montecarlo) on {date}. It ran:", ""]
    lines += [f"    {command}" for command in commands]
    lines += [""]
    if failure is not None:
        lines += ["## Failure", "", f"The record could not be made: {failure}", "",
                  "No figure of this run is valid."]
        return "\n".join(lines) + "\n"

    lines += [f"The model was fitted to the extracted core (with the bias block as schematic) on each of "
              f"{results['samples']} mismatch "
              f"samples at tt. We took the mean and covariance of its parameters over those samples and "
              f"evaluated the model on {results['draws']} draws (numpy seed {DRAW_SEED}). The transistor "
              f"figures are the {results['samples']} samples of the ac bench on the same netlist. Phase "
              f"and gain are at the band centres, and ripple is the peak-to-peak gain over the band on a "
              f"{GRID_STEP / 1e9:g} GHz grid. Sigma is the sample standard deviation.", "",
              "| Figure | Band | Model, draws | Model, fitted samples | Transistors, ac bench |",
              "| --- | --- | --- | --- | --- |"]
    rows = (("phase spread, sigma (deg)", "phase_sigma", "{:.2f}"),
            ("gain at centre, mean (dB)", "gain_mean", "{:.2f}"),
            ("gain spread, sigma (dB)", "gain_sigma", "{:.3f}"),
            ("ripple, mean (dB)", "ripple_mean", "{:.2f}"),
            ("ripple, sigma (dB)", "ripple_sigma", "{:.3f}"),
            ("ripple, largest (dB)", "ripple_max", "{:.2f}"))
    for label, key, form in rows:
        for band, values in results["bands"].items():
            lines.append(f"| {label} | {band.upper()} | " + " | ".join(form.format(value) for value in values[key])
                         + " |")
    lines += ["", f"![model phase spread]({image})", "",
              "## Compression at tt", "",
              "The model's input power sweep uses the nominal tt fit, each stage's third-order term "
              "fitted at its -14 dBm amplitude. Above that level the cubic is extrapolated. The "
              "transistor figure is the compression bench at -14 dBm on the same netlist.", "",
              "| | Band H | Band L |", "| --- | --- | --- |"]
    compression = results["compression"]
    lines.append("| gain change at -14 dBm, model (dB) | " + " | ".join(
        f"{compression[band]['model']:.2f}" for band in model.BANDS) + " |")
    lines.append("| gain change at -14 dBm, compression bench (dB) | " + " | ".join(
        f"{compression[band]['transistor']:.2f}" for band in model.BANDS) + " |")
    lines.append("| input 1 dB compression point, model (dBm) | " + " | ".join(
        f"{compression[band]['p1db']:.1f}" for band in model.BANDS) + " |")
    lines += ["", "| Available input power (dBm) | Gain change, band H (dB) | Gain change, band L (dB) |",
              "| --- | --- | --- |"]
    for index, dbm in enumerate(SWEEP_DBM):
        if index % 2 == 0:
            lines.append(f"| {dbm:.0f} | " + " | ".join(
                f"{compression[band]['sweep'][index]:.2f}" for band in model.BANDS) + " |")
    return "\n".join(lines) + "\n"


def montecarlo(args):
    date = subprocess.run(["date"], capture_output=True, text=True, check=True).stdout.strip()
    image = os.path.relpath(args.image, Path(args.record).parent)
    try:
        results = montecarlo_figures(args.model_runs, args.ac_runs, args.compression_log, args.samples)
        phase_histogram(results, args.image)
        text = record_text(results, args.ran, date, image)
        status = 0
    except (DataError, ValueError, OSError) as error:
        print(f"model montecarlo: error: {error}", file=sys.stderr)
        text = record_text(None, args.ran, date, image, failure=error)
        status = 1
    Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    Path(args.record).write_text(text)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the Python model to the core at one corner and "
                                                 "compare its band-centre gain with the transistors, "
                                                 "or run it over the mismatch spreads.")
    parser.add_argument("action", nargs="?", choices=("bench", "montecarlo"), default="bench")
    runs = Path("build/signoff")
    parser.add_argument("--model-runs", default=runs / "mikrobandamp.sim.model/spec/model")
    parser.add_argument("--ac-runs", default=runs / "mikrobandamp.sim.ac/spec/ac")
    parser.add_argument("--compression-log",
                        default=runs / "mikrobandamp.sim.compression/spec/compression/tt/post.log")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--record", default="doc/records/model-montecarlo.md")
    parser.add_argument("--image", default="doc/img/model_phase_spread.png")
    parser.add_argument("--ran", action="append", default=[], help="a command that made the runs")
    args = parser.parse_args(argv)
    if args.action == "montecarlo":
        return montecarlo(args)
    return run(measure, "model")


if __name__ == "__main__":
    sys.exit(main())

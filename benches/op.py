#!/usr/bin/env python3

import argparse
import ast
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikrobandamp.cli import run  # noqa: E402
from mikrobandamp.ngspice_data import DataError, read_wrdata  # noqa: E402

DUT = "xdut"
TOP_CELL = "mba_top"
BANDS = ("h", "l")
CENTRE_TAPS = ("xdut.cts1", "xdut.cts2")

TSTEP = 10e-12
TSTOP = 10e-9
WINDOW = 2e-9                   # averaged at the end of each transient
SETTLE_POWER = 0.02             # relative change between the last two windows
SETTLE_VCE = 0.02               # V

OSDI_FILES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
FATAL_LOG = re.compile(r"timestep too small|simulation\(s\) aborted|error on line|unknown subckt",
                       re.IGNORECASE)


# NETLIST TEXT

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
               "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
TOKEN = re.compile(r"(?:\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s{}'\"])+")


def strip_comment(line):
    """Cut an end-of-line comment (';' anywhere, '$' after white space)."""
    line = line.split(";", 1)[0]
    match = re.search(r"\s\$", line)
    return line[:match.start()] if match else line


def logical_lines(text):
    """Statements with continuations joined and comments removed."""
    lines = []
    in_control = False
    for raw in text.splitlines():
        line = strip_comment(raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines and not in_control:
                lines[-1] += " " + line[1:]
            continue
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
        elif lowered.startswith(".endc"):
            in_control = False
        elif not in_control:
            lines.append(line)
    return lines


def tokens(line):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", line))


def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    value = float(match.group(1) + (match.group(2) or ""))
    return value * SPICE_SCALE.get(match.group(3) or "", 1.0)


# PARAMETER EXPRESSIONS

FUNCTIONS = {"abs": abs, "min": min, "max": max, "sqrt": math.sqrt, "int": int,
             "floor": math.floor, "ceil": math.ceil, "round": round}


class Scope:
    """Parameter values of one subcircuit instance, evaluated on demand.

    Each entry keeps the scope its expression belongs to, since an instance
    parameter is written in the parent's terms and a default in the child's.
    """

    def __init__(self, outer=None):
        self.entries = {}
        self.outer = outer
        self.busy = set()

    def set(self, name, expression, scope=None):
        self.entries[name] = (expression, scope or self)

    def value(self, name):
        if name in self.entries:
            if name in self.busy:
                raise DataError(f"parameter '{name}' refers to itself")
            expression, scope = self.entries[name]
            self.busy.add(name)
            try:
                return scope.evaluate(expression)
            finally:
                self.busy.discard(name)
        if self.outer is not None:
            return self.outer.value(name)
        raise DataError(f"parameter '{name}' is not defined")

    def evaluate(self, expression):
        text = expression.strip().strip("{}'\"").strip()
        text = NUMBER.sub(lambda match: repr(spice_number(match.group(0))), text)
        try:
            tree = ast.parse(text.replace("^", "**"), mode="eval")
        except SyntaxError:
            raise DataError(f"cannot read the expression '{expression}'") from None
        try:
            return self._node(tree.body, expression)
        except (ArithmeticError, TypeError, ValueError) as error:
            raise DataError(f"cannot evaluate '{expression}' ({error})") from None

    def _node(self, node, expression):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.value(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = self._node(node.operand, expression)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp):
            left = self._node(node.left, expression)
            right = self._node(node.right, expression)
            operators = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                         ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                         ast.Pow: lambda: left ** right}
            if type(node.op) in operators:
                return operators[type(node.op)]()
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in FUNCTIONS and not node.keywords):
            return float(FUNCTIONS[node.func.id](*(self._node(arg, expression) for arg in node.args)))
        raise DataError(f"cannot evaluate '{expression}'")


# SCHEMATIC COUNT

class Subcircuit:
    def __init__(self, name, ports, params, source):
        self.name = name
        self.ports = ports
        self.params = params
        self.source = source
        self.body = []


def split_call(words):
    """Nodes, subcircuit name and parameters of an X line (name word excluded)."""
    positional = []
    params = {}
    for word in words:
        if word == "params:":
            continue
        if "=" in word:
            name, value = word.split("=", 1)
            params[name] = value
        else:
            positional.append(word)
    if not positional:
        raise DataError(f"instance without a subcircuit name: {' '.join(words)}")
    return positional[:-1], positional[-1], params


def include_path(word, base):
    path = Path(word.strip("'\""))
    if path.is_absolute():
        return path
    for folder in (base, Path.cwd()):
        if (folder / path).is_file():
            return folder / path
    return base / path


class Library:
    """Subcircuit definitions from the cell sources and the files the header reaches.

    A cell is looked up in its own file (cells/<name>.sp) first, then in the
    other cell sources, which are read only when that fails.
    """

    def __init__(self, cells):
        self.cells = Path(cells)
        self.subcircuits = {}
        self.globals = Scope()
        self.read_files = set()

    def read(self, path, unique):
        path = Path(path).resolve()
        if path in self.read_files:
            return
        if not path.is_file():
            raise DataError(f"{path}: file not found")
        self.read_files.add(path)
        stack = []
        for line in logical_lines(path.read_text(errors="replace")):
            original = tokens(line)
            words = [word.lower() for word in original]
            keyword = words[0]
            if keyword == ".subckt":
                if len(words) < 2:
                    raise DataError(f"{path}: .subckt without a name")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                params = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                stack.append(Subcircuit(words[1], ports, params, path))
            elif keyword == ".ends":
                if not stack:
                    raise DataError(f"{path}: .ends without .subckt")
                self.define(stack.pop(), unique)
            elif keyword == ".include" and len(words) >= 2:
                self.read(include_path(original[1], path.parent), unique)
            elif keyword == ".lib" and len(words) >= 3:
                # Every section of a library file is read. Sections repeat the
                # same device names, and only the names and element lines matter here.
                self.read(include_path(original[1], path.parent), unique)
            elif keyword == ".param":
                for word in words[1:]:
                    if "=" in word:
                        name, value = word.split("=", 1)
                        if stack:
                            stack[-1].params.setdefault(name, value)
                        else:
                            self.globals.set(name, value)
            elif stack and not keyword.startswith("."):
                stack[-1].body.append(words)
        if stack:
            raise DataError(f"{path}: .subckt {stack[-1].name} has no .ends")

    def define(self, subcircuit, unique):
        known = self.subcircuits.get(subcircuit.name)
        if known is None:
            self.subcircuits[subcircuit.name] = subcircuit
        elif unique:
            raise DataError(f"subcircuit {subcircuit.name} is defined in {known.source} "
                            f"and in {subcircuit.source}")

    def definition(self, name):
        if name not in self.subcircuits and (self.cells / f"{name}.sp").is_file():
            self.read(self.cells / f"{name}.sp", unique=True)
        if name not in self.subcircuits:
            for path in sorted(self.cells.glob("*.sp")):
                self.read(path, unique=True)
        if name not in self.subcircuits:
            raise DataError(f"no definition of subcircuit '{name}' in the cell sources or the header")
        return self.subcircuits[name]

    def hbt_count(self, name, scope=None, trail=(), emitters=False):
        """HBTs below one subcircuit, with every m= multiplier applied, or their emitters.

        An extracted netlist may merge parallel units into one device with their
        emitter count as Nx, so the emitters are what it shares with the schematic.
        """
        subcircuit = self.definition(name)
        if name in trail:
            raise DataError(f"subcircuit {name} contains itself ({' > '.join(trail + (name,))})")
        if scope is None:
            scope = Scope(self.globals)
            for key, value in subcircuit.params.items():
                scope.set(key, value)
        total = 0.0
        for words in subcircuit.body:
            kind = words[0][0]
            if kind == "q":
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                units = emitter_count(scope, name) if emitters and name == "npn13g2" else 1.0
                total += multiplier(params, scope, words[0]) * units
            elif kind == "x":
                nodes, child, params = split_call(words[1:])
                definition = self.definition(child)
                if len(nodes) != len(definition.ports):
                    raise DataError(f"{words[0]} in {name} has {len(nodes)} nodes, "
                                    f"{child} has {len(definition.ports)} ports")
                child_scope = Scope(self.globals)
                for key, value in definition.params.items():
                    child_scope.set(key, value)
                for key, value in params.items():
                    if key != "m":
                        child_scope.set(key, value, scope)
                count = self.hbt_count(child, child_scope, trail + (name,), emitters)
                if count:
                    total += multiplier(params, scope, words[0]) * count
        return total


def emitter_count(scope, name):
    value = scope.value("nx")
    if not (value >= 1 and abs(value - round(value)) < 1e-9):
        raise DataError(f"{name}: Nx = {value} is not a whole number of emitters")
    return float(round(value))


def multiplier(params, scope, element):
    if "m" not in params:
        return 1.0
    value = scope.evaluate(params["m"])
    if not (value > 0 and abs(value - round(value)) < 1e-9):
        raise DataError(f"{element}: m = {value} is not a positive whole number")
    return float(round(value))


def top_library(cells, header, netlist=None):
    """Definitions below the top cell, from the cell sources or, with netlist, as simulated."""
    library = Library(cells)
    library.read(header, unique=False)
    if netlist is not None:
        library.read(netlist, unique=True)
    library.read(Path(cells) / f"{TOP_CELL}.sp", unique=True)
    return library


def schematic_hbt_count(cells, header, netlist=None, emitters=False):
    """HBTs (or emitters) of the top cell, from the cell sources or, with netlist, as simulated."""
    return int(top_library(cells, header, netlist).hbt_count(TOP_CELL, emitters=emitters))


# INSTANTIATED DEVICES

class Device:
    def __init__(self, name, collector, emitter, multiplier):
        self.name = name
        self.collector = collector
        self.emitter = emitter
        self.multiplier = multiplier


def read_listing(path):
    """Bipolar devices of an expanded listing ('listing e').

    ngspice names a device inside subcircuits by its type letter and the
    instance path, for example q.xdut.xcore.xq1.qnpn13g2 for the Q element of
    the kit's npn13G2 placed as xq1 in xcore. Its first and third nodes are the
    c and e ports of that kit subcircuit.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    numbered = 0
    devices = []
    for line in text.splitlines():
        match = re.match(r"\s*\d+\s*:\s*(.*)$", line)
        if not match:
            continue
        numbered += 1
        words = tokens(match.group(1).lower())
        if not words or not words[0].startswith("q"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        multipliers = [word.split("=", 1)[1] for word in words if word.startswith("m=")]
        if len(positional) < 4:
            raise DataError(f"{path}: cannot read the device line '{line.strip()}'")
        try:
            count = spice_number(multipliers[-1]) if multipliers else 1.0
        except ValueError:
            raise DataError(f"{path}: bad multiplier in '{line.strip()}'") from None
        if not (math.isfinite(count) and count > 0):
            raise DataError(f"{path}: bad multiplier in '{line.strip()}'")
        devices.append(Device(words[0], positional[0], positional[2], count))
    if not numbered:
        raise DataError(f"{path}: no numbered netlist lines (not an expanded listing)")
    return devices


def dut_devices(devices):
    prefix = f"q.{DUT}."
    return [device for device in devices if device.name.startswith(prefix)]


# TRANSIENT RESULTS

def window_mean(time, values, start, stop):
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if inside.sum() < 2:
        raise DataError(f"fewer than two samples between {start:.3g} s and {stop:.3g} s")
    t = time[inside]
    v = values[inside]
    return float(((v[1:] + v[:-1]) * 0.5 * (t[1:] - t[:-1])).sum() / (t[-1] - t[0]))


def node_voltage(table, node):
    if node in ("0", "gnd!"):
        return table.scale * 0.0
    try:
        return table.real(node)
    except DataError:
        raise DataError(f"{table.path}: no vector for node {node}") from None


def band_results(path, devices):
    """Supply power (W), per-device VCE (V) and centre-tap levels (V) over the last window,
    with a settling check."""
    table = read_wrdata(path, strictly_increasing=False)
    time = table.scale
    if time[-1] < TSTOP * (1 - 1e-6):
        raise DataError(f"{path}: transient stopped at {time[-1]:.4g} s, before {TSTOP:.4g} s")
    late = (TSTOP - WINDOW, TSTOP)
    early = (TSTOP - 2 * WINDOW, TSTOP - WINDOW)

    supply = -(table.real("vcc") * table.real("vcc#branch")
               + table.real("vddl") * table.real("vddl#branch"))
    power = window_mean(time, supply, *late)
    power_early = window_mean(time, supply, *early)
    if not power > 0:
        raise DataError(f"{path}: supply power is {power:.4g} W")
    if abs(power - power_early) > SETTLE_POWER * power:
        raise DataError(f"{path}: supply power still moves ({power_early * 1e3:.3f} mW, "
                        f"then {power * 1e3:.3f} mW)")

    vce = {}
    for device in devices:
        difference = node_voltage(table, device.collector) - node_voltage(table, device.emitter)
        value = window_mean(time, difference, *late)
        if abs(value - window_mean(time, difference, *early)) > SETTLE_VCE:
            raise DataError(f"{path}: VCE of {device.name} still moves")
        vce[device.name] = value

    levels = {node: window_mean(time, node_voltage(table, node), *late) for node in CENTRE_TAPS}
    return power, vce, levels


def worst_vce(per_band, highest=True):
    """Highest (or lowest) VCE over the bands, as (value, device, band)."""
    worst = None
    for band, values in per_band.items():
        for device, value in values.items():
            if not math.isfinite(value):
                raise DataError(f"VCE of {device} in band {band.upper()} is not a number")
            if worst is None or (value > worst[0] if highest else value < worst[0]):
                worst = (value, device, band)
    if worst is None:
        raise DataError("no HBT voltages")
    return worst


# DECK AND RUN

def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI_FILES:
        if not (osdi / name).is_file():
            raise DataError(f"{osdi / name}: OSDI model not found")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def deck(header, netlist, cells, vddl):
    lib = ROOT / "benches" / "lib"
    includes = [header, netlist, Path(cells) / f"{TOP_CELL}.sp", lib / "mixer_load.sp", lib / "harness.sp"]
    for path in includes:
        if not Path(path).is_file():
            raise DataError(f"{path}: file not found")
    lines = ["* Mikrobandamp idle operating point"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += ["Vemf emf 0 dc 0", "", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames",
              "listing e > listing.txt"]

    # ngspice 45 reads freed memory when a source is altered after a transient
    # and another analysis follows. It shifted the band-L power and sometimes
    # crashed on exit. A reset before the alter avoids it, and the band-L run
    # then starts from its own operating point.
    start = TSTOP - 2 * WINDOW - 10 * TSTEP
    for band in BANDS:
        if band == "l":
            lines += ["reset", f"alter vbsel dc = {vddl}"]
        lines += [f"tran {TSTEP:g} {TSTOP:g} {start:g}", f"wrdata tran_{band}.txt all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set")
    return value


def measure(cells):
    run_dir = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    vddl = spice_number(environment("SIGNOFF_VDDL"))
    environment("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"op: corner {corner}, {os.environ.get('SIGNOFF_TEMP', '?')} C", file=sys.stderr)

    # The extracted core may merge parallel units, so the emitters are compared
    # with the schematic and the devices with the netlist that is simulated.
    simulated = top_library(cells, header, netlist)
    drawn = int(simulated.hbt_count(TOP_CELL, emitters=True))
    wanted = schematic_hbt_count(cells, header, emitters=True)
    if drawn != wanted:
        raise DataError(f"the simulated netlist has {drawn} HBT emitters, the schematic {wanted}")
    expected = int(simulated.hbt_count(TOP_CELL))
    if expected < 1:
        raise DataError(f"no HBT in the schematic of {TOP_CELL}")

    # Remove old results first. A failed run must not leave them behind to be read.
    run_dir.mkdir(parents=True, exist_ok=True)
    for name in ("listing.txt", "tran_h.txt", "tran_l.txt", "op.log"):
        (run_dir / name).unlink(missing_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit(environment("PDK_ROOT")))
    (run_dir / "op.sp").write_text(deck(header, netlist, cells, vddl))

    with open(run_dir / "op.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "op.sp"], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    log_text = (run_dir / "op.log").read_text(errors="replace")
    first_error = next((line.strip() for line in log_text.splitlines()
                        if line.lstrip().lower().startswith("error")), "")
    if status != 0:
        raise DataError(f"ngspice exited with status {status} ({first_error or 'no error line'}), "
                        f"see {run_dir / 'op.log'}")
    fatal = FATAL_LOG.search(log_text)
    if fatal:
        raise DataError(f"ngspice reported '{fatal.group(0)}', see {run_dir / 'op.log'}")

    return figures(run_dir, expected)


def figures(run_dir, expected):
    devices = dut_devices(read_listing(Path(run_dir) / "listing.txt"))
    found = sum(device.multiplier for device in devices)
    print(f"op: {len(devices)} HBT instances under {DUT}, {found:g} devices with m, "
          f"{expected} in the schematic", file=sys.stderr)
    if found != expected:
        raise DataError(f"ngspice placed {found:g} HBTs under {DUT}, the schematic has {expected}")

    power = {}
    vce = {}
    levels = {}
    for band in BANDS:
        power[band], vce[band], levels[band] = band_results(Path(run_dir) / f"tran_{band}.txt", devices)
        print(f"op: band {band.upper()} power {power[band] * 1e3:.3f} mW", file=sys.stderr)
    value, device, band = worst_vce(vce)
    print(f"op: highest collector-emitter voltage on {device} (band {band.upper()})", file=sys.stderr)
    lowest, low_device, low_band = worst_vce(vce, highest=False)
    print(f"op: lowest collector-emitter voltage on {low_device} (band {low_band.upper()})", file=sys.stderr)

    # Centre taps, lower of the two bands
    taps = {f"{node.split('.')[-1]}_v": min(levels[band][node] for band in BANDS) for node in CENTRE_TAPS}
    return {"power_mw": power["h"] * 1e3, "power_l_mw": power["l"] * 1e3, "vce_max_v": value,
            "vce_min_v": lowest, **taps}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Idle power and worst VCE of the IP at one corner.")
    parser.add_argument("--cells", default=str(ROOT / "cells"),
                        help="folder with mba_top.sp and the cell sources (default: cells)")
    args = parser.parse_args(argv)
    return run(lambda: measure(args.cells), "op")


if __name__ == "__main__":
    sys.exit(main())

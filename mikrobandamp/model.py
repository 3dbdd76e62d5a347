import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .ngspice_data import DataError
from .spice import instance_params, read_spice_params
from .tank import loaded_transimpedance

BOLTZMANN = 1.380649e-23        # J/K
CHARGE = 1.602176634e-19        # C
KELVIN_OFFSET = 273.15
REFERENCE_TEMPERATURE = 290.0   # K
SOURCE_RESISTANCE = 100.0       # ohm, differential
COMPRESSION_DBM = -14.0         # available from the source
PORTS = ("in", "p1", "s1", "p2", "s2", "load")

# Gain is v(outp, outn) over half the EMF, and the half circuit is driven by half the EMF.
HALF_EMF = 0.5


@dataclass(frozen=True)
class BandPlan:
    centre: float
    low: float
    high: float


BANDS = {"h": BandPlan(40e9, 32e9, 48e9), "l": BandPlan(32e9, 26e9, 38e9)}

# DESIGN VALUES

@dataclass
class Coil:
    inductance: float           # H, each half winding
    k_m: float                  # coupling of the cross-capacitor pair
    q: float
    f_q: float                  # Hz, where q holds


def read_coils(top_path, coil_path, instances=(("t1", "xt1"), ("t2", "xt2"))):
    """T1 and T2 as instantiated in the top cell, with the defaults of the coil model."""
    defaults = read_spice_params(coil_path)
    coils = {}
    for name, instance in instances:
        params = dict(defaults)
        try:
            params.update(instance_params(top_path, instance))
        except ValueError as error:
            raise DataError(str(error)) from None
        missing = [key for key in ("lhalf", "kmag", "qcoil", "fq") if key not in params]
        if missing:
            raise DataError(f"{instance}: no value for {', '.join(missing)}")
        coils[name] = Coil(params["lhalf"], params["kmag"], params["qcoil"], params["fq"])
        if not (coils[name].inductance > 0 and -1 < coils[name].k_m < 0 and coils[name].q > 0):
            raise DataError(f"{instance}: lhalf, kmag or qcoil out of range ({coils[name]})")
    return coils


# CIRCUIT ELEMENTS

@dataclass
class Admittance:
    """Shunt conductance, a loss rising as f^2 and a capacitance: g0 + g2 (f/fc)^2 + j w c."""
    g0: float
    g2: float
    c: float

    def at(self, f, centre):
        ratio = np.asarray(f) / centre
        return self.g0 + self.g2 * ratio ** 2 + 2j * np.pi * np.asarray(f) * self.c


@dataclass
class InputNetwork:
    """Series coupling capacitor into the base node, which holds the feed resistors and the pair."""
    c_in: float
    base: Admittance

    def base_voltage(self, f, centre):
        """Half-circuit base voltage for half the EMF behind half the source resistance."""
        z_base = 1.0 / self.base.at(f, centre)
        z_in = 1.0 / (2j * np.pi * np.asarray(f) * self.c_in) + z_base
        pin = HALF_EMF * z_in / (z_in + SOURCE_RESISTANCE / 2)
        return pin * z_base / z_in


@dataclass
class Stage:
    """Degenerated cascode pair: Gm = gm e^(-jw delay) / (1 + gm Ze), Ze = r_e || c_e."""
    current: float              # A, collector current a side
    vt: float                   # V, kT/q at the corner
    r_e: float                  # ohm, emitter degeneration a side, device resistances included
    c_e: float                  # F, across the degeneration
    delay: float                # s
    k3: float = 0.0             # 1/V^2, third-order over first-order term, differential input

    @property
    def gm(self):
        return self.current / self.vt

    def transconductance(self, f):
        omega = 2 * np.pi * np.asarray(f)
        z_e = self.r_e / (1 + 1j * omega * self.r_e * self.c_e)
        return self.gm * np.exp(-1j * omega * self.delay) / (1 + self.gm * z_e)

    def compression(self, amplitude):
        """Fundamental gain of a1 v + a3 v^3 over a1, for a sine of this peak amplitude."""
        return 1 + 0.75 * self.k3 * np.asarray(amplitude) ** 2


@dataclass
class Transformer:
    """Core loads of one transformer: P and S to ground, and the cross admittance from P to S-."""
    primary: Admittance
    secondary: Admittance
    cross: Admittance


@dataclass
class Noise:
    """Input noise sources at the pins, tabulated over the band and interpolated between.

    e2 (V^2/Hz) and i2 (A^2/Hz) are the series voltage and the shunt current,
    c (V A/Hz) the real part of their correlation, all differential.
    """
    frequency: list
    e2: list
    i2: list
    c: list

    def terms(self, f):
        return tuple(np.interp(f, self.frequency, values) for values in (self.e2, self.i2, self.c))

    def factor(self, f, r_source=SOURCE_RESISTANCE):
        e2, i2, c = self.terms(f)
        excess = e2 + i2 * r_source ** 2 + 2 * r_source * c
        return 1 + excess / (4 * BOLTZMANN * REFERENCE_TEMPERATURE * r_source)


@dataclass
class Band:
    centre: float
    input: InputNetwork
    stage1: Stage
    t1: Transformer
    stage2: Stage
    t2: Transformer
    load: Admittance            # the next stage's input, at the output
    noise: Noise = None


# SIGNAL PATH

def tank(f, coil, loads, centre, extra_secondary=0.0):
    """Half-circuit transimpedance from the P+ node to the S- node of one transformer."""
    return loaded_transimpedance(f, coil.inductance, coil.k_m,
                                 loads.primary.at(f, centre),
                                 loads.secondary.at(f, centre) + extra_secondary,
                                 loads.cross.at(f, centre), coil.q, coil.f_q)


def response(f, band, coils):
    """Differential voltages at the stage-1 base, the stage-2 base and the output, per volt of EMF.

    The wiring is the designed one, whatever the netlist says, so a slip in
    the circuit shows as a gain error. The cross capacitors join P+ to S- and
    P- to S+, and each coil couples P+ to S+ by -kmag. The half circuit of P+
    therefore takes S- as its secondary node, which sees kmag and the cross
    capacitor together, and the next stage's P+ base is S+ = -S-.
    """
    f = np.asarray(f, dtype=float)
    centre = band.centre
    base = band.input.base_voltage(f, centre)

    # STAGE 1 INTO T1
    current1 = -band.stage1.transconductance(f) * base
    secondary1 = tank(f, coils["t1"], band.t1, centre) * current1
    base2 = -secondary1

    # STAGE 2 INTO T2 AND THE LOAD
    current2 = -band.stage2.transconductance(f) * base2
    secondary2 = tank(f, coils["t2"], band.t2, centre, band.load.at(f, centre)) * current2
    out = -secondary2

    return {"base": 2 * base, "s1": 2 * base2, "out": 2 * out}


def gain(f, band, coils):
    return response(f, band, coils)["out"] / HALF_EMF


def gain_db(f, band, coils):
    return 20 * np.log10(np.abs(gain(f, band, coils)))


# LARGE SIGNAL

def emf_amplitude(dbm):
    """Peak differential EMF that makes this power available from the source."""
    return math.sqrt(8 * SOURCE_RESISTANCE * 1e-3 * 10 ** (dbm / 10))


def stage_amplitudes(emf, band, coils):
    """Peak differential input of each stage at the band centre, with stage 1 compressed."""
    levels = response(band.centre, band, coils)
    first = np.abs(levels["base"]) * emf
    second = np.abs(levels["s1"]) * emf * np.abs(band.stage1.compression(first))
    return first, second


def compression_db(emf, band, coils):
    first, second = stage_amplitudes(emf, band, coils)
    ratio = band.stage1.compression(first) * band.stage2.compression(second)
    if np.any(ratio <= 0):
        raise DataError(f"the third-order terms give no gain at {emf * 1e3:.0f} mV EMF")
    return 20 * np.log10(ratio)


def input_p1db_dbm(band, coils, low=-40.0, high=10.0, step=0.5, bisections=40):
    """Available input power at 1 dB compression: the first crossing on a scan, then bisection.

    The cubic of either stage turns over at high drive, and their product can
    rise again, so the curve is scanned upward from low and not bisected whole.
    """
    def ratio(dbm):
        first, second = stage_amplitudes(emf_amplitude(dbm), band, coils)
        factors = (band.stage1.compression(first), band.stage2.compression(second))
        return float(factors[0] * factors[1]) if min(factors) > 0 else 0.0

    target = 10 ** (-1 / 20)
    if ratio(low) <= target:
        raise DataError(f"already compressed by 1 dB at {low} dBm")
    below = low
    for above in np.arange(low + step, high + step / 2, step):
        if ratio(above) <= target:
            break
        below = above
    else:
        raise DataError(f"not compressed by 1 dB at {high} dBm")
    for _ in range(bisections):
        middle = 0.5 * (below + above)
        if ratio(middle) > target:
            below = middle
        else:
            above = middle
    return 0.5 * (below + above)


# FITS

def _relative_error(fitted, measured):
    return float(np.max(np.abs(fitted - measured) / np.abs(measured)))


def fit_admittance(f, y, centre, positive=True, name="node"):
    """Least-squares Admittance over a band from one complex admittance per frequency."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y)
    if f.size < 3 or f.size != y.size or not np.all(np.isfinite(y)):
        raise DataError(f"{name}: need three or more finite points, got {y.size}")
    omega = 2 * np.pi * f
    design = np.column_stack([np.ones_like(f), (f / centre) ** 2])
    (g0, g2), *_ = np.linalg.lstsq(design, y.real, rcond=None)
    c = float(np.sum(omega * y.imag) / np.sum(omega ** 2))
    if positive and not c > 0:
        raise DataError(f"{name}: capacitance {c * 1e15:.2f} fF is not positive")
    fitted = Admittance(float(g0), float(g2), c)
    error = _relative_error(fitted.at(f, centre), y)
    if error > 0.05:
        raise DataError(f"{name}: the fit misses the admittance by {error:.1%}")
    return fitted


def fit_input(f, y_in, base_ratio, centre):
    """Coupling capacitor and base admittance from the pin admittance and the base over the pin."""
    f = np.asarray(f, dtype=float)
    omega = 2 * np.pi * f
    y_in = np.asarray(y_in)
    base_ratio = np.asarray(base_ratio)
    if np.any(np.abs(1 - base_ratio) < 1e-3) or np.any(np.abs(base_ratio) < 1e-3):
        raise DataError("the base voltage does not follow the pin voltage (probe on the wrong node?)")
    series = y_in / (1j * omega * (1 - base_ratio))
    c_in = float(np.mean(series.real))
    if not c_in > 0:
        raise DataError(f"input coupling capacitance {c_in * 1e15:.1f} fF is not positive")
    return InputNetwork(c_in, fit_admittance(f, y_in / base_ratio, centre, name="stage-1 base"))


def thermal_voltage(temp_c):
    kelvin = temp_c + KELVIN_OFFSET
    if not kelvin > 0:
        raise DataError(f"temperature {temp_c} C is below absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def fit_stage(f, transadmittance, current, temp_c, name="stage"):
    """Degeneration, its bypass capacitance and the delay, with gm from the collector current."""
    f = np.asarray(f, dtype=float)
    measured = np.asarray(transadmittance)
    if not current > 0:
        raise DataError(f"{name}: collector current {current:.3g} A is not positive")
    vt = thermal_voltage(temp_c)
    gm = current / vt
    low = np.argmin(f)
    r_start = max(1 / abs(measured[low]) - 1 / gm, 1.0)
    slope = -np.polyfit(2 * np.pi * f, np.unwrap(np.angle(measured)), 1)[0]

    def residual(x):
        stage = Stage(current, vt, x[0], x[1] * 1e-15, x[2] * 1e-12)
        error = (stage.transconductance(f) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, [r_start, 10.0, max(slope * 1e12, 0.1)],
                             bounds=([0, 0, -10], [1e4, 1e4, 50]), max_nfev=400)
    if not solution.success:
        raise DataError(f"{name}: the transconductance fit did not converge ({solution.message})")
    stage = Stage(current, vt, float(solution.x[0]), float(solution.x[1] * 1e-15),
                  float(solution.x[2] * 1e-12))
    error = _relative_error(stage.transconductance(f), measured)
    if error > 0.1:
        raise DataError(f"{name}: the fit misses the transconductance by {error:.1%}")
    return stage


def port_loads(y, first, second, centre, f, name):
    """Transformer loads from the half-circuit Y of the core at its two tank ports (S+ side).

    A cross capacitor from P+ to S- makes Y[p, s] = +j w Cx on the S+ port,
    so a negative value means the core does not join the ends as designed.
    """
    cross = 0.5 * (y[:, first, second] + y[:, second, first])
    return Transformer(
        fit_admittance(f, y[:, first, first] - cross, centre, name=f"{name} primary"),
        fit_admittance(f, y[:, second, second] - cross, centre, name=f"{name} secondary"),
        fit_admittance(f, cross, centre, name=f"{name} cross capacitor"))


def fit_band(centre, f, y, base_ratio, currents, temp_c):
    """Small-signal model of one band from the half-circuit Y matrix of the core (ports in PORTS order).

    y has shape (frequencies, 6, 6), entry [k, j] the current into port k for
    a volt on port j, and base_ratio is the stage-1 base over the pin voltage.
    """
    y = np.asarray(y)
    if y.ndim != 3 or y.shape[1:] != (len(PORTS), len(PORTS)) or y.shape[0] != len(f):
        raise DataError(f"Y matrix of shape {y.shape}, expected ({len(f)}, 6, 6)")
    index = {port: position for position, port in enumerate(PORTS)}
    return Band(
        centre=centre,
        input=fit_input(f, y[:, index["in"], index["in"]], base_ratio, centre),
        stage1=fit_stage(f, y[:, index["p1"], index["in"]] / base_ratio, currents["stage1"], temp_c,
                         "stage 1"),
        t1=port_loads(y, index["p1"], index["s1"], centre, f, "T1"),
        stage2=fit_stage(f, y[:, index["p2"], index["s1"]], currents["stage2"], temp_c, "stage 2"),
        t2=port_loads(y, index["p2"], index["s2"], centre, f, "T2"),
        load=fit_admittance(f, y[:, index["load"], index["load"]], centre, name="load"))


def fit_k3(amplitude, large_signal, small_signal):
    """Third-order term over the first from the fundamental gain at one peak amplitude."""
    if not amplitude > 0 or not abs(small_signal) > 0:
        raise DataError("compression fit needs a positive amplitude and small-signal gain")
    return float((abs(large_signal) / abs(small_signal) - 1) * 4 / (3 * amplitude ** 2))


def fit_noise(f, r_sources, inoise, temp_c):
    """Input noise sources from the EMF-referred noise at three or more source resistances.

    inoise has one row a source resistance (differential, ohm), in V/sqrt(Hz),
    and includes the source's own noise at the simulation temperature.
    """
    f = np.asarray(f, dtype=float)
    r_sources = np.asarray(r_sources, dtype=float)
    density = np.asarray(inoise, dtype=float)
    if r_sources.size < 3 or len(set(r_sources.tolist())) != r_sources.size:
        raise DataError("noise fit needs three different source resistances")
    if density.shape != (r_sources.size, f.size) or f.size < 2:
        raise DataError(f"noise table of shape {density.shape}, expected ({r_sources.size}, >=2)")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise DataError("noise densities must be finite and positive")
    total = density ** 2
    source = 4 * BOLTZMANN * (temp_c + KELVIN_OFFSET) * r_sources[:, None]
    design = np.column_stack([np.ones_like(r_sources), r_sources ** 2, 2 * r_sources])
    (e2, i2, c), *_ = np.linalg.lstsq(design, total - source, rcond=None)

    # wrdata keeps ten digits, so a source a hair under zero is rounding
    floor = -1e-6 * total.min()
    if np.any(e2 < floor) or np.any(i2 * r_sources.max() ** 2 < floor):
        raise DataError("noise fit gives a negative noise source")
    fitted = design @ np.array([e2, i2, c]) + source
    error = float(np.max(np.abs(fitted - total) / total))
    if error > 0.02:
        raise DataError(f"the two-source noise model misses the input noise power by {error:.1%}")
    return Noise(f.tolist(), e2.tolist(), i2.tolist(), c.tolist())


# PARAMETER SETS

def band_to_dict(band):
    return dataclasses.asdict(band)


def band_from_dict(values):
    def admittance(entry):
        return Admittance(entry["g0"], entry["g2"], entry["c"])

    def transformer(entry):
        return Transformer(admittance(entry["primary"]), admittance(entry["secondary"]),
                           admittance(entry["cross"]))

    try:
        return Band(
            centre=values["centre"],
            input=InputNetwork(values["input"]["c_in"], admittance(values["input"]["base"])),
            stage1=Stage(**values["stage1"]),
            t1=transformer(values["t1"]),
            stage2=Stage(**values["stage2"]),
            t2=transformer(values["t2"]),
            load=admittance(values["load"]),
            noise=None if values.get("noise") is None else Noise(**values["noise"]))
    except (KeyError, TypeError) as error:
        raise DataError(f"parameter set is incomplete ({error})") from None


def read_parameters(path):
    """Coils and fitted bands from a parameter file of the model bench."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        coils = {name: Coil(**record["coils"][name]) for name in ("t1", "t2")}
        bands = {name: band_from_dict(record["bands"][name]) for name in BANDS}
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise DataError(f"{path}: not a parameter file of the model ({error})") from None
    return coils, bands


def flatten(values, prefix=""):
    """Nested parameters as {"stage1.r_e": value, "noise.e2.0": value, ...}."""
    flat = {}
    items = values.items() if isinstance(values, dict) else enumerate(values)
    for key, value in items:
        name = f"{prefix}{key}"
        if isinstance(value, (dict, list, tuple)):
            flat.update(flatten(value, name + "."))
        elif value is not None:
            flat[name] = value
    return flat


def unflatten(flat):
    nested = {}
    for name, value in flat.items():
        keys = name.split(".")
        node = nested
        for key in keys[:-1]:
            node = node.setdefault(key, {})
        node[keys[-1]] = value

    def lists(node):
        if not isinstance(node, dict):
            return node
        if node and all(key.isdigit() for key in node):
            return [lists(node[key]) for key in sorted(node, key=int)]
        return {key: lists(value) for key, value in node.items()}

    return lists(nested)


def sample_bands(parameter_sets, count, seed):
    """Draw parameter sets with the mean and covariance of the fitted ones.

    Each parameter becomes an array of shape (count, 1), so the model
    functions evaluate every draw against a row of frequencies at once.
    """
    flats = [flatten(band_to_dict(band)) for band in parameter_sets]
    if len(flats) < 2:
        raise DataError(f"{len(flats)} parameter sets, need two or more for a covariance")
    names = sorted(flats[0])
    if any(sorted(flat) != names for flat in flats):
        raise DataError("the parameter sets do not hold the same parameters")
    table = np.array([[flat[name] for name in names] for flat in flats], dtype=float)

    # Parameters span fifteen decades, so the draw is made on the normalized table.
    mean = table.mean(axis=0)
    scale = np.where(table.std(axis=0) > 0, table.std(axis=0), 1.0)
    covariance = np.cov((table - mean) / scale, rowvar=False)
    generator = np.random.default_rng(seed)
    draws = generator.multivariate_normal(np.zeros(len(names)), covariance, size=count,
                                          method="eigh") * scale + mean
    return band_from_dict(unflatten({name: draws[:, [index]]
                                     for index, name in enumerate(names)}))

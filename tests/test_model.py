import copy
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from mikrobandamp import model
from mikrobandamp.ngspice_data import DataError, write_wrdata
from mikrobandamp.tank import loaded_transimpedance, transimpedance

ROOT = Path(__file__).resolve().parents[1]
PLANTED = ROOT / "tests" / "cases" / "model_planted.json"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


@pytest.fixture
def planted():
    return model.read_parameters(PLANTED)


# KNOWN ANSWERS

@pytest.mark.parametrize("k_m", [-0.22, 0.22])
def test_lossless_coupled_tanks_match_the_closed_form(k_m):
    inductance, c1, c2 = 200e-12, 60e-15, 80e-15
    f = np.array([20e9, 31e9, 47e9])
    omega = 2 * np.pi * f
    mutual = k_m * inductance
    expected = 1j * omega * mutual / ((1 - omega ** 2 * inductance * c1) * (1 - omega ** 2 * inductance * c2)
                                      - omega ** 4 * mutual ** 2 * c1 * c2)
    z = loaded_transimpedance(f, inductance, k_m, 1j * omega * c1, 1j * omega * c2, 0.0, q=math.inf)
    np.testing.assert_allclose(z, expected, rtol=1e-9)


def test_loaded_transimpedance_agrees_with_the_capacitive_form():
    f = np.linspace(20e9, 60e9, 9)
    omega = 2 * np.pi * f
    z = loaded_transimpedance(f, 200e-12, -0.24, 1j * omega * 50e-15 + 1 / 400,
                              1j * omega * 70e-15 + 1 / 900, 1j * omega * 15e-15)
    expected = transimpedance(f, 200e-12, 50e-15, 70e-15, -0.24, 15e-15, r_damp1=400, r_damp2=900)
    np.testing.assert_allclose(z, expected, rtol=1e-12)


def full_circuit_gain(f, band, coils):
    """Differential gain from a nodal solve of both halves, wired as the cells are.

    Each coil couples P+ to S+ and P- to S- by -kmag, the cross admittances join
    P+ to S- and P- to S+, and each stage drives its collectors from half the
    differential base voltage. Nothing here uses the half-circuit reduction.
    """
    omega = 2 * np.pi * f
    centre = band.centre
    names = ["inp", "inn", "bp", "bn", "p1p", "p1n", "s1p", "s1n", "p2p", "p2n", "s2p", "s2n"]
    node = {name: index for index, name in enumerate(names)}
    y = np.zeros((len(names), len(names)), dtype=complex)
    current = np.zeros(len(names), dtype=complex)

    def branch(a, b, admittance):
        y[node[a], node[a]] += admittance
        if b is not None:
            y[node[b], node[b]] += admittance
            y[node[a], node[b]] -= admittance
            y[node[b], node[a]] -= admittance

    def transconductance(outputs, inputs, gm):
        for sign_out, out in zip((1, -1), outputs):
            for sign_in, base in zip((1, -1), inputs):
                y[node[out], node[base]] += sign_out * sign_in * gm / 2

    def coil_pair(primary, secondary, coil):
        r = 2 * np.pi * coil.f_q * coil.inductance / coil.q
        z = np.array([[r + 1j * omega * coil.inductance, -1j * omega * coil.k_m * coil.inductance],
                      [-1j * omega * coil.k_m * coil.inductance, r + 1j * omega * coil.inductance]])
        admittance = np.linalg.inv(z)
        index = [node[primary], node[secondary]]
        y[np.ix_(index, index)] += admittance

    # SOURCE AND INPUT, 1 V OF EMF
    for pin, base, emf in (("inp", "bp", 0.5), ("inn", "bn", -0.5)):
        branch(pin, None, 1 / 50)
        current[node[pin]] += emf / 50
        branch(pin, base, 1j * omega * band.input.c_in)
        branch(base, None, band.input.base.at(f, centre))

    transconductance(("p1p", "p1n"), ("bp", "bn"), band.stage1.transconductance(f))
    transconductance(("p2p", "p2n"), ("s1p", "s1n"), band.stage2.transconductance(f))
    for primary, secondary, loads, coil in (("p1", "s1", band.t1, coils["t1"]),
                                             ("p2", "s2", band.t2, coils["t2"])):
        for side, other in (("p", "n"), ("n", "p")):
            branch(primary + side, None, loads.primary.at(f, centre))
            branch(secondary + side, None, loads.secondary.at(f, centre))
            branch(primary + side, secondary + other, loads.cross.at(f, centre))
            coil_pair(primary + side, secondary + side, coil)
    for side in ("p", "n"):
        branch("s2" + side, None, band.load.at(f, centre))

    voltage = np.linalg.solve(y, current)
    return (voltage[node["s2p"]] - voltage[node["s2n"]]) / 0.5


@pytest.mark.parametrize("band", ["h", "l"])
def test_gain_matches_a_nodal_solve_of_both_halves(planted, band):
    coils, bands = planted
    for f in (model.BANDS[band].low, model.BANDS[band].centre, model.BANDS[band].high):
        expected = full_circuit_gain(f, bands[band], coils)
        assert complex(model.gain(f, bands[band], coils)) == pytest.approx(expected, rel=1e-9)


def test_swapped_secondary_changes_the_gain(planted):
    coils, bands = planted
    swapped = copy.deepcopy(coils)
    swapped["t1"].k_m = -coils["t1"].k_m
    centre = bands["h"].centre
    change = model.gain_db(centre, bands["h"], swapped) - model.gain_db(centre, bands["h"], coils)
    assert abs(change) > 1


def test_stage_transconductance_at_low_frequency():
    stage = model.Stage(current=2.5e-3, vt=0.025, r_e=30.0, c_e=40e-15, delay=2e-12)
    assert stage.gm == pytest.approx(0.1)
    assert complex(stage.transconductance(1e3)) == pytest.approx(0.1 / (1 + 0.1 * 30.0), rel=1e-6)


def test_emf_at_minus_14_dbm():
    assert model.emf_amplitude(-14) == pytest.approx(0.1785, rel=1e-3)


def test_one_db_point_of_a_single_cubic_stage(planted):
    coils, bands = planted
    band = copy.deepcopy(bands["h"])
    band.stage1.k3 = 0.0
    per_volt = abs(complex(model.response(band.centre, band, coils)["s1"]))
    amplitude = math.sqrt((10 ** (-1 / 20) - 1) / (0.75 * band.stage2.k3))
    emf = amplitude / per_volt
    expected = 10 * math.log10(emf ** 2 / (8 * model.SOURCE_RESISTANCE) / 1e-3)
    assert model.input_p1db_dbm(band, coils) == pytest.approx(expected, abs=1e-6)
    assert model.compression_db(emf, band, coils) == pytest.approx(-1.0, abs=1e-9)


def test_noise_factor_of_a_noiseless_amplifier_is_one():
    noise = model.Noise([30e9, 40e9], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0])
    assert noise.factor(35e9) == pytest.approx(1.0)
    noise = model.Noise([30e9, 40e9], [4 * model.BOLTZMANN * 290 * 100] * 2, [0.0, 0.0], [0.0, 0.0])
    assert noise.factor(35e9) == pytest.approx(2.0)


# DESIGN VALUES

def test_coils_come_from_the_top_cell():
    coils = model.read_coils(ROOT / "cells" / "mba_top.sp", ROOT / "models" / "mba_xfmr.sp")
    assert coils["t1"].inductance == pytest.approx(190e-12)
    assert coils["t1"].k_m == pytest.approx(-0.265)
    assert coils["t2"].k_m == pytest.approx(-0.2)
    assert coils["t2"].q == pytest.approx(7.5)


def test_feed_top_replaces_both_coils():
    text, ports, tank_nodes, core = bench.feed_top(ROOT / "cells" / "mba_top.sp",
                                                    ROOT / "models" / "mba_xfmr.sp")
    assert sorted(tank_nodes) == sorted(["p1p", "p1n", "s1p", "s1n", "p2p", "p2n"])
    assert core == "xcore"
    assert text.lower().count("lfeed_") == 8
    assert "mba_xfmr" not in text.lower()


def test_feed_top_fails_without_a_coil(tmp_path):
    top = tmp_path / "mba_top.sp"
    lines = (ROOT / "cells" / "mba_top.sp").read_text().splitlines()
    top.write_text("\n".join(line for line in lines if not line.startswith("XT2")) + "\n")
    with pytest.raises(DataError):
        bench.feed_top(top, ROOT / "models" / "mba_xfmr.sp")
    with pytest.raises(DataError):
        model.read_coils(top, ROOT / "models" / "mba_xfmr.sp")


# SYNTHETIC RUN

def planted_matrix(band, f):
    """Half-circuit Y of a core that holds exactly the planted parameters."""
    centre = band.centre
    index = {port: position for position, port in enumerate(model.PORTS)}
    y = np.zeros((len(f), 6, 6), dtype=complex)
    series = 2j * np.pi * f * band.input.c_in
    base = band.input.base.at(f, centre)
    ratio = series / (series + base)
    y[:, index["in"], index["in"]] = series * base / (series + base)
    y[:, index["p1"], index["in"]] = band.stage1.transconductance(f) * ratio
    y[:, index["p2"], index["s1"]] = band.stage2.transconductance(f)
    for loads, primary, secondary in ((band.t1, "p1", "s1"), (band.t2, "p2", "s2")):
        cross = loads.cross.at(f, centre)
        y[:, index[primary], index[primary]] = loads.primary.at(f, centre) + cross
        y[:, index[secondary], index[secondary]] = loads.secondary.at(f, centre) + cross
        y[:, index[primary], index[secondary]] = cross
        y[:, index[secondary], index[primary]] = cross
    y[:, index["load"], index["load"]] = band.load.at(f, centre)
    return y, ratio


def write_core_run(folder, name, band, y=None):
    low, high, points = bench.CORE_SWEEP[name]
    f = np.linspace(low, high, points)
    planted_y, ratio = planted_matrix(band, f)
    y = planted_y if y is None else y
    for column, driven in enumerate(model.PORTS):
        vectors = {}
        for row, port in enumerate(model.PORTS):
            vectors[f"i(eport_{port}_p)"] = -0.5 * y[:, row, column]
            vectors[f"i(eport_{port}_n)"] = 0.5 * y[:, row, column]
        vectors["base"] = ratio if driven == "in" else np.zeros_like(ratio)
        write_wrdata(folder / f"y_{name}_{driven}.dat", "frequency", f, vectors)
    feeds = {}
    for stage, coil in ((band.stage1, "xt1"), (band.stage2, "xt2")):
        for end in ("pp", "pn"):
            feeds[f"i(l.xdut.lfeed_{coil}_{end})"] = np.array([-stage.current])
    write_wrdata(folder / f"feeds_{name}.dat", "vcc", np.array([2.5]), feeds)
    return f


def temp_of(vt):
    return vt * model.CHARGE / model.BOLTZMANN - model.KELVIN_OFFSET


@pytest.mark.parametrize("name", ["h", "l"])
def test_fit_recovers_the_planted_core(tmp_path, planted, name):
    _, bands = planted
    band = bands[name]
    write_core_run(tmp_path, name, band)
    f, y, ratio = bench.y_matrix(tmp_path, name)
    fitted = model.fit_band(band.centre, f, y, ratio, bench.feed_currents(tmp_path, name),
                            temp_of(band.stage1.vt))
    for part in ("stage1", "stage2"):
        for field in ("current", "vt", "r_e", "delay"):
            assert getattr(getattr(fitted, part), field) == pytest.approx(
                getattr(getattr(band, part), field), rel=1e-5)
        assert getattr(fitted, part).c_e == pytest.approx(getattr(band, part).c_e, rel=1e-3)
    assert fitted.input.c_in == pytest.approx(band.input.c_in, rel=1e-9)
    for path in ("input.base", "t1.primary", "t1.secondary", "t1.cross", "t2.primary",
                 "t2.secondary", "t2.cross", "load"):
        want = model.flatten(model.band_to_dict(band))
        got = model.flatten(model.band_to_dict(fitted))
        for field in ("g0", "g2", "c"):
            assert got[f"{path}.{field}"] == pytest.approx(want[f"{path}.{field}"], rel=1e-6, abs=1e-12)


def test_cross_capacitors_on_the_dotted_ends_fail_the_fit(tmp_path, planted):
    _, bands = planted
    band = bands["h"]
    low, high, points = bench.CORE_SWEEP["h"]
    y, _ = planted_matrix(band, np.linspace(low, high, points))
    for first, second in ((1, 2), (3, 4)):
        cross = y[:, first, second].copy()
        for a, b in ((first, second), (second, first)):
            y[:, a, b] = -cross
        y[:, first, first] -= 2 * cross
        y[:, second, second] -= 2 * cross
    write_core_run(tmp_path, "h", band, y)
    f, y, ratio = bench.y_matrix(tmp_path, "h")
    with pytest.raises(DataError, match="cross capacitor"):
        model.fit_band(band.centre, f, y, ratio, bench.feed_currents(tmp_path, "h"), 27)


def write_two_tone_run(folder, name, first, second, cubic):
    """Transient of both stages at once: polynomial currents, and feedthrough of s1 into p1."""
    time = np.sort(np.concatenate([np.linspace(0, bench.TRAN_STOP, 1200),
                                   np.random.default_rng(3).uniform(0, bench.TRAN_STOP, 300)]))
    tone_first, tone_second = bench.TONES[name]
    v_base = first * np.cos(2 * np.pi * tone_first * time + 0.3)
    v_s1 = second * np.cos(2 * np.pi * tone_second * time - 0.7)
    (a1, a3), (b1, b3) = cubic
    vectors = {"i_p1": a1 * v_base + a3 * v_base ** 3 + 2e-3 * v_s1,
               "i_p2": b1 * v_s1 + b3 * v_s1 ** 3, "v_base": v_base, "v_s1": v_s1}
    write_wrdata(folder / f"tran_{name}.dat", "time", time, vectors)


@pytest.mark.parametrize("name", ["h", "l"])
def test_large_signal_fit_recovers_the_cubic(tmp_path, name):
    cubic = ((0.022, -0.048), (0.024, -0.0138))
    write_two_tone_run(tmp_path, name, 0.13, 0.35, cubic)
    results = bench.large_signal(tmp_path, name)
    for (amplitude, large), (a1, a3), want in zip((results["stage1"], results["stage2"]), cubic, (0.13, 0.35)):
        assert amplitude == pytest.approx(want, rel=1e-6)
        assert model.fit_k3(amplitude, large, a1) == pytest.approx(a3 / a1, rel=1e-5)


def write_noise_run(folder, name, noise, temp_c):
    kelvin = temp_c + model.KELVIN_OFFSET
    f = np.array(noise.frequency)
    for resistance in bench.NOISE_RESISTANCES:
        e2, i2, c = noise.terms(f)
        total = 4 * model.BOLTZMANN * kelvin * resistance + e2 + i2 * resistance ** 2 + 2 * resistance * c
        write_wrdata(folder / f"noise_{name}_{resistance}.dat", "frequency", f,
                     {"inoise_spectrum": np.sqrt(total)})


@pytest.mark.parametrize("name", ["h", "l"])
def test_noise_fit_recovers_the_planted_sources(tmp_path, planted, name):
    _, bands = planted
    write_noise_run(tmp_path, name, bands[name].noise, 85.0)
    f, densities = bench.noise_table(tmp_path, name)
    fitted = model.fit_noise(f, bench.NOISE_RESISTANCES, densities, 85.0)
    for field in ("e2", "i2", "c"):
        np.testing.assert_allclose(getattr(fitted, field), getattr(bands[name].noise, field), rtol=1e-6)


# MISSING OR GARBLED RUNS

def test_missing_table_fails(tmp_path, planted):
    _, bands = planted
    write_core_run(tmp_path, "h", bands["h"])
    (tmp_path / "y_h_s1.dat").unlink()
    with pytest.raises(DataError, match="cannot read"):
        bench.y_matrix(tmp_path, "h")


@pytest.mark.parametrize("damage", ["nan", "short", "grid", "column"])
def test_garbled_table_fails(tmp_path, planted, damage):
    _, bands = planted
    write_core_run(tmp_path, "h", bands["h"])
    path = tmp_path / "y_h_p2.dat"
    lines = path.read_text().splitlines()
    if damage == "nan":
        lines[3] = lines[3].replace(lines[3].split()[2], "nan", 1)
    elif damage == "short":
        lines = lines[:-4]
    elif damage == "grid":
        first = lines[1].split()
        lines[1] = lines[1].replace(first[0], f"{float(first[0]) * 0.9:.8e}", 1)
    else:
        lines[0] = lines[0].replace("i(eport_s1_n)", "i(eport_s9_n)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        bench.y_matrix(tmp_path, "h")


def test_dead_stage_fails(tmp_path, planted):
    _, bands = planted
    band = copy.deepcopy(bands["h"])
    band.stage1.current = 0.0
    write_core_run(tmp_path, "h", band)
    with pytest.raises(DataError, match="collector current"):
        bench.feed_currents(tmp_path, "h")


def test_transient_that_stops_early_fails(tmp_path):
    write_two_tone_run(tmp_path, "h", 0.13, 0.35, ((0.022, -0.048), (0.024, -0.0138)))
    path = tmp_path / "tran_h.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(DataError, match="stops"):
        bench.large_signal(tmp_path, "h")


def test_transient_without_a_tone_fails(tmp_path):
    write_two_tone_run(tmp_path, "h", 0.0, 0.35, ((0.022, -0.048), (0.024, -0.0138)))
    with pytest.raises(DataError, match="no tone"):
        bench.large_signal(tmp_path, "h")


def test_noise_with_a_missing_resistance_fails(tmp_path, planted):
    _, bands = planted
    write_noise_run(tmp_path, "h", bands["h"].noise, 27.0)
    (tmp_path / f"noise_h_{bench.NOISE_RESISTANCES[-1]}.dat").unlink()
    with pytest.raises(DataError):
        bench.noise_table(tmp_path, "h")
    f, densities = np.array(bands["h"].noise.frequency), np.ones((2, 9)) * 3e-9
    with pytest.raises(DataError, match="three"):
        model.fit_noise(f, bench.NOISE_RESISTANCES[:2], densities, 27.0)


def test_noise_below_the_source_fails(tmp_path, planted):
    _, bands = planted
    quiet = copy.deepcopy(bands["h"].noise)
    quiet.e2 = [-5e-19] * len(quiet.e2)     # under a third of the 50 ohm source's own noise
    write_noise_run(tmp_path, "h", quiet, 27.0)
    f, densities = bench.noise_table(tmp_path, "h")
    with pytest.raises(DataError, match="negative"):
        model.fit_noise(f, bench.NOISE_RESISTANCES, densities, 27.0)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(PLANTED.read_text().replace('"r_e"', '"r_x"', 1))
    with pytest.raises(DataError):
        model.read_parameters(path)
    path.write_text("{")
    with pytest.raises(DataError):
        model.read_parameters(path)
    with pytest.raises(DataError):
        model.read_parameters(tmp_path / "absent.json")


def test_bench_prints_nothing_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


# PARAMETER SPREADS

def test_draws_keep_the_mean_and_spread(planted):
    _, bands = planted
    generator = np.random.default_rng(5)
    sets = []
    for _ in range(60):
        band = copy.deepcopy(bands["h"])
        band.stage1.r_e *= 1 + 0.05 * generator.standard_normal()
        band.t1.primary.c *= 1 + 0.01 * generator.standard_normal()
        sets.append(band)
    drawn = model.sample_bands(sets, 20000, seed=7)
    fitted_r = np.array([band.stage1.r_e for band in sets])
    assert drawn.stage1.r_e.shape == (20000, 1)
    assert drawn.stage1.r_e.mean() == pytest.approx(fitted_r.mean(), rel=2e-3)
    assert drawn.stage1.r_e.std() == pytest.approx(fitted_r.std(ddof=1), rel=3e-2)
    assert np.all(drawn.stage2.r_e == pytest.approx(bands["h"].stage2.r_e))

    coils, _ = planted
    f = np.linspace(32e9, 48e9, 5)
    assert model.gain_db(f, drawn, coils).shape == (20000, 5)


def test_flatten_round_trip(planted):
    _, bands = planted
    values = model.band_to_dict(bands["l"])
    assert model.band_from_dict(model.unflatten(model.flatten(values))) == bands["l"]

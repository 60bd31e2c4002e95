# ----------------------------------------------------------------------------
# test_model_fit.py  model parameter fits
# ----------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from keitrim import model_fit
from keitrim.measure import MeasureError
from benches import model_params


def rlc(freq, centre, q, peak):
    return peak / np.abs(1 + 1j * q * (freq / centre - centre / freq))


FREQ = np.linspace(2.0e9, 2.9e9, 451)


# ----------------------------------------------------------------------------
# Tank
# ----------------------------------------------------------------------------

def test_rlc_known_response():
    fit = model_fit.fit_rlc(FREQ, rlc(FREQ, 2.453e9, 8.2, 7.1))
    assert fit.centre == pytest.approx(2.453e9, rel=1e-9)
    assert fit.q == pytest.approx(8.2, rel=1e-9)
    assert fit.peak == pytest.approx(7.1, rel=1e-9)


def test_rlc_tells_q_apart():
    low = model_fit.fit_rlc(FREQ, rlc(FREQ, 2.45e9, 4.0, 7.0))
    high = model_fit.fit_rlc(FREQ, rlc(FREQ, 2.45e9, 8.0, 7.0))
    assert high.q / low.q == pytest.approx(2.0, rel=1e-6)


def test_rlc_gain_at_centre_and_edge():
    fit = model_fit.Resonance(centre=2.45e9, q=8.0, peak=7.0)
    assert model_fit.rlc_gain(fit, 2.45e9) == pytest.approx(7.0)
    edge = 2.45e9 * (math.sqrt(1 + 1 / (4 * 64)) + 1 / 16)
    assert model_fit.rlc_gain(fit, edge) == pytest.approx(7.0 / math.sqrt(2))


@pytest.mark.parametrize("freq, gain", [
    (FREQ, np.where(FREQ > 0, np.nan, 0.0)),
    (FREQ[:4], rlc(FREQ[:4], 2.45e9, 8, 7)),
    (FREQ[::-1], rlc(FREQ[::-1], 2.45e9, 8, 7)),
    (FREQ, rlc(FREQ, 3.2e9, 8, 7)),
    (FREQ, -rlc(FREQ, 2.45e9, 8, 7)),
    (None, None),
])
def test_rlc_garbled(freq, gain):
    with pytest.raises(MeasureError):
        model_fit.fit_rlc(freq, gain)


def test_rc_known():
    freq = np.geomspace(1e6, 300e6, 50)
    z = 1 / (1 / 1.2e3 + 2j * np.pi * freq * 1.5e-12)
    resistance, capacitance = model_fit.fit_rc(freq, z)
    assert resistance == pytest.approx(1.2e3, rel=1e-9)
    assert capacitance == pytest.approx(1.5e-12, rel=1e-9)


@pytest.mark.parametrize("z", [np.full(5, 100.0), np.full(5, -100 + 0j), np.full(5, np.nan + 0j), np.ones(3) + 0j])
def test_rc_garbled(z):
    with pytest.raises(MeasureError):
        model_fit.fit_rc(np.geomspace(1e6, 1e8, 5), z)


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

LIMITS = model_fit.Limits(ilna=4e-3, plna=4.0, vlim=0.45, pmix=1.6)


def test_limiter_small_and_hard():
    assert model_fit.limiter_gain(1e-4, 1.5)[0] == pytest.approx(1.0, rel=1e-6)
    # a hard limiter: fundamental 4/pi of the limit
    assert model_fit.limiter_gain(1e3, 8.0)[0] == pytest.approx(4 / (math.pi * 1e3), rel=2e-2)


def test_limiter_against_fine_integral():
    angles = np.linspace(0, 2 * np.pi, 200001)
    wave = 1.3 * np.sin(angles)
    limited = wave / (1 + wave ** 4) ** 0.25
    fine = 2 * np.trapezoid(limited * np.sin(angles), angles) / (2 * np.pi) / 1.3
    assert model_fit.limiter_gain(1.3, 2.0)[0] == pytest.approx(fine, rel=1e-6)


def test_softlimit_is_odd_and_bounded():
    x = np.array([-10.0, -0.01, 0.01, 10.0])
    y = model_fit.softlimit(x, 0.5, 1.5)
    assert y == pytest.approx(-y[::-1])
    assert abs(y[0]) < 0.5 and y[2] == pytest.approx(0.01, rel=1e-4)


def test_drop_grows_with_level_and_falls_with_limit():
    drops = model_fit.model_drop_db([0.005, 0.02, 0.05], 0.06, 7.0, LIMITS)
    assert drops[0] < drops[1] < drops[2]
    wider = model_fit.Limits(LIMITS.ilna, LIMITS.plna, 0.9, LIMITS.pmix)
    assert model_fit.model_drop_db(0.05, 0.06, 7.0, wider)[0] < drops[2]


def synthetic(limits, levels):
    amplitudes = np.array([model_fit.dbm_amplitude(level) for level in levels])
    drops = model_fit.model_drop_db(amplitudes, 0.06, 7.0, limits) - model_fit.model_drop_db(amplitudes[0], 0.06, 7.0, limits)
    return amplitudes, drops


def fit(amplitudes, drops):
    return model_fit.fit_limit(amplitudes[1:], drops[1:], 0.06, 7.0, LIMITS.ilna, LIMITS.plna, reference=amplitudes[0])


def test_fit_limit_returns_known_limit():
    amplitudes, drops = synthetic(LIMITS, [-40, -24, -22, -20, -18, -16])
    found = fit(amplitudes, drops)
    assert found.vlim == pytest.approx(0.45, rel=2e-2)
    assert found.pmix == pytest.approx(1.6, abs=0.05)


def test_fit_limit_tells_knees_apart():
    soft = fit(*synthetic(model_fit.Limits(4e-3, 4.0, 0.45, 1.0), [-40, -24, -22, -20, -18, -16]))
    sharp = fit(*synthetic(model_fit.Limits(4e-3, 4.0, 0.45, 3.0), [-40, -20, -18, -16, -14, -12]))
    assert soft.pmix == pytest.approx(1.0, abs=0.05)
    assert sharp.pmix == pytest.approx(3.0, abs=0.1)


def test_fit_limit_ignores_small_drops():
    amplitudes, drops = synthetic(LIMITS, [-40, -32, -30, -22, -20, -18, -16])
    assert drops[1] < 0.3 and drops[2] < 0.3
    skewed = drops.copy()
    skewed[1:3] = [0.0, 0.29]     # settling error on the small drops
    assert fit(amplitudes, skewed) == fit(amplitudes, drops)


def test_fit_limit_needs_a_deep_drop():
    amplitudes, drops = synthetic(LIMITS, [-40, -26, -25, -24, -23])
    assert drops.max() < 1.5
    with pytest.raises(MeasureError):
        fit(amplitudes, drops)


@pytest.mark.parametrize("drops", [[0.1, 0.2, 0.25, 1.6], [0.5, np.nan, 1.0, 1.6], [0.5, 1.6, 2.0]])
def test_fit_limit_garbled(drops):
    with pytest.raises(MeasureError):
        model_fit.fit_limit([0.01, 0.02, 0.03, 0.04], drops, 0.06, 7.0, 4e-3, 4.0, reference=0.001)


# ----------------------------------------------------------------------------
# P1dB
# ----------------------------------------------------------------------------

def test_p1db_interpolates():
    levels = [-50, -30, -25, -20, -15]
    gains = [20.0, 19.9, 19.5, 18.7, 17.0]     # 1 dB below 20 between -25 and -20
    assert model_fit.p1db(levels, gains) == pytest.approx(-25 + 5 * 0.5 / 0.8)


def test_p1db_takes_the_first_crossing():
    levels = [-50, -30, -25, -20, -15]
    assert model_fit.p1db(levels, [20.0, 18.5, 19.5, 18.7, 17.0]) == pytest.approx(-50 + 20 / 1.5)
    assert model_fit.p1db(levels, [20.0, 19.5, 18.5, 18.7, 17.0]) == pytest.approx(-30 + 5 * 0.5 / 1.0)


@pytest.mark.parametrize("levels, gains", [
    ([-15, -20, -25, -30, -50], [17.0, 18.7, 19.5, 19.9, 20.0]),
    ([-50, -30, -25], [20.0, 19.9, 19.5]),
    ([-50, -30, -25], [20.0, 19.9, np.nan]),
    ([-50], [20.0]),
    ("levels", "gains"),
])
def test_p1db_garbled(levels, gains):
    with pytest.raises(MeasureError):
        model_fit.p1db(levels, gains)


def test_dbm_amplitude():
    # -40 dBm into 100 ohm: 4.47 mV across the matched load
    assert model_fit.dbm_amplitude(-40) == pytest.approx(4.4721e-3, rel=1e-4)
    with pytest.raises(MeasureError):
        model_fit.dbm_amplitude(float("nan"))


# ----------------------------------------------------------------------------
# Stepped tone
# ----------------------------------------------------------------------------

def test_schedule_windows():
    steps = model_fit.schedule([-40, -30, -20], 20e-9, 8e-9, 50e-9)
    windows = [time for step in steps for time in step.window]
    assert windows == pytest.approx([20e-9, 70e-9, 78e-9, 128e-9, 136e-9, 186e-9])
    assert [step.start for step in steps] == pytest.approx([0, 70e-9, 128e-9])


def test_envelope_holds_then_ramps():
    steps = model_fit.schedule([-40, -20], 20e-9, 8e-9, 50e-9)
    points = model_fit.envelope(steps, lambda level: 10 ** (level / 20), 1e-9)
    assert [value for point in points for value in point] == pytest.approx([0, 0.01, 70e-9, 0.01, 71e-9, 0.1])
    with pytest.raises(MeasureError):
        model_fit.envelope(steps, lambda level: level, 9e-9)


def test_gain_at_needs_the_point():
    sweep = (FREQ, rlc(FREQ, 2.45e9, 8, 7))
    assert model_params.gain_at(sweep, 2.442e9) == pytest.approx(rlc(np.array([2.442e9]), 2.45e9, 8, 7)[0])
    with pytest.raises(MeasureError):
        model_params.gain_at(sweep, 2.4421e9)


# ----------------------------------------------------------------------------
# Repeated points
# ----------------------------------------------------------------------------

def test_drop_repeats_keeps_one_row():
    from keitrim import measure
    table = {"time": np.array([0.0, 1.0, 1.0, 1.0, 2.0]), "v": np.array([0.0, 0.5, 0.5, 0.5, 0.7])}
    kept = measure.drop_repeats(table)
    assert list(kept["time"]) == [0.0, 1.0, 2.0]
    assert list(kept["v"]) == [0.0, 0.5, 0.7]


@pytest.mark.parametrize("table", [
    {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v": np.array([0.0, 0.5, 0.6, 0.7])},
    {"time": np.array([0.0, 1.0, 2.0]), "v": np.array([0.0, 0.5])},
    {"v": np.array([0.0, 0.5])},
])
def test_drop_repeats_garbled(table):
    from keitrim import measure
    with pytest.raises(MeasureError):
        measure.drop_repeats(table)


# ----------------------------------------------------------------------------
# Quadrature
# ----------------------------------------------------------------------------

IF_HZ = 20e6
TIME = np.sort(np.concatenate((np.linspace(0, 130e-9, 9001), [33.3e-9, 71.7e-9])))


def tone(amplitude, degrees, time=TIME):
    return amplitude * np.cos(2 * np.pi * IF_HZ * time + np.radians(degrees))


# ----------------------------------------------------------------------------
# I and Q baseband files
# ----------------------------------------------------------------------------

def write_baseband(path, time, inphase, quadrature_phase, names=("bbi_p", "bbi_n", "bbq_p", "bbq_n"), common_mode=1.3):
    columns = [time, common_mode + inphase / 2, common_mode - inphase / 2,
               common_mode + quadrature_phase / 2, common_mode - quadrature_phase / 2]
    header = "time " + " ".join(f"v({name})" for name in names)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def test_stepped_gain_is_the_lesser_of_i_and_q(tmp_path):
    steps = model_fit.schedule([-40, -30], 20e-9, 8e-9, 50e-9)
    time = np.linspace(0, steps[-1].window[1], 20001)
    second = time >= steps[1].start + 4e-9
    # I the smaller in the first step, Q in the second
    inphase = np.where(second, 0.2, 0.01) * np.cos(2 * np.pi * IF_HZ * time)
    quadrature_phase = np.where(second, 0.1, 0.02) * np.sin(2 * np.pi * IF_HZ * time)
    write_baseband(tmp_path / "stepped", time, inphase, quadrature_phase)
    gains = model_params.stepped_gains(tmp_path / "stepped", steps, lambda level: 10 ** (level / 20))
    assert gains == pytest.approx([20 * math.log10(0.01 / 0.01), 20 * math.log10(0.1 / 10 ** -1.5)], abs=1e-3)


def test_stepped_gain_needs_both_outputs(tmp_path):
    steps = model_fit.schedule([-40], 20e-9, 8e-9, 50e-9)
    time = np.linspace(0, 80e-9, 2001)
    write_baseband(tmp_path / "stepped", time, tone(0.01, 0, time), tone(0.01, 90, time),
                   names=("bbi_p", "bbi_n", "bb_p", "bb_n"))
    with pytest.raises(MeasureError):
        model_params.stepped_gains(tmp_path / "stepped", steps, lambda level: 10 ** (level / 20))


class FakeCorner:
    name, vdd, temp = "tt_27C_1v80", 1.8, 27.0
    header = netlist = pathlib.Path("unused.spice")

    def __init__(self, folder):
        self.folder = folder


def mixer_files(folder, quadrature_degrees, ratio=0.95):
    freq = np.geomspace(1e6, 1e9, 61)
    for name, resistance in (("zout_loaded", 2.0e3), ("zout_open", 2.2e3)):
        z = 1 / (1 / resistance + 2j * np.pi * freq * 1e-12)
        np.savetxt(folder / name, np.column_stack((freq, z.real, z.imag)), header="freq zre zim", comments="")
    time = np.linspace(0, 120e-9, 12001)
    write_baseband(folder / "mixer_tone", time, 0.004 + tone(0.03, 10, time),
                   -0.002 + tone(0.03 * ratio, 10 + quadrature_degrees, time), common_mode=1.25)


@pytest.mark.parametrize("degrees", [92.0, 88.5])
def test_mixer_reads_q_against_i(tmp_path, monkeypatch, degrees):
    monkeypatch.setattr(model_params.common, "ngspice", lambda *arguments, **options: "")
    mixer_files(tmp_path, degrees)
    part = model_params.mixer(FakeCorner(tmp_path))
    assert part["gq"] == pytest.approx(0.95, rel=1e-4)
    assert part["phq_deg"] == pytest.approx(degrees - 90.0, abs=0.01)
    assert part["gain"] == pytest.approx(0.03 / (2 * model_params.VTANK), rel=1e-4)
    assert part["ioff"] == pytest.approx(-2 * 0.004 / 2.0e3, rel=1e-3)
    assert part["ioffq"] == pytest.approx(2 * 0.002 / 2.0e3, rel=1e-3)
    assert part["vdrop"] == pytest.approx(1.8 - 1.25, abs=1e-6)


def test_mixer_refuses_q_lagging_i(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params.common, "ngspice", lambda *arguments, **options: "")
    mixer_files(tmp_path, -90.0)
    with pytest.raises(MeasureError):
        model_params.mixer(FakeCorner(tmp_path))


def test_trim_reads_the_root_of_i_and_q_squared(tmp_path):
    from benches import trim as trim_bench
    time = np.linspace(0, 120e-9, 12001)
    wave = lambda amplitude, degrees: amplitude * np.cos(2 * np.pi * 10e6 * time + np.radians(degrees))
    write_baseband(tmp_path / "trim_model_0", time, wave(0.003, 0), wave(0.004, 90))
    assert trim_bench.reading(tmp_path / "trim_model_0") == pytest.approx(0.005, rel=1e-4)
    write_baseband(tmp_path / "trim_model_1", time, wave(0.004, 0), wave(0.003, 90))
    assert trim_bench.reading(tmp_path / "trim_model_1") == pytest.approx(0.005, rel=1e-4)
    write_baseband(tmp_path / "trim_model_2", time, wave(0.004, 0), wave(0.003, 90), names=("bb_p", "bb_n", "x", "y"))
    with pytest.raises(MeasureError):
        trim_bench.reading(tmp_path / "trim_model_2")


# ----------------------------------------------------------------------------
# Divider start
# ----------------------------------------------------------------------------

def divider_file(path, start, names=("clock", "master")):
    time = np.linspace(0, 30e-9, 60001)
    clock = 0.7 * np.sin(2 * np.pi * 4.864e9 * time)
    # the master follows every second clock edge from start on, and is still before it
    master = np.where(time >= start, 0.3 * np.sin(2 * np.pi * 2.432e9 * time), 1e-3)
    np.savetxt(path, np.column_stack((time, clock, master)), header="time " + " ".join(names), comments="")


@pytest.mark.parametrize("start", [2e-9, 6e-9])
def test_divider_start_known(tmp_path, start):
    divider_file(tmp_path / "divider", start)
    assert model_params.divider_start(tmp_path / "divider", 20e-9) == pytest.approx(start, abs=0.25e-9)


def test_divider_start_after_the_window_fails(tmp_path):
    divider_file(tmp_path / "divider", 21e-9)
    with pytest.raises(MeasureError):
        model_params.divider_start(tmp_path / "divider", 20e-9)


@pytest.mark.parametrize("start, names", [(40e-9, ("clock", "master")), (2e-9, ("clock", "slave"))])
def test_divider_that_never_divides_fails(tmp_path, start, names):
    divider_file(tmp_path / "divider", start, names)
    with pytest.raises(MeasureError):
        model_params.divider_start(tmp_path / "divider", 20e-9)

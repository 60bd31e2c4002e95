# ----------------------------------------------------------------------------
# test_measure.py  checks of the testbench measurements
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from keitrim.measure import (
    MeasureError,
    amplitude,
    centre,
    clock_period,
    crossing_frequency,
    crossings,
    dead_pct,
    divides_from,
    flatness_db,
    gain_db,
    highest_passing,
    iq_balance,
    least,
    headroom_pct,
    mean,
    noise_figure_db,
    noise_contributions,
    overlap_pct,
    phasor,
    read_table,
    read_values,
    s11_db,
    steps,
    worst,
)

CASES = Path(__file__).resolve().parent / "cases"


def test_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)


# ----------------------------------------------------------------------------
# read_table
# ----------------------------------------------------------------------------

def test_table_reads_names_and_columns():
    table = read_table(CASES / "tran_short.txt")
    assert list(table) == ["time", "v(outp)", "v(outn)"]
    assert np.array_equal(table["time"], [0.0, 1e-11, 2e-11, 4e-11])
    assert table["v(outp)"][1] == pytest.approx(0.900376991, rel=1e-12)
    assert table["v(outn)"][3] == pytest.approx(0.898492042, rel=1e-12)
    assert all(column.dtype == float for column in table.values())


def test_table_accepts_a_string_path():
    assert read_table(str(CASES / "tran_short.txt"))["time"].size == 4


@pytest.mark.parametrize(
    "name, message",
    [
        ("ragged_row.txt", "line 3: 2 values under 3 names"),
        ("no_header.txt", "line 1: no header"),
        ("bad_number.txt", "line 3: unparsable number"),
        ("one_row.txt", "too few data rows (1"),
        ("complex_ac.txt", "heads two different columns"),
        ("nan_value.txt", "line 3: value is not finite"),
    ],
)
def test_garbled_table_raises(name, message):
    with pytest.raises(MeasureError, match=message.replace("(", r"\(")):
        read_table(CASES / name)


def test_missing_table_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("content", ["", "\n  \n"])
def test_empty_table_raises(tmp_path, content):
    path = tmp_path / "empty.txt"
    path.write_text(content)
    with pytest.raises(MeasureError, match="empty file"):
        read_table(path)


def test_header_without_rows_raises(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(out)\n")
    with pytest.raises(MeasureError, match=r"too few data rows \(0"):
        read_table(path)


# ----------------------------------------------------------------------------
# read_values
# ----------------------------------------------------------------------------

OUTPUT = """
No. of Data Rows : 108
vmax                =  1.197543e+00 at=  1.328000e-08
tdel                =  9.960853e-10 targ=  5.099585e-08 trig=  4.999977e-08
offset = -5
fcentre = 3.2E+09
ratio = .25
Note: Simulation executed from .control section
gain is = 12
noise = 3.1dB
vmax = 1.25e+00
"""


def test_values_are_read_from_output():
    values = read_values(OUTPUT, need=("vmax", "tdel", "offset", "fcentre"))
    assert values == {
        "vmax": 1.25,
        "tdel": 9.960853e-10,
        "offset": -5.0,
        "fcentre": 3.2e9,
        "ratio": 0.25,
    }


def test_later_value_overrides():
    assert read_values("a = 1\na = 2\n")["a"] == 2.0
    assert read_values("a = 2\na = 1\n")["a"] == 1.0


def test_single_required_name_as_string():
    assert read_values("gain = 20.5", need="gain") == {"gain": 20.5}


@pytest.mark.parametrize("need", [("gain",), ("vmax", "gain"), ("noise",)])
def test_absent_required_name_raises(need):
    with pytest.raises(MeasureError, match=r"\w+: not found"):
        read_values(OUTPUT, need=need)


@pytest.mark.parametrize("number", ["nan", "-nan", "inf", "-Inf"])
def test_non_finite_required_value_raises(number):
    text = f"gain = {number}\n"
    assert not math.isfinite(read_values(text)["gain"])
    with pytest.raises(MeasureError, match="gain: .*not finite"):
        read_values(text, need=("gain",))


@pytest.mark.parametrize("text", [None, b"gain = 1"])
def test_output_that_is_not_text_raises(text):
    with pytest.raises(MeasureError, match="must be text"):
        read_values(text)


# ----------------------------------------------------------------------------
# amplitude
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def time_grid():
    steps = np.random.default_rng(20).uniform(2e-12, 20e-12, 55000)
    return np.concatenate(([0.0], np.cumsum(steps)))


def baseband(time, shape=np.sin):
    return (
        0.9
        + 0.3 * shape(2 * np.pi * 20e6 * time)
        + 0.1 * np.sin(2 * np.pi * 40e6 * time + 0.7)
        + 0.05 * np.sin(2 * np.pi * 2.4e9 * time)
    )


START = 41.3e-9
STOP  = START + 10 / 20e6


def test_grid_is_non_uniform(time_grid):
    spacing = np.diff(time_grid)
    assert spacing.max() > 5 * spacing.min()
    assert time_grid[-1] > STOP


@pytest.mark.parametrize("shape", [np.sin, np.cos])
def test_amplitude_of_20_mhz_tone(time_grid, shape):
    value = amplitude(time_grid, baseband(time_grid, shape), 20e6, START, STOP)
    assert value == pytest.approx(0.3, rel=0.005)


def test_amplitude_of_40_mhz_tone(time_grid):
    value = amplitude(time_grid, baseband(time_grid), 40e6, START, STOP)
    assert value == pytest.approx(0.1, rel=0.005)


def test_window_ends_are_interpolated():
    time = np.sort(np.random.default_rng(5).uniform(0.0, 120e-9, 400))
    signal = 0.2 * np.sin(2 * np.pi * 20e6 * time + 0.3)
    start, stop = 7.77e-9, 7.77e-9 + 2 / 20e6

    # Reference trapezoid with the window ends as explicit samples
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    phasor = np.interp(grid, time, signal) * np.exp(-2j * np.pi * 20e6 * grid)
    reference = abs(np.trapezoid(phasor, grid)) * 2 / (stop - start)

    value = amplitude(time, signal, 20e6, start, stop)
    assert value == pytest.approx(reference, rel=1e-9)
    assert value == pytest.approx(0.2, rel=0.005)


@pytest.mark.parametrize(
    "start, stop",
    [(-10e-9, -10e-9 + 200e-9), (START, 1e-6), (-1e-9, 1e-6)],
)
def test_window_outside_data_raises(time_grid, start, stop):
    with pytest.raises(MeasureError, match="outside the data"):
        amplitude(time_grid, baseband(time_grid), 20e6, start, stop)


@pytest.mark.parametrize("periods", [2.5, 10.02, 0.5])
def test_window_of_partial_periods_raises(time_grid, periods):
    with pytest.raises(MeasureError, match="not a whole number"):
        amplitude(time_grid, baseband(time_grid), 20e6, START, START + periods / 20e6)


def test_window_within_one_percent_of_a_period_passes(time_grid):
    value = amplitude(time_grid, baseband(time_grid), 20e6, START, START + 10.009 / 20e6)
    assert value == pytest.approx(0.3, rel=0.005)


def test_amplitude_rejects_bad_samples(time_grid):
    signal = baseband(time_grid)
    with pytest.raises(MeasureError, match="points"):
        amplitude(time_grid[:-1], signal, 20e6, START, STOP)
    with pytest.raises(MeasureError, match="x: entry 7 .*not finite"):
        amplitude(time_grid, np.where(np.arange(signal.size) == 7, np.nan, signal), 20e6, START, STOP)
    with pytest.raises(MeasureError, match="t: not increasing"):
        amplitude(time_grid[::-1], signal, 20e6, START, STOP)
    with pytest.raises(MeasureError, match="stop .* is not after start"):
        amplitude(time_grid, signal, 20e6, STOP, START)
    with pytest.raises(MeasureError, match="freq: .*not positive"):
        amplitude(time_grid, signal, -20e6, START, STOP)


# ----------------------------------------------------------------------------
# phasor
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.0, 0.7, -2.1, math.pi])
def test_phasor_of_a_cosine_carries_its_phase(time_grid, phase):
    signal = 0.9 + 0.3 * np.cos(2 * np.pi * 20e6 * (time_grid - START) + phase)
    value = phasor(time_grid, signal, 20e6, START, STOP)
    assert value == pytest.approx(0.3 * np.exp(1j * phase), abs=0.3 * 0.005)


def test_phasor_of_a_sine_lags_by_90_degrees(time_grid):
    signal = 0.2 * np.sin(2 * np.pi * 20e6 * (time_grid - START))
    assert phasor(time_grid, signal, 20e6, START, STOP) == pytest.approx(-0.2j, abs=1e-3)


def test_phasor_is_referred_to_the_window_start(time_grid):
    signal = np.cos(2 * np.pi * 20e6 * time_grid)
    later = START + 1 / (4 * 20e6)
    first = phasor(time_grid, signal, 20e6, START, STOP)
    second = phasor(time_grid, signal, 20e6, later, later + 10 / 20e6)
    assert second / first == pytest.approx(1j, abs=0.005)


def test_amplitude_is_the_magnitude_of_the_phasor(time_grid):
    signal = baseband(time_grid)
    assert amplitude(time_grid, signal, 40e6, START, STOP) == abs(phasor(time_grid, signal, 40e6, START, STOP))


def test_phasor_rejects_bad_input(time_grid):
    signal = baseband(time_grid)
    with pytest.raises(MeasureError, match="not a whole number"):
        phasor(time_grid, signal, 20e6, START, START + 2.5 / 20e6)
    with pytest.raises(MeasureError, match="points"):
        phasor(time_grid[:-3], signal, 20e6, START, STOP)
    with pytest.raises(MeasureError, match="complex"):
        phasor(time_grid, signal.astype(complex), 20e6, START, STOP)
    with pytest.raises(MeasureError, match="freq"):
        phasor(time_grid, signal, None, START, STOP)


# ----------------------------------------------------------------------------
# gain_db
# ----------------------------------------------------------------------------

def test_gain_in_both_directions():
    assert gain_db(0.6, 0.3) == pytest.approx(6.0206, abs=1e-4)
    assert gain_db(0.3, 0.6) == pytest.approx(-6.0206, abs=1e-4)
    assert gain_db(2.5, 0.025) == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize(
    "out_amplitude, in_amplitude",
    [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, -1.0), (math.nan, 1.0), (1.0, math.inf), (None, 1.0)],
)
def test_gain_rejects_bad_amplitudes(out_amplitude, in_amplitude):
    with pytest.raises(MeasureError):
        gain_db(out_amplitude, in_amplitude)


# ----------------------------------------------------------------------------
# iq_balance
# ----------------------------------------------------------------------------

def rotated(gain, degrees):
    return gain * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))


def test_balanced_pair_reads_the_cap():
    assert iq_balance(1.0, 1j) == (0.0, 0.0, 100.0)
    reference = rotated(0.37, 33.0)
    gain, phase, rejection = iq_balance(reference, reference * 1j)
    assert gain == pytest.approx(0.0, abs=1e-12)
    assert phase == pytest.approx(0.0, abs=1e-9)
    assert rejection == pytest.approx(100.0, abs=1e-6)


def test_iq_known_errors():
    gain, phase, rejection = iq_balance(1.0, rotated(1.1, 92.0))
    assert gain == pytest.approx(20 * math.log10(1.1), abs=1e-9)
    assert phase == pytest.approx(2.0, abs=1e-9)
    assert rejection == pytest.approx(10 * math.log10((1 + 2.2 * math.cos(math.radians(2)) + 1.21)
                                                      / (1 - 2.2 * math.cos(math.radians(2)) + 1.21)), abs=1e-6)
    assert rejection == pytest.approx(25.897, abs=1e-3)


def test_image_rejection_of_phase_alone_and_gain_alone():
    # g = 1: cot^2(e/2); e = 0: ((1 + g) / (1 - g))^2
    assert iq_balance(1.0, rotated(1.0, 91.0))[2] == pytest.approx(41.1828, abs=1e-4)
    assert iq_balance(1.0, rotated(1.0, 89.0))[2] == pytest.approx(41.1828, abs=1e-4)
    assert iq_balance(1.0, rotated(1.0, 92.0))[2] == pytest.approx(35.1616, abs=1e-4)
    for gain in (10 ** (0.3 / 20), 10 ** (-0.3 / 20)):
        figures = iq_balance(1.0, rotated(gain, 90.0))
        assert abs(figures[0]) == pytest.approx(0.3, abs=1e-9)
        assert figures[2] == pytest.approx(35.2553, abs=1e-4)


def test_iq_in_both_orders():
    # Q over I with I and Q exchanged: gain error of the other sign, phase near -180
    forward = iq_balance(1.0, rotated(2.0, 88.0))
    backward = iq_balance(rotated(2.0, 88.0), 1.0)
    assert forward[:2] == pytest.approx((6.0206, -2.0), abs=1e-4)
    assert backward[:2] == pytest.approx((-6.0206, -178.0), abs=1e-4)
    assert forward[2] == pytest.approx(-backward[2], abs=1e-9)


@pytest.mark.parametrize("degrees, error", [(-90.0, 180.0), (270.0, 180.0), (-80.0, -170.0), (0.0, -90.0),
                                            (180.0, 90.0)])
def test_phase_error_wraps(degrees, error):
    assert iq_balance(1.0, rotated(1.0, degrees))[1] == pytest.approx(error, abs=1e-9)


def test_swapped_sign_is_held_at_the_negative_cap():
    assert iq_balance(1.0, -1j) == (0.0, 180.0, -100.0)


def test_iq_of_two_phasors_from_waveforms(time_grid):
    omega = 2 * np.pi * 20e6
    in_phase = 0.30 * np.cos(omega * time_grid)
    quadrature = 0.31 * np.cos(omega * time_grid + math.radians(91.5))
    gain, phase, _ = iq_balance(phasor(time_grid, in_phase, 20e6, START, STOP),
                                phasor(time_grid, quadrature, 20e6, START, STOP))
    assert gain == pytest.approx(20 * math.log10(0.31 / 0.30), abs=0.01)
    assert phase == pytest.approx(1.5, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.0, 1j), (1.0, 0.0), (complex(math.nan, 1), 1j), (1.0, math.inf),
                                           (None, 1j), ("1", 1j), (1.0, [1j, 1j])])
def test_iq_rejects_bad_input(first, second):
    with pytest.raises(MeasureError):
        iq_balance(first, second)


# ----------------------------------------------------------------------------
# s11_db
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(
    "z, expected",
    [
        (100.0, -200.0),
        (200.0, 20 * math.log10(1 / 3)),
        (50.0, 20 * math.log10(1 / 3)),
        (100j, 0.0),
        (-100j, 0.0),
    ],
)
def test_s11_known_answers(z, expected):
    assert s11_db(z) == pytest.approx(expected, abs=1e-9)


def test_s11_value_of_one_third():
    assert s11_db(200.0) == pytest.approx(-9.54, abs=0.005)


def test_s11_other_reference():
    assert s11_db(50.0, z0=50.0) == -200.0
    assert s11_db(100.0, z0=50.0) == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)


def test_s11_array_keeps_shape():
    level = s11_db(np.array([100.0, 200.0 + 0j, 50.0, 100j]))
    assert isinstance(level, np.ndarray)
    assert level == pytest.approx([-200.0, -9.542425, -9.542425, 0.0], abs=1e-6)


@pytest.mark.parametrize(
    "z, z0",
    [(-100.0, 100.0), (complex(math.nan, 0), 100.0), ([], 100.0), ("100", 100.0), (100.0, 0.0), (100.0, -50.0)],
)
def test_s11_rejects_bad_input(z, z0):
    with pytest.raises(MeasureError):
        s11_db(z, z0)


# ----------------------------------------------------------------------------
# worst and least
# ----------------------------------------------------------------------------

def test_worst_in_both_orders():
    values = [-9.1, -8.2, -12.5, -10.0]
    assert worst(values) == (1, -8.2)
    assert worst(values[::-1]) == (2, -8.2)
    assert worst(values, larger_is_worse=False) == (2, -12.5)
    assert worst(values[::-1], larger_is_worse=False) == (1, -12.5)


def test_worst_tie_keeps_first():
    assert worst([1.0, 3.0, 3.0]) == (1, 3.0)
    assert worst([3.0, 1.0, 1.0], larger_is_worse=False) == (1, 1.0)


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf, 1.0], None, [1.0, None]])
def test_worst_rejects_bad_input(values):
    with pytest.raises(MeasureError):
        worst(values)


def test_least_in_both_orders():
    currents = {"quad_a": 2.1e-3, "quad_b": 1.7e-3, "quad_c": 1.9e-3}
    assert least(currents) == ("quad_b", 1.7e-3)
    assert least(dict(reversed(currents.items()))) == ("quad_b", 1.7e-3)
    headroom = {"m1": 0.08, "m2": -0.02, "m3": 0.15}
    assert least(headroom) == ("m2", -0.02)
    assert least(dict(reversed(headroom.items()))) == ("m2", -0.02)


def test_least_tie_keeps_first():
    assert least({"m4": 0.1, "m1": 0.1, "m2": 0.3}) == ("m4", 0.1)


@pytest.mark.parametrize(
    "named_values",
    [{}, {"m1": 0.1, "m2": math.nan}, {"m1": -math.inf}, {"m1": None}, [("m1", 0.1)]],
)
def test_least_rejects_bad_input(named_values):
    with pytest.raises(MeasureError):
        least(named_values)


# ----------------------------------------------------------------------------
# noise_figure_db
# ----------------------------------------------------------------------------

def test_noise_figure_known_answers():
    assert noise_figure_db(2e-16, 1e-16) == pytest.approx(3.0103, abs=1e-4)
    assert noise_figure_db(10e-16, 1e-16) == pytest.approx(10.0, abs=1e-9)
    assert noise_figure_db(1e-16, 1e-16) == 0.0


def test_noise_figure_over_frequency():
    figure = noise_figure_db(np.array([4e-16, 2e-16]), np.array([1e-16, 1e-16]))
    assert figure == pytest.approx([6.0206, 3.0103], abs=1e-4)


def test_noise_figure_allows_round_off():
    assert noise_figure_db(1e-16, 1e-16 * (1 + 5e-10)) == 0.0


@pytest.mark.parametrize(
    "total, source",
    [
        (1e-16, 1e-16 * (1 + 2e-9)),
        (1e-16, 2e-16),
        (1e-16, 0.0),
        (1e-16, -1e-16),
        (math.nan, 1e-16),
        (1e-16, math.inf),
        (None, 1e-16),
        ([1e-16, 2e-16, 3e-16], [1e-16, 1e-16]),
    ],
)
def test_noise_figure_rejects_bad_input(total, source):
    with pytest.raises(MeasureError):
        noise_figure_db(total, source)


# ----------------------------------------------------------------------------
# flatness_db
# ----------------------------------------------------------------------------

BAND = np.arange(2.390e9, 2.4955e9, 0.5e6)


def ramp(frequency, rising=True):
    slope = 3.0 / (2.4835e9 - 2.400e9)
    gain = 18.0 + slope * (frequency - 2.400e9)
    if not rising:
        gain = 39.0 - gain
    gain[frequency < 2.400e9] = 0.0
    gain[frequency > 2.4835e9] = 40.0
    return gain


@pytest.mark.parametrize("rising", [True, False])
def test_flatness_keeps_band_only(rising):
    assert flatness_db(BAND, ramp(BAND, rising)) == pytest.approx(3.0, abs=1e-6)


def test_flatness_includes_band_edges():
    frequency = np.array([2.399e9, 2.400e9, 2.42e9, 2.44e9, 2.46e9, 2.4835e9, 2.485e9])
    gain = np.array([30.0, 17.0, 20.0, 20.5, 20.2, 21.5, 10.0])
    assert flatness_db(frequency, gain) == pytest.approx(4.5, abs=1e-12)


def test_flatness_edge_point_with_round_off():
    frequency = np.linspace(2.400e9, 2.4835e9, 8)
    frequency[-1] *= 1 + 1e-12
    gain = np.array([20.0] * 7 + [22.0])
    assert flatness_db(frequency, gain) == pytest.approx(2.0, abs=1e-12)


def test_flatness_custom_band():
    frequency = np.arange(1.0e9, 1.01e9, 1e6)
    gain = np.arange(frequency.size, dtype=float)
    assert flatness_db(frequency, gain, low=1.002e9, high=1.006e9) == pytest.approx(4.0)


def test_flatness_needs_five_points_in_band():
    frequency = np.array([2.39e9, 2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.49e9])
    with pytest.raises(MeasureError, match="4 points"):
        flatness_db(frequency, np.arange(6.0))
    frequency[-1] = 2.48e9
    assert flatness_db(frequency, np.arange(6.0)) == pytest.approx(4.0)


def test_flatness_rejects_bad_input():
    with pytest.raises(MeasureError, match="freq: not increasing"):
        flatness_db(BAND[::-1], ramp(BAND))
    with pytest.raises(MeasureError, match="points"):
        flatness_db(BAND, ramp(BAND)[:-1])
    with pytest.raises(MeasureError, match="not finite"):
        flatness_db(BAND, np.where(BAND > 2.44e9, np.nan, 20.0))
    with pytest.raises(MeasureError, match="not above low"):
        flatness_db(BAND, ramp(BAND), low=2.48e9, high=2.40e9)


# ----------------------------------------------------------------------------
# centre
# ----------------------------------------------------------------------------

INDUCTANCE  = 2.0e-9
CAPACITANCE = 2.1e-12
RESISTANCE  = 500.0
RESONANCE   = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))


def tank(frequency):
    omega = 2 * np.pi * frequency
    admittance = 1 / RESISTANCE + 1j * omega * CAPACITANCE + 1 / (1j * omega * INDUCTANCE)
    return np.abs(1 / admittance)


@pytest.mark.parametrize("offset", [0.2e6, 0.37e6, 0.5e6])
def test_centre_of_parallel_rlc(offset):
    frequency = np.arange(2.30e9, 2.60e9, 1e6) + offset
    assert np.min(np.abs(frequency - RESONANCE)) > 0.1e6
    assert centre(frequency, tank(frequency)) == pytest.approx(RESONANCE, abs=0.2e6)


def test_centre_on_unequal_steps():
    frequency = np.sort(np.random.default_rng(3).uniform(2.35e9, 2.55e9, 300))
    assert centre(frequency, tank(frequency)) == pytest.approx(RESONANCE, abs=0.2e6)


@pytest.mark.parametrize(
    "low, high, end",
    [(2.30e9, 2.44e9, "upper"), (2.47e9, 2.60e9, "lower")],
)
def test_centre_outside_sweep_raises(low, high, end):
    frequency = np.arange(low, high, 1e6)
    with pytest.raises(MeasureError, match=f"{end} end"):
        centre(frequency, tank(frequency))


def test_centre_rejects_bad_input():
    frequency = np.arange(2.40e9, 2.50e9, 1e6)
    magnitude = tank(frequency)
    with pytest.raises(MeasureError, match="positive"):
        centre(frequency, magnitude - magnitude.min())
    with pytest.raises(MeasureError, match="not increasing"):
        centre(frequency[::-1], magnitude)
    with pytest.raises(MeasureError, match="points"):
        centre(frequency[:2], magnitude[:2])
    with pytest.raises(MeasureError, match="complex"):
        centre(frequency, magnitude.astype(complex))


# ----------------------------------------------------------------------------
# steps
# ----------------------------------------------------------------------------

FALLING = [2.560e9, 2.530e9, 2.498e9, 2.470e9, 2.440e9, 2.413e9, 2.388e9, 2.360e9]


def test_steps_of_monotonic_centres():
    min_step, margin_high, margin_low = steps(FALLING)
    assert min_step == pytest.approx(25e6, abs=1.0)
    assert margin_high == pytest.approx(118e6, abs=1.0)
    assert margin_low == pytest.approx(82e6, abs=1.0)


def test_steps_in_rising_order():
    min_step, margin_high, margin_low = steps(FALLING[::-1])
    assert min_step == pytest.approx(-32e6, abs=1.0)
    assert margin_high == pytest.approx(-82e6, abs=1.0)
    assert margin_low == pytest.approx(-118e6, abs=1.0)


@pytest.mark.parametrize("code, fall", [(1, -4e6), (5, -6e6)])
def test_steps_with_one_reversal(code, fall):
    centres = list(FALLING)
    centres[code + 1] = centres[code] - fall
    min_step, margin_high, margin_low = steps(centres)
    assert min_step == pytest.approx(fall, abs=1.0)
    assert margin_high == pytest.approx(118e6, abs=1.0)
    assert margin_low == pytest.approx(82e6, abs=1.0)


def test_steps_range_below_tone():
    centres = [value - 0.2e9 for value in FALLING]
    min_step, margin_high, margin_low = steps(centres)
    assert min_step == pytest.approx(25e6, abs=1.0)
    assert margin_high < 0 < margin_low


@pytest.mark.parametrize(
    "centres",
    [FALLING[:7], FALLING + [2.33e9], [], FALLING[:7] + [math.nan], None],
)
def test_steps_rejects_bad_input(centres):
    with pytest.raises(MeasureError):
        steps(centres)


# ----------------------------------------------------------------------------
# Noise summary
# ----------------------------------------------------------------------------

def test_repeated_scale_is_read_once():
    table = read_table(CASES / "noise_summary.txt")
    assert list(table).count("frequency") == 1
    assert table["frequency"][1] == pytest.approx(2.44e9)


def test_noise_contributions_keep_totals_only():
    parts = noise_contributions(read_table(CASES / "noise_summary.txt"))
    assert sorted(parts) == ["onoise.m.xm1.msky130_fd_pr__nfet_01v8", "onoise_r.xl.r1", "onoise_rrf_p"]
    assert parts["onoise_rrf_p"][1] == pytest.approx(2.0e-18)
    assert noise_figure_db(6.0e-18, parts["onoise_rrf_p"][1]) == pytest.approx(10 * math.log10(3))


def test_noise_contributions_that_miss_the_total_raise():
    table = read_table(CASES / "noise_summary.txt")
    table["onoise_spectrum"] = table["onoise_spectrum"] ** 0.5
    with pytest.raises(MeasureError, match="do not add up"):
        noise_contributions(table)


def test_noise_contributions_need_a_summary():
    table = read_table(CASES / "tran_short.txt")
    with pytest.raises(MeasureError, match="no noise summary"):
        noise_contributions(table)


# ----------------------------------------------------------------------------
# mean and headroom of a quad current
# ----------------------------------------------------------------------------

RF = 2.452e9
LO_PERIOD = 1 / 2.432e9
QSTART = 20e-9
QSTOP = QSTART + 245 / RF  # 245 RF periods


def quad_like(time, dc=600e-6, rf=500e-6, dip=400e-6):
    """A quad current: a mean, the RF signal, and a dip at each LO crossing (twice the LO rate)."""
    return (dc + rf * np.sin(2 * np.pi * RF * time)
            - dip * np.cos(2 * np.pi * 2 * time / LO_PERIOD) ** 8)


def test_mean_of_a_constant_and_a_sine(time_grid):
    current = 600e-6 + 500e-6 * np.sin(2 * np.pi * RF * time_grid)
    assert mean(time_grid, current, QSTART, QSTOP) == pytest.approx(600e-6, abs=1e-6)


def test_mean_of_a_ramp_is_its_middle(time_grid):
    assert mean(time_grid, time_grid, 10e-9, 30e-9) == pytest.approx(20e-9, rel=1e-9)


def test_headroom_of_20_pct(time_grid):
    current = quad_like(time_grid, dip=0.0)
    assert headroom_pct(time_grid, current, RF, QSTART, QSTOP) == pytest.approx(20.0, abs=0.5)


def test_headroom_with_dc_and_signal_swapped_is_negative(time_grid):
    current = quad_like(time_grid, dc=500e-6, rf=600e-6, dip=0.0)
    assert headroom_pct(time_grid, current, RF, QSTART, QSTOP) == pytest.approx(-16.67, abs=0.5)


def test_headroom_of_a_signal_twice_as_large(time_grid):
    current = quad_like(time_grid, rf=1000e-6, dip=0.0)
    assert headroom_pct(time_grid, current, RF, QSTART, QSTOP) == pytest.approx(-40.0, abs=0.5)


def test_headroom_ignores_the_crossing_dips_but_their_mean(time_grid):
    # cos^8 has a mean of 35/128, so the dips take 109 uA from the mean
    current = quad_like(time_grid)
    expected = 100 * ((600e-6 - 400e-6 * 35 / 128) / 500e-6 - 1)
    assert headroom_pct(time_grid, current, RF, QSTART, QSTOP) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("start, stop", [(20e-9, 10e-9), (-1.0, 20e-9), (20e-9, 1.0),
                                         (math.nan, 20e-9)])
def test_mean_rejects_bad_windows(time_grid, start, stop):
    with pytest.raises(MeasureError):
        mean(time_grid, quad_like(time_grid), start, stop)


def test_mean_and_headroom_reject_garbled_samples(time_grid):
    current = quad_like(time_grid)
    current[1000] = math.nan
    with pytest.raises(MeasureError):
        mean(time_grid, current, QSTART, QSTOP)
    with pytest.raises(MeasureError):
        headroom_pct(time_grid[::-1], quad_like(time_grid), RF, QSTART, QSTOP)


def test_headroom_rejects_a_dead_current(time_grid):
    with pytest.raises(MeasureError):
        headroom_pct(time_grid, np.zeros_like(time_grid), RF, QSTART, QSTOP)
    with pytest.raises(MeasureError):
        headroom_pct(time_grid, np.full_like(time_grid, 1e-3), RF, QSTART, QSTOP)


# ----------------------------------------------------------------------------
# Quad dead time
# ----------------------------------------------------------------------------

DEAD_T = np.linspace(0.0, 10e-9, 20001)
DEAD_A = 1e-3 * (1 + np.sin(2 * np.pi * 1e9 * DEAD_T))
DEAD_B = 1e-3 * (1 - np.sin(2 * np.pi * 1e9 * DEAD_T))
SINE_UNDER_QUARTER = 100 * (np.pi - 2 * np.arcsin(0.75)) / (2 * np.pi)      # 23.005 %


def test_dead_pct_of_a_sine():
    assert dead_pct(DEAD_T, [DEAD_A], 0, 10e-9) == pytest.approx(SINE_UNDER_QUARTER, abs=1e-3)
    assert dead_pct(DEAD_T, [DEAD_A], 0, 10e-9, fraction=0.5) == pytest.approx(100 / 3, abs=1e-3)


def test_dead_pct_is_the_union_in_either_order():
    both = dead_pct(DEAD_T, [DEAD_A, DEAD_B], 0, 10e-9)
    assert both == pytest.approx(2 * SINE_UNDER_QUARTER, abs=1e-3)
    assert dead_pct(DEAD_T, [DEAD_B, DEAD_A], 0, 10e-9) == pytest.approx(both, abs=1e-9)
    # the same dips twice count once
    assert dead_pct(DEAD_T, [DEAD_A, DEAD_A], 0, 10e-9) == pytest.approx(SINE_UNDER_QUARTER, abs=1e-3)


def test_dead_pct_one_pair_dipping_in_either_order():
    steady = np.full_like(DEAD_T, 1e-3)
    assert dead_pct(DEAD_T, [steady], 0, 10e-9) == 0.0
    assert dead_pct(DEAD_T, [steady, DEAD_A], 0, 10e-9) == pytest.approx(SINE_UNDER_QUARTER, abs=1e-3)
    assert dead_pct(DEAD_T, [DEAD_A, steady], 0, 10e-9) == pytest.approx(SINE_UNDER_QUARTER, abs=1e-3)


def test_dead_pct_falling_and_rising_edges():
    # falling: mean 0.375 over 4 ns, threshold 0.09375 crossed 0.90625 ns into the edge;
    # rising from 1 ns: mean 0.625, threshold 0.15625 crossed 0.15625 ns into it
    t = np.array([0.0, 1.0, 2.0, 4.0]) * 1e-9
    assert dead_pct(t, [np.array([1.0, 1.0, 0.0, 0.0])], 0, 4e-9) == pytest.approx(100 * 2.09375 / 4)
    rising = np.array([0.0, 0.0, 1.0, 1.0])
    t_rising = np.array([0.0, 2.0, 3.0, 4.0]) * 1e-9
    assert dead_pct(t_rising, [rising], 0, 4e-9) == pytest.approx(100 * 2.09375 / 4)
    assert dead_pct(t, [np.array([0.0, 0.0, 1.0, 1.0])], 0, 4e-9) == pytest.approx(100 * 1.15625 / 4)


@pytest.mark.parametrize("currents, says", [
    ([], "no current"),
    ([-DEAD_A], "not positive"),
    ([np.where(DEAD_T > 5e-9, np.nan, DEAD_A)], "finite|nan|NaN"),
    ([DEAD_A[:-5]], "points"),
])
def test_dead_pct_bad_input_fails(currents, says):
    with pytest.raises(MeasureError, match=says):
        dead_pct(DEAD_T, currents, 0, 10e-9)


def test_dead_pct_window_outside_fails():
    with pytest.raises(MeasureError, match="outside"):
        dead_pct(DEAD_T, [DEAD_A], 0, 20e-9)


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

CLOCK     = 4.864e9
PERIOD    = 1 / CLOCK
DIV_T     = np.concatenate(([0.0], np.cumsum(np.random.default_rng(11).uniform(0.5e-12, 3e-12, 9000))))
DIV_CLOCK = 0.4 * np.tanh(4 * np.sin(2 * np.pi * CLOCK * DIV_T))
SWING     = 0.1


def divided(time, ratio=2.0, phase=0.3, level=0.4, edge=5.0):
    return level * np.tanh(edge * np.sin(2 * np.pi * CLOCK / ratio * time + phase))


def first_zero(ratio, phase, after):
    """First zero of divided(.., ratio, phase) after the time after."""
    step = ratio / (2 * CLOCK)
    offset = -phase / (2 * np.pi * CLOCK / ratio)
    return offset + step * math.ceil((after - offset) / step + 1e-9)


def test_crossings_of_a_square_wave_count_ringing_once():
    time = np.linspace(0.0, 4e-9, 4001)
    wave = divided(time, ratio=4.864, phase=0.0)       # 1 GHz
    ringing = wave + 0.05 * np.sin(2 * np.pi * 40e9 * time) * (np.abs(wave) < 0.2)
    times, directions = crossings(time, ringing, SWING)
    assert times == pytest.approx(np.arange(1, 8) * 0.5e-9, abs=2e-12)
    assert list(directions) == [-1, 1, -1, 1, -1, 1, -1]


def test_crossings_inside_the_band_are_none():
    times, directions = crossings(DIV_T, 0.05 * np.sin(2 * np.pi * 1e9 * DIV_T), SWING)
    assert times.size == 0 and directions.size == 0


def test_clock_period():
    assert clock_period(DIV_T, DIV_CLOCK) == pytest.approx(PERIOD, rel=1e-3)
    assert clock_period(DIV_T, -DIV_CLOCK) == pytest.approx(PERIOD, rel=1e-3)


@pytest.mark.parametrize("clock, says", [
    (np.zeros_like(DIV_T), "held at zero"),
    (np.where(DIV_T < 10.25 * PERIOD, DIV_CLOCK, 0.4 * np.tanh(4.0)), "not over the data"),
    (np.where(DIV_T < 5e-9, DIV_CLOCK, divided(DIV_T, ratio=0.8)), "a period of"),
    (DIV_CLOCK[:-1], "points"),
    (np.where(DIV_T > 3e-9, np.nan, DIV_CLOCK), "not finite"),
    (None, "not numeric"),
])
def test_clock_that_is_garbled_or_stopped_fails(clock, says):
    with pytest.raises(MeasureError, match=says):
        clock_period(DIV_T, clock)


@pytest.mark.parametrize("edge", [5.0, 0.3])
def test_divides_from_the_first_crossing(edge):
    # a square wave, and a sine (edge 0.3) whose peak 0.4 tanh(0.3) is 0.117
    assert divides_from(DIV_T, DIV_CLOCK, divided(DIV_T, edge=edge), SWING) == pytest.approx(
        first_zero(2.0, 0.3, 0.0), abs=2e-12)


@pytest.mark.parametrize("start", [3.1e-9, 6.77e-9])
def test_late_start_from_a_quiet_output(start):
    noise = 0.02 * np.random.default_rng(4).standard_normal(DIV_T.size)
    output = np.where(DIV_T < start, noise, divided(DIV_T, phase=1.1))
    assert divides_from(DIV_T, DIV_CLOCK, output, SWING) == pytest.approx(first_zero(2.0, 1.1, start), abs=3e-12)


@pytest.mark.parametrize("ratio", [3.0, 1.0, 0.9 * 2])
def test_late_start_after_a_wrong_ratio(ratio):
    # the wrong ratio ends low, so the divided wave's rising zero at 5 * PERIOD is the start
    start = 5 * PERIOD
    wrong = np.minimum(divided(DIV_T, ratio=ratio, phase=0.0), -0.4 * (DIV_T > start - 0.1 * PERIOD))
    output = np.where(DIV_T < start, wrong, divided(DIV_T - start, phase=0.0))
    assert divides_from(DIV_T, DIV_CLOCK, output, SWING) == pytest.approx(start, abs=3e-12)


@pytest.mark.parametrize("ratio", [3.0, 1.0, 4.0, 2.0 / 0.95, 2.0 * 0.95, 4.864 / 3.0])
def test_wrong_ratio_fails(ratio):
    with pytest.raises(MeasureError, match="divides by two for"):
        divides_from(DIV_T, DIV_CLOCK, divided(DIV_T, ratio=ratio), SWING)


def test_too_few_periods_at_the_end_fails():
    start = DIV_T[-1] - 3.2 * 2 * PERIOD
    output = np.where(DIV_T < start, 0.0, divided(DIV_T))
    with pytest.raises(MeasureError, match="at least 4 needed"):
        divides_from(DIV_T, DIV_CLOCK, output, SWING)
    assert divides_from(DIV_T, DIV_CLOCK, output, SWING, periods=3) > start


@pytest.mark.parametrize("level", [0.0, 0.09])
def test_output_too_small_fails(level):
    with pytest.raises(MeasureError, match="0 crossings"):
        divides_from(DIV_T, DIV_CLOCK, divided(DIV_T, level=level), SWING)


def test_output_that_stops_fails():
    with pytest.raises(MeasureError, match="stops crossing"):
        divides_from(DIV_T, DIV_CLOCK, np.where(DIV_T < 12e-9, divided(DIV_T), 0.3), SWING)
    with pytest.raises(MeasureError, match="stops crossing"):
        divides_from(DIV_T, DIV_CLOCK, np.where(DIV_T < 12e-9, divided(DIV_T), 0.0), SWING)


def test_divides_with_the_clock_of_either_sign():
    output = divided(DIV_T)
    assert divides_from(DIV_T, -DIV_CLOCK, output, SWING) == divides_from(DIV_T, DIV_CLOCK, output, SWING)
    assert divides_from(DIV_T, DIV_CLOCK, -output, SWING) == pytest.approx(first_zero(2.0, 0.3, 0.0), abs=2e-12)


@pytest.mark.parametrize("arguments, says", [
    ((DIV_T, DIV_CLOCK, divided(DIV_T)[:-1], SWING), "points"),
    ((DIV_T, DIV_CLOCK, np.where(DIV_T > 9e-9, np.nan, divided(DIV_T)), SWING), "not finite"),
    ((DIV_T[::-1], DIV_CLOCK, divided(DIV_T), SWING), "not increasing"),
    ((DIV_T, np.zeros_like(DIV_T), divided(DIV_T), SWING), "held at zero"),
    ((DIV_T, DIV_CLOCK, None, SWING), "not numeric"),
    ((DIV_T, DIV_CLOCK, divided(DIV_T), 0.0), "not positive"),
    ((DIV_T, DIV_CLOCK, divided(DIV_T), None), "not a number"),
])
def test_divides_from_rejects_bad_input(arguments, says):
    with pytest.raises(MeasureError, match=says):
        divides_from(*arguments)


def test_divides_from_rejects_a_slack_that_passes_other_ratios():
    with pytest.raises(MeasureError, match="slack"):
        divides_from(DIV_T, DIV_CLOCK, divided(DIV_T), SWING, slack=0.5)


@pytest.mark.parametrize("frequency", [3.1e9, 1.7e9, 6.2e9])
def test_crossing_frequency(frequency):
    wave = 0.3 * np.tanh(3 * np.sin(2 * np.pi * frequency * DIV_T + 0.4))
    assert crossing_frequency(DIV_T, wave, SWING) == pytest.approx(frequency, rel=2e-3)


def test_crossing_frequency_from_a_start():
    wave = np.where(DIV_T < 8e-9, divided(DIV_T, ratio=4.864 / 5.0), divided(DIV_T, ratio=4.864 / 2.5))
    assert crossing_frequency(DIV_T, wave, SWING, start=8.05e-9) == pytest.approx(2.5e9, rel=3e-3)
    assert crossing_frequency(DIV_T, wave, SWING, start=0.0) > 3.5e9


@pytest.mark.parametrize("wave, start, says", [
    (0.3 * np.sin(2 * np.pi * 0.08e9 * DIV_T), None, "2 crossings"),
    (np.full_like(DIV_T, 0.3), None, "0 crossings"),
    (0.3 * np.sin(2 * np.pi * 3e9 * DIV_T), 18e-9, "crossings"),
    (0.3 * np.sin(2 * np.pi * 3e9 * DIV_T), math.nan, "not finite"),
    (np.full(5, 0.3), None, "points"),
])
def test_crossing_frequency_fails_without_crossings(wave, start, says):
    with pytest.raises(MeasureError, match=says):
        crossing_frequency(DIV_T, wave, SWING, start=start)


SWEEP = np.arange(4.0e9, 10.01e9, 0.25e9)


@pytest.mark.parametrize("failing, expected", [
    ([], 10.0e9),
    ([12], 6.75e9),
    ([16], 7.75e9),
    ([12, 16], 6.75e9),
    ([16, 12], 6.75e9),
    ([1], 4.0e9),
    ([24], 9.75e9),
])
def test_highest_passing(failing, expected):
    passes = np.ones(SWEEP.size)
    passes[failing] = 0
    assert highest_passing(SWEEP, passes) == expected
    assert highest_passing(list(SWEEP), [bool(value) for value in passes]) == expected


def test_highest_passing_ignores_passes_above_a_failure():
    assert highest_passing([4e9, 5e9, 6e9, 7e9], [1, 1, 0, 1]) == 5e9


@pytest.mark.parametrize("freqs, passes, says", [
    ([4e9, 5e9, 6e9], [0, 1, 1], "lowest swept point"),
    ([6e9, 5e9, 4e9], [1, 1, 1], "not increasing"),
    ([4e9, 5e9, 6e9], [1, 1], "points"),
    ([4e9, 5e9, 6e9], [1, 0.5, 1], "neither 0 nor 1"),
    ([4e9, 5e9, 6e9], [1, 2, 1], "neither 0 nor 1"),
    ([4e9, math.nan, 6e9], [1, 1, 1], "not finite"),
    ([], [], "no data"),
    (None, [1], "not numeric"),
])
def test_highest_passing_rejects_bad_input(freqs, passes, says):
    with pytest.raises(MeasureError, match=says):
        highest_passing(freqs, passes)


# ----------------------------------------------------------------------------
# Overlap of complementary drives
# ----------------------------------------------------------------------------

def _trapezoids(rise, fall, period=1.0, points=20001):
    """A drive that rises in rise and falls in fall, high for half the period between the edges' starts,
    and its complement half a period later; both swing from 0 to 1."""
    time = np.linspace(0.0, 4.0 * period, points)
    phase = (time % period) / period

    def wave(phase):
        up = np.clip(phase / rise, 0.0, 1.0)
        down = np.clip((phase - 0.5) / fall, 0.0, 1.0)
        return np.where(phase < 0.5, up, 1.0 - down)

    return time, wave(phase), wave((phase + 0.5) % 1.0)


def test_overlap_of_equal_edges_is_zero():
    time, high, low = _trapezoids(0.1, 0.1)
    assert overlap_pct(time, high, low, 0.5, 3.5) == pytest.approx(0.0, abs=0.1)


def test_overlap_of_slow_fall_is_make_before_break():
    # rise in 0.1, fall in 0.3: the falling side meets the rising one at t = 0.075, level 0.75
    time, high, low = _trapezoids(0.1, 0.3)
    assert overlap_pct(time, high, low, 0.5, 3.5) == pytest.approx(25.0, abs=0.2)


def test_overlap_of_slow_rise_is_a_gap():
    time, high, low = _trapezoids(0.3, 0.1)
    assert overlap_pct(time, high, low, 0.5, 3.5) == pytest.approx(-25.0, abs=0.2)


def test_overlap_needs_a_swing_and_crossings():
    time = np.linspace(0.0, 1.0, 101)
    with pytest.raises(MeasureError):
        overlap_pct(time, np.ones_like(time), np.zeros_like(time), 0.1, 0.9)
    with pytest.raises(MeasureError):
        overlap_pct(time, time, -time, 0.1, 0.9)
    with pytest.raises(MeasureError):
        overlap_pct(time, time, [math.nan] * 101, 0.1, 0.9)

# ----------------------------------------------------------------------------
# measure.py  measurements for the ngspice testbenches
# ----------------------------------------------------------------------------

import math
import re
from collections.abc import Mapping
from pathlib import Path

import numpy as np

from .trim import CODES, TONE_HZ

BAND_LOW_HZ     = 2.400e9
BAND_HIGH_HZ    = 2.4835e9
BAND_POINTS     = 5
EDGE_SLACK      = 1e-9
PERIOD_SLACK    = 0.01
NOISE_SLACK     = 1e-9
S11_FLOOR_DB    = -200.0
REPEAT_SLACK    = 1e-6
Z0_DIFFERENTIAL = 100.0
IMAGE_CAP_DB    = 100.0
DIVIDE_SLACK    = 0.25
DIVIDE_PERIODS  = 4
CLOCK_SLACK     = 0.05


class MeasureError(ValueError):
    """A bench result that cannot be measured."""


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _number(label, value) -> float:
    if value is None or isinstance(value, (bool, str, bytes)):
        raise MeasureError(f"{label}: {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{label}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{label}: {number} is not finite")
    return number


def _complex(label, value) -> complex:
    if value is None or isinstance(value, (bool, str, bytes)):
        raise MeasureError(f"{label}: {value!r} is not a number")
    try:
        number = complex(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{label}: {value!r} is not a number") from None
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise MeasureError(f"{label}: {number} is not finite")
    return number


def _array(label, values, dtype=float) -> np.ndarray:
    if values is None or isinstance(values, (bool, str, bytes)):
        raise MeasureError(f"{label}: {values!r} is not numeric data")
    try:
        raw = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{label}: not numeric data ({error})") from None
    if dtype is float and np.iscomplexobj(raw):
        raise MeasureError(f"{label}: complex data where real data is expected")
    try:
        array = raw.astype(dtype)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{label}: not numeric data ({error})") from None
    if array.size == 0:
        raise MeasureError(f"{label}: no data")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{label}: entry {bad[0]} ({array.flat[bad[0]]}) is not finite")
    return array


def _series(label, values, minimum=1) -> np.ndarray:
    array = _array(label, values)
    if array.ndim != 1:
        raise MeasureError(f"{label}: expected a 1-D sequence, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{label}: {array.size} points, at least {minimum} needed")
    return array


def _increasing(label, values) -> None:
    steps = np.diff(values)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(
            f"{label}: not increasing at entry {index + 1} "
            f"({values[index]} then {values[index + 1]})"
        )


def _paired(labels, first, second) -> None:
    if first.shape != second.shape:
        raise MeasureError(f"{labels[0]} and {labels[1]}: {first.size} and {second.size} points")


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf(?:inity)?)"

# The tail after the number is allowed because .measure appends at=, trig=
# and targ= fields to the same line.
VALUE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(" + NUMBER + r")(?:\s.*)?$", re.IGNORECASE)


def _parses(text) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path) -> dict[str, np.ndarray]:
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = [
        (number, line.split())
        for number, line in enumerate(text.splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Header of vector names
    header_number, names = lines[0]
    if any(_parses(name) for name in names):
        raise MeasureError(f"{path}: line {header_number}: no header of vector names")

    # Data rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number}: {len(fields)} values under {len(names)} names"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number}: unparsable number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: too few data rows ({len(rows)}, at least 2 needed)")

    # A name written twice must be the same vector: ngspice writes the scale
    # again under "all". Real and imaginary parts of a complex vector differ.
    data = np.array(rows)
    table = {}
    for column, name in enumerate(names):
        if name in table and not np.array_equal(table[name], data[:, column]):
            raise MeasureError(
                f"{path}: line {header_number}: the name {name} heads two different columns "
                f"(a complex vector, which is not supported)"
            )
        table.setdefault(name, data[:, column].copy())
    return table


def drop_repeats(table) -> dict[str, np.ndarray]:
    """A transient table without the rows that repeat the time of the row before.

    ngspice can write many points at one printed time where a breakpoint
    forces tiny steps. Their values must agree within REPEAT_SLACK of each
    column's span; otherwise the table is an error.
    """
    time = _series("time", table.get("time"), minimum=2)
    columns = {name: _series(name, values) for name, values in table.items()}
    for name, values in columns.items():
        _paired(("time", name), time, values)
    same_time = np.concatenate(([False], np.diff(time) == 0))
    same_row = same_time.copy()
    for values in columns.values():
        slack = REPEAT_SLACK * max(float(np.ptp(values)), float(np.abs(values).max()) * 1e-3)
        same_row[1:] &= np.abs(values[1:] - values[:-1]) <= slack
    if np.any(same_time & ~same_row):
        index = int(np.flatnonzero(same_time & ~same_row)[0])
        raise MeasureError(f"time {time[index]} s repeats at row {index} with other values")
    return {name: values[~same_row] for name, values in columns.items()}


def noise_contributions(table) -> dict[str, np.ndarray]:
    """Output noise of each noise source of an ngspice noise summary, without its parts.

    A device's total is listed beside its parts, which carry the total's name
    with a suffix (".id", ".1overf", "_thermal", "_1overf"), so those parts are
    left out. Their sum must equal onoise_spectrum.
    """
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in table or not names:
        raise MeasureError("no noise summary: onoise_spectrum and the contributions are needed")
    listed = set(names)

    def part(name):
        for suffix in ("_thermal", "_1overf"):
            if name.endswith(suffix) and name[: -len(suffix)] in listed:
                return True
        return "." in name and name.rsplit(".", 1)[0] in listed

    totals = {name: table[name] for name in names if not part(name)}
    summed = sum(totals.values())
    spectrum = table["onoise_spectrum"]
    if not np.allclose(summed, spectrum, rtol=1e-3, atol=0):
        raise MeasureError("the contributions do not add up to onoise_spectrum (noise not squared?)")
    return totals


def read_values(text, need=()) -> dict[str, float]:
    """Collect name = number lines from ngspice output, later lines winning."""
    if not isinstance(text, str):
        raise MeasureError(f"simulator output must be text, got {type(text).__name__}")
    if isinstance(need, str):
        need = (need,)

    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))

    for name in need:
        if name not in values:
            raise MeasureError(f"{name}: not found in the simulator output")
        if not math.isfinite(values[name]):
            raise MeasureError(f"{name}: value {values[name]} is not finite")
    return values


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def _window(t, x, start, stop) -> tuple[np.ndarray, np.ndarray]:
    """Samples of x(t) over [start, stop] on the native grid, with the ends interpolated."""
    time = _series("t", t, minimum=2)
    signal = _series("x", x, minimum=2)
    _paired(("t", "x"), time, signal)
    _increasing("t", time)
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise MeasureError(f"window: stop {stop} is not after start {start}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window [{start}, {stop}] s lies outside the data [{time[0]}, {time[-1]}] s"
        )
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((
        [np.interp(start, time, signal)],
        signal[inside],
        [np.interp(stop, time, signal)],
    ))
    return grid, values


def phasor(t, x, freq, start, stop) -> complex:
    """Complex peak amplitude of the freq component of x(t) over [start, stop], its phase referred to
    start: A cos(2 pi freq (t - start) + phi) gives A exp(j phi)."""
    grid, values = _window(t, x, start, stop)
    start, stop = grid[0], grid[-1]
    freq = _number("freq", freq)
    if freq <= 0.0:
        raise MeasureError(f"freq: {freq} Hz is not positive")

    # Whole periods only
    periods = (stop - start) * freq
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_SLACK:
        raise MeasureError(
            f"window holds {periods:.4f} periods of {freq} Hz, not a whole number"
        )

    # Single-bin Fourier coefficient
    weighted = values * np.exp(-2j * np.pi * freq * (grid - start))
    integral = np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(grid))
    return complex(2.0 / (stop - start) * integral)


def amplitude(t, x, freq, start, stop) -> float:
    """Peak amplitude of the freq component of x(t) over [start, stop]."""
    return float(abs(phasor(t, x, freq, start, stop)))


def mean(t, x, start, stop) -> float:
    """Mean of x(t) over [start, stop], by the trapezoidal rule."""
    grid, values = _window(t, x, start, stop)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (grid[-1] - grid[0]))


def headroom_pct(t, x, freq, start, stop) -> float:
    """How far the mean of x lies above the peak of its freq component, in percent of that peak.

    For a quad current with the RF signal at freq, a negative figure means
    that the signal's trough would take the current below zero.
    """
    dc = mean(t, x, start, stop)
    peak = amplitude(t, x, freq, start, stop)
    if dc <= 0.0:
        raise MeasureError(f"mean {dc} is not positive")
    if peak <= 1e-3 * dc:
        raise MeasureError(f"the {freq} Hz component is {peak}, too small against the mean {dc} to judge")
    return float(100.0 * (dc / peak - 1.0))


def dead_pct(t, currents, start, stop, fraction=0.25) -> float:
    """Share of [start, stop], in percent, in which any of the currents lies under fraction of its own
    mean over the window; each is taken as linear between its samples."""
    currents = list(currents)
    if not currents:
        raise MeasureError("dead time: no current given")
    fraction = _number("fraction", fraction)
    if not 0.0 < fraction < 1.0:
        raise MeasureError(f"fraction {fraction} is not between 0 and 1")
    grid = None
    prefix = suffix = None
    for x in currents:
        times, values = _window(t, x, start, stop)
        level = mean(t, x, start, stop)
        if level <= 0.0:
            raise MeasureError(f"dead time: mean current {level} is not positive")
        if grid is None:
            grid = times
            prefix, suffix = np.zeros(len(times) - 1), np.ones(len(times) - 1)

        # each segment's share under the threshold is a prefix, a suffix, all or none of it
        first, last = values[:-1] - fraction * level, values[1:] - fraction * level
        with np.errstate(divide="ignore", invalid="ignore"):
            cross = np.where(first != last, first / (first - last), 0.0)
        cross = np.clip(cross, 0.0, 1.0)
        below_first, below_last = first < 0, last < 0
        prefix = np.maximum(prefix, np.where(below_first & below_last, 1.0, np.where(below_first, cross, 0.0)))
        suffix = np.minimum(suffix, np.where(below_last & ~below_first, cross, 1.0))
    share = np.minimum(1.0, prefix + 1.0 - suffix)
    return float(100.0 * np.sum(share * np.diff(grid)) / (grid[-1] - grid[0]))


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

def crossings(t, x, level) -> tuple[np.ndarray, np.ndarray]:
    """Zero crossings of x(t) that pass from -level to +level or back, as times and directions (+1, -1).

    Each crossing is the last zero crossing, linearly interpolated, between
    the samples at which x leaves one band for the other, so ringing inside
    the band counts once.
    """
    time = _series("t", t, minimum=2)
    signal = _series("x", x, minimum=2)
    _paired(("t", "x"), time, signal)
    _increasing("t", time)
    level = _number("level", level)
    if level <= 0.0:
        raise MeasureError(f"level: {level} is not positive")

    # samples outside the band, and the changes of side between them
    state = np.where(signal >= level, 1, np.where(signal <= -level, -1, 0))
    outside = np.flatnonzero(state)
    change = np.flatnonzero(np.diff(state[outside]) != 0)
    if change.size == 0:
        return np.empty(0), np.empty(0, dtype=int)
    after = outside[change + 1]

    # last sign change before each arrival on the other side
    positive = signal >= 0.0
    flips = np.flatnonzero(positive[1:] != positive[:-1])
    index = flips[np.searchsorted(flips, after, side="left") - 1]
    times = time[index] - signal[index] * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])
    return times, state[after]


def clock_period(t, clock) -> float:
    """Period of a clock from its rising crossings of zero, which must be regular over the data."""
    signal = _series("clock", clock, minimum=2)
    peak = float(np.abs(signal).max())
    if peak == 0.0:
        raise MeasureError("clock: held at zero")
    times, directions = crossings(t, signal, 0.25 * peak)
    rising = times[directions > 0]
    if rising.size < 3:
        raise MeasureError(f"clock: {rising.size} rising crossings, at least 3 needed")
    periods = np.diff(rising)
    period = float(np.median(periods))
    if np.any(np.abs(periods - period) > CLOCK_SLACK * period):
        index = int(np.argmax(np.abs(periods - period)))
        raise MeasureError(f"clock: a period of {periods[index]} s at {rising[index]} s against {period} s")
    time = _series("t", t)
    if max(rising[0] - time[0], time[-1] - rising[-1]) > (1.0 + CLOCK_SLACK) * period:
        raise MeasureError(f"clock: runs from {rising[0]} to {rising[-1]} s, not over the data")
    return period


def divides_from(t, clock, output, swing, slack=DIVIDE_SLACK, periods=DIVIDE_PERIODS) -> float:
    """Time at which output, the difference of a divide-by-two, first divides clock correctly and keeps
    doing so to the end of the data.

    From that crossing on, every crossing of output through +-swing falls
    within slack clock periods of one clock period after the one before and
    within slack of a whole number of periods before the last one. At least
    periods whole output periods must follow it, and the last crossing must
    lie within 2 + slack periods of the end of the data, because the one
    after it may not have reached the far side of the band by then.
    """
    time = _series("t", t, minimum=2)
    period = clock_period(time, clock)
    slack = _number("slack", slack)
    if not 0.0 < slack < 0.5:
        raise MeasureError(f"slack {slack} is not between 0 and 0.5 of a period")
    signal = _series("output", output, minimum=2)
    swing = _number("swing", swing)
    times, _ = crossings(time, signal, swing)
    if times.size < 2:
        raise MeasureError(
            f"output: {times.size} crossings through +-{swing}, its peak is {np.abs(signal).max():.4g}"
        )

    # spacing, and phase against the clock referred to the last crossing
    regular = np.abs(np.diff(times) - period) <= slack * period
    phase = (times - times[-1]) / period
    locked = np.abs(phase - np.round(phase)) <= slack
    good = np.concatenate((regular, [True])) & locked
    bad = np.flatnonzero(~good)
    first = int(bad[-1]) + 1 if bad.size else 0
    if times.size - 1 - first < 2 * periods:
        raise MeasureError(
            f"output: divides by two for {(times.size - 1 - first) / 2} periods at the end of the data, "
            f"at least {periods} needed (clock period {period} s, crossings every "
            f"{np.median(np.diff(times)):.4g} s)"
        )
    if time[-1] - times[-1] > (2.0 + slack) * period:
        raise MeasureError(f"output: stops crossing at {times[-1]} s, data run to {time[-1]} s")
    return float(times[first])


def overlap_pct(t, positive, negative, start, stop) -> float:
    """Mean level at which two complementary drives cross over [start, stop], above the midpoint of the
    positive one's swing, in percent of that swing: positive for make-before-break, negative for a gap."""
    grid, high = _window(t, positive, start, stop)
    _, low = _window(t, negative, start, stop)
    top, bottom = float(high.max()), float(high.min())
    if top - bottom <= 0.0:
        raise MeasureError("overlap: the drive does not swing")
    difference = high - low
    index = np.flatnonzero(np.sign(difference[1:]) * np.sign(difference[:-1]) < 0)
    if index.size < 2:
        raise MeasureError(f"overlap: {index.size} crossings in the window, at least 2 needed")
    share = difference[index] / (difference[index] - difference[index + 1])
    level = high[index] + share * (high[index + 1] - high[index])
    return float(100.0 * (np.mean(level) - 0.5 * (top + bottom)) / (top - bottom))


def crossing_frequency(t, x, swing, start=None) -> float:
    """Frequency of x(t) from the rate of its crossings through +-swing from start on."""
    time = _series("t", t, minimum=2)
    times, _ = crossings(time, x, swing)
    if start is not None:
        times = times[times >= _number("start", start)]
    if times.size < 3:
        raise MeasureError(f"{times.size} crossings through +-{swing}, at least 3 needed for a frequency")
    return float((times.size - 1) / (2.0 * (times[-1] - times[0])))


def highest_passing(freqs, passes) -> float:
    """Highest frequency of an increasing sweep below which every point passes (1) and none fails (0)."""
    frequency = _series("freqs", freqs)
    verdict = _series("passes", passes)
    _paired(("freqs", "passes"), frequency, verdict)
    _increasing("freqs", frequency)
    if np.any((verdict != 0.0) & (verdict != 1.0)):
        index = int(np.flatnonzero((verdict != 0.0) & (verdict != 1.0))[0])
        raise MeasureError(f"passes: entry {index} ({verdict[index]}) is neither 0 nor 1")
    if verdict[0] == 0.0:
        raise MeasureError(f"the lowest swept point, {frequency[0]} Hz, fails")
    failing = np.flatnonzero(verdict == 0.0)
    return float(frequency[failing[0] - 1] if failing.size else frequency[-1])


# ----------------------------------------------------------------------------
# RF figures
# ----------------------------------------------------------------------------

def gain_db(out_amplitude, in_amplitude) -> float:
    """Voltage gain in dB from two amplitudes."""
    out_amplitude = _number("out_amplitude", out_amplitude)
    in_amplitude = _number("in_amplitude", in_amplitude)
    if out_amplitude <= 0.0 or in_amplitude <= 0.0:
        raise MeasureError(
            f"gain: amplitudes must be positive, got {out_amplitude} over {in_amplitude}"
        )
    return 20.0 * math.log10(out_amplitude / in_amplitude)


def iq_balance(i_phasor, q_phasor) -> tuple[float, float, float]:
    """Gain error in dB (Q over I), phase error in degrees and image rejection in dB of an I/Q pair.

    The phase error is the angle of Q over I less 90 degrees, wrapped to
    (-180, 180], so Q leading I by exactly 90 degrees reads 0 and a pair of
    swapped sign reads near 180. The image rejection is taken with
    sin^2(e/2) to keep a balanced pair out of round-off, and is held within
    IMAGE_CAP_DB either side of 0 dB, so a pair balanced to better than
    about 0.001 degree and 0.0002 dB reads the cap rather than infinity.
    """
    reference = _complex("i_phasor", i_phasor)
    quadrature = _complex("q_phasor", q_phasor)
    if reference == 0 or quadrature == 0:
        raise MeasureError(f"I/Q: a phasor of zero has no phase ({reference}, {quadrature})")

    ratio = quadrature / reference
    gain = abs(ratio)
    error = 180.0 - (180.0 - (math.degrees(np.angle(ratio)) - 90.0)) % 360.0
    spread = 4.0 * gain * math.sin(math.radians(error) / 2.0) ** 2
    wanted = (1.0 + gain) ** 2 - spread
    image = (1.0 - gain) ** 2 + spread

    # Either part can reach zero, so each is floored at 1e-10 of their sum,
    # 2 (1 + g^2), which holds the figure within the cap.
    floor = (wanted + image) * 10.0 ** (-IMAGE_CAP_DB / 10.0)
    rejection = 10.0 * math.log10(max(wanted, floor) / max(image, floor))
    return 20.0 * math.log10(gain), error, rejection


def s11_db(z, z0=Z0_DIFFERENTIAL):
    """Input reflection in dB for impedance z against z0."""
    z0 = _number("z0", z0)
    if z0 <= 0.0:
        raise MeasureError(f"z0: {z0} ohm is not positive")
    impedance = _array("z", z, dtype=complex)

    denominator = impedance + z0
    if np.any(denominator == 0):
        raise MeasureError("z: -z0 has no reflection coefficient")
    reflection = np.abs((impedance - z0) / denominator)

    # A perfect match would give log10(0), so hold it at the floor
    level = 20.0 * np.log10(np.maximum(reflection, 10.0 ** (S11_FLOOR_DB / 20.0)))
    return float(level) if impedance.ndim == 0 else level


def noise_figure_db(total_output_psd, source_output_psd):
    """Noise figure in dB from the total and source-resistor output noise."""
    total = _array("total_output_psd", total_output_psd)
    source = _array("source_output_psd", source_output_psd)
    try:
        total, source = np.broadcast_arrays(total, source)
    except ValueError:
        raise MeasureError(
            f"noise: shapes {total.shape} and {source.shape} do not match"
        ) from None

    if np.any(source <= 0.0):
        raise MeasureError("noise: the source part must be positive")
    if np.any(source > total * (1.0 + NOISE_SLACK)):
        raise MeasureError("noise: the source part exceeds the total output noise")

    # Round-off within the slack can put the source part just above the
    # total, so the ratio is held at 1 to avoid a negative noise figure.
    figure = 10.0 * np.log10(np.maximum(total / source, 1.0))
    return float(figure) if figure.ndim == 0 else figure


def flatness_db(freq, gain_db, low=BAND_LOW_HZ, high=BAND_HIGH_HZ) -> float:
    """In-band gain peak less in-band gain minimum."""
    frequency = _series("freq", freq, minimum=2)
    gain = _series("gain_db", gain_db, minimum=2)
    _paired(("freq", "gain_db"), frequency, gain)
    _increasing("freq", frequency)
    low = _number("low", low)
    high = _number("high", high)
    if high <= low:
        raise MeasureError(f"band: high {high} Hz is not above low {low} Hz")

    # Sweep points at the band edges carry round-off from the simulator, so
    # the edges are widened by one part in 1e9 to keep them in band.
    band = (frequency >= low * (1.0 - EDGE_SLACK)) & (frequency <= high * (1.0 + EDGE_SLACK))
    count = int(np.count_nonzero(band))
    if count < BAND_POINTS:
        raise MeasureError(
            f"band: {count} points from {low} to {high} Hz, at least {BAND_POINTS} needed"
        )
    return float(gain[band].max() - gain[band].min())


# ----------------------------------------------------------------------------
# Tank and trim
# ----------------------------------------------------------------------------

def centre(freq, magnitude) -> float:
    """Resonance frequency from a sampled magnitude, refined by a parabola in dB."""
    frequency = _series("freq", freq, minimum=3)
    level = _series("magnitude", magnitude, minimum=3)
    _paired(("freq", "magnitude"), frequency, level)
    _increasing("freq", frequency)
    if np.any(level <= 0.0):
        raise MeasureError("magnitude: values must be positive for a dB scale")

    peak = int(np.argmax(level))
    if peak == 0 or peak == level.size - 1:
        end = "lower" if peak == 0 else "upper"
        raise MeasureError(
            f"centre: peak at the {end} end of the sweep ({frequency[peak]} Hz), "
            f"the resonance lies outside it"
        )

    # Parabola vertex on unequal spacing
    offset = frequency[peak - 1 : peak + 2] - frequency[peak]
    decibel = 20.0 * np.log10(level[peak - 1 : peak + 2])
    slope_low = (decibel[1] - decibel[0]) / (offset[1] - offset[0])
    slope_high = (decibel[2] - decibel[1]) / (offset[2] - offset[1])
    curvature = (slope_high - slope_low) / (offset[2] - offset[0])
    vertex = 0.5 * (offset[0] + offset[1]) - slope_low / (2.0 * curvature)
    return float(frequency[peak] + vertex)


def steps(centres) -> tuple[float, float, float]:
    """Least code-to-code fall and the margins around the trim tone."""
    values = _series("centres", centres)
    if values.size != CODES:
        raise MeasureError(f"centres: expected {CODES}, one per code, got {values.size}")

    falls = values[:-1] - values[1:]
    min_step = float(falls.min())
    margin_high = float(values[0] - TONE_HZ)
    margin_low = float(TONE_HZ - values[-1])
    return min_step, margin_high, margin_low


# ----------------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------------

def worst(values, larger_is_worse=True) -> tuple[int, float]:
    """Index and value of the worst entry, the first one on a tie."""
    series = _series("values", values)
    index = int(np.argmax(series) if larger_is_worse else np.argmin(series))
    return index, float(series[index])


def least(named_values) -> tuple[str, float]:
    """Name and value of the smallest entry, the first one on a tie."""
    if not isinstance(named_values, Mapping):
        raise MeasureError(f"expected a mapping of names to values, got {type(named_values).__name__}")
    if not named_values:
        raise MeasureError("no values")

    checked = {name: _number(str(name), value) for name, value in named_values.items()}
    name = min(checked, key=checked.__getitem__)
    return name, checked[name]

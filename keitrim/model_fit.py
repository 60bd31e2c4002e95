# ----------------------------------------------------------------------------
# model_fit.py  Verilog-A model parameters from block simulations
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError, _increasing, _number, _paired, _series

FIT_FLOOR_DB   = 3.0     # tank fit: points within this of the peak
MIN_FIT_POINTS = 5
MIN_DROP_DB    = 0.3     # compression fit: smaller drops are settling error
ENOUGH_DROP_DB = 1.5     # the transistors must compress at least this far
MIN_FIT_DROPS  = 3       # two parameters: limit and knee
LIMIT_RANGE_V  = (1e-3, 10.0)
SHARPNESS_GRID = np.round(np.arange(1.0, 6.01, 0.1), 2)
P1DB_DROP_DB   = 1.0


@dataclass(frozen=True)
class Resonance:
    centre: float
    q: float
    peak: float


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

def fit_rlc(freq, magnitude, floor_db=FIT_FLOOR_DB) -> Resonance:
    """Centre, Q and peak of a parallel RLC response fitted to |H| near its peak.

    For H = peak / (1 + jQ(f/f0 - f0/f)), 1/|H|^2 = A + B f^2 + C / f^2 is
    linear in A, B and C, with f0^2 = sqrt(C/B) and (Q/peak)^2 = sqrt(BC).
    """
    frequency = _series("freq", freq, minimum=MIN_FIT_POINTS)
    level = _series("magnitude", magnitude, minimum=MIN_FIT_POINTS)
    _paired(("freq", "magnitude"), frequency, level)
    _increasing("freq", frequency)
    if np.any(frequency <= 0.0) or np.any(level <= 0.0):
        raise MeasureError("fit_rlc: frequencies and magnitudes must be positive")

    top = int(np.argmax(level))
    if top in (0, level.size - 1):
        raise MeasureError(f"fit_rlc: peak at the end of the sweep ({frequency[top]} Hz)")
    near = level >= level[top] * 10 ** (-floor_db / 20)
    if near.sum() < MIN_FIT_POINTS:
        raise MeasureError(f"fit_rlc: {near.sum()} points within {floor_db} dB of the peak")

    # scaled to the peak frequency, so that the columns are near 1
    x = frequency[near] / frequency[top]
    basis = np.column_stack((np.ones_like(x), x ** 2, x ** -2))
    a, b, c = np.linalg.lstsq(basis, level[near] ** -2.0, rcond=None)[0]
    if b <= 0.0 or c <= 0.0 or a + 2 * math.sqrt(b * c) <= 0.0:
        raise MeasureError(f"fit_rlc: the response is not a resonance (A={a:.3g}, B={b:.3g}, C={c:.3g})")
    peak = 1.0 / math.sqrt(a + 2 * math.sqrt(b * c))
    centre = frequency[top] * (c / b) ** 0.25
    q = peak * (b * c) ** 0.25
    return Resonance(centre=float(centre), q=float(q), peak=float(peak))


def rlc_gain(resonance, freq):
    """|H| of a fitted resonance at freq."""
    f = _number("freq", freq)
    detune = resonance.q * (f / resonance.centre - resonance.centre / f)
    return resonance.peak / math.hypot(1.0, detune)


def fit_rc(freq, impedance) -> tuple[float, float]:
    """Resistance and capacitance of a parallel RC fitted to a complex impedance."""
    frequency = _series("freq", freq, minimum=2)
    z = np.asarray(impedance)
    if z.shape != frequency.shape or not np.iscomplexobj(z) or not np.all(np.isfinite(z)):
        raise MeasureError("fit_rc: the impedance must be complex, finite and one value per frequency")
    if np.any(frequency <= 0.0) or np.any(z == 0):
        raise MeasureError("fit_rc: frequencies and impedances must be non-zero")

    admittance = 1.0 / z
    conductance = float(np.mean(admittance.real))
    omega = 2 * np.pi * frequency
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    if conductance <= 0.0 or capacitance <= 0.0:
        raise MeasureError(f"fit_rc: not a passive RC (G={conductance:.3g} S, C={capacitance:.3g} F)")
    return 1.0 / conductance, capacitance


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

_ANGLES = (np.arange(512) + 0.5) * np.pi / 512


def softlimit(x, limit, sharpness):
    """The model's soft limit: x / (1 + (x/limit)^(2p))^(1/(2p))."""
    u = np.asarray(x, dtype=float) / limit
    return np.asarray(x, dtype=float) / (1 + (u * u) ** sharpness) ** (0.5 / sharpness)


def limiter_gain(x, sharpness):
    """Fundamental over input for a sine of amplitude x (in units of the limit) through softlimit."""
    x = np.atleast_1d(np.abs(np.asarray(x, dtype=float)))
    wave = np.outer(x, np.sin(_ANGLES))
    fundamental = 2 / 512 * np.sum(softlimit(wave, 1.0, sharpness) * np.sin(_ANGLES), axis=1)
    small = x < 1e-9
    return np.where(small, 1.0, fundamental / np.where(small, 1.0, x))


@dataclass(frozen=True)
class Limits:
    """The model's compression: LNA current limit and knee, mixer tank-voltage limit and knee."""
    ilna: float
    plna: float
    vlim: float
    pmix: float


def model_drop_db(amplitude, gm, tank_gain, limits):
    """Gain drop of the model chain, in dB, for an available input amplitude.

    The LNA limits its current per side at ilna; the tank passes the
    fundamental alone; the mixer limits the tank voltage at vlim.
    """
    a = np.atleast_1d(np.asarray(amplitude, dtype=float))
    lna = limiter_gain(gm * a / (2 * limits.ilna), limits.plna)
    tank = tank_gain * a * lna
    mixer = limiter_gain(tank / limits.vlim, limits.pmix)
    return -20 * np.log10(lna * mixer)


def fit_limit(amplitudes, drops_db, gm, tank_gain, ilna, plna, reference) -> Limits:
    """Mixer limit and knee that fit the transistors' gain drops of MIN_DROP_DB or more.

    The drops are taken against the gain at the reference amplitude, so the
    model's are too.
    """
    a = _series("amplitudes", amplitudes)
    d = _series("drops_db", drops_db)
    _paired(("amplitudes", "drops_db"), a, d)
    for label, value in (("gm", gm), ("tank_gain", tank_gain), ("ilna", ilna), ("plna", plna)):
        if _number(label, value) <= 0.0:
            raise MeasureError(f"fit_limit: {label} {value} is not positive")
    reference = _number("reference", reference)
    if d.max() < ENOUGH_DROP_DB:
        raise MeasureError(f"fit_limit: the gain dropped at most {d.max():.3f} dB, under {ENOUGH_DROP_DB} dB")
    used = d >= MIN_DROP_DB
    if used.sum() < MIN_FIT_DROPS:
        raise MeasureError(f"fit_limit: {used.sum()} drops of {MIN_DROP_DB} dB or more, "
                           f"at least {MIN_FIT_DROPS} needed")

    def error(vlim, pmix):
        limits = Limits(ilna, plna, vlim, pmix)
        drops = model_drop_db(a[used], gm, tank_gain, limits) - model_drop_db(reference, gm, tank_gain, limits)
        return float(np.sum((drops - d[used]) ** 2))

    # knee on a grid; for each, a log grid of limits, then golden section
    best = None
    for pmix in SHARPNESS_GRID:
        grid = np.geomspace(*LIMIT_RANGE_V, 200)
        errors = [error(v, pmix) for v in grid]
        index = int(np.argmin(errors))
        if index in (0, grid.size - 1):
            continue
        low, high = math.log(grid[index - 1]), math.log(grid[index + 1])
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(50):
            left, right = high - ratio * (high - low), low + ratio * (high - low)
            if error(math.exp(left), pmix) < error(math.exp(right), pmix):
                high = right
            else:
                low = left
        vlim = math.exp(0.5 * (low + high))
        found = error(vlim, pmix)
        if best is None or found < best[0]:
            best = (found, vlim, pmix)
    if best is None:
        raise MeasureError(f"fit_limit: for every knee the best limit lies at the end of {LIMIT_RANGE_V} V")
    return Limits(float(ilna), float(plna), best[1], float(best[2]))


def p1db(levels_dbm, gains_db, drop_db=P1DB_DROP_DB) -> float:
    """Input level at which the gain has dropped drop_db below that of the lowest level."""
    levels = _series("levels_dbm", levels_dbm, minimum=2)
    gains = _series("gains_db", gains_db, minimum=2)
    _paired(("levels_dbm", "gains_db"), levels, gains)
    _increasing("levels_dbm", levels)
    drops = gains[0] - gains
    past = np.flatnonzero(drops >= drop_db)
    if past.size == 0:
        raise MeasureError(f"p1db: the gain dropped at most {drops.max():.3f} dB up to {levels[-1]} dBm")
    index = int(past[0])
    if index == 0:
        raise MeasureError("p1db: the gain at the lowest level is already compressed")
    low, high = drops[index - 1], drops[index]
    return float(levels[index - 1] + (drop_db - low) / (high - low) * (levels[index] - levels[index - 1]))


# ----------------------------------------------------------------------------
# Stepped tone
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    level_dbm: float
    start: float      # the level changes here
    window: tuple[float, float]


def schedule(levels_dbm, first, settle, window) -> list[Step]:
    """Steps of a stepped-level tone: the first window opens at first, each later one settle after its step."""
    levels = _series("levels_dbm", levels_dbm)
    first, settle, window = (_number(n, v) for n, v in (("first", first), ("settle", settle), ("window", window)))
    if first <= 0.0 or settle <= 0.0 or window <= 0.0:
        raise MeasureError("schedule: times must be positive")
    steps, start = [], 0.0
    for index, level in enumerate(levels):
        opens = first if index == 0 else start + settle
        steps.append(Step(level_dbm=float(level), start=start, window=(opens, opens + window)))
        start = opens + window
    return steps


def envelope(steps, amplitude, ramp) -> list[tuple[float, float]]:
    """PWL points of the tone's amplitude: each level held, then ramped to the next over ramp."""
    points = [(0.0, amplitude(steps[0].level_dbm))]
    for previous, step in zip(steps, steps[1:]):
        if ramp >= step.window[0] - step.start:
            raise MeasureError(f"envelope: ramp {ramp} s does not fit in the settling time")
        points.append((step.start, amplitude(previous.level_dbm)))
        points.append((step.start + ramp, amplitude(step.level_dbm)))
    return points


def dbm_amplitude(prf):
    """Available input amplitude (each side's EMF) of prf dBm from 100 ohm differential."""
    return math.sqrt(2 * 100 * 1e-3 * 10 ** (_number("prf", prf) / 10))

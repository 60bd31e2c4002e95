# ----------------------------------------------------------------------------
# rx_noise.py  noise of the mixer from its frozen LO phases
# ----------------------------------------------------------------------------
"""Period averages over the LO phases of a quasi-static mixer.

The mixer is frozen at each of ``phases`` equally spaced instants of one LO
period, and .ac and .noise run on each frozen circuit. A transfer array has
one row per phase and one column per frequency point; a density array has
the same shape and holds an output noise density in V^2/Hz.
"""

import numpy as np

from .measure import MeasureError, _array, _increasing, _number, _paired, _series, noise_contributions

PHASES      = 32          # 64 moved the schematic estimate by 0.05 dB; the drawn core makes each phase costly
CORNER_GAIN = 2.0
FREQ_SLACK  = 1e-3


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _phases(label, values, phases, dtype=float) -> np.ndarray:
    count = int(_number("phases", phases))
    if count < 2 or count != phases:
        raise MeasureError(f"phases: {phases} is not a whole number of at least 2")
    array = _array(label, values, dtype=dtype)
    if array.ndim == 1:
        array = array[:, np.newaxis]
    if array.ndim != 2:
        raise MeasureError(f"{label}: expected phases by points, got shape {array.shape}")
    if array.shape[0] != count:
        raise MeasureError(f"{label}: {array.shape[0]} phases, expected {count}")
    return array


# ----------------------------------------------------------------------------
# LO states
# ----------------------------------------------------------------------------

def phase_levels(time, signal, period, phases, start, periods) -> np.ndarray:
    """Level of a periodic waveform at each phase, averaged over whole periods from start."""
    grid = _series("time", time, minimum=2)
    values = _series("signal", signal, minimum=2)
    _paired(("time", "signal"), grid, values)
    _increasing("time", grid)
    period = _number("period", period)
    start = _number("start", start)
    count = int(_number("periods", periods))
    if period <= 0.0 or count < 1 or count != periods:
        raise MeasureError(f"period {period} s over {periods} periods cannot be sampled")
    steps = int(_number("phases", phases))
    if steps < 2 or steps != phases:
        raise MeasureError(f"phases: {phases} is not a whole number of at least 2")

    instants = start + period * (np.arange(count)[:, np.newaxis] + np.arange(steps) / steps)
    if instants.min() < grid[0] or instants.max() > grid[-1]:
        raise MeasureError(
            f"phases from {instants.min()} to {instants.max()} s lie outside the data "
            f"[{grid[0]}, {grid[-1]}] s"
        )
    return np.interp(instants, grid, values).mean(axis=0)


# ----------------------------------------------------------------------------
# Period averages
# ----------------------------------------------------------------------------

def harmonic(transfers, order, phases=PHASES) -> np.ndarray:
    """Fourier coefficient of the given LO harmonic of the phase-dependent transfer.

    Order 0 is the period average, which carries a source at baseband to the
    baseband output. Order -1 carries a source at f_LO + f and at f_LO - f
    down to f.
    """
    values = _phases("transfers", transfers, phases, dtype=complex)
    order = int(_number("order", order))
    turns = np.exp(-2j * np.pi * order * np.arange(values.shape[0]) / values.shape[0])
    return (values * turns[:, np.newaxis]).mean(axis=0)


def harmonic_ratio(transfers, order, phases=PHASES) -> np.ndarray:
    """Power in one harmonic of the transfer over its mean square over the period.

    A white source at the quad's input whose transfer changes with the phase
    reaches the output with the mean square; the share that falls in one
    harmonic is this ratio. It is near zero at order 0 for a balanced square
    wave and (2/pi)^2 at order -1.
    """
    values = _phases("transfers", transfers, phases, dtype=complex)
    power = (abs(values) ** 2).mean(axis=0)
    if np.any(power <= 0.0):
        raise MeasureError("transfers: zero at every phase, no ratio")
    return abs(harmonic(values, order, phases)) ** 2 / power


def coherent_density(transfers, densities, phases=PHASES) -> np.ndarray:
    """Baseband output density of a slow source whose strength changes with the phase.

    Each phase gives the source's output density and, from .ac with a current
    in parallel with the source, the sign and phase of its transfer. A slow
    source keeps its sign over the period, so the output amplitudes add with
    those signs before squaring.
    """
    values = _phases("transfers", transfers, phases, dtype=complex)
    power = _phases("densities", densities, phases)
    if values.shape != power.shape:
        raise MeasureError(f"transfers and densities: shapes {values.shape} and {power.shape}")
    if np.any(power < 0.0):
        raise MeasureError("densities: negative noise density")
    size = abs(values)
    unit = np.divide(values, size, out=np.zeros_like(values), where=size > 0.0)
    return abs((unit * np.sqrt(power)).mean(axis=0)) ** 2


def sideband_density(transfers, impedances, densities, phases=PHASES) -> np.ndarray:
    """Output current density at baseband, per unit output impedance, of a source near f_LO.

    transfers are the output voltages at RF for a differential current into
    the quad's inputs, impedances the output impedance at RF, densities a
    source's output density at RF; all per phase at each RF point. The source
    is taken to reach the quad's inputs the same way at every phase, so its
    density at the quad is its total over the phases over the total of the
    transfers squared. The result times the baseband output impedance squared
    is its baseband output density from that sideband.
    """
    voltage = _phases("transfers", transfers, phases, dtype=complex)
    impedance = _phases("impedances", impedances, phases, dtype=complex)
    power = _phases("densities", densities, phases)
    if not voltage.shape == impedance.shape == power.shape:
        raise MeasureError(
            f"transfers, impedances, densities: shapes {voltage.shape}, {impedance.shape}, {power.shape}"
        )
    if np.any(impedance == 0.0):
        raise MeasureError("impedances: zero output impedance")
    if np.any(power < 0.0):
        raise MeasureError("densities: negative noise density")
    gain = (abs(voltage) ** 2).sum(axis=0)
    if np.any(gain <= 0.0):
        raise MeasureError("transfers: zero at every phase, no conversion")
    steering = abs(harmonic(voltage / impedance, -1, phases)) ** 2
    return steering * power.sum(axis=0) / gain


def both_sidebands(freq, lo, rf_freq, density) -> np.ndarray:
    """Sum of a density near the LO at lo + freq and lo - freq, by linear interpolation (DSB)."""
    baseband = _series("freq", freq)
    lo = _number("lo", lo)
    near = _series("rf_freq", rf_freq, minimum=2)
    values = _series("density", density, minimum=2)
    _paired(("rf_freq", "density"), near, values)
    _increasing("rf_freq", near)
    if np.any(baseband < 0.0):
        raise MeasureError("freq: negative baseband frequency")
    if lo - baseband.max() < near[0] or lo + baseband.max() > near[-1]:
        raise MeasureError(
            f"rf_freq: {near[0]} to {near[-1]} Hz does not hold both sidebands up to {baseband.max()} Hz"
        )
    return np.interp(lo + baseband, near, values) + np.interp(lo - baseband, near, values)


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def point(freq, target) -> int:
    """Index of the sweep point at target, which must lie within 0.1 % of it."""
    frequency = _series("freq", freq)
    target = _number("target", target)
    index = int(np.argmin(abs(frequency - target)))
    if abs(frequency[index] - target) > FREQ_SLACK * abs(target):
        raise MeasureError(f"freq: no point within 0.1 % of {target} Hz (nearest {frequency[index]} Hz)")
    return index


def flicker_corner(freq, total, white) -> float:
    """Highest frequency where the total density falls through twice the white density.

    The white density is the part without flicker noise at each point, so a
    baseband pole that bends the floor does not move the corner. The crossing
    is interpolated on log scales.
    """
    frequency = _series("freq", freq, minimum=2)
    density = _series("total", total, minimum=2)
    floor = _series("white", white, minimum=2)
    _paired(("freq", "total"), frequency, density)
    _paired(("freq", "white"), frequency, floor)
    _increasing("freq", frequency)
    if np.any(frequency <= 0.0):
        raise MeasureError("freq: frequencies must be positive for a log scale")
    if np.any(floor <= 0.0):
        raise MeasureError("white: densities must be positive")
    if np.any(density < floor * (1.0 - 1e-9)):
        raise MeasureError("total: density below its white part")

    ratio = np.log(density / floor) - np.log(CORNER_GAIN)
    above = ratio >= 0.0
    if not above[0]:
        raise MeasureError(f"corner: below the sweep, under {CORNER_GAIN} x white at {frequency[0]} Hz")
    if above[-1]:
        raise MeasureError(f"corner: above the sweep, over {CORNER_GAIN} x white at {frequency[-1]} Hz")

    last = int(np.flatnonzero(above)[-1])
    low, high = np.log(frequency[last]), np.log(frequency[last + 1])
    share = ratio[last] / (ratio[last] - ratio[last + 1])
    return float(np.exp(low + share * (high - low)))


def split_noise(table) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """White and flicker parts of each noise source of an ngspice noise summary.

    The flicker part is the source's ".1overf" (MOS) or "_1overf" (resistor)
    column, zero where the source has none; the white part is the rest.
    """
    totals = noise_contributions(table)
    parts = {}
    for name, total in totals.items():
        flicker = table.get(f"{name}.1overf", table.get(f"{name}_1overf"))
        flicker = np.zeros_like(total) if flicker is None else flicker
        if np.any(flicker < 0.0) or np.any(flicker > total * (1.0 + 1e-6) + 1e-40):
            raise MeasureError(f"{name}: flicker part outside 0 to its total")
        parts[name] = (np.maximum(total - flicker, 0.0), flicker)
    return parts

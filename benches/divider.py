# ============================================================================
# divider.py    start-up, input range and speed of lo_divider
# ============================================================================
"""Start-up on seeded noise, division with the bench LO and with its EMF 6 dB lower, its
self-oscillation and the phase of Q against I; the highest input frequency at which it divides is
benches/divider_speed.py's, which the sweep() here serves."""

import math
import os
import re
import resource
import sys

import numpy

from keitrim import measure

from benches import common

LO = 2.432e9                    # the LO; the clock is twice it
SWING = 0.1                     # least differential swing at the quads that counts as a crossing, V
SEEDS = (1, 2, 3, 4)
NOISE_STEP = 10e-12             # trrandom step, well past the latches' bandwidth
NOISE_BAND = (1e9, 10e9)
SWEEP_GHZ = numpy.arange(4.0, 10.001, 0.25)
PHASE_SETTLE = 1e-9             # from the divider's start to the phase window
PHASE_PERIODS = 10
STILL_SETTLE = 3e-9             # from t = 0 to the self-oscillation's crossings


def table(corner, name):
    return measure.drop_repeats(measure.read_table(corner.folder / name))


def noise_sigma(tables):
    """Sigma of each latch's trrandom source, from the .noise tables of both latches.

    Each latch's output noise, referred by .noise to a differential current
    into its outputs, is averaged in power over NOISE_BAND, and the larger of
    the two is taken. A value held for NOISE_STEP with sigma s has a one-sided
    density of 2 s^2 NOISE_STEP at low frequency, so s = i_n / sqrt(2 NOISE_STEP).
    """
    densities = []
    for name, noise in tables.items():
        if "frequency" not in noise or "inoise_spectrum" not in noise:
            raise measure.MeasureError(f"{name}: no frequency or inoise_spectrum column")
        frequency = noise["frequency"]
        band = (frequency >= NOISE_BAND[0] * (1 - 1e-6)) & (frequency <= NOISE_BAND[1] * (1 + 1e-6))
        if numpy.count_nonzero(band) < 5:
            raise measure.MeasureError(f"{name}: {numpy.count_nonzero(band)} points in the band, at least 5 needed")
        density = noise["inoise_spectrum"][band]
        if numpy.any(density <= 0):
            raise measure.MeasureError(f"{name}: a noise density is not positive")
        densities.append(math.sqrt(numpy.mean(density ** 2)))
    if len(densities) != 2:
        raise measure.MeasureError(f"{len(densities)} latches' noise, two needed")
    return max(densities) / math.sqrt(2 * NOISE_STEP)


def noise_current(corner):
    common.ngspice(corner, "divider_noise", common.deck(corner, "benches/divider_noise.sp", levels=()))
    return noise_sigma({name: measure.read_table(corner.folder / name)
                        for name in ("divider_noise_m", "divider_noise_s")})


def started(time, clock, outputs):
    """Time from which every output divides correctly: the later of the two."""
    return max(measure.divides_from(time, clock, output, SWING) for output in outputs)


def start_up(corner, sigma):
    """Start time of each seed. ngspice keeps the first seed option that it reads, so each seed's
    option goes ahead of the header, which holds the corner's own."""
    times = []
    for seed in SEEDS:
        text = common.deck(corner, "benches/divider_seeded.sp", {"inoise": f"{sigma:.6g}"}, levels=())
        title, rest = text.split("\n", 1)
        common.ngspice(corner, f"divider_start_{seed}", f"{title}\n.option seed={seed}\n{rest}")
        os.replace(corner.folder / "divider_start", corner.folder / f"divider_start_{seed}.txt")
        run = table(corner, f"divider_start_{seed}.txt")
        # a seed that never divides reads the run's length, which fails the start-up row
        start = divides(run)
        if start is None:
            note(f"seed {seed}: the divider never divides correctly; its start reads the run's length")
            start = float(run["time"][-1])
        times.append(start)
    return times


def divides(run):
    """Start time when both outputs divide correctly, or None."""
    try:
        return started(run["time"], run["clock"], (run["lo_i"], run["lo_q"]))
    except measure.MeasureError:
        return None


def phase_error(run, start):
    """Lag of Q behind I at the LO, less 90 degrees, over whole LO periods after the start.

    The slave follows the master half a clock period later, so Q lags I by a
    quarter of an LO period when the divider is right; a divider that runs
    the other way reads near 180 degrees.
    """
    first = start + PHASE_SETTLE
    last = first + PHASE_PERIODS / LO
    if last > run["time"][-1]:
        raise measure.MeasureError(f"the phase window ends at {last} s, after the run")
    lo_i = measure.phasor(run["time"], run["lo_i"], LO, first, last)
    lo_q = measure.phasor(run["time"], run["lo_q"], LO, first, last)
    lag = -math.degrees(numpy.angle(lo_q / lo_i))
    return 180.0 - (180.0 - (lag - 90.0)) % 360.0


def sweep(corner):
    """Highest clock frequency of the sweep below which every point divides."""
    common.ngspice(corner, "divider_sweep", common.deck(corner, "benches/divider_sweep.sp", levels=()))
    found = {float(match[1]) for path in corner.folder.iterdir()
             if (match := re.fullmatch(r"divider_sweep_(\d+\.\d+)", path.name))}
    if found != {round(float(ghz), 2) for ghz in SWEEP_GHZ}:
        raise measure.MeasureError(f"the sweep ran at {sorted(found)} GHz, not at {list(SWEEP_GHZ)}")
    passes = []
    for ghz in SWEEP_GHZ:
        run = table(corner, f"divider_sweep_{ghz:.2f}")
        period = measure.clock_period(run["time"], run["clock"])
        if abs(period * ghz * 1e9 - 1) > 1e-3:
            raise measure.MeasureError(f"divider_sweep_{ghz:.2f}: the clock runs at {1e-9 / period:.4f} GHz")
        try:
            measure.divides_from(run["time"], run["clock"], run["lo_i"], SWING)
            passes.append(1)
        except measure.MeasureError:
            passes.append(0)
    if not passes[0]:
        note(f"no swept point divides, so fmax_ghz reads 0 (below {SWEEP_GHZ[0]} GHz)")
        return 0.0, passes
    return measure.highest_passing(SWEEP_GHZ * 1e9, passes), passes


def note(text):
    print(f"divider: {text}", file=sys.stderr)


def cpu_seconds():
    return sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))


def divider(corner):
    begun = cpu_seconds()
    sigma = noise_current(corner)
    starts = start_up(corner, sigma)

    common.ngspice(corner, "divider_run", common.deck(corner, "benches/divider_run.sp", levels=()))
    full, low = table(corner, "divider_full"), table(corner, "divider_low")
    full_start, low_start = divides(full), divides(low)

    # self-oscillation, where the output still crosses with the clock at DC
    still = table(corner, "divider_still")
    settled = still["time"] >= STILL_SETTLE
    if measure.crossings(still["time"][settled], still["lo_i"][settled], SWING)[0].size == 0:
        note("the output holds still with the clock at DC, so self_oscillation_ghz reads 0")
        oscillation = 0.0
    else:
        oscillation = measure.crossing_frequency(still["time"], still["lo_i"], SWING, start=STILL_SETTLE)

    figures = {
        "start_ns": 1e9 * measure.worst(starts)[1],
        "divides_full": int(full_start is not None),
        "divides_low": int(low_start is not None),
        "self_oscillation_ghz": oscillation / 1e9,
    }
    if full_start is None:
        note("no phase error: the divider does not divide with the bench LO")
    else:
        figures["phase_error_deg"] = phase_error(full, full_start)
        figures["full_start_ns"] = 1e9 * full_start
    if low_start is not None:
        figures["low_start_ns"] = 1e9 * low_start
    figures |= {f"start_seed{seed}_ns": 1e9 * value for seed, value in zip(SEEDS, starts)}
    figures["noise_sigma_ua"] = 1e6 * sigma
    figures["cpu_s"] = cpu_seconds() - begun
    return figures


if __name__ == "__main__":
    common.main(divider)

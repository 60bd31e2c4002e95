# ----------------------------------------------------------------------------
# test_rx_noise.py  checks of the mixer's period averages and noise spectra
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from benches import common
from keitrim import cells
from benches import rx_noise as bench
from keitrim.measure import MeasureError, read_table
from keitrim.rx_noise import (
    both_sidebands,
    coherent_density,
    flicker_corner,
    harmonic,
    harmonic_ratio,
    phase_levels,
    point,
    sideband_density,
    split_noise,
)

CASES = Path(__file__).resolve().parent / "cases"
N = 64


def square(high, phases=N, amplitude=1.0):
    """Switching of one side: +amplitude for the first `high` phases, then -amplitude."""
    return np.where(np.arange(phases) < high, amplitude, -amplitude)


# ----------------------------------------------------------------------------
# Square-wave switching
# ----------------------------------------------------------------------------

def test_balanced_square_wave_passes_no_baseband():
    assert abs(harmonic(square(N // 2), 0, N)[0]) < 1e-12
    assert harmonic_ratio(square(N // 2), 0, N)[0] < 1e-24


@pytest.mark.parametrize("amplitude", [1.0, 3.0])
def test_first_harmonic_is_2_over_pi_of_the_amplitude(amplitude):
    value = abs(harmonic(square(N // 2, amplitude=amplitude), -1, N)[0])
    assert value == pytest.approx(2 / math.pi * amplitude, rel=2e-3)


def test_first_harmonic_share_of_the_mean_square():
    assert harmonic_ratio(square(N // 2), -1, N)[0] == pytest.approx(4 / math.pi**2, rel=4e-3)


@pytest.mark.parametrize("high, average", [(40, 0.25), (24, -0.25), (48, 0.5)])
def test_duty_error_gives_2d_less_1(high, average):
    # duty 40/64 = 0.625 gives 0.25; the swapped duty gives the swapped sign
    assert harmonic(square(high), 0, N)[0] == pytest.approx(average, abs=1e-12)
    assert harmonic_ratio(square(high), 0, N)[0] == pytest.approx(average**2, rel=1e-12)


def test_harmonic_sign_of_the_turn():
    # cosine and sine over the period: order -1 is conj of order +1 for a real wave
    turn = 2 * np.pi * np.arange(N) / N
    assert harmonic(np.cos(turn), -1, N)[0] == pytest.approx(0.5, abs=1e-12)
    assert harmonic(np.sin(turn), -1, N)[0] == pytest.approx(0.5j, abs=1e-12)
    assert harmonic(np.sin(turn), 1, N)[0] == pytest.approx(-0.5j, abs=1e-12)


def test_edge_moved_by_a_quarter_period_turns_the_first_harmonic():
    early = harmonic(square(N // 2), -1, N)[0]
    late = harmonic(np.roll(square(N // 2), N // 4), -1, N)[0]
    assert abs(late) == pytest.approx(abs(early), rel=1e-12)
    assert np.angle(late / early) == pytest.approx(np.pi / 2, abs=1e-9)


def test_transfers_per_point_are_columns():
    transfers = np.stack([square(N // 2), square(40)], axis=1)
    assert harmonic(transfers, 0, N) == pytest.approx([0.0, 0.25], abs=1e-12)


# ----------------------------------------------------------------------------
# Slow sources and sidebands
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("high, share", [(N // 2, 0.0), (40, 0.0625), (24, 0.0625)])
def test_gm_flicker_through_the_switching(high, share):
    # steady source of density 4 at the quad, transfer +-2000 ohm
    transfers = 2000.0 * square(high)
    densities = abs(transfers) ** 2 * 4.0
    value = coherent_density(transfers, densities, N)[0]
    assert value == pytest.approx(share * 2000.0**2 * 4.0, abs=1e-6)


def test_quad_flicker_adds_with_one_sign():
    # on for half the period with density 8, off for the rest: (8**0.5 / 2)**2
    transfers = np.where(square(N // 2) > 0, -30.0, -2000.0)
    densities = np.where(square(N // 2) > 0, 8.0, 0.0)
    assert coherent_density(transfers, densities, N)[0] == pytest.approx(2.0, rel=1e-12)
    flipped = np.where(np.arange(N) % 2, transfers, -transfers)
    assert coherent_density(flipped, densities, N)[0] < 1e-12


def test_source_near_the_lo_converts_with_the_first_harmonic():
    # 80 ohm at RF, a density of 3 at the quad's inputs
    impedance = np.full(N, 80.0 + 20.0j)
    transfers = impedance * square(N // 2)
    densities = abs(transfers) ** 2 * 3.0
    value = sideband_density(transfers, impedance, densities, N)[0]
    assert value == pytest.approx(3.0 * (2 / math.pi) ** 2, rel=4e-3)
    half = sideband_density(transfers, impedance, densities / 2, N)[0]
    assert half == pytest.approx(value / 2, rel=1e-12)


def test_both_sidebands_add():
    near = np.linspace(2.372e9, 2.492e9, 13)
    density = 1e-17 * (1 + (near - 2.432e9) / 1e8)
    value = both_sidebands([0.0, 2e6, 50e6], 2.432e9, near, density)
    assert value == pytest.approx([2e-17, 2e-17, 2e-17], rel=1e-9)
    upper_only = both_sidebands([20e6], 2.432e9, near, np.where(near > 2.437e9, 1e-17, 0.0))
    assert upper_only == pytest.approx([1e-17], rel=1e-9)


def test_sidebands_outside_the_sweep_raise():
    near = np.linspace(2.372e9, 2.492e9, 13)
    with pytest.raises(MeasureError, match="does not hold both sidebands"):
        both_sidebands([70e6], 2.432e9, near, np.ones(13))


# ----------------------------------------------------------------------------
# LO levels
# ----------------------------------------------------------------------------

def test_phase_levels_of_a_sine():
    period = 1 / 2.432e9
    time = np.linspace(0.0, 30 * period, 30 * 400 + 1)
    signal = 1.1 + 0.4 * np.sin(2 * np.pi * time / period)
    levels = phase_levels(time, signal, period, 16, 5 * period, 8)
    expected = 1.1 + 0.4 * np.sin(2 * np.pi * np.arange(16) / 16)
    assert levels == pytest.approx(expected, abs=1e-4)


def test_phase_levels_outside_the_data_raise():
    time = np.linspace(0.0, 10e-9, 1001)
    with pytest.raises(MeasureError, match="outside the data"):
        phase_levels(time, np.sin(time), 1e-9, 16, 5e-9, 8)


# ----------------------------------------------------------------------------
# Flicker corner
# ----------------------------------------------------------------------------

FREQ = np.logspace(3, 8, 26)


@pytest.mark.parametrize("corner", [1e5, 2e5, 3.3e6])
def test_corner_of_white_floor_and_one_over_f(corner):
    white = np.full(FREQ.size, 1e-16)
    total = white * (1 + corner / FREQ)
    assert flicker_corner(FREQ, total, white) == pytest.approx(corner, rel=0.02)


def test_corner_with_a_bent_floor():
    # baseband pole at 30 MHz on both parts; the corner stays at 100 kHz
    pole = 1 / (1 + (FREQ / 30e6) ** 2)
    white = 1e-16 * pole
    total = white * (1 + 1e5 / FREQ)
    assert flicker_corner(FREQ, total, white) == pytest.approx(1e5, rel=0.02)


@pytest.mark.parametrize("at, level, expected", [(3e6, 3.0, 2.99e6), (3e4, 1.5, 1e5)])
def test_highest_crossing_is_the_corner(at, level, expected):
    # a corner at 100 kHz with one point moved to level x white: a bump above
    # the corner, or a dip below it; either way the highest fall is the corner
    white = np.full(FREQ.size, 1e-16)
    total = white * (1 + 1e5 / FREQ)
    total[np.argmin(abs(FREQ - at))] = level * 1e-16
    assert flicker_corner(FREQ, total, white) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("corner, message", [(1e2, "below the sweep"), (1e9, "above the sweep")])
def test_corner_outside_the_sweep_raises(corner, message):
    white = np.full(FREQ.size, 1e-16)
    with pytest.raises(MeasureError, match=message):
        flicker_corner(FREQ, white * (1 + corner / FREQ), white)


def test_total_below_white_raises():
    white = np.full(FREQ.size, 1e-16)
    with pytest.raises(MeasureError, match="below its white part"):
        flicker_corner(FREQ, white / 2, white)


# ----------------------------------------------------------------------------
# Sweep points and noise summaries
# ----------------------------------------------------------------------------

def test_point_is_the_nearest():
    assert point([1.9e6, 1.9999e6, 2.1e6], 2e6) == 1
    assert point([2.0001e6, 1.9e6], 2e6) == 0
    with pytest.raises(MeasureError, match="no point within"):
        point([1.9e6, 2.1e6], 2e6)


def test_split_noise_into_white_and_flicker():
    parts = split_noise(read_table(CASES / "rx_noise_summary.txt"))
    quad = parts["onoise.m.xdut.xmix.xmq1.msky130_fd_pr__nfet_01v8"]
    load = parts["onoise_r.xdut.xmix.xrlp.rbody"]
    assert quad[0] == pytest.approx([1e-17, 1e-17, 1e-17], rel=1e-9)
    assert quad[1] == pytest.approx([4.9e-16, 4.9e-17, 4.9e-18], rel=1e-9)
    assert load[1] == pytest.approx([1e-17, 1e-18, 1e-19], rel=1e-9)
    assert parts["onoise_rrf_p"][1] == pytest.approx([0.0, 0.0, 0.0])
    assert set(parts) == {"onoise.m.xdut.xmix.xmq1.msky130_fd_pr__nfet_01v8",
                          "onoise_r.xdut.xmix.xrlp.rbody", "onoise_rrf_p"}


def test_split_noise_without_spectrum_raises():
    table = read_table(CASES / "rx_noise_summary.txt")
    del table["onoise_spectrum"]
    with pytest.raises(MeasureError, match="no noise summary"):
        split_noise(table)


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("function", [
    lambda values: harmonic(values, 0, N),
    lambda values: harmonic_ratio(values, -1, N),
    lambda values: coherent_density(values, abs(values) ** 2, N),
    lambda values: sideband_density(values, np.ones(values.shape), abs(values) ** 2, N),
])
def test_wrong_number_of_phases_raises(function):
    with pytest.raises(MeasureError, match="63 phases, expected 64"):
        function(square(N // 2)[:-1])


def test_nan_transfer_raises():
    values = square(N // 2)
    values[5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        harmonic(values, 0, N)


@pytest.mark.parametrize("phases", [0, 1, 15.5])
def test_bad_phase_count_raises(phases):
    with pytest.raises(MeasureError, match="phases"):
        harmonic(square(16, phases=16), 0, phases)


def test_negative_density_raises():
    with pytest.raises(MeasureError, match="negative"):
        coherent_density(square(N // 2), -np.ones(N), N)


def test_zero_transfer_raises():
    with pytest.raises(MeasureError, match="zero at every phase"):
        harmonic_ratio(np.zeros(N), 0, N)


class Folder:
    def __init__(self, path):
        self.folder = path


def test_missing_transfer_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        bench.transfers(Folder(tmp_path), "bb", "itail")


def test_transfer_without_imaginary_part_raises(tmp_path):
    for phase in range(bench.PHASES):
        (tmp_path / f"rx_bb_itail_{phase}.txt").write_text((CASES / "rx_noise_no_imag.txt").read_text())
    with pytest.raises(common.BenchError, match="no column im"):
        bench.transfers(Folder(tmp_path), "bb", "itail")


EXTRACTED_MIXER = CASES / "mixer_extracted.spice"


def test_noise_groups_of_the_extracted_mixer_follow_its_nets():
    patterns, quads = bench.noise_groups(cells.read(EXTRACTED_MIXER, "mixer"))
    assert bench.group("onoise.m.xdut.xlna.xcore.x7.msky130_fd_pr__nfet_01v8", patterns) == "lna_core"
    assert bench.group("onoise_r.xdut.xlna.xlg_p.r1", patterns) == "lna"
    assert bench.group("onoise.m.xdut.xmixi.x0.msky130_fd_pr__nfet_01v8", patterns) == "quad"
    assert bench.group("onoise.m.xdut.xmixi.x6.msky130_fd_pr__nfet_01v8", patterns) == "gm"
    assert bench.group("onoise_r.xdut.xmixi.x13.r1", patterns) == "gm"
    assert bench.group("onoise.m.xdut.xmixi.x8.msky130_fd_pr__pfet_01v8", patterns) == "bleed"
    assert bench.group("onoise_r.xdut.xmixi.x12.r1", patterns) == "load"
    assert bench.group("onoise_rbbi", patterns) == "load"
    assert bench.group("onoise.m.xdut.xmixi.x5.msky130_fd_pr__nfet_01v8", patterns) == "mixer_dummies"
    assert bench.group("onoise.m.xdut.xmixq.x0.msky130_fd_pr__nfet_01v8", patterns) == "q_path"
    assert bench.group("onoise.m.xdut.xdiv.x3.msky130_fd_pr__nfet_01v8_lvt", patterns) == "divider"
    assert quads == {"x0": 1, "x1": 1, "x2": 2, "x3": 3, "x4": 4}
    # x1 is not x12's prefix
    assert bench.group("onoise.m.xdut.xmixi.x1.msky130_fd_pr__nfet_01v8", patterns) == "quad"


def test_unknown_noise_source_raises():
    text = EXTRACTED_MIXER.read_text()
    patterns, _ = bench.noise_groups(cells.instances(text, "mixer"))
    assert bench.group("onoise.m.xdut.xmixi.x3.msky130_fd_pr__nfet_01v8", patterns) == "quad"
    with pytest.raises(common.BenchError, match="no group"):
        bench.group("onoise.m.xdut.xmixi.x99.msky130_fd_pr__nfet_01v8", patterns)

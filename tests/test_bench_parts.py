"""Tests of the benches' own parts: the core check, the tone's window and the noise groups."""

import pathlib

import numpy
import pytest

from benches import chain, common, divider, lna_noise
from keitrim import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"

SCHEMATIC = """* cells
.subckt lna_core g_p g_n s_p s_n d_p d_n vcas code2 code1 code0 vdd vss
XM1p c_p g_p s_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=210 nf=60
XM1n c_n g_n s_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=210 nf=60
.ends
.subckt mixer rf_p rf_n
XMGP a b c d sky130_fd_pr__nfet_01v8 L=0.25 W=120 nf=24
.ends
"""

EXTRACTED = """* lna_core, extracted by Magic
.subckt lna_core g_p g_n s_p s_n d_p d_n vcas code2 code1 code0 vdd vss
X0 c_p__label0xt18 g_p__label2xt2 s_p__label4xt18 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
Rw0 c_p c_p__label0xt18 0.01
.ends lna_core
* another cell names an XM1p of its own
.subckt other a b
XM1p a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_schematic_core_found(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC)
    assert common.schematic_core(path) is True


def test_extracted_core_found_even_with_an_xm1p_elsewhere(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    assert common.schematic_core(path) is False


def test_netlist_without_lna_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt mixer a b\n.ends\n")
    with pytest.raises(common.BenchError):
        common.schematic_core(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        common.schematic_core(tmp_path / "none.spice")


def test_window_of_the_default_tone_holds_245_periods():
    stop = chain.whole_periods(2.452e9, 20e-9, 120e-9)
    assert round((stop - 20e-9) * 2.452e9) == 245
    assert stop <= 120e-9


def test_window_follows_the_tone():
    # 2.44 GHz over 100 ns: 244 periods, where the old fixed count of 245 would overrun
    stop = chain.whole_periods(2.44e9, 20e-9, 120e-9)
    assert (stop - 20e-9) * 2.44e9 == pytest.approx(244, abs=1e-6)
    # 20 MHz over 100 ns: two periods; 12 MHz: one
    assert chain.whole_periods(20e6, 20e-9, 120e-9) == pytest.approx(120e-9)
    assert chain.whole_periods(12e6, 20e-9, 120e-9) == pytest.approx(20e-9 + 1 / 12e6)


@pytest.mark.parametrize("freq", [0.0, -2.452e9, numpy.nan, 5e6])
def test_window_without_a_whole_period_fails(freq):
    with pytest.raises(measure.MeasureError):
        chain.whole_periods(freq, 20e-9, 120e-9)


def test_setting_read_and_garbled(monkeypatch):
    monkeypatch.setenv("SIGNOFF_FRF", "2.44e9")
    assert chain.setting("frf", 2.452e9) == 2.44e9
    monkeypatch.delenv("SIGNOFF_FRF")
    assert chain.setting("frf", 2.452e9) == 2.452e9
    monkeypatch.setenv("SIGNOFF_PRF", "minus ten")
    with pytest.raises(measure.MeasureError):
        chain.setting("prf", -40.0)


def _parts():
    one = numpy.array([0.0, 1.0])
    return {
        "onoise_rrf_p": 2 * one, "onoise_rrf_n": 2 * one,
        "onoise.m.xdut.xlna.xcore.xm1p.msky130_fd_pr__nfet_01v8": 3 * one,
        "onoise.m.xdut.xlna.xcore.x12.msky130_fd_pr__nfet_01v8": 1 * one,
        "onoise_r.xdut.xlna.xcore.rw40": 0.5 * one,
        "onoise_r.xdut.xlna.xld_p.r1": 1.5 * one,
        "onoise_r.xdut.xlna.rw_d_p": 0.25 * one,
        "onoise_r.xdut.xmix.xrlp.r1": 0.75 * one,
    }


def test_noise_groups_of_a_known_set():
    groups = lna_noise.GROUPS | lna_noise.DEVICES
    shares = lna_noise.group_shares(_parts(), 1, 10.0, groups)
    assert shares["source"] == pytest.approx(0.4)
    assert shares["core"] == pytest.approx(0.45)      # M1, an extracted device and a wiring resistor
    assert shares["m1"] == pytest.approx(0.3)
    assert shares["m2"] == 0.0
    assert shares["coils"] == pytest.approx(0.175)    # a coil and its routing
    assert shares["mixer"] == pytest.approx(0.075)


def test_noise_groups_fail_without_source_or_total():
    parts = {k: v for k, v in _parts().items() if "rrf" not in k}
    with pytest.raises(common.BenchError):
        lna_noise.group_shares(parts, 1, 10.0, lna_noise.GROUPS)
    with pytest.raises(common.BenchError):
        lna_noise.group_shares(_parts(), 0, 0.0, lna_noise.GROUPS)


def _sweep(values, low=0.1e9, high=20e9):
    freq = numpy.geomspace(low, high, len(values))
    return {"freq": freq, "zin_re": numpy.asarray(values, dtype=float)}


def test_least_real_part_finds_a_negative_dip_in_either_order():
    from benches.lna_match import least_real
    assert least_real(_sweep([50.0, 20.0, -3.0, 40.0]), "zin_re") == -3.0
    assert least_real(_sweep([40.0, -3.0, 20.0, 50.0]), "zin_re") == -3.0
    assert least_real(_sweep([12.0, 7.0]), "zin_re") == 7.0


def test_least_real_part_ignores_points_outside_the_span():
    from benches.lna_match import least_real
    table = _sweep([-9.0, 30.0, 25.0, 60.0], low=0.05e9, high=20e9)
    table["freq"][1] = 0.1e9
    assert least_real(table, "zin_re") == 25.0


def test_least_real_part_of_a_short_sweep_fails():
    from benches.lna_match import least_real
    with pytest.raises(measure.MeasureError):
        least_real(_sweep([50.0, 40.0], high=10e9), "zin_re")
    with pytest.raises(KeyError):
        least_real(_sweep([50.0, 40.0]), "zout_re")


def test_window_never_ends_past_its_stop():
    # 70 ns + 1/20 MHz rounds to 1.2000000000000002e-07 in floating point
    assert chain.whole_periods(20e6, 70e-9, 120e-9) <= 120e-9


def test_noise_figure_from_a_summary():
    # source 2e-18 of a 6e-18 total at 2.44 GHz: a noise factor of 3
    nf_db, shares = lna_noise.noise_figure(CASES / "noise_summary.txt", {"source": r"^onoise_rrf_[pn]$"})
    assert nf_db == pytest.approx(10 * numpy.log10(3))
    assert shares["source"] == pytest.approx(1 / 3)


def test_noise_figure_without_the_frequency_fails(tmp_path):
    text = (CASES / "noise_summary.txt").read_text().replace("2.44e9 2.44e9", "2.45e9 2.45e9")
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(common.BenchError, match="no point at 2.44 GHz"):
        lna_noise.noise_figure(path, {"source": r"^onoise_rrf_[pn]$"})
    with pytest.raises(measure.MeasureError):
        lna_noise.noise_figure(tmp_path / "missing.txt", {"source": r"^onoise_rrf_[pn]$"})


# ----------------------------------------------------------------------------
# divider
# ----------------------------------------------------------------------------

NOISE_FREQ = numpy.logspace(8, 11, 31)


def noise_table(density):
    return {"frequency": NOISE_FREQ, "inoise_spectrum": numpy.full(NOISE_FREQ.size, density)}


def test_noise_sigma_of_a_flat_density():
    tables = {"m": noise_table(1e-11), "s": noise_table(1e-11)}
    assert divider.noise_sigma(tables) == pytest.approx(1e-11 / (2 * 10e-12) ** 0.5, rel=1e-9)


def test_noise_sigma_takes_the_noisier_latch_in_either_order():
    assert divider.noise_sigma({"m": noise_table(1e-11), "s": noise_table(3e-11)}) == pytest.approx(6.708e-6, rel=1e-3)
    assert divider.noise_sigma({"m": noise_table(3e-11), "s": noise_table(1e-11)}) == pytest.approx(6.708e-6, rel=1e-3)


def test_noise_sigma_averages_power_over_the_band_only():
    table = noise_table(1e-11)
    table["inoise_spectrum"] = numpy.where(NOISE_FREQ < 1e9 * (1 - 1e-6), 1e-9, table["inoise_spectrum"])
    band = (NOISE_FREQ >= 1e9 * (1 - 1e-6)) & (NOISE_FREQ <= 1e10 * (1 + 1e-6))
    table["inoise_spectrum"][numpy.flatnonzero(band)[0]] = 2e-11
    expected = ((4e-22 + 1e-22 * (band.sum() - 1)) / band.sum()) ** 0.5 / (2 * 10e-12) ** 0.5
    assert divider.noise_sigma({"m": table, "s": noise_table(1e-12)}) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("tables, says", [
    ({"m": noise_table(1e-11)}, "two needed"),
    ({"m": noise_table(1e-11), "s": noise_table(0.0)}, "not positive"),
    ({"m": noise_table(1e-11), "s": {"frequency": NOISE_FREQ}}, "inoise_spectrum"),
    ({"m": noise_table(1e-11), "s": {"frequency": NOISE_FREQ[:12], "inoise_spectrum": numpy.ones(12)}}, "points"),
])
def test_noise_sigma_of_bad_tables_fails(tables, says):
    with pytest.raises(measure.MeasureError, match=says):
        divider.noise_sigma(tables)


PHASE_T = numpy.linspace(0.0, 8e-9, 16001)


def lo_run(lag_degrees, gain=1.0):
    omega = 2 * numpy.pi * divider.LO
    return {"time": PHASE_T, "lo_i": 0.3 * numpy.tanh(4 * numpy.cos(omega * PHASE_T)),
            "lo_q": gain * 0.3 * numpy.tanh(4 * numpy.cos(omega * PHASE_T - numpy.radians(lag_degrees)))}


@pytest.mark.parametrize("lag, error", [(90.0, 0.0), (92.5, 2.5), (88.0, -2.0), (0.0, -90.0), (100.0, 10.0)])
def test_phase_error_is_the_lag_of_q_less_90(lag, error):
    assert divider.phase_error(lo_run(lag), 1e-9) == pytest.approx(error, abs=1e-6)


@pytest.mark.parametrize("lag", [-90.0, 270.0])
def test_phase_error_of_q_leading_reads_180(lag):
    assert abs(divider.phase_error(lo_run(lag), 1e-9)) == pytest.approx(180.0, abs=1e-6)


def test_phase_error_ignores_gain():
    assert divider.phase_error(lo_run(91.0, gain=0.5), 1e-9) == pytest.approx(1.0, abs=1e-6)


def test_phase_window_past_the_run_fails():
    with pytest.raises(measure.MeasureError, match="after the run"):
        divider.phase_error(lo_run(90.0), 4e-9)

# ============================================================================
# test_iq_posts.py    post scripts of the I/Q tone and divider phase runs
# ============================================================================
import numpy
import pytest

from keitrim import measure

from benches import divider, divider_phase, iq_balance

LO = 2.432e9


def write(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        numpy.savetxt(handle, rows, fmt="%.9e")


def divided(time, lag_degrees=0.0, start=0.0):
    """A divide-by-two output: still before start, then a tanh square wave at the LO."""
    wave = 0.3 * numpy.tanh(4 * numpy.cos(2 * numpy.pi * LO * time - numpy.radians(lag_degrees)))
    return numpy.where(time < start, 0.0, wave)


# ----------------------------------------------------------------------------
# iq_balance
# ----------------------------------------------------------------------------
TONE_T = numpy.arange(0.0, 70.001e-9, 2e-12)


def tone_run(folder, gain_i, gain_q, q_lead_degrees=90.0, start=0.3e-9):
    intermediate = 2 * numpy.pi * (iq_balance.RF - iq_balance.LO) * TONE_T
    amplitude = 2 * iq_balance.VTANK
    bbi = gain_i * amplitude * numpy.cos(intermediate)
    bbq = gain_q * amplitude * numpy.cos(intermediate + numpy.radians(q_lead_degrees))
    clock = 0.4 * numpy.sin(2 * numpy.pi * 2 * LO * TONE_T)
    master = divided(TONE_T, start=start)
    write(folder / "iq_tone.txt", {
        "time": TONE_T, "v(bbi_p)": 0.9 + bbi / 2, "v(bbi_n)": 0.9 - bbi / 2,
        "v(bbq_p)": 0.9 + bbq / 2, "v(bbq_n)": 0.9 - bbq / 2,
        "v(lo_p)": 0.9 + clock / 2, "v(lo_n)": 0.9 - clock / 2,
        "v(xdiv.m_p)": 1.2 + master / 2, "v(xdiv.m_n)": 1.2 - master / 2})


@pytest.mark.parametrize("gain_i, gain_q", [(2.0, 1.0), (1.0, 2.0)])
def test_gain_is_the_lesser_of_i_and_q(tmp_path, gain_i, gain_q):
    tone_run(tmp_path, gain_i, gain_q)
    values = iq_balance.figures(tmp_path)
    assert values["gain_i_db"] == pytest.approx(20 * numpy.log10(gain_i), abs=0.01)
    assert values["gain_q_db"] == pytest.approx(20 * numpy.log10(gain_q), abs=0.01)
    assert values["gain_db"] == pytest.approx(0.0, abs=0.01)


def test_q_lagging_reads_a_phase_error_near_180(tmp_path):
    tone_run(tmp_path, 1.0, 1.0, q_lead_degrees=-90.0)
    assert abs(iq_balance.figures(tmp_path)["phase_error_deg"]) == pytest.approx(180.0, abs=0.1)


def test_balanced_tone_reads_a_small_phase_error(tmp_path):
    tone_run(tmp_path, 1.0, 1.0, q_lead_degrees=91.0)
    assert abs(iq_balance.figures(tmp_path)["phase_error_deg"]) == pytest.approx(1.0, abs=0.05)


def test_divider_starting_after_the_window_opens_fails(tmp_path):
    tone_run(tmp_path, 1.0, 1.0, start=25e-9)
    with pytest.raises(measure.MeasureError, match="after the window opens"):
        iq_balance.figures(tmp_path)


def test_missing_tone_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        iq_balance.figures(tmp_path)


# ----------------------------------------------------------------------------
# divider_phase
# ----------------------------------------------------------------------------
PHASE_T = numpy.arange(0.0, 8e-9, 1e-12)


def phase_run(folder, lag_degrees, start=0.4e-9, still=False):
    clock = 0.4 * numpy.sin(2 * numpy.pi * 2 * LO * PHASE_T)
    lo_i = numpy.zeros_like(PHASE_T) if still else divided(PHASE_T, 0.0, start)
    lo_q = numpy.zeros_like(PHASE_T) if still else divided(PHASE_T, lag_degrees, start)
    write(folder / "divider_phase", {"time": PHASE_T, "clock": clock, "lo_i": lo_i, "lo_q": lo_q})


@pytest.mark.parametrize("lag, error", [(90.0, 0.0), (90.6, 0.6), (89.3, -0.7)])
def test_divider_phase_error_is_the_lag_less_90(tmp_path, lag, error):
    phase_run(tmp_path, lag)
    values = divider_phase.figures(tmp_path)
    assert values["phase_error_deg"] == pytest.approx(error, abs=0.02)
    assert 0.3 < values["start_ns"] < 0.7


def test_divider_phase_of_a_run_that_never_divides_fails(tmp_path):
    phase_run(tmp_path, 90.0, still=True)
    with pytest.raises(measure.MeasureError, match="never divides"):
        divider_phase.figures(tmp_path)


def test_divider_phase_of_a_garbled_file_fails(tmp_path):
    (tmp_path / "divider_phase").write_text("time clock lo_i lo_q\n0 1 2\n")
    with pytest.raises(measure.MeasureError):
        divider_phase.figures(tmp_path)


def test_divider_phase_threshold_is_the_benches_one():
    assert divider.SWING == pytest.approx(0.1)


# ----------------------------------------------------------------------------
# offset_iq
# ----------------------------------------------------------------------------
from benches import offset_iq

OFFSET_T = numpy.arange(0.0, 65.001e-9, 2e-12)


def offset_run(folder, gain_q, q_lead_degrees=90.0, start=0.3e-9, offset=0.01):
    intermediate = 2 * numpy.pi * (offset_iq.RF - offset_iq.LO) * OFFSET_T
    clock = 0.4 * numpy.sin(2 * numpy.pi * 2 * LO * OFFSET_T)
    master = divided(OFFSET_T, start=start)
    write(folder / "offset.txt", {
        "time": OFFSET_T, "bbi": offset + 0.05 * numpy.cos(intermediate),
        "bbq": -offset + gain_q * 0.05 * numpy.cos(intermediate + numpy.radians(q_lead_degrees)),
        "v(lo_p)": 0.9 + clock / 2, "v(lo_n)": 0.9 - clock / 2,
        "v(xdut.xdiv.m_p)": 1.2 + master / 2, "v(xdut.xdiv.m_n)": 1.2 - master / 2})


@pytest.mark.parametrize("gain_q, error_db", [(0.5, -6.02), (2.0, 6.02)])
def test_offset_iq_gain_error_is_q_over_i(tmp_path, gain_q, error_db):
    offset_run(tmp_path, gain_q)
    assert offset_iq.figures(tmp_path)["gain_error_db"] == pytest.approx(error_db, abs=0.02)


@pytest.mark.parametrize("lead, error", [(91.0, 1.0), (88.5, -1.5)])
def test_offset_iq_phase_error_ignores_the_dc_offset(tmp_path, lead, error):
    offset_run(tmp_path, 1.0, q_lead_degrees=lead)
    assert offset_iq.figures(tmp_path)["phase_error_deg"] == pytest.approx(error, abs=0.05)


def test_offset_iq_divider_late_fails(tmp_path):
    offset_run(tmp_path, 1.0, start=18e-9)
    with pytest.raises(measure.MeasureError, match="after the window opens"):
        offset_iq.figures(tmp_path)


def test_offset_iq_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        offset_iq.figures(tmp_path)

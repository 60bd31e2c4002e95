# ----------------------------------------------------------------------------
# test_model.py  the Verilog-A model's divider and quadrature outputs
# ----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from benches import common, model_params
from keitrim import measure, model_fit

ROOT = pathlib.Path(__file__).resolve().parent.parent

LO = 2.432e9
CLOCK = 2 * LO
MASTER, SLAVE = "v(n.xdut.nrx#master)", "v(n.xdut.nrx#slave)"

# a plausible corner: tank at code 4 near 2.45 GHz, mixer near its hard-switched gain
PARAMS = dict(model_params.MODEL_FIXED,
              m_ilna=5e-3, m_plna=4.0, m_idd=9e-3, m_gc=5e-3, m_vlim=0.5, m_pmix=1.5,
              m_gq=1.0, m_phq=0.0, m_rout=1.1e3, m_cout=0.5e-12, m_vdrop=0.5, m_ioff=0.0, m_ioffq=0.0,
              **{f"m_f0_{code}": 2.70e9 - 0.06e9 * code for code in range(8)},
              **{f"m_q_{code}": 8.0 for code in range(8)},
              **{f"m_gpk_{code}": 6.0 for code in range(8)})

DECK = """* model test
.include {root}/spice/keitrimreceiver_model.spice
{params}
.param vdd=1.8
.options reltol=1e-4

* supply, reference, code 4
vdd    vdd   0  {{vdd}}
iref   0     iref  20u
vcode2 code2 0  {{vdd}}
vcode1 code1 0  0
vcode0 code0 0  0

* RF from 100 ohm differential
rrf_p  erf_p rf_p 50
rrf_n  erf_n rf_n 50
vrf_p  erf_p 0  sin(0 {vrf} {frf})
vrf_n  erf_n 0  sin(0 {minus_vrf} {frf})

* bench clock at twice the LO, 50 ohm per side
.param tlo={{1/{clock}}} tedge=40p vlo=0.4
vlo_p  elo_p 0  pwl(0 0 {{tedge/2}} {{vlo}} {{tlo/2-tedge/2}} {{vlo}} {{tlo/2+tedge/2}} {{-vlo}} {{tlo-tedge/2}} {{-vlo}} {{tlo}} 0) r=0
vlo_n  elo_n 0  pwl(0 0 {{tedge/2}} {{-vlo}} {{tlo/2-tedge/2}} {{-vlo}} {{tlo/2+tedge/2}} {{vlo}} {{tlo-tedge/2}} {{vlo}} {{tlo}} 0) r=0
rlo_p  elo_p lo_p 50
rlo_n  elo_n lo_n 50

* baseband loads
cbbi_p bbi_p 0  1p
cbbi_n bbi_n 0  1p
rbbi   bbi_p bbi_n 20k
cbbq_p bbq_p 0  1p
cbbq_n bbq_n 0  1p
rbbq   bbq_p bbq_n 20k

xdut vdd 0 rf_p rf_n lo_p lo_n bbi_p bbi_n bbq_p bbq_n iref code2 code1 code0 keitrimreceiver

.control
set wr_singlescale
set wr_vecnames
tran 1p {tstop} 0 4p
wrdata model_run v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) {master} {slave}
.endc
.end
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, and the model's tests need it")
    return path


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    target = tmp_path_factory.mktemp("osdi") / "keitrimreceiver.osdi"
    done = subprocess.run([tool("openvaf"), str(ROOT / "model" / "keitrimreceiver.va"), "-o", str(target)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        pytest.fail(f"openvaf failed:\n{done.stdout}{done.stderr}")
    return target


def simulate(folder, osdi, tstop, frf=2.452e9, vrf=model_fit.dbm_amplitude(-40), **overrides):
    params = PARAMS | overrides
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (folder / "model.sp").write_text(DECK.format(
        root=ROOT, params="\n".join(f".param {name}={value}" for name, value in params.items()),
        vrf=vrf, minus_vrf=-vrf, frf=frf, clock=CLOCK, tstop=tstop, master=MASTER, slave=SLAVE))
    done = subprocess.run([tool("ngspice"), "-b", "model.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert common.FAILED.search(output) is None, output
    return measure.drop_repeats(measure.read_table(folder / "model_run"))


def crossings(time, values):
    index = np.flatnonzero(np.sign(values[:-1]) * np.sign(values[1:]) < 0)
    return time[index] - values[index] * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

def test_divider_toggles_within_one_nanosecond(tmp_path, osdi):
    table = simulate(tmp_path, osdi, "5n", vrf=0)
    time = table["time"]
    first = time <= 1e-9
    for name in (MASTER, SLAVE):
        assert table[name][first].max() > 0.9 and table[name][first].min() < -0.9, name

    # from then on each latch changes state once a clock period, so each output runs at the LO
    for name in (MASTER, SLAVE):
        later = crossings(time, table[name])
        later = later[later > 1e-9]
        assert np.diff(later) == pytest.approx(1 / CLOCK, rel=0.01), name
        assert len(later) in (19, 20), name


def test_slave_lags_the_master_by_a_quarter_of_the_lo_period(tmp_path, osdi):
    table = simulate(tmp_path, osdi, "5n", vrf=0)
    master, slave = (crossings(table["time"], table[name]) for name in (MASTER, SLAVE))
    master = master[(master > 2e-9) & (master < 4e-9)]
    lag = np.array([slave[slave > edge][0] - edge for edge in master])
    assert lag == pytest.approx(1 / (4 * LO), abs=1e-12)


def test_symmetric_divider_never_starts(tmp_path, osdi):
    table = simulate(tmp_path, osdi, "5n", vrf=0, m_doff=0)
    assert np.abs(table[MASTER]).max() < 1e-9
    assert np.abs(table[SLAVE]).max() < 1e-9


# ----------------------------------------------------------------------------
# Quadrature outputs
# ----------------------------------------------------------------------------

def iq(table, intermediate):
    """Q/I gain ratio and phase error of Q against I."""
    i, q = (measure.phasor(table["time"], model_params.baseband(table, output), intermediate, 20e-9, 120e-9)
            for output in ("i", "q"))
    gain_error_db, phase_error, _ = measure.iq_balance(i, q)
    return 10 ** (gain_error_db / 20), phase_error


def test_q_leads_i_for_rf_above_the_lo(tmp_path, osdi):
    ratio, error = iq(simulate(tmp_path, osdi, "120n", frf=LO + 20e6), 20e6)
    assert ratio == pytest.approx(1.0, abs=0.01)
    assert error == pytest.approx(0.0, abs=0.5)


def test_q_lags_i_for_rf_below_the_lo(tmp_path, osdi):
    ratio, error = iq(simulate(tmp_path, osdi, "120n", frf=LO - 20e6), 20e6)
    assert ratio == pytest.approx(1.0, abs=0.01)
    assert abs(error) == pytest.approx(180.0, abs=0.5)


@pytest.mark.parametrize("gain, phase", [(0.8, 4.0), (1.25, -4.0)])
def test_q_carries_its_gain_ratio_and_phase_error(tmp_path, osdi, gain, phase):
    ratio, error = iq(simulate(tmp_path, osdi, "120n", m_gq=gain, m_phq=phase), 20e6)
    assert ratio == pytest.approx(gain, rel=0.01)
    assert error == pytest.approx(phase, abs=0.5)

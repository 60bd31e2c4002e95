"""Tests of the chain bench's input level: a 100 ohm source at a given available power."""

import math
from pathlib import Path

import pytest

from benches.chain import available, mixer_probes
from keitrim import cells


def test_minus_40_dbm_gives_4_47_mv_per_side():
    # -40 dBm = 0.1 uW; across a matched 100 ohm load, sqrt(2 * 100 * 1e-7) = 4.472 mV
    assert available(-40.0) == pytest.approx(4.4721e-3, rel=1e-4)


def test_minus_10_dbm_gives_141_mv_per_side():
    assert available(-10.0) == pytest.approx(0.14142, rel=1e-4)


def test_power_ratio_is_20_db_per_decade_of_voltage():
    assert 20 * math.log10(available(-22.0) / available(-42.0)) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("prf", [math.nan, math.inf, -math.inf])
def test_non_finite_power_raises(prf):
    with pytest.raises(ValueError):
        available(prf)


# ----------------------------------------------------------------------------
# mixer probes, on an extraction in miniature
# ----------------------------------------------------------------------------
def test_mixer_probes_sum_each_pair_and_turn_vds_of_turned_fingers():
    extracted = (Path(__file__).parent / "cases" / "mixer_extracted.spice").read_text()
    saves, lets, names = mixer_probes(cells.instances(extracted, "mixer"))
    pair = [line for line in lets if line.startswith("let quad_id_ip")]
    assert pair[0] == "let quad_id_ip = 0"
    assert "quad_id_ip + @m.xdut.xmixi.x0.msky130_fd_pr__nfet_01v8[id]" in pair[1] + pair[2] + pair[3]
    assert "quad_id_ip + @m.xdut.xmixi.x1.msky130_fd_pr__nfet_01v8[id]" in pair[1] + pair[2] + pair[3]
    assert len(pair) == 4
    assert names[:2] == ["quad_id_ip", "quad_id_in"]
    assert sum(name.startswith("quad_sat_q") for name in names) == 4
    assert sum(name.startswith("gm_sat_i") for name in names) == 2
    assert ".save @m.xdut.xmixq.x6.msky130_fd_pr__nfet_01v8[vdsat]" in saves
    # x1 is chosen over its turned twin x0; gm x6 is named the usual way
    assert "let quad_sat_i1 = @m.xdut.xmixi.x1.msky130_fd_pr__nfet_01v8[vds] - " \
        "@m.xdut.xmixi.x1.msky130_fd_pr__nfet_01v8[vdsat]" in lets


def test_mixer_probes_turn_vds_of_a_device_named_source_first():
    extracted = (Path(__file__).parent / "cases" / "mixer_extracted.spice").read_text()
    turned = extracted.replace("X6 tail_p gate_p source_p", "X6 source_p gate_p tail_p")
    _, lets, _ = mixer_probes(cells.instances(turned, "mixer"))
    assert "let gm_sat_i1 = -@m.xdut.xmixi.x6.msky130_fd_pr__nfet_01v8[vds] - " \
        "@m.xdut.xmixi.x6.msky130_fd_pr__nfet_01v8[vdsat]" in lets

"""Tests of the chain bench's input level: a 100 ohm source at a given available power."""

import math

import pytest

from benches.chain import available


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

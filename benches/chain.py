# ============================================================================
# chain.py    trim search, then the whole chain's transient
# ============================================================================
"""Conversion gain, power and operating margins of the whole macro."""

import os

import numpy

from keitrim import measure

from benches import common

IF = 20e6
RF = 2.452e9
PRF = -40.0  # dBm available; signoff sim --at prf=-25 sets another level


def available(prf):
    """Available input amplitude of a prf dBm source of 100 ohm: the voltage across a matched load,
    sqrt(2 R P), which is half the differential EMF, and so the EMF amplitude of each side."""
    if not numpy.isfinite(prf):
        raise ValueError(f"input power {prf} dBm is not a number")
    return (2 * 100 * 1e-3 * 10 ** (prf / 10)) ** 0.5


def chain(corner):
    prf = float(os.environ.get("SIGNOFF_PRF", PRF))
    chosen = common.trim_code(corner)
    common.ngspice(corner, "chain", common.deck(corner, "benches/chain.sp", {"code": chosen.code, "prf": prf}))
    table = measure.read_table(corner.folder / "chain.txt")
    time, baseband = table["time"], table["v(bb_p)"] - table["v(bb_n)"]

    def gain(start, stop):
        return measure.gain_db(measure.amplitude(time, baseband, IF, start, stop), available(prf))

    # supply current over the gain window, by the trapezoidal rule
    window = time >= 20e-9
    current = -numpy.trapezoid(table["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])

    # quad current per gm drain: least instant value (LO crossings and signal), and the headroom
    # of its mean over the peak of its RF signal current, over 245 RF periods from 20 ns
    quad = {name: table[name].min() for name in table if name.startswith("quad_id_")}
    stop = 20e-9 + 245 / RF
    headroom = {name: measure.headroom_pct(time, table[name], RF, 20e-9, stop) for name in quad}
    margins = {group: {name: table[name].min() for name in table if name.startswith(f"{group}_sat_")}
               for group in ("gm", "quad", "m1")}
    return {
        "code": chosen.code,
        "code_at_end": int(chosen.at_end),
        "gain_db": gain(20e-9, 120e-9),
        "gain_early_db": gain(20e-9, 70e-9),
        "gain_late_db": gain(70e-9, 120e-9),
        "power_mw": 1e3 * corner.vdd * current,
        "quad_min_ua": 1e6 * measure.least(quad)[1],
        "quad_headroom_pct": measure.least(headroom)[1],
        **{f"{group}_sat_mv": 1e3 * measure.least(devices)[1] for group, devices in margins.items()},
    }


if __name__ == "__main__":
    common.main(chain)

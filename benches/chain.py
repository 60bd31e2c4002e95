# ============================================================================
# chain.py    trim search, then the whole chain's transient
# ============================================================================
"""Conversion gain, power and operating margins of the whole macro."""

import numpy

from keitrim import measure

from benches import common

IF = 20e6
PRF = -40.0

# available input voltage: half the differential EMF of a PRF dBm source into 100 ohm
VAVAIL = (2 * 100 * 1e-3 * 10 ** (PRF / 10)) ** 0.5 / 2


def chain(corner):
    chosen = common.trim_code(corner)
    common.ngspice(corner, "chain", common.deck(corner, "benches/chain.sp", {"code": chosen.code, "prf": PRF}))
    table = measure.read_table(corner.folder / "chain.txt")
    time, baseband = table["time"], table["v(bb_p)"] - table["v(bb_n)"]

    def gain(start, stop):
        return measure.gain_db(measure.amplitude(time, baseband, IF, start, stop), VAVAIL)

    # supply current over the gain window, by the trapezoidal rule
    window = time >= 20e-9
    current = -numpy.trapezoid(table["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])

    quad = {name: table[name].min() for name in table if name.startswith("quad_id_")}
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
        **{f"{group}_sat_mv": 1e3 * measure.least(devices)[1] for group, devices in margins.items()},
    }


if __name__ == "__main__":
    common.main(chain)

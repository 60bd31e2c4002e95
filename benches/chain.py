# ============================================================================
# chain.py    trim search, then the whole chain's transient
# ============================================================================
"""Conversion gain, power and operating margins of the whole macro."""

import os

import numpy

from keitrim import measure

from benches import common

RF = 2.452e9        # tone; signoff sim --at frf=2.44e9 sets another
LO = 2.432e9        # the LO of lo_running.sp
PRF = -40.0         # dBm available; signoff sim --at prf=-25 sets another level
START, STOP = 20e-9, 120e-9   # measurement window, after the LO coupling has settled
MIDDLE = 70e-9


def whole_periods(freq, start, stop):
    """End of the longest window from start, no later than stop, that holds whole periods of freq."""
    if not (numpy.isfinite(freq) and freq > 0):
        raise measure.MeasureError(f"frequency {freq} Hz is not a positive number")
    count = numpy.floor((stop - start) * freq + 1e-9)
    if count < 1:
        raise measure.MeasureError(f"[{start}, {stop}] s holds no whole period of {freq} Hz")
    return min(stop, start + count / freq)


def setting(name, default):
    """A run setting from signoff's environment (SIGNOFF_<NAME>), or its default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return default
    try:
        return float(text)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_{name.upper()}={text} is not a number") from None


def available(prf):
    """Available input amplitude of a prf dBm source of 100 ohm: the voltage across a matched load,
    sqrt(2 R P), which is half the differential EMF, and so the EMF amplitude of each side."""
    if not numpy.isfinite(prf):
        raise measure.MeasureError(f"input power {prf} dBm is not a number")
    return (2 * 100 * 1e-3 * 10 ** (prf / 10)) ** 0.5


def chain(corner):
    prf, rf = setting("prf", PRF), setting("frf", RF)
    vavail = available(prf)
    intermediate = abs(rf - LO)
    chosen = common.trim_code(corner)
    common.ngspice(corner, "chain", common.deck(corner, "benches/chain.sp",
                                                {"code": chosen.code, "frf": rf, "vavail": vavail}), minutes=40)
    table = measure.read_table(corner.folder / "chain.txt")
    time, baseband = table["time"], table["v(bb_p)"] - table["v(bb_n)"]

    def gain(start, stop):
        stop = whole_periods(intermediate, start, stop)
        return measure.gain_db(measure.amplitude(time, baseband, intermediate, start, stop), vavail)

    # supply current over the window, by the trapezoidal rule
    current = -measure.mean(time, table["i(vdd)"], START, STOP)

    # quad current per gm drain: least instant value over the whole run (it falls at the LO
    # crossings), and the headroom of its mean over the peak of its RF signal current, over
    # the whole periods of the tone that the window holds
    quad = {name: table[name] for name in table if name.startswith("quad_id_")}
    tone_stop = whole_periods(rf, START, STOP)
    headroom = {name: measure.headroom_pct(time, q, rf, START, tone_stop) for name, q in quad.items()}

    # Vds - Vdsat of the gm and quad devices: least over the whole run from 0 ns, which holds the
    # operating point (the LO at its mean level, both quad gates equal: a crossing held still),
    # and least over the window with the LO running
    running = time >= START
    margins = {group: {name: table[name] for name in table if name.startswith(f"{group}_sat_")}
               for group in ("gm", "quad")}
    figures = {
        "code": chosen.code,
        "code_at_end": int(chosen.at_end),
        "gain_db": gain(START, STOP),
        "gain_early_db": gain(START, MIDDLE),
        "gain_late_db": gain(MIDDLE, STOP),
        "power_mw": 1e3 * corner.vdd * current,
        "quad_min_ua": 1e6 * measure.least({name: q.min() for name, q in quad.items()})[1],
        "quad_headroom_pct": measure.least(headroom)[1],
        # share of the window in which either quad pair carries under a quarter of its mean
        "quad_dead_pct": measure.dead_pct(time, [quad[name] for name in sorted(quad)], START, STOP),
    }
    for group, devices in margins.items():
        figures[f"{group}_sat_mv"] = 1e3 * measure.least({n: v.min() for n, v in devices.items()})[1]
        figures[f"{group}_sat_run_mv"] = 1e3 * measure.least({n: v[running].min() for n, v in devices.items()})[1]
    # M1's drain-source voltage, from nets labelled in the drawn core
    figures["m1_vds_mv"] = 1e3 * measure.least({n: table[n].min() for n in table if n.startswith("m1_vds_")})[1]
    return figures


if __name__ == "__main__":
    common.main(chain)

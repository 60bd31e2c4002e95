# ============================================================================
# iq_balance.py    I/Q figures of one run of iq_tone.sp
# ============================================================================
"""Reads iq_tone.txt in the run folder and prints the I and Q gains from the tank, their gain and
phase errors and the image rejection at the IF, and the time at which the divider first divides."""

import os
import pathlib
import sys

from keitrim import measure

from benches import common

RF, LO = 2.452e9, 2.432e9        # the deck's tank tone and half the bench LO
VTANK = 0.01                     # tank amplitude per side
WINDOW = (20e-9, 70e-9)          # one IF period after the divider and couplings settle


def figures(folder):
    table = measure.read_table(pathlib.Path(folder) / "iq_tone.txt")
    time = table["time"]
    started = measure.divides_from(time, table["v(lo_p)"] - table["v(lo_n)"],
                                   table["v(xdiv.m_p)"] - table["v(xdiv.m_n)"], common.DIVIDER_SWING)
    if started > WINDOW[0]:
        raise measure.MeasureError(f"the divider first divides correctly at {started * 1e9:.2f} ns, "
                                   f"after the window opens")
    phasors = {path: measure.phasor(time, table[f"v(bb{path}_p)"] - table[f"v(bb{path}_n)"], RF - LO, *WINDOW)
               for path in "iq"}
    gain_error, phase_error, rejection = measure.iq_balance(phasors["i"], phasors["q"])
    return {
        "gain_i_db": measure.gain_db(abs(phasors["i"]), 2 * VTANK),
        "gain_q_db": measure.gain_db(abs(phasors["q"]), 2 * VTANK),
        "gain_db": measure.gain_db(min(abs(phasors["i"]), abs(phasors["q"])), 2 * VTANK),
        "gain_error_db": gain_error,
        "phase_error_deg": phase_error,
        "image_rejection_db": rejection,
        "divider_start_ns": 1e9 * started,
    }


if __name__ == "__main__":
    try:
        values = figures(os.environ["SIGNOFF_DIR"])
    except (KeyError, measure.MeasureError) as error:
        print(f"iq_balance: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")

# ============================================================================
# offset_iq.py    I/Q balance and divider start of one offset run
# ============================================================================
"""Reads offset.txt in the run folder and prints the I and Q gains from the input, their gain and
phase errors and the image rejection at the IF, and the time at which the divider first divides;
fails when the divider starts after the window opens or never divides."""

import os
import pathlib
import sys

from keitrim import measure

from benches import common

RF, LO = 2.452e9, 2.432e9        # the deck's tone and half the bench LO
WINDOW = (15e-9, 65e-9)          # one IF period, after the gate bias has settled


def figures(folder):
    table = measure.read_table(pathlib.Path(folder) / "offset.txt")
    time = table["time"]
    started = measure.divides_from(time, table["v(lo_p)"] - table["v(lo_n)"],
                                   table["v(xdut.xdiv.m_p)"] - table["v(xdut.xdiv.m_n)"], common.DIVIDER_SWING)
    if started > WINDOW[0]:
        raise measure.MeasureError(f"the divider first divides correctly at {started * 1e9:.2f} ns, "
                                   f"after the window opens")
    phasors = {path: measure.phasor(time, table[f"bb{path}"], RF - LO, *WINDOW) for path in "iq"}
    gain_error, phase_error, rejection = measure.iq_balance(phasors["i"], phasors["q"])
    return {
        "gain_error_db": gain_error,
        "phase_error_deg": phase_error,
        "image_rejection_db": rejection,
        "divider_start_ns": 1e9 * started,
    }


if __name__ == "__main__":
    try:
        values = figures(os.environ["SIGNOFF_DIR"])
    except (KeyError, measure.MeasureError) as error:
        print(f"offset_iq: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")

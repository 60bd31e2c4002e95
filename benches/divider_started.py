# ============================================================================
# divider_started.py    divider start of a deck bench's run
# ============================================================================
"""Reads divider.txt in the run folder (the bench LO and the master's outputs) and prints the time
at which the divider first divides correctly; fails when it never does or starts after the window."""

import os
import pathlib
import sys

from keitrim import measure

from benches import common

LATEST = 10e-9      # the offset window opens at 10 ns


def started(folder):
    table = measure.read_table(pathlib.Path(folder) / "divider.txt")
    time = measure.divides_from(table["time"], table["v(lo_p)"] - table["v(lo_n)"],
                                table["v(xdut.xdiv.m_p)"] - table["v(xdut.xdiv.m_n)"], common.DIVIDER_SWING)
    if time > LATEST:
        raise measure.MeasureError(f"the divider first divides correctly at {time * 1e9:.2f} ns, "
                                   f"after {LATEST * 1e9:.0f} ns")
    return time


if __name__ == "__main__":
    try:
        print(f"divider_start_ns = {1e9 * started(os.environ['SIGNOFF_DIR']):.6g}")
    except (KeyError, measure.MeasureError) as error:
        print(f"divider start: {error}", file=sys.stderr)
        sys.exit(1)

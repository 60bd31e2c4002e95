# ============================================================================
# divider_phase.py    phase of Q against I from one divider_phase run
# ============================================================================
"""Reads divider_phase in the run folder and prints the lag of Q behind I at the LO less 90 degrees
and the time at which the divider first divides correctly; a run in which it never does fails."""

import os
import pathlib
import sys

from keitrim import measure

from benches import divider


def figures(folder):
    run = measure.drop_repeats(measure.read_table(pathlib.Path(folder) / "divider_phase"))
    start = divider.divides(run)
    if start is None:
        raise measure.MeasureError("the divider never divides correctly")
    return {"phase_error_deg": divider.phase_error(run, start), "start_ns": 1e9 * start}


if __name__ == "__main__":
    try:
        values = figures(os.environ["SIGNOFF_DIR"])
    except (KeyError, measure.MeasureError) as error:
        print(f"divider_phase: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")

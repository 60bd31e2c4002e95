# ============================================================================
# divider_speed.py    highest clock frequency at which lo_divider divides
# ============================================================================
"""The clock swept from 4 to 10 GHz with the bench LO's edges, both mixers as load."""

from benches import common, divider


def divider_speed(corner):
    begun = divider.cpu_seconds()
    fmax, passes = divider.sweep(corner)
    return {"fmax_ghz": fmax / 1e9, "points_dividing": sum(passes), "cpu_s": divider.cpu_seconds() - begun}


if __name__ == "__main__":
    common.main(divider_speed)

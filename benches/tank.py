# ============================================================================
# tank.py    tank centre of each code
# ============================================================================
"""Least step of the tank centre between codes, and the margins of codes 0 and 7 to 2.442 GHz."""

from keitrim import measure

from benches import common


def tank(corner):
    common.ngspice(corner, "tank", common.deck(corner, "benches/tank.sp"))
    centres = []
    for code in range(8):
        table = measure.read_table(corner.folder / f"tank_{code}")
        centres.append(measure.centre(table["freq"], table["ztank"]))
    least, high, low = measure.steps(centres)
    figures = {"min_step_mhz": least / 1e6, "margin_code0_mhz": high / 1e6, "margin_code7_mhz": low / 1e6}
    figures |= {f"centre{code}_mhz": centre / 1e6 for code, centre in enumerate(centres)}
    return figures


if __name__ == "__main__":
    common.main(tank)

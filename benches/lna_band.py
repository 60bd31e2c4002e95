# ============================================================================
# lna_band.py    trim search at 27 C and 1.8 V, then the band at the row's point
# ============================================================================
"""LNA gain into the mixer over 2.400 to 2.4835 GHz with the code frozen."""

from keitrim import measure

from benches import common


def lna_band(corner):
    chosen = common.trim_code(corner)
    common.ngspice(corner, "lna_band", common.deck(corner, "benches/lna_band.sp", {"code": chosen.code}))
    table = measure.read_table(corner.folder / "lna_band.txt")
    return {
        "code": chosen.code,
        "flatness_db": measure.flatness_db(table["freq"], table["gain"]),
        "lna_gain_db": float(table["gain"].max()),
    }


if __name__ == "__main__":
    common.main(lna_band)

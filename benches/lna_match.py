# ============================================================================
# lna_match.py    trim search, then S11 over the band
# ============================================================================
"""Worst S11 against 100 ohm differential over 2.400 to 2.4835 GHz, and S11 at each band edge."""

from keitrim import measure

from benches import common


def lna_match(corner):
    chosen = common.trim_code(corner)
    common.ngspice(corner, "lna_match", common.deck(corner, "benches/lna_match.sp", {"code": chosen.code}))
    table = measure.read_table(corner.folder / "lna_match.txt")
    s11 = measure.s11_db(table["zin_re"] + 1j * table["zin_im"], 100.0)
    return {
        "code": chosen.code,
        "s11_db": measure.worst(s11, larger_is_worse=True)[1],
        "s11_low_db": s11[0],
        "s11_high_db": s11[-1],
    }


if __name__ == "__main__":
    common.main(lna_match)

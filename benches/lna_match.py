# ============================================================================
# lna_match.py    trim search, then S11 over the band, and stability
# ============================================================================
"""Worst S11 against 100 ohm differential over 2.400 to 2.4835 GHz, S11 at each band edge, and the
least real part of the differential input and tank impedances from 0.1 to 20 GHz at codes 0 and 7."""

from keitrim import measure

from benches import common

STABILITY_CODES = (0, 7)
LOW, HIGH = 0.1e9, 20e9


def least_real(table, column, low=LOW, high=HIGH):
    """Least value of a real-part column over [low, high], which the sweep must cover."""
    freq = table["freq"]
    if freq.min() > low * (1 + 1e-6) or freq.max() < high * (1 - 1e-6):
        raise measure.MeasureError(f"the sweep spans {freq.min()} to {freq.max()} Hz, not {low} to {high} Hz")
    return measure.worst(table[column][(freq >= low * (1 - 1e-6)) & (freq <= high * (1 + 1e-6))],
                         larger_is_worse=False)[1]


def lna_match(corner):
    chosen = common.trim_code(corner)
    common.ngspice(corner, "lna_match", common.deck(corner, "benches/lna_match.sp", {"code": chosen.code}))
    table = measure.read_table(corner.folder / "lna_match.txt")
    s11 = measure.s11_db(table["zin_re"] + 1j * table["zin_im"], 100.0)
    figures = {
        "code": chosen.code,
        "s11_db": measure.worst(s11, larger_is_worse=True)[1],
        "s11_low_db": s11[0],
        "s11_high_db": s11[-1],
    }
    for side, column in (("in", "zin_re"), ("out", "zout_re")):
        least = {code: least_real(measure.read_table(corner.folder / f"stability_{side}_{code}"), column)
                 for code in STABILITY_CODES}
        figures[f"z{side}_re_min_ohm"] = min(least.values())
    return figures


if __name__ == "__main__":
    common.main(lna_match)

# ============================================================================
# lna_noise.py    trim search, then the LNA noise figure
# ============================================================================
"""IEEE noise figure of the LNA at 2.44 GHz, with the shares of its main contributors."""

import re

from keitrim import measure

from benches import common

FREQ = 2.44e9

# contributors, by instance path in the flattened netlist; the core is one group, since an
# extracted core's devices and wiring resistors are renumbered
GROUPS = {
    "source": r"^onoise_rrf_[pn]$",
    "core": r"xdut\.xlna\.xcore\.",
    "coils": r"xdut\.xlna\.(xl[gsd]_[pn]\.|rw_)",     # with their routing
    "input": r"xdut\.xlna\.xinput\.",
    "bias": r"xdut\.xbias\.",
    "mixer": r"xdut\.x(mix|lo)\.",
}

# parts of the core, named only where lna_core is the schematic
DEVICES = {
    "m1": r"xdut\.xlna\.xcore\.xm1",
    "m2": r"xdut\.xlna\.xcore\.xm2",
}


def group_shares(parts, at, total, groups):
    """Share of the total output noise at index at that each group's contributors make."""
    if not total > 0:
        raise common.BenchError(f"total output noise {total} is not positive")
    shares = {}
    for group, pattern in groups.items():
        shares[group] = sum(value[at] for name, value in parts.items() if re.search(pattern, name, re.I)) / total
    if shares.get("source", 0) <= 0:
        raise common.BenchError("no noise from the source resistors: the source pattern matched nothing")
    return shares


def noise_figure(path, groups):
    """Noise figure at FREQ from a noise summary file, with each group's share of the output noise."""
    table = measure.read_table(path)
    at = int(abs(table["frequency"] - FREQ).argmin())
    if abs(table["frequency"][at] - FREQ) > 1e3:
        raise common.BenchError(f"the noise sweep has no point at {FREQ / 1e9} GHz")
    total = table["onoise_spectrum"][at]
    shares = group_shares(measure.noise_contributions(table), at, total, groups)
    return measure.noise_figure_db(total, shares["source"] * total), shares


def lna_noise(corner):
    groups = GROUPS | (DEVICES if common.schematic_core(corner.netlist) else {})
    chosen = common.trim_code(corner)
    common.ngspice(corner, "lna_noise", common.deck(corner, "benches/lna_noise.sp", {"code": chosen.code}))
    nf_db, shares = noise_figure(corner.folder / "lna_noise.txt", groups)
    figures = {"code": chosen.code, "nf_db": nf_db}
    figures |= {f"share_{group}": share for group, share in shares.items() if group != "source"}
    return figures


if __name__ == "__main__":
    common.main(lna_noise)

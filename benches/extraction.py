# ============================================================================
# extraction.py    project's lna_core extraction against signoff's full one
# ============================================================================
"""LNA gain at 2.442 GHz at every code and noise figure at 2.44 GHz, on signoff's full extraction
of lna_core and on the project's reduced one, at the corner, with the other blocks as schematics."""

import copy

from keitrim import measure, trim

from benches import common, lna_noise

PROJECT = common.ROOT / "build/layout/lna_core_pex.spice"
CELLS = ("lna_input", "mixer", "lo_divider", "bias")
SOURCE = {"source": lna_noise.GROUPS["source"]}


def with_core(corner, name, core):
    """The corner with its cells file holding this lna_core and the other blocks' schematics."""
    cells = [core] + [common.ROOT / "build/xschem" / f"{cell}.spice" for cell in CELLS]
    for path in cells:
        if not path.is_file():
            raise common.BenchError(f"{path} is missing (make netlists extraction)")
    run = copy.copy(corner)
    run.netlist = corner.folder / f"cells_{name}.spice"
    run.netlist.write_text("".join(f".include {path}\n" for path in cells))
    return run


def figures_of(run, name, code=None):
    """Gains at every code at 2.442 GHz and, at a code, the noise figure at 2.44 GHz."""
    output = common.ngspice(run, f"gain_{name}", common.deck(run, "benches/trim_search.sp"))
    gains = measure.read_values(output, need=[f"trim_gain{c}" for c in range(trim.CODES)])
    gains = [gains[f"trim_gain{c}"] for c in range(trim.CODES)]
    if code is None:
        code = trim.pick(gains).code
    common.ngspice(run, f"noise_{name}", common.deck(run, "benches/lna_noise.sp", {"code": code}))
    (run.folder / "lna_noise.txt").rename(run.folder / f"noise_{name}.txt")
    nf_db, _ = lna_noise.noise_figure(run.folder / f"noise_{name}.txt", SOURCE)
    return code, [measure.gain_db(g, 1.0) for g in gains], nf_db


def extraction(corner):
    code, full_gains, full_nf = figures_of(with_core(corner, "full", corner.netlist), "full")
    _, project_gains, project_nf = figures_of(with_core(corner, "project", PROJECT), "project", code)
    differences = [p - f for p, f in zip(project_gains, full_gains)]
    widest = max(range(trim.CODES), key=lambda c: abs(differences[c]))
    return {
        "code": code,
        "gain_full_db": full_gains[code],
        "gain_project_db": project_gains[code],
        "gain_signed_db": differences[widest],
        "gain_code": widest,
        "gain_diff_db": abs(differences[widest]),
        "nf_full_db": full_nf,
        "nf_project_db": project_nf,
        "nf_signed_db": project_nf - full_nf,
        "nf_diff_db": abs(project_nf - full_nf),
    }


if __name__ == "__main__":
    common.main(extraction)

# ============================================================================
# model.py    Verilog-A model against the transistor chain
# ============================================================================
"""Characterises the model at the corner, compares its conversion gain with the transistor
chain's, and gives its input 1 dB compression point, checked once on the transistors. Every gain
here, of the transistors and of the model alike, is the lesser of the I and Q gains."""

import numpy

from keitrim import measure, model_fit

from benches import common, model_params

REFERENCE_DBM = -40.0             # the chain's level
# transistor levels, dBm: the model's P1dB lay between -22.1 and -20.1 dBm at
# the locked corners (design notes, 6.19), so these give drops of about 0.4
# to 2 dB there; the loop below adds levels where they do not
PLAN = (-24.0, -22.0, -20.0, -18.0)
MORE = 2.0                        # each further level while the drop stays under 1.5 dB
MAX_RUNS = 4
SWEEP = [-50.0] + list(numpy.arange(-40.0, 0.01, 0.25))     # the model's swept levels, dBm
DIVIDER_SAVE = ".save v(lo_p) v(lo_n) v(xdut.xdiv.m_p) v(xdut.xdiv.m_n)"


def stepped(corner, name, levels, code, params=None):
    """A stepped-level run of the transistors (or, with params, the model): gain at each level, and
    for the transistors the time at which the divider first divided."""
    steps = model_fit.schedule(levels, model_params.FIRST, model_params.SETTLE, model_params.STEP_WINDOW)
    points = model_fit.envelope(steps, model_fit.dbm_amplitude, model_params.RAMP)
    run = {"frf": model_params.RF, "tstop": steps[-1].window[1] + model_params.TAIL, "code": code,
           "divider": int(params is None)}
    extra = [model_params.pwl(points)]
    if params is None:
        extra += [f".include {common.ROOT / 'benches' / 'divider_start.sp'}", DIVIDER_SAVE]
        text = common.deck(corner, "benches/stepped.sp", run, extra=extra)
        minutes = 60
    else:
        text = model_params.model_deck(corner, "benches/stepped.sp", params, run, extra)
        minutes = 10
    common.ngspice(corner, name, text, minutes=minutes)
    (corner.folder / "stepped").rename(corner.folder / name)
    start = None
    if params is None:
        (corner.folder / "divider").rename(corner.folder / f"{name}_divider")
        start = model_params.divider_start(corner.folder / f"{name}_divider", steps[0].window[0])
    return model_params.stepped_gains(corner.folder / name, steps, model_fit.dbm_amplitude), start


def model(corner):
    code = common.trim_code(corner).code
    lna = model_params.lna(corner)
    mixer = model_params.mixer(corner)
    resonance = lna["resonances"][code]
    tank_gain = model_fit.rlc_gain(resonance, model_params.RF)

    limits = model_params.lna_limits(lna)
    gm = model_params.transconductance(model_params.parameters(lna, mixer, limits), code)

    # transistors, stepped until the gain has dropped 1.5 dB
    levels = [REFERENCE_DBM] + list(PLAN)
    gains, start = stepped(corner, "stepped_transistors_1", levels, code)
    starts = [start]
    for run in range(2, MAX_RUNS + 1):
        drops = gains[0] - numpy.array(gains)
        deep = drops >= model_fit.MIN_DROP_DB
        if drops.max() >= model_fit.ENOUGH_DROP_DB and deep.sum() >= model_fit.MIN_FIT_DROPS:
            break
        if drops.max() >= model_fit.ENOUGH_DROP_DB:
            # too few drops to fit: one more level below the first deep one
            first = int(numpy.flatnonzero(deep)[0])
            more = [round(0.5 * (levels[first - 1] + levels[first]), 2)]
        else:
            more = [round(levels[-1] + MORE, 2), round(levels[-1] + 2 * MORE, 2)]
        extra, start = stepped(corner, f"stepped_transistors_{run}", [REFERENCE_DBM] + more, code)
        starts.append(start)
        order = numpy.argsort(levels + more)
        levels = list(numpy.array(levels + more)[order])
        gains = list(numpy.array(gains + extra[1:])[order])
    drops = gains[0] - numpy.array(gains)
    amplitudes = [model_fit.dbm_amplitude(level) for level in levels]
    limits = model_fit.fit_limit(amplitudes[1:], drops[1:], gm, tank_gain, limits.ilna, limits.plna,
                                 reference=amplitudes[0])

    # model: swept level at the trimmed code and the chain's tone
    params = model_params.parameters(lna, mixer, limits)
    model_params.write(corner.folder / "model_params.spice", params, corner)
    model_gains, _ = stepped(corner, "stepped_model", SWEEP, code, params)
    p1db = model_fit.p1db(SWEEP, model_gains)
    model_gain = model_gains[SWEEP.index(REFERENCE_DBM)]

    # transistors once more, at the model's P1dB; the reference is the stepped
    # run's first window, which this run would repeat exactly
    check, start = stepped(corner, "stepped_check", [round(p1db, 2)], code)
    starts.append(start)

    figures = {
        "code": code,
        "gain_transistor_db": gains[0],
        "gain_model_db": model_gain,
        "gain_error_db": abs(model_gain - gains[0]),
        "p1db_dbm": p1db,
        "p1db_check_drop_db": gains[0] - check[0],
        "divider_start_ns": 1e9 * max(starts),
        "vlim_mv": 1e3 * limits.vlim,
        "pmix": limits.pmix,
        "mixer_gain_db": 20 * numpy.log10(mixer["gain"]),
        "iq_gain_ratio": mixer["gq"],
        "iq_phase_error_deg": mixer["phq_deg"],
        "pole_mhz": mixer["pole_hz"] / 1e6,
        "tank_centre_mhz": resonance.centre / 1e6,
        "tank_q": resonance.q,
    }
    for index, (level, drop) in enumerate(zip(levels[1:], drops[1:]), 1):
        figures[f"level{index}_dbm"] = level
        figures[f"drop{index}_db"] = drop
    return figures


if __name__ == "__main__":
    common.main(model)

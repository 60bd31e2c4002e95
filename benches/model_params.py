# ============================================================================
# model_params.py    Verilog-A model characterisation at the bench's corner
# ============================================================================
"""Block simulations of the transistor macro, and the model parameters fitted to them.

The trim and model benches each call this at their own corner: benches
share no results. The small-signal part is lna() and mixer(); the model
bench adds the compression fit on top.
"""

import math

import numpy

from keitrim import measure, model_fit

from benches import common

MODEL_LEVELS = ("spice/keitrimreceiver_model.spice",)

RF, LO = 2.452e9, 2.432e9          # chain tone, and the LO of the divider (lo_running.sp runs at twice it)
INTERMEDIATE = RF - LO
WINDOW = (20e-9, 120e-9)           # whole IF periods, after the LO coupling has settled
VTANK = 0.01                       # mixer drive per side, well inside its linear range
ZOUT_BAND = (1e6, 300e6)           # RC fit of the baseband port

# stepped tones: the first window opens after the LO coupling has settled,
# each later one after a short settling; one IF period each
FIRST, SETTLE, RAMP = 20e-9, 8e-9, 1e-9
STEP_WINDOW = 1 / INTERMEDIATE
TAIL = 1e-9                        # run past the last window

# fixed model parts: the tank coil only sets the impedance level, and the
# divider's latches settle well within half a clock period. The quads
# switch over a tenth of the latch swing (m_vlo), not less, because a
# sharper switch falls between time steps and moves Q's phase by up to a
# degree.
MODEL_FIXED = {"m_lt": 0.85e-9, "m_rin": 100.0, "m_rlo": 1e3, "m_riref": 35e3,
               "m_tlatch": 10e-12, "m_alatch": 3.0, "m_vclk": 0.05, "m_doff": 1e-3, "m_vlo": 0.1}

PHASE_LIMIT_DEG = 45.0             # the model's phq range; beyond it Q does not lead I
DIVIDER_SHARE = 0.5                # the divider's crossings are judged at this share of the master's peak
LNA_SWING = 2.0                    # the input pair's current swings from zero to twice its bias
LNA_KNEE = 4.0
SWITCH_GAIN = 2 / math.pi          # IF output of a hard-switched mixer per unit of tank voltage


# ----------------------------------------------------------------------------
# LNA at each code
# ----------------------------------------------------------------------------

def lna(corner):
    """Tank resonance of each code from the AC sweep, M1's current and the supply current."""
    output = common.ngspice(corner, "lna_codes", common.deck(corner, "benches/lna_codes.sp"))
    values = measure.read_values(output, need=["lna_current", "supply_current"])
    sweeps, resonances = [], []
    for code in range(8):
        table = measure.read_table(corner.folder / f"lna_codes_{code}")
        sweeps.append((table["freq"], table["gain"]))
        resonances.append(model_fit.fit_rlc(table["freq"], table["gain"]))
    if values["lna_current"] <= 0 or values["supply_current"] <= 0:
        raise measure.MeasureError(f"operating point: LNA {values['lna_current']} A, supply {values['supply_current']} A")
    return {"sweeps": sweeps, "resonances": resonances,
            "lna_current": values["lna_current"], "supply_current": values["supply_current"]}


def gain_at(sweep, freq):
    """LNA gain of one code's sweep at a frequency that the sweep holds."""
    frequency, gain = sweep
    index = int(numpy.argmin(abs(frequency - freq)))
    if abs(frequency[index] - freq) > 1e-6 * freq:
        raise measure.MeasureError(f"the LNA sweep holds no point at {freq} Hz")
    return float(gain[index])


# ----------------------------------------------------------------------------
# Mixer
# ----------------------------------------------------------------------------

def _impedance(table):
    band = (table["freq"] >= ZOUT_BAND[0]) & (table["freq"] <= ZOUT_BAND[1])
    return model_fit.fit_rc(table["freq"][band], table["zre"][band] + 1j * table["zim"][band])


def mixer(corner):
    """Conversion gain, baseband port, common mode and offset of the I mixer with the divider and bias,
    and the Q mixer's gain ratio, phase error and offset against it."""
    common.ngspice(corner, "mixer_block", common.deck(corner, "benches/mixer_block.sp",
                                                       {"frf": RF, "vtank": VTANK}))
    loaded_r, loaded_c = _impedance(measure.read_table(corner.folder / "zout_loaded"))
    open_r, open_c = _impedance(measure.read_table(corner.folder / "zout_open"))

    table = measure.read_table(corner.folder / "mixer_tone")
    time = table["time"]
    inphase, quadrature = baseband(table, "i"), baseband(table, "q")
    i_phasor, q_phasor = (measure.phasor(time, wave, INTERMEDIATE, *WINDOW) for wave in (inphase, quadrature))
    gain_error_db, phase, _ = measure.iq_balance(i_phasor, q_phasor)
    if abs(phase) > PHASE_LIMIT_DEG:
        raise measure.MeasureError(f"Q leads I by {90 + phase:.1f} degrees at the IF, not about 90")
    common_mode = measure.mean(time, 0.5 * (table["v(bbi_p)"] + table["v(bbi_n)"]), *WINDOW)

    # differential impedances; per side, R halves and C doubles
    loaded = loaded_r / abs(1 + 2j * math.pi * INTERMEDIATE * loaded_r * loaded_c)
    gain = abs(i_phasor) / (2 * VTANK)
    return {
        "gain": gain,
        "gc": gain / (SWITCH_GAIN * loaded / 2),
        "gq": 10 ** (gain_error_db / 20),
        "phq_deg": phase,
        "rout": open_r / 2,
        "cout": 2 * open_c,
        "vdrop": corner.vdd - common_mode,
        "ioff": -2 * measure.mean(time, inphase, *WINDOW) / loaded_r,
        "ioffq": -2 * measure.mean(time, quadrature, *WINDOW) / loaded_r,
        "pole_hz": 1 / (2 * math.pi * loaded_r * loaded_c),
    }


def lna_limits(lna_part):
    """The model's limits before the fit: the LNA's from its bias current, the mixer's wide."""
    return model_fit.Limits(ilna=LNA_SWING * lna_part["lna_current"], plna=LNA_KNEE, vlim=10.0, pmix=1.0)


# ----------------------------------------------------------------------------
# Stepped tones
# ----------------------------------------------------------------------------

def pwl(points, name="venvelope", node="envelope"):
    """A PWL source line from (time, value) points."""
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.6g} {v:.8g}" for t, v in points) + ")"


def divider_start(path, first_window):
    """Time at which the divider first divides its clock correctly and keeps doing so, from a run's
    clock and master; an error when that is not before the first window opens."""
    table = measure.drop_repeats(measure.read_table(path))
    if "clock" not in table or "master" not in table:
        raise measure.MeasureError(f"{path} holds no clock or master")
    master = table["master"]
    start = measure.divides_from(table["time"], table["clock"], master, DIVIDER_SHARE * float(numpy.abs(master).max()))
    if start >= first_window:
        raise measure.MeasureError(f"the divider first divides at {start * 1e9:.3f} ns, after the first window "
                                   f"opens at {first_window * 1e9:.3f} ns")
    return start


def baseband(table, output):
    """Differential baseband of output "i" or "q": its own column (bbi, bbq) where the table holds one,
    else the difference of its two nodes."""
    if f"bb{output}" in table:
        return table[f"bb{output}"]
    names = (f"v(bb{output}_p)", f"v(bb{output}_n)")
    if any(name not in table for name in names):
        raise measure.MeasureError(f"the table holds no {' or '.join(names)}")
    return table[names[0]] - table[names[1]]


def stepped_gains(path, steps, amplitude):
    """Gain in dB at each step of a stepped run: the lesser of the I and Q basebands over the step's
    input amplitude."""
    table = measure.drop_repeats(measure.read_table(path))
    time, inphase, quadrature = table["time"], baseband(table, "i"), baseband(table, "q")
    gains = []
    for step in steps:
        lesser = min(measure.amplitude(time, inphase, INTERMEDIATE, *step.window),
                     measure.amplitude(time, quadrature, INTERMEDIATE, *step.window))
        gains.append(measure.gain_db(lesser, amplitude(step.level_dbm)))
    return gains


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

def parameters(lna_part, mixer_part, limits):
    """The model's m_* parameters."""
    params = dict(MODEL_FIXED)
    for code, resonance in enumerate(lna_part["resonances"]):
        params[f"m_f0_{code}"] = resonance.centre
        params[f"m_q_{code}"] = resonance.q
        params[f"m_gpk_{code}"] = resonance.peak
    params |= {
        "m_ilna": limits.ilna,
        "m_plna": limits.plna,
        "m_idd": lna_part["supply_current"],
        "m_gc": mixer_part["gc"],
        "m_gq": mixer_part["gq"],
        "m_phq": mixer_part["phq_deg"],
        "m_vlim": limits.vlim,
        "m_pmix": limits.pmix,
        "m_rout": mixer_part["rout"],
        "m_cout": mixer_part["cout"],
        "m_vdrop": mixer_part["vdrop"],
        "m_ioff": mixer_part["ioff"],
        "m_ioffq": mixer_part["ioffq"],
    }
    return params


def transconductance(params, code):
    """The model's LNA transconductance at a code, as the Verilog-A computes it."""
    omega = 2 * math.pi * params[f"m_f0_{code}"]
    return params[f"m_gpk_{code}"] / (params[f"m_q_{code}"] * omega * params["m_lt"])


def write(path, params, corner):
    """The parameters as .param lines, for a designer's deck."""
    lines = [f"* keitrimreceiver model parameters at {corner.name}, written by the model bench",
             *(f".param {name}={value:.8g}" for name, value in params.items())]
    path.write_text("\n".join(lines) + "\n")


def model_deck(corner, body, params, run=None, extra=()):
    """A deck of the model in place of the transistors."""
    return common.deck(corner, body, params | (run or {}), levels=MODEL_LEVELS, cells=False, extra=extra)

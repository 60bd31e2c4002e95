# ============================================================================
# trim.py    the shipped trim procedure on the model, judged on the LNA
# ============================================================================
"""The trim procedure reads the model's baseband amplitude at each code, as production reads it:
the root of the sum of the squares of the I and Q amplitudes at 10 MHz. The extracted LNA's AC gain
at 2.442 GHz then gives the chosen code's loss against the best code."""

import math

from keitrim import measure, model_fit, trim

from benches import common, model_params

PRF = -40.0
LO = 2.432e9
WINDOW = (20e-9, 120e-9)        # one period of the 10 MHz baseband


def reading(path):
    """The 10 MHz amplitude of one code's run, as production reads it."""
    # the root of the sum of the squares of I and Q, which holds still whatever the tone's phase
    table = measure.read_table(path)
    amplitudes = [measure.amplitude(table["time"], model_params.baseband(table, output), trim.TONE_HZ - LO, *WINDOW)
                  for output in ("i", "q")]
    return math.hypot(*amplitudes)


def trim_bench(corner):
    lna = model_params.lna(corner)
    mixer = model_params.mixer(corner)
    # the trim tone lies some 20 dB below compression, so the mixer's limit is left wide
    params = model_params.parameters(lna, mixer, model_params.lna_limits(lna))

    # procedure on the model
    run = {"frf": trim.TONE_HZ, "vavail": model_fit.dbm_amplitude(PRF)}
    common.ngspice(corner, "trim_model", model_params.model_deck(corner, "benches/trim_model.sp", params, run))

    chosen = trim.run(lambda code: reading(corner.folder / f"trim_model_{code}"))

    # extracted LNA at the same corner
    gains = [model_params.gain_at(sweep, trim.TONE_HZ) for sweep in lna["sweeps"]]
    best = max(range(8), key=lambda code: (gains[code], -code))
    return {
        "code": chosen.code,
        "code_at_end": int(chosen.at_end),
        "best_code": best,
        "loss_db": measure.gain_db(gains[best], gains[chosen.code]),
    }


if __name__ == "__main__":
    common.main(trim_bench)

# ============================================================================
# trim.py    the shipped trim procedure on the model, judged on the LNA
# ============================================================================
"""The trim procedure reads the model's baseband amplitude at each code; the extracted LNA's
AC gain at 2.442 GHz then gives the chosen code's loss against the best code."""

from keitrim import measure, model_fit, trim

from benches import common, model_params

PRF = -40.0
LO = 2.432e9
WINDOW = (20e-9, 120e-9)        # one period of the 10 MHz baseband


def trim_bench(corner):
    lna = model_params.lna(corner)
    mixer = model_params.mixer(corner)
    # the trim tone lies some 20 dB below compression, so the mixer's limit is left wide
    params = model_params.parameters(lna, mixer, model_params.lna_limits(lna))

    # procedure on the model
    run = {"frf": trim.TONE_HZ, "vavail": model_fit.dbm_amplitude(PRF)}
    common.ngspice(corner, "trim_model", model_params.model_deck(corner, "benches/trim_model.sp", params, run))

    def read(code):
        table = measure.read_table(corner.folder / f"trim_model_{code}")
        return measure.amplitude(table["time"], table["v(bb_p)"] - table["v(bb_n)"], trim.TONE_HZ - LO, *WINDOW)

    chosen = trim.run(read)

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

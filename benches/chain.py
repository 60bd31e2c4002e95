# ============================================================================
# chain.py    trim search, then the whole chain's transient
# ============================================================================
"""Conversion gain, power and operating margins of the whole macro."""

import os

import numpy

from keitrim import cells, measure

from benches import common

RF = 2.452e9        # tone; signoff sim --at frf=2.44e9 sets another
LO = 2.432e9        # half the bench LO of lo_running.sp
PRF = -40.0         # dBm available; signoff sim --at prf=-25 sets another level
START, STOP = 20e-9, 120e-9   # measurement window, after the LO coupling has settled
MIDDLE = 70e-9


def whole_periods(freq, start, stop):
    """End of the longest window from start, no later than stop, that holds whole periods of freq."""
    if not (numpy.isfinite(freq) and freq > 0):
        raise measure.MeasureError(f"frequency {freq} Hz is not a positive number")
    count = numpy.floor((stop - start) * freq + 1e-9)
    if count < 1:
        raise measure.MeasureError(f"[{start}, {stop}] s holds no whole period of {freq} Hz")
    return min(stop, start + count / freq)


def setting(name, default):
    """A run setting from signoff's environment (SIGNOFF_<NAME>), or its default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return default
    try:
        return float(text)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_{name.upper()}={text} is not a number") from None


def available(prf):
    """Available input amplitude of a prf dBm source of 100 ohm: the voltage across a matched load,
    sqrt(2 R P), which is half the differential EMF, and so the EMF amplitude of each side."""
    if not numpy.isfinite(prf):
        raise measure.MeasureError(f"input power {prf} dBm is not a number")
    return (2 * 100 * 1e-3 * 10 ** (prf / 10)) ** 0.5


def mixer_probes(devices):
    """Deck lines that save and combine the mixers' quad and gm vectors: the .save lines, the let lines
    and the names to write. The quad current of each gm drain sums its pair's fingers; the margins take
    one finger of each device, since the fingers of a device share their nets, and turn the sign of
    vds for a finger that the netlist names source first."""
    roles = cells.mixer_roles(devices)
    saves, lets, names = [], [], []
    for path, mixer in (("i", "xdut.xmixi"), ("q", "xdut.xmixq")):
        for side in ("p", "n"):
            fingers = [device for device in roles["quad"] if cells.oriented(device)[2] == f"tail_{side}"]
            name = f"quad_id_{path}{side}"
            lets.append(f"let {name} = 0")
            for device in fingers:
                # the model's id is the current from the higher of drain and source to the lower, so
                # a finger named source first adds as it is; its vds is signed by the names
                vector = cells.probe(mixer, device, "id")
                saves.append(vector)
                lets.append(f"let {name} = {name} + {vector}")
            names.append(name)
        for group in ("quad", "gm"):
            for index, device in enumerate(cells.by_terminals(roles[group]), start=1):
                vds, vdsat = (cells.probe(mixer, device, field) for field in ("vds", "vdsat"))
                saves += [vds, vdsat]
                sign = "-" if cells.oriented(device)[3] else ""
                lets.append(f"let {group}_sat_{path}{index} = {sign}{vds} - {vdsat}")
                names.append(f"{group}_sat_{path}{index}")
    return [f".save {vector}" for vector in saves], lets, names


def chain_deck(corner, params):
    saves, lets, names = mixer_probes(cells.read(corner.netlist, "mixer"))
    text = common.deck(corner, "benches/chain.sp", params, extra=saves)
    for marker, lines in (("* mixer probes\n", "\n".join(lets) + "\n"), (" mixer_vectors\n", " " + " ".join(names) + "\n")):
        if text.count(marker) != 1:
            raise common.BenchError(f"chain.sp: the marker {marker.strip()} is not there once")
        text = text.replace(marker, lines)
    return text


def chain(corner):
    prf, rf = setting("prf", PRF), setting("frf", RF)
    vavail = available(prf)
    intermediate = abs(rf - LO)
    chosen = common.trim_code(corner)
    common.ngspice(corner, "chain", chain_deck(corner, {"code": chosen.code, "frf": rf, "vavail": vavail}),
                   minutes=40)
    table = measure.read_table(corner.folder / "chain.txt")
    time = table["time"]
    baseband = {"i": table["v(bbi_p)"] - table["v(bbi_n)"], "q": table["v(bbq_p)"] - table["v(bbq_n)"]}

    # the divider must divide correctly before the window opens
    started = measure.divides_from(time, table["v(lo_p)"] - table["v(lo_n)"],
                                   table["v(xdut.xdiv.m_p)"] - table["v(xdut.xdiv.m_n)"], common.DIVIDER_SWING)
    if started > START:
        raise measure.MeasureError(f"the divider first divides correctly at {started * 1e9:.2f} ns, "
                                   f"after the window opens at {START * 1e9:.0f} ns")

    def gain(path, start, stop):
        stop = whole_periods(intermediate, start, stop)
        return measure.gain_db(measure.amplitude(time, baseband[path], intermediate, start, stop), vavail)

    # I/Q balance at the IF; Q leads I by 90 degrees for RF above the LO
    stop = whole_periods(intermediate, START, STOP)
    if rf <= LO:
        raise measure.MeasureError(f"tone {rf} Hz: the I/Q figures are defined for a tone above the LO")
    phasors = {path: measure.phasor(time, baseband[path], intermediate, START, stop) for path in baseband}
    gain_error, phase_error, rejection = measure.iq_balance(phasors["i"], phasors["q"])

    # LNA gain into the two mixers, at the tone
    tone_stop = whole_periods(rf, START, STOP)
    tank = measure.amplitude(time, table["v(xdut.tank_p)"] - table["v(xdut.tank_n)"], rf, START, tone_stop)

    # supply current over the window, by the trapezoidal rule
    current = -measure.mean(time, table["i(vdd)"], START, STOP)

    # quad current per gm drain in each mixer: least instant value over the whole run (it falls at
    # the LO crossings), and the headroom of its mean over the peak of its RF signal current
    quad = {name: table[name] for name in table if name.startswith("quad_id_")}
    headroom = {name: measure.headroom_pct(time, q, rf, START, tone_stop) for name, q in quad.items()}

    # Vds - Vdsat of the gm and quad devices: least over the whole run from 0 ns, which holds the
    # operating point (the divider at its metastable point, both quad gates equal: a crossing held
    # still), and least over the window with the LO running
    running = time >= START
    margins = {group: {name: table[name] for name in table if name.startswith(f"{group}_sat_")}
               for group in ("gm", "quad")}
    gains = {path: gain(path, START, STOP) for path in baseband}
    figures = {
        "code": chosen.code,
        "code_at_end": int(chosen.at_end),
        "gain_db": min(gains.values()),
        "gain_i_db": gains["i"],
        "gain_q_db": gains["q"],
        "gain_early_db": min(gain(path, START, MIDDLE) for path in baseband),
        "gain_late_db": min(gain(path, MIDDLE, STOP) for path in baseband),
        "lna_gain_db": measure.gain_db(tank, vavail),
        "iq_gain_error_db": gain_error,
        "iq_phase_error_deg": phase_error,
        "image_rejection_db": rejection,
        "power_mw": 1e3 * corner.vdd * current,
        "divider_start_ns": 1e9 * started,
        "quad_min_ua": 1e6 * measure.least({name: q.min() for name, q in quad.items()})[1],
        "quad_headroom_pct": measure.least(headroom)[1],
        # share of the window in which any quad pair of either mixer carries under a quarter of its mean
        "quad_dead_pct": measure.dead_pct(time, [quad[name] for name in sorted(quad)], START, STOP),
        # quad gates' crossing above their midpoint, in percent of their swing
        "lo_overlap_pct": min(measure.overlap_pct(time, table[f"v(xdut.lo{path}_p)"], table[f"v(xdut.lo{path}_n)"],
                                                  START, STOP) for path in baseband),
    }
    for group, devices in margins.items():
        figures[f"{group}_sat_mv"] = 1e3 * measure.least({n: v.min() for n, v in devices.items()})[1]
        figures[f"{group}_sat_run_mv"] = 1e3 * measure.least({n: v[running].min() for n, v in devices.items()})[1]
    # M1's drain-source voltage, from nets labelled in the drawn core
    figures["m1_vds_mv"] = 1e3 * measure.least({n: table[n].min() for n in table if n.startswith("m1_vds_")})[1]
    return figures


if __name__ == "__main__":
    common.main(chain)

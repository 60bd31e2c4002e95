# ============================================================================
# rx_noise.py    receiver DSB noise figure and flicker corner (estimates)
# ============================================================================
"""Receiver DSB noise figure at 2 MHz and baseband flicker corner, estimated from .ac and .noise.

These figures are estimates. ngspice has no periodic noise analysis, so the
mixer is treated as quasi-static: its state at each instant is the state of
the circuit with the LO frozen there.

Method
  1. A 28 ns transient with the LO running and no RF gives the levels of the
     divider's clock gates, its latches' outputs and the quad gates of both
     mixers at 32 equally spaced phases of the 2.432 GHz LO period, averaged
     over 16 periods from 20 ns.
  2. At each phase the bench holds those four nodes at their levels through
     chokes, and the LO sources at their EMF, and runs .ac and .noise about
     the frozen operating point, at baseband (1.26 kHz to 50 MHz) and near
     the LO (2.372 to 2.492 GHz). The output is the I output, bbi_p - bbi_n.
  3. Noise sources ahead of the quad (the 100 ohm source, the LNA, the gm
     pair with its degeneration and gate resistors, the bleed) reach the
     quad's inputs the same way at every phase, so their phase dependence is
     that of a differential current into the quad's inputs, read by .ac. At
     baseband they reach the output through the period average of that
     transfer, which is near zero for balanced switching. Near the LO they
     reach it through its first harmonic, from both sidebands (DSB), and the
     RF output voltage is turned into baseband with the output impedance at
     RF and at baseband.
  4. The quad's flicker noise is a slow source that keeps its sign over the
     period, so its output amplitudes at the phases add with the signs of the
     transfer of a current across the device before squaring. The quad's
     white noise, the load, the Q mixer and the bias give the mean of their
     densities over the phases, as a white source modulated by the switching
     does.
  5. nf_dsb_db is the total output density at 2 MHz over the part from the
     source resistors (290 K). flicker_corner_mhz is the highest frequency
     where the total density falls through twice its white part (all but the
     flicker parts). conversion_gain_db is the same estimate's gain at 20 MHz
     from a 2.452 GHz input, to compare with the chain.

Approximations
  - The divider's own noise is left out of the estimate: with its latches
    held at frozen levels its .noise says nothing of the jitter of a running
    divider.
  - Quasi-static: the quad follows the LO with no delay of its own, and the
    gm drain does not dip at the crossings as it does in the transient. The
    estimated conversion gain is about 0.5 dB above the chain's.
  - The quad gates cross in about 25 ps, so 16 phases can miss every
    crossing and lose the quad's flicker noise. 32 phases are used (PHASES
    in keitrim/rx_noise.py): on the schematic at typical, 64 phases moved
    the noise figure by 0.05 dB, and 128 phases or a shift of 64 by half a
    step by 0.03 dB or less and the flicker corner by up to 11 %.
  - The schematic has no mismatch, so the switching is balanced and the
    baseband noise of the gm pair, its gate resistors and the bleed cancels
    at the quad. A duty error D lets (2D - 1)^2 of it through.
  - LO harmonics above the first are left out for the sources ahead of the
    quad; for the mixer's own white noise they would add about a fifth of
    its folded part.
  - The LNA core is one group: its devices are not named, so that its
    extracted netlist serves as well.
"""

import math
import re

import numpy

from keitrim import cells, measure, rx_noise

from benches import common

# LO and sweeps
LO          = 2.432e9           # as in lo_running.sp
PHASES      = rx_noise.PHASES
SETTLE      = 20e-9
PERIODS     = 16
BASEBAND    = 2e6               # noise figure frequency
IF          = 20e6              # gain check, as in the chain
PER_DECADE  = 5
BB_START    = BASEBAND * 10 ** (-16 / PER_DECADE)
BB_STOP     = BASEBAND * 10 ** (7 / PER_DECADE) * 1.001
RF_SPAN     = 60e6
RF_POINTS   = 13
DRIVE       = 0.5               # available voltage of the RF drive

# .ac steps a decade sweep by repeated products and .noise by decades, so
# their points differ by up to about 0.1 %
SWEEP_SLACK = 5e-3

# held nodes: deck source, transient vector
HELD = {"vlo_p": "v(elo_p)", "vlo_n": "v(elo_n)"}
HELD |= {f"vhold_{node}": f"v(xdut.xdiv.{node})" for node in ("ck_p", "ck_n", "m_p", "m_n", "s_p", "s_n")}
HELD |= {f"vhold_{node}": f"v(xdut.{node})" for node in ("loi_p", "loi_n", "loq_p", "loq_n")}

# probe currents at baseband and near the LO
BB_PROBES = ("itail", "iout", "iq1", "iq2", "iq3", "iq4")
RF_PROBES = ("vrf", "itail", "iout")

# contributors, by instance path in the flattened netlist; the first match wins.
# The I mixer's own groups name its devices, which an extraction renumbers,
# so they are filled in from the netlist (noise_groups).
GROUPS = {
    "source": r"^onoise_rrf_[pn]$",
    "lna_core": r"xdut\.xlna\.xcore\.",
    "lna": r"xdut\.xlna\.",
    "gm": ("gm", "degeneration", "gate_bias"),
    "bleed": ("bleed",),
    "quad": ("quad",),
    "load": ("load",),
    "mixer_dummies": ("dummy",),
    "q_path": r"xdut\.xmixq\.|^onoise_rbbq$",
    "lo": r"^onoise_rlo_[pn]$",
    "divider": r"xdut\.xdiv\.",
    "bias": r"xdut\.xbias\.",
}
OUTSIDE = {"load": r"^onoise_rbbi$"}       # the I baseband load outside the macro
LEFT_OUT = ("divider",)
AHEAD = ("source", "lna_core", "lna", "gm", "bleed")


def noise_groups(devices):
    """Patterns of every group, with the I mixer's devices by role; and each quad device's index."""
    roles = cells.mixer_roles(devices)
    patterns = {}
    for label, entry in GROUPS.items():
        if isinstance(entry, str):
            patterns[label] = entry
            continue
        names = [re.escape(device.name) for role in entry for device in roles[role]]
        alternatives = [rf"xdut\.xmixi\.({'|'.join(names)})\."] if names else []
        if label in OUTSIDE:
            alternatives.append(OUTSIDE[label])
        patterns[label] = "|".join(alternatives) or r"(?!)"
    quads = {device.name: cells.quad_index(device) for device in roles["quad"]}
    return patterns, quads


def group(name, patterns):
    for label, pattern in patterns.items():
        if re.search(pattern, name, re.I):
            return label
    raise common.BenchError(f"noise source {name} belongs to no group")


# ============================================================================
# Decks
# ============================================================================

def lo_states(corner, code):
    """Level of each held node at each phase, from the running LO."""
    common.ngspice(corner, "rx_noise_lo", common.deck(corner, "benches/rx_noise_lo.sp", {"code": code}))
    table = columns(corner.folder / "rx_noise_lo.txt", ("time", *HELD.values()))
    start = math.ceil(SETTLE * LO) / LO
    return {source: rx_noise.phase_levels(table["time"], table[vector], 1 / LO, PHASES, start, PERIODS)
            for source, vector in HELD.items()}


def probe(name, on):
    if name == "vrf":
        return [f"alter vrf_p acmag = {0.5 if on else 0}", f"alter vrf_n acmag = {0.5 if on else 0}"]
    return [f"alter @{name}[acmag] = {1 if on else 0}"]


def transfer(name, sweep, file):
    lines = probe(name, True)
    lines += [sweep,
              "let re = real(v(bbi_p, bbi_n))",
              "let im = imag(v(bbi_p, bbi_n))",
              f"wrdata {file} re im",
              "destroy"]
    return lines + probe(name, False)


def control(states, part):
    """Control section: every phase's held levels, then its transfers or its noise."""
    if part not in ("transfers", "noise"):
        raise common.BenchError(f"no control part {part}")
    baseband = f"dec {PER_DECADE} {BB_START:.6g} {BB_STOP:.6g}"
    near_lo = f"lin {RF_POINTS} {LO - RF_SPAN:.6g} {LO + RF_SPAN:.6g}"
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set sqrnoise"]
    lines += probe("vrf", False)
    for phase in range(PHASES):
        lines.append(f"* phase {phase}")
        lines += [f"alter {source} dc = {levels[phase]:.6f}" for source, levels in states.items()]
        if part == "transfers":
            for name in BB_PROBES:
                lines += transfer(name, f"ac {baseband}", f"rx_bb_{name}_{phase}.txt")
            for name in RF_PROBES:
                lines += transfer(name, f"ac {near_lo}", f"rx_rf_{name}_{phase}.txt")
            continue
        for band, sweep in (("bb", baseband), ("rf", near_lo)):
            lines += [f"noise v(bbi_p, bbi_n) vrf_p {sweep} 1",
                      "setplot previous",
                      f"wrdata rx_noise_{band}_{phase}.txt all",
                      "destroy all"]
    return "\n".join(lines + [".endc"])


# ============================================================================
# Results
# ============================================================================

def columns(path, names):
    table = measure.read_table(path)
    for name in names:
        if name not in table:
            raise common.BenchError(f"{path}: no column {name}")
    return table


def transfers(corner, band, name):
    """Complex transfers of one probe, phases by points, with their frequencies."""
    rows, freq = [], None
    for phase in range(PHASES):
        table = columns(corner.folder / f"rx_{band}_{name}_{phase}.txt", ("frequency", "re", "im"))
        if freq is None:
            freq = table["frequency"]
        elif not numpy.array_equal(freq, table["frequency"]):
            raise common.BenchError(f"{band} transfers of {name}: phase {phase} has other frequencies")
        rows.append(table["re"] + 1j * table["im"])
    return freq, numpy.array(rows)


def densities(corner, band, freq):
    """Frequencies of the noise sweep, and white and flicker densities of every source, each phases by points."""
    white, flicker = {}, {}
    for phase in range(PHASES):
        table = columns(corner.folder / f"rx_noise_{band}_{phase}.txt", ("frequency", "onoise_spectrum"))
        if table["frequency"].shape != freq.shape or not numpy.allclose(table["frequency"], freq,
                                                                         rtol=SWEEP_SLACK, atol=0):
            raise common.BenchError(f"{band} noise, phase {phase}: frequencies differ from the transfers")
        for name, (thermal, slow) in rx_noise.split_noise(table).items():
            white.setdefault(name, []).append(thermal)
            flicker.setdefault(name, []).append(slow)
    if any(len(rows) != PHASES for rows in white.values()):
        raise common.BenchError(f"{band} noise: a source is missing at some phase")
    return (table["frequency"],
            {name: numpy.array(rows) for name, rows in white.items()},
            {name: numpy.array(rows) for name, rows in flicker.items()})


def rx_noise_bench(corner):
    chosen = common.trim_code(corner)
    states = lo_states(corner, chosen.code)
    # Transfers and noise in two runs: the operating point at each phase is found by stepping,
    # which KLU solves about five times faster on the extracted core, but KLU breaks .noise,
    # so the noise run keeps the default sparse solver.
    text = common.deck(corner, "benches/rx_noise.sp", {"code": chosen.code})
    for part, options in (("transfers", ".options klu\n"), ("noise", "")):
        deck = text.replace("\n.end\n", "\n" + options + control(states, part) + "\n.end\n")
        common.ngspice(corner, f"rx_noise_{part}", deck, minutes=40)

    # transfers
    bb_freq, bb = zip(*(transfers(corner, "bb", name) for name in BB_PROBES))
    bb_freq, bb = bb_freq[0], dict(zip(BB_PROBES, bb))
    rf_freq, rf = zip(*(transfers(corner, "rf", name) for name in RF_PROBES))
    rf_freq, rf = rf_freq[0], dict(zip(RF_PROBES, rf))
    load = (abs(bb["iout"]) ** 2).mean(axis=0)

    # densities, on the noise sweep's own points
    bb_freq, bb_white, bb_flicker = densities(corner, "bb", bb_freq)
    rf_freq, rf_white, rf_flicker = densities(corner, "rf", rf_freq)
    if set(bb_white) != set(rf_white):
        raise common.BenchError("the noise sources at baseband and near the LO differ")

    # output density of each group, white and flicker, at each baseband point
    leak = rx_noise.harmonic_ratio(bb["itail"], 0, PHASES)
    patterns, quads = noise_groups(cells.read(corner.netlist, "mixer"))
    parts = {label: [numpy.zeros_like(bb_freq), numpy.zeros_like(bb_freq)] for label in GROUPS}
    for name in bb_white:
        label = group(name, patterns)
        white, flicker = bb_white[name], bb_flicker[name]
        if label in AHEAD:
            near = rx_noise.sideband_density(rf["itail"], rf["iout"], rf_white[name] + rf_flicker[name],
                                               PHASES)
            sidebands = load * rx_noise.both_sidebands(bb_freq, LO, rf_freq, near)
            parts[label][0] += leak * white.mean(axis=0) + sidebands
            parts[label][1] += leak * flicker.mean(axis=0)
        elif label == "quad":
            device = quads[re.search(r"xdut\.xmixi\.([^.]+)\.", name, re.I)[1].lower()]
            parts[label][0] += white.mean(axis=0)
            parts[label][1] += rx_noise.coherent_density(bb[f"iq{device}"], flicker, PHASES)
        else:
            parts[label][0] += white.mean(axis=0)
            parts[label][1] += flicker.mean(axis=0)
    white = sum(part[0] for label, part in parts.items() if label not in LEFT_OUT)
    flicker = sum(part[1] for label, part in parts.items() if label not in LEFT_OUT)
    total = white + flicker

    # figures
    at = rx_noise.point(bb_freq, BASEBAND)
    source = parts["source"][0][at] + parts["source"][1][at]
    tone, band = rx_noise.point(bb_freq, IF), rx_noise.point(rf_freq, LO + IF)
    steering = rx_noise.harmonic(rf["vrf"][:, band] / rf["iout"][:, band], -1, PHASES)[0]
    figures = {
        "code": chosen.code,
        "nf_dsb_db": measure.noise_figure_db(total[at], source),
        "flicker_corner_mhz": rx_noise.flicker_corner(bb_freq, total, white) / 1e6,
        "conversion_gain_db": measure.gain_db(math.sqrt(load[tone]) * abs(steering), DRIVE),
        "output_nv_rthz": 1e9 * math.sqrt(total[at]),
        "switching_leak": leak[at],
        "switching_first": rx_noise.harmonic_ratio(rf["itail"][:, band], -1, PHASES)[0],
    }
    figures |= {f"share_{label}": (part[0][at] + part[1][at]) / total[at]
                for label, part in parts.items() if label != "source" and label not in LEFT_OUT}
    return figures


if __name__ == "__main__":
    common.main(rx_noise_bench)

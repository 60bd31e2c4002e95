======================================
keitrimreceiver design notes
======================================

Each design failure met while building the macro is kept here with its
cause and its fix. Figures name the run that gave them. Runs named
``readme_*`` are of the schematic first cut, before lna_core was drawn;
runs named ``x*`` are of the extracted core, ``s*`` of the schematic,
and ``t_*``, ``t8_*``, ``t9_*`` and ``p4_*`` of the versions of the
project's extraction in 3.8 (``t_chain_full`` of signoff's extraction).

1 Benches
=========

1.1 Tank file names in the ngspice loop
---------------------------------------

The tank bench wrote its eight sweeps as ``tank$step.txt``. ngspice read
``$step.txt`` as one variable name and stopped with "no such variable".
The files are now written as ``tank_$step``.

1.2 Noise summary with one frequency point
------------------------------------------

A noise sweep of one point gave a table of one row, which the table
reader rejects. The noise bench sweeps three points around 2.44 GHz and
takes the middle one. The ``all`` vector list of the noise summary writes
the frequency scale twice, so the reader now accepts a name that heads two
equal columns and still rejects one that heads two different columns.

1.3 Available input voltage printed from the deck
-------------------------------------------------

The chain deck printed the available input amplitude with ``echo
$&vavail``, and ngspice stopped with "no such variable" because a
``.param`` is not a front-end variable. The available voltage is now
computed in ``benches/chain.py`` from the input power (see 1.6 for the
level itself), and the deck receives it as a parameter.

1.4 Offset deck with an unknown subcircuit
------------------------------------------

The offset deck is run by signoff directly, with only the model header
and the leaf cells. Its first run stopped with "unknown subckt
keitrimreceiver", as the SPICE levels above the leaf cells were not
included. The deck now includes ``spice/coil.spice``, ``spice/lna.spice``
and ``spice/keitrimreceiver.spice`` itself. As it cannot run the trim
search, it fixes code 3, the code that the trim procedure picks at
tt_27C_1v80 (chain run at tt_27C_1v80); the offset does not depend on the
tank code to first order, since the tank is AC coupled to the mixer.

1.5 Quad current defined per device
-----------------------------------

The first chain bench took the least drain current of each quad device
as the quad current of design review finding 2. Each quad device is off
for half the LO period by design, so that figure was near zero at every
corner and said nothing about signal cut-off. The figure is now the sum
of the two quad devices on each gm drain, which is the current that the
signal must not cut off.

1.6 Chain input 6 dB below its stated level
-------------------------------------------

The first chain deck set each side's source amplitude to half of
sqrt(2 R P), so the differential EMF was sqrt(2 R P) and the tone reached
the macro 6 dB below the -40 dBm that the bench states (about -46 dBm
available). The gain figure was not affected, since the bench divided the
baseband amplitude by half of that same EMF and the chain is linear there,
but a run at a stated high level (design review finding 2) would have
been 6 dB too gentle. Cause: the available voltage across a matched load,
sqrt(2 R P), was taken as the whole differential EMF. Fix: each side's
EMF amplitude is now sqrt(2 R P), half the differential EMF, computed
once in ``benches/chain.py`` and passed to the deck, and
``tests/test_chain.py`` checks 4.47 mV at -40 dBm.

1.7 Least quad current mixes the LO crossings with the signal
-------------------------------------------------------------

Design review finding 2 asks whether the RF signal current cuts off the
bled quad. The least instant quad current per gm drain (1.5) answers a
different question: it falls near zero at every LO crossing even with no
signal worth the name (2.2), so it cannot show the signal's share. A
first replacement, the least mean over one LO period, was wrong too: the
signal current in the gm drain is at RF, next to the LO frequency, so a
mean over one LO period removes the signal along with the crossings (it
printed a higher figure at -22 dBm than at -40 dBm). The chain now also
prints ``quad_headroom_pct``: how far the mean quad current lies above the
peak of its 2.452 GHz component over 245 RF periods from 20 ns, in percent
of that peak (``measure.headroom_pct``, with tests of a known 20 % case,
the same case with mean and peak swapped, a signal twice as large and
crossing dips added). The instant figure stays printed as ``quad_min_ua``.
Its first version took any RF component above zero as a signal; a test
of a constant current showed that the single-bin transform of a constant
on the simulator's uneven time grid leaves about 3e-5 of the mean, so a
dead input gave a huge headroom in place of an error. It now refuses a
component under 1e-3 of the mean.

1.8 Operating margins over the whole run
----------------------------------------

The chain's least Vds - Vdsat of the gm, quad and M1 devices is taken
over the whole run from 0 ns, so it holds the operating point at 0 ns
(the LO at its mean level, both quad gates equal), the first 20 ns of
settling and the measurement window. Reading the saved margins showed
that the gm figure (``gm_sat_mv``) is set by that operating point in every
-40 dBm run, not by the running LO, which the figure's description had
not said. The chain now also prints the least over the window alone
(``*_sat_run_mv``, 20 to 120 ns); the whole-run figure stays, as the
stricter one. The chain's deck now takes the tone's frequency and
amplitude from ``benches/chain.py``, so the available-voltage formula
stands in one place.

1.9 Pending rows for the stretch rows
-------------------------------------

The first whole sign-off in CI ended SIGNOFF FAIL, not OPEN: the pending
list named the two stretch rows (rx_noise_figure_dsb and flicker_corner)
under signoff keys, but signoff only notes an unmeasured stretch row and
fails a pending row under which nothing fails. The missing rx_noise bench
now stands under the project's own key, rx_noise_bench.

1.10 Headroom window fixed at 245 periods
-----------------------------------------

The chain took the quad's RF headroom over 245 periods of 2.452 GHz from
20 ns, so a run at any other tone stopped with a window error. The count
now comes from the tone (``chain.whole_periods``, the longest window of
whole periods inside 20 to 120 ns), and the tone can be set with
``--at frf=...``; the baseband windows are cut the same way at the
intermediate frequency. Its first version ended the 70 to 120 ns window at
1.2000000000000002e-07 s, past the last sample, because 70 ns plus one
20 MHz period rounds up in floating point; two extracted chain runs were
lost to it before the window was clamped to its stop. Tests cover the
245-period default, 244 periods at 2.44 GHz, the clamp, and a window with
no whole period.

1.11 Device probes on the extracted core
----------------------------------------

An extracted lna_core has its devices renumbered, so the chain's probes
of M1's Vds and Vdsat stopped the run with "no such vector", and
lna_noise filed M1 and M2 under the tank. The chain now prints M1's
least drain-source voltage from nets labelled in the drawn core
(``m1_vds_mv``, c_p less s_p and c_n less s_n), and lna_noise reports the
core as one group (``share_core``, devices and wiring), adding M1 and M2
only where lna_core is the schematic (``common.schematic_core`` reads the
netlist, with tests of both kinds and of a netlist without the core).

1.12 rx_noise bench
-------------------

The rx_noise estimate freezes the LO at a set of phases and combines .ac
transfers with .noise densities. Five failures were met while building it
on the schematic.

- 16 phases missed the LO crossings: the flicker corner read 7.5 kHz
  against 77 kHz with 64 phases and 72 kHz with 128 (tt_27C_1v80, noise
  figure 5.25, 5.54 and 5.53 dB). 32 phases gave 5.59 dB and 92 kHz.
- Gmin stepping failed at every one of the 704 operating points of a run
  at ff_n40C_1v98 before source stepping found each, which took the run to
  4 minutes. The deck sets ``gminsteps=0`` and goes to source stepping at
  once (41 s).
- The LO buffer is AC coupled at both ends, so a DC level at the LO sources
  never reached the quad. The held nodes are set through 1 kH chokes on
  the bench side, which are open at every frequency of the analyses.
- The .noise and .ac sweeps of ngspice place their points a little apart
  on the same decade grid, so the densities are matched to the transfers
  within 0.5 % of frequency, and a larger gap fails the run.
- After ``noise``, the current plot is the summary, not the spectrum;
  ``setplot previous`` selects the spectrum before it is written.

The estimate holds no mismatch.

1.13 Simulation time of the extracted core
------------------------------------------

The drawn core extracts to about 330 transistors (one per finger) and
9,500 wiring resistors, against four multi-finger transistors in the
schematic. A chain transient that took 25 s on the schematic took more
than 10 minutes with ngspice's default sparse solver. With KLU
(``.options klu`` in the transient decks; KLU is kept out of the noise
decks, where it breaks .noise) it takes 8 to 10 minutes. A 3 ns piece of
the chain spent 8.6 s loading devices and 7.5 s factoring the matrix
(``rusage``): the resistors of vss and vcas form dense meshes between the
fingers' bulk and gate terminals (5,950 resistors among 252 vss nodes).

Three costs were cut. The offset deck's 30-sample run took 2.75 minutes a
sample; its time-step ceiling was raised from 4 to 10 ps, which moved two
fixed-seed offsets by 0.01 mV (runs s7_offset_4p and s7_offset_10p,
schematic). The chain keeps 4 ps: 10 ps moved its gain by 0.04 dB. The
rx_noise bench went from 64 to 32 LO phases, because each phase of the
extracted core took about 30 s and its noise files 18 MB; the schematic
table above puts the difference at 0.05 dB.

The first whole CI run with the drawn core was stopped after 50 minutes,
because rx_noise would have run past its 40-minute limit at three corners:
at most phases each of the eleven analyses solved its operating point by
source stepping, about 9 s each with the default sparse solver (about
110 s a phase, from the files' times). The transfers now run in a deck of
their own with KLU, which solved a phase's transfers and noise in 5 s
against 28 s, but wrote a noise file of one row, so the two noise
analyses of each phase stay in a second deck with the sparse solver
(hand runs of phase 0 of tt_27C_1v80). CI's wall time is in the README.

The model bench adds one stepped transient of the extracted chain (about
250 ns) and a 71 ns run at the model's P1dB at each corner, about 20
minutes of CPU alone, and the model fault runs it again at every corner.
In the CI run of commit 5912b87 the spec check took 82 minutes and the
faults check 32 minutes of wall time on 8 cores, of which the first 75
minutes shared the cores with the model's crossing runs and single design
runs.

The project's extraction of 3.8 cut these costs by four to eight times.
The time of each bench with it is in 1.14.

1.14 CPU time of each bench
---------------------------

The table gives the CPU time of each bench at tt_27C_1v80, as the user
time of ``signoff sim signoff/keitrimreceiver.toml BENCH --corner
tt_27C_1v80 -j 1`` (GNU time), which includes signoff's own check of the
project's netlist, a few seconds. The runs shared the 8 cores with other
runs. The column "signoff's" is the full extraction with resistance (run
t_chain_full, with the configuration of commit 8e8b99c); "vss, vcas" is
the first reduction of 3.8, with eight nodes a kind (runs t9_chain_tt and
t8_*) or, for the model, rx_noise, offset, trim and extraction benches,
one node a kind (runs t_model_tt, t_rx_noise_tt, t_offset_tt, t_trim_tt
and t_guard_tt); "project" is the netlist that
the macro's configuration now simulates (runs p4_BENCH_tt, from the
working tree of commit 7926228). The review's figures for signoff's
extraction were 34 minutes a corner for the model bench, 3.1 minutes an
offset sample and about 19 minutes a corner for rx_noise (Design review,
finding 23).

.. list-table::
   :header-rows: 1

   * - Bench
     - signoff's (s)
     - vss, vcas (s)
     - project (s)
   * - chain
     - 569
     - 146
     - 70
   * - lna_noise
     -
     - 8
     - 7
   * - lna_match
     -
     - 10
     - 7
   * - lna_band (four supply and temperature points)
     -
     - 25
     - 16
   * - tank
     -
     - 15
     - 11
   * - trim
     -
     - 23
     - 29
   * - model
     -
     - 442
     - 338
   * - rx_noise (32 phases)
     -
     - 193
     - 127
   * - offset (two samples)
     -
     - 82
     - 47
   * - extraction (signoff/lna_core.toml)
     -
     - 23
     - 28
   * - tank (signoff/lna_core.toml, signoff's extraction)
     - 63
     -
     -

rx_noise keeps the 32 LO phases of 1.12. The model bench keeps what it
measures: its stepped transient of the transistor chain (a reference
window and three levels, 20 ns of settling and 58 ns a level) took about
three of its 5.6 minutes on the project's extraction, the run at the
model's P1dB about one and the stepped run of the mixer alone, which plans
the levels, 42 s. Nothing was cut from it. The extraction bench's time is
mostly signoff's full netlist, which it runs as the reference.

The whole CI run on a clean clone of commit 58f26ce (8 cores,
2026-12-23) took 15.8 minutes of wall time and 82.3 CPU-minutes, as
.ci/run printed them: build 0.3, tests 0.5, the macro's configuration
71.8 (12.8 minutes of wall time: spec 6.8, faults 6.1), lna_core.toml 8.9
(2.0 minutes) and quad_headroom.toml 0.8 (0.3 minutes). From the run
folders' times, the spec check spent about 21 minutes in the model bench
at four corners, 11 in the 30 offset samples (about 23 s each), 7 in
rx_noise, 5.4 in the chain and under 5 in the other benches; the model
fault reran the model bench at every corner, about 21 minutes more. On 2
cores that CPU time is about 42 minutes. The run before it, of commit
7926228, whose reduction differed only in which terminal of a column
measured its distance on a net, took 15.3 minutes and 81.0 CPU-minutes.
The run after it, of commit ce55356 (the noise figure read through one
function, no other change to a figure), gave the same figures in 12.5
minutes and 64.9 CPU-minutes, with fewer design runs sharing the cores.

The first whole CI run with the first reduction of 3.8 (commit 9159c97,
8 cores) took 30.6 minutes of wall time and 162.1 CPU-minutes: the
macro's configuration 143.4, lna_core.toml 17.1 (of which 14 minutes
were the core's tank bench, 1.16) and quad_headroom.toml 0.7.

1.15 rx_noise operating point on the project's extraction
---------------------------------------------------------

In that run rx_noise failed at ff_n40C_1v98: in the noise deck, source
stepping failed on the first operating point and ngspice fell back to a
transient operating point, which the bench refuses, so the two stretch
rows were not measured there. The deck had gone to source stepping at
once (1.12) because gmin stepping failed at that corner. Fix: both decks
use dynamic gmin stepping (``gminsteps=1``), which the transfers deck
already used with KLU. By hand the noise deck of that run then solved all
64 operating points by dynamic gmin stepping in 93 s, and the bench gave
4.01 dB at ff_n40C_1v98 (run t_rx_noise_ff), against 4.02 dB on signoff's
extraction in the README of commit 5912b87.

1.16 Frequency steps of the core's tank bench
---------------------------------------------

The tank bench of signoff/lna_core.toml runs signoff's full extraction,
the reference, at eight codes, and took 208 s a corner with 901 points
from 2.0 to 2.9 GHz (1 MHz steps). The centre is the zero of the slope of
the tank impedance, interpolated between points, so 181 points (5 MHz
steps) give the same figure: the least step at tt_27C_1v80 moved from
51.245 to 51.242 MHz, in 63 s (run p4_coretank_tt).

2 Circuit
=========

2.1 Mixer gm drain below Vdsat
------------------------------

With the quad gate bias ``lo_vcm`` from a replica that copied only the
quad's gate-source voltage, the chain at tt_27C_1v80 printed a least
Vds - Vdsat of the gm devices of -25 mV. Cause: the replica put the gm
drain at Vdsat of the gm device, with no margin for the state where both
quad gates sit at their common mode and the quad's sources, the gm drains,
are lowest. Fix: a poly resistor (RVcm, 1 um by 10 um) in the replica's gm
leg lifts ``lo_vcm`` so that the gm drain sits about 0.1 V above Vdsat.

The figure is the least over the whole run from 0 ns (1.8). After the
fix it is 83 mV at tt_27C_1v80, 43 mV at ss_85C_1v62, 95 mV at
ss_n40C_1v62 and 137 mV at ff_n40C_1v98 (runs readme_chain_<corner>,
single-bench ``signoff sim`` runs of the schematic, named as in the
README), and in each run that least falls at the operating point at
0 ns, where the LO sits at its mean level: a crossing held still, which
is also the state with the LO stopped. With the LO running (20 to 120 ns)
the least is 193, 129, 216 and 268 mV (``gm_sat_run_mv``, same runs).
Where the least of the first, failing run fell was not recorded.

2.2 Quad current dip at the LO crossings
----------------------------------------

The least instant quad current per gm drain, the sum of the two quad
devices on it, is 9.8 uA at tt_27C_1v80, 34.7 uA at ss_85C_1v62, 0.68 uA
at ss_n40C_1v62 and 0.90 uA at ff_n40C_1v98 with a -40 dBm tone (runs
readme_chain_*), against a mean near 0.53 mA. At ff_n40C_1v98 it falls to
0.068 uA at -25 dBm and 0.0093 uA at -22 dBm (run
review2_chain_ff_n40C_1v98, ``--at prf=-25,-22``).

In the -22 dBm run every sample under 20 uA lies at one of two fixed
phases of the LO period, spread over all phases of the 20 MHz output, so
the dip comes from the LO crossings and the signal only deepens it.
Cause, by analysis: as both quad gates converge to their common mode at a
crossing, the quad's common source (the gm drain) must fall, and while it
falls the gm device discharges the gm drain capacitance in place of
drawing current through the quad; with fast LO edges the fall is limited
by the gm current. The charge is not lost, it flows through the quad
after the crossing, and the gain at -22 dBm is only 0.12 dB below that at
-40 dBm (25.05 dB against 25.16 dB). The signal itself leaves the quad a
headroom of 28.3 % at -22 dBm at ff_n40C_1v98 (1.7; the plan asks for
20 %), so finding 2 is met. Slower edges or less swing at the quad gates,
or less capacitance at the gm drain, would lift the dip; not tried.

2.3 Tank step from code 0 to code 1
-----------------------------------

The tank bench at tt_27C_1v80 gives centre frequencies from 2689 MHz
(code 0) down to 2224 MHz (code 7), with the least step 51.8 MHz and the
margins of codes 0 and 7 to 2.442 GHz at 247 MHz and 218 MHz (run
readme_tank_tt_27C_1v80). The largest step, 84.5 MHz from code 0 to
code 1, exceeds the plan's target of 65 MHz
or less per step, since the tank frequency falls as one over the root of
the capacitance and the first unit adds the largest share. No row bounds
the largest step (the row bounds the least step and monotonicity), and
the trim procedure reads the gain, so a larger first step costs at most
half a step of detuning at the parts that trim to code 0 or 1. Kept as it
is; a future bank with unequal weights could even the steps.

2.4 Quad near triode at 85 C with high passives (crossing runs)
---------------------------------------------------------------

The crossing runs (``make crossings``, outside CI) put the chain at the
passive pairings that the locked corners leave out. With high resistors
and capacitors at 85 C and 1.62 V, the least Vds - Vdsat of the quad
devices is -14.8 mV at ss (run crossing_chain_ss_85C_1v62_highrc) and
1.9 mV at ff (run crossing_chain_ff_85C_1v62_highrc), against 344 mV at
ss_85C_1v62 with low passives; the gain over 20 to 70 ns and over 70 to
120 ns then differs by 0.12 dB and 0.06 dB, though the gain itself stays
at 20.57 dB and 20.69 dB. Cause, by analysis: the high-resistance poly
load drops more of the supply at the same current, so the baseband common
mode, the quad drains, falls towards the quad sources, which the lo_vcm
replica holds at a fixed margin above the gm device. The other crossing
corners held: gain at least 20.20 dB and LNA noise figure at most 3.31 dB
(runs crossing_chain_* and crossing_lna_noise_*, first cut). The fix is in
2.5.

2.5 Quad below Vdsat with high passives and at -25 dBm
------------------------------------------------------

A -25 dBm tone at ss_n40C_1v62 put the quad 24.8 mV below Vdsat (M1 at
2 mA a side), while the gm devices kept 116 mV; at ss_85C_1v62, with low
passives, the quad kept 227 mV and the gm devices 49 mV (runs
s_chain_ssn40_25 and s_chain_ss_85C_1v62_25, schematic,
``--at prf=-25``). The shortfall follows the poly load, not
the transistors: high resistors drop more of the supply across the load
at the same current, and the baseband swing adds to it. Fix at the cause:
the bleed reference rose from 20 to 25 uA (MNbleed 5 um in place of 4 um),
so the PMOS bleed carries 0.40 mA of each gm device's current in place of
0.32 mA and the load about 0.08 mA less. The conversion gain, set by the
load and the gm, did not move (23.38 dB against 23.07 dB at ss_n40C_1v62,
-25 dBm). The quad then kept 56 mV there (run s_chainb_ss_n40C_1v62_25,
schematic) and, after the LNA current of 2.7, 41 mV.

A replica of the load drop in ``lo_vcm`` was the other way; the bleed was
chosen because it shrinks the drop and its spread over the passives
together, and leaves the gm devices' margin alone.

The cases are rows of ``signoff/quad_headroom.toml``, run whole in CI on
the schematic core, which gives about 2 dB more LNA gain than the drawn
core and so the larger swing (77 mV on the extracted core against 41 mV on
the schematic at ss_n40C_1v62, -25 dBm, runs x4_chain_ssn40_25 and
s6_chain_ssn40_25). Least quad and gm margins there: 72.4 and 206.2 mV at
ss_85C_1v62_highrc, 85.6 and 204.4 mV at ff_85C_1v62_highrc (-40 dBm),
40.9 and 132.0 mV at ss_n40C_1v62 with -25 dBm (run quad_headroom, the
configuration's own run, build/signoff/quad_headroom).

2.6 Crossing runs with the drawn core
-------------------------------------

``make crossings`` was run again with lna_core extracted and the fixes
of 2.5 and 2.7 in (runs crossing_chain_<corner> and
crossing_lna_noise_<corner>, 2026-12-22, commit e1d5351). Every crossing
corner holds its rows, at -40 dBm:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Power (mW)
     - Quad margin (mV)
     - gm margin (mV)
     - LNA NF (dB)
   * - ss_85C_1v62_highrc
     - 21.32
     - 14.33
     - 75.0
     - 209.4
     - 3.60
   * - ss_n40C_1v62_lowrc
     - 22.09
     - 13.58
     - 538.5
     - 192.6
     - 2.30
   * - ff_n40C_1v98_lowrc
     - 24.40
     - 19.13
     - 836.7
     - 231.6
     - 1.97
   * - ff_85C_1v62_lowrc
     - 20.51
     - 14.77
     - 435.4
     - 164.7
     - 3.26
   * - ff_85C_1v62_highrc
     - 21.60
     - 14.74
     - 87.2
     - 207.0
     - 3.35

The margins are the least Vds - Vdsat with the LO running. The least gain
is 20.51 dB, against the design target of 18 dB at the crossings.

2.7 LNA current raised for the drawn core
-----------------------------------------

The drawn core cost about 1.9 dB of LNA gain at ss_85C_1v62 after the
layout fixes of section 3, which left the chain at 19.31 dB there with
M1 at 2 mA a side (run x4_chain_ss85, extracted, figures read from its
chain.txt), short of the 19.5 dB design target. M1 now runs at 2.5 mA a
side (MPvg and MPcas 82.5 uA, 33 fingers): each 0.5 mA step gave about
1 dB of LNA gain at code 5 in AC runs of the extracted core, and the match
stayed below -25 dB there. The figures with it are in the README.

2.8 Stability off band
----------------------

lna_match now also prints the least real part of the differential input
impedance and of the tank's differential output impedance from 0.1 to
20 GHz at codes 0 and 7 (``zin_re_min_ohm``, ``zout_re_min_ohm``). Neither
goes negative at any locked corner (README). On the schematic at
tt_27C_1v80 the input's least real part is 106.5 ohm, near 2.1 GHz at
code 7, and the tank's is 0.059 ohm at 20 GHz, where the tank
capacitance shorts it (run s_match_tt).

2.9 Quad pairs dead at every LO edge
------------------------------------

The chain prints ``quad_dead_pct``: the share of the window (20 to
120 ns) in which either quad pair, the two quad devices on one gm drain,
carries under a quarter of its own mean current (``measure.dead_pct``,
each current taken as linear between samples). It is 9.94 % at
tt_27C_1v80, 8.05 % at ss_85C_1v62, 13.39 % at ss_n40C_1v62 and 11.69 %
at ff_n40C_1v98 (CI run of commit 58f26ce), with a dip at every LO
transition. Cause,
by analysis (Design review, finding 29): the quads' common source, which
also carries the gm drain and the bleed drain, holds about 0.2 pF, and the
pair's 0.45 mA slews it at about 2 V/ns, so it needs more than 100 ps to
follow the crossing that the 0.3 to 0.4 V quad-gate swing asks of it,
while the LO edge lasts about 50 ps. The gain rows are met with it. It is
not mended here: a slower or smaller quad-gate drive would change the LO
buffer, whose current the quadrature path's divider will take, so the LO
chain of that path is sized against this figure.

3 Layout
========

3.1 The drawn core
------------------

``layout/lna_core.tcl`` draws lna_core in Magic with the kit's device
generators, and ``make layout`` writes build/layout/lna_core.gds. The p
half lies left of the centre line and the n half is its mirror. From the
top: Cex and the gate feed at the outer edges, M1 over M2, each 60 fingers
of 3.5 um, then the fixed MIM as two 20.15 um halves across the centre
line, each with its top plate on one side, then the bank as unit MIMs of
11.8 um (four, two and one a side) with the bit switches on the centre
line, the bit inverters and the switch bias resistors. A metal5 plane a
side carries the tank node from the load coil's pin to the M2 drains, the
fixed MIM and the bank's top plates. Every port is labelled on metal in
the top cell. signoff/lna_core.toml passes DRC, LVS and extraction with
resistance, and holds the tank-centre row on the core alone.

3.2 Gate resistance of the input pair
-------------------------------------

The first drawing used 30 fingers of 7 um for M1 and M2, with the
generator's gate pads, which alternate between the two ends of the
fingers when L is under the contact pitch; each finger was fed from one
end. On the extracted core at ss_85C_1v62 the chain gave 16.68 dB (a run
of the chain deck of run x_chain_ss85 by hand with KLU, M1 at 1.5 mA) and
the LNA noise figure 5.50 dB against 3.36 dB on the schematic (runs
x_noise_ss85 and s_noise_ss85). The extracted gate nets g_p and g_n made
15 % of the output noise. Cause: about 2.2 kohm of poly in each finger,
fed from one end, is 25 ohm a side in series with a 50 ohm source. Hand
AC runs of the extracted netlist at code 5, with the resistors of one
group of nets set to 1 mohm at a time, put 1.9 dB of the 3.3 dB lost LNA
gain in the gate nets, 0.9 dB in the tank and bank nets, 0.3 dB in the
source and cascode nets and 0.4 dB in vss and vcas.

Fix: 60 fingers of 3.5 um, with poly bars along both rows of gate pads so
that each finger is fed from both ends (gate resistance falls as the
square of the finger width, and by four with two feeds), the top gate bar
of M1 widened to 1 um over its guard, and a 2 um metal2 feed from it to
Cex. The gate nets then cost 0.4 dB of LNA gain.

3.3 Model bin of the narrower fingers
-------------------------------------

With 3.5 um fingers the schematic's LNA gain fell by 1.65 dB at code 7
(14.16 to 12.51 dB at ss_85C_1v62, hand AC runs). Cause: the kit bins its
nfet models by finger width, so M1 fell into another bin than its bias
replica, one 7 um finger, and ran at less current. Fix: each replica
device (MR1, MR2, MR1c) is two fingers of 3.5 um, the same bin and the
same 1/30 ratio; the gain came back to 14.05 dB.

3.4 Bulk return through the guard rings
---------------------------------------

After 3.2 the vss nets cost 0.67 dB of LNA gain: the two halves' bulk
currents met only through the guard rings' local interconnect. Fix: the
guard sides that face each other between M2 and M1 carry metal1 rails
(the generator's guard contacts), joined across the centre line by two
metal1 strips; vss then costs 0.04 dB. A first single plate, 4.8 um tall,
failed Magic's and KLayout's rule for metal1 wider than 3 um, which needs
0.28 um to other metal1 (the M1 gate bar was 0.19 um away); two strips of
2.2 um keep the normal spacing.

3.5 Resistance of the tank path
-------------------------------

The extraction with resistance (parasitics = "rc") holds resistance in the
tank straps and in each bank branch: 168 resistors on d_p, 162 on d_n, and
14, 27 and 54 on x0, x1 and x2 of each side (build/extracted/lna_core.spice,
``signoff extract``). The tank's differential impedance at code 5 peaks at
185.1 ohm, 193.6 ohm with the d nets' resistors set to 1 mohm and 209.7
ohm with the bank branches' too (hand AC runs at ss_85C_1v62, M1 at
2.5 mA). With a
differential reactance of 26 ohm at resonance (2 x 0.85 nH), the added
conductance is that of 0.08 ohm a side in series with the capacitance for
the straps, and 0.14 ohm a side for the bank branches.

A hand figure from the drawn geometry for the strap path of one side: the
metal5 plane (0.029 ohm/sq, about 36 um wide and 20 um from the coil's pin
to the fixed MIM) about 0.015 ohm; the via4 row to the fixed MIM's top
plate ledge, four vias of about 0.38 ohm, 0.095 ohm; the ledge and the
metal4 over the plate about 0.02 ohm; the bottom plate tab's via3 and via4
arrays and metal3 about 0.05 ohm. About 0.18 ohm lies in series with the
fixed MIM, which carries a little more than half of the circulating
current, so about 0.06 ohm at the tank node against 0.08 ohm from the
extraction. The bank branches' share is mostly the switch fingers'
terminals in local interconnect, which the extraction models from each
finger's terminal to the metal1 stripe.

3.6 Losses left in the drawn core
---------------------------------

With all the fixes above, the drawn core still costs about 1.6 dB of LNA
gain at code 5 (12.17 dB against 13.81 dB with every wiring resistor at
1 mohm, hand AC runs, M1 at 1.5 mA): 0.66 dB in the bank branches, 0.38 dB
in the straps, 0.38 dB in the gate nets and 0.25 dB in the source and
cascode nets. The LNA current of 2.7 buys it back. Shorter switch fingers
or a wider via4 row at the fixed MIM would take some of it; not tried.

3.7 Stale bias in the core's own tank bench
-------------------------------------------

The tank bench of signoff/lna_core.toml biases the core from fixed
voltages taken from the bias block at typical. Reading the change once
more showed that they were still those of M1 at 1.5 mA with 7 um fingers
(0.723 V and 1.476 V), so the row on the core alone judged a core at
another current than the macro's. They are now the operating point of the
bias block at tt_27C_1v80 with M1 at 2.5 mA (0.774 V and 1.534 V, an
``op`` of the macro by hand). The whole CI run of the README predates this
change; ``signoff run signoff/lna_core.toml`` was run again after it.

3.8 The project's extraction
----------------------------

signoff's extraction with resistance (``signoff extract``, parasitics
"rc") holds one device a finger, 312 in all, and 11,267 resistors: every
net is split and then reduced to its device terminals and capacitor
nodes, which leaves a dense mesh on each net that many fingers share
(7,677 resistors among 278 nodes on vss, 1,023 among 203 on vcas). The
chain took 569 s of CPU on it at tt_27C_1v80 (run t_chain_full).

``make extraction`` runs ``signoff extract`` and then
``layout/reduce_extraction.py``, which writes build/layout/lna_core_pex.spice,
the netlist that signoff/keitrimreceiver.toml simulates (``extracted`` on
the cell) and that signoff checks against the schematic. Fingers that share
a node form a column (an M1 finger with the M2 finger above it, on one
bulk node; bank switch fingers on one bulk strip). Columns of one kind,
with the same devices, sizes and nets, are joined into at most four
groups, each of the columns nearest to one another in effective
resistance summed over their nets. In each group the terminals of each
device position are merged, so that its fingers become one device with m
equal to their count. Each net's network is then reduced exactly to its
terminals (the port, the merged nodes and the capacitor nodes) by
eliminating its inner nodes, so the resistance between any two groups,
and the path between the two halves on vss and vcas, stay with their
values. No capacitance between nets is lost. The result holds 86 devices
and 1,949 resistors (776 on vss, 64 on vcas); the script prints what it
merged on every net.

Three versions were tried, each against signoff's full extraction by the
extraction bench of signoff/lna_core.toml (LNA gain at 2.442 GHz at every
code, noise figure at the trimmed code).

- vss and vcas alone merged, one node for each kind of device in each
  half: the gain came out 0.027 to 0.040 dB high (runs t_guard_CORNER),
  too close to the row's 0.05 dB. Cause: the bulk mesh along a row of 30
  fingers is not at one potential, and one node hides its resistance. Hand
  AC runs at ss_n40C_1v62 put the whole difference on vss; vcas merged the
  same way moved the gain by under 0.001 dB.
- vss and vcas merged into eight nodes a kind: within 0.004 dB for gain
  and 0.0015 dB for noise figure (runs t8_guard_CORNER), but the chain
  still took 146 s, and CI 162.1 CPU-minutes (1.14).
- Fingers merged as above, with four groups a kind: within 0.0032 dB for
  gain and 0.0013 dB for noise figure (runs p4_guard_CORNER), and the
  chain takes 70 s (run p4_chain_tt). Each column's terminal on a net,
  from which its distance to the others is measured, was then taken in a
  fixed order of its devices, which regrouped a few columns: 0.0034 and
  0.0015 dB in the CI run of commit 58f26ce. Hand AC runs at ss_n40C_1v62 gave
  0.006, 0.003 and 0.002 dB at the worst code with two, four and eight
  groups, and a 10 ns piece of the chain took 3.0, 5.8 and 9.5 s, most of
  it in factoring the denser reduced networks.

The copies in one merged device share one mismatch draw (m multiplies one
instance). This does not touch the baseband offset, which the mixer sets
behind the AC coupling, but a mismatch study of the LNA itself would need
signoff's extraction or the schematic. The fixed-seed offset samples draw
differently on a netlist with fewer devices, so the offset figure moved
from the README of commit 5912b87 although the mixer did not change.

4 Model
=======

Runs named ``dev_*`` below are ``signoff sim`` runs of the model and trim
benches on the schematic core (``--schematic``) at tt_27C_1v80, and runs
named ``x_*`` are of the extracted core, each in build/signoff/.

4.1 Tanh limits softer than the transistors
-------------------------------------------

The first model limited the LNA current with a tanh at M1's bias current
and the tank voltage with a tanh in the mixer. The compression fit then
found its best mixer limit at the end of its range (run dev_model2): the
LNA's tanh alone dropped the gain by 0.89 dB at -20.75 dBm, where the
transistors dropped 0.46 dB. The transistor chain's drops follow the
mixer alone (0.44, 0.88 and 1.54 dB at 0.3, 0.4 and 0.5 V of differential
tank swing in the mixer's own stepped run), and a class-A input pair
hardly compresses before its trough reaches zero. A tanh fitted to the
mixer's drops left an rms error of 0.23 dB over the drops of 0.3 dB or
more, and put the 1 dB point about 1 dB early, because the quad cuts off
more sharply than a tanh bends.

Both limits are now ``x / (1 + (x/L)^(2p))^(1/(2p))``, which is close to a
tanh at p = 1 and sharper above it. The LNA's limit is twice M1's bias
current with p = 4, since the drain current swings from zero to twice its
bias; the mixer's limit and knee are fitted to the transistors. On the
same run's drops the fit leaves 0.024 dB rms, and its 1 dB point is
-18.01 dBm against -18.08 dBm interpolated from the transistors. The
whole bench then gave a P1dB of -18.01 dBm, and the transistor chain
dropped 0.98 dB at that level (run dev_model4).

4.2 Level plan from the mixer alone
-----------------------------------

The transistor chain is stepped around a P1dB estimated from a stepped
run of the mixer alone, which costs about a minute. With the tanh LNA of
4.1 that estimate was 4.7 dB low, and the bench needed three runs of the
chain before the gain had dropped 1.5 dB (run dev_model2). With the
limits of 4.1 the estimate lay within 0.2 dB, and one run of three levels
was enough (run dev_model4).
The mixer's stepped run was later dropped for a fixed plan of levels
(6.19).

4.3 Repeated time points in the model's sweep
---------------------------------------------

The model's swept level is one 8 us transient. At 5 us, a whole number of
LO periods, the LO's breakpoint met the running time and ngspice took
hundreds of steps below the printed resolution, so the table held one
time many times with values that differ in the tenth digit; the table
reader stopped on a time that does not increase (run dev_model3). Such
rows are now dropped when their values agree within a millionth of the
column's span, and a repeated time with other values is still an error.

4.4 Last window past the end of the run
---------------------------------------

A stepped run stopped at the end of its last window, and the window's end
computed in Python came out a few attoseconds past the last time point, so
the amplitude measurement rejected the window (run dev_model). Stepped
runs now go on for 1 ns past their last window.

4.5 Size of the model fault
---------------------------

The review's arithmetic sized the model fault for a bleed of 35 % of the
gm current, where a doubled bleed would leave the P1dB near -24.6 dBm at
ff_n40C_1v98 and a ratio 2.5 times too large would leave the quad about
0.1 mA.
The bleed is now 0.41 mA of 0.82 mA a side (operating point of the mixer
with its bias, tt_27C_1v80, schematic). A bleed replica drawn at half a
finger doubles the bleed: the operating point then gives 0.74 mA of bleed
and about 0.10 mA of quad current a side, and a ratio 2.5 times too large
would leave none, so that the mixer would not convert at all and the
bench could not fit a limit. The fault is therefore the half-finger
replica. On the schematic core at ff_n40C_1v98 it moves the model's P1dB
to -26.8 dBm (run fault_model); on the extracted core it gives -26.20 dBm
at ff_n40C_1v98 and -25.04 dBm at tt_27C_1v80 (runs xfault_model_ff and
xfault_model_tt), under the specification's -25 dBm at both, with the
transistor chain dropping 0.82 dB at the model's P1dB at typical. Each run
was made in a patched copy of the project.

The P1dB falls far less than the quad current: a quarter of the current
costs about 7 dB at typical, not the 12 dB of a quad that cuts off at its
own bias, so the catch at typical is narrow. A replica of 1.15 um (quad
about 0.05 mA a side) was tried on the schematic core: -29.7 dBm at
tt_27C_1v80 but only -26.0 dBm at ss_n40C_1v62 (runs f115_tt and
f115_ssn40), and its quad current falls steeply with the width, so the
half finger, a slip of an easy kind, stays the planted fault.

4.6 Model at the crossings
--------------------------

``make crossings`` now runs the model bench too, with the extracted core,
at the five crossing corners of 2.6 (runs crossing_model_<corner>, made
from the working tree of commit 5912b87 on 2026-12-22). The runs at
ss_85C_1v62_highrc, ff_n40C_1v98_lowrc and ff_85C_1v62_highrc started
before the transistor check at the model's P1dB was cut to one level, so
their check drop is taken against a reference level in the same run; the
other two take it against the stepped run's reference, as the bench does
now. Every crossing holds the model's rows:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Transistor gain (dB)
     - Model gain (dB)
     - Gain error (dB)
     - Model P1dB (dBm)
     - Transistor drop at it (dB)
   * - ss_85C_1v62_highrc
     - 1
     - 21.31
     - 21.40
     - 0.090
     - -18.75
     - 1.085
   * - ss_n40C_1v62_lowrc
     - 5
     - 22.10
     - 22.11
     - 0.014
     - -17.77
     - 0.961
   * - ff_n40C_1v98_lowrc
     - 5
     - 24.40
     - 24.46
     - 0.054
     - -19.66
     - 0.971
   * - ff_85C_1v62_lowrc
     - 5
     - 20.52
     - 20.55
     - 0.032
     - -16.15
     - 0.978
   * - ff_85C_1v62_highrc
     - 1
     - 21.59
     - 21.71
     - 0.118
     - -18.24
     - 1.055

The least P1dB is -19.66 dBm, against the specification's -25 dBm and the
design target of -22 dBm; the largest gain error is 0.118 dB, against the
design target of 0.5 dB.

5 Quadrature path
=================

Hand runs named here were made in a folder outside the repository with
the kit's models at the corner named; ``proto_*`` runs held bias, the
divider and both mixers with the tank tone from the bench (10 mV a side
at 2.452 GHz) and ideal load resistors in the latches, ``var_*`` runs were
``signoff sim signoff/keitrimreceiver.toml chain`` on copies of the tree
with one size changed, and ``split_*`` runs were 30 ns transients of the
schematic macro at tt_27C_1v80 with each block on its own supply ammeter,
averaged over 10 to 30 ns.

5.1 Measured block currents
---------------------------

Before the divider was added, the blocks drew (run split_old) 4.37 mA in
the LNA, 1.73 mA in the mixer, 3.06 mA in the LO buffer and 0.32 mA in
bias, 9.49 mA in all, against 10.2 mA of design currents; the chain on the
extracted core gave 9.37 mA. With the quadrature path (run split_new) the
LNA draws 5.94 mA, each mixer 1.68 mA, the divider with its followers
2.40 mA and bias 0.43 mA, 12.12 mA in all (21.8 mW), inside the 3.5 mA
that the LO chain may take and near the 22 mW design target.

5.2 Quad drive from the divider
-------------------------------

The divider's outputs, AC coupled straight to the quads, gave a near sine
of 0.43 to 0.53 V pk-pk a side at ss_85C_1v62, and the mixer's gain from
the tank fell from 5.59 dB with the old buffer (run proto_ref) to 3.71 to
4.17 dB (runs proto_d1 and proto_d2). More latch current (1.5 mA, 500 to
600 ohm) raised the swing to 0.59 to 0.67 V but brought back the dead
time, 5.7 to 7.7 % (runs proto_e1, proto_e5), because a sine's slope at
the crossing is what empties the quad pair (Design review, finding 36).
Cause: a latch at 4.864 GHz never settles to a square wave, and an AC
coupled complementary pair crosses at its midpoint.

Fix: a source follower per output between each latch and its coupling
capacitor. It rises with the latch but falls at its sink current over its
load, so each phase stays high past the crossing (make-before-break). The
sink current sets the trade: 0.25 mA gave 0 % at ss_85C_1v62 but 5.6 %
at ff_n40C_1v98 (run var_B), 0.2 mA gave 0 % at both (run var_A) for
0.45 dB less gain at ss_85C_1v62. The chain prints the crossing's height
above the midpoint as ``lo_overlap_pct``.

5.3 Gain at ss_85C_1v62
-----------------------

With the followers at 0.2 mA the chain gave 18.68 dB at ss_85C_1v62 with
the LNA at its old current (first chain run of the quadrature path), of
which about 1.1 dB went to the softer quad drive and the rest to the
second mixer's load. The LNA's bias mirror was raised from 82.5 to 115 uA
(M1 from 2.5 to about 3 mA a side on the schematic): 19.51 dB at
ss_85C_1v62 and 21.5 mW at typical (run var_E); a latch tail of 1.2 mA
added only 0.02 dB (run var_F). S11, noise figure and flatness stay met
at every corner with the higher current (hand ``signoff sim`` runs of
lna_match, lna_noise and lna_band: worst S11 -16.4 dB, NF 3.19 dB,
flatness 1.27 dB).

5.4 The second mixer's load on the tank
---------------------------------------

With the second mixer the tank centre of code 0 fell from 2695 to 2651 MHz
at tt_27C_1v80 (tank bench on the project's extraction). Each mixer input
is about 44 ohm in series with 139 fF a side, so the differential tank
capacitance grew by about 70 fF. The two fixed MIMs were cut from 20.15 to
19.7 um a side, in the schematic and the layout script, and code 0 came
back to 2701 MHz with its margins of codes 0 and 7 within 16 MHz of the
old ones at every corner. The core's own tank bench carries both mixers'
inputs and the new bias point.

5.5 Offset deck measures with a saved-vector list
-------------------------------------------------

The offset deck's ``.meas ... avg par('1000*(v(bbi_p)-v(bbi_n))')`` failed
with "no such vector as v(pa_00)" once the deck saved only the nodes it
needs: ngspice turns each ``par()`` into a hidden source that a ``.save``
list leaves out, and ``v(a,b)`` failed the same way. The deck now takes
the differences and the worse of I and Q in its control section and
prints them with ``echo``.

5.6 Clock bias replica tied to vss
----------------------------------

The first netlist of the bias block gave the clock-bias replica MRclk its
gate on vss. Its gate label sat at a point where an existing label of the
gm replica already stood, and xschem joins labels by position. The two
new devices were moved clear of the others, and the netlist was read
device by device.

5.7 Receiver noise estimates with the divider's drive
-----------------------------------------------------

rx_noise at tt_27C_1v80 (hand ``signoff sim``) gave a DSB noise figure of
8.16 dB and a flicker corner of 2.04 MHz, against 5.55 dB and 0.076 MHz
with the old buffer, with the quad devices 54 % of the output noise at
2 MHz. Cause: the followers' slow fall keeps both devices of a quad pair
conducting for longer each cycle, and a quad pair's own noise reaches the
output only while both conduct. The dead-time row and the gain rows were
put first. Both rows are stretch rows of the specification and estimates;
their figures at every corner are in the datasheet.

5.8 Start of the divider in each bench
--------------------------------------

A divider whose latches are exactly matched starts from its metastable
operating point, which a clock that is common mode to its data never
leaves (Design review, findings 24 and 35). Every bench that holds the
divider, except the start-up row's, gives the master a 20 uA differential
pulse for 50 ps from 10 ps (``benches/divider_start.sp``, or the same line
in ``benches/mixer_rig.sp``), prints when the divider first divides
correctly (``measure.divides_from`` on the master's outputs against the
bench LO) and refuses a run in which that is not before its window. The
chain, the offset bench (through ``benches/divider_started.py``), the
iq_mismatch bench, the model bench's transistor runs and rx_noise's LO
run use this pulse; the divider bench's start-up row uses a seeded noise
current instead. The divider divides from about 0.24 ns in every one of
these runs.

During that start the quads' gate bias settles through the output
coupling (4.3 kohm and about 1 pF), so the gm devices' Vds - Vdsat over
the whole run (``gm_sat_mv``) touches zero in the first nanoseconds
(-1.4 mV at ss_85C_1v62); over the window it is 71 to 169 mV
(``gm_sat_run_mv``).

5.9 Size of the model's swept run
---------------------------------

With four baseband nodes written at 12 digits, the model's swept run
wrote a 356 MB file, which took 3.4 GB of memory to read, and four such
benches run at once in CI. The stepped runs now write the I and Q
differences only.

5.10 Worse of the I and Q offsets
---------------------------------

The first whole run of the quadrature path (CI run of commit b721f5c)
failed output_offset at -302 mV at 3 sigma, while each sample's I and Q
offsets lay within 17 mV. Cause: the deck's ``let worse_i =
abs(offset_i_mv) > abs(offset_q_mv)`` is a redirection in ngspice's
control language, which wrote a file named ``abs(offset_q_mv)`` and left
a wrong value. The deck now compares with ``gt``, checked by hand on
unequal offsets in both orders and of both signs.

5.11 Divider tail from its speed
--------------------------------

The divider bench's speed sweep (clock 4 to 10 GHz in 0.25 GHz steps, the
bench LO's 40 ps edges kept) was run at ss_85C_1v62 with both latch tails
and loads scaled together so that each latch still swings 0.8 V a side
(``signoff sim ... divider`` on copies of the tree, runs tv_a to tv_d and
the CI run):

.. list-table::
   :header-rows: 1

   * - Tail a latch (mA)
     - Load (ohm)
     - Highest dividing clock (GHz)
   * - 0.2
     - 3,990
     - none: the bench stopped, not dividing at 4 GHz
   * - 0.3
     - 2,660
     - 6.0
   * - 0.5
     - 1,590
     - 8.75
   * - 0.7
     - 1,130
     - 10 or more
   * - 1.0
     - 800
     - 10 or more

0.5 mA would meet the 6.5 GHz row, but the followers then see a smaller,
slower swing, and the quad drive, not the speed, sets the gain at
ss_85C_1v62 (5.2, 5.3), so 1.0 mA a latch is kept. The 0.2 mA run was made
before the start-up figure read a divider that never divides as the run's
length, and its bench stopped instead of printing 0.

5.12 Mixer gain with the divider's drive
----------------------------------------

The model bench's mixer figure (the I mixer alone with bias and the
divider, tank to baseband) is 5.37 dB at tt_27C_1v80 and 3.81 dB at
ss_85C_1v62 (CI run of commit b721f5c), against 6.59 and 5.59 dB with the
old buffer. The chain's rows are met through the LNA's gain, but the
drawn mixer's row of the architecture (at least 5.0 dB with the divider's
drive) would miss at ss_85C_1v62 by about 1.2 dB; the drawn mixers and
divider are not built yet and stand in ``signoff/pending``.

6 Drawn mixers and divider
==========================

Hand runs named ``mg_*`` here were the ``mixer_gain`` bench of
``signoff/mixer.toml`` on the schematic (``signoff sim ... --schematic``),
rerun by hand from its run folder with one size changed in its
``cells.spice``; ``ch_*`` runs were ``signoff sim
signoff/keitrimreceiver.toml chain`` at the corner named, before the
mixers and the divider were drawn.

6.1 Mixer gain with the divider's drive
---------------------------------------

The mixer's own row (at least 5.0 dB from the tank to the baseband, quads
driven by lo_divider) read 3.81 dB at ss_85C_1v62 and 5.37 dB at
tt_27C_1v80 on the schematic (runs mg_base). The quad gates swung 0.43 V
a side at ss_85C_1v62 and fell at 3.75 V/ns, the rate that the 0.2 mA
follower sinks allow. Three ways were tried, each at every corner that
bounds it:

.. list-table::
   :header-rows: 1

   * - Change
     - Gain at ss_85C_1v62 (dB)
     - Dead time, worst corner (%)
   * - sinks 0.4 mA, load 11.5 um
     - 5.62
     - 21.9 at ss_n40C_1v62
   * - sinks 0.3 mA, load 11.5 um
     - 5.38
     - 7.0 at ss_n40C_1v62
   * - sinks 0.23 mA, load 13 um
     - 5.70
     - 1.71 at ff_n40C_1v98 (chain)
   * - sinks 0.2 mA, load 14 um
     - 5.72
     - 0 at every corner (chain)

A faster fall gives more swing but makes each gm drain's tail node fall
faster than its current can follow, and the quad pair empties (Design
review, finding 36). The short bench showed no dead time at ff_n40C_1v98
for 0.23 mA, but the chain, whose tank is the real LNA output, showed
1.71 % (run ch2_ff_n40C_1v98). The sinks stay at 0.2 mA and the load
resistors grow from 10 to 14 um (about 1.1 to 1.6 kohm): 5.72 dB at
ss_85C_1v62, 7.58 dB at ss_n40C_1v62 (runs mg_s6rl14). The chain then gave
21.41 dB at ss_85C_1v62 and 24.33 dB at tt_27C_1v80, 21.5 mW at typical,
no dead time at any corner, and a least quad Vds - Vdsat over the window
of 208 mV at ss_n40C_1v62, where the larger load's drop bites most (runs
ch3_*).

6.2 Device probes on the extracted mixers
-----------------------------------------

The chain probed ``@m.xdut.xmixi.xmq1...[id]`` and rx_noise grouped noise
by the mixer's device names, which an extraction renumbers, one device a
finger. Both now read the mixer's devices from the netlist they simulate
(``keitrim/cells.py``): quads, gm, bleed, loads and resistors by the nets
they join, which the extraction keeps from the schematic. Each margin
takes one finger of each device.

The extraction names about half the fingers source first. The first
chain on the extracted mixers negated their currents and read 94.6 %
dead time at tt_27C_1v80 (run chx_tt). Cause: the transistor model's
``id`` is the current from the higher of drain and source to the lower,
the same for a finger turned round (checked on one finger both ways
round at one operating point, 0.699 mA each), while its ``vds`` keeps the
sign of the names. A quad pair's current is now the plain sum of its
fingers, and a turned finger's margin is -vds - vdsat.

6.3 Wiring capacitance of the first mixer layout
------------------------------------------------

The first drawn mixer (area 4,793 um2) lost 1.4 dB of its own row on
signoff's C-only extraction: 4.30 dB at ss_85C_1v62 against 5.72 dB on the
schematic (run mgx_ss85). Rerunning that deck with groups of the
extraction's coupling capacitors removed gave back 0.70 dB for those on
lo_p and lo_n (11.6 fF a side, 5.1 fF of it between the two), 0.69 dB for
those on the tails and sources (59 fF a tail, 9 fF of it to vdd), 0.36 dB
for the gm gates and 0.16 dB for the baseband nodes; with none of them
the extraction gave 5.85 dB, so the fingers themselves cost nothing.
Cause: the divider's followers fall at their sink current, so every fF on
the quad gates costs swing, and each tail must follow the LO crossings.

Fix: the mixer was redrawn with each quad pair turned and the pairs
stacked, lo_p and lo_n fed from opposite sides with ports beside the
quad, the gm row in four ABBA units whose tracks cross only local
interconnect of the other device, and the tails in separate layers. Per
side, lo fell to 4.0 fF (0.36 fF between them), the tail to 36 fF in all
(22 fF apart from its own source) and the gate to 32 fF apart from its
coupling to rf, for 5,202 um2; the row read 5.17 dB at ss_85C_1v62 with
the old 30 fF LO wire loads.

6.4 Wire loads between the blocks
---------------------------------

The LO wire loads of the schematic's top level, 30 fF a net, were a guess
made for the old buffer and cost 0.8 dB of the mixer's row on their own
(5.08 dB with 10 fF and 5.26 dB with 5 fF in place of 4.30 dB, run
mgx_ss85). The floorplan of the top level (``spice/keitrimreceiver.spice``)
puts the divider between the two mixers, the I mixer mirrored, so that
each LO net runs about 55 um sideways and 10 um up: about 8 fF on metal3.
With that and the redrawn mixer, the row reads 6.24 dB at ss_85C_1v62,
7.52 dB at tt_27C_1v80, 8.00 dB at ss_n40C_1v62 and 8.41 dB at
ff_n40C_1v98 (runs mg2_*).

6.5 The divider's layout
------------------------

The first drawing of lo_divider moved the phase of Q against I by
+0.32 degree at tt_27C_1v80 against the schematic. Cause: the slave's own
p-to-n coupling was 0.25 fF larger than the master's, the plates between
the I and Q feeds coupled f_in to f_qp by 2.6 fF, the latches coupled to
each other by 0.8 fF and the clock lines ran near the latch outputs
(schematic sensitivities at tt_27C_1v80: 0.97 degree per fF of difference
in the latches' own coupling, -0.38 per fF between the latches, 0.23 per
fF between f_in and f_qp). Fix: the level order and the taps were
rearranged, the m_p stub matched, a vss shield drawn between i_n and q_p
and the clock crossing moved; the extracted divider now reads -0.25 to
-0.28 degree against -0.13 to -0.20 on the schematic, and divides at
10 GHz, the top of its sweep, at every corner. Seven DRC slips of the
first drawing (via2 and via3 boxes drawn below the cut size, which write
no cut and leave a net open without a DRC error, minimum areas, capm
spacing) were mended as they were met.

6.6 Offset and I/Q balance from one set of samples
--------------------------------------------------

The offset bench now carries a -40 dBm tone at 2.452 GHz and prints the
I/Q gain and phase errors and the image rejection of each sample
(``benches/offset_iq.py``) beside its offsets, so the 30 samples serve the
offset row and the three I/Q mismatch rows, on the extracted mixers and
divider. The tone leaves the offsets as they were: two samples gave the
same offsets within 0.02 mV with the tone 40 dB lower. A 10 ps time-step
ceiling moved a sample's phase by 0.12 degree against 4 ps, so the 4 ps
ceiling stays.

A first version took the tone at 2.472 GHz, for a 40 MHz IF and a window
half as long. On the schematic its phase error had a sigma of 0.78 degree
and 2.43 degrees at 3 sigma (run off_sch30), against 0.59 and 1.84 at
20 MHz on the short rig (run iqm_base). Cause: the baseband pole, near
73 MHz with the 14 um load, turns each load's R and C mismatch into more
phase at 40 MHz. The bench now runs at the chain's 20 MHz IF over 15 to
65 ns.

6.7 Follower sinks sized for matching
-------------------------------------

With the sinks at 6/0.3 um the short rig's phase error had a sigma of
0.59 degree (run iqm_base). The followers fall at their sink current, so
a sink's current mismatch moves its phase's crossing. Sinks of 12/0.6 um,
four times the area, gave 0.49 degree and 1.55 at 3 sigma (run iqm_sink)
for 0.2 dB more gain.

With the redrawn mixers and 8 fF LO wire loads, the 12/0.6 um sinks, which
carry about 0.28 mA against the 0.2 mA of the old 6/0.3 um ones (the
mirror's reference is 0.3 um long), emptied the quad pairs: the chain on
the extracted blocks read 13.4 % dead time at ss_n40C_1v62 and 22.9 % at
ff_n40C_1v98 (runs chf_*). Cause: less capacitance on the quad gates and
more sink current both steepen the followers' fall (Design review,
finding 36). Rerun from those folders with the sink fingers narrowed
(runs cht2_*): 10 um gave 9.9 % at ff_n40C_1v98, 8 um none at
ff_n40C_1v98 and ss_n40C_1v62, for 1.2 dB less chain gain at
ss_85C_1v62. The sinks are 8/0.6 um (2.7 times the old area), and the
mixer's load resistors grow from 14 to 15 um to win back about 0.5 dB.

6.8 Wire resistance against the loads
-------------------------------------

The drawn mixers and divider are extracted with capacitance only. Hand
figures of the largest wire resistances, by squares and the kit's sheet
resistances (metal1 and metal2 0.125, metal3 and metal4 0.047, local
interconnect 12.8 ohm a square), against the loads they feed:

.. list-table::
   :header-rows: 1

   * - Path
     - Resistance (ohm)
     - Load it feeds (ohm)
   * - mixer LO track, port to the farthest quad gate
     - 2.5
     - about 1,000 (quad gates at 2.43 GHz)
   * - mixer gm gate track, feed to the farthest unit
     - 4.0
     - 56 (24 um coupling MIM at 2.44 GHz)
   * - mixer source band, farthest finger
     - 3.2 (about 0.6 on average)
     - about 200 (degeneration)
   * - mixer baseband, quad to load resistor
     - 4.4
     - 1,100 to 1,600 (load)
   * - divider f feed, follower to output MIM, with its vias
     - 11
     - about 100 (follower) and 66 (22 um MIM at 2.43 GHz)
   * - divider vdd strap to the farthest latch load
     - 5.6
     - 800 (latch load); under 16 mV of common mode at 2.8 mA

Each is under a tenth of its load but the divider's f feed, which is the
same on all four phases; the mixer's bleed sources carry about 4 ohm of
bare local interconnect each, in series with a current source.

6.9 Gain budget at ss_85C_1v62
------------------------------

The architecture's budget at the row's worst corner, as measured with
the final sizes (hand ``signoff sim`` runs, before the whole CI run):

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Run
   * - The second mixer's input on the tank
     - about 0.44 dB of LNA gain; the LNA gives 15.68 dB into the two
       extracted mixers
     - 5.3; chg_ss_85C_1v62
   * - The mixers' layout
     - the mixer's own row falls from 6.59 dB (schematic) to 6.02 dB
       (extracted mixers), -0.57 dB
     - mg4_sch, mg3_ss_85C_1v62
   * - The divider's layout
     - the same row with the divider extracted too: 4.80 dB, -1.22 dB;
       the extra capacitance on the follower outputs slows their fall
     - mg4_both
   * - The divider's drive against the old buffer
     - 1.78 dB at the 10 um load (3.81 against 5.59 dB); the loads grew
       to 15 um and the LNA's current was raised to make it up
     - 5.12, 6.1
   * - The chain on the extracted core, mixers and divider
     - 20.48 dB, 2.48 dB over the 18 dB row
     - chg_ss_85C_1v62

The loads then came back from 15 to 13.5 um for the quad's margin at
-25 dBm (6.18). With them, CI's run of commit 1a9ddd9 reads at
ss_85C_1v62: 15.69 dB of LNA gain into the two mixers, the mixer's own
row 5.47 dB (extracted mixers and divider), and the chain 19.95 dB,
1.95 dB over the 18 dB row.

The gain step's normal state (architecture, modes) is not built.

6.10 Start of the divider in each bench
---------------------------------------

Every bench that holds the divider starts it one of two stated ways and
prints when it first divides correctly:

.. list-table::
   :header-rows: 1

   * - Bench
     - Start
     - Refuses a run
   * - chain, offset (with the I/Q figures), rx_noise's LO run, the model
       bench's transistor runs
     - 20 uA differential pulse into the master's outputs for 50 ps
       (``benches/divider_start.sp``)
     - that divides after its window opens or never
   * - mixer_gain (``benches/iq_tone.sp``), the model's mixer runs
     - the same pulse, written in ``benches/mixer_rig.sp``
     - the same
   * - divider_phase, the divider bench's runs, divider_speed
     - the same pulse, in ``benches/divider_rig.sp`` decks
     - that never divides
   * - the divider bench's start-up row
     - seeded noise current at both latches' outputs (trrandom, four
       seeds), no pulse
     - that never divides reads the run's length, which fails the row

On the extracted divider the start comes at 0.24 to 0.40 ns.

6.11 Offset and I/Q mismatch, schematic and extraction
------------------------------------------------------

The offset bench's 30 samples at tt_27C_1v80 give these figures on the
schematic blocks (``signoff sim ... offset --schematic``, run
off_sch_final, the final sizes) and on the extracted core, mixers and
divider, one mismatch draw a finger (the spec check of the whole CI run
of commit 1e741c2, the same as in its stopped run of commit 4e9b0af):

.. list-table::
   :header-rows: 1

   * - Figure, 3 sigma about the mean
     - Schematic
     - Extracted
   * - output_offset, the worse of I and Q (mV)
     - 27.5 (sigma 9.1)
     - 40.2 (sigma 12.3)
   * - iq_phase_mismatch (degree)
     - 2.04 (sigma 0.64)
     - -2.92 (sigma 0.87)
   * - iq_gain_mismatch (dB)
     - 0.19 (sigma 0.062)
     - 0.19 (sigma 0.062)
   * - least image rejection of a sample (dB)
     - 34.9
     - 34.3

The phase row is missed on both and stands in ``signoff/pending`` with
its three attempts (6.6, 6.7): follower sinks of 6/0.3 um (1.84 degrees at
3 sigma on the short rig of bias, divider and mixers, run iqm_base), 12/0.6
um (1.55 on the short rig, run iqm_sink; 1.87 on the schematic macro, run
off_sch30b, with 14 um loads) and 8/0.6 um (2.04 on the schematic macro,
2.92 extracted). The larger spread on the extraction is not explained
here; each finger there has its own draw, whose parallel sum should have
the schematic's spread. Larger latch and quad devices were not tried.
The offset grew with the load resistors (10 to 15 um) and is met.

6.12 CPU time with the drawn mixers and divider
-----------------------------------------------

Each bench was timed at one corner before the whole run (user time of
``signoff sim`` at tt_27C_1v80 unless named, the machine shared with other
runs). The first set was taken with the mixers extracted and the divider
a schematic, at a reltol of 1e-4:

.. list-table::
   :header-rows: 1

   * - Bench
     - Before the drawn blocks (s)
     - With the drawn blocks (s)
   * - chain
     - 77
     - 170 (mixers only), 197 (mixers and divider), 159 at reltol 1e-3
   * - one I/Q mismatch sample of the short rig
     - 9
     - 40
   * - one offset sample (30 ns)
     - 23
     - 83 (mixers and divider)
   * - model
     - 338
     - 821 (mixers only): mixer_block 91, the mixer's stepped run 277,
       the chain's stepped run 304, the model 57, the check 83
   * - rx_noise
     - about 50
     - 286
   * - divider, with its speed sweep
     - 40
     - 221; the sweep alone 159 at ss_85C_1v62
   * - trim
     - 29
     - 97
   * - mixer_gain (signoff/mixer.toml)
     - 10
     - 47

Scaled to four corners, 30 offset and 30 I/Q samples and the faults'
reruns, the set would have taken about 250 CPU-minutes, over the 150 of
the budget. A larger time-step ceiling saved little (the mixer's stepped
run took 260 s at 10 ps against 277 s at 4 ps), and the shorted dummies
cost nothing. The levers taken:

- The offset bench carries a tone and prints the I/Q figures, so one set
  of 30 samples serves four rows (6.6); the short I/Q rig is gone.
- The bleed fault (Design review, finding 21) is caught by a new row of
  ``signoff/quad_headroom.toml``, strong_quad_headroom: the quad's mean
  current at least 20 % above the peak of its RF signal current at
  -25 dBm at ss_n40C_1v62, the finding-2 figure that the bleed fault
  attacks. That run is the schematic chain, about 80 s: it reads 47.3 %
  and -25.3 % with the fault (hand runs qh_ok and faultq). The fault no
  longer reruns the model bench at four corners, about 55 CPU-minutes.
  The architecture's split of the model bench could not serve: the
  specification's gain agreement figure is ``model.gain_error_db``, so
  the gain agreement must stay in the model bench that the fault's row
  reruns.
- The divider's speed sweep is its own bench, run only at ss_85C_1v62,
  the corner of its row, so neither the other corners nor the divider
  fault rerun it.
- The macro's benches run at ngspice's default reltol of 1e-3 in place of
  1e-4: the chain at tt_27C_1v80 on the extracted blocks gave the same
  gain, power, dead time and overlap to the last digit printed and a phase
  error 0.0025 degree apart, in 159 s against 197 s (runs chr3_tt and
  chxx_tt). The drawn blocks' own configurations and lna_core's keep
  1e-4.

6.13 rx_noise at typical on the drawn blocks
--------------------------------------------

In the whole CI run of commit 1e741c2, rx_noise finished at three corners
(DSB noise figure 12.97 dB at ss_85C_1v62, 8.56 dB at ss_n40C_1v62 and
6.65 dB at ff_n40C_1v98) but its transfers deck at tt_27C_1v80 had written
12 of its 32 phases after 20 minutes, where the whole bench took 286 s at
that corner with the first mixer layout and the 6/0.3 um sinks (run
t_rx_noise). Each frozen phase needs an operating point with the latch
and quad-gate nodes held; on the final blocks ngspice's dynamic gmin,
true gmin and source stepping fail at some phases and it falls back to a
transient operating point. Each phase runs nine .ac analyses (six
probes at baseband, three near the LO), and each finds its operating point
again, so a phase takes about 1.6 minutes. A hand rerun of the
same deck at reltol 1e-4 was as slow, so the looser reltol is not the
cause. At 32 phases that passes the deck's 40-minute limit, and the bench
fails. Not mended: the next step is to start each phase's operating
point from the LO run's node voltages (``.nodeset``), and to find it
once a phase rather than once an analysis.

6.14 The whole CI run of commit 1e741c2
---------------------------------------

The run on a clean clone (8 cores) took 61.5 minutes of wall time and
232.8 CPU-minutes (the macro's configuration 56.3 and 217.8, lna_core.toml
2.6 and 8.6, lo_divider.toml 0.2 and 0.8, mixer.toml 0.8 and 3.1,
quad_headroom.toml 0.9 and 1.8), over the 30 minutes and 150 CPU-minutes
of the budget, and ended in SIGNOFF FAIL:

- rx_noise at tt_27C_1v80 ran past its 40-minute limit (6.13); its two
  stretch rows went unmeasured there.
- The divider_slave_clock fault patches the divider's schematic, which no
  longer changes any simulation now that the divider is drawn: LVS
  refuses the faulted schematic and the divider bench stops with an
  error, not a failed row (tool notes: a listed cell with a layout is
  simulated from its extraction). The fault must move to the layout.
- strong_quad_margin in quad_headroom.toml read -44.8 mV at ss_n40C_1v62
  with a -25 dBm tone: the 15 um loads' drop puts the quad below Vdsat
  there (6.1, 6.7). Not mended.
- mixer.toml and lo_divider.toml failed their spec check because the
  blocks round the drawn cell were listed as cells without a layout.
  They are now included as SPICE; both spec checks then pass
  (``signoff run ... --only spec`` on the working tree after the run).
- iq_phase_mismatch missed, as listed in ``signoff/pending`` (6.11).

Every locked row was met in the spec check. The planted faults
input_dc_block (macro), layout_bank_bit2 (lna_core.toml), divider_q_strap
(lo_divider.toml) and bleed_replica (quad_headroom.toml) were caught.

6.15 The whole CI run of commit 55763ec
---------------------------------------

CI's run of commit 55763ec (8 cores) took 62.9 minutes of wall time and
246.1 CPU-minutes and ended in SIGNOFF FAIL with three of the failures of
6.14 still there: rx_noise ran past its 40-minute limit at tt_27C_1v80,
the divider_slave_clock fault made the divider bench stop with an error
(divider_noise_m: a noise density is not positive) and not fail a row,
and strong_quad_margin read -44.8 mV at ss_n40C_1v62 with a -25 dBm
tone. mixer.toml and lo_divider.toml passed their spec checks there.
Mended in 6.16 to 6.18.

6.16 Source stepping for the frozen phases
------------------------------------------

A hand run of rx_noise at tt_27C_1v80 on commit 55763ec, alone on its
core (``signoff sim``, run rxn_tt), finished in 460 s of user CPU with the
same figures as before (DSB noise figure 9.75 dB, flicker corner
4.11 MHz). Its transfers log shows why each phase is slow: Newton from the
start values failed at 270 of the 288 operating points, dynamic gmin
stepping then took about 3 s each and failed at 81 of them into true gmin
stepping, and the phases that needed it took 20 to 30 s. A deck of three
of those phases took 83 s that way and 14 s with gmin stepping off, where
ngspice goes straight to source stepping, which converged at every one
(hand runs in one folder, optest). The time-out in CI's runs was not
reproduced; CI's deck and log were not kept, so whether a phase fell
through to a transient operating point there is not known.

``benches/rx_noise.sp`` now sets ``gminsteps=0``. Every operating point
of the transfers then came from Newton or from source stepping (source
stepping at 270 of 288 at tt_27C_1v80 and at all 288 at ss_n40C_1v62 and
ff_n40C_1v98, none at ss_85C_1v62), the bench took 286 s of CPU
at tt_27C_1v80, 142 s at ss_85C_1v62, 327 s at ss_n40C_1v62 and 295 s at
ff_n40C_1v98 (runs rxg_*), and its figures moved by no more than their
last digit (9.7548 against 9.7546 dB at typical). A phase where source
stepping failed too would fall to a transient operating point, which the
bench counts as a failed run.

6.17 The divider fault in the layout
------------------------------------

The divider is simulated from its extraction, so the divider_slave_clock
fault now patches both the schematic and layout/lo_divider.tcl: the
slave's clock gates are contacted from their other pads, which puts the
clock device of its tracking pair on ck_p and that of its holding pair on
ck_n, the master's wiring.
DRC and LVS of the faulted copy against its faulted schematic pass
(``signoff run signoff/lo_divider.toml --only lvs,drc``), and the divider
bench at tt_27C_1v80 reads divides_full = 0, divides_low = 0 and a start
time of 15 ns, the bench's limit (run fault_div). A first try, which put
both of the slave's clock gates on ck_p, still divided, with a phase
error of -31.7 degrees (the same run folder, before); it was not kept.

6.18 Load and bleed for the quad at -25 dBm
-------------------------------------------

With 15 um loads the quad sat 44.8 mV below Vdsat at ss_n40C_1v62 with a
-25 dBm tone (schematic core, as the row runs, run qh15). The quad's
margin moved steeply with the load's length, so each candidate was run
at that corner and level (``signoff sim signoff/quad_headroom.toml chain
--corner ss_n40C_1v62 --at prf=-25``, runs qhA to qhG); MNbleed sets the
bleed reference (5 um is 25 uA, 0.40 mA of bleed a side):

.. list-table::
   :header-rows: 1

   * - Load (um), MNbleed (um)
     - Quad margin (mV)
     - Quad headroom (%)
     - gm margin (mV)
   * - 15, 5
     - -44.8
     - 49.1
     - 32.5
   * - 14, 5
     - -5.4
     - 46.9
     - 34.3
   * - 15, 5.5
     - 1.8
     - 35.4
     - 41.1
   * - 14.5, 5.5
     - 24.1
     - 34.8
     - 41.9
   * - 14, 5.25
     - 20.2
     - 40.4
     - 38.4
   * - 13.5, 5.25
     - 44.9
     - 39.9
     - 39.3
   * - 13, 5
     - 43.7
     - 45.5
     - 36.1
   * - 14, 5.5
     - 48.0
     - 34.4
     - 42.7
   * - 13.5, 5
     - 18.1
     - 46.1
     - 35.2

14 um loads with MNbleed at 5.5 um (0.44 mA of bleed a side) gave the
most margin, and quad_headroom.toml passed whole with them, but on the
extracted blocks the chain at ff_n40C_1v98 then read 6.5 % dead time
(the row allows 2 %; run ch_ff_n40C_1v98): with less current left in the
quads a pair empties at the crossings there (Design review, finding 36).
That choice was dropped. The bleed stays at 5 um (25 uA) and the loads
are 13.5 um, in the schematic and the layout: the quad keeps 18.1 mV at
ss_n40C_1v62 with -25 dBm and its current 46 % above its RF peak (the row
asks 20 %). The mixer's own row reads 5.47 dB at ss_85C_1v62 (at least
5.0; run mgH), so shorter loads would leave it no margin. On the
extracted blocks the chain at ff_n40C_1v98 read no dead time and
26.19 dB (run chH_ff). quad_headroom.toml and mixer.toml then passed
whole (``signoff run``), the bleed fault caught.

6.19 The model bench's level plan
---------------------------------

In CI's run of commit 94179f3 the model bench took about 19 minutes a
corner with eight jobs sharing the cores; at tt_27C_1v80 the stepped run
of the mixer alone took 435 s of that, the stepped run of the transistor
chain 392 s, the check at the model's P1dB 133 s and the mixer's
characterisation 101 s (times between the files that each step wrote).
The mixer's stepped run served only to plan the chain's levels about an
estimated P1dB (4.2): the fit that sets the model's limit uses the
chain's drops alone. That run's estimates lay 0.4 to 0.6 dB above the
model's P1dB, which read -20.13 to -22.10 dBm over the four corners.

The chain is now stepped at fixed levels, -24, -22, -20 and -18 dBm, and
the bench's loop still adds levels where the gain drops less than
1.5 dB or fewer than three drops reach 0.3 dB. Hand runs on commit
94179f3 with this plan (runs mp_*, ``signoff sim``, one corner each):

.. list-table::
   :header-rows: 1

   * - Corner
     - Drops at the four levels (dB)
     - P1dB (dBm), before
     - Check drop (dB)
     - CPU (s)
   * - tt_27C_1v80
     - 0.45, 0.71, 1.12, 1.73
     - -20.58, -20.57
     - 0.954
     - 761
   * - ss_85C_1v62
     - 0.42, 0.66, 1.03, 1.57
     - -20.14, -20.13
     - 0.997
     - 733
   * - ff_n40C_1v98
     - 0.65, 1.00, 1.50, 2.23
     - -21.96, -22.10
     - 1.024
     - 752

One run of the chain was enough at each, the model's P1dB moved by at
most 0.14 dB and the gain agreement by at most 0.007 dB. The bench's
p1db_estimate_dbm figure, the mixer's stepped deck and the estimate's
function are gone. At ss_85C_1v62 the largest drop, 1.57 dB, is close to
the 1.5 dB the loop asks; a corner that falls short gets two more levels
from the loop, about 3 minutes more.

6.20 rx_noise's operating points on the drawn blocks
----------------------------------------------------

CI's run of commit ca1d9a8 (stopped by hand, see 6.21) ran rx_noise at
tt_27C_1v80 for more than 17 minutes and had written 10 of its 32 phases:
at phases 2, 3 and 9 each .ac took about 50 s. A deck of phase 2's first
.ac alone (hand runs in one folder, rxn) showed why: with ``gminsteps=0``
(6.16) source stepping failed and ngspice fell to a transient operating
point, 50 s of CPU. That point is not the frozen phase: the transient
runs 10 us, and through the 1 kH chokes the held nodes do not follow
their sources in that time. The divider's master output m_p read 1.19 V
there against the 1.80 V held, and the transfer from the quad's input
current to the baseband read 1042 against 2745 ohm at 1.26 kHz with the
operating point that dynamic gmin stepping found in 0.4 s, which holds
every node at its source. The bench counts a transient operating point
as a failed run (``benches/common.py``), so the run would have failed at
typical. CI's run of commit 94179f3 had passed on the same deck with the
figures below; the cause of the difference was not found (the order of
the extracted netlists between builds is one candidate, not checked).

Cause: either stepping alone fails at some phases of the drawn blocks:
source stepping at typical, and dynamic gmin stepping at a third of the
phases at ff_n40C_1v98. Fix: ``benches/rx_noise.sp`` no longer sets
``gminsteps=0``, so ngspice's own order runs, dynamic gmin stepping, then
true gmin stepping, then source stepping, and a phase falls to a
transient operating point only when all three fail. A run of the bench
at all four corners on the working tree after commit ca1d9a8
(``signoff sim`` of all four corners at once, run rxd, the machine
otherwise idle) met no transient
operating point:

.. list-table::
   :header-rows: 1

   * - Corner
     - Dynamic gmin done / failed
     - Then true gmin / source stepping
     - Wall (min)
     - DSB NF (dB)
     - Flicker corner (MHz)
   * - tt_27C_1v80
     - 81 / 27
     - 27 / 0
     - 3.3
     - 9.87
     - 4.29
   * - ss_85C_1v62
     - 0 / 0 (Newton at every point)
     - 0 / 0
     - 1.7
     - 13.04
     - 6.57
   * - ss_n40C_1v62
     - 261 / 27
     - 0 / 27
     - 5.0
     - 8.72
     - 3.63
   * - ff_n40C_1v98
     - 189 / 99
     - 99 / 0
     - 13.5
     - 6.75
     - 2.17

Of the transfers deck's 288 operating points a corner; the others came
from Newton. The noise figures are those of CI's run of commit 94179f3
to the two decimals kept from it (9.87, 13.04, 8.72 and 6.75 dB), and so
are its flicker corners at ss_85C_1v62 and ff_n40C_1v98 (6.57 and
2.17 MHz), and the bench took 23.0 CPU-minutes in all,
against 17.0 in that run: true gmin stepping at ff_n40C_1v98 is slow
(about 1 minute a phase where it is needed), where source stepping took
295 s for that whole corner (6.16). The better mend, still open, is the
one of 6.13: find each phase's operating point once, not once an
analysis.

6.21 CI's time against the budget
---------------------------------

The budget is 30 minutes of wall time and 150 CPU-minutes for the whole
``.ci/run`` on 8 cores (architecture, CI's time). CI's run of commit
94179f3 took 31.7 minutes and 208.9 CPU-minutes, most of it the model
bench (76.9 CPU-minutes) and the 30 offset samples (56.3). Three cuts
were tried after it:

- The model bench's fixed level plan (6.19), which drops the mixer's
  stepped run: kept.
- A time-step ceiling of 8 ps in place of 4 ps in the offset deck, on two
  samples of CI's run of commit ca1d9a8 (hand runs in one folder,
  ostep, alone on their cores): the samples took 53 and 66 s of CPU
  against 104 and 95 s, and their offsets moved by 0.004 mV at most, but
  the I/Q phase error moved by -0.13 degree in both (0.767 to 0.637 and
  0.384 to 0.249 degree) and the gain error by up to 0.003 dB. With 2 ps
  the first sample read 0.795 degree in 149 s, so 4 ps is within about
  0.03 degree of the finer step and 8 ps is not: rejected, since the
  phase row is the one already missed.
- A 25 ns window in place of one whole 50 ns IF period in the offset
  post, on two samples in an earlier session (the runs were not kept):
  the phase error moved by 0.15 degree and the gain error by 0.02 to
  0.04 dB. Rejected.

CI's run of commit ca1d9a8 was stopped by hand after about 30 minutes,
at the rx_noise failure of 6.20. CI's run of commit 1a9ddd9, with the rx_noise
mend, took 27.1 minutes of wall time and 148.8 CPU-minutes (the macro's
configuration 23.0 and 135.0, lna_core.toml 1.6 and 7.5, lo_divider.toml
0.2 and 0.8, mixer.toml 0.8 and 3.2, quad_headroom.toml 0.7 and 1.5,
build 0.2 and 0.2, tests 0.6 and 0.6), within the budget. From the run
folders' file times, with eight runs sharing the cores, the model bench
took 40.8 minutes over its four corners, the offset samples 40.1,
rx_noise 21.2, the chain 9.5, trim 6.2, the divider 5.0 and its speed
sweep 2.7; the faults check took 93 s of wall time.

The margin was small, and the next run spent it. CI's run of commit
e09425f, whose circuits, benches and configurations are those of
1a9ddd9 (it changed the documents and the pending list only), took 34.7
minutes of wall time and 178.2 CPU-minutes in the macro's configuration
and 190.9 in all (lna_core.toml 6.5, lo_divider.toml 0.7, mixer.toml
2.8, quad_headroom.toml 1.7, build 0.2, tests 0.7), and every figure
came out the same. From its run folders' file times every bench was
about 30 % slower than in the run of 1a9ddd9: the model bench 53.3
minutes over its four corners against 40.8, the offset samples 54.2
against 40.1, rx_noise 27.5 against 21.2, the chain 16.0 against 9.5,
trim 8.6 against 6.2. Nothing else ran on the machine during either run;
the cause of the spread was not found (CI's run of 94179f3 took 208.9
CPU-minutes, with the mixer's stepped run still in the model bench).

CI's run of commit 9bd71a5 (documents only since e09425f) took 32.0
minutes and 162.3 CPU-minutes (the macro's configuration 28.3 and
150.9), again with the same figures but for the last digits (the I/Q
phase row read -2.824816 degrees against -2.824826 in the run of
1a9ddd9, and ``make run`` on a clean clone of 1a9ddd9 read a typical
gain of 23.069 dB against the CI run's 23.072 dB; the extracted netlists
differ a little from build to build, their cause not found).

CI's run of commit 2673b2e (a comment, a dead parameter and documents
since 9bd71a5) took 38.9 minutes and 187.5 CPU-minutes (the macro's
configuration 34.5 and 172.8), as recorded when it ran; its run folders
were not kept. CI's run of commit 2696e6c (documents only since 2673b2e),
on a clean clone with an empty HOME, took 29.6 minutes and 137.6
CPU-minutes (the macro's configuration 25.7 and 125.6, lna_core.toml 1.3
and 5.9, lo_divider.toml 0.2 and 0.7, mixer.toml 0.7 and 2.9,
quad_headroom.toml 0.8 and 1.7, build 0.2 and 0.2, tests 0.5 and 0.6),
with the same verdicts and the same I/Q phase row, -2.824816 degrees.
Over these five runs of one design the whole run took 27.1 to 38.9
minutes and 137.6 to 190.9 CPU-minutes.

The budget is therefore met in two runs of five and stands in
``signoff/pending`` (ci_cpu_budget). The next cuts are the open mend of
6.13 and 6.20, one operating point a phase in rx_noise (most of its
27.5 minutes are the nine operating points that each phase solves
again), and the trim bench's repeat of the mixer's characterisation
that the model bench also runs (about 90 s a corner). On 2 cores a run
like that of e09425f would take about 95 minutes of wall time, under
CI's 120-minute limit; that was not run.

6.22 Where the I/Q phase mismatch comes from
--------------------------------------------

iq_phase_mismatch stays missed: -2.82 degrees at 3 sigma in CI's run of
commit 1a9ddd9 (mean -0.29, sigma 0.85 degree), where the row asks
within 2, so sigma would have to fall to about 0.57 degree. To see which
devices set it, sample 1 of that run (phase error 0.767 degree) was run
again with one device's gates raised by 5 mV through a series source,
or one resistor made 1 % longer, in a copy of its deck and netlist (hand
runs in one folder, sens, on the extracted blocks; a group is all
fingers of one schematic device, and for the mixer the I instance
alone). Each change's shift of the phase error, times the kit's sigma
for that device (threshold: 5.456 mV um for nfet_01v8_lvt, 3.356 for
nfet_01v8 and 5.856 for pfet_01v8, over the root of W L; resistance:
2.06 % over the root of W L for res_high_po), gives its share:

.. list-table::
   :header-rows: 1

   * - Devices
     - Kit sigma
     - Shift
     - Sigma of the phase error, each (deg)
     - Count
   * - follower sinks, nfet 8/0.6
     - 1.53 mV
     - +0.55 deg (I side), -0.55 (Q side) per 5 mV
     - 0.17
     - 4
   * - divider clock pairs, lvt 16/0.15
     - 3.52 mV
     - +0.25, -0.22, -0.25, +0.22 deg per 5 mV
     - 0.16 to 0.18
     - 4
   * - mixer bleed PMOS, 40/0.35
     - 1.57 mV
     - -0.40 deg per 5 mV
     - 0.13
     - 4
   * - mixer gm devices, 120/0.25
     - 0.61 mV
     - -0.70 deg per 5 mV
     - 0.085
     - 4
   * - mixer degeneration resistors, 5.73/1.2
     - 0.79 %
     - +0.105 deg per 1 %
     - 0.083
     - 4
   * - divider loads, 2.85/7.1
     - 0.46 %
     - -0.11 (master), +0.11 (slave) deg per 1 %
     - 0.05
     - 4
   * - latch pairs, followers, quads, tails, mixer loads
     - 
     - 0.05 deg or less per 5 mV or 1 %
     - 0.02 or less
     - 

The listed shares add to a sigma of about 0.60 degree against the 0.85
of the 30 samples (whose own sigma is uncertain by about 13 %); the rest
was not placed (the MIMs and the divider's bias resistors were not
perturbed). The sinks set how fast each follower falls, and so where the
make-before-break crossing lies; the clock pairs' thresholds move the
instants at which master and slave change; the bleed, gm and
degeneration move the mixer's tail currents, and with them when its
quads switch. Four times the area of the sinks, clock pairs, bleed
devices and degeneration resistors would halve their shares, which
takes sigma to about 0.70 degree if the unplaced part stays: still
over. The row therefore needs more than a resize of the divider and the
mixer, and stays in ``signoff/pending``; each of those resizes also
moves the divider's speed and clock load, the dead time and the mixer's
gain, and redraws both layouts.

6.23 Settling inside the offset window
--------------------------------------

The offset bench reads its I/Q figures from one IF period, 15 to 65 ns.
While looking for the spread of 6.22, a straight line fitted with the
20 MHz tone over that window took up 0.3 to 0.7 mV of baseband drift, and
removing it moved the phase error of all 30 samples of CI's run of
commit 1a9ddd9 by +0.17 degree on average (sd 0.055), leaving their
sigma at 0.856 against 0.846 degree. Two samples run on to 115 ns (hand
runs in one folder, late) show that the baseband is still settling:

.. list-table::
   :header-rows: 1

   * - Window (ns)
     - Sample 1 phase error (deg), as measured / line removed
     - Sample 2
   * - 15 to 65
     - 0.767 / 0.938
     - 0.384 / 0.551
   * - 40 to 90
     - 0.793 / 0.911
     - 0.407 / 0.536
   * - 65 to 115
     - 0.818 / 0.886
     - 0.441 / 0.505

Both readings move toward each other by 115 ns, so the settled phase
error lies between them, some 0.05 to 0.1 degree above the bench's
figure, and a straight line overcorrects a settling of some 100 ns. The
gain error moved by under 0.01 dB between the windows. The chain, whose window runs from 20
to 120 ns, shows no such shift: removing a line moves its phase error
by 0.011 degree or less at the four corners. So the offset bench's I/Q
phase carries a bias of about -0.05 to -0.1 degree in its mean, not in
its spread, which is what misses the row; the row's figure would move
from -2.82 to about -2.75 degrees.

Not mended. A fitted line would hide the settling rather than remove it,
and a later window costs about 1.3 CPU-minutes a sample for each further
50 ns (77 % more). Which node settles so slowly was not found: the bias
networks of the mixers' gates (about 17 kohm on 1.15 pF), of the quad
gates and of the divider's clock gates, and the baseband loads, all
settle within about 20 ns. The mend is to find that node and start it
at its value with the LO running, as the divider's start is stated for
each bench (6.10).

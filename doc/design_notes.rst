======================================
keitrimreceiver design notes
======================================

Each design failure met while building the macro is kept here with its
cause and its fix. Figures name the run that gave them.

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
replica holds at a fixed margin above the gm device. Not fixed yet: a
replica of the load drop in lo_vcm, or a smaller load resistor with a
larger degeneration ratio, would track it. It stands in
``signoff/pending`` as crossing_quad_headroom. The other crossing corners
hold: gain at least 20.20 dB and LNA noise figure at most 3.31 dB (runs
crossing_chain_* and crossing_lna_noise_*).

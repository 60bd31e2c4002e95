======================================
keitrimreceiver design review record
======================================

The findings of the design review of the first plan (Design review of the
first plan, its findings table) and of its second reading, each with the
failing case in short, its severity, the fix in the design, the test or
run that covers it, and its status. A run named ``readme_B_C`` or
``reviewN_B_C`` is ``signoff sim signoff/keitrimreceiver.toml B --corner C
--out build/signoff/readme_B_C`` (or ``reviewN_B_C``), with the ``--at``
settings given. The runs of the first two tables are of the schematic,
made before lna_core was drawn; the third table's name which figures come
from the extracted core. Rows still open stand in ``signoff/pending``.

First review
============

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - 1
     - A high-Rp tank gives 29 to 36 dB of LNA gain and an input P1dB
       near -33 dBm.
     - serious
     - Tank of 0.85 nH and about 5 pF per side, Rp near 120 ohm;
       M1 at 1.5 mA per side.
     - lna_band prints the LNA gain (tank over available input) at each
       supply and temperature; the model p1db row.
     - LNA gain 16.0 dB at tt_27C_1v80, 27 C, 1.8 V (run
       review1_lna_band_tt_27C_1v80, ``--at temp=27 --at vdd=1.8``);
       18.06 dB at ff_n40C_1v98, -40 C, 1.98 V (run
       readme_lna_band_ff_n40C_1v98). Met. The p1db row waits for the
       model (pending).
   * - 2
     - The signal current cuts off the bled quad at high input.
     - serious
     - Gm pair with poly degeneration, PMOS bleed, quad current per gm
       drain printed by the chain.
     - Chain at -25 dBm and -22 dBm at ff_n40C_1v98 printing the least
       quad current (the sum of the two quad devices on a gm drain) and
       the headroom of its mean over the peak of its RF signal current.
     - Met: headroom 77.8 % at -25 dBm and 28.3 % at -22 dBm, against the
       plan's 20 % (run review2_chain_ff_n40C_1v98, ``--at
       prf=-25,-22``); gain 25.12 and 25.05 dB against 25.16 dB at
       -40 dBm. The least instant current, 0.068 and 0.0093 uA, is set
       by the LO crossings, not the signal (design notes, Quad current
       dip at the LO crossings).
   * - 3
     - A low-gm, high-Rp LNA gives 4.8 dB NF at tt and 6 dB at
       ss_85C_1v62.
     - serious
     - Same as 1: low-Rp tank, M1 at a normal gm.
     - lna_noise at every corner, with the shares of M1, M2, coils, tank,
       input network, bias and mixer.
     - Met: 2.55 dB at tt_27C_1v80 (M1 12.6 %, coils 26.7 % of the
       output noise) and 3.25 dB at ss_85C_1v62, the worst (runs
       readme_lna_noise_tt_27C_1v80 and readme_lna_noise_ss_85C_1v62).
   * - 4
     - A loaded input Q of 3 leaves S11 near -7.5 dB at the band edges
       over the capacitor corners.
     - serious
     - Lg 9.6 nH and Ls 0.85 nH per side with Cex, sized for the plan's
       loaded input Q of about 1.6.
     - lna_match at every corner, with S11 at each band edge.
     - Met: worst -12.8 dB at the low edge at ss_85C_1v62 (run
       readme_lna_match_ss_85C_1v62); -22.0 dB at the high edge at
       ff_n40C_1v98 (run readme_lna_match_ff_n40C_1v98).
   * - 5
     - Corners that pair the passives in the benign direction hide
       about 2.5 dB of gain or of compression.
     - serious
     - The locked corners pair the passives as the review asks; the
       mixer gain rests on a poly ratio (load over degeneration).
     - The locked corners in every run; crossing runs of chain,
       lna_noise and the model as make targets.
     - The locked corners: met, every bench runs at all four. The
       crossing runs of chain and lna_noise are ``make crossings`` (five
       corners: ss and ff at 85 C, 1.62 V with high passives, ss at
       -40 C and ff at -40 C, 1.98 V with low passives, ff at 85 C,
       1.62 V with low passives): gain at least 20.20 dB and NF at most
       3.31 dB on the schematic first cut, where the quad was near triode
       at 85 C with high passives (-14.8 mV at ss), since mended (finding
       15; design notes 2.6 for the runs on the extracted core). The
       model bench at the same five corners, with the extracted core:
       gain error at most 0.118 dB and P1dB at least -19.66 dBm
       (design notes 4.6).
   * - 6
     - Fixed bias voltages leave the gm drain and M1 near triode at
       ss_n40C_1v62.
     - serious
     - lna_vcas and lo_vcm from replicas in the bias cell; the lo_vcm
       replica holds the gm drain about 0.1 V above Vdsat.
     - Chain at every corner printing the least Vds - Vdsat of the gm,
       quad and M1 devices over the run.
     - Met at ss_n40C_1v62: gm 95 mV, quad 109 mV, M1 520 mV, least over
       the run from 0 ns (run readme_chain_ss_n40C_1v62); the least gm
       margin is 43 mV at ss_85C_1v62 (run readme_chain_ss_85C_1v62). The
       gm figure falls at the operating point at 0 ns, with the LO at its
       mean level; with the LO running it is 216 mV and 129 mV (design
       notes, Operating margins over the whole run).
   * - 7
     - Kind models runs no DRC, LVS or extraction of the drawn core.
     - serious
     - lna_core gets a configuration of kind analog of its own.
     - signoff run on the lna_core configuration; the planted layout
       fault fails there.
     - Not built yet: lna_core is not drawn (pending, lna_core_layout
       and fault_layout).
   * - 8
     - The trim procedure accepted dead or garbled readings.
     - serious
     - The procedure raises on missing, non-finite and non-positive
       readings, on a count other than eight and on a spread under
       0.5 dB, and flags an end code.
     - ``tests/test_trim.py``: flat readings, NaN at each code, negative
       and zero readings, a peak at each end, ties and unequal values in
       both orders.
     - Met: the pytest cases pass (``make test``).
   * - 9
     - The MIM spread leaves less than half a step of margin at the ends
       of the bank.
     - minor
     - Bank span 2.22 to 2.69 GHz at tt_27C_1v80.
     - tank at every corner, printing the margins of codes 0 and 7 to
       2.442 GHz.
     - Margins held: the least is 82.8 MHz (code 7, ss_85C_1v62, run
       readme_tank_ss_85C_1v62) and 108 MHz (code 0, ss_n40C_1v62, run
       readme_tank_ss_n40C_1v62). The step target of 65 MHz or less is
       missed from code 0 to code 1 (84.5 MHz at tt_27C_1v80); no row
       bounds it (see the design notes, Tank step from code 0 to
       code 1).
   * - 10
     - An LO that starts at a rail leaves the buffer unbalanced into the
       measurement window.
     - minor
     - The bench LO starts at its mean level.
     - Chain prints the gain over 20 to 70 ns and 70 to 120 ns.
     - Met: they agree within 0.014 dB at every corner (runs
       readme_chain_*).
   * - 11
     - The CI estimate left out the planted faults.
     - minor
     - Faults aimed at the tank and lna_match benches.
     - CPU time of each bench recorded from the first whole run.
     - CPU time of each bench at tt_27C_1v80, from single-bench runs
       (``/usr/bin/time`` around ``signoff sim ... --out
       build/signoff/cpu_BENCH_tt_27C_1v80``), not from a whole run:
       chain 21.5 s, lna_noise 4.8 s, lna_match 5.7 s, lna_band 11.1 s
       (four supply and temperature points), tank 3.8 s, offset 150 s
       (30 samples, typical only); about 340 s for the four corners, on
       the schematic. With the drawn core extracted, CI's whole run is
       in the README (design notes 1.13). The layout fault and one circuit
       fault are built; the model fault is pending (fault_model).
   * - 12
     - A .noise with the quad held in one state overstates the flicker
       noise.
     - minor (stretch rows)
     - Transfers from .ac at about 16 LO phases.
     - pytest cases with a square-wave transfer and a known duty error.
     - Built: transfers at 32 frozen LO phases (16 missed the LO
       crossings, design notes 1.12), with those tests and a missing-input
       case in tests/test_rx_noise.py. Figures in the README, stated as
       estimates.
   * - 13
     - Small poly load resistors give too much offset.
     - minor
     - Load resistors of res_high_po 2.85 um by 10 um (28.5 um2 each).
     - The output_offset row, 30 mismatch samples at tt_27C_1v80.
     - Met: 3 sigma 14.8 mV (run readme_offset_tt_27C_1v80).

Second reading
==============

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - 1
     - Extraction with capacitance only leaves out the metal and via
       resistance in series with the tank (about 0.5 ohm of wiring takes
       the coil's parallel resistance from 130 to 94 ohm at 2.44 GHz), so
       an extracted row can pass while the drawn core loses gain and NF.
     - serious
     - lna_core is extracted with resistance as well as capacitance, or
       series resistors calculated from the drawn metal and vias are put
       in the tank, switch and source paths of every extracted row. The
       rule stands in lna_core's schematic.
     - The extracted rows, once lna_core is drawn.
     - Done with resistance extraction; see finding 19 below.

Review of the first cut
=======================

The review of the landed first cut (Design review, findings 14 to 19)
read the netlists and the chain's waveforms and ran single benches. Runs
named ``x*`` are ``signoff sim`` runs of the extracted core, ``s*`` runs of
the schematic (``--schematic``), in build/signoff/; "CI" is the whole
``signoff run`` of each configuration in .ci/run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - 14
     - Gain margin against the drawn core: 20.58 dB least on the
       schematic, and tank wiring costs dB.
     - serious
     - Input pair of 3.5 um fingers fed from both ends, vss strips, a
       wide gate feed (design notes 3.2 to 3.4); M1 at 2.5 mA a side
       (2.7).
     - chain at every locked corner on the extracted core (CI).
     - Met on the extracted core with its metal resistance: least
       conversion gain 20.20 dB at ss_85C_1v62 (CI, commit d426e1f),
       against the 19.5 dB target; at least 20.51 dB at the crossings
       (make crossings, design notes 2.6).
   * - 15
     - Quad below Vdsat at -25 dBm at ss_n40C_1v62 and at -40 dBm at
       85 C, 1.62 V with high passives.
     - serious
     - More of the gm current bled (0.40 mA a side in place of 0.32 mA),
       so the load drops less (design notes 2.5).
     - Rows crossing_quad_margin, crossing_gm_margin,
       strong_quad_margin and strong_gm_margin in
       signoff/quad_headroom.toml (CI); chain at -25 dBm at the locked
       corners.
     - Met: least quad margin 72.4 mV at the crossings (-40 dBm) and
       40.9 mV at ss_n40C_1v62 with -25 dBm, gm at least 132 mV
       (schematic core, the harder case). On the extracted core
       the least quad margin at -40 dBm is 208.5 mV at the locked corners
       (CI) and 75.0 mV at the crossings (make crossings), and 77.0 mV
       at ss_n40C_1v62 with -25 dBm (run x4_chain_ssn40_25, M1 at
       2 mA). The other locked corners at -25 dBm were run on the
       schematic only, with M1 at 2 mA: quad 205 mV at tt and 196 mV
       at ff before the bleed change (runs s_chain_tt_27C_1v80_25 and
       s_chain_ffn40_25), 302 mV at ss_85C_1v62 after it (run
       s_chainb_ss_85C_1v62_25).
   * - 16
     - No figure shows that the LNA is stable off band.
     - minor
     - None needed so far.
     - lna_match prints the least real part of the differential input
       and tank impedances from 0.1 to 20 GHz at codes 0 and 7; tests
       of the measurement in tests/test_bench_parts.py.
     - Met: least real part of the input 103.5 ohm and of the tank
       0.208 ohm (at 20 GHz, where the tank capacitance shorts it) over
       the four locked corners, extracted core (CI).
   * - 17
     - The chain's headroom window is 245 periods of 2.452 GHz.
     - minor
     - The count comes from the tone (design notes 1.10).
     - tests/test_bench_parts.py: 245 periods at 2.452 GHz, 244 at
       2.44 GHz, the clamp at the window's end, no whole period.
     - Met in the tests. No chain run at another tone was made.
   * - 18
     - Extraction renumbers devices: the chain's M1 probes and
       lna_noise's M1 and M2 groups break.
     - serious
     - M1's Vds from labelled nets; the core's noise as one group, M1
       and M2 only on a schematic core (design notes 1.11).
     - chain and lna_noise on the extracted core at every corner (CI);
       tests of the core check in tests/test_bench_parts.py.
     - Met: both run on the extracted core (README).
   * - 19
     - Metal resistance lumped at the ports or left out.
     - serious
     - parasitics = "rc" for lna_core in both configurations; no metal
       resistors typed in or drawn in the core. The routing from the
       core to the coils is the kit's metal resistors in lna.spice.
     - The extracted netlist holds resistance on the tank straps and in
       every bank branch; a hand figure of the strap path (design notes
       3.5).
     - Met: 0.08 ohm a side at the tank node from the extraction against
       about 0.06 ohm by hand for the straps, 0.14 ohm for the bank
       branches. Magic's extraction serves; its cost is simulation time
       (design notes 1.13).

Review of the remaining plan
============================

The same review read the plan for the model, the trim bench and the model
fault (Design review, findings 20 to 22). Runs named ``dev_*`` and
``x_*`` are ``signoff sim`` runs of the schematic and of the extracted core
(design notes, section 4); "CI" is the whole ``signoff run`` in .ci/run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - 20
     - A P1dB fitted to drops of 0.1 to 0.2 dB moves by several dB, and a
       tanh is softer than a quad that cuts off.
     - serious
     - The transistor chain is stepped until its gain has dropped 1.5 dB,
       from a fixed plan of four levels about the P1dB (first about a P1dB
       estimated from the mixer alone; design notes 6.19); the fit uses drops of
       0.3 dB or more, and fits the knee of the mixer's limit as well as
       its level (design notes 4.1, 4.2). The transistor chain is run
       again at the model's P1dB; a goal holds its drop between 0.5 and
       1.5 dB.
     - model bench at every locked corner (CI), with the stretch row
       p1db_check and its goal; tests of the fits in
       tests/test_model_fit.py (known RLC, known limit and knee, drops
       under 0.3 dB ignored, too shallow a drop, garbled input).
     - Met on the extracted core (CI, commit 5912b87): the stepped run
       reached drops of 1.62 to 1.80 dB at every corner in one run of
       three levels, the fitted mixer knee is 1.4 to 1.6, the model's
       P1dB is at least -18.39 dBm (ss_n40C_1v62), and the transistor
       chain drops 0.964 to 1.031 dB at the model's P1dB. The five
       crossing corners give 0.961 to 1.085 dB (design notes 4.6).
   * - 21
     - Gain agreement can't see a circuit slip, and a doubled bleed
       leaves the P1dB near -24.6 dBm.
     - serious
     - The model fault is caught by input_p1db. It is sized by the
       operating point of the present bias: the bleed replica drawn at
       half a finger doubles the bleed and leaves the quad about 0.1 mA
       a side; a ratio 2.5 times too large would leave the mixer dead
       (design notes 4.5).
     - The [[fault]] bleed_replica (tests/faults/bleed_replica.patch),
       which reruns the model bench at every corner (CI).
     - Met (CI, commit 5912b87): the faults check passed, as the
       faulted model's P1dB fell to -25.04 dBm at tt_27C_1v80 and
       -26.20 dBm at ff_n40C_1v98, under -25 dBm, and to -23.61 and
       -23.32 dBm at the two slow corners. The catch at typical is
       narrow, since a quarter of the quad current costs only about
       7 dB of P1dB (design notes 4.5).
   * - 22
     - A stepped transient in both the trim and the model bench takes
       hours of CPU.
     - minor
     - The trim bench runs the model's small-signal part alone. The
       model bench steps the transistor chain once, at four fixed levels
       (design notes 6.19), and runs one more level at the model's P1dB;
       the long bench has its minutes set.
     - CI wall time.
     - Measured (CI, commit 5912b87, 8 cores): the spec check took 82
       minutes and the faults check 32, most of it the model bench's
       transient of the extracted chain, which also shared the cores with
       design runs for its first 75 minutes. The whole .ci/run took 119
       minutes, over the 30-minute aim; the long runs are the extracted
       core's transients (design notes 1.13).

Review of the design as built and of the quadrature plan
========================================================

The review of the landed design (Design review, findings 23 to 29) found
the CI time and the quad's dead time below; findings 24 and 26 to 28 belong
to the quadrature path, which is not built yet and stands in
``signoff/pending``. Runs named ``p4_*`` are ``signoff sim`` runs on the
project's extraction (design notes, 1.14 and 3.8); "CI" is the whole
``.ci/run`` on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - 23
     - CI took 119 minutes against CI's limit of 120 and the aim of 30;
       signoff's extraction of lna_core holds 11,267 resistors, 7,677 of
       them a dense vss mesh.
     - serious
     - The macro's configuration simulates the project's extraction
       (``make extraction``, ``layout/reduce_extraction.py``): fingers
       of one kind joined into four groups a kind, each net reduced
       exactly to its terminals, 86 devices and 1,949 resistors. rx_noise
       keeps its 32 phases; the core's own tank bench takes 5 MHz steps.
     - .ci/run prints each configuration's wall and CPU time and the
       whole run's; each bench's CPU time at one corner (design notes
       1.14).
     - Met (CI, commit 58f26ce, 8 cores): the whole .ci/run took 15.8
       minutes of wall time and 82.3 CPU-minutes (the macro's
       configuration 12.8 and 71.8, lna_core.toml 2.0 and 8.9); the
       chain takes about 70 s a corner against 569 s on signoff's
       extraction (design notes 1.14). All three configurations end in
       SIGNOFF PASS.
   * - 25
     - Collapsing vss and vcas hides a measured loss between the halves,
       and a comparison outside CI can't guard it.
     - serious
     - The reduction merges only the terminals of neighbouring fingers of
       one kind and keeps the exact resistance between groups and between
       the halves. signoff/lna_core.toml runs the extraction bench: LNA
       gain at 2.442 GHz at every code and noise figure at the trimmed
       code, with the coils and the mixer's load, on signoff's full
       extraction and on the project's, at every corner of that
       configuration.
     - Rows extraction_gain and extraction_nf, 0.05 dB each (CI); tests
       of the reduction in tests/test_reduce_extraction.py (exact star-mesh
       figures, parallel gate resistors, two groups kept apart, garbled
       netlists).
     - Met (CI, commit 58f26ce): the largest differences are 0.0034 dB
       of gain (ss_n40C_1v62, code 3) and 0.0015 dB of noise figure
       (ss_85C_1v62). A first reduction that merged vss into one node a
       kind in each half gave 0.027 to 0.040 dB (design notes 3.8).
   * - 29
     - Each quad pair carries under a quarter of its mean current for
       7.6 to 12.6 % of the time, at every LO edge.
     - serious for the quadrature path
     - Not mended here: the figure is printed, and the quadrature path's
       LO chain is sized against it (design notes 2.9).
     - Chain figure quad_dead_pct at every corner (CI); tests of
       ``measure.dead_pct`` (a sine with a known share, two pairs in both
       orders, falling and rising edges, bad input).
     - Printed (CI, commit 58f26ce): 9.94 % at tt_27C_1v80, 8.05 % at
       ss_85C_1v62, 13.39 % at ss_n40C_1v62 and 11.69 % at
       ff_n40C_1v98, 0.5 to 0.8 points above the review's 9.2, 7.6,
       12.6 and 11.1 %, which were read from a run on signoff's
       extraction by a method not recorded here. Open for the
       quadrature path's LO drive (2 % or less).

Review of the quadrature plan, as built
=======================================

The quadrature path (Design review, findings 24, 26 to 29, 35 and 36)
is built: lo_divider, a CML divide-by-two with source followers to the
quads, and the mixer cell twice. "CI" is the whole ``.ci/run`` on a clean
clone of commit 177f78c; hand runs are named in the design notes
(section 5).

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - 24
     - A divider whose latches are exactly symmetric never starts in
       simulation, and the model's latches share that equilibrium.
     - serious
     - The divider bench starts it from its symmetric operating point on a
       seeded trrandom current at both latches' outputs, sized from a
       .noise run of the latch outputs, and takes the worst of four seeds;
       a log with "Transient op" is refused. The model's master carries an
       input offset of 0.001 of its swing.
     - Row divider_start (10 ns or less, every corner, CI); the model's
       tests in tests/test_model.py (toggles within 1 ns, stays at zero
       without the offset).
     - Met (CI): the divider divides correctly from 0.38 to 0.49 ns at
       the four corners; the model toggles within 0.1 ns.
   * - 26
     - The first I/Q power budget came to 23.5 mW, and the measured and
       design currents disagreed.
     - serious
     - Each block's current measured first (design notes 5.1); the LO
       chain is the divider and its followers only, 2.40 mA at typical.
     - Row supply_power (CI); runs split_old and split_new.
     - Met (CI): 21.51 mW at tt_27C_1v80, under the 22 mW target and
       the specification's 24 mW.
   * - 27
     - A 3-sigma statistic on the image rejection fails designs that meet
       2 degrees and 0.3 dB; thirty extracted chain runs would add about
       11 minutes to CI.
     - serious
     - The iq_mismatch bench (bias, divider and both mixers on the
       schematic, the tank tone from the bench) takes 30 fixed-seed
       samples: the signed phase and gain errors at 3 sigma about their
       means, and the image rejection in every sample.
     - Rows iq_phase_mismatch, iq_gain_mismatch and iq_image_mismatch
       (CI); tests of ``measure.iq_balance``.
     - Met (CI): -1.90 to 1.83 degrees and -0.19 to 0.25 dB at 3 sigma about the means (sigma 0.62 degree and 0.073 dB); the least image
       rejection of the 30 samples is 38.0 dB.
   * - 28
     - Q leads I for RF above the LO with the slave as LO_Q; the textbook
       image-rejection formula is round-off for a balanced pair; rx_noise
       must hold the divider's outputs and say that its noise is left
       out.
     - minor
     - The chain's phase error is Q against I less 90 degrees, so a
       swapped sign reads near 180; the image rejection is taken with
       sin^2(e/2) and held within 100 dB; rx_noise holds the divider's
       clock gates, latch outputs and the quad gates, and leaves out the
       divider's noise (its docstring says so).
     - Rows image_rejection and iq_phase_error at every corner (CI);
       tests of ``measure.iq_balance`` with a swapped sign.
     - Met (CI): phase error -0.03 to -0.09 degrees, image rejection
       61.7 dB or more at the four corners.
   * - 29
     - Each quad pair carried under a quarter of its mean current for 8 to
       13 % of the time, at every LO edge.
     - serious for the quadrature path
     - The followers rise with the latches and fall at 0.2 mA, so each
       phase stays high past the crossing (design notes 5.2).
     - Row quad_dead_time, 2 % or less at every corner (CI); the chain
       prints the crossing's height as lo_overlap_pct.
     - Met (CI): 0 % at the four corners, with the crossing 1.1 to 7.7 %
       of the swing above its midpoint.
   * - 35
     - The chain and the other benches that hold the divider also start
       from its symmetric operating point, where nothing controls the
       start.
     - serious
     - Every such bench gives the master a 20 uA differential pulse for
       50 ps, prints when the divider first divides correctly and refuses
       a run in which that is not before its window (design notes 5.8).
     - chain, offset, iq_mismatch, model and rx_noise (CI);
       ``measure.divides_from`` tests.
     - Met (CI): the divider divides from 0.23 to 0.25 ns in each of
       these runs.
   * - 36
     - A gentler edge at today's swing does not reach the 2 % dead time;
       only a small swing or make-before-break does.
     - serious for the quadrature path's LO chain
     - Make-before-break from the followers' slow fall; the sink current
       set against dead time at ff_n40C_1v98 and gain at ss_85C_1v62.
     - Row quad_dead_time (CI); runs var_A and var_B.
     - Met (CI). The softer drive costs the mixer about 1.1 dB at
       ss_85C_1v62, which the LNA's higher current makes up, and raises
       the quads' share of the output noise, so the stretch rows of the
       receiver's noise estimate are missed and listed in
       ``signoff/pending``.

Review of the drawn mixers and divider
======================================

The mixer cell and lo_divider are drawn (Design review, findings 32 to
36) and the macro's configuration simulates them from signoff's
capacitance-only extraction, with the project's extraction of lna_core.
"CI" is the whole ``.ci/run`` on a clean clone of commit 1a9ddd9; hand
runs are named in the design notes (section 6). Findings 30 and 31
belong to the modes (power-down and the gain step), which are not built
and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - 30
     - (the modes)
     - 
     - Not built.
     - 
     - Open: power_down in ``signoff/pending``.
   * - 31
     - (the gain step)
     - 
     - Not built.
     - 
     - Open: gain_step in ``signoff/pending``.
   * - 32
     - Nothing allocated the gain margin at ss_85C_1v62, and the mixer's
       own row used the bench LO.
     - serious
     - A loss budget at ss_85C_1v62 (design notes 6.9); the mixer's row
       in ``signoff/mixer.toml`` drives its quads from lo_divider; the
       mixer's loads grew from 10 to 15 um, then came back to 13.5 um for
       the quad's margin at -25 dBm (6.18); the first mixer layout was
       redrawn for less wiring capacitance and the LO wire loads were set
       from a floorplan (6.1, 6.3, 6.4).
     - Row mixer_gain at the four corners of its configuration; the chain
       prints lna_gain_db, gain_i_db and gain_q_db at every corner (CI).
     - Met (CI): the mixer's row reads 5.47 dB or more, and the chain
       19.95 dB at ss_85C_1v62, 1.95 dB over the 18 dB row, on the
       extracted core, mixers and divider.
   * - 33
     - CI's CPU time would pass 150 minutes with two extracted mixers and
       the divider.
     - serious
     - Each bench timed at one corner before the whole run (design notes
       6.12); offset and I/Q figures from one set of 30 samples; the bleed
       fault moved off the model bench; the divider's speed sweep at its
       row's corner only; ngspice's default reltol in the macro's benches;
       the model bench's fixed level plan (6.19); rx_noise's stepping
       order, which ends its slow phases at typical (6.20).
     - The CPU table that .ci/run prints.
     - Open: met in CI's run of commit 1a9ddd9 (27.1 minutes of wall time
       and 148.8 CPU-minutes on 8 cores), missed in CI's run of commit
       e09425f with the same circuits and benches (34.7 minutes, 190.9
       CPU-minutes); in ``signoff/pending`` (design notes 6.21).
   * - 34
     - Layout keys move the offset and I/Q mismatch rows onto the
       extracted blocks.
     - moderate
     - Both run on the extracted blocks, each finger with its own
       mismatch draw, and their rows say so; a schematic run at typical is
       recorded beside each (design notes 6.11).
     - Rows output_offset, iq_phase_mismatch, iq_gain_mismatch and
       iq_image_mismatch (CI); run off_sch_final.
     - Offset, gain and image rejection met (CI). The phase row is missed
       at -2.82 degrees at 3 sigma (2.04 on the schematic) and stands in
       ``signoff/pending`` with three recorded attempts; a sensitivity run
       places most of its spread (design notes 6.22).
   * - 35
     - Every bench that holds the divider starts from its symmetric
       operating point.
     - serious
     - The start of each bench is stated (design notes 6.10); each prints
       when the divider first divides and refuses a run in which it does
       not.
     - chain, offset, model, rx_noise, mixer_gain, divider_phase, divider
       and divider_speed (CI); tests of the post scripts
       (tests/test_iq_posts.py).
     - Met (CI): the extracted divider divides from 0.24 to 0.50 ns.
   * - 36
     - Make-before-break quad drive, measured.
     - serious for the quadrature path's LO chain
     - The followers' sinks are set against dead time on the extracted
       blocks (8/0.6 um; 10 um emptied the quad pairs at ff_n40C_1v98,
       design notes 6.7).
     - Row quad_dead_time at every corner; the chain prints
       lo_overlap_pct (CI).
     - Met (CI): 0 % at the four corners; the crossing now lies within
       2 % of the swing of its midpoint, so the margin to the dead-time
       edge is small.

The drawn divider's own row (``signoff/lo_divider.toml``) holds the phase
of Q against I at the quads of both mixers within 0.5 degree; it reads
-0.23 to -0.27 degree (CI). Its planted layout fault, q_p's coupling MIM
fed from the far end of a 190 um strap
(``tests/faults/divider_q_strap.patch``), passes DRC and LVS and moves that
phase to +4.0 degrees at tt_27C_1v80 (hand run); the faults check saw the
row fail (CI). The macro's layout fault, divider_slave_clock, the slave's
clock pair wired as the master's in the divider's schematic and layout
alike, stops the divider and fails divider_input (CI).

======================================
keitrimreceiver datasheet
======================================

1 Description
=============

keitrimreceiver is a 2.4 GHz receive front end for SKY130, built from
1.8 V devices, for a battery-powered sensor node. A differential cascode
LNA with source-degeneration coils and a MIM gate-source capacitor drives
an LC tank, whose 3-bit binary switched MIM bank is trimmed once per part.
The tank drives two double-balanced Gilbert mixers, I and Q, whose PMOS
bleed sources take part of the transconductor current so that the
switching quads carry less current and add less flicker noise, each into
an RC load. A CML divide-by-two takes the LO at twice its frequency and
drives the I quad from its master latch and the Q quad from its slave,
through source followers, and mirrors fed from one 20 uA reference bias
every block. The macro gives at least 18 dB of conversion voltage gain
from the antenna balun to each differential baseband output, from 1.62 to
1.98 V and from -40 to 85 C. For a tone above the LO the Q output leads
the I output by 90 degrees, so a low-IF modem can reject the image 40 MHz
below the wanted channel.

The block diagram shows the signal path and the bias lines.

.. code-block:: text

                 +---------------------------- lna ----------------------------+
    rf_p, rf_n ->| lna_input --> Lg --> lna_core (M1, M2, Cex, tank + bank) --> |--+--> mixer (I) --> bbi_p, bbi_n
                 |               Ls (sources)      Ld (tank coils)   code2..0 |  |         ^
                 +-------------------------------------------------------------+  +--> mixer (Q) --> bbq_p, bbq_n
                                                                                       ^    ^
    lo_p, lo_n (2 x LO) ---------------------------------------------> lo_divider (master: I, slave: Q)
    iref --------> bias --> lna_vg, lna_vcas, mix_vg, mix_vbleed, div_vtail, div_vclk, lo_vcm

The LNA core, the mixer cell and the divider are drawn (section 8). The
coils are outside the core, as lumped models with a Q of 10, and the
input network and the bias block are schematics.

2 Ports
=======

The macro has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, one domain
   * - rf_p, rf_n
     - input
     - RF from the balun, 100 ohm differential, AC-coupled inside
   * - lo_p, lo_n
     - input
     - twice the LO (4.864 GHz for a 2.432 GHz LO), 50 ohm per side,
       AC-coupled inside
   * - bbi_p, bbi_n
     - output
     - I baseband, for a load of 1 pF per side and 20 kohm differential
   * - bbq_p, bbq_n
     - output
     - Q baseband, loaded as the I output; Q leads I by 90 degrees for RF
       above the LO
   * - iref
     - input
     - 20 uA into the macro
   * - code2, code1, code0
     - input
     - tank code = 4 code2 + 2 code1 + code0, static CMOS levels from the
       trim register; code 0 sets the highest tank centre

3 Operating conditions
======================

Every figure of section 4 holds over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Process
     - tt, ss and ff transistors; resistors and MIM capacitors at their
       typical, low and high corners, paired as in section 4
   * - Reference current
     - 20 uA into iref
   * - RF source
     - 100 ohm differential, 2.400 to 2.4835 GHz
   * - LO drive
     - complementary trapezoids of 0.8 V peak-to-peak EMF per side
       through 50 ohm, 40 ps edges, 4.864 GHz (twice the 2.432 GHz LO)
       for a 2.452 GHz tone
   * - Baseband loads
     - 1 pF per side and 20 kohm differential, on each of I and Q

4 Electrical characteristics
============================

The specification's rows are judged at four corners: typical
(tt_27C_1v80); slow transistors at 85 C and 1.62 V with low resistors and
capacitors, for the least gain and the most noise (ss_85C_1v62); slow at
-40 C and 1.62 V with high passives, for the least headroom
(ss_n40C_1v62); fast at -40 C and 1.98 V with high passives, for the most
gain (ff_n40C_1v98). The table gives each
row's worst figure at each corner, from the whole sign-off run of commit
1a9ddd9 on a clean clone by .ci/run on 2026-12-24, whose run folders are
build/signoff/keitrimreceiver/spec/BENCH/CORNER. In every transistor
figure the LNA core is simulated from the project's extraction with
resistance and capacitance, the mixers and the divider from signoff's
capacitance-only extraction (section 8), and the input network and bias
from their schematics, with the routing between blocks estimated from the
floorplan. A conversion gain is the lesser of the I and Q outputs', and
the offset the worse of the two. Each conversion gain is referred to the
available input voltage, half the differential EMF of the 100 ohm source,
and not to the voltage at rf_p and rf_n, which depends on the LNA's input
impedance; the model, whose input is a 100 ohm resistor, agrees with the
transistors on this reference. A model figure comes from the Verilog-A
model of section 7, characterised at that corner from the same
transistors.

.. include:: characteristics.rst

The lna_flatness figure is the worst of four supply and temperature
points at each corner, with the code frozen at 27 C and 1.8 V. The
output_offset figure is the mean less and plus three sigma of 30
fixed-seed mismatch samples at typical. The stretch rows are estimates
from .ac transfers and .noise densities at 32 frozen LO phases, since
ngspice has no periodic noise analysis, and gate nothing.

The model's compression is checked once on the transistors at each
corner. The transistor chain, run at the model's P1dB level, drops by the
figures in the table below, from the same run, which a goal of the
sign-off holds between 0.5 and 1.5 dB. The table also gives the mixer
limit and knee fitted at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Transistor gain (dB)
     - Model gain (dB)
     - Model P1dB (dBm)
     - Transistor drop at it (dB)
     - Mixer limit (mV)
     - Mixer knee
   * - tt_27C_1v80
     - 3
     - 23.07
     - 23.10
     - -20.58
     - 0.955
     - 460
     - 1.1
   * - ss_85C_1v62
     - 5
     - 19.94
     - 19.94
     - -20.14
     - 0.997
     - 405
     - 1.1
   * - ss_n40C_1v62
     - 1
     - 24.06
     - 24.16
     - -20.96
     - 0.979
     - 421
     - 1.2
   * - ff_n40C_1v98
     - 1
     - 26.19
     - 26.34
     - -21.96
     - 1.024
     - 481
     - 1.1

The quadrature path's rows are the project's own. The table gives their
figures at each corner from the same run, on the extracted core, mixers
and divider; the mismatch rows run at typical on the 30 fixed-seed
samples of the whole macro that the offset row uses, each finger of the
drawn blocks with its own mismatch draw, with a -40 dBm tone at the
input.

.. list-table::
   :header-rows: 1
   :widths: 30 18 13 13 13 13

   * - Row
     - Limit
     - tt_27C_1v80
     - ss_85C_1v62
     - ss_n40C_1v62
     - ff_n40C_1v98
   * - image_rejection (dB)
     - at least 30
     - 57.7
     - 62.1
     - 57.9
     - 57.4
   * - iq_phase_error, Q against I less 90 (deg)
     - -0.5 to 0.5
     - -0.147
     - -0.089
     - -0.145
     - -0.148
   * - quad_dead_time (%)
     - at most 2
     - 0
     - 0
     - 0
     - 0
   * - divider_start, worst of four seeds (ns)
     - at most 10
     - 0.40
     - 0.50
     - 0.41
     - 0.40
   * - divider_input, divider_input_margin
     - divides
     - divides
     - divides
     - divides
     - divides
   * - divider_speed (GHz)
     - at least 6.5 at ss_85C_1v62
     -
     - 10 or more
     -
     -
   * - iq_phase_mismatch, 3 sigma (deg)
     - -2 to 2
     - -2.82, missed (mean -0.29, sigma 0.85)
     -
     -
     -
   * - iq_gain_mismatch, 3 sigma (dB)
     - -0.3 to 0.3
     - 0.215 (mean 0.017, sigma 0.066)
     -
     -
     -
   * - iq_image_mismatch, least sample (dB)
     - at least 30
     - 33.5
     -
     -
     -

The divider's speed sweep stops at 10 GHz. Its tail current was set from
the same sweep at ss_85C_1v62 with 0.3, 0.5, 0.7 and 1.0 mA a latch:
6.0 GHz, 8.75 GHz and 10 GHz or more for the last two (design notes 5.11).
The 1.0 mA tail is kept for the quad swing that the mixers need, not for
speed.

5 Typical curves
================

Each plot is drawn by ``doc/plots.py`` from the run folders that it names
in its caption.

.. image:: tank_codes.png

.. image:: s11_band.png

.. image:: lna_band.png

.. image:: compression.png

.. image:: chain_baseband.png

.. image:: iq_phase_histogram.png

.. image:: divider_speed.png

6 Trim procedure
================

The tank code is set once per part in production test, at 27 C and
1.8 V. The tester applies a 2.442 GHz tone at -40 dBm available and the
LO at 2.432 GHz (4.864 GHz at lo_p and lo_n), steps the eight codes, and reads the 10 MHz baseband
amplitude at each. ``keitrim.trim.run(read)`` calls ``read(code)`` for
codes 0 to 7, so the tester's own function sets the code pins and returns
the amplitude, and it returns the code with the largest amplitude (the
lower code on a tie). The test program writes that code to the part's
one-time memory, from which the SoC's trim register loads it at every
boot.

The procedure raises ``TrimError`` on a missing, non-finite or
non-positive reading, on a count other than eight, and on readings that
span less than 0.5 dB, which point to a dead LO or an open input. A best
code at either end of the range is returned with ``at_end`` set, since
the tank centre may then lie beyond the bank. The same procedure runs
from the command line on eight amplitudes:

.. code-block:: text

    python3 -m keitrim.trim A0 A1 A2 A3 A4 A5 A6 A7

It prints the code and the end flag on stdout and exits 0, or prints the
error on stderr and exits 2; ``--help`` prints its usage on stdout.

The amplitude read at each code is the root of the sum of the squares of
the I and Q 10 MHz amplitudes, which does not depend on the phase between
them. In sign-off the procedure reads the model's amplitudes at each
code, and the extracted LNA's AC gain at 2.442 GHz at the same corner
judges its choice (row trim_accuracy).

7 Behavioural model
===================

``model/keitrimreceiver.va`` is a Verilog-A model of the whole macro,
with the macro's ports, for system simulation. OpenVAF compiles it
(``make model`` writes ``build/model/keitrimreceiver.osdi``), and it uses
only continuous-time constructs. The input is 100 ohm differential. The
LNA is a transconductance into a parallel RLC tank per side, whose
capacitance follows the code, with a soft current limit. The divider is
two first-order latches in a loop: each output tracks a tanh of its input
while its clock phase is high and regenerates a tanh of itself while it is
low, the two weighted by a tanh of the clock. The master carries an input
offset of 0.001 of the latch swing (``doff``), without which the
symmetric state would hold forever. Each mixer multiplies the tank
voltage, through a soft limit, by a tanh of its latch's output, into an RC
load per side, and adds its output offset. The Q mixer's LO is the
slave's switching function rotated by the measured phase error ``phq``
(cos(phq) times the slave's less sin(phq) times the master's), and its
gain carries the measured Q/I gain ratio ``gq``.

Its parameters are characterised at each corner by the model bench from
block simulations of the transistors: the LNA's AC sweep at each code
(tank centre, loaded Q and peak gain, fitted as a parallel RLC), M1's bias
current, the I and Q mixers' conversion gains, their ratio and phase
error, the I output's resistance and capacitance, common-mode level and
offsets, and the mixer's limit and knee fitted to a stepped-level
transient of the transistor chain. The gain agreement and P1dB rows take
the lesser of I and Q on the model and on the transistors alike. The
bench writes the parameters for its corner to ``model_params.spice`` in
its run folder, and ``make model-params RUN=build/signoff/keitrimreceiver
NAME="CI run of commit X"`` gathers a whole run's into
``model/params/CORNER.spice``, which are committed with the run named in
their first lines. The committed sets come from the CI run of commit
1a9ddd9.

The model leaves out what the system figures do not need. Its tank is one
resonance fitted within 3 dB of each code's peak, so its gain far from
the centre is approximate; its LO port is a 1 kohm differential resistor
rather than the divider's input; its supply current is the operating
point's, held constant; and it makes no noise.

A system designer loads the model in ngspice as follows, with the
macro's port order and the parameter set of the wanted corner.

.. code-block:: text

    * in .spiceinit
    osdi build/model/keitrimreceiver.osdi

    * in the deck
    .include model/params/tt_27C_1v80.spice
    .include spice/keitrimreceiver_model.spice
    xrx vdd 0 rf_p rf_n lo_p lo_n bbi_p bbi_n bbq_p bbq_n iref code2 code1 code0 keitrimreceiver

8 Layout
========

Three blocks are drawn in Magic, each by one Tcl script with the kit's
device generators, and each passes KLayout's and Magic's DRC and netgen's
LVS in its own sign-off configuration. The other blocks are schematics,
and the routing between blocks is estimated from a floorplan in the top
level (``spice/keitrimreceiver.spice``): the divider between the two
mixers, the I mixer mirrored so that both LO edges face it, about 8 fF on
each LO net.

.. list-table::
   :header-rows: 1

   * - Block
     - Script
     - Area (um2)
     - Extraction that the macro's figures use
   * - lna_core
     - ``layout/lna_core.tcl``
     - 14,191
     - the project's, with resistance and capacitance
   * - mixer (both instances)
     - ``layout/mixer.tcl``
     - 5,174
     - signoff's, capacitance only, one device a finger
   * - lo_divider
     - ``layout/lo_divider.tcl``
     - 6,441
     - signoff's, capacitance only, one device a finger

The LNA core is extracted with resistance, because a fraction of an ohm
in the tank loop costs dB of gain. The project's extraction (``make
extraction``) starts from Magic's extraction with resistance, which holds
one device a finger. Neighbouring fingers of one kind are joined into one
device, at most four a kind, and each net's resistor network is reduced
exactly to the remaining terminals, which keeps the resistance between
the two halves. It holds 86 devices and 1,949 resistors against 312 and
11,267. Two rows of the core's own sign-off hold its LNA gain at
2.442 GHz and its noise figure within 0.05 dB of the full extraction's
at every corner.

The mixer and the divider carry about a milliampere into loads of
hundreds of ohms or more, against wire resistances of a few ohms, so
they are extracted with capacitance only and not reduced; each finger
keeps its own mismatch draw. In the mixer the quad is a common-centroid
cross with dummies, the gm pair four ABBA units with dummies and its
degeneration resistors side by side, the bleed pair interdigitated in one
n-well with its ring, and the load resistors between dummy strips with
the load MIMs beside them; lo_p and lo_n are fed from opposite sides by
mirror-image wires. In the divider the master and the slave are mirror
images with the same wiring, the latch pairs and the sinks interdigitated,
and the four outputs leave along the top in the order i_p, i_n, q_p,
q_n. Each block has one ground, vss, which taps the substrate. The
pictures are drawn from the GDS by ``make layout-png``.

.. image:: lna_core_layout.png

.. image:: mixer_layout.png

.. image:: lo_divider_layout.png

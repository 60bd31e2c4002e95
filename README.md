# keitrimreceiver

keitrimreceiver is a hard-macro 2.4 GHz receive front end for a battery-powered sensor-node chip on SKY130, built from 1.8 V devices. A differential cascode LNA (source-degeneration coils, a MIM gate-source capacitor, an LC tank with a 3-bit binary switched MIM bank) drives two double-balanced Gilbert mixers, I and Q, each with PMOS current bleeding and an RC load. A CML divide-by-two takes the LO at twice its frequency and drives the I quad from its master latch and the Q quad from its slave, through source followers that keep each phase high past the crossing. Mirrors fed from a 20 uA reference bias every block. It gives at least 18 dB (referred to the available voltage of the 100 ohm source) of conversion voltage gain from the antenna balun to each differential baseband output, from 1.62 to 1.98 V and from -40 to 85 C. For a tone above the LO the Q output leads the I output by 90 degrees. Each part's tank code is set once by the trim procedure in `keitrim/`, which ships with the macro.

Every block is on transistors. Three blocks are drawn in Magic, each by one Tcl script with the kit's device generators, and every row of the macro's configuration simulates them from their extractions; lna_input and bias are simulated from their schematics, and the routing between blocks is estimated from a floorplan (`spice/keitrimreceiver.spice`).

| Block | Drawn by | Area | Simulated from |
|---|---|---|---|
| lna_core | `layout/lna_core.tcl` | 14,191 um2 | the project's extraction with resistance and capacitance |
| mixer (both instances) | `layout/mixer.tcl` | 5,174 um2 | signoff's extraction, capacitance only, one device a finger |
| lo_divider | `layout/lo_divider.tcl` | 6,441 um2 | signoff's extraction, capacitance only, one device a finger |
| lna_input, bias | xschem only | | their schematics |

The areas are signoff's figures from CI's run of commit 1a9ddd9.

The project's extraction of lna_core (`make extraction`, `layout/reduce_extraction.py`) starts from signoff's extraction of the core, which holds one device a finger, joins neighbouring fingers of one kind into one device, at most four a kind, and reduces each net's resistor network exactly to the remaining terminals, so the resistance between the core's two halves stays in. In CI's build of commit 1a9ddd9 it holds 86 devices and 1,949 resistors against 312 and 11,267, and the core's own configuration holds its LNA gain and noise figure within 0.05 dB of signoff's full extraction at every corner. The mixer and the divider carry currents of about a milliampere into loads of hundreds of ohms or more, against wire resistances of a few ohms (design notes, 6.8), so they are extracted with capacitance only and not reduced: each finger keeps its own mismatch draw. The Verilog-A model in `model/` is characterised from these transistors at every corner by the model bench, and the trim procedure runs on it in the trim bench. The datasheet is `doc/datasheet.rst`.

```
              +---------------------------- lna ----------------------------+
 rf_p, rf_n ->| lna_input --> Lg --> lna_core (M1, M2, Cex, tank + bank) --> |--+--> mixer (I) --> bbi_p, bbi_n
              |               Ls (sources)      Ld (tank coils)   code2..0 |  |         ^
              +-------------------------------------------------------------+  +--> mixer (Q) --> bbq_p, bbq_n
                                                                                    ^    ^
 lo_p, lo_n (2 x LO) -----------------------------------------------> lo_divider (master: I, slave: Q)
 iref --------> bias --> lna_vg, lna_vcas, mix_vg, mix_vbleed, div_vtail, div_vclk, lo_vcm
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one domain |
| rf_p, rf_n | input | RF from the balun, 100 ohm differential, AC-coupled inside |
| lo_p, lo_n | input | twice the LO (4.864 GHz for the 2.432 GHz LO), 50 ohm per side, AC-coupled inside |
| bbi_p, bbi_n | output | I baseband, for a load of 1 pF per side and 20 kohm differential |
| bbq_p, bbq_n | output | Q baseband, loaded as the I output; Q leads I by 90 degrees for RF above the LO |
| iref | input | 20 uA into the macro |
| code2, code1, code0 | input | tank code = 4 code2 + 2 code1 + code0, static CMOS levels; code 0 is the highest tank centre |

## Results

Each figure below is the worst over the corners that its row runs at, from CI's whole run on a clean clone of commit 1a9ddd9 on 2026-12-24 (`.ci/run`, 8 cores), whose run folders are build/signoff/<configuration>/spec/BENCH/CORNER. In that run lna_core is the project's extraction, the mixers and the divider are signoff's capacitance-only extraction, and lna_input and bias are schematics; signoff's table marks every row of the macro "met on the schematic", and its notes name lna_input and bias as simulated from their SPICE netlists with no layout. The conversion gain is the lesser of the I and Q outputs. Each conversion gain is referred to the available input voltage, half the differential EMF of the 100 ohm source, and not to the voltage at rf_p and rf_n, which depends on the LNA's input impedance; the model, whose input is a 100 ohm resistor, agrees with the transistors on this reference. The macro's configuration ended in SIGNOFF OPEN, with iq_phase_mismatch its only failed item and that item listed in `signoff/pending`; the other four configurations ended in SIGNOFF PASS, and `.ci/run` exited 0.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| conversion_gain_typical | at least 18 dB | 23.07 dB | tt_27C_1v80 |
| conversion_gain | at least 18 dB | 19.95 dB | ss_85C_1v62 |
| lna_noise_figure | at most 4.5 dB | 3.19 dB | ss_85C_1v62 |
| input_match | at most -8 dB | -16.24 dB | ff_n40C_1v98 |
| lna_flatness | at most 2.5 dB | 0.93 dB | ff_n40C_1v98 at -40 C, 1.98 V |
| tank_monotonic | at least 1 MHz | 49.4 MHz | ss_n40C_1v62 |
| trim_accuracy | at most 0.3 dB | 0.047 dB (code 4 against the best, 5) | ss_85C_1v62 |
| model_gain_agreement | at most 1 dB | 0.154 dB | ff_n40C_1v98 |
| input_p1db (model) | at least -25 dBm | -21.96 dBm | ff_n40C_1v98 |
| output_offset (the worse of I and Q) | -50 to 50 mV, 3 sigma | -37.6 mV (mean -1.8 mV, sigma 11.9 mV, 30 samples) | tt_27C_1v80 |
| supply_power | at most 24 mW | 21.44 mW | tt_27C_1v80 (the row's corner; 24.88 mW at ff_n40C_1v98) |
| rx_noise_figure_dsb (stretch, estimate) | at most 8 dB | 13.04 dB, missed | ss_85C_1v62 |
| flicker_corner (stretch, estimate) | at most 1 MHz | 6.57 MHz, missed | ss_85C_1v62 |

The quadrature path's rows are the project's own:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| image_rejection | at least 30 dB | 57.4 dB | ff_n40C_1v98 |
| iq_phase_error (Q against I less 90 degrees) | -0.5 to 0.5 deg | -0.148 deg | ff_n40C_1v98 |
| quad_dead_time | at most 2 % | 0 % | every corner |
| iq_phase_mismatch | -2 to 2 deg, 3 sigma | -2.82 deg, missed (mean -0.29, sigma 0.85; in `signoff/pending`) | tt_27C_1v80, 30 samples |
| iq_gain_mismatch | -0.3 to 0.3 dB, 3 sigma | 0.215 dB (mean 0.017, sigma 0.066) | tt_27C_1v80, 30 samples |
| iq_image_mismatch | at least 30 dB in every sample | 33.5 dB | tt_27C_1v80, 30 samples |
| divider_start | at most 10 ns | 0.50 ns | ss_85C_1v62 |
| divider_input, divider_input_margin | divides with the bench LO and with its EMF 6 dB lower | divides | every corner |
| divider_speed | at least 6.5 GHz | at least 10 GHz, the top of the sweep | ss_85C_1v62 |

The offset and the three I/Q mismatch rows come from one set of 30 samples of the whole macro with a -40 dBm tone, each finger of the drawn blocks with its own mismatch draw. Their window opens at 15 ns while the baseband is still settling, which puts a bias of about -0.05 to -0.1 degree in the mean phase error (not in its spread); that was found after the run and is not mended (design notes, 6.23). Per corner, from the same run:

| Figure | tt_27C_1v80 | ss_85C_1v62 | ss_n40C_1v62 | ff_n40C_1v98 |
|---|---|---|---|---|
| chain gain_i_db | 23.07 | 19.95 | 24.06 | 26.20 |
| chain gain_q_db | 23.07 | 19.95 | 24.06 | 26.19 |
| chain lna_gain_db (into the two mixers: the differential tank voltage over the available input voltage) | 17.19 | 15.69 | 17.47 | 18.85 |
| chain iq_phase_error_deg | -0.147 | -0.089 | -0.145 | -0.148 |
| chain image_rejection_db | 57.7 | 62.1 | 57.9 | 57.4 |
| chain power_mw | 21.44 | 18.05 | 17.17 | 24.88 |
| chain trimmed code | 3 | 5 | 1 | 1 |
| chain quad_dead_pct | 0 | 0 | 0 | 0 |
| chain lo_overlap_pct (quad gates' crossing above their midpoint, share of the swing) | -1.8 | 0.5 | -1.9 | -1.4 |
| chain quad_sat_run_mv (least quad Vds - Vdsat, LO running) | 487.6 | 477.9 | 276.5 | 505.9 |
| chain gm_sat_run_mv (least gm Vds - Vdsat, LO running) | 98.2 | 60.9 | 107.5 | 155.4 |
| divider start_ns (seeded noise, worst of four seeds) | 0.40 | 0.50 | 0.41 | 0.40 |
| divider phase_error_deg (its outputs at the LO, Q lagging I, less 90 degrees) | -0.28 | -0.25 | -0.23 | -0.24 |
| lna_noise nf_db | 2.53 | 3.19 | 2.16 | 1.89 |
| lna_match s11_db | -18.82 | -19.01 | -16.51 | -16.24 |
| tank min_step_mhz | 50.7 | 51.4 | 49.4 | 49.9 |
| rx_noise nf_dsb_db (estimate, 32 LO phases, I output) | 9.87 | 13.04 | 8.72 | 6.75 |
| rx_noise flicker_corner_mhz (estimate) | 4.29 | 6.57 | 3.63 | 2.17 |
| model gain_error_db | 0.030 | 0.007 | 0.104 | 0.154 |
| model p1db_dbm | -20.58 | -20.14 | -20.96 | -21.96 |
| model p1db_check_drop_db (transistors at the model's P1dB) | 0.955 | 0.997 | 0.979 | 1.024 |
| model mixer_gain_db (I, tank to baseband, divider drive) | 5.88 | 4.26 | 6.59 | 7.34 |

For a tone above the LO the Q output leads the I output by 90 degrees; the chain's iq_phase_error_deg would read near 180 degrees with the sign swapped. The divider is driven straight from the bench LO through its input coupling, so no LO input stage is needed. Its followers keep each quad phase high past the crossing, which removes the dead time that the old LO buffer left at every LO edge (8 to 13 % of the time) for about 1.1 dB of mixer gain at ss_85C_1v62; the LNA's bias was raised (M1 near 3 mA a side) to make that up (design notes, section 5). The softer drive lets more of the quads' own noise through, so the receiver noise estimates miss their stretch rows; they stand in `signoff/pending`.

The rx_noise figures are estimates from .ac transfers and .noise densities at 32 frozen LO phases, with no mismatch and without the divider's own noise: ngspice has no periodic noise analysis. Their rows are stretch rows and gate nothing.

The mixer's headroom cases that once failed are rows of `signoff/quad_headroom.toml`, run whole in CI with every block a schematic. Its figures below are from the same CI run (build/signoff/quad_headroom), with the mixer's 13.5 um loads.

| Row | Limit | Figure | Corner, tone |
|---|---|---|---|
| crossing_quad_margin | at least 0 mV | 85.7 mV (ss_85C_1v62_highrc) | ss and ff at 85 C, 1.62 V, high passives; -40 dBm |
| crossing_gm_margin | at least 0 mV | 77.2 mV (ff_85C_1v62_highrc) | the same |
| strong_quad_margin | at least 0 mV | 18.1 mV | ss_n40C_1v62, -25 dBm |
| strong_gm_margin | at least 0 mV | 35.2 mV | the same |
| strong_quad_headroom | at least 20 % | 46.1 % | the same |

The drawn core has its own configuration, `signoff/lna_core.toml`, in which it passes DRC (KLayout's sky130 deck and Magic's rules), LVS (Magic and netgen) and extraction, and holds the tank row on the core alone with its coils and both mixers' inputs as load, on signoff's full extraction: the least step of the tank centre between codes is 50.0 MHz (ss_n40C_1v62). Its extraction bench runs the LNA's gain at 2.442 GHz at every code and its noise figure at the trimmed code, with the coils, both mixers and the bias, on signoff's full extraction and on the project's, and two rows hold the differences within 0.05 dB at every corner: the largest are 0.0033 dB of gain (ss_n40C_1v62) and 0.0014 dB of noise figure (ss_85C_1v62), from the same CI run (build/signoff/lna_core). The core takes 14,191 um2, with its fixed tank MIMs cut from 20.15 to 19.7 um a side for the second mixer's load. A planted layout fault (bit 2 of the bank drawn with three units a side, `tests/faults/layout_bank_bit2.patch`) fails its LVS.

The mixer cell and the divider have their own configurations, `signoff/mixer.toml` and `signoff/lo_divider.toml`, with the same four corners: each passes DRC, LVS and extraction, and holds one row on that block alone, with bias and the other block as schematics. The mixer's row is its conversion gain from the tank to the baseband, lesser of I and Q, with its quads driven by lo_divider and its rated baseband load: at least 5.0 dB; it reads 5.47 dB at ss_85C_1v62 and up to 8.01 dB (build/signoff/mixer). The divider's row is the phase of Q against I at the LO at the quads of both mixers: within 0.5 degree; it reads -0.23 to -0.27 degree (build/signoff/lo_divider). A planted layout fault of the divider, q_p's coupling MIM fed from the far end of a 190 um strap (`tests/faults/divider_q_strap.patch`), passes DRC and LVS and fails the phase row, and was caught in that run.

Three planted circuit faults are run: the input DC blocks at a quarter of their capacitance (`tests/faults/input_dc_block.patch`) fail input_match, and the slave latch's clock pair wired as the master's, in the divider's schematic and its layout alike (`tests/faults/divider_slave_clock.patch`), stops the divider and fails divider_input, both in the macro's configuration; the bleed replica drawn at half a finger, which doubles the bleed (`tests/faults/bleed_replica.patch`), leaves the quad's mean current below the peak of its RF signal current at -25 dBm and fails strong_quad_headroom in `signoff/quad_headroom.toml`. All three were caught in that run.

![lna_core as drawn](doc/lna_core_layout.png)
![The mixer cell as drawn](doc/mixer_layout.png)
![lo_divider as drawn](doc/lo_divider_layout.png)

The pictures are drawn from the GDS by `make layout-png` (`doc/layout_png.py`).

![Tank at the eight codes](doc/tank_codes.png)
![S11 over the band](doc/s11_band.png)
![LNA gain over the band](doc/lna_band.png)
![Gain against input level](doc/compression.png)
![I and Q baseband of the whole receiver](doc/chain_baseband.png)
![I/Q phase error of the mismatch samples](doc/iq_phase_histogram.png)
![Divider against its input frequency](doc/divider_speed.png)

The seven plots were drawn by `doc/plots.py` from the same CI run of commit 1a9ddd9 (`python3 doc/plots.py build/signoff/keitrimreceiver`); each names its run folders.

CI's time, as `.ci/run` printed it at the end of that run on this machine's 8 cores:

| Step | Wall (min) | CPU (min) |
|---|---|---|
| build | 0.2 | 0.2 |
| tests | 0.6 | 0.6 |
| signoff/keitrimreceiver.toml | 23.0 | 135.0 |
| signoff/lna_core.toml | 1.6 | 7.5 |
| signoff/lo_divider.toml | 0.2 | 0.8 |
| signoff/mixer.toml | 0.8 | 3.2 |
| signoff/quad_headroom.toml | 0.7 | 1.5 |
| whole run | 27.1 | 148.8 |

That is within the budget of 30 minutes and 150 CPU-minutes, with 1.2 CPU-minutes to spare. CI's next run, of commit e09425f, with the same circuits, benches and figures, took 34.7 minutes and 190.9 CPU-minutes (the macro's configuration 30.7 and 178.2), every bench about 30 % slower, with nothing else running; the cause was not found. CI's runs of commits 9bd71a5 and 2673b2e, again the same circuits, took 32.0 minutes and 162.3 CPU-minutes, and 38.9 minutes and 187.5 CPU-minutes; that of 2696e6c, which changed the documents only, took 29.6 minutes and 125.6 CPU-minutes in the macro's configuration and 137.6 in all. The budget is therefore met in two runs of five and stands in `signoff/pending` (design notes, 6.21). On a machine of 2 cores a whole run would take about 75 to 95 minutes of wall time, under CI's 120-minute limit; that was not run. From the run folders' file times of the run of 1a9ddd9, with eight runs sharing the cores, the macro's benches took about: the model bench 10 minutes a corner, the 30 offset samples 1.3 minutes each, rx_noise 2 to 9 minutes a corner (21 in all), the chain 2.4 minutes a corner, trim 1.5, the divider 1.25 and its speed sweep 2.7 at ss_85C_1v62; the two faults' reruns took 93 s of wall time.

Open cases, and parts not built yet, stand in `signoff/pending`, which CI prints: the I/Q phase mismatch on the extracted blocks (the devices that set its spread are in the design notes, 6.22), CI's time budget, met in two runs of five, the two stretch rows of the receiver's noise estimate, missed since the divider drives the quads, and the modes, which are not built yet. The failures of the CI runs of commits 1e741c2 and 55763ec (the rx_noise bench's time-out at typical, the divider_slave_clock fault as a schematic patch of a block that is now drawn, strong_quad_margin at -44.8 mV with 15 um loads, and two configurations' listing of schematic blocks as cells) are mended (design notes, 6.13 to 6.18 and 6.20). The design review record in `doc/` keeps the review's findings with their tests and status, and the design notes there keep each failure met on the way with its cause and fix. `make crossings` runs the chain, the LNA noise and the model bench, with the project's extraction, at the passive pairings that the locked corners leave out (`design/crossings.toml`, outside CI). Its last results, in the design notes (Crossing runs with the drawn core, Model at the crossings), come from runs on signoff's full extraction of the single-path macro; they were not run again for the quadrature path.

## Set-up and use

On a fresh machine, two commands do all the set-up and use. The first draws lna_core, the mixer cell and lo_divider, extracts the core, builds the project's extraction and simulates the whole receiver at typical, then prints its I and Q gains and power (160 s of wall time on a clean clone of commit 1a9ddd9 on this machine with nothing else running, most of it the chain's transient; its gain read 23.069 dB against 23.072 dB in CI's run of the same commit); the second runs the tests.

    make run
    make test

A system designer loads the Verilog-A model without running any bench: `make model` compiles it, `osdi build/model/keitrimreceiver.osdi` goes in the deck's `.spiceinit`, and the deck includes a committed parameter set, `model/params/CORNER.spice` (from CI's whole run of commit 1a9ddd9), then `spice/keitrimreceiver_model.spice`, and instantiates `keitrimreceiver` with the macro's ports (datasheet, section 7).

`make test` needs Python with numpy and pytest (`.ci/run` installs them). `python3 -m keitrim.trim --help` gives the trim command's usage. `signoff` is a tool that the project needs: `signoff run signoff/keitrimreceiver.toml` judges every row of the specification at every corner, and `make sim BENCH=lna_match CORNER=ss_85C_1v62` runs one bench at one corner. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: lna_core, lna_input, mixer, lo_divider, bias |
| `layout/` | Magic scripts that draw lna_core, the mixer cell and lo_divider, the reduction that makes the project's extraction of lna_core, and the core's own tank bench |
| `spice/` | coil model, the lna level, the top level keitrimreceiver, and the model in its place |
| `benches/` | ngspice decks and their Python drivers, one bench per figure |
| `keitrim/` | the trim procedure, the measurement code and the model's fits |
| `model/` | the Verilog-A model of the macro, its parameter sets at the four corners (`model/params/`) and their generator |
| `tests/` | pytest tests of the trim procedure, the measurement code and the extraction's reduction |
| `signoff/` | the locked limits, the signoff configurations and the pending list |
| `design/` | design runs outside CI (`make crossings`) |
| `doc/` | datasheet, design review record, design notes, plots and their scripts |
| `.ci/run` | CI: build from source, tests, whole sign-off |

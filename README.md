# keitrimreceiver

keitrimreceiver is a hard-macro 2.4 GHz receive front end for a battery-powered sensor-node chip on SKY130, built from 1.8 V devices. A differential cascode LNA (source-degeneration coils, a MIM gate-source capacitor, an LC tank with a 3-bit binary switched MIM bank) drives two double-balanced Gilbert mixers, I and Q, each with PMOS current bleeding and an RC load. A CML divide-by-two takes the LO at twice its frequency and drives the I quad from its master latch and the Q quad from its slave, through source followers that keep each phase high past the crossing. Mirrors fed from a 20 uA reference bias every block. It gives at least 18 dB of conversion voltage gain from the antenna balun to each differential baseband output, from 1.62 to 1.98 V and from -40 to 85 C. For a tone above the LO the Q output leads the I output by 90 degrees. Each part's tank code is set once by the trim procedure in `keitrim/`, which ships with the macro.

Every block is on transistors. The LNA core (lna_core) is drawn in Magic by `layout/lna_core.tcl`, and every row of the macro's configuration simulates it from the project's extraction with resistance and capacitance; the other blocks are simulated from their schematics with estimated wire loads. The project's extraction (`make extraction`, `layout/reduce_extraction.py`) starts from signoff's extraction of the core, which holds one device a finger, joins neighbouring fingers of one kind into one device, at most four a kind, and reduces each net's resistor network exactly to the remaining terminals, so the resistance between the core's two halves stays in. It holds 86 devices and 1,949 resistors against 312 and 11,267, and the core's own configuration holds its LNA gain and noise figure within 0.05 dB of signoff's full extraction at every corner. The Verilog-A model in `model/` is characterised from these transistors at every corner by the model bench, and the trim procedure runs on it in the trim bench. The datasheet is `doc/datasheet.rst`.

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

Each figure below is the worst over the corners that its row runs at, from CI's whole run of `signoff run signoff/keitrimreceiver.toml` on a clean clone of commit 58f26ce on 2026-12-23 (`.ci/run`), whose run folders are build/signoff/keitrimreceiver/spec/BENCH/CORNER. In that run lna_core is the project's extraction and the other four blocks are schematics; the column Source says so for each row. The datasheet (`doc/datasheet.rst`, section 4) gives every row at every corner from the same run.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| conversion_gain_typical | at least 18 dB | 22.82 dB | tt_27C_1v80 | project's extraction |
| conversion_gain | at least 18 dB | 20.22 dB | ss_85C_1v62 | project's extraction |
| lna_noise_figure | at most 4.5 dB | 3.49 dB | ss_85C_1v62 | project's extraction |
| input_match | at most -8 dB | -15.69 dB | ss_n40C_1v62 | project's extraction |
| lna_flatness | at most 2.5 dB | 1.08 dB | ff_n40C_1v98 at -40 C, 1.98 V | project's extraction |
| tank_monotonic | at least 1 MHz | 49.7 MHz | ss_n40C_1v62 | project's extraction |
| trim_accuracy | at most 0.3 dB | 0 dB (the procedure picks the best code at every corner) | every corner | trim procedure on the model, project's extraction's AC |
| model_gain_agreement | at most 1 dB | 0.123 dB | ff_n40C_1v98 | model against project's extraction |
| input_p1db | at least -25 dBm | -18.40 dBm | ss_n40C_1v62 | model |
| output_offset | -50 to 50 mV, 3 sigma | 14.9 mV (mean -0.7 mV, sigma 4.7 mV, 30 samples) | tt_27C_1v80 | project's extraction |
| supply_power | at most 24 mW | 16.87 mW | tt_27C_1v80 (the row's corner; 19.18 mW at ff_n40C_1v98) | project's extraction |
| rx_noise_figure_dsb (stretch, estimate) | at most 8 dB | 7.29 dB | ss_85C_1v62 | project's extraction |
| flicker_corner (stretch, estimate) | at most 1 MHz | 0.106 MHz | ss_85C_1v62 | project's extraction |

The figures at every corner, from the same run:

| Figure | tt_27C_1v80 | ss_85C_1v62 | ss_n40C_1v62 | ff_n40C_1v98 |
|---|---|---|---|---|
| chain gain_db | 22.82 | 20.22 | 23.32 | 25.20 |
| chain power_mw | 16.87 | 14.39 | 13.55 | 19.18 |
| chain trimmed code | 3 | 5 | 1 | 1 |
| chain quad_sat_run_mv (least quad Vds - Vdsat, LO running) | 443.0 | 421.9 | 208.4 | 482.9 |
| chain gm_sat_run_mv (least gm Vds - Vdsat, LO running) | 223.9 | 157.3 | 248.1 | 298.4 |
| chain m1_vds_mv (least M1 drain-source voltage) | 686.6 | 540.0 | 558.0 | 749.6 |
| chain quad_dead_pct (share of the window with a quad pair under a quarter of its mean) | 9.94 | 8.05 | 13.39 | 11.69 |
| lna_noise nf_db | 2.73 | 3.49 | 2.36 | 2.01 |
| lna_match s11_db | -19.78 | -22.16 | -15.69 | -16.40 |
| lna_match zin_re_min_ohm (0.1 to 20 GHz, codes 0 and 7) | 107.2 | 103.2 | 103.4 | 112.8 |
| lna_match zout_re_min_ohm (tank, same sweep) | 0.216 | 0.226 | 0.211 | 0.207 |
| lna_band flatness_db (worst of four supply and temperature points) | 0.48 | 0.51 | 0.99 | 1.08 |
| tank min_step_mhz | 51.3 | 52.4 | 49.7 | 50.2 |
| rx_noise nf_dsb_db (estimate, 32 LO phases) | 5.55 | 7.29 | 4.75 | 4.01 |
| rx_noise flicker_corner_mhz (estimate) | 0.076 | 0.106 | 0.030 | 0.057 |
| trim code (procedure on the model) | 3 | 5 | 1 | 1 |
| model gain_error_db | 0.020 | 0.013 | 0.079 | 0.123 |
| model p1db_dbm | -16.70 | -15.99 | -18.40 | -18.17 |
| model p1db_check_drop_db (transistors at the model's P1dB) | 0.963 | 0.974 | 1.031 | 0.972 |

Each quad pair still carries under a quarter of its mean current for 8 to 13 % of the time, at every LO edge, because the quads' common source can't follow the LO edge (design notes, Quad pairs dead at every LO edge). The gain rows are met with it; the quadrature path's LO chain will be sized against this figure.

The model's P1dB is checked once on the transistors: the transistor chain, run at that level, drops by p1db_check_drop_db, which the stretch row p1db_check records and a goal of the configuration holds between 0.5 and 1.5 dB.

The rx_noise figures are estimates from .ac transfers and .noise densities at 32 frozen LO phases, with no mismatch: ngspice has no periodic noise analysis. Their rows are stretch rows and gate nothing.

The mixer's headroom cases that once failed are rows of `signoff/quad_headroom.toml`, run whole in CI with the schematic LNA core, whose higher LNA gain makes the larger baseband swing. Its figures, from the same CI run (build/signoff/quad_headroom):

| Row | Limit | Figure | Corner, tone |
|---|---|---|---|
| crossing_quad_margin | at least 0 mV | 72.4 mV (ss_85C_1v62_highrc) | ss and ff at 85 C, 1.62 V, high passives; -40 dBm |
| crossing_gm_margin | at least 0 mV | 204.4 mV (ff_85C_1v62_highrc) | the same |
| strong_quad_margin | at least 0 mV | 40.9 mV | ss_n40C_1v62, -25 dBm |
| strong_gm_margin | at least 0 mV | 132.0 mV | the same |

The drawn core has its own configuration, `signoff/lna_core.toml`, in which it passes DRC (KLayout's sky130 deck and Magic's rules), LVS (Magic and netgen) and extraction, and holds the tank row on the core alone with its coils and the mixer's input as load, on signoff's full extraction: the least step of the tank centre between codes is 49.6 MHz (ss_n40C_1v62). Its extraction bench runs the LNA's gain at 2.442 GHz at every code and its noise figure at the trimmed code, with the coils, the mixer and the bias, on signoff's full extraction and on the project's, and two rows hold the differences within 0.05 dB at every corner: the largest are 0.0034 dB of gain (ss_n40C_1v62, code 3) and 0.0015 dB of noise figure (ss_85C_1v62), from the same CI run (build/signoff/lna_core). The core takes 14,269 um2. A planted layout fault (bit 2 of the bank drawn with three units a side, `tests/faults/layout_bank_bit2.patch`) fails its LVS. Two planted circuit faults are run by the macro's configuration: the input DC blocks at a quarter of their capacitance (`tests/faults/input_dc_block.patch`) fail input_match, and the bleed replica drawn at half a finger, which doubles the bleed (`tests/faults/bleed_replica.patch`), moves the model's P1dB below -25 dBm and fails input_p1db.

![lna_core as drawn](doc/lna_core_layout.png)

The picture is drawn from the GDS by `make layout-png` (`doc/layout_png.py`).

![Tank at the eight codes](doc/tank_codes.png)
![S11 over the band](doc/s11_band.png)
![LNA gain over the band](doc/lna_band.png)
![Gain against input level](doc/compression.png)
![Baseband of the whole receiver](doc/chain_baseband.png)

The five plots are drawn by `doc/plots.py` from the same CI run (`python3 doc/plots.py build/signoff/keitrimreceiver`); each names its run folders.

CI's time, as `.ci/run` printed it at the end of the same run on this machine's 8 cores:

| Step | Wall (min) | CPU (min) |
|---|---|---|
| build | 0.2 | 0.3 |
| tests | 0.5 | 0.5 |
| signoff/keitrimreceiver.toml (spec 6.8 minutes, faults 6.1) | 12.8 | 71.8 |
| signoff/lna_core.toml | 2.0 | 8.9 |
| signoff/quad_headroom.toml | 0.3 | 0.8 |
| whole run | 15.8 | 82.3 |

CI on a clean clone of commit ce55356, which only reads the noise figure through one function and adds two checks, gave the same figures to the digits shown, in 12.5 minutes and 64.9 CPU-minutes with fewer other runs sharing the machine. On a machine of 2 cores the larger CPU time is about 42 minutes. Most of it is the model bench (about 5.5 minutes a corner, run again at every corner by the model fault), rx_noise (1 to 2.3 minutes a corner), the chain (about 1.4 minutes a corner) and the 30 offset samples (about 23 s each); the design notes (CPU time of each bench) give each bench's time at one corner on signoff's extraction and on the project's.

Open cases, and parts not built yet, stand in `signoff/pending`, which CI prints. Every row of the specification is met at every locked corner; the list holds the quadrature path with its CML divide-by-two, which is not built yet, and its planted fault. The design review record in `doc/` keeps the review's findings with their tests and status, and the design notes there keep each failure met on the way with its cause and fix. `make crossings` runs the chain, the LNA noise and the model bench, with the project's extraction, at the passive pairings that the locked corners leave out (`design/crossings.toml`, outside CI). Its last results, in the design notes (Crossing runs with the drawn core, Model at the crossings), come from runs on signoff's full extraction before the project's extraction was used; they were not run again.

## Set-up and use

On a fresh machine, two commands do all the set-up and use. The first draws lna_core, extracts it, builds the project's extraction and simulates the whole receiver at typical, then prints its gain and power (79 s of wall time on a clean clone of commit 58f26ce on this machine, most of it the chain's transient); the second runs the tests.

    make run
    make test

`make test` needs Python with numpy and pytest (`.ci/run` installs them). `python3 -m keitrim.trim --help` gives the trim command's usage. `signoff` is a tool that the project needs: `signoff run signoff/keitrimreceiver.toml` judges every row of the specification at every corner, and `make sim BENCH=lna_match CORNER=ss_85C_1v62` runs one bench at one corner. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: lna_core, lna_input, mixer, lo_divider, bias |
| `layout/` | Magic script that draws lna_core, the reduction that makes the project's extraction of it, and the core's own tank bench |
| `spice/` | coil model, the lna level, the top level keitrimreceiver, and the model in its place |
| `benches/` | ngspice decks and their Python drivers, one bench per figure |
| `keitrim/` | the trim procedure, the measurement code and the model's fits |
| `model/` | the Verilog-A model of the macro, its parameter sets at the four corners (`model/params/`) and their generator |
| `tests/` | pytest tests of the trim procedure, the measurement code and the extraction's reduction |
| `signoff/` | the locked limits, the signoff configurations and the pending list |
| `design/` | design runs outside CI (`make crossings`) |
| `doc/` | datasheet, design review record, design notes, plots and their scripts |
| `.ci/run` | CI: build from source, tests, whole sign-off |

# keitrimreceiver

keitrimreceiver is a hard-macro 2.4 GHz receive front end for a battery-powered sensor-node chip on SKY130, built from 1.8 V devices. A differential cascode LNA (source-degeneration coils, a MIM gate-source capacitor, an LC tank with a 3-bit binary switched MIM bank) drives a double-balanced Gilbert mixer with PMOS current bleeding and an RC load. A CML buffer drives the LO, and mirrors fed from a 20 uA reference bias every block. It gives at least 18 dB of conversion voltage gain from the antenna balun to differential baseband, from 1.62 to 1.98 V and from -40 to 85 C. Each part's tank code is set once by the trim procedure in `keitrim/`, which ships with the macro.

Every block is on transistors. The LNA core (lna_core) is drawn in Magic by `layout/lna_core.tcl`, and every row of the macro's configuration simulates it from its extraction with resistance and capacitance; the other blocks are simulated from their schematics with estimated wire loads. The Verilog-A model in `model/` is characterised from these transistors at every corner by the model bench, and the trim procedure runs on it in the trim bench. The datasheet is `doc/datasheet.rst`.

```
              +---------------------------- lna ----------------------------+
 rf_p, rf_n ->| lna_input --> Lg --> lna_core (M1, M2, Cex, tank + bank) --> |--> mixer --> bb_p, bb_n
              |               Ls (sources)      Ld (tank coils)   code2..0 |      ^
              +-------------------------------------------------------------+      |
 lo_p, lo_n ------------------------------------------------> lo_buffer ----------+
 iref --------> bias --> lna_vg, lna_vcas, mix_vg, mix_vbleed, lo_vtail, lo_vcm
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one domain |
| rf_p, rf_n | input | RF from the balun, 100 ohm differential, AC-coupled inside |
| lo_p, lo_n | input | LO, 50 ohm per side, AC-coupled inside |
| bb_p, bb_n | output | baseband, for a load of 1 pF per side and 20 kohm differential |
| iref | input | 20 uA into the macro |
| code2, code1, code0 | input | tank code = 4 code2 + 2 code1 + code0, static CMOS levels; code 0 is the highest tank centre |

## Results

Each figure below is the worst over the corners that its row runs at, from CI's whole run of `signoff run signoff/keitrimreceiver.toml` on a clean clone of commit 5912b87 on 2026-12-22 (`.ci/run`), whose run folders are build/signoff/keitrimreceiver/spec/BENCH/CORNER. In that run lna_core is extracted with `parasitics = "rc"` and the other four blocks are schematics; the column Source says so for each row. The datasheet (`doc/datasheet.rst`, section 4) gives every row at every corner from the same run.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| conversion_gain_typical | at least 18 dB | 22.81 dB | tt_27C_1v80 | extracted core |
| conversion_gain | at least 18 dB | 20.20 dB | ss_85C_1v62 | extracted core |
| lna_noise_figure | at most 4.5 dB | 3.50 dB | ss_85C_1v62 | extracted core |
| input_match | at most -8 dB | -15.69 dB | ss_n40C_1v62 | extracted core |
| lna_flatness | at most 2.5 dB | 1.08 dB | ff_n40C_1v98 at -40 C, 1.98 V | extracted core |
| tank_monotonic | at least 1 MHz | 49.7 MHz | ss_n40C_1v62 | extracted core |
| trim_accuracy | at most 0.3 dB | 0 dB (the procedure picks the best code at every corner) | every corner | trim procedure on the model, extracted core's AC |
| model_gain_agreement | at most 1 dB | 0.123 dB | ff_n40C_1v98 | model against extracted core |
| input_p1db | at least -25 dBm | -18.39 dBm | ss_n40C_1v62 | model |
| output_offset | -50 to 50 mV, 3 sigma | 15.0 mV (mean 1.3 mV, sigma 4.6 mV, 30 samples) | tt_27C_1v80 | extracted core |
| supply_power | at most 24 mW | 16.87 mW | tt_27C_1v80 (the row's corner; 19.18 mW at ff_n40C_1v98) | extracted core |
| rx_noise_figure_dsb (stretch, estimate) | at most 8 dB | 7.31 dB | ss_85C_1v62 | extracted core |
| flicker_corner (stretch, estimate) | at most 1 MHz | 0.106 MHz | ss_85C_1v62 | extracted core |

The figures at every corner, from the same run:

| Figure | tt_27C_1v80 | ss_85C_1v62 | ss_n40C_1v62 | ff_n40C_1v98 |
|---|---|---|---|---|
| chain gain_db | 22.81 | 20.20 | 23.31 | 25.20 |
| chain power_mw | 16.87 | 14.39 | 13.55 | 19.18 |
| chain trimmed code | 3 | 5 | 1 | 1 |
| chain quad_sat_run_mv (least quad Vds - Vdsat, LO running) | 442.5 | 421.9 | 208.5 | 483.0 |
| chain gm_sat_run_mv (least gm Vds - Vdsat, LO running) | 224.0 | 157.3 | 248.2 | 298.4 |
| chain m1_vds_mv (least M1 drain-source voltage) | 686.6 | 540.0 | 558.1 | 749.6 |
| lna_noise nf_db | 2.74 | 3.50 | 2.37 | 2.01 |
| lna_match s11_db | -19.76 | -22.13 | -15.69 | -16.38 |
| lna_match zin_re_min_ohm (0.1 to 20 GHz, codes 0 and 7) | 107.5 | 103.5 | 103.7 | 113.1 |
| lna_match zout_re_min_ohm (tank, same sweep) | 0.216 | 0.226 | 0.212 | 0.208 |
| lna_band flatness_db (worst of four supply and temperature points) | 0.48 | 0.51 | 0.99 | 1.08 |
| tank min_step_mhz | 51.3 | 52.4 | 49.7 | 50.2 |
| rx_noise nf_dsb_db (estimate, 32 LO phases) | 5.56 | 7.31 | 4.76 | 4.02 |
| rx_noise flicker_corner_mhz (estimate) | 0.076 | 0.106 | 0.030 | 0.057 |
| trim code (procedure on the model) | 3 | 5 | 1 | 1 |
| model gain_error_db | 0.018 | 0.015 | 0.079 | 0.123 |
| model p1db_dbm | -16.69 | -15.98 | -18.39 | -18.16 |
| model p1db_check_drop_db (transistors at the model's P1dB) | 0.964 | 0.974 | 1.031 | 0.972 |

The model's P1dB is checked once on the transistors: the transistor chain, run at that level, drops by p1db_check_drop_db, which the stretch row p1db_check records and a goal of the configuration holds between 0.5 and 1.5 dB.

The rx_noise figures are estimates from .ac transfers and .noise densities at 32 frozen LO phases, with no mismatch: ngspice has no periodic noise analysis. Their rows are stretch rows and gate nothing.

The mixer's headroom cases that once failed are rows of `signoff/quad_headroom.toml`, run whole in CI with the schematic LNA core, whose higher LNA gain makes the larger baseband swing. Its figures, from the same CI run (build/signoff/quad_headroom):

| Row | Limit | Figure | Corner, tone |
|---|---|---|---|
| crossing_quad_margin | at least 0 mV | 72.4 mV (ss_85C_1v62_highrc) | ss and ff at 85 C, 1.62 V, high passives; -40 dBm |
| crossing_gm_margin | at least 0 mV | 204.4 mV (ff_85C_1v62_highrc) | the same |
| strong_quad_margin | at least 0 mV | 40.9 mV | ss_n40C_1v62, -25 dBm |
| strong_gm_margin | at least 0 mV | 132.0 mV | the same |

The drawn core has its own configuration, `signoff/lna_core.toml`, in which it passes DRC (KLayout's sky130 deck and Magic's rules), LVS (Magic and netgen) and extraction, and holds the tank row on the core alone with its coils and the mixer's input as load: the least step of the tank centre between codes is 49.6 MHz (ss_n40C_1v62), from the same CI run (build/signoff/lna_core). The core takes 14,269 um2. A planted layout fault (bit 2 of the bank drawn with three units a side, `tests/faults/layout_bank_bit2.patch`) fails its LVS. Two planted circuit faults are run by the macro's configuration: the input DC blocks at a quarter of their capacitance (`tests/faults/input_dc_block.patch`) fail input_match, and the bleed replica drawn at half a finger, which doubles the bleed (`tests/faults/bleed_replica.patch`), moves the model's P1dB below -25 dBm and fails input_p1db.

![lna_core as drawn](doc/lna_core_layout.png)

The picture is drawn from the GDS by `make layout-png` (`doc/layout_png.py`).

![Tank at the eight codes](doc/tank_codes.png)
![S11 over the band](doc/s11_band.png)
![LNA gain over the band](doc/lna_band.png)
![Gain against input level](doc/compression.png)
![Baseband of the whole receiver](doc/chain_baseband.png)

The five plots are drawn by `doc/plots.py` from the same CI run (`python3 doc/plots.py build/signoff/keitrimreceiver`); each names its run folders.

CI's whole run took 119 minutes of wall time on this machine's 8 cores (spec 82 minutes, the two circuit faults 32 minutes, then lna_core.toml and quad_headroom.toml), over the 30-minute aim; its first 75 minutes shared the cores with the model's crossing runs and other design runs. Most of it goes to the transients of the extracted core's 330 transistors: the chain (8 to 10 minutes a corner), rx_noise (about 15 minutes a corner) and the model bench (about 20 minutes of CPU a corner, run again at every corner by the model fault); see the design notes, Simulation time of the extracted core.

Open cases, and parts not built yet, would stand in `signoff/pending`, which CI prints; it is empty, as every row of the specification is met at every locked corner. The design review record in `doc/` keeps the review's findings with their tests and status, and the design notes there keep each failure met on the way with its cause and fix. `make crossings` runs the chain, the LNA noise and the model bench, with the extracted core, at the passive pairings that the locked corners leave out (`design/crossings.toml`, outside CI); its results are in the design notes, Crossing runs with the drawn core and Model at the crossings.

## Set-up and use

On a fresh machine, two commands do all the set-up and use. The first draws lna_core, extracts it and simulates the whole receiver at typical, then prints its gain and power (about 10 minutes, most of it the extracted core's transient); the second runs the tests.

    make run
    make test

`make test` needs Python with numpy and pytest (`.ci/run` installs them). `signoff` is a tool that the project needs: `signoff run signoff/keitrimreceiver.toml` judges every row of the specification at every corner, and `make sim BENCH=lna_match CORNER=ss_85C_1v62` runs one bench at one corner. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: lna_core, lna_input, mixer, lo_buffer, bias |
| `layout/` | Magic script that draws lna_core, and the core's own tank bench |
| `spice/` | coil model, the lna level, the top level keitrimreceiver, and the model in its place |
| `benches/` | ngspice decks and their Python drivers, one bench per figure |
| `keitrim/` | the trim procedure, the measurement code and the model's fits |
| `model/` | the Verilog-A model of the macro |
| `tests/` | pytest tests of the trim procedure and the measurement code |
| `signoff/` | the locked limits, the signoff configurations and the pending list |
| `design/` | design runs outside CI (`make crossings`) |
| `doc/` | datasheet, design review record, design notes, plots and their scripts |
| `.ci/run` | CI: build from source, tests, whole sign-off |

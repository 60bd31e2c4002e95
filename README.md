# keitrimreceiver

keitrimreceiver is a hard-macro 2.4 GHz receive front end for a battery-powered sensor-node chip on SKY130, built from 1.8 V devices. A differential cascode LNA (source-degeneration coils, a MIM gate-source capacitor, an LC tank with a 3-bit binary switched MIM bank) drives a double-balanced Gilbert mixer with PMOS current bleeding and an RC load. A CML buffer drives the LO, and mirrors fed from a 20 uA reference bias every block. It gives at least 18 dB of conversion voltage gain from the antenna balun to differential baseband, from 1.62 to 1.98 V and from -40 to 85 C. Each part's tank code is set once by the trim procedure in `keitrim/`, which ships with the macro.

This is a first cut: every block is on transistors and simulated from its schematic; no cell is drawn yet, and the Verilog-A model is not written yet.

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

Each figure is the worst over the corners that its row runs at, from a `signoff sim` run of one bench at one corner on the schematic (no layout is extracted yet, so the rows that ask for the extracted LNA core are judged here on its schematic only). A run named `readme_BENCH_CORNER` is

    signoff sim signoff/keitrimreceiver.toml BENCH --corner CORNER --out build/signoff/readme_BENCH_CORNER

and `make figures` runs them all again. These are design runs, not a sign-off.

| Row | Limit | Worst figure | Where | Run |
|---|---|---|---|---|
| conversion_gain_typical | at least 18 dB | 22.54 dB | tt_27C_1v80 | readme_chain_tt_27C_1v80 |
| conversion_gain | at least 18 dB | 20.58 dB | ss_85C_1v62 | readme_chain_ss_85C_1v62 |
| lna_noise_figure | at most 4.5 dB | 3.25 dB | ss_85C_1v62 | readme_lna_noise_ss_85C_1v62 |
| input_match | at most -8 dB | -12.80 dB | ss_85C_1v62, 2.400 GHz edge | readme_lna_match_ss_85C_1v62 |
| lna_flatness | at most 2.5 dB | 0.94 dB | ff_n40C_1v98 at -40 C, 1.98 V | readme_lna_band_ff_n40C_1v98 |
| tank_monotonic | at least 1 MHz | 49.7 MHz | ss_n40C_1v62 | readme_tank_ss_n40C_1v62 |
| trim_accuracy | at most 0.3 dB | not built yet | | pending: needs the Verilog-A model |
| model_gain_agreement | at most 1 dB | not built yet | | pending: needs the Verilog-A model |
| input_p1db | at least -25 dBm | not built yet | | pending: needs the Verilog-A model |
| output_offset | -50 to 50 mV, 3 sigma | 14.8 mV (3 sigma of 30 samples) | tt_27C_1v80 | readme_offset_tt_27C_1v80 |
| supply_power | at most 24 mW | 14.05 mW | tt_27C_1v80 | readme_chain_tt_27C_1v80 |
| rx_noise_figure_dsb (stretch) | at most 8 dB | not built yet | | pending: rx_noise bench |
| flicker_corner (stretch) | at most 1 MHz | not built yet | | pending: rx_noise bench |

The figures at every corner, from the same runs:

| Figure | tt_27C_1v80 | ss_85C_1v62 | ss_n40C_1v62 | ff_n40C_1v98 |
|---|---|---|---|---|
| chain gain_db | 22.54 | 20.58 | 23.17 | 25.16 |
| chain power_mw | 14.05 | 12.28 | 11.69 | 15.44 |
| chain trimmed code | 3 | 5 | 1 | 1 |
| lna_noise nf_db | 2.55 | 3.25 | 2.16 | 1.76 |
| lna_match s11_db | -18.10 | -12.80 | -22.17 | -21.98 |
| lna_band flatness_db (worst of four supply and temperature points) | 0.56 | 0.88 | 0.86 | 0.94 |
| tank min_step_mhz | 51.8 | 53.6 | 49.7 | 50.2 |

![Tank at the eight codes](doc/tank_codes.png)
![S11 over the band](doc/s11_band.png)
![Baseband of the whole receiver](doc/chain_baseband.png)

The plots are drawn by `make plots` (`doc/plots.py`) from the runs named in their captions.

Open cases, and the parts not built yet, stand in `signoff/pending`, which CI prints. The design review record in `doc/` keeps the review's findings with their tests and status, and the design notes there keep each failure met on the way with its cause and fix. `make crossings` runs the chain and the LNA noise at the passive pairings that the locked corners leave out (`signoff/crossings.toml`, outside CI); its results are in the design notes, Quad near triode at 85 C with high passives.

## Set-up and use

On a fresh machine, two commands do all the set-up and use. The first simulates the whole receiver at typical and prints its gain and power; the second runs the tests.

    make run
    make test

`make test` needs Python with numpy and pytest (`.ci/run` installs them). `signoff` is a tool that the project needs: `signoff run signoff/keitrimreceiver.toml` judges every row of the specification at every corner, and `make sim BENCH=lna_match CORNER=ss_85C_1v62` runs one bench at one corner. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: lna_core, lna_input, mixer, lo_buffer, bias |
| `spice/` | coil model, the lna level and the top level keitrimreceiver |
| `benches/` | ngspice decks and their Python drivers, one bench per figure |
| `keitrim/` | the trim procedure and the measurement code |
| `tests/` | pytest tests of the trim procedure and the measurement code |
| `signoff/` | the locked limits, the signoff configuration and the pending list |
| `doc/` | design review record and design notes |
| `.ci/run` | CI: build from source, tests, whole sign-off |

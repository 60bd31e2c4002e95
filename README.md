# keitrimreceiver

keitrimreceiver is a 2.4 GHz receive front end for SKY130, built from 1.8 V devices. A differential cascode LNA with source-degeneration coils, a MIM gate-source capacitor and a 3-bit switched MIM tank drives a double-balanced Gilbert mixer with PMOS current bleeding and an RC load. A CML buffer drives the LO, and mirrors fed from a 20 uA reference bias every block. The tank code is set once per part by the trim procedure in `keitrim/`.

## 1 Set-up and use

Two commands do the set-up on a fresh machine. The first runs the whole receiver at the typical corner, and the second runs the tests.

    make run
    make test

`signoff` is a tool that the project needs: `signoff run signoff/keitrimreceiver.toml` judges every row. Only its last line SIGNOFF PASS is signed off. Rows not yet met or not yet built are listed in `signoff/pending`.

## 2 First results

The figures below are from `signoff sim` runs of the schematic (no layout yet), one bench at one corner.

| Figure | tt_27C_1v80 | ss_85C_1v62 | ss_n40C_1v62 | ff_n40C_1v98 |
|---|---|---|---|---|
| chain gain_db | 22.5 | 20.6 | 23.2 | 25.2 |
| chain power_mw | 14.0 | 12.3 | 11.7 | 15.4 |
| lna_noise nf_db | 2.56 | 3.25 | | |
| lna_match s11_db | -18.1 | -12.8 | | -22.0 |
| tank min_step_mhz | 51.4 | | | |

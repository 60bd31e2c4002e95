v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
mixer.sch   Gilbert mixer with PMOS bleed and RC load
--------------------------------------------------------} -600 -1150 0 0 0.5 0.5 {}
C {devices/ipin.sym} -600 -850 0 0 {name=p1 lab=rf_p}
C {devices/ipin.sym} -600 -800 0 0 {name=p2 lab=rf_n}
C {devices/ipin.sym} -600 -750 0 0 {name=p3 lab=lo_p}
C {devices/ipin.sym} -600 -700 0 0 {name=p4 lab=lo_n}
C {devices/opin.sym} 1800 -650 0 0 {name=p5 lab=bb_p}
C {devices/opin.sym} 1800 -600 0 0 {name=p6 lab=bb_n}
C {devices/ipin.sym} -600 -550 0 0 {name=p7 lab=mix_vg}
C {devices/ipin.sym} -600 -500 0 0 {name=p8 lab=mix_vbleed}
C {devices/iopin.sym} 1800 -450 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 1800 -400 0 0 {name=p10 lab=vss}
T {-- load --------------------------} -400 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 400 -700 0 0 {name=RLP W=2.85 L=13.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -730 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 400 -670 0 0 {name=l2 lab=bb_p}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l3 lab=vss}
T {load, sets gain with the divider drive} 440 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 -700 0 0 {name=RLN W=2.85 L=13.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -730 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 800 -670 0 0 {name=l5 lab=bb_n}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l6 lab=vss}
T {load, matched to RLP} 840 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -500 0 0 {name=CLP model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l7 lab=bb_p}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l8 lab=vss}
T {baseband pole with 1 pF} 240 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -500 0 0 {name=CLN model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l9 lab=bb_n}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l10 lab=vss}
T {baseband pole with 1 pF} 1040 -560 0 0 0.3 0.3 {}
T {-- quad --------------------------} -400 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MQ1 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l11 lab=bb_p}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l12 lab=lo_p}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l14 lab=tail_p}
T {quad, low overdrive} 360 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MQ2 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l15 lab=bb_n}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l16 lab=lo_n}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l18 lab=tail_p}
T {quad, small gate load} 560 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MQ3 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l19 lab=bb_p}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l20 lab=lo_n}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l22 lab=tail_n}
T {quad, low overdrive} 760 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MQ4 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l23 lab=bb_n}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l24 lab=lo_p}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l26 lab=tail_n}
T {quad, small gate load} 960 -360 0 0 0.3 0.3 {}
T {-- bleed -------------------------} -400 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MBP W=40 L=0.35 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l28 lab=mix_vbleed}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l30 lab=tail_p}
T {bleed, long for output resistance} 260 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MBN W=40 L=0.35 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l32 lab=mix_vbleed}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l34 lab=tail_n}
T {bleed, matched to MBP} 1060 -160 0 0 0.3 0.3 {}
T {-- transconductor ----------------} -400 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MGP W=120 L=0.25 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l35 lab=tail_p}
C {devices/lab_pin.sym} 380 100 0 0 {name=l36 lab=gate_p}
C {devices/lab_pin.sym} 420 100 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 420 130 0 1 {name=l38 lab=source_p}
T {gm, wide for gm over Id} 460 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MGN W=120 L=0.25 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l39 lab=tail_n}
C {devices/lab_pin.sym} 780 100 0 0 {name=l40 lab=gate_n}
C {devices/lab_pin.sym} 820 100 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 820 130 0 1 {name=l42 lab=source_n}
T {gm, matched to MGP} 860 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 420 300 0 0 {name=RSP W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 270 0 0 {name=l43 lab=source_p}
C {devices/lab_pin.sym} 420 330 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 400 300 0 0 {name=l45 lab=vss}
T {degeneration sets gain} 460 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 820 300 0 0 {name=RSN W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 270 0 0 {name=l46 lab=source_n}
C {devices/lab_pin.sym} 820 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 800 300 0 0 {name=l48 lab=vss}
T {degeneration sets gain} 860 240 0 0 0.3 0.3 {}
T {-- input coupling and bias -------} -400 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CCP model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l49 lab=rf_p}
C {devices/lab_pin.sym} 0 130 0 0 {name=l50 lab=gate_p}
T {coupling, small tank load} 40 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=CCN model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l51 lab=rf_n}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l52 lab=gate_n}
T {coupling, small tank load} 1240 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RGP W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l53 lab=gate_p}
C {devices/lab_pin.sym} 200 330 0 0 {name=l54 lab=mix_vg}
C {devices/lab_pin.sym} 180 300 0 0 {name=l55 lab=vss}
T {gate bias, high value} 240 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=RGN W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l56 lab=gate_n}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l57 lab=mix_vg}
C {devices/lab_pin.sym} 980 300 0 0 {name=l58 lab=vss}
T {gate bias, high value} 1040 240 0 0 0.3 0.3 {}

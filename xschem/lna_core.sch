v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core.sch  input pair, cascodes and switched tank} -400 -700 0 0 0.5 0.5 {}
T {Layout rule: extract this cell with metal resistance as well as capacitance, or add series resistors
computed from the drawn metal and vias of the tank, switch and source paths to every extracted row.
By hand at 2.44 GHz: the 0.85 nH coil has 13 ohm reactance and 1.3 ohm series R (Q = 10); 0.5 ohm more of wiring takes its parallel R from 130 to 94 ohm.} -400 -650 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=g_p}
C {devices/ipin.sym} -400 -460 0 0 {name=p2 lab=g_n}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=s_p}
C {devices/iopin.sym} -400 -380 0 0 {name=p4 lab=s_n}
C {devices/iopin.sym} -400 -340 0 0 {name=p5 lab=d_p}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=d_n}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=vcas}
C {devices/ipin.sym} -400 -220 0 0 {name=p8 lab=code2}
C {devices/ipin.sym} -400 -180 0 0 {name=p9 lab=code1}
C {devices/ipin.sym} -400 -140 0 0 {name=p10 lab=code0}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M2p W=210 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=d_p}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=vcas}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=c_p}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {cascode, matches M1 fingers} -60 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1p W=210 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=c_p}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=g_p}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=s_p}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
T {60 x 3.5 um, 2.5 mA; short fingers for low gate resistance} -60 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=Cexp model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l9 lab=g_p}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l10 lab=s_p}
T {sets input Q with Cgs} 140 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M2n W=210 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l11 lab=d_n}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l12 lab=vcas}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l13 lab=c_n}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M1n W=210 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l15 lab=c_n}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l16 lab=g_n}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l17 lab=s_n}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=Cexn model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l19 lab=g_n}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l20 lab=s_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=Cfixa model=cap_mim_m3_1 W=19.7 L=19.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l21 lab=d_p}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l22 lab=d_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -400 0 0 {name=Cfixb model=cap_mim_m3_1 W=19.7 L=19.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -430 0 0 {name=l105 lab=d_n}
C {devices/lab_pin.sym} 1150 -370 0 0 {name=l106 lab=d_p}
T {sets code 0 centre; two halves, one top plate each side} 940 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cb0p0 model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l23 lab=d_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l24 lab=x0_p}
T {unit MIM 0.29 pF} -60 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Ms0 W=30 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l25 lab=x0_p}
C {devices/lab_pin.sym} 180 0 0 0 {name=l26 lab=code0}
C {devices/lab_pin.sym} 220 30 0 1 {name=l27 lab=x0_n}
C {devices/lab_pin.sym} 220 0 0 1 {name=l28 lab=vss}
T {6 x 5 um per unit} 140 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Cb0n0 model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l29 lab=d_n}
C {devices/lab_pin.sym} 400 30 0 0 {name=l30 lab=x0_n}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=Rb0p W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l31 lab=x0_p}
C {devices/lab_pin.sym} 600 30 0 1 {name=l32 lab=bitb0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l33 lab=vss}
T {bias to bit complement} 540 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 750 0 0 0 {name=Rb0n W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -30 0 1 {name=l34 lab=x0_n}
C {devices/lab_pin.sym} 750 30 0 1 {name=l35 lab=bitb0}
C {devices/lab_pin.sym} 730 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 950 -60 0 0 {name=Mip0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -90 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 930 -60 0 0 {name=l38 lab=code0}
C {devices/lab_pin.sym} 970 -30 0 1 {name=l39 lab=bitb0}
C {devices/lab_pin.sym} 970 -60 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 950 60 0 0 {name=Min0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 30 0 1 {name=l41 lab=bitb0}
C {devices/lab_pin.sym} 930 60 0 0 {name=l42 lab=code0}
C {devices/lab_pin.sym} 970 90 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 970 60 0 1 {name=l44 lab=vss}
T {bit inverter} 890 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Cb1p0 model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l45 lab=d_p}
C {devices/lab_pin.sym} 0 330 0 0 {name=l46 lab=x1_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 300 0 0 {name=Cb1p1 model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 270 0 0 {name=l47 lab=d_p}
C {devices/lab_pin.sym} 150 330 0 0 {name=l48 lab=x1_p}
C {sky130_fd_pr/nfet_01v8.sym} 350 300 0 0 {name=Ms1 W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 270 0 1 {name=l49 lab=x1_p}
C {devices/lab_pin.sym} 330 300 0 0 {name=l50 lab=code1}
C {devices/lab_pin.sym} 370 330 0 1 {name=l51 lab=x1_n}
C {devices/lab_pin.sym} 370 300 0 1 {name=l52 lab=vss}
T {6 x 5 um per unit} 290 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 300 0 0 {name=Cb1n0 model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 270 0 0 {name=l53 lab=d_n}
C {devices/lab_pin.sym} 550 330 0 0 {name=l54 lab=x1_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=Cb1n1 model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=l55 lab=d_n}
C {devices/lab_pin.sym} 700 330 0 0 {name=l56 lab=x1_n}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=Rb1p W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 1 {name=l57 lab=x1_p}
C {devices/lab_pin.sym} 900 330 0 1 {name=l58 lab=bitb1}
C {devices/lab_pin.sym} 880 300 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1050 300 0 0 {name=Rb1n W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 270 0 1 {name=l60 lab=x1_n}
C {devices/lab_pin.sym} 1050 330 0 1 {name=l61 lab=bitb1}
C {devices/lab_pin.sym} 1030 300 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 240 0 0 {name=Mip1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 210 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1230 240 0 0 {name=l64 lab=code1}
C {devices/lab_pin.sym} 1270 270 0 1 {name=l65 lab=bitb1}
C {devices/lab_pin.sym} 1270 240 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 360 0 0 {name=Min1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 330 0 1 {name=l67 lab=bitb1}
C {devices/lab_pin.sym} 1230 360 0 0 {name=l68 lab=code1}
C {devices/lab_pin.sym} 1270 390 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1270 360 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=Cb2p0 model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l71 lab=d_p}
C {devices/lab_pin.sym} 0 630 0 0 {name=l72 lab=x2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 600 0 0 {name=Cb2p1 model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 570 0 0 {name=l73 lab=d_p}
C {devices/lab_pin.sym} 150 630 0 0 {name=l74 lab=x2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=Cb2p2 model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l75 lab=d_p}
C {devices/lab_pin.sym} 300 630 0 0 {name=l76 lab=x2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 600 0 0 {name=Cb2p3 model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 570 0 0 {name=l77 lab=d_p}
C {devices/lab_pin.sym} 450 630 0 0 {name=l78 lab=x2_p}
C {sky130_fd_pr/nfet_01v8.sym} 650 600 0 0 {name=Ms2 W=120 L=0.15 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 570 0 1 {name=l79 lab=x2_p}
C {devices/lab_pin.sym} 630 600 0 0 {name=l80 lab=code2}
C {devices/lab_pin.sym} 670 630 0 1 {name=l81 lab=x2_n}
C {devices/lab_pin.sym} 670 600 0 1 {name=l82 lab=vss}
T {6 x 5 um per unit} 590 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 600 0 0 {name=Cb2n0 model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 570 0 0 {name=l83 lab=d_n}
C {devices/lab_pin.sym} 850 630 0 0 {name=l84 lab=x2_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=Cb2n1 model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l85 lab=d_n}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l86 lab=x2_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 600 0 0 {name=Cb2n2 model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 570 0 0 {name=l87 lab=d_n}
C {devices/lab_pin.sym} 1150 630 0 0 {name=l88 lab=x2_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=Cb2n3 model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l89 lab=d_n}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l90 lab=x2_n}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=Rb2p W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l91 lab=x2_p}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l92 lab=bitb2}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1650 600 0 0 {name=Rb2n W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1650 570 0 1 {name=l94 lab=x2_n}
C {devices/lab_pin.sym} 1650 630 0 1 {name=l95 lab=bitb2}
C {devices/lab_pin.sym} 1630 600 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1850 540 0 0 {name=Mip2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 510 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1830 540 0 0 {name=l98 lab=code2}
C {devices/lab_pin.sym} 1870 570 0 1 {name=l99 lab=bitb2}
C {devices/lab_pin.sym} 1870 540 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1850 660 0 0 {name=Min2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 630 0 1 {name=l101 lab=bitb2}
C {devices/lab_pin.sym} 1830 660 0 0 {name=l102 lab=code2}
C {devices/lab_pin.sym} 1870 690 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1870 660 0 1 {name=l104 lab=vss}

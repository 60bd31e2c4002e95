v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  reference mirrors and bias replicas} -400 -700 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -400 -560 0 0 {name=p2 lab=lna_vg}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=lna_vcas}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=mix_vg}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=mix_vbleed}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=div_vtail}
C {devices/opin.sym} -400 -380 0 0 {name=p10 lab=div_vclk}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=lo_vcm}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNref W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vss}
T {iref diode, 20 uA} -60 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MNpref W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l5 lab=pref}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l8 lab=vss}
T {20 uA to the PMOS diode} 140 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MNbleed W=5 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l9 lab=mix_vbleed}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l11 lab=iref}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l12 lab=vss}
T {25 uA, bleed replica: 0.4 mA a side, so the load drops less} 340 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPref W=8 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l14 lab=pref}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l15 lab=pref}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l16 lab=vdd}
T {2.5 uA a finger} -60 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPvg W=46 L=1 nf=46 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l18 lab=lna_vg}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l19 lab=pref}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l20 lab=vdd}
T {115 uA: M1 near 3 mA a side, for gain into two mixers} 140 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPcas W=46 L=1 nf=46 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l22 lab=lna_vcas}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l23 lab=pref}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l24 lab=vdd}
T {115 uA, as the M1 replica} 340 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPmix W=15 L=1 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l26 lab=mix_vg}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l27 lab=pref}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l28 lab=vdd}
T {37.5 uA} 540 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPtail W=20 L=1 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l30 lab=div_vtail}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l31 lab=pref}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l32 lab=vdd}
T {50 uA} 740 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPvcm W=15 L=1 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l34 lab=lo_vcm}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l35 lab=pref}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l36 lab=vdd}
T {37.5 uA} 940 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MR1 W=7 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l37 lab=lna_vg}
C {devices/lab_pin.sym} 220 230 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 180 200 0 0 {name=l39 lab=lna_vg}
C {devices/lab_pin.sym} 220 200 0 0 {name=l40 lab=vss}
T {two M1 fingers, 1/30: same 3.5 um bin} 140 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MR2 W=7 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l41 lab=lna_vcas}
C {devices/lab_pin.sym} 420 230 0 0 {name=l42 lab=cas_x}
C {devices/lab_pin.sym} 380 200 0 0 {name=l43 lab=lna_vcas}
C {devices/lab_pin.sym} 420 200 0 0 {name=l44 lab=vss}
T {two M2 fingers} 340 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MR1c W=7 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l45 lab=cas_x}
C {devices/lab_pin.sym} 420 430 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l47 lab=lna_vg}
C {devices/lab_pin.sym} 420 400 0 0 {name=l48 lab=vss}
T {M1 replica under M2} 340 450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MRgm W=5 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l49 lab=mix_vg}
C {devices/lab_pin.sym} 620 230 0 0 {name=l50 lab=gm_x0}
C {devices/lab_pin.sym} 580 200 0 0 {name=l51 lab=mix_vg}
C {devices/lab_pin.sym} 620 200 0 0 {name=l52 lab=vss}
T {one gm finger, 1/24} 540 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MRbleed W=2.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l54 lab=mix_vbleed}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l55 lab=mix_vbleed}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l56 lab=vdd}
T {one bleed finger, 1/16} 540 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MRtail W=1.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l57 lab=div_vtail}
C {devices/lab_pin.sym} 820 230 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 780 200 0 0 {name=l59 lab=div_vtail}
C {devices/lab_pin.sym} 820 200 0 0 {name=l60 lab=vss}
T {one tail unit, 1/20 of a latch tail} 740 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MRvcm W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l61 lab=lo_vcm}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l62 lab=cm_s}
C {devices/lab_pin.sym} 980 200 0 0 {name=l63 lab=lo_vcm}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l64 lab=vss}
T {quad gate at gm drain + Vdsat + 0.1 V} 940 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=RSgm0 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l65 lab=gm_x0}
C {devices/lab_pin.sym} 600 530 0 0 {name=l66 lab=gm_x1}
C {devices/lab_pin.sym} 580 500 0 0 {name=l67 lab=vss}
T {24 units of RSP at 1/24 current} 540 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=RScm0 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 970 0 0 {name=l68 lab=cm_x0}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l69 lab=cm_x1}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l70 lab=vss}
T {gm source drop copy} 540 1050 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 700 500 0 0 {name=RSgm1 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 470 0 0 {name=l71 lab=gm_x1}
C {devices/lab_pin.sym} 700 530 0 0 {name=l72 lab=gm_x2}
C {devices/lab_pin.sym} 680 500 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 1000 0 0 {name=RScm1 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 970 0 0 {name=l74 lab=cm_x1}
C {devices/lab_pin.sym} 700 1030 0 0 {name=l75 lab=cm_x2}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=RSgm2 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 470 0 0 {name=l77 lab=gm_x2}
C {devices/lab_pin.sym} 800 530 0 0 {name=l78 lab=gm_x3}
C {devices/lab_pin.sym} 780 500 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=RScm2 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 970 0 0 {name=l80 lab=cm_x2}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l81 lab=cm_x3}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=RSgm3 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 470 0 0 {name=l83 lab=gm_x3}
C {devices/lab_pin.sym} 900 530 0 0 {name=l84 lab=gm_x4}
C {devices/lab_pin.sym} 880 500 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1000 0 0 {name=RScm3 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 970 0 0 {name=l86 lab=cm_x3}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l87 lab=cm_x4}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=RSgm4 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l89 lab=gm_x4}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l90 lab=gm_x5}
C {devices/lab_pin.sym} 980 500 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=RScm4 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l92 lab=cm_x4}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l93 lab=cm_x5}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 500 0 0 {name=RSgm5 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l95 lab=gm_x5}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l96 lab=gm_x6}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 1000 0 0 {name=RScm5 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l98 lab=cm_x5}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l99 lab=cm_x6}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=RSgm6 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l101 lab=gm_x6}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l102 lab=gm_x7}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=RScm6 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l104 lab=cm_x6}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l105 lab=cm_x7}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 500 0 0 {name=RSgm7 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l107 lab=gm_x7}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l108 lab=gm_x8}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 1000 0 0 {name=RScm7 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l110 lab=cm_x7}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l111 lab=cm_x8}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 500 0 0 {name=RSgm8 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l113 lab=gm_x8}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l114 lab=gm_x9}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1000 0 0 {name=RScm8 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l116 lab=cm_x8}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l117 lab=cm_x9}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 500 0 0 {name=RSgm9 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l119 lab=gm_x9}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l120 lab=gm_x10}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1000 0 0 {name=RScm9 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l122 lab=cm_x9}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l123 lab=cm_x10}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 500 0 0 {name=RSgm10 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l125 lab=gm_x10}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l126 lab=gm_x11}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1000 0 0 {name=RScm10 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l128 lab=cm_x10}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l129 lab=cm_x11}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 500 0 0 {name=RSgm11 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l131 lab=gm_x11}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l132 lab=gm_x12}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 1000 0 0 {name=RScm11 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 970 0 0 {name=l134 lab=cm_x11}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l135 lab=cm_x12}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=RSgm12 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 670 0 0 {name=l137 lab=gm_x12}
C {devices/lab_pin.sym} 600 730 0 0 {name=l138 lab=gm_x13}
C {devices/lab_pin.sym} 580 700 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=RScm12 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l140 lab=cm_x12}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l141 lab=cm_x13}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 700 0 0 {name=RSgm13 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 670 0 0 {name=l143 lab=gm_x13}
C {devices/lab_pin.sym} 700 730 0 0 {name=l144 lab=gm_x14}
C {devices/lab_pin.sym} 680 700 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 1200 0 0 {name=RScm13 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l146 lab=cm_x13}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l147 lab=cm_x14}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 700 0 0 {name=RSgm14 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 670 0 0 {name=l149 lab=gm_x14}
C {devices/lab_pin.sym} 800 730 0 0 {name=l150 lab=gm_x15}
C {devices/lab_pin.sym} 780 700 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RScm14 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l152 lab=cm_x14}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l153 lab=cm_x15}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 700 0 0 {name=RSgm15 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 670 0 0 {name=l155 lab=gm_x15}
C {devices/lab_pin.sym} 900 730 0 0 {name=l156 lab=gm_x16}
C {devices/lab_pin.sym} 880 700 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1200 0 0 {name=RScm15 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l158 lab=cm_x15}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l159 lab=cm_x16}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 700 0 0 {name=RSgm16 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l161 lab=gm_x16}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l162 lab=gm_x17}
C {devices/lab_pin.sym} 980 700 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 1200 0 0 {name=RScm16 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l164 lab=cm_x16}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l165 lab=cm_x17}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 700 0 0 {name=RSgm17 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l167 lab=gm_x17}
C {devices/lab_pin.sym} 1100 730 0 0 {name=l168 lab=gm_x18}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 1200 0 0 {name=RScm17 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l170 lab=cm_x17}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l171 lab=cm_x18}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=RSgm18 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l173 lab=gm_x18}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l174 lab=gm_x19}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RScm18 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l176 lab=cm_x18}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l177 lab=cm_x19}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 700 0 0 {name=RSgm19 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l179 lab=gm_x19}
C {devices/lab_pin.sym} 1300 730 0 0 {name=l180 lab=gm_x20}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 1200 0 0 {name=RScm19 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l182 lab=cm_x19}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l183 lab=cm_x20}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 700 0 0 {name=RSgm20 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l185 lab=gm_x20}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l186 lab=gm_x21}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1200 0 0 {name=RScm20 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l188 lab=cm_x20}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l189 lab=cm_x21}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 700 0 0 {name=RSgm21 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l191 lab=gm_x21}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l192 lab=gm_x22}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1200 0 0 {name=RScm21 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l194 lab=cm_x21}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l195 lab=cm_x22}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 700 0 0 {name=RSgm22 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l197 lab=gm_x22}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l198 lab=gm_x23}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=RScm22 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l200 lab=cm_x22}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l201 lab=cm_x23}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 700 0 0 {name=RSgm23 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l203 lab=gm_x23}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l204 lab=vss}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 1200 0 0 {name=RScm23 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l206 lab=cm_x23}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RVcm W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l900 lab=cm_s}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l901 lab=cm_x0}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l902 lab=vss}
T {gm Vdsat + 0.1 V above the gm drain} 1140 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=MPclk W=20 L=1 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l903 lab=vdd}
C {devices/lab_pin.sym} 2220 -70 0 0 {name=l904 lab=div_vclk}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l905 lab=pref}
C {devices/lab_pin.sym} 2220 -100 0 0 {name=l906 lab=vdd}
T {50 uA} 2140 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 200 0 0 {name=MRclk W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l907 lab=div_vclk}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l908 lab=vss}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l909 lab=div_vclk}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l910 lab=vss}
T {clock pair replica: its peak density, so the tail keeps 0.3 V} 2140 250 0 0 0.3 0.3 {}

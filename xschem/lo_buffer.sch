v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
lo_buffer.sch   CML buffer driving the mixer quad
--------------------------------------------------------} -600 -1150 0 0 0.5 0.5 {}
C {devices/ipin.sym} -600 -850 0 0 {name=p1 lab=lo_p}
C {devices/ipin.sym} -600 -800 0 0 {name=p2 lab=lo_n}
C {devices/opin.sym} 1800 -750 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} 1800 -700 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -600 -650 0 0 {name=p5 lab=lo_vtail}
C {devices/ipin.sym} -600 -600 0 0 {name=p6 lab=lo_vcm}
C {devices/iopin.sym} 1800 -550 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 1800 -500 0 0 {name=p8 lab=vss}
T {-- input coupling and bias -------} -400 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CIP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=lo_p}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=in_p}
T {input coupling} 40 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=CIN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l3 lab=lo_n}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l4 lab=in_n}
T {input coupling} 1240 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=RIP W=0.35 L=4.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l5 lab=in_p}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l6 lab=in_cm}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l7 lab=vss}
T {input bias} 240 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -100 0 0 {name=RIN W=0.35 L=4.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l8 lab=in_n}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l9 lab=in_cm}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l10 lab=vss}
T {input bias} 1040 -160 0 0 0.3 0.3 {}
T {-- cml stage ---------------------} -400 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 400 -700 0 0 {name=RDP W=5.73 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -730 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 400 -670 0 0 {name=l12 lab=drain_n}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l13 lab=vss}
T {load, swing and bandwidth} 440 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 -700 0 0 {name=RDN W=5.73 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -730 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 800 -670 0 0 {name=l15 lab=drain_p}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l16 lab=vss}
T {load, matched to RDP} 840 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MIP W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l17 lab=drain_n}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l18 lab=in_p}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l20 lab=common}
T {pair, full switching} 460 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=MIN W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l21 lab=drain_p}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l22 lab=in_n}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l24 lab=common}
T {pair, matched to MIP} 860 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MT W=96 L=0.3 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l25 lab=common}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l26 lab=lo_vtail}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l28 lab=vss}
T {tail, mirrored from bias} 660 -160 0 0 0.3 0.3 {}
T {-- output coupling and bias ------} 1300 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -500 0 0 {name=COP model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -530 0 0 {name=l29 lab=drain_p}
C {devices/lab_pin.sym} 1400 -470 0 0 {name=l30 lab=out_p}
T {output coupling} 1440 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -500 0 0 {name=CON model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -530 0 0 {name=l31 lab=drain_n}
C {devices/lab_pin.sym} 1600 -470 0 0 {name=l32 lab=out_n}
T {output coupling} 1640 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -300 0 0 {name=ROP W=0.35 L=9.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l33 lab=out_p}
C {devices/lab_pin.sym} 1400 -270 0 0 {name=l34 lab=lo_vcm}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l35 lab=vss}
T {quad gate bias} 1440 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -300 0 0 {name=RON W=0.35 L=9.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -330 0 0 {name=l36 lab=out_n}
C {devices/lab_pin.sym} 1600 -270 0 0 {name=l37 lab=lo_vcm}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l38 lab=vss}
T {quad gate bias} 1640 -360 0 0 0.3 0.3 {}
T {-- input level -------------------} -400 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MSINK W=1.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l39 lab=mirror}
C {devices/lab_pin.sym} 180 300 0 0 {name=l40 lab=lo_vtail}
C {devices/lab_pin.sym} 220 300 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 220 330 0 1 {name=l42 lab=vss}
T {tail mirror, small ratio} 260 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPD W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l44 lab=mirror}
C {devices/lab_pin.sym} 220 100 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 1 {name=l46 lab=mirror}
T {PMOS diode} 260 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPS W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 580 100 0 0 {name=l48 lab=mirror}
C {devices/lab_pin.sym} 620 100 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 620 130 0 1 {name=l50 lab=in_cm}
T {feeds level stack} 660 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MDP W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l51 lab=in_cm}
C {devices/lab_pin.sym} 580 300 0 0 {name=l52 lab=in_cm}
C {devices/lab_pin.sym} 620 300 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 620 330 0 1 {name=l54 lab=stack}
T {pair replica diode} 660 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MDT W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l55 lab=stack}
C {devices/lab_pin.sym} 580 500 0 0 {name=l56 lab=stack}
C {devices/lab_pin.sym} 620 500 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 620 530 0 1 {name=l58 lab=vss}
T {tail headroom diode} 660 440 0 0 0.3 0.3 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
lo_divider.sch   CML divide-by-two, I and Q quad drive
--------------------------------------------------------} -600 -1350 0 0 0.5 0.5 {}
C {devices/ipin.sym} -600 -1060 0 0 {name=p1 lab=clk_p}
C {devices/ipin.sym} -600 -1020 0 0 {name=p2 lab=clk_n}
C {devices/opin.sym} -600 -980 0 0 {name=p3 lab=i_p}
C {devices/opin.sym} -600 -940 0 0 {name=p4 lab=i_n}
C {devices/opin.sym} -600 -900 0 0 {name=p5 lab=q_p}
C {devices/opin.sym} -600 -860 0 0 {name=p6 lab=q_n}
C {devices/ipin.sym} -600 -820 0 0 {name=p7 lab=div_vtail}
C {devices/ipin.sym} -600 -780 0 0 {name=p8 lab=div_vclk}
C {devices/ipin.sym} -600 -740 0 0 {name=p9 lab=lo_vcm}
C {devices/iopin.sym} -600 -700 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -600 -660 0 0 {name=p11 lab=vss}
T {-- clock input, AC coupled ------} -400 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -400 0 0 {name=CKP model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -430 0 0 {name=l1 lab=ck_p}
C {devices/lab_pin.sym} -200 -370 0 0 {name=l2 lab=clk_p}
T {input coupling} -160 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CKN model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l3 lab=ck_n}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l4 lab=clk_n}
T {input coupling} 40 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -200 -200 0 0 {name=RKP W=0.35 L=21.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l5 lab=ck_p}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l6 lab=div_vclk}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l7 lab=vss}
T {clock bias, 20 kohm} -160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RKN W=0.35 L=21.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l8 lab=ck_n}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l9 lab=div_vclk}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=vss}
T {clock bias, 20 kohm} 40 -260 0 0 0.3 0.3 {}
T {-- master latch ---------------------} 300 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 400 -900 0 0 {name=RMP W=2.85 L=7.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -930 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 400 -870 0 0 {name=l12 lab=m_p}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l13 lab=vss}
T {load, 0.8 V swing at 1 mA} 440 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 700 -900 0 0 {name=RMN W=2.85 L=7.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -930 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 700 -870 0 0 {name=l15 lab=m_n}
C {devices/lab_pin.sym} 680 -900 0 0 {name=l16 lab=vss}
T {load, matched} 740 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -700 0 0 {name=MMT1 W=10 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l17 lab=m_n}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l18 lab=s_n}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l20 lab=m_track}
T {tracking pair, LVT for speed} 460 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -700 0 0 {name=MMT2 W=10 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l21 lab=m_p}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l22 lab=s_p}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l24 lab=m_track}
T {tracking pair, matched} 760 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -500 0 0 {name=MMH1 W=10 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l25 lab=m_n}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l26 lab=m_p}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l28 lab=m_hold}
T {holding pair, loop gain over one} 460 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -500 0 0 {name=MMH2 W=10 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l29 lab=m_p}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l30 lab=m_n}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l32 lab=m_hold}
T {holding pair, matched} 760 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MMC1 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l33 lab=m_track}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l34 lab=ck_p}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l36 lab=m_tail}
T {clock pair, steers the whole tail} 460 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=MMC2 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l37 lab=m_hold}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l38 lab=ck_n}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l40 lab=m_tail}
T {clock pair, matched} 760 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -100 0 0 {name=MMS W=30 L=0.3 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -130 0 1 {name=l41 lab=m_tail}
C {devices/lab_pin.sym} 530 -100 0 0 {name=l42 lab=div_vtail}
C {devices/lab_pin.sym} 570 -100 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 570 -70 0 1 {name=l44 lab=vss}
T {tail, 20 units of div_vtail: 1 mA} 610 -160 0 0 0.3 0.3 {}
T {-- slave latch ---------------------} 1300 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -900 0 0 {name=RSP W=2.85 L=7.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -930 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1400 -870 0 0 {name=l46 lab=s_p}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=l47 lab=vss}
T {load, 0.8 V swing at 1 mA} 1440 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -900 0 0 {name=RSN W=2.85 L=7.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -930 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1700 -870 0 0 {name=l49 lab=s_n}
C {devices/lab_pin.sym} 1680 -900 0 0 {name=l50 lab=vss}
T {load, matched} 1740 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -700 0 0 {name=MST1 W=10 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l51 lab=s_n}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l52 lab=m_p}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l54 lab=s_track}
T {tracking pair, LVT for speed} 1460 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -700 0 0 {name=MST2 W=10 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -730 0 1 {name=l55 lab=s_p}
C {devices/lab_pin.sym} 1680 -700 0 0 {name=l56 lab=m_n}
C {devices/lab_pin.sym} 1720 -700 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1720 -670 0 1 {name=l58 lab=s_track}
T {tracking pair, matched} 1760 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -500 0 0 {name=MSH1 W=10 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l59 lab=s_n}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l60 lab=s_p}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l62 lab=s_hold}
T {holding pair, loop gain over one} 1460 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -500 0 0 {name=MSH2 W=10 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l63 lab=s_p}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l64 lab=s_n}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l66 lab=s_hold}
T {holding pair, matched} 1760 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=MSC1 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l67 lab=s_track}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l68 lab=ck_n}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l70 lab=s_tail}
T {clock pair, steers the whole tail} 1460 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -300 0 0 {name=MSC2 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l71 lab=s_hold}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l72 lab=ck_p}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l74 lab=s_tail}
T {clock pair, matched} 1760 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -100 0 0 {name=MSS W=30 L=0.3 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -130 0 1 {name=l75 lab=s_tail}
C {devices/lab_pin.sym} 1530 -100 0 0 {name=l76 lab=div_vtail}
C {devices/lab_pin.sym} 1570 -100 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1570 -70 0 1 {name=l78 lab=vss}
T {tail, 20 units of div_vtail: 1 mA} 1610 -160 0 0 0.3 0.3 {}
T {-- quad drive ---------------------} 2300 -1000 0 0 0.4 0.4 {}
T {The followers rise with the latch and fall at their sink current, so each phase} 2300 -960 0 0 0.3 0.3 {}
T {stays high past the crossing (make-before-break) and the quad pairs never empty.} 2300 -930 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -800 0 0 {name=MFIP W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -830 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2380 -800 0 0 {name=l80 lab=m_p}
C {devices/lab_pin.sym} 2420 -800 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2420 -770 0 1 {name=l82 lab=f_ip}
T {follower} 2460 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -600 0 0 {name=MBIP W=8 L=0.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l83 lab=f_ip}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l84 lab=div_vtail}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l86 lab=vss}
T {sink, long for matching: its current sets the fall} 2460 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -400 0 0 {name=CIP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -430 0 0 {name=l87 lab=i_p}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=l88 lab=f_ip}
T {output coupling} 2440 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -200 0 0 {name=RIP W=0.35 L=4.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -230 0 0 {name=l89 lab=i_p}
C {devices/lab_pin.sym} 2400 -170 0 0 {name=l90 lab=lo_vcm}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l91 lab=vss}
T {quad gate bias} 2440 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -800 0 0 {name=MFIN W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -830 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 2680 -800 0 0 {name=l93 lab=m_n}
C {devices/lab_pin.sym} 2720 -800 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2720 -770 0 1 {name=l95 lab=f_in}
T {follower, matched} 2760 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -600 0 0 {name=MBIN W=8 L=0.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l96 lab=f_in}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l97 lab=div_vtail}
C {devices/lab_pin.sym} 2720 -600 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 2720 -570 0 1 {name=l99 lab=vss}
T {sink, matched} 2760 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -400 0 0 {name=CIN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -430 0 0 {name=l100 lab=i_n}
C {devices/lab_pin.sym} 2700 -370 0 0 {name=l101 lab=f_in}
T {coupling, matched} 2740 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -200 0 0 {name=RIN W=0.35 L=4.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -230 0 0 {name=l102 lab=i_n}
C {devices/lab_pin.sym} 2700 -170 0 0 {name=l103 lab=lo_vcm}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l104 lab=vss}
T {quad gate bias, matched} 2740 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -800 0 0 {name=MFQP W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -830 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2980 -800 0 0 {name=l106 lab=s_p}
C {devices/lab_pin.sym} 3020 -800 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 3020 -770 0 1 {name=l108 lab=f_qp}
T {follower, matched} 3060 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -600 0 0 {name=MBQP W=8 L=0.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -630 0 1 {name=l109 lab=f_qp}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l110 lab=div_vtail}
C {devices/lab_pin.sym} 3020 -600 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 3020 -570 0 1 {name=l112 lab=vss}
T {sink, matched} 3060 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -400 0 0 {name=CQP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=l113 lab=q_p}
C {devices/lab_pin.sym} 3000 -370 0 0 {name=l114 lab=f_qp}
T {coupling, matched} 3040 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -200 0 0 {name=RQP W=0.35 L=4.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -230 0 0 {name=l115 lab=q_p}
C {devices/lab_pin.sym} 3000 -170 0 0 {name=l116 lab=lo_vcm}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l117 lab=vss}
T {quad gate bias, matched} 3040 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -800 0 0 {name=MFQN W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -830 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 3280 -800 0 0 {name=l119 lab=s_n}
C {devices/lab_pin.sym} 3320 -800 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 3320 -770 0 1 {name=l121 lab=f_qn}
T {follower, matched} 3360 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -600 0 0 {name=MBQN W=8 L=0.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -630 0 1 {name=l122 lab=f_qn}
C {devices/lab_pin.sym} 3280 -600 0 0 {name=l123 lab=div_vtail}
C {devices/lab_pin.sym} 3320 -600 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 3320 -570 0 1 {name=l125 lab=vss}
T {sink, matched} 3360 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -400 0 0 {name=CQN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -430 0 0 {name=l126 lab=q_n}
C {devices/lab_pin.sym} 3300 -370 0 0 {name=l127 lab=f_qn}
T {coupling, matched} 3340 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -200 0 0 {name=RQN W=0.35 L=4.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 -230 0 0 {name=l128 lab=q_n}
C {devices/lab_pin.sym} 3300 -170 0 0 {name=l129 lab=lo_vcm}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l130 lab=vss}
T {quad gate bias, matched} 3340 -260 0 0 0.3 0.3 {}

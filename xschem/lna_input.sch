v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_input.sch  DC blocks, gate bias and cascode decoupling} -400 -500 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=rf_p}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=rf_n}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=in_p}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=in_n}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=lna_vg}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=lna_vcas}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=Cdcp model=cap_mim_m3_1 W=49.85 L=49.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 lab=rf_p}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 lab=in_p}
T {5 pF, small reactance} -60 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rgp W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l3 lab=in_p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l4 lab=lna_vg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=vss}
T {15 kohm, low noise} -60 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=Cdcn model=cap_mim_m3_1 W=49.85 L=49.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l6 lab=rf_n}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l7 lab=in_n}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=Rgn W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l8 lab=in_n}
C {devices/lab_pin.sym} 400 30 0 1 {name=l9 lab=lna_vg}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=Cvcas model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l11 lab=lna_vcas}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l12 lab=vss}
T {cascode gate decoupling} 740 -50 0 0 0.3 0.3 {}

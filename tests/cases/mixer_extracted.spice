* mixer_extracted.spice    the mixer as an extraction gives it, in miniature (test input)
.subckt mixer rf_p rf_n lo_p lo_n bb_p bb_n mix_vg mix_vbleed vdd vss
X0 tail_p lo_p bb_p vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X1 bb_p lo_p tail_p vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X2 bb_n lo_n tail_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 bb_p lo_n tail_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 bb_n lo_p tail_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X6 tail_p gate_p source_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.25
X7 tail_n gate_n source_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.25
X8 tail_p mix_vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.35
X9 tail_n mix_vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.35
X10 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.35
X11 bb_p vdd vss sky130_fd_pr__res_high_po_2p85 l=13
X12 vdd bb_n vss sky130_fd_pr__res_high_po_2p85 l=13
X13 source_p vss vss sky130_fd_pr__res_high_po_5p73 l=1.2
X14 vss source_n vss sky130_fd_pr__res_high_po_5p73 l=1.2
X15 gate_p mix_vg vss sky130_fd_pr__res_high_po_0p35 l=19
X16 mix_vg gate_n vss sky130_fd_pr__res_high_po_0p35 l=19
X17 rf_p gate_p sky130_fd_pr__cap_mim_m3_1 l=24 w=24
C0 tail_p vss 12.5f
.ends

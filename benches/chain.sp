* chain.sp    whole macro receiving a 2.452 GHz tone, 2.432 GHz LO
* ============================================================================
.include fixture.sp
.include lo_running.sp

* RF tone from 100 ohm differential; the driver sets frf and vavail, each side's EMF
* amplitude, which is half the differential EMF (sqrt(2 R P) for P available)
vrf_p erf_p 0 sin(0 {vavail} {frf})
vrf_n erf_n 0 sin(0 {-vavail} {frf})

* KLU: the drawn core's extraction adds thousands of nodes; KLU solves this
* transient about five times faster than the default sparse solver (it is
* kept out of the noise decks, where it breaks .noise)
.options klu

* saved vectors: baseband, supply, the operating margins of gm and quad, and
* M1's drain-source voltage from nets labelled in the drawn core
.save v(bb_p) v(bb_n) i(vdd)
.save v(xdut.xlna.xcore.c_p) v(xdut.xlna.xcore.c_n) v(xdut.xlna.s_p) v(xdut.xlna.s_n)
.save @m.xdut.xmix.xmq1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmix.xmq1.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xmix.xmq1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmix.xmq2.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmix.xmq2.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xmix.xmq2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmix.xmq3.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmix.xmq3.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xmix.xmq3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmix.xmq4.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmix.xmq4.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xmix.xmq4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmix.xmgp.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmix.xmgp.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xmix.xmgp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmix.xmgn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmix.xmgn.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xmix.xmgn.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 120n 0 4p
* quad current per side: the pair on each gm drain
let quad_id_p = @m.xdut.xmix.xmq1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmix.xmq2.msky130_fd_pr__nfet_01v8[id]
let quad_id_n = @m.xdut.xmix.xmq3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmix.xmq4.msky130_fd_pr__nfet_01v8[id]
let quad_sat_1 = @m.xdut.xmix.xmq1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmix.xmq1.msky130_fd_pr__nfet_01v8[vdsat]
let quad_sat_2 = @m.xdut.xmix.xmq2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmix.xmq2.msky130_fd_pr__nfet_01v8[vdsat]
let quad_sat_3 = @m.xdut.xmix.xmq3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmix.xmq3.msky130_fd_pr__nfet_01v8[vdsat]
let quad_sat_4 = @m.xdut.xmix.xmq4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmix.xmq4.msky130_fd_pr__nfet_01v8[vdsat]
let gm_sat_1 = @m.xdut.xmix.xmgp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmix.xmgp.msky130_fd_pr__nfet_01v8[vdsat]
let gm_sat_2 = @m.xdut.xmix.xmgn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmix.xmgn.msky130_fd_pr__nfet_01v8[vdsat]
let m1_vds_1 = v(xdut.xlna.xcore.c_p) - v(xdut.xlna.s_p)
let m1_vds_2 = v(xdut.xlna.xcore.c_n) - v(xdut.xlna.s_n)
wrdata chain.txt v(bb_p) v(bb_n) i(vdd) quad_id_p quad_id_n gm_sat_1 gm_sat_2 quad_sat_1 quad_sat_2 quad_sat_3 quad_sat_4 m1_vds_1 m1_vds_2
.endc
.end

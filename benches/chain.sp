* chain.sp    whole macro receiving a 2.452 GHz tone, 2.432 GHz LO
* ============================================================================
.include fixture.sp
.include lo_running.sp
.include divider_start.sp

* RF tone from 100 ohm differential; the driver sets frf and vavail, each side's EMF
* amplitude, which is half the differential EMF (sqrt(2 R P) for P available)
vrf_p erf_p 0 sin(0 {vavail} {frf})
vrf_n erf_n 0 sin(0 {-vavail} {frf})

* KLU: the drawn core's extraction adds thousands of nodes; KLU solves this
* transient about five times faster than the default sparse solver (it is
* kept out of the noise decks, where it breaks .noise)
.options klu

* saved vectors: I and Q baseband, supply, tank, the LO at the quads and the
* divider's clock and master, the operating margins of gm and quad devices,
* and M1's drain-source voltage from nets labelled in the drawn core
.save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) i(vdd) v(xdut.tank_p) v(xdut.tank_n)
.save v(lo_p) v(lo_n) v(xdut.xdiv.m_p) v(xdut.xdiv.m_n)
.save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
.save v(xdut.xlna.xcore.c_p) v(xdut.xlna.xcore.c_n) v(xdut.xlna.s_p) v(xdut.xlna.s_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 120n 0 4p
* quad currents and the gm and quad margins of both mixers, from the
* netlist's devices (chain.py writes them in place of the marker)
* mixer probes
let m1_vds_1 = v(xdut.xlna.xcore.c_p) - v(xdut.xlna.s_p)
let m1_vds_2 = v(xdut.xlna.xcore.c_n) - v(xdut.xlna.s_n)
wrdata chain.txt v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) i(vdd) v(xdut.tank_p) v(xdut.tank_n) v(lo_p) v(lo_n) v(xdut.xdiv.m_p) v(xdut.xdiv.m_n) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n) m1_vds_1 m1_vds_2 mixer_vectors
.endc
.end

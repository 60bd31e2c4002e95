* rx_noise_lo.sp    LO running with a quiet RF input, for the LO states
* ============================================================================
.include fixture.sp
.include lo_running.sp
.include divider_start.sp
vrf_p erf_p 0 0
vrf_n erf_n 0 0

* KLU for the drawn core's extraction, as in the chain deck
.options klu

.save v(elo_p) v(elo_n) v(xdut.xdiv.ck_p) v(xdut.xdiv.ck_n) v(xdut.xdiv.m_p) v(xdut.xdiv.m_n) v(xdut.xdiv.s_p) v(xdut.xdiv.s_n) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 28n 0 4p
wrdata rx_noise_lo.txt v(elo_p) v(elo_n) v(xdut.xdiv.ck_p) v(xdut.xdiv.ck_n) v(xdut.xdiv.m_p) v(xdut.xdiv.m_n) v(xdut.xdiv.s_p) v(xdut.xdiv.s_n) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
.endc
.end

* offset.sp    I and Q baseband DC offsets with the LO running, no tone
* ============================================================================
* One mismatch sample a run; signoff draws the samples.
.param mc_mm_switch=1
* code 3 is the code that the trim search picks at typical; the offset does
* not depend on the bank, which sits ahead of the mixers' coupling capacitors.
.param code=3
.include ../spice/coil.spice
.include ../spice/lna.spice
.include ../spice/keitrimreceiver.spice
.include fixture.sp
.include lo_running.sp
.include divider_start.sp
vrf_p erf_p 0 0
vrf_n erf_n 0 0

* KLU for the drawn core's extraction, as in the chain deck
.options klu
* a 10 ps ceiling: offsets agree within 0.01 mV with a 4 ps one (fixed seeds)
.save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(lo_p) v(lo_n) v(xdut.xdiv.m_p) v(xdut.xdiv.m_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 30n 0 10p
let bbi = v(bbi_p) - v(bbi_n)
let bbq = v(bbq_p) - v(bbq_n)
meas tran offset_i avg bbi from=10n to=30n
meas tran offset_q avg bbq from=10n to=30n
let offset_i_mv = 1000 * offset_i
let offset_q_mv = 1000 * offset_q
* the worse of I and Q, with its sign
let worse_i = abs(offset_i_mv) gt abs(offset_q_mv)
let offset_mv = worse_i * offset_i_mv + (1 - worse_i) * offset_q_mv
echo offset_i_mv = $&offset_i_mv
echo offset_q_mv = $&offset_q_mv
echo offset_mv = $&offset_mv
wrdata divider.txt v(lo_p) v(lo_n) v(xdut.xdiv.m_p) v(xdut.xdiv.m_n)
.endc
.end

* offset.sp    baseband DC offsets and I/Q balance, one mismatch sample
* ============================================================================
* One mismatch sample a run; signoff draws the samples. A -40 dBm tone at
* 2.452 GHz gives the chain's 20 MHz IF, so the 50 ns window holds one
* whole IF period: the window's mean is the DC offset and its fundamental
* the I and Q phasors (benches/offset_iq.py).
.param mc_mm_switch=1
* code 3 is the code that the trim search picks at typical; the offset does
* not depend on the bank, which sits ahead of the mixers' coupling capacitors.
.param code=3
.param frf=2.452g prf=-40
.param vavail={sqrt(200e-3 * pow(10, prf / 10))}
.include ../spice/coil.spice
.include ../spice/lna.spice
.include ../spice/keitrimreceiver.spice
.include fixture.sp
.include lo_running.sp
.include divider_start.sp
vrf_p erf_p 0 sin(0 {vavail} {frf})
vrf_n erf_n 0 sin(0 {-vavail} {frf})

* KLU for the drawn core's extraction, as in the chain deck
.options klu
.save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(lo_p) v(lo_n) v(xdut.xdiv.m_p) v(xdut.xdiv.m_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 65n 0 4p
let bbi = v(bbi_p) - v(bbi_n)
let bbq = v(bbq_p) - v(bbq_n)
meas tran offset_i avg bbi from=15n to=65n
meas tran offset_q avg bbq from=15n to=65n
let offset_i_mv = 1000 * offset_i
let offset_q_mv = 1000 * offset_q
* the worse of I and Q, with its sign
let worse_i = abs(offset_i_mv) gt abs(offset_q_mv)
let offset_mv = worse_i * offset_i_mv + (1 - worse_i) * offset_q_mv
echo offset_i_mv = $&offset_i_mv
echo offset_q_mv = $&offset_q_mv
echo offset_mv = $&offset_mv
wrdata offset.txt bbi bbq v(lo_p) v(lo_n) v(xdut.xdiv.m_p) v(xdut.xdiv.m_n)
.endc
.end

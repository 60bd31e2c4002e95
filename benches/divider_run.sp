* divider_run.sp    divider started by a kick: bench LO, LO 6 dB lower, LO still
* ============================================================================
* A differential current pulse into the master's outputs in the first 70 ps
* starts the divider, as in every bench that holds it but the start-up one.
.include divider_rig.sp
.param ikick=20u
ikick xdiv.m_n xdiv.m_p pwl(0 0 10p {ikick} 60p {ikick} 70p 0)

.save v(elo_p) v(elo_n) v(i_p) v(i_n) v(q_p) v(q_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bench LO
tran 1p 8n 0 4p
let clock = v(elo_p) - v(elo_n)
let lo_i = v(i_p) - v(i_n)
let lo_q = v(q_p) - v(q_n)
wrdata divider_full clock lo_i lo_q
destroy all

* EMF 6 dB lower
alterparam vlo = 0.2
reset
tran 1p 8n 0 4p
let clock = v(elo_p) - v(elo_n)
let lo_i = v(i_p) - v(i_n)
let lo_q = v(q_p) - v(q_n)
wrdata divider_low clock lo_i lo_q
destroy all

* clock sources at DC: self-oscillation
alterparam vlo = 0
reset
tran 1p 8n 0 4p
let lo_i = v(i_p) - v(i_n)
let lo_q = v(q_p) - v(q_n)
wrdata divider_still lo_i lo_q
.endc
.end

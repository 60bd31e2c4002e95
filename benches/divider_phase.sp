* divider_phase.sp    phase of Q against I with both mixers' quads as load
* ============================================================================
* A differential current pulse into the master's outputs in the first 70 ps
* starts the divider, as in divider_run.sp.
.include divider_rig.sp
.param ikick=20u
ikick xdiv.m_n xdiv.m_p pwl(0 0 10p {ikick} 60p {ikick} 70p 0)

.options klu
.save v(elo_p) v(elo_n) v(i_p) v(i_n) v(q_p) v(q_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 8n 0 4p
let clock = v(elo_p) - v(elo_n)
let lo_i = v(i_p) - v(i_n)
let lo_q = v(q_p) - v(q_n)
wrdata divider_phase clock lo_i lo_q
.endc
.end

* divider_seeded.sp    divider starting from its symmetric point on noise alone
* ============================================================================
* The driver sets inoise, each source's sigma, and the seed. The bench LO
* runs from t = 0; nothing else breaks the latches' symmetry.
.include divider_rig.sp
.param tnoise=10p

inoise_m xdiv.m_n xdiv.m_p dc 0 trrandom(2 {tnoise} 0 {inoise} 0)
inoise_s xdiv.s_n xdiv.s_p dc 0 trrandom(2 {tnoise} 0 {inoise} 0)

.save v(elo_p) v(elo_n) v(i_p) v(i_n) v(q_p) v(q_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 15n 0 4p
let clock = v(elo_p) - v(elo_n)
let lo_i = v(i_p) - v(i_n)
let lo_q = v(q_p) - v(q_n)
wrdata divider_start clock lo_i lo_q
.endc
.end

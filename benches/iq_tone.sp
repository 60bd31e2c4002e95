* iq_tone.sp    I and Q mixers driven by the divider, tank tone from the bench
* ============================================================================
* The LNA is common to I and Q, so the tank tone comes from the bench at the
* tank's DC level, as in mixer_block.sp; the divider starts on the kick of
* mixer_rig.sp.
.param frf=2.452g vtank=0.01
.include mixer_rig.sp

vtank_p tank_p 0 dc {vdd} sin({vdd} {vtank} {frf})
vtank_n tank_n 0 dc {vdd} sin({vdd} {-vtank} {frf})

.options klu
.save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(lo_p) v(lo_n) v(xdiv.m_p) v(xdiv.m_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 70n 0 4p
wrdata iq_tone.txt v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(lo_p) v(lo_n) v(xdiv.m_p) v(xdiv.m_n)
.endc
.end

* rx_noise.sp    receiver frozen at one LO phase, for .ac and .noise
* ============================================================================
* The driver appends a control section, one block per LO phase, and runs the
* deck twice: once for the .ac transfers, once for the .noise. Each block
* holds the LO buffer's inputs and outputs at their levels at that instant of
* the running LO, through chokes.
.include fixture.sp

* Every .ac and .noise solves its own operating point, and Newton from the
* start values fails at nearly every phase. ngspice's own order follows:
* dynamic gmin stepping, true gmin stepping, then source stepping. Source
* stepping alone failed at some phases at typical, and gmin stepping alone
* at some at ss_n40C_1v62; a phase where all three fail falls to a
* transient operating point, in which the 1 kH chokes do not hold their
* nodes, and the driver counts that as a failed run (design notes,
* rx_noise's operating points on the drawn blocks).

* RF drive, 1 V differential EMF, for the conversion gain
vrf_p erf_p 0 dc 0 ac 0.5
vrf_n erf_n 0 dc 0 ac 0.5 180

* LO sources at the phase's EMF, set by the driver
vlo_p elo_p 0 0
vlo_n elo_n 0 0

* LO state. The divider is AC coupled at its input and at its outputs, so a
* DC level at the LO sources never reaches it; the chokes set its clock
* gates, its latches' outputs and the quad gates at DC and are open at every
* frequency of the analyses (1 kH is 60 Mohm at 10 kHz). Held latches keep
* the divider off its metastable point.
vhold_ck_p  hold_ck_p  0 0
vhold_ck_n  hold_ck_n  0 0
vhold_m_p   hold_m_p   0 0
vhold_m_n   hold_m_n   0 0
vhold_s_p   hold_s_p   0 0
vhold_s_n   hold_s_n   0 0
vhold_loi_p hold_loi_p 0 0
vhold_loi_n hold_loi_n 0 0
vhold_loq_p hold_loq_p 0 0
vhold_loq_n hold_loq_n 0 0
lhold_ck_p  hold_ck_p  xdut.xdiv.ck_p   1k
lhold_ck_n  hold_ck_n  xdut.xdiv.ck_n   1k
lhold_m_p   hold_m_p   xdut.xdiv.m_p    1k
lhold_m_n   hold_m_n   xdut.xdiv.m_n    1k
lhold_s_p   hold_s_p   xdut.xdiv.s_p    1k
lhold_s_n   hold_s_n   xdut.xdiv.s_n    1k
lhold_loi_p hold_loi_p xdut.loi_p       1k
lhold_loi_n hold_loi_n xdut.loi_n       1k
lhold_loq_p hold_loq_p xdut.loq_p       1k
lhold_loq_n hold_loq_n xdut.loq_n       1k

* probe currents, off until the driver turns one on: into the I quad's inputs
* (differential), into the I baseband output (differential), and across each
* I quad device from drain to source
itail  xdut.xmixi.tail_n xdut.xmixi.tail_p dc 0 ac 0
iout   bbi_n bbi_p                         dc 0 ac 0
iq1    bbi_p xdut.xmixi.tail_p             dc 0 ac 0
iq2    bbi_n xdut.xmixi.tail_p             dc 0 ac 0
iq3    bbi_p xdut.xmixi.tail_n             dc 0 ac 0
iq4    bbi_n xdut.xmixi.tail_n             dc 0 ac 0
.end

* mixer_stepped.sp    mixer alone, tank tone stepped in level
* ============================================================================
* The driver adds venvelope (each side's tank amplitude against time) and
* sets frf and tstop.
.include mixer_rig.sp
.csparam tstop={tstop}

btank_p tank_p 0 v = {vdd} + v(envelope) * sin(2 * pi * frf * time)
btank_n tank_n 0 v = {vdd} - v(envelope) * sin(2 * pi * frf * time)

.options klu
.save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(lo_p) v(lo_n) v(xdiv.m_p) v(xdiv.m_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 4p
* differences only: the model's long sweep would write hundreds of megabytes
let bbi = v(bbi_p) - v(bbi_n)
let bbq = v(bbq_p) - v(bbq_n)
wrdata stepped bbi bbq
let clock = v(lo_p) - v(lo_n)
let master = v(xdiv.m_p) - v(xdiv.m_n)
wrdata divider clock master
.endc
.end

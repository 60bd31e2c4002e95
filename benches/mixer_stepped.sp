* mixer_stepped.sp    mixer alone, tank tone stepped in level
* ============================================================================
* The driver adds venvelope (each side's tank amplitude against time) and
* sets frf and tstop.
.include mixer_rig.sp
.csparam tstop={tstop}

btank_p tank_p 0 v = {vdd} + v(envelope) * sin(2 * pi * frf * time)
btank_n tank_n 0 v = {vdd} - v(envelope) * sin(2 * pi * frf * time)

.options klu
.save v(bb_p) v(bb_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 4p
wrdata stepped v(bb_p) v(bb_n)
.endc
.end

* stepped.sp    whole macro, a 2.452 GHz tone stepped in level
* ============================================================================
* The driver adds venvelope (each side's EMF amplitude against time) and sets
* frf and tstop. Transistors or model, as the driver includes.
.include fixture.sp
.include lo_running.sp
.csparam tstop={tstop}

brf_p erf_p 0 v = v(envelope) * sin(2 * pi * frf * time)
brf_n erf_n 0 v = -v(envelope) * sin(2 * pi * frf * time)

* KLU, as in the chain
.options klu
.save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Times are written to 12 digits: at the default 9, the femtosecond steps
* after a breakpoint share one written time while the baseband slews.
set numdgt=12
tran 1p $&tstop 0 4p
wrdata stepped v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
.endc
.end

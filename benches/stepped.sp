* stepped.sp    whole macro, a 2.452 GHz tone stepped in level
* ============================================================================
* The driver adds venvelope (each side's EMF amplitude against time) and sets
* frf, tstop and divider. Transistors or model, as the driver includes; for
* the transistors it sets divider=1 and adds the divider's start and the
* .save of its clock and master.
.include fixture.sp
.include lo_running.sp
.csparam tstop={tstop}
.csparam divider={divider}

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
* differences only: the model's long sweep would write hundreds of megabytes
let bbi = v(bbi_p) - v(bbi_n)
let bbq = v(bbq_p) - v(bbq_n)
wrdata stepped bbi bbq
if $&divider
  let clock = v(lo_p) - v(lo_n)
  let master = v(xdut.xdiv.m_p) - v(xdut.xdiv.m_n)
  wrdata divider clock master
end
.endc
.end

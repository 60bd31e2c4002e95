* rx_noise.sp    receiver frozen at one LO phase, for .ac and .noise
* ============================================================================
* The driver appends a control section, one block per LO phase, and runs the
* deck twice: once for the .ac transfers, once for the .noise. Each block
* holds the LO buffer's inputs and outputs at their levels at that instant of
* the running LO, through chokes.
.include fixture.sp

* Every .ac and .noise solves its own operating point. At ff_n40C_1v98 the
* default gmin stepping fails on each of them, and source stepping alone
* failed on the first one, so dynamic gmin stepping is used.
.option gminsteps=1

* RF drive, 1 V differential EMF, for the conversion gain
vrf_p erf_p 0 dc 0 ac 0.5
vrf_n erf_n 0 dc 0 ac 0.5 180

* LO sources at the phase's EMF, set by the driver
vlo_p elo_p 0 0
vlo_n elo_n 0 0

* LO state. The buffer is AC coupled at its input and its output, so a DC
* level at the LO sources never reaches the quad; the chokes set those nodes
* at DC and are open at every frequency of the analyses (1 kH is 60 Mohm at
* 10 kHz).
vhold_in_p  hold_in_p  0 0
vhold_in_n  hold_in_n  0 0
vhold_lo_p  hold_lo_p  0 0
vhold_lo_n  hold_lo_n  0 0
lhold_in_p  hold_in_p  xdut.xlo.in_p  1k
lhold_in_n  hold_in_n  xdut.xlo.in_n  1k
lhold_lo_p  hold_lo_p  xdut.lo_buf_p  1k
lhold_lo_n  hold_lo_n  xdut.lo_buf_n  1k

* probe currents, off until the driver turns one on: into the quad's inputs
* (differential), into the baseband output (differential), and across each
* quad device from drain to source
itail  xdut.xmix.tail_n xdut.xmix.tail_p dc 0 ac 0
iout   bb_n bb_p                         dc 0 ac 0
iq1    bb_p xdut.xmix.tail_p             dc 0 ac 0
iq2    bb_n xdut.xmix.tail_p             dc 0 ac 0
iq3    bb_p xdut.xmix.tail_n             dc 0 ac 0
iq4    bb_n xdut.xmix.tail_n             dc 0 ac 0
.end

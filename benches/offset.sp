* offset.sp    baseband DC offset with the LO running, no tone
* ============================================================================
* One mismatch sample a run; signoff draws the samples.
.param mc_mm_switch=1
* code 3 is the code that the trim search picks at typical; the offset does
* not depend on the bank, which sits ahead of the mixer's coupling capacitors.
.param code=3
.include ../spice/coil.spice
.include ../spice/lna.spice
.include ../spice/keitrimreceiver.spice
.include fixture.sp
.include lo_running.sp
vrf_p erf_p 0 0
vrf_n erf_n 0 0

* KLU for the drawn core's extraction, as in the chain deck
.options klu
* a 10 ps ceiling: offsets agree within 0.01 mV with a 4 ps one (fixed seeds)
.tran 1p 30n 0 10p
.meas tran offset_mv avg par('1000*(v(bb_p)-v(bb_n))') from=10n to=30n
.end

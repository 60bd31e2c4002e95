* ============================================================================
* keitrimreceiver.spice    2.4 GHz receive front end, top level
* ============================================================================
* Ports in the order of the macro's port table. Wire loads are estimates of
* the routing between the blocks, as ideal capacitors to vss; they go once a
* block is drawn and extracted with its wiring.

.subckt keitrimreceiver vdd vss rf_p rf_n lo_p lo_n bb_p bb_n iref code2 code1 code0

* bias distribution
xbias iref lna_vg lna_vcas mix_vg mix_vbleed lo_vtail lo_vcm vdd vss bias

* LNA with its coils
xlna  rf_p rf_n tank_p tank_n lna_vg lna_vcas code2 code1 code0 vdd vss lna

* mixer
xmix  tank_p tank_n lo_buf_p lo_buf_n bb_p bb_n mix_vg mix_vbleed vdd vss mixer

* LO buffer
xlo   lo_p lo_n lo_buf_p lo_buf_n lo_vtail lo_vcm vdd vss lo_buffer

* wire loads between blocks (estimates)
cw_lo_p   lo_buf_p   vss 30f
cw_lo_n   lo_buf_n   vss 30f
cw_bb_p   bb_p       vss 20f
cw_bb_n   bb_n       vss 20f
cw_vg     lna_vg     vss 20f
cw_vcas   lna_vcas   vss 20f
cw_mvg    mix_vg     vss 20f
cw_bleed  mix_vbleed vss 20f
cw_tail   lo_vtail   vss 20f
cw_vcm    lo_vcm     vss 20f

.ends keitrimreceiver

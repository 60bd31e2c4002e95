* mixer_rig.sp    mixer with its LO buffer and bias, loaded as in the macro
* ============================================================================
.include ports.sp
.include lo_running.sp

xbias iref lna_vg lna_vcas mix_vg mix_vbleed lo_vtail lo_vcm vdd 0 bias
xlo   lo_p lo_n lo_buf_p lo_buf_n lo_vtail lo_vcm vdd 0 lo_buffer
xmix  tank_p tank_n lo_buf_p lo_buf_n bb_p bb_n mix_vg mix_vbleed vdd 0 mixer

* wire loads of the top level; the same values as spice/keitrimreceiver.spice,
* which holds them inside the macro's subcircuit
cw_lo_p   lo_buf_p   0 30f
cw_lo_n   lo_buf_n   0 30f
cw_bb_p   bb_p       0 20f
cw_bb_n   bb_n       0 20f
cw_vg     lna_vg     0 20f
cw_vcas   lna_vcas   0 20f
cw_mvg    mix_vg     0 20f
cw_bleed  mix_vbleed 0 20f
cw_tail   lo_vtail   0 20f
cw_vcm    lo_vcm     0 20f

* differential test current into the baseband port, quiet in the transient
ibb bb_n bb_p dc 0 ac 1

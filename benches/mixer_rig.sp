* mixer_rig.sp    I and Q mixers with the divider and bias, loaded as in the macro
* ============================================================================
.include ports.sp
.include lo_running.sp

xbias iref lna_vg lna_vcas mix_vg mix_vbleed div_vtail div_vclk lo_vcm vdd 0 bias
xdiv  lo_p lo_n loi_p loi_n loq_p loq_n div_vtail div_vclk lo_vcm vdd 0 lo_divider
xmixi tank_p tank_n loi_p loi_n bbi_p bbi_n mix_vg mix_vbleed vdd 0 mixer
xmixq tank_p tank_n loq_p loq_n bbq_p bbq_n mix_vg mix_vbleed vdd 0 mixer

* divider start, as benches/divider_start.sp gives it in the macro
istart xdiv.m_n xdiv.m_p pwl(0 0 10p 20u 60p 20u 70p 0)

* wire loads of the top level; the same values as spice/keitrimreceiver.spice,
* which holds them inside the macro's subcircuit
cw_loi_p  loi_p      0 8f
cw_loi_n  loi_n      0 8f
cw_loq_p  loq_p      0 8f
cw_loq_n  loq_n      0 8f
cw_bbi_p  bbi_p      0 20f
cw_bbi_n  bbi_n      0 20f
cw_bbq_p  bbq_p      0 20f
cw_bbq_n  bbq_n      0 20f
cw_vg     lna_vg     0 20f
cw_vcas   lna_vcas   0 20f
cw_mvg    mix_vg     0 20f
cw_bleed  mix_vbleed 0 20f
cw_tail   div_vtail  0 20f
cw_vclk   div_vclk   0 20f
cw_vcm    lo_vcm     0 20f

* differential test current into the I baseband port, quiet in the transient
ibb bbi_n bbi_p dc 0 ac 1

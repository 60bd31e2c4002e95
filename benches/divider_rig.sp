* divider_rig.sp    lo_divider with its bias and both mixers as load
* ============================================================================
.include ports.sp
.include lo_running.sp

xbias  iref lna_vg lna_vcas mix_vg mix_vbleed div_vtail div_vclk lo_vcm vdd 0 bias
xdiv   lo_p lo_n i_p i_n q_p q_n div_vtail div_vclk lo_vcm vdd 0 lo_divider

* mixers with their tank inputs at the tank's DC level, vdd
xmix_i vdd vdd i_p i_n bbi_p bbi_n mix_vg mix_vbleed vdd 0 mixer
xmix_q vdd vdd q_p q_n bbq_p bbq_n mix_vg mix_vbleed vdd 0 mixer

* wire loads of the top level, as in spice/keitrimreceiver.spice
cw_i_p   i_p        0 8f
cw_i_n   i_n        0 8f
cw_q_p   q_p        0 8f
cw_q_n   q_n        0 8f
cw_bbi_p bbi_p      0 20f
cw_bbi_n bbi_n      0 20f
cw_bbq_p bbq_p      0 20f
cw_bbq_n bbq_n      0 20f
cw_vg    lna_vg     0 20f
cw_vcas  lna_vcas   0 20f
cw_mvg   mix_vg     0 20f
cw_bleed mix_vbleed 0 20f
cw_tail  div_vtail  0 20f
cw_vclk  div_vclk   0 20f
cw_vcm   lo_vcm     0 20f

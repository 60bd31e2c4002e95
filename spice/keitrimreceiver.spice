* ============================================================================
* keitrimreceiver.spice    2.4 GHz receive front end, top level
* ============================================================================
* Ports in the order of the macro's port table. The drawn blocks carry their
* own wiring in their extractions; the routing between blocks is estimated
* here, as capacitors to vss, from the floorplan below.
*
* Floorplan: the divider (110 x 58 um) sits between the two mixers (56 x
* 85 um each), the I mixer mirrored so that both mixers' LO edges face it,
* all three above the LNA core. The divider's outputs leave along its top
* edge and run about 55 um sideways and 10 um up to the quads: about 8 fF a
* net on 0.5 um metal3 (12.4 aF/um2 and 41 aF/um of edge to substrate, with
* vias). The tank feeds to the two mixers are equal, about 90 um each; their
* capacitance sits in the LNA level with the core's routing.

.subckt keitrimreceiver vdd vss rf_p rf_n lo_p lo_n bbi_p bbi_n bbq_p bbq_n iref code2 code1 code0

* bias distribution
xbias iref lna_vg lna_vcas mix_vg mix_vbleed div_vtail div_vclk lo_vcm vdd vss bias

* LNA with its coils
xlna  rf_p rf_n tank_p tank_n lna_vg lna_vcas code2 code1 code0 vdd vss lna

* I and Q mixers on one tank
xmixi tank_p tank_n loi_p loi_n bbi_p bbi_n mix_vg mix_vbleed vdd vss mixer
xmixq tank_p tank_n loq_p loq_n bbq_p bbq_n mix_vg mix_vbleed vdd vss mixer

* divide-by-two from the 2 x LO input
xdiv  lo_p lo_n loi_p loi_n loq_p loq_n div_vtail div_vclk lo_vcm vdd vss lo_divider

* wire loads between blocks (estimates)
cw_loi_p  loi_p      vss 8f
cw_loi_n  loi_n      vss 8f
cw_loq_p  loq_p      vss 8f
cw_loq_n  loq_n      vss 8f
cw_bbi_p  bbi_p      vss 20f
cw_bbi_n  bbi_n      vss 20f
cw_bbq_p  bbq_p      vss 20f
cw_bbq_n  bbq_n      vss 20f
cw_vg     lna_vg     vss 20f
cw_vcas   lna_vcas   vss 20f
cw_mvg    mix_vg     vss 20f
cw_bleed  mix_vbleed vss 20f
cw_tail   div_vtail  vss 20f
cw_vclk   div_vclk   vss 20f
cw_vcm    lo_vcm     vss 20f

.ends keitrimreceiver

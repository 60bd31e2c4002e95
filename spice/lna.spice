* ============================================================================
* lna.spice    LNA with its input network, core and coils
* ============================================================================
* Wire loads are estimates of the routing to the coils, as ideal capacitors
* to vss. They stay here, outside lna_core, so that the drawn core's own
* extraction replaces nothing twice.
*
* The routing from the core to each coil is the kit's metal resistor at its
* planned length and width, so that it carries the metal's corners and
* temperature coefficient. The coils abut the core: the load and source
* coils sit 60 um from its edge on 30 um of met5, the gate coils 150 um away
* on 10 um of met4. The load path matters most, because it carries the
* tank's circulating current (about 55 mohm per side at 27 C).

.subckt lna rf_p rf_n tank_p tank_n lna_vg lna_vcas code2 code1 code0 vdd vss
+ params: lg=9.6n ls=0.85n ld=0.85n

* DC blocks, gate bias, cascode decoupling
xinput rf_p rf_n in_p in_n lna_vg lna_vcas vss lna_input

* input pair, cascodes, switched tank
xcore  g_p g_n s_p s_n tank_p tank_n lna_vcas code2 code1 code0 vdd vss lna_core

* gate coils
xlg_p  in_p lg_p coil l={lg}
xlg_n  in_n lg_n coil l={lg}
rw_g_p lg_p g_p  sky130_fd_pr__res_generic_m4 w=10 l=150
rw_g_n lg_n g_n  sky130_fd_pr__res_generic_m4 w=10 l=150

* degeneration coils
xls_p  ls_p vss  coil l={ls}
xls_n  ls_n vss  coil l={ls}
rw_s_p s_p  ls_p sky130_fd_pr__res_generic_m5 w=30 l=60
rw_s_n s_n  ls_n sky130_fd_pr__res_generic_m5 w=30 l=60

* load coils
xld_p  vdd ld_p  coil l={ld}
xld_n  vdd ld_n  coil l={ld}
rw_d_p ld_p tank_p sky130_fd_pr__res_generic_m5 w=30 l=60
rw_d_n ld_n tank_n sky130_fd_pr__res_generic_m5 w=30 l=60

* wire loads (estimates)
cw_g_p    g_p    vss 15f
cw_g_n    g_n    vss 15f
cw_s_p    s_p    vss 15f
cw_s_n    s_n    vss 15f
cw_tank_p tank_p vss 40f
cw_tank_n tank_n vss 40f

.ends lna

* ============================================================================
* lna.spice    LNA with its input network, core and coils
* ============================================================================
* Wire loads are estimates of the routing to the coils, as ideal capacitors
* to vss. They stay here, outside lna_core, so that the drawn core's own
* extraction replaces nothing twice.

.subckt lna rf_p rf_n tank_p tank_n lna_vg lna_vcas code2 code1 code0 vdd vss
+ params: lg=9.6n ls=0.85n ld=0.85n

* DC blocks, gate bias, cascode decoupling
xinput rf_p rf_n in_p in_n lna_vg lna_vcas vss lna_input

* input pair, cascodes, switched tank
xcore  g_p g_n s_p s_n tank_p tank_n lna_vcas code2 code1 code0 vdd vss lna_core

* gate coils
xlg_p  in_p g_p  coil l={lg}
xlg_n  in_n g_n  coil l={lg}

* degeneration coils
xls_p  s_p vss   coil l={ls}
xls_n  s_n vss   coil l={ls}

* load coils
xld_p  vdd tank_p coil l={ld}
xld_n  vdd tank_n coil l={ld}

* wire loads (estimates)
cw_g_p    g_p    vss 15f
cw_g_n    g_n    vss 15f
cw_s_p    s_p    vss 15f
cw_s_n    s_n    vss 15f
cw_tank_p tank_p vss 40f
cw_tank_n tank_n vss 40f

.ends lna

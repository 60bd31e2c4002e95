* lo_running.sp    bench LO at twice the LO, complementary trapezoids
* ============================================================================
* 4.864 GHz for the 2.432 GHz LO, 0.8 V pk-pk EMF per side with 40 ps edges.
* Each waveform starts at its mean level in the middle of an edge, so the LO
* coupling capacitors start at their steady state.
.param flo=4.864g tlo={1/flo} tedge=40p vlo=0.4
vlo_p elo_p 0 pwl(0 0 {tedge/2} {vlo} {tlo/2-tedge/2} {vlo} {tlo/2+tedge/2} {-vlo} {tlo-tedge/2} {-vlo} {tlo} 0) r=0
vlo_n elo_n 0 pwl(0 0 {tedge/2} {-vlo} {tlo/2-tedge/2} {-vlo} {tlo/2+tedge/2} {vlo} {tlo-tedge/2} {vlo} {tlo} 0) r=0

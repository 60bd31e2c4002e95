* ports.sp    supply, reference, LO feed and baseband loads
* ============================================================================
* supply and reference
vdd     vdd   0  {vdd}
iref    0     iref  20u

* LO feed, 50 ohm per side
rlo_p   elo_p lo_p 50
rlo_n   elo_n lo_n 50

* baseband loads, I and Q alike
cbbi_p  bbi_p 0  1p
cbbi_n  bbi_n 0  1p
rbbi    bbi_p bbi_n 20k
cbbq_p  bbq_p 0  1p
cbbq_n  bbq_n 0  1p
rbbq    bbq_p bbq_n 20k

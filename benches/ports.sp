* ports.sp    supply, reference, LO feed and baseband load
* ============================================================================
* supply and reference
vdd     vdd   0  {vdd}
iref    0     iref  20u

* LO feed, 50 ohm per side
rlo_p   elo_p lo_p 50
rlo_n   elo_n lo_n 50

* baseband load
cbb_p   bb_p  0  1p
cbb_n   bb_n  0  1p
rbb     bb_p  bb_n 20k

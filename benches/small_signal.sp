* small_signal.sp    AC drive, LO held at its mean level
* ============================================================================
* 1 V differential EMF, so the available input voltage is 0.5 V
vrf_p erf_p 0 dc 0 ac 0.5
vrf_n erf_n 0 dc 0 ac 0.5 180
vlo_p elo_p 0 0
vlo_n elo_n 0 0

* lna_noise.sp    LNA noise figure at 2.44 GHz, output at the tank
* ============================================================================
.include fixture.sp
.include small_signal.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
noise v(xdut.tank_p, xdut.tank_n) vrf_p lin 3 2.43g 2.45g 1
setplot noise1
wrdata lna_noise.txt all
.endc
.end

* lna_band.sp    LNA gain into the mixer over the band, code frozen
* ============================================================================
.include fixture.sp
.include small_signal.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 24 2.400g 2.4835g
let gain = db(mag(v(xdut.tank_p) - v(xdut.tank_n)) / 0.5)
let freq = real(frequency)
wrdata lna_band.txt freq gain
.endc
.end

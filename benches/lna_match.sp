* lna_match.sp    differential input impedance over the band
* ============================================================================
.include fixture.sp
.include small_signal.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 24 2.400g 2.4835g
let zin = (v(rf_p) - v(rf_n)) / (-i(vrf_p))
let zin_re = real(zin)
let zin_im = imag(zin)
let freq = real(frequency)
wrdata lna_match.txt freq zin_re zin_im
.endc
.end

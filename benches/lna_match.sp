* lna_match.sp    differential input impedance over the band, and stability
* ============================================================================
* The band sweep gives S11 at the trimmed code. The wide sweeps, at codes 0
* and 7, read the real part of the differential input impedance (RF drive on)
* and of the tank's differential output impedance (RF drive off, a probe
* current into the tank nodes) from 0.1 to 20 GHz: a negative part at any
* frequency means that the cascode LNA with its coils can oscillate there.
.include fixture.sp
.include small_signal.sp
iprobe xdut.tank_n xdut.tank_p dc 0 ac 0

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
destroy all
foreach step 0 7
  alterparam code = $step
  reset
  ac dec 40 0.1g 20g
  let zin_re = real((v(rf_p) - v(rf_n)) / (-i(vrf_p)))
  let freq = real(frequency)
  wrdata stability_in_$step freq zin_re
  destroy
  alter @vrf_p[acmag] = 0
  alter @vrf_n[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 0.1g 20g
  let zout_re = real(v(xdut.tank_p) - v(xdut.tank_n))
  let freq = real(frequency)
  wrdata stability_out_$step freq zout_re
  destroy
  alter @vrf_p[acmag] = 0.5
  alter @vrf_n[acmag] = 0.5
  alter @iprobe[acmag] = 0
end
.endc
.end

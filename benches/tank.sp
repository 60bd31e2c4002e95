* tank.sp    tank impedance against frequency for each code
* ============================================================================
* The RF source is quiet; a differential AC current into the tank nodes reads
* the tank impedance, loaded by the LNA and the mixer as in operation.
.param code=0
.include fixture.sp
vrf_p erf_p 0 0
vrf_n erf_n 0 0
vlo_p elo_p 0 0
vlo_n elo_n 0 0
iprobe xdut.tank_n xdut.tank_p dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach step 0 1 2 3 4 5 6 7
  alterparam code = $step
  reset
  ac lin 451 2.0g 2.9g
  let ztank = mag(v(xdut.tank_p) - v(xdut.tank_n))
  let freq = real(frequency)
  wrdata tank_$step freq ztank
  destroy
end
.endc
.end

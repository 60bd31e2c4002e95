* lna_codes.sp    LNA gain into the mixer over frequency at each code
* ============================================================================
.param code=0
.include fixture.sp
.include small_signal.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* M1's current per side, from the drop on its degeneration coil's series R
op
let lna_current = v(xdut.xlna.ls_p) / @r.xdut.xlna.xls_p.r1[resistance]
let supply_current = -i(vdd)
echo lna_current = $&lna_current
echo supply_current = $&supply_current

foreach step 0 1 2 3 4 5 6 7
  alterparam code = $step
  reset
  ac lin 451 2.0g 2.9g
  let freq = real(frequency)
  let gain = mag(v(xdut.tank_p) - v(xdut.tank_n)) / 0.5
  wrdata lna_codes_$step freq gain
  destroy
end
.endc
.end

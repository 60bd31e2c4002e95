* trim_search.sp    LNA gain into the mixer at 2.442 GHz for each code
* ============================================================================
.param code=0
.include fixture.sp
.include small_signal.sp

.control
set num_threads=1
foreach step 0 1 2 3 4 5 6 7
  alterparam code = $step
  reset
  ac lin 1 2.442g 2.442g
  let gain = mag(v(xdut.tank_p) - v(xdut.tank_n)) / 0.5
  echo trim_gain$step = $&gain
  destroy
end
.endc
.end

* trim_model.sp    model's baseband at the trim tone for each code
* ============================================================================
.param code=0
.include fixture.sp
.include lo_running.sp

vrf_p erf_p 0 sin(0 {vavail} {frf})
vrf_n erf_n 0 sin(0 {-vavail} {frf})
.save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach step 0 1 2 3 4 5 6 7
  alterparam code = $step
  reset
  tran 1p 120n 0 4p
  wrdata trim_model_$step v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
  destroy
end
.endc
.end

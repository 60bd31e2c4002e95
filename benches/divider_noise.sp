* divider_noise.sp    latch output noise at the symmetric operating point
* ============================================================================
* The clock sources sit at DC, so both latches rest at their symmetric
* operating point, the state that the start-up runs leave. Each latch's
* noise is referred to a differential test current into its outputs, so
* inoise_spectrum is the equivalent noise current at those outputs.
.include divider_rig.sp
.param vlo=0

itest_m xdiv.m_n xdiv.m_p dc 0 ac 1
itest_s xdiv.s_n xdiv.s_p dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* each noise run leaves its integrated noise as the current plot
noise v(xdiv.m_p, xdiv.m_n) itest_m dec 10 1g 10g
setplot previous
wrdata divider_noise_m inoise_spectrum onoise_spectrum
noise v(xdiv.s_p, xdiv.s_n) itest_s dec 10 1g 10g
setplot previous
wrdata divider_noise_s inoise_spectrum onoise_spectrum
.endc
.end

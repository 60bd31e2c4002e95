* divider_sweep.sp    divider started by a kick, clock from 4 to 10 GHz
* ============================================================================
* The bench LO keeps its 40 ps edges at every frequency. The driver checks
* that it finds a run at each frequency of its own list.
.include divider_rig.sp
.param ikick=20u
ikick xdiv.m_n xdiv.m_p pwl(0 0 10p {ikick} 60p {ikick} 70p 0)

.save v(elo_p) v(elo_n) v(i_p) v(i_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach ghz 4.00 4.25 4.50 4.75 5.00 5.25 5.50 5.75 6.00 6.25 6.50 6.75 7.00 7.25 7.50 7.75 8.00 8.25 8.50 8.75 9.00 9.25 9.50 9.75 10.00
  alterparam flo = {$ghz}g
  reset
  tran 1p 5n 0 2p
  let clock = v(elo_p) - v(elo_n)
  let lo_i = v(i_p) - v(i_n)
  wrdata divider_sweep_$ghz clock lo_i
  destroy all
end
.endc
.end

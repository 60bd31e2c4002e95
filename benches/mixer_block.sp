* mixer_block.sp    mixer output impedance and conversion gain
* ============================================================================
.include mixer_rig.sp

* tank tone at the tank's DC level; the driver sets frf and vtank, per side
vtank_p tank_p 0 dc {vdd} sin({vdd} {vtank} {frf})
vtank_n tank_n 0 dc {vdd} sin({vdd} {-vtank} {frf})

.options klu
.save v(bb_p) v(bb_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output impedance, LO held at its mean level: with the rated load, then without it
ac dec 20 1meg 1g
let freq = real(frequency)
let zre = real(v(bb_p) - v(bb_n))
let zim = imag(v(bb_p) - v(bb_n))
wrdata zout_loaded freq zre zim
alter rbb = 1e12
alter cbb_p = 1e-21
alter cbb_n = 1e-21
ac dec 20 1meg 1g
let freq = real(frequency)
let zre = real(v(bb_p) - v(bb_n))
let zim = imag(v(bb_p) - v(bb_n))
wrdata zout_open freq zre zim

* conversion with the rated load
alter rbb = 20k
alter cbb_p = 1p
alter cbb_n = 1p
tran 1p 120n 0 4p
wrdata mixer_tone v(bb_p) v(bb_n)
.endc
.end

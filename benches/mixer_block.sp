* mixer_block.sp    I mixer's output impedance, I and Q conversion gain
* ============================================================================
.include mixer_rig.sp

* tank tone at the tank's DC level; the driver sets frf and vtank, per side
vtank_p tank_p 0 dc {vdd} sin({vdd} {vtank} {frf})
vtank_n tank_n 0 dc {vdd} sin({vdd} {-vtank} {frf})

.options klu
.save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output impedance, LO held at its mean level: with the rated load, then without it
ac dec 20 1meg 1g
let freq = real(frequency)
let zre = real(v(bbi_p) - v(bbi_n))
let zim = imag(v(bbi_p) - v(bbi_n))
wrdata zout_loaded freq zre zim
alter rbbi = 1e12
alter cbbi_p = 1e-21
alter cbbi_n = 1e-21
ac dec 20 1meg 1g
let freq = real(frequency)
let zre = real(v(bbi_p) - v(bbi_n))
let zim = imag(v(bbi_p) - v(bbi_n))
wrdata zout_open freq zre zim

* conversion with the rated load
alter rbbi = 20k
alter cbbi_p = 1p
alter cbbi_n = 1p
tran 1p 120n 0 4p
wrdata mixer_tone v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
.endc
.end

* lna_core_tank.sp    tank centre of lna_core alone at the eight codes
* ============================================================================
* The core with its three coil pairs, biased at the typical operating point
* of the bias block (lna_vg 0.799 V, lna_vcas 1.551 V, M1 at 3.0 mA). Each
* tank node carries the I and Q mixers' inputs at 2.44 GHz (each 44 ohm in
* series with 139 fF, from an AC run of the mixer at typical) and 40 fF of
* routing, as in lna.spice.
.param code=0
.param b2={floor(code/4)} b1={floor((code-4*b2)/2)} b0={code-4*b2-2*b1}
.include $ROOT/spice/coil.spice

* supply, bias and code bits
vdd     vdd   0  {vdd}
vvg     vg    0  0.799
vvcas   vcas  0  1.551
vcode2  code2 0  {vdd*b2}
vcode1  code1 0  {vdd*b1}
vcode0  code0 0  {vdd*b0}

* quiet input: balun resistance behind the DC block, gate bias resistor
rsrc_p  in_p  src_p 50
csrc_p  src_p 0     5p
rvg_p   vg    in_p  15k
rsrc_n  in_n  src_n 50
csrc_n  src_n 0     5p
rvg_n   vg    in_n  15k

* core and coils
xcore   g_p g_n s_p s_n d_p d_n vcas code2 code1 code0 vdd 0 lna_core
xlg_p   in_p g_p  coil l=9.6n
xlg_n   in_n g_n  coil l=9.6n
xls_p   s_p  0    coil l=0.85n
xls_n   s_n  0    coil l=0.85n
xld_p   vdd  d_p  coil l=0.85n
xld_n   vdd  d_n  coil l=0.85n

* I and Q mixer inputs and routing
rmix_p  d_p   mix_p 44
cmix_p  mix_p 0     139f
rmix_n  d_n   mix_n 44
cmix_n  mix_n 0     139f
rmixq_p d_p   mixq_p 44
cmixq_p mixq_p 0    139f
rmixq_n d_n   mixq_n 44
cmixq_n mixq_n 0    139f
cw_p    d_p   0     40f
cw_n    d_n   0     40f

* differential probe current
iprobe  d_n   d_p   dc 0 ac 1

.control
set num_threads=1
let centres = vector(8)
foreach step 0 1 2 3 4 5 6 7
  alterparam code = $step
  reset
  ac lin 181 2.0g 2.9g
  let ztank = mag(v(d_p) - v(d_n))
  let slope = deriv(ztank)
  meas ac centre when slope=0 fall=1
  let const.centres[$step] = centre
  destroy
end
setplot const
let falls = centres[0,6] - centres[1,7]
let min_step_mhz = vecmin(falls) / 1e6
let margin_code0_mhz = (centres[0] - 2.442e9) / 1e6
let margin_code7_mhz = (2.442e9 - centres[7]) / 1e6
let centre0_mhz = centres[0] / 1e6
let centre7_mhz = centres[7] / 1e6
print min_step_mhz
print margin_code0_mhz
print margin_code7_mhz
print centre0_mhz
print centre7_mhz
.endc
.end

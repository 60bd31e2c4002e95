* fixture.sp    macro with supply, reference, code bits and loads
* ============================================================================
.include ports.sp

* tank code from the trim register (code is set by the deck or its driver)
.param b2={floor(code/4)} b1={floor((code-4*b2)/2)} b0={code-4*b2-2*b1}
vcode2  code2 0  {vdd*b2}
vcode1  code1 0  {vdd*b1}
vcode0  code0 0  {vdd*b0}

* balun: 100 ohm differential source, resistors held at 290 K for the noise figure
rrf_p   erf_p rf_p 50 temp=16.85
rrf_n   erf_n rf_n 50 temp=16.85

xdut vdd 0 rf_p rf_n lo_p lo_n bbi_p bbi_n bbq_p bbq_n iref code2 code1 code0 keitrimreceiver

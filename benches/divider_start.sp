* divider_start.sp    start of the macro's divider
* ============================================================================
* A perfectly matched divider sits at its metastable operating point, which a
* clock that is common mode to its data never leaves. A 20 uA differential
* pulse into the master's outputs for the first 70 ps gives it a 16 mV start,
* the same in every bench and at every corner.
istart xdut.xdiv.m_n xdut.xdiv.m_p pwl(0 0 10p 20u 60p 20u 70p 0)

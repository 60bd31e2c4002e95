* iq_mismatch.sp    I/Q balance of the divider and both mixers, one mismatch sample
* ============================================================================
* The LNA is common to I and Q and adds nothing to their mismatch.
.param mc_mm_switch=1
.include iq_tone.sp
.end

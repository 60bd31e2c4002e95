* ============================================================================
* keitrimreceiver_model.spice    the macro as its Verilog-A model
* ============================================================================
* Load build/model/keitrimreceiver.osdi first (osdi in .spiceinit), and set
* the m_* parameters, which the model bench writes for its corner in
* model_params.spice.

.subckt keitrimreceiver vdd vss rf_p rf_n lo_p lo_n bbi_p bbi_n bbq_p bbq_n iref code2 code1 code0
nrx vdd vss rf_p rf_n lo_p lo_n bbi_p bbi_n bbq_p bbq_n iref code2 code1 code0 keitrimreceiver_model
.ends keitrimreceiver

.model keitrimreceiver_model keitrimreceiver_va
+ f0_0={m_f0_0} f0_1={m_f0_1} f0_2={m_f0_2} f0_3={m_f0_3}
+ f0_4={m_f0_4} f0_5={m_f0_5} f0_6={m_f0_6} f0_7={m_f0_7}
+ q_0={m_q_0} q_1={m_q_1} q_2={m_q_2} q_3={m_q_3}
+ q_4={m_q_4} q_5={m_q_5} q_6={m_q_6} q_7={m_q_7}
+ gpk_0={m_gpk_0} gpk_1={m_gpk_1} gpk_2={m_gpk_2} gpk_3={m_gpk_3}
+ gpk_4={m_gpk_4} gpk_5={m_gpk_5} gpk_6={m_gpk_6} gpk_7={m_gpk_7}
+ lt={m_lt} ilna={m_ilna} plna={m_plna}
+ tlatch={m_tlatch} alatch={m_alatch} vclk={m_vclk} doff={m_doff}
+ gc={m_gc} vlim={m_vlim} pmix={m_pmix} vlo={m_vlo} gq={m_gq} phq={m_phq}
+ rout={m_rout} cout={m_cout} vdrop={m_vdrop} ioff={m_ioff} ioffq={m_ioffq}
+ rin={m_rin} rlo={m_rlo} riref={m_riref} idd={m_idd}

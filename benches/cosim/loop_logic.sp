.subckt loop_logic rst_n ref_direct pd_q
+ dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 ratio4 ratio3 ratio2 ratio1 ratio0
+ band3 band2 band1 band0 code7 code6 code5 code4 code3 code2 code1 code0
+ bias_en bias_fast gate_en vdd vss
* The including deck defines the d_cosim model loop_logic_model (library from build/cosim,
* delay=20p, the run's settings as sim_args). rst_n must start low to reset the model.

* INPUTS
ainputs [rst_n ref_direct pd_q] [d_rst_n d_ref_direct d_pd_q] loop_logic_sense
.model loop_logic_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* LOGIC
alogic [d_rst_n d_ref_direct d_pd_q]
+ [d_dtc7 d_dtc6 d_dtc5 d_dtc4 d_dtc3 d_dtc2 d_dtc1 d_dtc0 d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+  d_band3 d_band2 d_band1 d_band0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_bias_en d_bias_fast d_gate_en] loop_logic_model

* OUTPUTS
* Edges of 20 ps, like a logic cell, because the bridge's default of 1 ns would smear the ratio word.
aoutputs [d_dtc7 d_dtc6 d_dtc5 d_dtc4 d_dtc3 d_dtc2 d_dtc1 d_dtc0 d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+  d_band3 d_band2 d_band1 d_band0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_bias_en d_bias_fast d_gate_en]
+ [b_dtc7 b_dtc6 b_dtc5 b_dtc4 b_dtc3 b_dtc2 b_dtc1 b_dtc0 b_ratio4 b_ratio3 b_ratio2 b_ratio1 b_ratio0
+  b_band3 b_band2 b_band1 b_band0 b_code7 b_code6 b_code5 b_code4 b_code3 b_code2 b_code1 b_code0
+  b_bias_en b_bias_fast b_gate_en] loop_logic_drive
.model loop_logic_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* Each bridge drives its block input through the output resistance of a logic cell,
* because an ideal source straight on a gate stalled the slow corner's time step.
Rdtc7 b_dtc7 dtc7 2k
Rdtc6 b_dtc6 dtc6 2k
Rdtc5 b_dtc5 dtc5 2k
Rdtc4 b_dtc4 dtc4 2k
Rdtc3 b_dtc3 dtc3 2k
Rdtc2 b_dtc2 dtc2 2k
Rdtc1 b_dtc1 dtc1 2k
Rdtc0 b_dtc0 dtc0 2k
Rratio4 b_ratio4 ratio4 2k
Rratio3 b_ratio3 ratio3 2k
Rratio2 b_ratio2 ratio2 2k
Rratio1 b_ratio1 ratio1 2k
Rratio0 b_ratio0 ratio0 2k
Rband3 b_band3 band3 2k
Rband2 b_band2 band2 2k
Rband1 b_band1 band1 2k
Rband0 b_band0 band0 2k
Rcode7 b_code7 code7 2k
Rcode6 b_code6 code6 2k
Rcode5 b_code5 code5 2k
Rcode4 b_code4 code4 2k
Rcode3 b_code3 code3 2k
Rcode2 b_code2 code2 2k
Rcode1 b_code1 code1 2k
Rcode0 b_code0 code0 2k
Rbias_en b_bias_en bias_en 2k
Rbias_fast b_bias_fast bias_fast 2k
Rgate_en b_gate_en gate_en 2k

.ends loop_logic

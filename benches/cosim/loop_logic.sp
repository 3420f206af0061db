.subckt loop_logic rst_n ref_clk pd_q
+ dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 ratio4 ratio3 ratio2 ratio1 ratio0
+ band3 band2 band1 band0 code7 code6 code5 code4 code3 code2 code1 code0
+ bias_en bias_fast gate_en vdd vss
* The including deck defines the d_cosim model loop_logic_model (library from build/cosim,
* delay=20p, the run's settings as sim_args). rst_n must start low to reset the model.

* INPUTS
ainputs [rst_n ref_clk pd_q] [d_rst_n d_ref_clk d_pd_q] loop_logic_sense
.model loop_logic_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* LOGIC
alogic [d_rst_n d_ref_clk d_pd_q]
+ [d_dtc6 d_dtc5 d_dtc4 d_dtc3 d_dtc2 d_dtc1 d_dtc0 d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+  d_band3 d_band2 d_band1 d_band0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_bias_en d_bias_fast d_gate_en] loop_logic_model

* OUTPUTS
* Edges of 20 ps, like a logic cell, because the bridge's default of 1 ns would smear the ratio word.
aoutputs [d_dtc6 d_dtc5 d_dtc4 d_dtc3 d_dtc2 d_dtc1 d_dtc0 d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+  d_band3 d_band2 d_band1 d_band0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_bias_en d_bias_fast d_gate_en]
+ [dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 ratio4 ratio3 ratio2 ratio1 ratio0
+  band3 band2 band1 band0 code7 code6 code5 code4 code3 code2 code1 code0
+  bias_en bias_fast gate_en] loop_logic_drive
.model loop_logic_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

.ends loop_logic

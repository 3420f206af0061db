.subckt loop_logic rst_n ref_direct ref_clk pd_q div mon_clk pclk
+ dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 ratio4 ratio3 ratio2 ratio1 ratio0 band3 band2 band1
+ band0 code7 code6 code5 code4 code3 code2 code1 code0 bias_en bias_fast gate_en
+ vdd vss
* The including deck defines the d_cosim model loop_logic_model (library from build/cosim,
* delay=20p, the run's settings as sim_args). rst_n must start low to reset the model, and
* pclk is a bench source that no block loads.

* INPUT LOADS
* Estimates of the logic's clock trees, of the clock pins of the ratio pair and of the
* pd_q fan-out to two multiplexers
Clogic ref_direct vss 2f
Cclock ref_clk vss 1f
Cflop pd_q vss 0.5f
Cdiv div vss 1f
Cmonitor mon_clk vss 1f

* BRIDGES
* Inverted levels, so that each logic-cell inverter below drives its block input true.
xbridges rst_n ref_direct ref_clk pd_q div mon_clk pclk
+ b_dtc7 b_dtc6 b_dtc5 b_dtc4 b_dtc3 b_dtc2 b_dtc1 b_dtc0 b_ratio4 b_ratio3 b_ratio2 b_ratio1
+ b_ratio0 b_band3 b_band2 b_band1 b_band0 b_code7 b_code6 b_code5 b_code4 b_code3 b_code2 b_code1
+ b_code0 b_bias_en b_bias_fast b_gate_en
+ vdd vss loop_logic_bridges low={vdd} high=0

* OUTPUT CELLS
Ndtc7_n dtc7 b_dtc7 vss vss nmos_lvt nfin=3 l=21n $ as the kit's INVx1 cell
Ndtc7_p dtc7 b_dtc7 vdd vdd pmos_lvt nfin=3 l=21n
Ndtc6_n dtc6 b_dtc6 vss vss nmos_lvt nfin=3 l=21n
Ndtc6_p dtc6 b_dtc6 vdd vdd pmos_lvt nfin=3 l=21n
Ndtc5_n dtc5 b_dtc5 vss vss nmos_lvt nfin=3 l=21n
Ndtc5_p dtc5 b_dtc5 vdd vdd pmos_lvt nfin=3 l=21n
Ndtc4_n dtc4 b_dtc4 vss vss nmos_lvt nfin=3 l=21n
Ndtc4_p dtc4 b_dtc4 vdd vdd pmos_lvt nfin=3 l=21n
Ndtc3_n dtc3 b_dtc3 vss vss nmos_lvt nfin=3 l=21n
Ndtc3_p dtc3 b_dtc3 vdd vdd pmos_lvt nfin=3 l=21n
Ndtc2_n dtc2 b_dtc2 vss vss nmos_lvt nfin=3 l=21n
Ndtc2_p dtc2 b_dtc2 vdd vdd pmos_lvt nfin=3 l=21n
Ndtc1_n dtc1 b_dtc1 vss vss nmos_lvt nfin=3 l=21n
Ndtc1_p dtc1 b_dtc1 vdd vdd pmos_lvt nfin=3 l=21n
Ndtc0_n dtc0 b_dtc0 vss vss nmos_lvt nfin=3 l=21n
Ndtc0_p dtc0 b_dtc0 vdd vdd pmos_lvt nfin=3 l=21n
Nratio4_n ratio4 b_ratio4 vss vss nmos_lvt nfin=3 l=21n
Nratio4_p ratio4 b_ratio4 vdd vdd pmos_lvt nfin=3 l=21n
Nratio3_n ratio3 b_ratio3 vss vss nmos_lvt nfin=3 l=21n
Nratio3_p ratio3 b_ratio3 vdd vdd pmos_lvt nfin=3 l=21n
Nratio2_n ratio2 b_ratio2 vss vss nmos_lvt nfin=3 l=21n
Nratio2_p ratio2 b_ratio2 vdd vdd pmos_lvt nfin=3 l=21n
Nratio1_n ratio1 b_ratio1 vss vss nmos_lvt nfin=3 l=21n
Nratio1_p ratio1 b_ratio1 vdd vdd pmos_lvt nfin=3 l=21n
Nratio0_n ratio0 b_ratio0 vss vss nmos_lvt nfin=3 l=21n
Nratio0_p ratio0 b_ratio0 vdd vdd pmos_lvt nfin=3 l=21n
Nband3_n band3 b_band3 vss vss nmos_lvt nfin=3 l=21n
Nband3_p band3 b_band3 vdd vdd pmos_lvt nfin=3 l=21n
Nband2_n band2 b_band2 vss vss nmos_lvt nfin=3 l=21n
Nband2_p band2 b_band2 vdd vdd pmos_lvt nfin=3 l=21n
Nband1_n band1 b_band1 vss vss nmos_lvt nfin=3 l=21n
Nband1_p band1 b_band1 vdd vdd pmos_lvt nfin=3 l=21n
Nband0_n band0 b_band0 vss vss nmos_lvt nfin=3 l=21n
Nband0_p band0 b_band0 vdd vdd pmos_lvt nfin=3 l=21n
Ncode7_n code7 b_code7 vss vss nmos_lvt nfin=3 l=21n
Ncode7_p code7 b_code7 vdd vdd pmos_lvt nfin=3 l=21n
Ncode6_n code6 b_code6 vss vss nmos_lvt nfin=3 l=21n
Ncode6_p code6 b_code6 vdd vdd pmos_lvt nfin=3 l=21n
Ncode5_n code5 b_code5 vss vss nmos_lvt nfin=3 l=21n
Ncode5_p code5 b_code5 vdd vdd pmos_lvt nfin=3 l=21n
Ncode4_n code4 b_code4 vss vss nmos_lvt nfin=3 l=21n
Ncode4_p code4 b_code4 vdd vdd pmos_lvt nfin=3 l=21n
Ncode3_n code3 b_code3 vss vss nmos_lvt nfin=3 l=21n
Ncode3_p code3 b_code3 vdd vdd pmos_lvt nfin=3 l=21n
Ncode2_n code2 b_code2 vss vss nmos_lvt nfin=3 l=21n
Ncode2_p code2 b_code2 vdd vdd pmos_lvt nfin=3 l=21n
Ncode1_n code1 b_code1 vss vss nmos_lvt nfin=3 l=21n
Ncode1_p code1 b_code1 vdd vdd pmos_lvt nfin=3 l=21n
Ncode0_n code0 b_code0 vss vss nmos_lvt nfin=3 l=21n
Ncode0_p code0 b_code0 vdd vdd pmos_lvt nfin=3 l=21n
Nbias_en_n bias_en b_bias_en vss vss nmos_lvt nfin=3 l=21n
Nbias_en_p bias_en b_bias_en vdd vdd pmos_lvt nfin=3 l=21n
Nbias_fast_n bias_fast b_bias_fast vss vss nmos_lvt nfin=3 l=21n
Nbias_fast_p bias_fast b_bias_fast vdd vdd pmos_lvt nfin=3 l=21n
Ngate_en_n gate_en b_gate_en vss vss nmos_lvt nfin=3 l=21n
Ngate_en_p gate_en b_gate_en vdd vdd pmos_lvt nfin=3 l=21n

* WIRE LOADS
Cw_b_dtc7 b_dtc7 vss {0.15f*wire}
Cw_b_dtc6 b_dtc6 vss {0.15f*wire}
Cw_b_dtc5 b_dtc5 vss {0.15f*wire}
Cw_b_dtc4 b_dtc4 vss {0.15f*wire}
Cw_b_dtc3 b_dtc3 vss {0.15f*wire}
Cw_b_dtc2 b_dtc2 vss {0.15f*wire}
Cw_b_dtc1 b_dtc1 vss {0.15f*wire}
Cw_b_dtc0 b_dtc0 vss {0.15f*wire}
Cw_b_ratio4 b_ratio4 vss {0.15f*wire}
Cw_b_ratio3 b_ratio3 vss {0.15f*wire}
Cw_b_ratio2 b_ratio2 vss {0.15f*wire}
Cw_b_ratio1 b_ratio1 vss {0.15f*wire}
Cw_b_ratio0 b_ratio0 vss {0.15f*wire}
Cw_b_band3 b_band3 vss {0.15f*wire}
Cw_b_band2 b_band2 vss {0.15f*wire}
Cw_b_band1 b_band1 vss {0.15f*wire}
Cw_b_band0 b_band0 vss {0.15f*wire}
Cw_b_code7 b_code7 vss {0.15f*wire}
Cw_b_code6 b_code6 vss {0.15f*wire}
Cw_b_code5 b_code5 vss {0.15f*wire}
Cw_b_code4 b_code4 vss {0.15f*wire}
Cw_b_code3 b_code3 vss {0.15f*wire}
Cw_b_code2 b_code2 vss {0.15f*wire}
Cw_b_code1 b_code1 vss {0.15f*wire}
Cw_b_code0 b_code0 vss {0.15f*wire}
Cw_b_bias_en b_bias_en vss {0.15f*wire}
Cw_b_bias_fast b_bias_fast vss {0.15f*wire}
Cw_b_gate_en b_gate_en vss {0.15f*wire}
.ends loop_logic

.subckt loop_logic_bridges rst_n ref_direct ref_clk pd_q div mon_clk pclk
+ dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 ratio4 ratio3 ratio2 ratio1 ratio0 band3 band2 band1
+ band0 code7 code6 code5 code4 code3 code2 code1 code0 bias_en bias_fast gate_en
+ vdd vss low=0 high=0.7

* INPUTS
ainputs [rst_n ref_direct ref_clk pd_q div mon_clk pclk]
+ [d_rst_n d_ref_direct d_ref_clk d_pd_q d_div d_mon_clk d_pclk] loop_logic_sense
.model loop_logic_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* LOGIC
alogic [d_rst_n d_ref_direct d_ref_clk d_pd_q d_div d_mon_clk d_pclk]
+ [d_dtc7 d_dtc6 d_dtc5 d_dtc4 d_dtc3 d_dtc2 d_dtc1 d_dtc0 d_ratio4 d_ratio3 d_ratio2 d_ratio1
+  d_ratio0 d_band3 d_band2 d_band1 d_band0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+  d_code0 d_bias_en d_bias_fast d_gate_en] loop_logic_model

* OUTPUTS
* Edges of 20 ps, like a logic cell, because the bridge's default of 1 ns would smear the ratio word.
aoutputs [d_dtc7 d_dtc6 d_dtc5 d_dtc4 d_dtc3 d_dtc2 d_dtc1 d_dtc0 d_ratio4 d_ratio3 d_ratio2 d_ratio1
+  d_ratio0 d_band3 d_band2 d_band1 d_band0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+  d_code0 d_bias_en d_bias_fast d_gate_en]
+ [dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 ratio4 ratio3 ratio2 ratio1 ratio0 band3 band2 band1
+  band0 code7 code6 code5 code4 code3 code2 code1 code0 bias_en bias_fast gate_en] loop_logic_drive
.model loop_logic_drive dac_bridge out_low={low} out_high={high} out_undef={(low + high) / 2}
+ t_rise=20p t_fall=20p
.ends loop_logic_bridges

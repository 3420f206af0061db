.subckt rhifrac ref_in dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0
+ ratio4 ratio3 ratio2 ratio1 ratio0 band3 band2 band1 band0
+ code7 code6 code5 code4 code3 code2 code1 code0 bias_en bias_fast gate_en
+ ref_direct ref_clk pd_q div clk_outp clk_outn mon_clk vdd vss
+ latch_offset=0

* REFERENCE AND PHASE DETECTOR
xrefbuf ref_in dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 ref_clk ref_direct vdd vss refbuf
* The latch's 3-sigma pair offset is split +/- across the two input devices
xlatch ref_clk div vref pd_q pd_qb vdd vss latch dvt_inp={latch_offset} dvt_inn={-latch_offset}
Rref_top vdd vref {20k*rscale}
Rref_bottom vref vss {20k*rscale}
* The latch kicks vref by 100 mV without it
Cref vref vss {50f*cscale}

* OSCILLATOR
xbias bias_en bias_fast ibias vdd vss bias
xdac code7 code6 code5 code4 code3 code2 code1 code0 ibias vring vdd vss dac
xring band3 band2 band1 band0 vring osc_p osc_n vdd vss ring

* DIVIDER
xmmd osc_p ratio4 ratio3 ratio2 ratio1 ratio0 div vdd vss mmd

* OUTPUT AND MONITOR
xgate osc_p osc_n gate_en gated_p gated_n vdd vss clkgate
xoutbuf gated_p gated_n clk_outp clk_outn vdd vss outbuf
xprescaler clk_outp mon_clk vdd vss prescaler

* WIRE LOADS
Cw_ref_clk ref_clk vss {0.15f*wire}
Cw_ref_direct ref_direct vss {0.15f*wire}
Cw_vref vref vss {0.15f*wire}
Cw_pd_qb pd_qb vss {0.15f*wire}
Cw_ibias ibias vss {0.15f*wire}
Cw_vring vring vss {0.15f*wire}
Cw_osc_p osc_p vss {0.15f*wire}
Cw_osc_n osc_n vss {0.15f*wire}
Cw_div div vss {0.15f*wire}
Cw_pd_q pd_q vss {0.15f*wire}
Cw_mon_clk mon_clk vss {0.15f*wire}
Cw_gated_p gated_p vss {0.15f*wire}
Cw_gated_n gated_n vss {0.15f*wire}
.ends rhifrac

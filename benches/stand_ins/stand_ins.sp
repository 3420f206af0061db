* REFERENCE BUFFER WITH DTC
* Rising edge at first + k*period + code*dtc_step, falling edge at a fixed point of the
* period, so a code written after the falling edge cannot make a second pulse.
.subckt refbuf_stand_in dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 out vdd vss
+ period=4n first=2n dtc_step=3p high=2.4n edge=3p
.param period_ps={period*1e12} first_ps={first*1e12} high_ps={high*1e12} edge_ps={edge*1e12}
Bdelay delay_ps vss V = {dtc_step*1e12/vdd} * (64*v(dtc6) + 32*v(dtc5) + 16*v(dtc4) + 8*v(dtc3)
+ + 4*v(dtc2) + 2*v(dtc1) + v(dtc0))
Bslot slot_ps vss V = (time*1e12 - {first_ps}) - {period_ps} * floor((time*1e12 - {first_ps}) / {period_ps})
Bout out vss V = {vdd} * 0.25 * (1 + tanh((v(slot_ps) - v(delay_ps)) / {edge_ps}))
+ * (1 + tanh(({high_ps} - v(slot_ps)) / {edge_ps})) * (time > {first - period + high} ? 1 : 0)
.ends refbuf_stand_in

* RING AND DAC
* phase is the integral of the frequency, 1 V per cycle, and gives the exact output edges.
.subckt ring_dac_stand_in band3 band2 band1 band0 code7 code6 code5 code4 code3 code2 code1 code0
+ osc_p osc_n phase vdd vss
+ f_center=4.2g k_dco=1.8meg code_center=128 band_center=8 band_step=0
Bcode code vss V = (128*v(code7) + 64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3)
+ + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
Bband band vss V = (8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0)) / {vdd}
* Current of 1 nA per Hz into 1 nF, started after the operating point
Bfrequency vss phase I = 1n * (time > 0 ? 1 : 0) * ({f_center} * (1 + {band_step} * (v(band) - {band_center}))
+ + {k_dco} * (v(code) - {code_center}))
Cphase phase vss 1n
Rphase phase vss 1e15
Bosc_p osc_p vss V = {vdd} * 0.5 * (1 + tanh(8 * sin(2 * pi * v(phase))))
Bosc_n osc_n vss V = {vdd} * 0.5 * (1 - tanh(8 * sin(2 * pi * v(phase))))
.ends ring_dac_stand_in

* DIVIDER AND LATCH
* The including deck defines the d_cosim model mmd_latch_model (library from build/cosim,
* delay=40p for the latch's clock to q, irreversible=2). Two d_cosim instances with the
* same irreversible place make ngspice 45 crash. rst_n must start low to reset the model.
.subckt mmd_latch_stand_in rst_n osc ref_clk ratio4 ratio3 ratio2 ratio1 ratio0 div pd_q vdd vss
ainputs [rst_n osc ref_clk ratio4 ratio3 ratio2 ratio1 ratio0]
+ [d_rst_n d_osc d_ref_clk d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0] mmd_latch_sense
.model mmd_latch_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
adivider [d_rst_n d_osc d_ref_clk d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0] [d_div d_pd_q]
+ mmd_latch_model
aoutputs [d_div d_pd_q] [div pd_q] mmd_latch_drive
.model mmd_latch_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.ends mmd_latch_stand_in

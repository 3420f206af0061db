* REFERENCE BUFFER WITH DTC
* delay is the DTC's delay at the code in use, 1 V a picosecond, from the deck's table of the
* transistor DTC. out rises at first + k*period + delay and falls at a fixed point of the
* period, or a pulse after its rise for a longer delay. The logic writes the code when ref_direct
* falls, or later when pd_q picks it after a late delayed edge, and such a write cannot make a
* second pulse while its delay ends before the write (every code that the loop uses).
* out_direct is the reference ahead of the DTC.
.subckt refbuf_stand_in delay out out_direct vdd vss
+ period=4n first=2n direct=20p fall=2.1n high=2n pulse=100p edge=3p
.param period_ps={period*1e12} first_ps={first*1e12} direct_ps={direct*1e12} fall_ps={fall*1e12}
+ high_ps={high*1e12} pulse_ps={pulse*1e12} edge_ps={edge*1e12}
Bslot slot_ps vss V = (time*1e12 - {first_ps}) - {period_ps} * floor((time*1e12 - {first_ps}) / {period_ps})
Bout out vss V = {vdd} * 0.25 * (1 + tanh((v(slot_ps) - v(delay)) / {edge_ps}))
+ * (1 + tanh((max({fall_ps}, v(delay) + {pulse_ps}) - v(slot_ps)) / {edge_ps})) * (time > {first} ? 1 : 0)
Bout_direct out_direct vss V = {vdd} * 0.25 * (1 + tanh((v(slot_ps) - {direct_ps}) / {edge_ps}))
+ * (1 + tanh(({direct_ps + high_ps} - v(slot_ps)) / {edge_ps})) * (time > {first} ? 1 : 0)
.ends refbuf_stand_in

* RING AND DAC
* frequency is the oscillator's frequency at the code in use, 1 V a gigahertz, from the deck's
* table of the transistor ring. phase is its integral, 1 V a cycle, and gives the exact output
* edges. osc is high for the first duty of each cycle, because the divider stand-in takes its
* word on the falling edge.
.subckt ring_stand_in frequency osc phase vdd vss duty=0.5
* Current of 1 nA per Hz into 1 nF, started after the operating point
Bfrequency vss phase I = (time > 0 ? 1 : 0) * v(frequency)
Cphase phase vss 1n
Rphase phase vss 1e15
Bosc osc vss V = {vdd} * 0.5 * (1 + tanh(8 * (cos(2 * pi * (v(phase) - {duty / 2})) - {cos(pi * duty)})))
.ends ring_stand_in

* DIVIDER AND LATCH
* The including deck defines the d_cosim model mmd_latch_model (library from build/cosim,
* delay=40p for the latch's clock to q, irreversible=2, the divider's timing as sim_args).
* Two d_cosim instances with the same irreversible place make ngspice 45 crash. rst_n must
* start low to reset the model.
.subckt mmd_latch_stand_in rst_n osc ref_clk ratio4 ratio3 ratio2 ratio1 ratio0 div pd_q vdd vss
ainputs [rst_n osc ref_clk ratio4 ratio3 ratio2 ratio1 ratio0]
+ [d_rst_n d_osc d_ref_clk d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0] mmd_latch_sense
.model mmd_latch_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
adivider [d_rst_n d_osc d_ref_clk d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0] [d_div d_pd_q]
+ mmd_latch_model
aoutputs [d_div d_pd_q] [div pd_q] mmd_latch_drive
.model mmd_latch_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.ends mmd_latch_stand_in

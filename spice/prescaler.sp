.subckt prescaler_stage clk out vdd vss
* Divide-by-2 in single-phase clocked logic. The first and last stages are
* ratioed: stage_a and out each see a fight for part of the cycle, which the
* sizes below settle. The middle stage is a plain precharged stage, because a
* weak high there would leak onto out while it holds.
Nfirst_p stage_a clk vdd vdd pmos_lvt nfin=1 l=42n $ loses to Nfirst_n
Nfirst_n stage_a out vss vss nmos_lvt nfin=3 l=21n
Nmiddle_p stage_b clk vdd vdd pmos_lvt nfin=2 l=21n
Nmiddle_n stage_b stage_a foot vss nmos_lvt nfin=2 l=21n
Nmiddle_f foot clk vss vss nmos_lvt nfin=2 l=21n
Nlast_p out stage_b vdd vdd pmos_lvt nfin=4 l=21n $ wins over Nlast_n
Nlast_n out clk vss vss nmos_lvt nfin=1 l=42n
Cw_stage_a stage_a vss {0.15f*wire}
Cw_stage_b stage_b vss {0.15f*wire}
Cw_foot foot vss {0.15f*wire}
.ends prescaler_stage

.subckt prescaler clk out vdd vss

* DIVIDE BY 16
* Each stage holds its state on node charge, so an input clock below about
* 1.5 GHz at the slow corner loses counts.
xstage1 clk half vdd vss prescaler_stage
xstage2 half quarter vdd vss prescaler_stage
xstage3 quarter eighth vdd vss prescaler_stage
xstage4 eighth out vdd vss prescaler_stage

* WIRE LOADS
Cw_half half vss {0.15f*wire}
Cw_quarter quarter vss {0.15f*wire}
Cw_eighth eighth vss {0.15f*wire}
.ends prescaler

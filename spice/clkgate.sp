.subckt clkgate clk_p clk_n en out_p out_n vdd vss

* ENABLE INPUT
Nenable_n enable_b en vss vss nmos_lvt nfin=1 l=21n $ minimum, en is slow
Nenable_p enable_b en vdd vdd pmos_lvt nfin=1 l=21n

* MASTER LATCH
* Transparent while clk_p is high. It closes on the falling edge and has the
* low half period to resolve a metastable sample before the slave closes.
* The keeper is clocked off while the latch is transparent, so a write never
* fights it at any supply, temperature or mismatch.
Nmaster_tn master clk_p enable_b vss nmos_lvt nfin=2 l=21n
Nmaster_tp master clk_n enable_b vdd pmos_lvt nfin=2 l=21n
Nforward_n sample master vss vss nmos_lvt nfin=2 l=21n $ regeneration gain
Nforward_p sample master vdd vdd pmos_lvt nfin=2 l=21n
Nkeeper_n keep_n sample vss vss nmos_lvt nfin=1 l=21n $ no write to lose to, so minimum
Nkeeper_nc master clk_n keep_n vss nmos_lvt nfin=1 l=21n $ on while clk_p is low
Nkeeper_p keep_p sample vdd vdd pmos_lvt nfin=1 l=21n
Nkeeper_pc master clk_p keep_p vdd pmos_lvt nfin=1 l=21n

* SLAVE LATCH
* Transparent while clk_p is low, so hold changes only while the output is
* low. It is dynamic and keeps its level for the high half period only.
Nslave_tn hold clk_n sample vss nmos_lvt nfin=1 l=21n $ small load on the clocks
Nslave_tp hold clk_p sample vdd pmos_lvt nfin=1 l=21n

* GATE
Ngate_na out_n clk_p stack vss nmos_lvt nfin=4 l=21n $ stack sized for equal edges
Ngate_nb stack hold vss vss nmos_lvt nfin=4 l=21n
Ngate_pa out_n clk_p vdd vdd pmos_lvt nfin=3 l=21n
Ngate_pb out_n hold vdd vdd pmos_lvt nfin=3 l=21n
Nout_n out_p out_n vss vss nmos_lvt nfin=2 l=21n $ drives the buffer's first stage
Nout_p out_p out_n vdd vdd pmos_lvt nfin=3 l=21n

* WIRE LOADS
Cw_enable_b enable_b vss {0.15f*wire}
Cw_master master vss {0.15f*wire}
Cw_keep_n keep_n vss {0.15f*wire}
Cw_keep_p keep_p vss {0.15f*wire}
Cw_sample sample vss {0.15f*wire}
Cw_hold hold vss {0.15f*wire}
Cw_stack stack vss {0.15f*wire}
.ends clkgate

.subckt refbuf in dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 out out_direct vdd vss

* INPUT
Ninput_n in_b in vss vss nmos_lvt nfin=4 l=21n
Ninput_p in_b in vdd vdd pmos_lvt nfin=6 l=21n
Ndirect_n out_direct in_b vss vss nmos_lvt nfin=4 l=21n $ loop logic clock and monitor window
Ndirect_p out_direct in_b vdd vdd pmos_lvt nfin=6 l=21n

* RUN LATCH
* run rises with ref_in and falls once ref_in is low and out has fired, so
* a ramp that outlasts the high half of ref_in still finishes.
Nrise_p run in_b vdd vdd pmos_lvt nfin=12 l=21n $ sets run within one gate delay of ref_in
Nkeep_p run run_b stack_p vdd pmos_lvt nfin=4 l=21n
Nwait_p stack_p out vdd vdd pmos_lvt nfin=4 l=21n
Nfall_n run in_b stack_n vss nmos_lvt nfin=8 l=21n
Nclear_n stack_n run_b vss vss nmos_lvt nfin=4 l=21n
Nend_n stack_n out vss vss nmos_lvt nfin=8 l=21n
Nrun_n run_b run vss vss nmos_lvt nfin=2 l=21n
Nrun_p run_b run vdd vdd pmos_lvt nfin=2 l=21n
* The ramp devices hang on their own inverter, because the code inputs
* couple into run through the pass gates and run is held only weakly.
Ndrive_n run_drive run_b vss vss nmos_lvt nfin=8 l=21n
Ndrive_p run_drive run_b vdd vdd pmos_lvt nfin=12 l=21n

* RAMP
* The ramp falls through Rtail, so its slope follows rscale and cscale more
* than the devices. Rtail sets the span (1530 ps needed at the fast corner).
Ndischarge ramp run_drive tail vss nmos_lvt nfin=32 l=21n $ on-resistance small beside Rtail
Nprecharge ramp run_drive vdd vdd pmos_lvt nfin=144 l=21n $ settles 0.9 pF within 0.7 ns at ss
Rtail tail vss {3.8k*rscale}
Cbase ramp vss {30f*cscale}

* CODE LATCHES
* The pass gates are open while run is low and the ramp is precharged, so a
* code change during a long ramp waits for its end. held is a dynamic node
* for at most one period.
Npass7_n dtc7 run_b held7 vss nmos_lvt nfin=1 l=21n
Npass7_p dtc7 run held7 vdd pmos_lvt nfin=1 l=21n
Npass6_n dtc6 run_b held6 vss nmos_lvt nfin=1 l=21n
Npass6_p dtc6 run held6 vdd pmos_lvt nfin=1 l=21n
Npass5_n dtc5 run_b held5 vss nmos_lvt nfin=1 l=21n
Npass5_p dtc5 run held5 vdd pmos_lvt nfin=1 l=21n
Npass4_n dtc4 run_b held4 vss nmos_lvt nfin=1 l=21n
Npass4_p dtc4 run held4 vdd pmos_lvt nfin=1 l=21n
Npass3_n dtc3 run_b held3 vss nmos_lvt nfin=1 l=21n
Npass3_p dtc3 run held3 vdd pmos_lvt nfin=1 l=21n
Npass2_n dtc2 run_b held2 vss nmos_lvt nfin=1 l=21n
Npass2_p dtc2 run held2 vdd pmos_lvt nfin=1 l=21n
Npass1_n dtc1 run_b held1 vss nmos_lvt nfin=1 l=21n
Npass1_p dtc1 run held1 vdd pmos_lvt nfin=1 l=21n
Npass0_n dtc0 run_b held0 vss nmos_lvt nfin=1 l=21n
Npass0_p dtc0 run held0 vdd pmos_lvt nfin=1 l=21n

* SWITCH DRIVERS
* Drivers scale with their switches, so the kick of the ramp on an on
* switch's gate is the same share for every bit.
Ngate7_n gate7 held7 vss vss nmos_lvt nfin=16 l=21n
Ngate7_p gate7 held7 vdd vdd pmos_lvt nfin=16 l=21n
Ngate6_n gate6 held6 vss vss nmos_lvt nfin=8 l=21n
Ngate6_p gate6 held6 vdd vdd pmos_lvt nfin=8 l=21n
Ngate5_n gate5 held5 vss vss nmos_lvt nfin=4 l=21n
Ngate5_p gate5 held5 vdd vdd pmos_lvt nfin=4 l=21n
Ngate4_n gate4 held4 vss vss nmos_lvt nfin=2 l=21n
Ngate4_p gate4 held4 vdd vdd pmos_lvt nfin=2 l=21n
Ngate3_n gate3 held3 vss vss nmos_lvt nfin=1 l=21n
Ngate3_p gate3 held3 vdd vdd pmos_lvt nfin=1 l=21n
Ngate2_n gate2 held2 vss vss nmos_lvt nfin=1 l=21n
Ngate2_p gate2 held2 vdd vdd pmos_lvt nfin=1 l=21n
Ngate1_n gate1 held1 vss vss nmos_lvt nfin=1 l=21n
Ngate1_p gate1 held1 vdd vdd pmos_lvt nfin=1 l=21n
Ngate0_n gate0 held0 vss vss nmos_lvt nfin=1 l=21n
Ngate0_p gate0 held0 vdd vdd pmos_lvt nfin=1 l=21n

* CAPACITOR BANK
* Series PMOS switches: a set bit (gate low) hangs its capacitor on the ramp.
* Switch fins are 7 times the bit weight, so every bit lags the ramp alike.
Nswitch7 ramp gate7 top7 vdd pmos_lvt nfin=896 l=21n
Nswitch6 ramp gate6 top6 vdd pmos_lvt nfin=448 l=21n
Nswitch5 ramp gate5 top5 vdd pmos_lvt nfin=224 l=21n
Nswitch4 ramp gate4 top4 vdd pmos_lvt nfin=112 l=21n
Nswitch3 ramp gate3 top3 vdd pmos_lvt nfin=56 l=21n
Nswitch2 ramp gate2 top2 vdd pmos_lvt nfin=28 l=21n
Nswitch1 ramp gate1 top1 vdd pmos_lvt nfin=14 l=21n
Nswitch0 ramp gate0 top0 vdd pmos_lvt nfin=7 l=21n
* An off capacitor is parked at vss. A floating one leaks into the ramp by
* its last voltage (7 ps of memory at ss). Parked at vdd, the off switches
* leak into the ramp with no gate drive to spare, which bowed the span by
* 1.3% at ss.
Npark7 top7 gate7 vss vss nmos_lvt nfin=16 l=21n $ empties 0.37 pF within the low half at ss
Npark6 top6 gate6 vss vss nmos_lvt nfin=8 l=21n
Npark5 top5 gate5 vss vss nmos_lvt nfin=4 l=21n
Npark4 top4 gate4 vss vss nmos_lvt nfin=2 l=21n
Npark3 top3 gate3 vss vss nmos_lvt nfin=1 l=21n
Npark2 top2 gate2 vss vss nmos_lvt nfin=1 l=21n
Npark1 top1 gate1 vss vss nmos_lvt nfin=1 l=21n
Npark0 top0 gate0 vss vss nmos_lvt nfin=1 l=21n
* Units of 2.4 fF, trimmed for the wire and the park devices that do not
* scale with the bit (DNL at the major transitions within 0.08 LSB).
Cbank7 top7 vss {307.5f*cscale}
Cbank6 top6 vss {153.7f*cscale}
Cbank5 top5 vss {76.82f*cscale}
Cbank4 top4 vss {38.37f*cscale}
Cbank3 top3 vss {19.15f*cscale}
Cbank2 top2 vss {9.47f*cscale}
Cbank1 top1 vss {4.67f*cscale}
Cbank0 top0 vss {2.32f*cscale}

* OUTPUT
Nsharp_n sharp ramp vss vss nmos_lvt nfin=2 l=21n $ threshold raised for switch overdrive
Nsharp_p sharp ramp vdd vdd pmos_lvt nfin=8 l=21n
* out is held low while the ramp is precharged, because a capacitor switched
* in then pulls the ramp below the first inverter's threshold.
Nmid_na mid sharp mid_stack vss nmos_lvt nfin=4 l=21n $ light load on sharp
Nmid_nb mid_stack run_drive vss vss nmos_lvt nfin=4 l=21n
Nmid_pa mid sharp vdd vdd pmos_lvt nfin=3 l=21n
Nmid_pb mid run_drive vdd vdd pmos_lvt nfin=3 l=21n
Nout_n out mid vss vss nmos_lvt nfin=6 l=21n $ latch clock and the run latch
Nout_p out mid vdd vdd pmos_lvt nfin=8 l=21n

* WIRE LOADS
Cw_in_b in_b vss {0.15f*wire}
Cw_run run vss {0.15f*wire}
Cw_run_b run_b vss {0.15f*wire}
Cw_run_drive run_drive vss {0.15f*wire}
Cw_stack_p stack_p vss {0.15f*wire}
Cw_stack_n stack_n vss {0.15f*wire}
Cw_ramp ramp vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_sharp sharp vss {0.15f*wire}
Cw_mid mid vss {0.15f*wire}
Cw_mid_stack mid_stack vss {0.15f*wire}
Cw_held7 held7 vss {0.15f*wire}
Cw_held6 held6 vss {0.15f*wire}
Cw_held5 held5 vss {0.15f*wire}
Cw_held4 held4 vss {0.15f*wire}
Cw_held3 held3 vss {0.15f*wire}
Cw_held2 held2 vss {0.15f*wire}
Cw_held1 held1 vss {0.15f*wire}
Cw_held0 held0 vss {0.15f*wire}
Cw_gate7 gate7 vss {0.15f*wire}
Cw_gate6 gate6 vss {0.15f*wire}
Cw_gate5 gate5 vss {0.15f*wire}
Cw_gate4 gate4 vss {0.15f*wire}
Cw_gate3 gate3 vss {0.15f*wire}
Cw_gate2 gate2 vss {0.15f*wire}
Cw_gate1 gate1 vss {0.15f*wire}
Cw_gate0 gate0 vss {0.15f*wire}
Cw_top7 top7 vss {0.15f*wire}
Cw_top6 top6 vss {0.15f*wire}
Cw_top5 top5 vss {0.15f*wire}
Cw_top4 top4 vss {0.15f*wire}
Cw_top3 top3 vss {0.15f*wire}
Cw_top2 top2 vss {0.15f*wire}
Cw_top1 top1 vss {0.15f*wire}
Cw_top0 top0 vss {0.15f*wire}
.ends refbuf

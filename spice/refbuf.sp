.subckt refbuf in dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 out vdd vss

* CODE INPUTS
Ncode6n gate6 dtc6 vss vss nmos_lvt nfin=2 l=21n $ drives 192 switch fins
Ncode6p gate6 dtc6 vdd vdd pmos_lvt nfin=2 l=21n
Ncode5n gate5 dtc5 vss vss nmos_lvt nfin=2 l=21n $ drives 96 switch fins
Ncode5p gate5 dtc5 vdd vdd pmos_lvt nfin=2 l=21n
Ncode4n gate4 dtc4 vss vss nmos_lvt nfin=1 l=21n $ minimum, code settles within a period
Ncode4p gate4 dtc4 vdd vdd pmos_lvt nfin=1 l=21n
Ncode3n gate3 dtc3 vss vss nmos_lvt nfin=1 l=21n
Ncode3p gate3 dtc3 vdd vdd pmos_lvt nfin=1 l=21n
Ncode2n gate2 dtc2 vss vss nmos_lvt nfin=1 l=21n
Ncode2p gate2 dtc2 vdd vdd pmos_lvt nfin=1 l=21n
Ncode1n gate1 dtc1 vss vss nmos_lvt nfin=1 l=21n
Ncode1p gate1 dtc1 vdd vdd pmos_lvt nfin=1 l=21n
Ncode0n gate0 dtc0 vss vss nmos_lvt nfin=1 l=21n
Ncode0p gate0 dtc0 vdd vdd pmos_lvt nfin=1 l=21n

* RAMP DRIVER
* The ramp falls through Rtail, so its slope follows rscale and cscale more
* than the devices. Rtail sets the span (306 ps needed at the fast corner).
Ndrive_n ramp in tail vss nmos_lvt nfin=8 l=21n $ on-resistance small beside Rtail
Ndrive_p ramp in vdd vdd pmos_lvt nfin=24 l=21n $ full precharge of 0.3 pF within the low phase at ss
Rtail tail vss {2.9k*rscale}
* The fixed load narrows the range of ramp slopes over the codes, because the
* first inverter's delay grows with the square root of the ramp time.
Cbase ramp vss {60f*cscale}

* CAPACITOR BANK
* Series PMOS switches: a set bit (gate low) hangs its capacitor on the ramp.
* An off capacitor floats behind its switch and never swings, so the delay
* keeps no memory of earlier codes. Switch fins follow the capacitor, because
* their junctions count with it.
Nswitch6 ramp gate6 top6 vdd pmos_lvt nfin=192 l=21n $ 3 fins per fF keeps the switch lag small
Nswitch5 ramp gate5 top5 vdd pmos_lvt nfin=96 l=21n
Nswitch4 ramp gate4 top4 vdd pmos_lvt nfin=48 l=21n
Nswitch3 ramp gate3 top3 vdd pmos_lvt nfin=24 l=21n
Nswitch2 ramp gate2 top2 vdd pmos_lvt nfin=12 l=21n
Nswitch1 ramp gate1 top1 vdd pmos_lvt nfin=6 l=21n
Nswitch0 ramp gate0 top0 vdd pmos_lvt nfin=3 l=21n
* Each unit is trimmed by -0.18 fF for its own wire and junction load, and the
* MSB gets +0.7 fF for the lag of its larger switch.
Cbank6 top6 vss {64.52f*cscale}
Cbank5 top5 vss {31.92f*cscale}
Cbank4 top4 vss {15.82f*cscale}
Cbank3 top3 vss {7.82f*cscale}
Cbank2 top2 vss {3.82f*cscale}
Cbank1 top1 vss {1.82f*cscale}
Cbank0 top0 vss {0.82f*cscale}

* BLEEDERS
* An off capacitor has no DC path, and the operating point then fails to
* converge. At 1 Gohm the time constant stays above 1 us.
Rbleed6 top6 vss {1G*rscale}
Rbleed5 top5 vss {1G*rscale}
Rbleed4 top4 vss {1G*rscale}
Rbleed3 top3 vss {1G*rscale}
Rbleed2 top2 vss {1G*rscale}
Rbleed1 top1 vss {1G*rscale}
Rbleed0 top0 vss {1G*rscale}

* OUTPUT
Nsharp_n sharp ramp vss vss nmos_lvt nfin=2 l=21n $ threshold raised for switch overdrive
Nsharp_p sharp ramp vdd vdd pmos_lvt nfin=8 l=21n
Nmid_n mid sharp vss vss nmos_lvt nfin=2 l=21n $ light load on sharp
Nmid_p mid sharp vdd vdd pmos_lvt nfin=3 l=21n
Nout_n out mid vss vss nmos_lvt nfin=4 l=21n $ latch clock and logic bridge
Nout_p out mid vdd vdd pmos_lvt nfin=6 l=21n

* WIRE LOADS
Cw_ramp ramp vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_sharp sharp vss {0.15f*wire}
Cw_mid mid vss {0.15f*wire}
Cw_top6 top6 vss {0.15f*wire}
Cw_top5 top5 vss {0.15f*wire}
Cw_top4 top4 vss {0.15f*wire}
Cw_top3 top3 vss {0.15f*wire}
Cw_top2 top2 vss {0.15f*wire}
Cw_top1 top1 vss {0.15f*wire}
Cw_top0 top0 vss {0.15f*wire}
Cw_gate6 gate6 vss {0.15f*wire}
Cw_gate5 gate5 vss {0.15f*wire}
Cw_gate4 gate4 vss {0.15f*wire}
Cw_gate3 gate3 vss {0.15f*wire}
Cw_gate2 gate2 vss {0.15f*wire}
Cw_gate1 gate1 vss {0.15f*wire}
Cw_gate0 gate0 vss {0.15f*wire}
.ends refbuf

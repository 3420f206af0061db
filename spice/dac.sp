.subckt dac code7 code6 code5 code4 code3 code2 code1 code0 ibias iout vdd vss

* INPUT BUFFERS
* select is low while its bit is set, which turns the PMOS switch on.
Ncode7_p select7 code7 vdd vdd pmos_lvt nfin=8 l=21n      $ sized to the switch gate
Ncode7_n select7 code7 vss vss nmos_lvt nfin=8 l=21n
Ncode6_p select6 code6 vdd vdd pmos_lvt nfin=4 l=21n
Ncode6_n select6 code6 vss vss nmos_lvt nfin=4 l=21n
Ncode5_p select5 code5 vdd vdd pmos_lvt nfin=2 l=21n
Ncode5_n select5 code5 vss vss nmos_lvt nfin=2 l=21n
Ncode4_p select4 code4 vdd vdd pmos_lvt nfin=2 l=21n
Ncode4_n select4 code4 vss vss nmos_lvt nfin=2 l=21n
Ncode3_p select3 code3 vdd vdd pmos_lvt nfin=2 l=21n
Ncode3_n select3 code3 vss vss nmos_lvt nfin=2 l=21n
Ncode2_p select2 code2 vdd vdd pmos_lvt nfin=2 l=21n
Ncode2_n select2 code2 vss vss nmos_lvt nfin=2 l=21n
Ncode1_p select1 code1 vdd vdd pmos_lvt nfin=2 l=21n
Ncode1_n select1 code1 vss vss nmos_lvt nfin=2 l=21n
Ncode0_p select0 code0 vdd vdd pmos_lvt nfin=2 l=21n
Ncode0_n select0 code0 vss vss nmos_lvt nfin=2 l=21n

* CELLS
* Each source mirrors the bias diode (40 fins, l=84n), so a unit of 14 fins
* carries 0.35 times the bias current, 31 uA at tt. Full scale (7.8 mA at tt)
* is about 35% of the header current. A smaller DAC leaves the top bands of the
* fast corner without their 20% overlap.
Nsource7 cell7 ibias vdd vdd pmos_lvt nfin=1792 l=84n    $ 128 units, 2x length for flicker
Nswitch7 iout select7 cell7 vdd pmos_lvt nfin=1792 l=21n    $ small drop, only 0.2 V above vring
Nsource6 cell6 ibias vdd vdd pmos_lvt nfin=896 l=84n
Nswitch6 iout select6 cell6 vdd pmos_lvt nfin=896 l=21n
Nsource5 cell5 ibias vdd vdd pmos_lvt nfin=448 l=84n
Nswitch5 iout select5 cell5 vdd pmos_lvt nfin=448 l=21n
Nsource4 cell4 ibias vdd vdd pmos_lvt nfin=224 l=84n
Nswitch4 iout select4 cell4 vdd pmos_lvt nfin=224 l=21n
Nsource3 cell3 ibias vdd vdd pmos_lvt nfin=112 l=84n
Nswitch3 iout select3 cell3 vdd pmos_lvt nfin=112 l=21n
Nsource2 cell2 ibias vdd vdd pmos_lvt nfin=56 l=84n
Nswitch2 iout select2 cell2 vdd pmos_lvt nfin=56 l=21n
Nsource1 cell1 ibias vdd vdd pmos_lvt nfin=28 l=84n
Nswitch1 iout select1 cell1 vdd pmos_lvt nfin=28 l=21n
Nsource0 cell0 ibias vdd vdd pmos_lvt nfin=14 l=84n    $ one unit, 14 fins
Nswitch0 iout select0 cell0 vdd pmos_lvt nfin=14 l=21n

* WIRE LOADS
Cw_select7 select7 vss {0.15f*wire}
Cw_select6 select6 vss {0.15f*wire}
Cw_select5 select5 vss {0.15f*wire}
Cw_select4 select4 vss {0.15f*wire}
Cw_select3 select3 vss {0.15f*wire}
Cw_select2 select2 vss {0.15f*wire}
Cw_select1 select1 vss {0.15f*wire}
Cw_select0 select0 vss {0.15f*wire}
Cw_cell7 cell7 vss {0.15f*wire}
Cw_cell6 cell6 vss {0.15f*wire}
Cw_cell5 cell5 vss {0.15f*wire}
Cw_cell4 cell4 vss {0.15f*wire}
Cw_cell3 cell3 vss {0.15f*wire}
Cw_cell2 cell2 vss {0.15f*wire}
Cw_cell1 cell1 vss {0.15f*wire}
Cw_cell0 cell0 vss {0.15f*wire}
.ends dac

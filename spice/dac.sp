.subckt dac code7 code6 code5 code4 code3 code2 code1 code0 ibias iout vdd vss

* INPUT BUFFERS
* select is low while its bit is set, which turns the PMOS switch on.
Ncode7_p select7 code7 vdd vdd pmos_lvt nfin=20 l=21n      $ sized to the switch gate, 2048 fins
Ncode7_n select7 code7 vss vss nmos_lvt nfin=20 l=21n
Ncode6_p select6 code6 vdd vdd pmos_lvt nfin=10 l=21n
Ncode6_n select6 code6 vss vss nmos_lvt nfin=10 l=21n
Ncode5_p select5 code5 vdd vdd pmos_lvt nfin=5 l=21n
Ncode5_n select5 code5 vss vss nmos_lvt nfin=5 l=21n
Ncode4_p select4 code4 vdd vdd pmos_lvt nfin=3 l=21n
Ncode4_n select4 code4 vss vss nmos_lvt nfin=3 l=21n
Ncode3_p select3 code3 vdd vdd pmos_lvt nfin=2 l=21n
Ncode3_n select3 code3 vss vss nmos_lvt nfin=2 l=21n
Ncode2_p select2 code2 vdd vdd pmos_lvt nfin=2 l=21n
Ncode2_n select2 code2 vss vss nmos_lvt nfin=2 l=21n
Ncode1_p select1 code1 vdd vdd pmos_lvt nfin=2 l=21n
Ncode1_n select1 code1 vss vss nmos_lvt nfin=2 l=21n
Ncode0_p select0 code0 vdd vdd pmos_lvt nfin=2 l=21n
Ncode0_n select0 code0 vss vss nmos_lvt nfin=2 l=21n

* CELLS
* Each unit is a rail-switched PMOS and an ideal resistor from vdd to iout, so no
* bias noise enters, and the resistor takes most of the drop, which keeps the
* switch's flicker low. Bit k is 2^k exact copies of bit 0. ibias is unused.
Nswitch7 cell7 select7 vdd vdd pmos_lvt nfin=2048 l=42n    $ 128 units, full scale 0.46 of the header conductance
Runit7 cell7 iout {28*rscale}
Nswitch6 cell6 select6 vdd vdd pmos_lvt nfin=1024 l=42n
Runit6 cell6 iout {56*rscale}
Nswitch5 cell5 select5 vdd vdd pmos_lvt nfin=512 l=42n
Runit5 cell5 iout {112*rscale}
Nswitch4 cell4 select4 vdd vdd pmos_lvt nfin=256 l=42n
Runit4 cell4 iout {224*rscale}
Nswitch3 cell3 select3 vdd vdd pmos_lvt nfin=128 l=42n
Runit3 cell3 iout {448*rscale}
Nswitch2 cell2 select2 vdd vdd pmos_lvt nfin=64 l=42n
Runit2 cell2 iout {896*rscale}
Nswitch1 cell1 select1 vdd vdd pmos_lvt nfin=32 l=42n
Runit1 cell1 iout {1792*rscale}
Nswitch0 cell0 select0 vdd vdd pmos_lvt nfin=16 l=42n    $ 590 ohm at tt, 14% of the unit, 2x length for flicker
Runit0 cell0 iout {3584*rscale}    $ 4.2 kohm with the switch, 47 uA into 0.5 V at tt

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

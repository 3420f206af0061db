.subckt outbuf in_p in_n out_p out_n vdd vss

* FIRST STAGE
Nfirst_np mid_n in_p vss vss nmos_lvt nfin=6 l=21n $ fan-out of about 9 into the last stage
Nfirst_pp mid_n in_p vdd vdd pmos_lvt nfin=7 l=21n
Nfirst_nn mid_p in_n vss vss nmos_lvt nfin=6 l=21n
Nfirst_pn mid_p in_n vdd vdd pmos_lvt nfin=7 l=21n

* CROSS COUPLING
* Small inverters tie the two sides together and pull their crossings into
* line, so the one-gate skew between the gate's outputs does not reach the load.
Ncouple_np mid_p mid_n vss vss nmos_lvt nfin=2 l=21n $ a third of the first stage
Ncouple_pp mid_p mid_n vdd vdd pmos_lvt nfin=2 l=21n
Ncouple_nn mid_n mid_p vss vss nmos_lvt nfin=2 l=21n
Ncouple_pn mid_n mid_p vdd vdd pmos_lvt nfin=2 l=21n

* OUTPUT STAGE
Nlast_np out_p mid_n vss vss nmos_lvt nfin=24 l=21n $ 50 fF load in about 15 ps
Nlast_pp out_p mid_n vdd vdd pmos_lvt nfin=28 l=21n $ weaker PMOS per fin
Nlast_nn out_n mid_p vss vss nmos_lvt nfin=24 l=21n
Nlast_pn out_n mid_p vdd vdd pmos_lvt nfin=28 l=21n

* WIRE LOADS
Cw_mid_p mid_p vss {0.15f*wire}
Cw_mid_n mid_n vss {0.15f*wire}
.ends outbuf

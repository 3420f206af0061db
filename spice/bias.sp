.subckt bias en fast ibias vdd vss

* INPUT BUFFERS
Nen_p en_b en vdd vdd pmos_lvt nfin=2 l=21n
Nen_n en_b en vss vss nmos_lvt nfin=2 l=21n
Nfast_p fast_b fast vdd vdd pmos_lvt nfin=2 l=21n
Nfast_n fast_b fast vss vss nmos_lvt nfin=2 l=21n
Nfast_on_p fast_on fast_b vdd vdd pmos_lvt nfin=2 l=21n
Nfast_on_n fast_on fast_b vss vss nmos_lvt nfin=2 l=21n

* BETA MULTIPLIER
* The degeneration is a triode NMOS, not a resistor, so the current follows
* process, supply and temperature as the ring header does, and the DAC keeps
* its share of the ring current at every corner.
Nref core_n core_n vss vss nmos_lvt nfin=4 l=42n
Nratio core_p core_n core_s vss nmos_lvt nfin=16 l=42n    $ 4:1 density ratio
Ndegen core_s vdd vss vss nmos_lvt nfin=8 l=84n         $ 100 uA at tt, 62 at ss, 160 at ff
Nmirror core_n core_p vdd vdd pmos_lvt nfin=40 l=84n
Ndiode core_p core_p vdd vdd pmos_lvt nfin=40 l=84n     $ reference for the DAC cells, 2.4 uA a fin

* START-UP AND ENABLE
Nstart core_n en_b vdd vdd pmos_lvt nfin=1 l=42n        $ start-up kick, on while enabled
Ndisable core_n en_b vss vss nmos_lvt nfin=1 l=21n

* FILTER
* The DAC gates leak about 5 nA (8 nA at ss), so the resistor is kept at 1 Mohm
* and the DC drop across it stays under 10 mV. The bias current is sized for the
* start-up slew of Cfilter, not for noise.
Rfilter core_p ibias {1Meg*rscale}                      $ 11 kHz with Cfilter, 18 kHz at ff
Cfilter ibias vdd {14p*cscale}
* The bypass is a full transmission gate, because ibias starts at vdd, where
* only the PMOS conducts, and settles near 0.3 V, where only the NMOS does.
Nbypass_p core_p fast_b ibias vdd pmos_lvt nfin=16 l=21n  $ slews Cfilter down from vdd
Nbypass_n core_p fast_on ibias vss nmos_lvt nfin=64 l=21n  $ 1 kohm near 0.3 V at ss

* WIRE LOADS
Cw_en_b en_b vss {0.15f*wire}
Cw_fast_b fast_b vss {0.15f*wire}
Cw_fast_on fast_on vss {0.15f*wire}
Cw_core_n core_n vss {0.15f*wire}
Cw_core_p core_p vss {0.15f*wire}
Cw_core_s core_s vss {0.15f*wire}
.ends bias

.subckt ring band3 band2 band1 band0 vring osc_p osc_n vdd vss

* HEADER
* An ideal resistor feeds the ring rather than a PMOS, so the feed adds thermal
* noise only and no flicker. It also holds vring near 0.5 V at every corner,
* which narrows the corner spread and keeps the ring's power up at ss.
Rheader vdd vring {7.5*rscale}    $ 0.2 V drop, about 26 mA at tt

* STAGE 1
* The loop closes with a twist (n4 drives p1), so four inverting stages oscillate.
Nmain1p_p p1 n4 vring vdd pmos_lvt nfin=2200 l=42n    $ sized to the power row, 2x length for flicker
Nmain1p_n p1 n4 vss vss nmos_lvt nfin=2200 l=42n    $ equal fins, ASAP7 PMOS and NMOS match
Nmain1n_p n1 p4 vring vdd pmos_lvt nfin=2200 l=42n
Nmain1n_n n1 p4 vss vss nmos_lvt nfin=2200 l=42n
Nhold1p_p p1 n1 vring vdd pmos_lvt nfin=1100 l=42n    $ half the main drive holds antiphase
Nhold1p_n p1 n1 vss vss nmos_lvt nfin=1100 l=42n
Nhold1n_p n1 p1 vring vdd pmos_lvt nfin=1100 l=42n
Nhold1n_n n1 p1 vss vss nmos_lvt nfin=1100 l=42n

* STAGE 2
Nmain2p_p p2 p1 vring vdd pmos_lvt nfin=2200 l=42n
Nmain2p_n p2 p1 vss vss nmos_lvt nfin=2200 l=42n
Nmain2n_p n2 n1 vring vdd pmos_lvt nfin=2200 l=42n
Nmain2n_n n2 n1 vss vss nmos_lvt nfin=2200 l=42n
Nhold2p_p p2 n2 vring vdd pmos_lvt nfin=1100 l=42n
Nhold2p_n p2 n2 vss vss nmos_lvt nfin=1100 l=42n
Nhold2n_p n2 p2 vring vdd pmos_lvt nfin=1100 l=42n
Nhold2n_n n2 p2 vss vss nmos_lvt nfin=1100 l=42n

* STAGE 3
Nmain3p_p p3 p2 vring vdd pmos_lvt nfin=2200 l=42n
Nmain3p_n p3 p2 vss vss nmos_lvt nfin=2200 l=42n
Nmain3n_p n3 n2 vring vdd pmos_lvt nfin=2200 l=42n
Nmain3n_n n3 n2 vss vss nmos_lvt nfin=2200 l=42n
Nhold3p_p p3 n3 vring vdd pmos_lvt nfin=1100 l=42n
Nhold3p_n p3 n3 vss vss nmos_lvt nfin=1100 l=42n
Nhold3n_p n3 p3 vring vdd pmos_lvt nfin=1100 l=42n
Nhold3n_n n3 p3 vss vss nmos_lvt nfin=1100 l=42n

* STAGE 4
Nmain4p_p p4 p3 vring vdd pmos_lvt nfin=2200 l=42n
Nmain4p_n p4 p3 vss vss nmos_lvt nfin=2200 l=42n
Nmain4n_p n4 n3 vring vdd pmos_lvt nfin=2200 l=42n
Nmain4n_n n4 n3 vss vss nmos_lvt nfin=2200 l=42n
Nhold4p_p p4 n4 vring vdd pmos_lvt nfin=1100 l=42n
Nhold4p_n p4 n4 vss vss nmos_lvt nfin=1100 l=42n
Nhold4n_p n4 p4 vring vdd pmos_lvt nfin=1100 l=42n
Nhold4n_n n4 p4 vss vss nmos_lvt nfin=1100 l=42n

* BAND
* Each bit drives the shorted source and drain of a PMOS capacitor pair. With
* tune at vdd the channel is inverted over most of the vring swing. A set bit
* pulls tune to vss and removes that capacitance, so a higher band runs faster.
* Bit 3 loads stage 1 and bits 2 to 0 load stage 3, which keeps the output stage
* free of band load.
Nband3_p tune3 band3 vdd vdd pmos_lvt nfin=100 l=21n    $ channel charge of p and n cancels on tune
Nband3_n tune3 band3 vss vss nmos_lvt nfin=50 l=21n
Nvar3p tune3 p1 tune3 vdd pmos_lvt nfin=16704 l=100n    $ eight units
Nvar3n tune3 n1 tune3 vdd pmos_lvt nfin=16704 l=100n
Nband2_p tune2 band2 vdd vdd pmos_lvt nfin=50 l=21n
Nband2_n tune2 band2 vss vss nmos_lvt nfin=25 l=21n
Nvar2p tune2 p3 tune2 vdd pmos_lvt nfin=8352 l=100n    $ four units
Nvar2n tune2 n3 tune2 vdd pmos_lvt nfin=8352 l=100n
Nband1_p tune1 band1 vdd vdd pmos_lvt nfin=26 l=21n
Nband1_n tune1 band1 vss vss nmos_lvt nfin=13 l=21n
Nvar1p tune1 p3 tune1 vdd pmos_lvt nfin=4176 l=100n    $ two units
Nvar1n tune1 n3 tune1 vdd pmos_lvt nfin=4176 l=100n
Nband0_p tune0 band0 vdd vdd pmos_lvt nfin=13 l=21n
Nband0_n tune0 band0 vss vss nmos_lvt nfin=6 l=21n
Nvar0p tune0 p3 tune0 vdd pmos_lvt nfin=2088 l=100n    $ one unit of 2088 fins, band 0 under 3.4 GHz at every crossing
Nvar0n tune0 n3 tune0 vdd pmos_lvt nfin=2088 l=100n

* FIXED LOAD
* This PMOS capacitor to vdd loses capacitance as vring rises, which raises the
* DAC gain in the top bands and narrows their steps.
Nfixed_p vdd p2 vdd vdd pmos_lvt nfin=4400 l=100n    $ top band near 5.9 GHz at ss
Nfixed_n vdd n2 vdd vdd pmos_lvt nfin=4400 l=100n

* OUTPUT
* Inverters on vdd restore the vring swing to full rail. The weak cross-coupled
* pair holds osc_p and osc_n complementary, which keeps the duty cycle near 50%.
Nout_p_n osc_p n4 vss vss nmos_lvt nfin=6 l=21n      $ NMOS 2x, the input high is only vring
Nout_p_p osc_p n4 vdd vdd pmos_lvt nfin=3 l=21n      $ drives a few fF of clock inputs
Nout_n_n osc_n p4 vss vss nmos_lvt nfin=6 l=21n
Nout_n_p osc_n p4 vdd vdd pmos_lvt nfin=3 l=21n
Nlevel_p_n osc_p osc_n vss vss nmos_lvt nfin=2 l=21n    $ a third of the output drive
Nlevel_p_p osc_p osc_n vdd vdd pmos_lvt nfin=2 l=21n
Nlevel_n_n osc_n osc_p vss vss nmos_lvt nfin=2 l=21n
Nlevel_n_p osc_n osc_p vdd vdd pmos_lvt nfin=2 l=21n

* WIRE LOADS
Cw_p1 p1 vss {0.15f*wire}
Cw_n1 n1 vss {0.15f*wire}
Cw_p2 p2 vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
Cw_p3 p3 vss {0.15f*wire}
Cw_n3 n3 vss {0.15f*wire}
Cw_p4 p4 vss {0.15f*wire}
Cw_n4 n4 vss {0.15f*wire}
Cw_tune3 tune3 vss {0.15f*wire}
Cw_tune2 tune2 vss {0.15f*wire}
Cw_tune1 tune1 vss {0.15f*wire}
Cw_tune0 tune0 vss {0.15f*wire}
.ends ring

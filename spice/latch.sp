.subckt latch clk inp inn q qb vdd vss dvt_inp=0 dvt_inn=0

* INPUT BUFFER
* Only the buffer hangs on inp, so the kickback of the wide input pair lands
* on sample and not on the divider output.
Nbuffer_n1 buffer_mid inp vss vss nmos_lvt nfin=1 l=21n $ small load on the divider output
Nbuffer_p1 buffer_mid inp vdd vdd pmos_lvt nfin=1 l=21n
Nbuffer_n2 sample buffer_mid vss vss nmos_lvt nfin=3 l=21n $ holds sample against the pair's kick
Nbuffer_p2 sample buffer_mid vdd vdd pmos_lvt nfin=3 l=21n

* STRONGARM
Ntail tail clk vss vss nmos_lvt nfin=14 l=21n $ pulls tail to ground within the clock edge
* inn sits at vdd/2, so a low sample is decided by the inn device on half the
* gate drive of a high one. The pair is wide for that slower case.
Ninput_p drain_p sample tail vss nmos_lvt nfin=12 l=21n delvtrand={dvt_inp}
Ninput_n drain_n inn tail vss nmos_lvt nfin=12 l=21n delvtrand={dvt_inn}
Ncross_np sense_p sense_n drain_p vss nmos_lvt nfin=2 l=21n $ light load on the sense nodes
Ncross_nn sense_n sense_p drain_n vss nmos_lvt nfin=2 l=21n
Ncross_pp sense_p sense_n vdd vdd pmos_lvt nfin=2 l=21n
Ncross_pn sense_n sense_p vdd vdd pmos_lvt nfin=2 l=21n
Nreset_p sense_p clk vdd vdd pmos_lvt nfin=2 l=21n $ reset has the whole low phase
Nreset_n sense_n clk vdd vdd pmos_lvt nfin=2 l=21n

* HOLD LATCH
* NAND pair set by a low sense_p and cleared by a low sense_n. Both sense
* nodes are high in reset, so the decision holds for the whole period.
Nset_np q sense_p stack_q vss nmos_lvt nfin=4 l=21n $ stacked pull-down as fast as the pull-up
Nset_nq stack_q qb vss vss nmos_lvt nfin=4 l=21n
Nset_pp q sense_p vdd vdd pmos_lvt nfin=3 l=21n
Nset_pq q qb vdd vdd pmos_lvt nfin=3 l=21n
Nclear_nn qb sense_n stack_qb vss nmos_lvt nfin=4 l=21n
Nclear_nq stack_qb q vss vss nmos_lvt nfin=4 l=21n
Nclear_pn qb sense_n vdd vdd pmos_lvt nfin=3 l=21n
Nclear_pq qb q vdd vdd pmos_lvt nfin=3 l=21n

* WIRE LOADS
Cw_buffer_mid buffer_mid vss {0.15f*wire}
Cw_sample sample vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_drain_p drain_p vss {0.15f*wire}
Cw_drain_n drain_n vss {0.15f*wire}
Cw_sense_p sense_p vss {0.15f*wire}
Cw_sense_n sense_n vss {0.15f*wire}
Cw_stack_q stack_q vss {0.15f*wire}
Cw_stack_qb stack_qb vss {0.15f*wire}
.ends latch

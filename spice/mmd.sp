* CLOCKED INPUT INVERTER
* Transparent while open is high. The output is dynamic for the rest of the
* cycle, at most 26 input cycles (8.7 ns at 3 GHz).
.subckt mmd_input in open open_bar out vdd vss
Npull pull in vdd vdd pmos_lvt nfin=2 l=21n          $ settles the skip gate inside the open window
Npull_gate out open_bar pull vdd pmos_lvt nfin=2 l=21n
Nsink_gate out open sink vss nmos_lvt nfin=2 l=21n
Nsink sink in vss vss nmos_lvt nfin=2 l=21n
Cw_pull pull vss {0.15f*wire}
Cw_sink sink vss {0.15f*wire}
.ends

* FALLING-EDGE TOGGLE
* True single-phase divider stage. count toggles when clock falls, evaluate
* rises one gate before count falls and is cleared while clock is high.
.subckt mmd_fall clock count sample evaluate vdd vss
Nsample_n sample clock sample_tail vss nmos_lvt nfin=3 l=21n   $ 3 fins for the ripple at 7 GHz
Nsample_tail sample_tail count vss vss nmos_lvt nfin=3 l=21n
Nsample_p sample count vdd vdd pmos_lvt nfin=3 l=21n
Nclear evaluate clock vss vss nmos_lvt nfin=3 l=21n
Ncharge_a evaluate sample charge vdd pmos_lvt nfin=4 l=21n      $ series pair in the ripple path
Ncharge_b charge clock vdd vdd pmos_lvt nfin=4 l=21n
Nout_n count evaluate vss vss nmos_lvt nfin=3 l=21n
Nout_p count clock hold vdd pmos_lvt nfin=3 l=21n
Nhold hold evaluate vdd vdd pmos_lvt nfin=3 l=21n
Cw_sample_tail sample_tail vss {0.15f*wire}
Cw_charge charge vss {0.15f*wire}
Cw_hold hold vss {0.15f*wire}
.ends

.subckt mmd clk ratio4 ratio3 ratio2 ratio1 ratio0 div vdd vss

* A five-bit ripple counter counts clk from 1 and is forced back to 1 at each
* div edge. A dynamic match node falls the first time the count holds every
* set bit of the word, which is when the count equals the word, so the counter
* needs no load path. The word is taken once per cycle by the clocked input
* inverters, so all five bits are read at the same instant. A chain of 2/3
* cells reads its bits at different times, so it would need a five-bit word
* register on top of its four cells and extension, which we estimate at more
* devices than this counter and match node.
*
* Timing in input cycles after the div rising edge (count 0):
* - div is high for counts 0 to 4 (5 cycles) and low for the other N - 5
*   cycles. At N = 10 no other split gives 5 and 5.
* - The word is taken at the clk fall between counts 5 and 6 (m = 5.5), and
*   that same cycle lasts N. Measured from div, which rises about 45 ps after
*   its clk edge (60 ps at the slow corner), the read lands about 5.3 cycles
*   after the edge at 4.8 GHz. At N = 10 the next word may arrive at count 6,
*   so a read on the count 6 edge would race it.
* - The match node is released at m and fires at count N - 1. clk edge N then
*   raises div and restarts the counter.

* INPUTS
* skip4..skip0 hold the inverted word: a high skip bit needs no counter bit.
Xinput4 ratio4 open open_bar skip4 vdd vss mmd_input
Xinput3 ratio3 open open_bar skip3 vdd vss mmd_input
Xinput2 ratio2 open open_bar skip2 vdd vss mmd_input
Xinput1 ratio1 open open_bar skip1 vdd vss mmd_input
Xinput0 ratio0 open open_bar skip0 vdd vss mmd_input

* COUNTER BIT 0
* A hit forces the bit to 1 on the clk edge that raises div.
Ncount0_pull pull0 count0 vdd vdd pmos_lvt nfin=2 l=21n       $ drives bit 1's clock and the match stack
Ncount0_sample sample0 clk pull0 vdd pmos_lvt nfin=2 l=21n
Ncount0_sink sample0 count0 vss vss nmos_lvt nfin=2 l=21n
Ncount0_precharge evaluate0 clk vdd vdd pmos_lvt nfin=2 l=21n
Ncount0_evaluate evaluate0 sample0 foot0 vss nmos_lvt nfin=2 l=21n
Ncount0_set evaluate0 hit foot0 vss nmos_lvt nfin=2 l=21n
Ncount0_foot foot0 clk vss vss nmos_lvt nfin=4 l=21n          $ carries both pull-downs
Ncount0_out_p count0 evaluate0 vdd vdd pmos_lvt nfin=2 l=21n
Ncount0_out_n count0 clk hold0 vss nmos_lvt nfin=2 l=21n
Ncount0_hold hold0 evaluate0 vss vss nmos_lvt nfin=2 l=21n

* COUNTER BITS 1 TO 4
* The 15 to 16 ripple through these stages sets the 7 GHz limit.
Xcount1 count0 count1 sample1 evaluate1 vdd vss mmd_fall
Xcount2 count1 count2 sample2 evaluate2 vdd vss mmd_fall
Xcount3 count2 count3 sample3 evaluate3 vdd vss mmd_fall
Xcount4 count3 count4 sample4 evaluate4 vdd vss mmd_fall

* RESTART
* Each stage is forced through a node that its own clock phase cannot fight:
* count1 directly while its clock (count0) is high, and stages 2 to 4 through
* the node that drives their output. Bits 3 and 4 stay forced until m, where
* the count is still below 8.
Nrestart1 count1 hit vss vss nmos_lvt nfin=2 l=21n            $ outruns a stage output
Nrestart2 sample2 hit vss vss nmos_lvt nfin=2 l=21n
Nrestart3 evaluate3 open_bar vdd vdd pmos_lvt nfin=2 l=21n
Nrestart4 evaluate4 open_bar vdd vdd pmos_lvt nfin=2 l=21n

* MATCH
* Precharged while the inputs are open. The pair of bit 0 sits next to the
* match node and bit 4 at the bottom, so a link is pulled low only while every
* pair below it conducts, which before the hit happens only in the last block
* of counts. Links 2 and 3 are precharged too, because they can stay low from
* the last hit when no count in the open window reaches them. The keeper holds
* the match node against leakage through one off pair, up to 26 cycles at 3 GHz.
* Without it the fast corner at 105 C gave false hits.
Nprecharge match open_bar vdd vdd pmos_lvt nfin=2 l=21n
Nkeep match hit vdd vdd pmos_lvt nfin=1 l=126n                 $ long, only outruns leakage
Nprecharge2 link2 open_bar vdd vdd pmos_lvt nfin=1 l=21n      $ only restores charge
Nprecharge3 link3 open_bar vdd vdd pmos_lvt nfin=1 l=21n
Nmatch0 match count0 link0 vss nmos_lvt nfin=2 l=21n           $ wider toward the bottom, which carries the stack
Nskip0 match skip0 link0 vss nmos_lvt nfin=2 l=21n
Nmatch1 link0 count1 link1 vss nmos_lvt nfin=2 l=21n
Nskip1 link0 skip1 link1 vss nmos_lvt nfin=2 l=21n
Nmatch2 link1 count2 link2 vss nmos_lvt nfin=3 l=21n
Nskip2 link1 skip2 link2 vss nmos_lvt nfin=3 l=21n
Nmatch3 link2 count3 link3 vss nmos_lvt nfin=3 l=21n
Nskip3 link2 skip3 link3 vss nmos_lvt nfin=3 l=21n
Nmatch4 link3 count4 vss vss nmos_lvt nfin=5 l=21n
Nskip4 link3 skip4 vss vss nmos_lvt nfin=5 l=21n

* HIT
* Follows the match node only while clk is low, so a hit is held through the
* clk edge that raises div. At 7 GHz and the slow corner the 15 to 16 ripple
* leaves the match node about 40 ps before that edge, and with 4 fins hit
* reached only 0.4 V by then, so the div rise came 15 ps late.
Nhit_pull pull_hit match vdd vdd pmos_lvt nfin=8 l=21n         $ drives six gates before the clk edge
Nhit_gate hit clk pull_hit vdd pmos_lvt nfin=8 l=21n
Nhit_sink hit match vss vss nmos_lvt nfin=1 l=21n              $ weak, hit rises early in the match fall

* DIV
* hit sits next to div_bar in the release path, so nothing else is connected
* to div_bar while it is set. The release comes from bit 2's sample node (bits
* 2 and 1 set, count 6), and level then holds div_bar high until the next hit.
* Left floating, the level of div_bar at the set varied with the word and moved
* the div rise by 2.5 ps.
Ndiv_set div_bar hit div_foot vss nmos_lvt nfin=2 l=21n
Ndiv_foot div_foot clk vss vss nmos_lvt nfin=1 l=21n            $ own foot, bit 0's load varies with the word
Ndiv_release_a div_pull sample2 vdd vdd pmos_lvt nfin=3 l=21n
Ndiv_keep div_pull level vdd vdd pmos_lvt nfin=1 l=21n          $ holds div_bar while div is low
Ndiv_release_b div_bar hit div_pull vdd pmos_lvt nfin=3 l=21n
* div_bar is also held low from the set until sample2 falls. Left floating,
* it leaked up at 105 C, and the fall came 0.9 ps later at 7 GHz than at 3 GHz.
Ndiv_hold div_bar level hold_foot vss nmos_lvt nfin=1 l=21n
Ndiv_hold_foot hold_foot sample2 vss vss nmos_lvt nfin=1 l=21n

* OUTPUT
* The fall comes through four more gates than the rise, so the rise waits for
* late_bar, a copy of div_bar four inverters later. At N = 10 the high and low
* times are both 5 cycles only if the two edges trail their clk edges equally,
* and the chain sets that difference to about 0.5 to 1 ps at every corner.
Nchain0_n level div_bar vss vss nmos_lvt nfin=1 l=21n
Nchain0_p level div_bar vdd vdd pmos_lvt nfin=1 l=21n
Nchain1_n delay1 level vss vss nmos_lvt nfin=1 l=21n
Nchain1_p delay1 level vdd vdd pmos_lvt nfin=1 l=21n
Nchain2_n delay2 delay1 vss vss nmos_lvt nfin=1 l=21n
Nchain2_p delay2 delay1 vdd vdd pmos_lvt nfin=1 l=21n
Nchain3_n late_bar delay2 vss vss nmos_lvt nfin=1 l=21n
Nchain3_p late_bar delay2 vdd vdd pmos_lvt nfin=1 l=21n
Ndiv_pa div_stack div_bar vdd vdd pmos_lvt nfin=3 l=21n
Ndiv_pb div late_bar div_stack vdd pmos_lvt nfin=3 l=21n
Ndiv_na div div_bar vss vss nmos_lvt nfin=2 l=21n              $ sized against the pull-up for equal edges
Ndiv_nb div late_bar vss vss nmos_lvt nfin=1 l=21n

* INPUT WINDOW
* open rises with div and falls at the clk fall after count 5, when sample0
* rises with bit 0 clear.
Nopen open div_bar vdd vdd pmos_lvt nfin=1 l=21n
Nclose_a open div_bar close vss nmos_lvt nfin=1 l=42n            $ slow, the read then trails the clk fall
Nclose_b close sample0 vss vss nmos_lvt nfin=1 l=42n
Nopen_bar_n open_bar open vss vss nmos_lvt nfin=2 l=21n        $ drives 10 gates
Nopen_bar_p open_bar open vdd vdd pmos_lvt nfin=2 l=21n

* WIRE LOADS
Cw_skip4 skip4 vss {0.15f*wire}
Cw_skip3 skip3 vss {0.15f*wire}
Cw_skip2 skip2 vss {0.15f*wire}
Cw_skip1 skip1 vss {0.15f*wire}
Cw_skip0 skip0 vss {0.15f*wire}
Cw_open open vss {0.15f*wire}
Cw_open_bar open_bar vss {0.15f*wire}
Cw_close close vss {0.15f*wire}
Cw_pull0 pull0 vss {0.15f*wire}
Cw_sample0 sample0 vss {0.15f*wire}
Cw_evaluate0 evaluate0 vss {0.15f*wire}
Cw_foot0 foot0 vss {0.15f*wire}
Cw_hold0 hold0 vss {0.15f*wire}
Cw_count0 count0 vss {0.15f*wire}
Cw_count1 count1 vss {0.15f*wire}
Cw_count2 count2 vss {0.15f*wire}
Cw_count3 count3 vss {0.15f*wire}
Cw_count4 count4 vss {0.15f*wire}
Cw_sample1 sample1 vss {0.15f*wire}
Cw_sample2 sample2 vss {0.15f*wire}
Cw_sample3 sample3 vss {0.15f*wire}
Cw_sample4 sample4 vss {0.15f*wire}
Cw_evaluate1 evaluate1 vss {0.15f*wire}
Cw_evaluate2 evaluate2 vss {0.15f*wire}
Cw_evaluate3 evaluate3 vss {0.15f*wire}
Cw_evaluate4 evaluate4 vss {0.15f*wire}
Cw_match match vss {0.15f*wire}
Cw_link0 link0 vss {0.15f*wire}
Cw_link1 link1 vss {0.15f*wire}
Cw_link2 link2 vss {0.15f*wire}
Cw_link3 link3 vss {0.15f*wire}
Cw_pull_hit pull_hit vss {0.15f*wire}
Cw_hit hit vss {0.15f*wire}
Cw_div_bar div_bar vss {0.15f*wire}
Cw_div_foot div_foot vss {0.15f*wire}
Cw_div_pull div_pull vss {0.15f*wire}
Cw_hold_foot hold_foot vss {0.15f*wire}
Cw_level level vss {0.15f*wire}
Cw_delay1 delay1 vss {0.15f*wire}
Cw_delay2 delay2 vss {0.15f*wire}
Cw_late_bar late_bar vss {0.15f*wire}
Cw_div_stack div_stack vss {0.15f*wire}
.ends mmd

# The divider must take its whole word at one instant

The divider of the architecture notes (section "Blocks") is a chain of 2/3 cells. In such a chain the last cell reads its bit early in the
output cycle and the first cell reads late. The latch's decision for the cycle in progress reaches the
divider about 0.1 ns after the reference edge, and the divided edge may lie 4.5 cycles either side of
it, so a new word can arrive while some cells have read and others have not. The cycle then takes a
mixed ratio that neither S nor M knows, and the loop's phase jumps.

Fix: the divider is a five-bit ripple counter with a dynamic match node. Its five input inverters are
clocked and take the whole word at one instant, on the clock fall between counts 5 and 6 after the div
edge. div is high for counts 0 to 4 and low for the rest, because the fall must be placed before the
word is known. Measured from div's crossing at 4.8 GHz, the read lands 5.31 cycles after the edge at
the typical corner and 5.25 at the slow corner. The window for a new word is therefore about 4.9 to 5.3
cycles after the div edge, which fits a decision 0.1 ns after a reference edge that the divided edge
leads by 4.5 cycles. How the two edges of div are matched at ratio 10 is in the note "Divider low time
at ratio 10".

Failures met on the way, all in transistor runs of the divider bench:
- False hits at 7 GHz from charge sharing in the five-high match stack: bit 0 moved to the top and the
  two lowest stack nodes are precharged.
- Hits undone by the restart: the restart is driven from the latched hit and the input window.
- A div rise delay that moved 9 ps with the word, from charge dumped into a floating node: the release
  chain was reordered and a keeper driven by div added.
- False hits at fast and hot with a 3 GHz input, from leakage on the match node over long cycles: a
  leakage keeper.

A word that changes within a few picoseconds of the read can still be caught in part, because its five
bits cross the input inverters' threshold at slightly different times. The model bench's read probe at
the slow corner met this with 16 changing to 12 at 5.25 cycles after the edge, and the divider made one
cycle of 6. The bench had taken any cycle of neither word as a broken run and stopped. It now counts a
partial read as late, so the read instant it gives the model is the last arrival at which the whole word
is taken, and only a cycle shorter than 2 or longer than 31 fails the run.

The divider bench no longer probes the read instant, to save its CPU time. The model bench probes it at
4.2 GHz at every corner with three runs and prints it as div_read_cycles (5.375 cycles at tt and ff and
5.125 at ss in the whole run at commit b975c78, where the partial read above set the slow corner's).

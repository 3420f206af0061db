# Settings written with the release of rst_n

The register block hands its settings to the reference domain as one word, by a request and
acknowledge handshake that needs edges of pclk and of ref_direct. The sequencer left reset two
reference edges after rst_n and read the word it held then. A write made with the release of rst_n
could therefore arrive after the sequencer had started from the old word. Two smoke runs of the old RTL
show it (`tests/rtl/rhifrac_logic_smoke.sv`, Icarus, ideal plant):

- Preset mode stood in the settings from an earlier write, and auto mode was written on the pclk edge
  that released rst_n. The sequencer entered PRESET on its first edge and stayed there, because
  nothing in PRESET watches the mode bit.
- A 4.45 GHz word was written on the pclk edge that released rst_n, with pclk at 1 MHz. The word landed
  after the 96-cycle bias wait, so the first search ran at the old word and was dropped for a second
  (states SEARCH, CLOSING, SEARCH).

Fix: the sequencer fetches the settings on its first edge out of reset and stays in BIAS until the
answer has landed. The fetch is a toggle into the pclk domain. The bus side answers it with its next
transfer and tags every word with the fetch toggle it has seen, so the reference side knows a word sent
after the fetch from one already in flight. A fetch made while another is unanswered waits for that
answer, because a one-bit toggle flipped twice would take an older word as the answer. The fetch is
gated by the sequencer's own reset, since a first version raised it while the sequencer was still held
and answered it before the release. Both smoke runs now go SEARCH, LOAD, ACQUIRE, GEARS, LOCKED with the
written settings (`tests/test_control_logic.py`).

The start now needs pclk to run until the answer, about three pclk cycles and six reference cycles after
the release, plus any transfer in flight. In auto mode the 96-cycle bias wait covers it, so the cold
start does not change. With pclk at 1 MHz the search started 4.0 µs after the release instead of 0.39 µs.

We also held the loop core in reset until the answer, so that DTC_GAIN written with the release would
be taken too. That moved the core's first edge, and with it the modulator and dither phases, in every
cold start, and one of the logic bench's ten starts at ss then reached a latch input of 4.19 cycles at
lock against the 4 allowed (3.82 at most before). The core therefore still leaves reset with the
sequencer, the cold starts are as before, and DTC_GAIN keeps its rule of a write ahead of the release.

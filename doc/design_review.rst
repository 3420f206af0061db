Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
specification and the plan. They worked concrete cases through it by hand and with reference-rate
NumPy runs of the plan's loop equations. No circuit was simulated in the review. A second reading of
the plan added cases S1 to S6.

Each row names the failing case, its severity, the fix now in the design or the reason for none, and
the test or run that covers it. "Not built yet" means the covering test does not exist yet, and the
case stays open on the pending list in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Whole-cycle dither only: near an integer channel the latch sees the phase through
       floor(θ + k·frac), and 4.0000176 GHz gives −2 dBc at 17.6 kHz.
     - High (spur)
     - A 7-bit DTC in the reference buffer delays each edge by a known pseudo-random fraction of one
       period, and the PML subtracts it from φ.
     - DTC in ``spice/refbuf.sp`` and its subtraction in ``rtl/pml.sv`` are built. The model's spur
       sweep is not built yet.
   * - R2
     - The quantizer floor is −68 to −70 dBc/Hz, not −72, and the ring term through a real type-II
       transfer is 3.6 to 4.0 ps, so the jitter sum reaches 5.3 ps.
     - High (jitter)
     - Budget with closed-loop transfers, take the floor from the model sample by sample, and let the
       model choose the tracking bandwidth and ring power.
     - Not built yet (the model).
   * - R3
     - div high for 2 cycles while the latch input spans ±4 cycles: early edges read as late, 123 to
       222 slips per 20,000 cycles.
     - High (lock)
     - div high and low for at least 5 oscillator cycles at every ratio 10 to 24 and corner.
     - The mmd bench prints the least high and low time at every corner, held by the project rows
       ``mmd_high_cycles`` and ``mmd_low_cycles``. div is high for 5 cycles and low for N − 5, so at
       ratio 10 the low time reads 4.86 to 4.91 cycles, just under 5, and both rows stay open. The
       model's slip case is not built yet.
   * - R4
     - A binary capacitor band gives steps from 9.5% to 4.1%, and a 7.8% DAC leaves holes at the slow
       corner.
     - High (range, overlap)
     - DAC span at least 1.2 times the largest band step at every corner.
     - The tuning bench prints the least overlap of all 15 pairs at every corner
       (``band_overlap``): 83.9% at tt, 94.9% at ss and 62.6% at ff, and 42.7% at the fast,
       0.665 V, 105 °C crossing.
   * - R5
     - 64-cycle band counts resolve 1.56% against 0.65% of DAC margin, so about 40% of channels end
       in a band that can't reach them.
     - High (cold start)
     - 256-cycle windows, the nearer bracketing band by count, re-search on a railed integrator.
     - Not built yet (band search and logic bench).
   * - R6
     - A reference outage inside a search step or monitor window corrupts its count.
     - High (invariants)
     - Drop and restart the window on the reference-lost flag, and mark such a monitor window
       invalid.
     - Not built yet (logic bench).
   * - R7
     - A reset during an outage leaves the flag low and the bias off, so div is silent.
     - High (invariants)
     - The flag resets to 1 and the bias is enabled by reset release.
     - ``bias_en`` follows reset release in ``rtl/loop_logic.sv``. The flag and its reset test are
       not built yet.
   * - R8
     - A write with a nominal K_dco predicted at code 249 needs 261, and the output runs 1800 ppm
       off.
     - High (lock)
     - A write is in-band only 32 codes inside the DAC's ends at the band's least K_dco, and a railed
       integrator is a band miss.
     - Not built yet (registers and sequencer).
   * - R9
     - A one-step gear change swings φ by 2.8 cycles median and underflows an 8-bit integrator.
     - Medium (lock, jitter)
     - Four stages of 512 cycles and at least 24 fractional bits.
     - The stages and a 24-bit fraction are in ``rtl/pi_filter.sv``. The model and logic bench
       cases are not built yet.
   * - R10
     - A 20 µA reference copied into the ring current alone gives −75 dBc/Hz at 1 MHz.
     - High (jitter)
     - The ring is fed from the supply through a header with its gate on vss, and the DAC's bias is
       RC-filtered below 20 kHz. The DAC is about 35% of the header current, not 15%, because 15%
       could not give the band overlap (``doc/notes/dac-share.md``).
     - Built in ``spice/ring.sp``, ``spice/dac.sp`` and ``spice/bias.sp``. The noise by source from
       .noise is not built yet (the model bench), and must take the DAC at its real share.
   * - R11
     - In the 5 MHz gear, 1 µs frequency errors by edge count reach 115 ppm rms.
     - High (lock)
     - A least-squares slope of the output edge times.
     - The loop bench uses it (``rhifrac/measure.py``, with tests). The model's 1000-window run is
       not built yet.
   * - R12
     - A model-error metric on φ averaged over 8 cycles scores a correct model at 22 to 37%.
     - High (model agreement)
     - Compare PI integrator trajectories averaged over 16 cycles, refined by D4.
     - Not built yet (the model).

Review of the amended plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - A DTC span that is not a whole number of periods gives −13 to −19 dBc, and a fixed gain
       register is −27% or +41% off over corners.
     - High (spur)
     - Sign-LMS estimate of the DTC gain, codes limited to one period, INL within 1% of a period.
     - The one-period limit is in ``rtl/pml.sv``. The gain comes from a register for now. The LMS
       and the span sweep are not built yet.
   * - D2
     - With a decision applied one cycle late the latch input reached ±6.7 cycles and the loop never
       held lock.
     - High (lock)
     - The decision sets the ratio of the cycle in progress, and div is high for about half of each
       ratio.
     - ``rtl/pml.sv`` forms the ratio combinationally from the latch decision, the mmd bench checks
       the timed load, and the loop bench locks at every corner. div is high for 5 cycles rather than
       half the ratio, because its fall must be placed before the word is taken
       (``doc/notes/divider-read-timing.md``), so the early side of the read window is 5 cycles at
       every ratio. The 100 µs model run is not built yet.
   * - D3
     - A phase-span limit of 3 cycles fails 19% of locked windows at the slow corner.
     - Medium (lock)
     - Same-cycle update, and rows at 500 ppm and 4 cycles.
     - The loop bench at every corner. The model's 200-window run is not built yet.
   * - D4
     - Two correct model runs differing by a 0.005-cycle offset scored 0 to 23%.
     - Medium (model agreement)
     - Compare with the mean of 32 model runs, less the ensemble's spread.
     - Not built yet (the model).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The bias filter below 20 kHz needs tens of microseconds to settle, while cold start allows
       0.2 µs, so the DAC has too little span at the end of the band search.
     - High (cold start)
     - A transmission gate across the filter resistor, closed by ``fast`` at start-up. It settles in
       180 ns at tt and 87 ns at ff but 287 ns at ss, so the sequencer must hold ``fast`` for at least
       0.35 µs.
     - The settling times come from transistor runs of the bias (``doc/notes/bias-start-up.md``).
       The sequencer and the model's cold start are not built yet.
   * - S2
     - The lock flag, clocked by the reference, stays high through an outage, and a relock bench
       timed to the flag reads 0 µs.
     - High (invariants, relock)
     - Lock forced low by the reference-lost flag and its average restarted on return. The relock
       bench must see lock fall first.
     - Not built yet (lock detector and logic bench).
   * - S3
     - Supply or temperature drift after lock rails the DAC and stops the clock for a new search.
     - High (lock)
     - None yet. Transistor runs confirm the case: from −40 to 105 °C the ring moves −1062 MHz
       (1.6 times the DAC span) and from 0.735 to 0.665 V −512 MHz.
     - Still open and listed. The drift case of the logic bench is not built yet.
   * - S4
     - The loss-of-reference detector on div sees no fresh sample when a late decision is followed by
       an early one, and freezes the loop with a good reference.
     - High (lock)
     - Only a stopped reference clock freezes the code, the reference edges are counted in Gray code,
       and the flag rises after several div cycles with no change.
     - Not built yet (loss-of-reference detector).
   * - S5
     - The divider can take a new ratio in the wrong cycle when its bits are read at different times
       and the divided edge lies ±4.5 cycles from the reference edge.
     - High (lock)
     - The divider takes its whole word at one instant, 5.5 cycles after its own edge, and the logic
       forms the word combinationally from the latch decision, within about 0.1 ns of it.
     - The mmd bench steps the word across the whole arrival window at 3.0, 3.6, 4.8 and 7.0 GHz at
       every corner (``mmd_count``), and the loop bench's ten transistor cycles compare every count
       with the word (``loop_transistor_count``).
   * - S6
     - Reset can change the band while the clock gate is still open, which gives a 94 ps pulse at the
       fast corner.
     - High (invariants)
     - Drop ``gate_en`` first, and hold band, code and bias until the gate has closed.
     - Not built yet (sequencer and gate bench).

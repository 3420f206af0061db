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
     - The model bench's spur sweep at every corner, 30 channels from an integer and from 1/2, 1/3,
       1/4 and 1/5 in both gears, with the integer + 10 kHz channel kept in
       ``tests/cases/spur_integer_10khz.json``. The DTC now cancels the modulator's error (L1).
   * - R2
     - The quantizer floor is −68 to −70 dBc/Hz, not −72, and the ring term through a real type-II
       transfer is 3.6 to 4.0 ps, so the jitter sum reaches 5.3 ps.
     - High (jitter)
     - Budget with closed-loop transfers, take the floor from the model sample by sample, and let the
       model choose the tracking bandwidth and ring power.
     - The model bench prints the jitter by source against the tracking bandwidth in both step sizes
       at every corner, with the floor from the time step sample by sample; unit tests in
       ``tests/test_model_jitter.py`` compare the two floors.
   * - R3
     - div high for 2 cycles while the latch input spans ±4 cycles: early edges read as late, 123 to
       222 slips per 20,000 cycles.
     - High (lock)
     - div high and low for at least 5 oscillator cycles at every ratio 10 to 24 and corner.
     - The mmd bench prints the least high and low time at every corner, held by the project rows
       ``mmd_high_cycles`` and ``mmd_low_cycles``. div is high for 5 cycles and low for N − 5, so at
       ratio 10 the low time reads 4.99 cycles, just under 5, and ``mmd_low_cycles`` stays open
       (``doc/notes/divider-low-time.md``). The model's latch reads div's level with the measured high
       time and counts slips in every run (``spur_slips``).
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
     - Superseded by L2 and L3: the ring is fed through a resistor and the DAC's units switch between
       the rails. The model bench prints the ring, feed, DAC and bias shares from .noise and the ISF.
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
     - ``rhifrac/model/agreement.py`` and the loop bench's ``model_error_pct``, refined by A5.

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
     - Superseded by L1: the DTC spans 5.5 periods, and the sign-LMS of A3 estimates its gain. The
       spur sweep with the span as a parameter is not built yet.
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
     - ``rhifrac/model/agreement.py``, with self-tests in ``tests/test_model_agreement.py`` (two of
       them listed misses, see A5).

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

Review of the first loop
------------------------

The first closed loop locked at the three corners. Its review read the netlists, the benches and the
waveforms of the ten transistor cycles, ran the landed RTL bit-true inside a reference-rate plant and ran
.noise of the ring, header, DAC and bias at the lock point. L1 to L4 changed the architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - One period of DTC dither leaves a periodic error of φ against the sub-cycle position: −16.3 dBc
       at 16 + 10 kHz in tracking, −13.7 to −19.6 dBc in the bare PML.
     - High (spur)
     - The DTC cancels the modulator's accumulated error M plus one period of dither, with a span of
       at least 5.5 periods at 3.6 GHz.
     - The DTC of ``spice/refbuf.sp`` spans 5.5 periods with 8 bits, and ``rtl/pml.sv`` sets its code to
       floor((M + 2 + u)·c). The model bench's spur sweep runs both gears at every corner; the lines of
       −15 dBc are gone, and the worst left is −33.1 dBc at tt (whole run of ``.ci/run`` at commit
       216ec95, ``doc/notes/jitter-and-spur-attempts.md``, the spur row stays open).
   * - L2
     - The bias filter resistor's noise through the DAC's 22 mS gives 2.32 nA/√Hz at 10 kHz, 42 ps
       through a 25 kHz loop.
     - High (jitter)
     - The DAC's gates come from a node that is quiet by construction.
     - The DAC's units switch between the rails through resistors and take no bias
       (``spice/dac.sp``). The tuning bench prints the DAC's noise current into vring (33 pA/√Hz at
       10 kHz at tt, from 2311), and the model bench prints its jitter share.
   * - L3
     - The header's flicker (676 pA/√Hz at 10 kHz, corner near 2 MHz) gives 13.5 ps.
     - High (jitter)
     - A much larger gate area or a resistor feed.
     - The ring is fed through a 7.5 Ω resistor (``spice/ring.sp``). The tuning bench prints the feed's
       noise current (47 pA/√Hz, thermal only), and the model bench its jitter share.
   * - L4
     - At the slow corner the ring draws 9.5 mW, where the thermal bound is −101 to −103 dBc/Hz at
       1 MHz, and whole-cycle steps need −103.
     - High (jitter)
     - More ring power at the slow corner within the power row, and fine PML steps in tracking.
     - Ring and DAC draw 15.6 mW at ss at 4.2 GHz (from 10.6) and 21.8 mW at 4.8 GHz at tt (tuning
       bench). Fine steps are in ``rtl/pml.sv``. The model bench prints jitter in both step sizes at
       every corner.
   * - L5
     - A 40-code step of the free-running frequency pins φ at the clamp in the tracking gear for
       1.5 ms.
     - High (lock)
     - Back to the acquisition gear when |φ| exceeds 8 cycles, with anti-windup.
     - Not built yet (sequencer and the logic bench's frequency step).
   * - L6
     - The ratio resets to 16, so at FCW 19.2 S loads with the latch input at −8.9 cycles, and the
       settling run's divider stand-in hides it.
     - Medium (start-up)
     - The ratio resets from the frequency word, S loads once the decisions alternate, and the
       stand-in takes the transistors' timing.
     - ``rtl/pml.sv`` resets the ratio from the frequency word and loads S once the decisions alternate,
       shown by the trace test against the logic's mirror. The settling run's divider stand-in is
       high for 5 cycles and reads its word at 5.4 cycles. The settling run from FCW 19.2 is the make
       target ``make loop-top``, kept out of the sign-off run for its CPU time. It locks at every
       corner, 12.1, 8.9 and 15.5 ppm and 0.52, 0.46 and 0.54 cycles of phase span at tt, ss and ff
       (``make loop-top`` at commit 9223961, logic on fitted stand-ins). The model's start at FCW 19.2
       on the test plant loads S with the latch input 1.0 cycle out and locks without a slip
       (``tests/test_model_loop.py``). No run with every block on transistors starts at 4.8 GHz yet.
   * - L7
     - An overloaded PML drives the integrator to the top rail whatever the sign of the error.
     - Medium (calibration)
     - The direction of a search comes from a frequency count.
     - Not built yet (band search and the logic bench's writes both ways).
   * - L8
     - The latch kicks div down by 260 to 290 mV at every reference edge while div is high.
     - Medium (lock margin)
     - A buffer for the latch's div input, or less kickback.
     - The latch buffers its div input (``spice/latch.sp``). The latch bench drives it from the
       divider's own output and holds the dip under 50 mV at every corner (``latch_kickback``).
   * - L9
     - The logic's bridges drive the blocks through 2 kΩ instead of a transistor inverter.
     - Low (bench realism)
     - An inverter after each bridge.
     - Each bridge of ``benches/cosim/loop_logic.sp`` drives its block input through a transistor
       inverter, in the loop bench's transistor run.

Review of the second architecture
---------------------------------

L1 to L4 changed the architecture, so the amended plan was read once more with the same method, by
reading and by reference-rate NumPy runs of its equations. No circuit was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - M cleared at an arbitrary load shifts the DTC codes by up to 2 periods, and at C = −1.0 the
       line is −33 dBc.
     - High (spur)
     - M comes from the modulator's state and a load or relock clears S only.
     - M comes from the third accumulator's state in ``rtl/mash111.sv`` and ``rtl/pml.sv``, and a load
       clears S only. A trace test shows M equal to the running sum of y − frac from reset. The logic
       bench's assertion through loads and relocks is not built yet.
   * - A2
     - Fine steps follow at most 1/16 cycle a period, so a 10 mV supply step reaches |φ| > 8 only
       after 1.94 µs, 193 cycles off.
     - High (lock)
     - Whole steps outside lock and in acquisition, and 16 decisions of one sign return to whole
       steps.
     - ``rtl/pml.sv`` steps S by 1/16 cycle only in the tracking gear, and 16 decisions of one sign
       return it to whole steps, shown by the trace test and a model test. The logic bench's frequency
       step is not built yet.
   * - A3
     - A sign-LMS on the whole code settles 12% off, because the dither moves the decisions.
     - Margin (spur)
     - The LMS correlates the decisions with sign(M) only.
     - The sign-LMS in ``rtl/pml.sv`` correlates the decisions with sign(M). A model test converges from
       ±40% to within 3%. The logic bench's case is not built yet.
   * - A4
     - A monitor window timed by the DTC's output errs by up to 84 ppm.
     - Margin (monitor)
     - The reference buffer gives an output ahead of the DTC, which times the window.
     - ``spice/refbuf.sp`` has ``out_direct`` ahead of the DTC, which clocks the loop logic. The monitor
       is not built yet.
   * - A5
     - In the 5 MHz gear, 24 cycles after a 4-cycle step score a 30% gain error at only 13 to 18%.
     - Medium (model agreement)
     - A 16-code frequency step with the PI held in a slow gear, and self-tests of a 30% K_dco error
       and a 0.05-cycle latch offset.
     - The loop bench runs the transistors after a 16-code step with the PI in a slow gear and the
       model from the same start. The model's self-tests pass for a 30% high K_dco but miss for a 30%
       low one (17.2% over 48 cycles) and for a 0.05-cycle offset over 24 cycles (5.3%); both stay as
       listed misses. The whole run read 0.00% at tt, every model decision matching the transistors'.
   * - A6
     - A band hop switches all four band bits at once under an open gate.
     - High (invariants)
     - The bits change together from one register, and the gate bench runs a hop at the largest
       band step.
     - Not built yet (sequencer and gate bench).
   * - A7
     - A DTC code taken on the falling edge of the delayed clock leaves about 0.5 ns to settle.
     - Margin (spur)
     - The code changes just after the ref_clk edge and settles in the low half of ref_in.
     - The DTC bench changes the code on the falling edge of ``out_direct`` and prints the worst
       difference against the held code (``dtc_settle``, at most 0.5 ps) at every corner, for
       every 8th code and the top code, which are held for a second period.

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
specification and the plan. They worked concrete cases through it by hand and with reference-rate
NumPy runs of the plan's loop equations. No circuit was simulated in the review. A second reading of
the plan added cases S1 to S6.

Each row names the failing case, its severity, the fix now in the design or the reason for none, and
the test or run that covers it. "Not built yet" means the covering test does not exist yet, and the
case stays open on the pending list in ``signoff/pending``.

A figure names its run by bench and commit. The logic bench (``benches/logic.py``) runs the RTL top
``rhifrac_logic`` around plants generated from schematic block runs at each corner, so its figures are
RTL figures. The model bench's figures are model estimates on schematic block runs at the corner, and
the DTC, divider and loop benches give schematic figures.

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
     - The model bench's spur sweep at every corner, 100 channels from 1 to 4194 words on both sides
       of an integer and of 1/2, 1/3, 1/4 and 1/5, in both gears (M4), with the integer + 10 kHz
       channel kept in ``tests/cases/spur_integer_10khz.json``. The DTC now cancels the modulator's
       error (L1).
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
     - 256-cycle windows where the band is decided (128 in the first two binary steps), the nearer
       bracketing band by count, and a band hop on a railed integrator.
     - The search is ``rtl/band_search.sv``. The logic bench's ``coldstart_CORNER_N`` cases start ten
       channels at each corner over the two bands that reach 4.2 GHz, at a random phase of the grid,
       and ``cal_fail`` runs a plant that no band can serve. Every start locked, in 6.99 to 7.12 µs
       (logic bench at f6483c3). The model bench runs the same start on its own plant and prints
       ``coldstart_us``: 7.02, 7.03 and 7.01 µs at tt, ss and ff in the whole run at commit 2f5d735
       (RTL on the model's plant from schematic block runs). Not built yet: a sweep of 64 targets
       across a band pair and the model's cold start over a channel sweep.
   * - R6
     - A reference outage inside a search step or monitor window corrupts its count.
     - High (invariants)
     - Drop and restart the window on the reference-lost flag, and mark such a monitor window
       invalid.
     - The logic bench's ``outage_search_step0`` to ``outage_search_step5`` stop the reference for
       3 µs at cycle 30 of each search window, and ``outage_acquisition``, ``outage_tracking`` and
       ``outage_monitor`` in each state. Every start completed to a right lock and every valid monitor
       reading was right (logic bench at f6483c3). ``tests/test_control_logic.py`` runs a 10 µs outage
       in the third search step.
   * - R7
     - A reset during an outage leaves the flag low and the bias off, so div is silent.
     - High (invariants)
     - The flag resets to 1 and the bias is enabled by reset release.
     - ``bias_en`` follows reset release in ``rtl/rhifrac_logic.sv``, and ``rtl/lor_detect.sv``
       sets the flag on reset. The logic bench's ``reset_in_outage`` holds the reference still until
       6 µs, and its Icarus case ``reset_reference_still`` fails on any unknown output with no
       reference until 5 µs.
   * - R8
     - A write with a nominal K_dco predicted at code 249 needs 261, and the output runs 1800 ppm
       off.
     - High (lock)
     - A write is in-band only 32 codes inside the DAC's ends at the band's least K_dco, and a railed
       integrator is a band miss.
     - The logic bench's ``writes_kdco_0p9`` and ``writes_kdco_1p1`` run the plant's K_dco at 0.9 and
       1.1 times the logic's, with writes of 50 codes both ways, writes near codes 236 and 20, and
       writes across bands. Every write locked with the code inside 8 to 247 (logic bench at
       f6483c3).
   * - R9
     - A one-step gear change swings φ by 2.8 cycles median and underflows an 8-bit integrator.
     - Medium (lock, jitter)
     - Four stages of 512 cycles and at least 24 fractional bits.
     - The stages and a 32-bit fraction are in ``rtl/pi_filter.sv``. The logic bench's
       ``tracking_fractional`` holds lock through the stages at a fractional channel, with the latch
       input at 0.116 cycle rms in tracking (logic bench at f6483c3). Not built yet: the model's gear
       change over 100 seeds a corner.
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
     - ``rhifrac/model/agreement.py`` and the loop bench's ``model_error_pct``, refined by A5 and
       then by M6, which scores the slope of φ.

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
       logic bench's ``lms_high`` and ``lms_low`` cases converge from starts 40% off (A3). The spur
       sweep with the span as a parameter is not built yet.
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
     - Superseded by M6: the spread subtracted from the ensemble could only clip the figure to zero.
       The figure is now the slope of φ against one deterministic model run.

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
       The sequencer holds bias_fast for 96 reference cycles (0.38 µs) and until the flag is low.
       ``benches/bias_settle.py`` measures 164, 302 and 78 ns at tt, ss and ff with the DAC as load
       (schematic). The model bench prints that time as ``bias_settle_ns`` and runs the logic's cold
       start with it (``coldstart_us``): in the whole run at commit 2f5d735, 164, 302 and 78 ns, under
       the project's ``bias_settle`` row of 384 ns, and cold starts of 7.01 to 7.03 µs.
   * - S2
     - The lock flag, clocked by the reference, stays high through an outage, and a relock bench
       timed to the flag reads 0 µs.
     - High (invariants, relock)
     - Lock forced low by the reference-lost flag and its average restarted on return. The relock
       bench must see lock fall first.
     - ``rtl/lock_detect.sv`` ANDs the registered lock with the inverted flag, without a clock. The
       logic bench's ``outage_10us`` checks that lock falls, that the code freezes and that the loop
       relocks. The flag rose 5.06 periods after the last reference edge and lock came back 0.70 µs
       after the reference (logic bench at f6483c3).
   * - S3
     - Supply or temperature drift after lock rails the DAC and stops the clock for a new search.
     - High (lock)
     - Band hops in lock with the gate on (A6). Transistor runs confirm the case: from −40 to 105 °C
       the ring moves −1062 MHz (1.6 times the DAC span) and from 0.735 to 0.665 V −512 MHz.
     - The logic bench's ``drift`` moves the plant from −40 to 105 °C and the supply from +5% to −5%
       over 150 µs and back. The loop used seven bands, the gate never closed and the frequency stayed
       within 1620 ppm over every 1 µs (logic bench at f6483c3). The drift is a scaling of every band
       in the plant, not a transistor run. It moves the oscillator by 1.53 GHz in 150 µs, about 10 GHz
       a ms, far past the 8-cycle fallback of the tracking gear. No slower drift is run. Ramps faster
       than about 5 MHz a ms can drop lock and close the gate, again while they last (datasheet,
       section Start-up).
   * - S4
     - The loss-of-reference detector on div sees no fresh sample when a late decision is followed by
       an early one, and freezes the loop with a good reference.
     - High (lock)
     - Only a stopped reference clock freezes the code, the reference edges are counted in Gray code,
       and the flag rises after several div cycles with no change.
     - ``rtl/lor_detect.sv`` raises the flag after 3 div cycles without a change in the Gray count and
       clears it after 4 changes. The logic bench's ``integer_4ghz`` runs exactly 4.0 GHz for 20 µs
       after lock with alternating decisions, and ref_lost stayed low (logic bench at f6483c3).
   * - S5
     - The divider can take a new ratio in the wrong cycle when its bits are read at different times
       and the divided edge lies ±4.5 cycles from the reference edge.
     - High (lock)
     - The divider takes its whole word at one instant, 5.5 cycles after its own edge, and the logic
       forms the word combinationally from the latch decision, within about 0.1 ns of it.
     - The mmd bench steps the word across the whole arrival window at 3.0, 3.6, 4.8 and 7.0 GHz at
       every corner (``mmd_count``), and the loop bench's ten transistor cycles compare every count
       with the word (``loop_transistor_count``). The word's setup and hold at the read are P1's
       rows.
   * - S6
     - Reset can change the band while the clock gate is still open, which gives a 94 ps pulse at the
       fast corner.
     - High (invariants)
     - Drop ``gate_en`` first, and hold band, code and bias until the gate has closed.
     - In the logic as M9, with the Icarus case ``reset_gate_order``. Not built yet: the gate bench's
       reset case on transistors.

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
     - Back to the acquisition gear when \|φ\| exceeds 8 cycles, with anti-windup.
     - ``rtl/pi_filter.sv`` falls back past 8 cycles and stops the integrator outside its clamp,
       checked in ``tests/test_logic_mirror.py``, where a fallback at 16 cycles must fail. The logic
       bench's ``step_whole`` and ``step_fine`` step the ring by 40 codes in tracking. The loop
       relocked 0.86 µs after the step in whole steps and held lock in fine steps (logic bench at
       f6483c3).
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
       (``tests/test_model_loop.py``). The logic bench's ``fcw_19_2`` starts the whole logic at
       4.8 GHz on the tt plant and locks within the cold-start time of R5 (logic bench at f6483c3). No
       run with every block on transistors starts at 4.8 GHz yet.
   * - L7
     - An overloaded PML drives the integrator to the top rail whatever the sign of the error.
     - Medium (calibration)
     - The direction of a search comes from a frequency count.
     - ``rtl/band_search.sv`` decides each band by a count of div. The logic bench's
       ``writes_kdco_0p9`` and ``writes_kdco_1p1`` write 450 MHz down and 400 MHz up, which the sequencer
       takes through a new search, and each ended in a right lock (logic bench at f6483c3).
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
       bench's ``lms_high`` and ``lms_low`` run 40 µs, a 1 µs outage and 30 µs more, and hold the DTC
       code at 0 or 255 on at most 0.1% of edges (logic bench at f6483c3).
   * - A2
     - Fine steps follow at most 1/16 cycle a period, so a 10 mV supply step reaches \|φ\| > 8 only
       after 1.94 µs, 193 cycles off.
     - High (lock)
     - Whole steps outside lock and in acquisition, and 16 decisions of one sign return to whole
       steps.
     - ``rtl/pml.sv`` steps S by 1/16 cycle only in the tracking gear, and 16 decisions of one sign
       return it to whole steps, shown by the trace test and a model test. The logic bench's
       ``step_whole`` and ``step_fine`` cover the frequency step in both step sizes (L5).
   * - A3
     - A sign-LMS on the whole code settles 12% off, because the dither moves the decisions.
     - Margin (spur)
     - The LMS correlates the decisions with sign(M) only.
     - The sign-LMS in ``rtl/pml.sv`` correlates the decisions with sign(M). A model test converges from
       ±40% to within 3%. In the logic bench's ``lms_high`` and ``lms_low`` the estimate ended 0.01%
       and 0.17% off after starts 40% high and 40% low (logic bench at f6483c3).
   * - A4
     - A monitor window timed by the DTC's output errs by up to 84 ppm.
     - Margin (monitor)
     - The reference buffer gives an output ahead of the DTC, which times the window.
     - ``spice/refbuf.sp`` has ``out_direct`` ahead of the DTC, which clocks the loop logic and times
       the monitor's window (``rtl/monitor.sv``). The logic bench's ``monitor_3g6`` and
       ``monitor_4g8`` read 117 and 157 ppm at worst against the output's mean, with the DTC moving
       (logic bench at f6483c3).
   * - A5
     - In the 5 MHz gear, 24 cycles after a 4-cycle step score a 30% gain error at only 13 to 18%.
     - Medium (model agreement)
     - A 16-code frequency step with the PI held in a slow gear, and self-tests of a 30% K_dco error
       and a 0.05-cycle latch offset.
     - The loop bench runs the transistors after a code step with the PI in a slow gear and the
       model from the same start. The whole run of 216ec95 read 0.00% at every corner on the ensemble
       figure that M6 found to be a clip. The figure is now the slope of φ, with the self-tests of
       M6.
   * - A6
     - A band hop switches all four band bits at once under an open gate.
     - High (invariants)
     - The bits change together from one register, and the gate bench runs a hop at the largest
       band step.
     - The band register changes on the edge where the core takes the integrator's band step, and
       the logic bench's ``drift`` hops with the gate on (S3). Not built yet: the gate bench's hop at
       the largest band step on transistors.
   * - A7
     - A DTC code taken on the falling edge of the delayed clock leaves about 0.5 ns to settle.
     - Margin (spur)
     - The code changes just after the ref_clk edge and settles in the low half of ref_in.
     - The DTC bench changes the code on the falling edge of ``out_direct`` and prints the worst
       difference against the held code (``dtc_settle``, at most 0.5 ps) at every corner, for
       every 8th code and the top code, which are held for a second period. ``dtc_settle_top_ps``
       covers the largest code the logic emits (P2).

Review of the model's landing
-----------------------------

Three reviewers read the landed netlists, model, benches and logic, each for one kind of fault. They ran
short decks of their own (the ring and DAC at two supplies, junction areas, the DTC and latch at the
corners), the model at channels the project had not run, and lint, synthesis and static timing on the
logic. The plan was amended after it and the loop logic rebuilt on the rising edge of ref_direct.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The ring follows its supply at 5.23 MHz/mV at tt (5.81 at ss), through the resistor feed and
       the capacitors tied to vdd, so 10 mV rms of ripple over 1 to 100 MHz gives 198 ps.
     - High (product)
     - The specification's current DAC of PMOS sources from the beta multiplier, gates filtered toward
       vdd, no ring or band capacitor on vdd, at most 2 MHz/mV at every corner (P3).
     - Not built yet. The tuning bench's supply figure in MHz/mV and the model's jitter from supply
       noise come with the new feed.
   * - M2
     - No device carries junction capacitance, because the cards give none without areas, so every
       speed is optimistic (the ring at tt 9% fast, the latch at ss 58 ps instead of 39).
     - High (every row)
     - Areas and perimeters on every device from its fin count by one rule, then the ring, latch,
       DTC and divider reworked.
     - Not built yet. The rule goes into ``spice/`` and every bench runs again with it
       (``schematic_junctions`` in the pending list). The timing rows of M3, P1 and P2 are from
       schematics without areas.
   * - M3
     - pd_q taken on the falling edge of ref_direct arrives after it at ss with junction areas, and
       the 152 flops that take it can disagree with the ratio word.
     - High (lock at ss)
     - Every register on the rising edge of ref_direct, where pd_q has been held since the last
       delayed edge, and the ratio word and the next DTC code launched as pairs and chosen by pd_q.
     - ``rtl/loop_logic.sv`` keeps its whole state on the rising edge of ref_direct
       (``doc/notes/logic-clocking.md``). ``tests/test_logic_mirror.py`` compares a Verilator trace of
       the core with both mirrors bit for bit on 19 cases, one of them with pd_q arriving after the
       falling edge. The DTC bench prints ``pdq_setup_ps`` at the largest code the logic emits and
       ``pdq_hold_ps`` at code 0, with flop figures from the stock RVT library
       (``rhifrac/logic_timing.py``, tested in ``tests/test_logic_timing.py``). They read 2154, 2087
       and 2218 ps of setup and 68.5, 117.8 and 19.2 ps of hold at tt, ss and ff, with 150 ps of
       clock insertion charged to the hold (DTC bench at 1708bdb). The flow with pd_q's input delay
       is not built yet (M13).
   * - M4
     - The spur sweep misses its worst channels: 1/2 + 2 words reads −12.7 dBc in the acquisition gear,
       because the sign-LMS estimate wanders in whole steps.
     - High (spur)
     - The LMS learns in fine steps only, and the sweep runs from 1 word on both sides of each fraction
       with integer parts across the range.
     - The LMS in ``rtl/pml.sv`` learns only on edges decided in fine steps, checked against the
       trace in ``tests/test_logic_mirror.py``. The logic bench's ``lms_whole_steps`` holds the
       estimate within 1% for 20 µs at 1/2 + 2 words in whole steps (logic bench at f6483c3). The
       model bench sweeps 100 channels, 1 to 4194 words on both sides of an integer, 1/2, 1/3, 1/4
       and 1/5, with the integer parts across the range (``tests/test_model_spur.py``), and keeps
       16 + 1/2 + 2 words and 17 + 2 words as cases. At tt the whole-step tracking lanes read −37.97
       dBc at worst, but two failures remain (``doc/notes/spur-failures.md``): a tone at f_ref/2 in
       every acquisition lane, and tones of the gain estimate in 9 of 100 fine-step lanes, −26.48 dBc
       at worst (model bench at 014e710). In the whole runs at commits 65b2549 and 2f5d735 spur_dbc read −23.78,
       −24.06 and −23.53 dBc at tt, ss and ff, each the f_ref/2 tone of an acquisition lane, and the
       tracking lanes −26.18, −25.04 and −30.74 dBc. Both kept cases miss in the acquisition gear and
       are listed misses in ``tests/test_model_sweeps.py``. The spur row stays open.
   * - M5
     - spur_dbc reads only the k·frac bins, while a bin at 0.95 kHz holds +7 dBc.
     - Medium (spur)
     - The sweep prints the largest bin away from the carrier beside the lines.
     - The model bench prints ``spur_off_grid_dbc``, the largest bin off the k·frac grid and at least
       one word from the carrier, and ``spur_dbc`` is the worse of it and the lines. In
       ``tests/test_model_spur.py`` a −30 dBc tone at 953.7 Hz off the grid reads within 0.3 dB, and
       a tone inside the one-word exclusion is left out. At tt the off-grid bin set the figure,
       −23.49 dBc at 125 MHz in the acquisition gear (model bench at 014e710).
   * - M6
     - model_error_pct's 0.00% is a clip of a subtracted spread, and a 30% K_dco error scores under
       20% from many starts.
     - High (agreement)
     - The least-squares slope of φ after a frequency step with the PI in a slow gear, nothing
       subtracted or clipped (P4, P6).
     - ``rhifrac/model/agreement.py`` scores the slope of φ over at least 32 cycles after a step of 16
       to 32 codes, with the PI held two gear stages down, against one deterministic model run from
       the same start. In ``tests/test_model_agreement.py`` the self-tests over 64 starts on the unit
       tests' plant tell a 30% K_dco error either way at every start, and a 0.05-cycle offset at 62 of
       64, a listed miss. The loop bench prints ``model_error_pct`` with ``selftest_kdco_high_share``,
       ``selftest_kdco_low_share`` and ``selftest_offset_share`` on its own corner's plant. On the tt
       plant the shares are 0.984, 1.000 and 0.938 (model, 014e710). In the whole run at commit
       65b2549 the loop bench read 0.00%, 0.00% and 1.73% at tt, ss and ff over 34 cycles after steps of
       30, 32 and 25 codes (model against schematic), with shares of 0.98 to 1.00 at tt and ff, and
       0.80, 1.00 and 0.98 at ss. With the whole logic top co-simulated from its new start, the whole
       run at commit 2f5d735 read 0.00% at every corner after steps of 31, 32 and 26 codes, with shares
       of 0.94 to 1.00.
   * - M7
     - With every decision late S wraps after 131 µs, φ changes sign and the code runs to 0.
     - Medium-high (lock)
     - S saturates.
     - S saturates at −2^15 and 2^15 − 1 cycles in ``rtl/pml.sv``, checked on a trace with the latch
       stuck late in ``tests/test_logic_mirror.py``, where a wrapping mirror must fail. The logic
       bench's ``stuck_latch`` holds pd_q high for 200 µs after a preset start. S stopped at 32767
       cycles and the DTC code never dropped from the top to the bottom (logic bench at f6483c3).
   * - M8
     - One load presets S and the integrator, only reset clears running, and that reloads the LMS
       estimate, which then takes 14 to 37 µs against a 2 µs relock.
     - High (relock)
     - Separate controls (clear S, add to the integrator, restage, ratio override, fine enable, band
       register), the estimate kept through relock, the APB driven inside the co-simulation wrapper.
     - The core takes loop_enable, realign, clear_s, integrator_load, integrator_add, restage,
       hold_acq, fine_enable and ratio_override, and keeps the gain estimate through a realign
       (``tests/test_logic_mirror.py``). The sequencer drives them in the logic bench, where
       ``outage_10us`` relocked in 0.70 µs, ``drift`` hopped through seven bands with the gate on,
       and ``writes_kdco_0p9`` and ``writes_kdco_1p1`` locked after every write (logic bench at
       f6483c3). The loop bench co-simulates the whole top and drives its APB inside the wrapper
       ``benches/cosim/rhifrac_logic_cosim.sv``, on a burst of pclk before the reference, and met every
       row at the three corners (loop bench at 41fc070, note ``doc/notes/loop-bench-top.md``).
   * - M9
     - Reset and disable change gate_en, the code and bias_en at the same instant.
     - Medium (invariant 1)
     - gate_en drops first, and band, code and bias hold until the gate has closed, timed by div.
     - ``rtl/rhifrac_logic.sv`` drops gate_en with rst_n or CTRL.enable and holds bias_en, band and
       code for four div cycles. The logic bench's Icarus case ``reset_gate_order`` checks the order
       with the reference stopped, and ``tests/test_control_logic.py`` holds code and band for 5 to
       40 ns after gate_en falls, on reset and on a disable through APB. Not built yet: the gate
       bench's reset case on transistors.
   * - M10
     - The plan's clock crossings were not designed: a reference-clocked search cannot count div, a
       reference-clocked lock flag cannot fall while the reference is stopped, the APB cannot reach
       the reference domain without a reference.
     - High (plan)
     - The search counter and the loss detector on div, the lock flag gated without a clock, a
       disable that acts without a reference.
     - The control logic places its clocks as ``doc/notes/logic-control.md`` lists them, and every
       crossing goes through two flops as a level, a toggle or a Gray word. The logic bench's
       ``outage_10us``, ``outage_search_step0`` to ``outage_search_step5``, ``outage_acquisition``,
       ``outage_tracking``, ``outage_monitor`` and ``reset_in_outage``, and its Icarus cases
       ``reset_reference_still`` and ``reset_gate_order``, cover them. The flag rose 5.06 periods
       after the last reference edge (logic bench at f6483c3). Not built yet: the flow, which must
       take the handshakes and asynchronous paths as timing exceptions.
   * - M11
     - At ff, 105 °C, 0.665 V with the passives at 0.8 the DTC spans 1436 ps against 1530, and its
       delay moves up to 2.37 ps/mV.
     - Medium (spur)
     - More span and the DTC on a quiet threshold.
     - Not built yet. The DTC bench at that crossing and its figure in ps/mV come with the feed's
       rework (``crossing_runs`` in the pending list).
   * - M12
     - Comments disagree with the netlists (the bias's load, the ring's device match, the buffer's
       fan-out, the top band at ss, the DTC note, the datasheet's DAC).
     - Low
     - Correct each.
     - The datasheet now calls the DAC a resistor DAC. The others are not corrected yet and go with
       the feed's rework, by reading.
   * - M13
     - The flow's default front end stops at a ``return`` in pml.sv, slang's ABC pass runs for over 17
       minutes, and the kit has no falling-edge flop with reset.
     - Low (flow)
     - Rising-edge clocking (M3), and a flow script that chooses its front end and adder mapping.
     - Not built yet: the flow bench. The falling-edge flops of the DTC pair take no reset, but
       ``rtl/pml.sv`` still returns from a function. Yosys outside the tests synthesised the whole
       top to 20703 cells in 33 CPU seconds at the core of 6abae8d (``doc/notes/logic-control.md``).
   * - M14
     - A failed lock check prints the rms phase of a noiseless run as jitter_ps.
     - Low
     - No figure and a failure.
     - The model bench prints ``model_locked = 0`` and no jitter, spur or cold-start figure when its
       lock check fails, so the project's ``model_lock`` row fails and the rows left unprinted fail
       as not measured. Shown with plants that cannot lock in ``tests/test_model_bench.py``; the
       planted swapped latch is aimed at ``model_lock``.

Review of the plan amended after the model's landing
----------------------------------------------------

One reviewer read the amended plan with the same method, by reading and by short NumPy and ngspice
runs at the slow corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The ratio pair launched on the rising edge of ref_direct is read 0.17 ns before the next launch
       at ss with junction areas, and 0.4 ns after it with a gain start 41% high.
     - High (lock)
     - The ratio pair launched on the delayed edge, which the read follows.
     - The ratio pair is launched on ref_clk in ``rtl/pml.sv``. The divider bench prints
       ``ratio_hold_ps`` at 3.6 GHz with the divided edge 1.6 cycles late and the code falling from
       the largest to 0, and ``ratio_setup_ps`` with the edge 1.6 cycles early. They read 504.4,
       533.9 and 485.3 ps of hold and 686.3, 613.5 and 729.7 ps of setup at tt, ss and ff (divider
       bench at 1708bdb). The hold assumes a gain estimate within 3% and reaches zero at an estimate
       36% high at tt and 38% at ss. The reset value of DTC_GAIN is 24 codes a cycle, about the
       DTC's gain at 3.6 GHz at ss, and the DTC bench prints ``start_step_ps``, the delay of the
       largest code that it lets the logic emit, against the step that the hold assumes, at every
       corner. The logic bench's ``lms_reset_ff_3g6`` and ``lms_reset_ss_4g8`` take the estimate
       from that value to within 3% at the far ends (``doc/notes/dtc-gain-start.md``).
   * - P2
     - With the code saturating at 255 at ss, pd_q leaves the DTC at most 0.49 ns of its 0.7 ns
       precharge.
     - High (spur, lock)
     - The code clamped at 5.5 periods of the gain estimate, and the pair launched on the falling edge.
     - ``rtl/pml.sv`` clamps the code at min(255, ⌊5.5 c⌋), checked in ``tests/test_logic_mirror.py``,
       and launches the pair on the falling edge of ref_direct. The DTC bench prints
       ``dtc_settle_top_ps`` for a code after the largest one, changed at the latest instant the
       logic can change it: 0.013, 0.134 and 0.024 ps at tt, ss and ff, with 19.2 ps of pd_q hold at
       ff (DTC bench at 1708bdb). The model refuses a code that leaves the DTC less than its
       precharge (``tests/test_model_loop.py``).
   * - P3
     - 1 MHz/mV is out of reach at ss: 4.36 MHz/mV with plain sources, 1.7 with a cascode.
     - High (supply)
     - A row at 2 MHz/mV, a capacitor to vdd sized to cancel the rest, a bias that does not follow the
       supply, a larger filter capacitor.
     - Not built yet, with M1.
   * - P4
     - A phase step cannot judge K_dco: a +30% error reads 0.8 to 12%.
     - High (agreement)
     - A frequency step with the PI in a slow gear, judged by the slope of φ, ±30% self-tested apart.
     - As M6. The +30% and −30% self-tests are separate cases in ``tests/test_model_agreement.py``.
   * - P5
     - The model applies the DAC code at mid-period and refuses any edge after 2 ns.
     - Medium (model)
     - The code a full period after its decision, the edge limit from the timing rows.
     - ``rhifrac/model/loop.py`` and the transfers of ``rhifrac/model/jitter.py`` hold the DAC code
       of decision k through period k+1, and an edge is refused only when it leaves the DTC less
       than its precharge. The mirror matches the RTL bit for bit (M3), and the model reproduced
       the 25 logged transistor cycles exactly at tt (loop bench at f049df0), and the 34 logged
       cycles exactly at tt and ss in the whole run at commit 65b2549 (slopes of φ 1.7% apart at ff),
       and at every corner in the whole run at commit 2f5d735.
       The model bench ran at every corner in that run without refusing an edge.
   * - P6
     - The slope separates every start only at 56 to 64 cycles with a 24 to 32-code step.
     - Medium (agreement)
     - The slope over at least 32 cycles, the share of separating starts printed, misses listed.
     - As M6. The step is sized for a ramp of about 0.3 cycle a period (30 codes at tt). On the tt
       plant over 128 starts a 16-code step separated only 77 to 88% of them, against 94.5 to 100% at
       30 and 32 codes (model, 014e710).

Findings of the benches
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The gate's master latch, written against an always-on keeper, never closes when cold, at low
       supply or under mismatch.
     - High (invariants)
     - A keeper clocked off while the master is transparent.
     - The gate bench's row ``gate_closes``, six mismatch draws a corner.

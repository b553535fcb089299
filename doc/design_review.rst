Design review
=============

The plan was reviewed before any circuit was designed, and again later by reading the plan and the
specification. This table keeps each finding, its fix and the run that covers it. A finding whose run
does not exist yet says so, and its part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - A 3-level stage two overloads near full scale (47 dB SQNR at 0 dBFS).
     - Stage two is a 5-level flash of four StrongARMs with four quarter-weight DAC2 elements,
       c = 0.5.
     - ``circuits/hebquill.sp`` (four comparators, ladder), ``circuits/stage2.sp`` (four elements).
       The model sweep up to 0 dBFS and the +0.95 FS transistor segment at ss_cold are not built
       yet (pending ``model``). The modulator bench prints ``x2_peak_v`` for every corner.
   * - F2
     - high
     - Idle tones of the 1-bit stage one leak into the band through the finite gain.
     - Roff = 40 R1 from vref and to vss injects 2.5% FS, which the cancellation subtracts.
     - ``circuits/stage1.sp``; the offset constant is in ``synth/loop_coefficients.json`` and the
       modulator's zero-input segment is held to 1% FS after its subtraction. model_idle is pending.
   * - F3
     - high
     - The AC and noise benches had no operating point, and an integrator's T(0) gives no gain.
     - noise1 holds the inputs at the static DAC level, the loop benches give each integrator a
       DC path open in band and report the OTA's own A(0).
     - ``benches/noise1.sp``, ``benches/ota1_loop.sp``, ``benches/ota2_loop.sp`` print
       ``vg_diff_mv`` and ``out_diff_v`` at their operating point.
   * - F4
     - high
     - The whole-modulator run had no CPU margin.
     - Budget by count, at most 150k time points, a delay line of at most six stages.
     - ``benches/modulator.sp`` prints ``tran_points`` and ``tran_iterations``.
   * - F5
     - medium
     - The SNDR budget left out the finite-gain leak and the real retiming delay.
     - Leak and measured alpha go into the model, OTA target 70 dB.
     - Not built yet (pending ``model``).
   * - F6
     - medium
     - OTA2's finite bandwidth lowers stage two's gain beyond what trim can absorb.
     - The synthesis includes each OTA's unity-gain frequency and centres both capacitors.
     - ``synth/synthesize.py`` (``capacitor_shift_for_bandwidth``) and its tests. The model's
       trim search is pending.
   * - F7
     - medium
     - With code 8 at 1.016 C the array reached only +22%.
     - C = C_mid (0.745 + 0.034 code).
     - ``circuits/cap_trim.sp``. The trim search at ff, -40 C is pending with the model.
   * - F8
     - medium
     - Switched-off units load x1 and cost phase margin at code 0.
     - Compensate for code 0, run the loop benches at codes 0 and 15.
     - ``benches/ota1_loop.sp`` and ``benches/ota2_loop.sp`` at both codes, every corner.
   * - F9
     - medium
     - Power-up was shown for one fast ramp only.
     - Level-sensing start-up that turns off, four supply cases, the modulator starts from a ramp.
     - ``benches/bias_startup.sp`` (10 ns, 1 us, 1 ms, dip), ``benches/modulator.sp`` (ramp,
       64 clocks, prints bias, x1 and x2 common mode and y1 activity).
   * - F10
     - medium
     - Test-mode gates at the pins cannot short a driven input.
     - The series NMOS opens and a replica R1 pair from VCM drives the virtual grounds.
     - ``circuits/test_switch.sp``; ``benches/test_mode.sp`` holds the pins at +0.4 FS through
       50 ohm, reads zero within 0.1% FS in test mode and +0.4 FS within 1% FS from 32 clocks
       after test mode ends (rows test_mode_zero and test_mode_recovery, every corner, pending while
       ngspice's step control stops these runs).
   * - F11
     - medium
     - Jitter of the delayed retiming edge was not budgeted.
     - Retimer edge jitter at most 2 ps rms, estimated from .noise.
     - Not built yet (pending ``retimer_jitter``).
   * - F12
     - low
     - A beta multiplier's current moves from x0.58 to x1.70 over corners.
     - Constant-gm budget, OTAs sized for x0.6 to x1.7.
     - ``benches/bias_startup.sp`` prints ``ib1_ua`` and ``ib2_ua`` at every corner.
   * - F13
     - low
     - Arithmetic of the flicker noise and of the setup window.
     - Corrected in the plan.
     - noise1 at ss and 105 C. flow_setup is pending with the logic.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Make-before-break DAC1 switching joins the virtual grounds through 200 ohm during the
       overlap, a third harmonic near -61 dBc.
     - Every DAC element switches break before make, from a cross-coupled NOR pair with a dead
       time of two inverter delays.
     - ``benches/dac_edge.sp``: rows dac_break_before_make (dead time above zero on both edges) and
       dac_edge_skew (both edges within 10 ps), every corner and temperature. The edge charge against
       virtual-ground voltage for the model is pending (``model``).
   * - R2
     - high
     - The model's SNDR holds no circuit distortion, so a nonlinear stage one passes model_sndr.
     - Integrator nonlinearity and DAC1 edge charge, extracted from transistor runs, go into the
       model.
     - Not built yet (pending ``model``).
   * - R3
     - high
     - At +FS the idle offset exceeds what DAC1 can remove, so stage one overloads above 0.585 V.
     - DAC1 is 5% stronger than the input path (Rd1 = 0.95 R1, switches scaled alike), and the
       cancellation divides by that ratio.
     - ``synth/synthesize.py`` (``dac_ratio``, ``input_gain``), ``circuits/loop_values.sp``; row
       fs_headroom, from noise1's operating point at +FS, holds the current DAC1 has left on each
       side above zero (2.96% of the input current at tt). A transistor segment near +FS is pending
       with F1.
   * - R4
     - medium
     - Test mode was never run on transistors.
     - A transistor bench of test mode with the pins held at +0.4 FS, at every corner, with its own
       rows. It is a bench of its own rather than a fourth modulator segment, because the modulator
       run is already the longest in CI.
     - ``benches/test_mode.sp``, rows test_mode_zero and test_mode_recovery. Both stand in the
       pending list, because ngspice's step control stops the test-mode runs.
   * - R5
     - medium
     - The start-up bench accepts a bias that settles at zero current.
     - Each current is compared with the conducting operating point, found separately and checked
       to conduct, at the same corner and temperature.
     - ``benches/bias_startup.sp``; the planted start-up fault must fail bias_startup.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - The long runs stop with "timestep too small" at fast digital events (mismatch sample 3 at
       0.657 us every time).
     - Traced by cut-down decks to the trapezoidal rule ringing on the femtosecond inner node of
       every MIM capacitor (the kit's 55 mOhm series resistor), and to Gear steps landing across
       the retiming receivers' transitions. The long benches use Gear with a 0.25 ns step ceiling,
       which ends the ringing, but runs still stop: in the CI check of commit 3626df3 the ss_cold
       modulator run at 3.688 us and mismatch sample 4 at 8.219 us (node clk, while the
       comparators regenerate) and the ff_hot test-mode run at 4.568 us (node vinp), so C1 stays
       open. In the CI check of commit a57b329 four runs stopped; the ss_cold test-mode run stops
       0.22 us in, and with every node saved it shows Q1 left metastable, then integrated with
       steps longer than its regeneration time constant, so the difference on its latch nodes
       changed sign at every step until Newton failed. The latch nodes' charges fall under the
       charge tolerance of the truncation test, so the step control does not see them. The
       other three stops fall in the second delay-line receiver's transition at the retiming
       edge (ff_hot, mismatch sample 3) and in the comparators' regeneration (ss_cold). There
       Newton's method fails from the last accepted point at every step size: with itl4 at 50
       or 300 the ff_hot run takes the same points and stops at the same time. trtol 1 and KLU
       each moved the stops without ending them and cost 1.5 to 2 times the iterations. The
       runs and their results are in ``doc/design_notes.md``.
     - Cured by the step control of C12: the eleven long-run decks of the final circuit completed
       outside CI with no failed Newton solve under the probe's counter (design notes, Step control
       of the long runs), and no run stops in CI (``grep -rl 'Timestep too small' build/signoff``
       prints nothing after ``make test``).
   * - C2
     - high
     - Retimed bits ring from point to point (y1 from -58 mV to 1.261 V at tt).
     - Gear integration, which does not ring on these nodes.
     - Rows retimed_rails, retimed_rails_mismatch and retimed_rails_test_mode hold the largest
       excursion of y1 and y2 beyond the rails while converting to 20 mV.
   * - C3
     - medium
     - With a 1 ns ceiling Q1 decided against x1 at -164 mV after a decision at +0.7 mV.
     - The quantizer bench has a case with a decision at 0.5 mV followed by one of the other sign
       at 150 mV, both signs, every comparator.
     - Row quantizer_recovery (``quantizer.wrong_after_small``) at every corner and temperature;
       rows q1_sign, q1_sign_mismatch and q1_sign_test_mode count Q1 decisions against the sign of
       x1 beyond 10 mV in the long runs.
   * - C4
     - medium
     - The loop benches built stage one again by hand, so the extracted core would never be judged.
     - Stage one and stage two bring their capacitors' output plates out as ports (cfp, cfn), and
       the loop, noise and DAC edge benches instantiate the stage cells and open the loops there.
     - ``benches/ota1_loop.sp`` on the extracted stage one; ``benches/ota2_loop.sp`` on stage two.
   * - C5
     - medium
     - Every clock cost at least 125 time points, and CI's long runs came to about 330 CPU-minutes.
     - The long runs print their time points, Newton iterations, rejected steps, iterations per
       point and the simulator's CPU seconds, and .ci/run prints CI's wall time against 105 minutes
       and its CPU time against 240 CPU-minutes (C14).
     - ``benches/modulator_post.py`` figures; CI log. The budget is not met yet: 430,000 to
       445,000 iterations a long run and 512.5 CPU-minutes for CI (``ci_cpu_budget`` in the pending
       list; 566 CPU-minutes for the eleven long runs of the final decks, C14). Stage one's
       extraction is simulated with its fingers joined, which took about 28% off
       a long run. The loop and DAC edge benches factor their matrices with KLU, five to twelve
       times faster than sparse 1.3 on the extracted stage one; the long runs gain nothing from it.
   * - C6
     - medium
     - Flash kickback narrows stage two's range near full scale.
     - The test-mode bench continues at +0.95 FS after test mode, where x2 and the flash decisions
       are checked.
     - Rows stage2_near_fs_swing (x2 within 0.25 V per side) and stage2_near_fs_flash (no flash
       decision against x2 beyond 10 mV from a threshold), every corner.
   * - C7
     - low
     - The planted start-up fault's changed line kept the correct line's comment.
     - The changed line says what the faulted device does.
     - ``tests/faults/startup_sense_gate_on_pb.patch`` (read).
   * - C8
     - high
     - The DC figures moved with the step ceiling (sample 4: 0.481 %FS at 0.25 ns, 2.610 %FS at
       1 ns).
     - The typical run and the worst mismatch sample run again with every step bound halved
       (the 0.5 ns ceiling and each pacer window's step, ``--at step_scale=0.5``).
     - Both runs of the final decks, outside CI, under the probe's counter: no failed solve. The
       row's figure moved by 0.025, 0.025 and 0.032 %FS at tt (-0.4, 0, +0.4 FS) and 0.035, 0.041
       and 0.016 %FS in mismatch sample 2, more than the 0.02 %FS asked. That is the resolution of
       one run's figure: one 128-clock average spreads by 0.011 to 0.019 %FS (standard deviation
       when its window ends 0 to 24 clocks earlier), and averaged over those 25 windows the six
       figures move by 0.000 to 0.019 %FS. Design notes, Step control of the long runs.
   * - C9
     - medium
     - The modulator's own offset at zero input (-0.11 %FS) already misses test_mode_zero's 0.1 %FS.
     - Roff is drawn at R1's width from the same rppd, its length from the same fit, and R1, Rd1 and
       the replica are strings of one unit, so the subtracted constant follows the drawn ratio.
     - Row test_mode_zero at every corner, with the modulator's zero-input segment printed beside
       it (``modulator.dc_zero_pct``).
   * - C10
     - high
     - On the extracted stage one OTA1's CMFB margin read 45.8 degrees at ff_hot, -40 C, code 0,
       because the drawn cmg net added about 78 fF against 500 fF of sense capacitance.
     - Sense capacitors of 24 um (870 fF each) with their top plates on cms, the CMFB series
       resistor beside the spines, and cms and cmg drawn between the output tracks.
     - Row ota1_cm_pm on the extracted stage one at every corner and temperature (60.3 degrees
       worst on the finger-merged netlist, 57.4 on Magic's own); rows ota2_cm_pm and ota2_pm for
       the shared cell.
   * - C11
     - high
     - The model with each corner's block runs gave 64.55 dB at tt: falling data reaches DAC1's
       steering switches 92 ps after rising data, so every transition adds 1.3 to 2.7 fC, and the
       number of transitions follows the input.
     - Attempt 1 (commit d322cd7, taken back) balanced the retiming latch's own edges within 6 ps,
       but the steering gates then moved 44 ps earlier on falling data, model.sndr_db read
       64.47 dB at tt, and the long runs stopped at tt and in two more mismatch samples. Attempt
       2: a second retiming latch passes Q1's complement and DAC1's NOR pair takes each rail
       through its own inverter, so both pulse signs have the same length whatever the latches'
       edges; the y1 pin has its own buffer. The common charge fell from +1.3 to +2.7 fC to -0.45
       to +0.79 fC at tt, and model.sndr_db read 71.30, 63.07 and 62.47 dB at tt, ss_cold and
       ff_hot on the extracted stage one (outside CI). The part that follows the input level is
       left, and its source is not found (design notes, DAC).
     - Rows model_sndr, model_sndr_gain60 and model_overload with the block runs at every corner;
       dac_edge_skew on the extracted stage one; test_mode_zero (C9).

Review of the corners and model landings
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C12
     - high
     - The cause of C1: one Newton solve across a regenerating latch or the switching retiming
       cascade, with a step near the latch's time constant, diverges (PSP103 has no voltage
       limiting), and ngspice retries from the diverged point at every smaller step.
     - The long benches bound the step only where latches regenerate: a pacer on the bench holds
       it near 11 ps while a comparator latch decides, near 45 ps while the retiming edge reaches
       the DACs and while the supply ramps, and near 90 ps as the retiming receiver approaches its
       trip point; the ceiling elsewhere is 0.5 ns, and the clock starts after 32 periods, once the
       bias is up. Traces, profiles and the choice are in the design notes (Step control of the
       long runs).
     - The probe's counter over whole runs of the final decks, outside CI, one thread each: no
       failed solve in the eleven CI decks (464,551 to 488,144 iterations a modulator run, 309,314
       to 325,528 a test-mode run; design notes, Step control of the long runs). In the CI check
       of commit 59430fd (``.ci/run`` on a clean clone) no run stopped, with the same figures;
       rows mod_dc_mismatch, q1_sign, test_mode_zero, test_mode_recovery, stage2_near_fs_swing and
       q1_sign_test_mode are met. Also no failed solve with every step bound halved (C8).
       The ten extra draws of ``make robustness`` completed with no failed solve either.
   * - C13
     - high
     - DAC1's edge charge that follows the input level is made by its extraction in the model's
       block runs.
     - The charge comes from a fixed-pattern run (``model/blocks/dac1_pattern.sp``): a cycle that
       holds every context of previous bit, bit and next decision, at -0.4, 0 and +0.4 FS and two
       places of x1, the input's DC current taken off at the virtual grounds, Q1 forced through its
       reference pair; each transition against the quiet clocks of the same bit and next decision.
       Alpha stays from the stage-one loop run.
     - ``tests/test_extract.py`` (synthetic currents with a known charge per direction, kicks that
       differ by bit and next decision, both orders, a missing context, a run that left its pattern
       or ended early). The model bench prints the charge per segment, its spread and its move with
       the window start, and ``.ci/run`` lists them per corner; in the CI check of commit 29f4522 the
       charge moved by at most 0.045, 0.054 and 0.084 fC at tt, ss_cold and ff_hot (design notes,
       DAC1's edge charge).
   * - C14
     - high
     - CI took 97 minutes and 704 CPU-minutes on 8 cores, about 352 minutes on 2 cores.
     - The pacer's windows replace the 0.25 ns ceiling, and the start-up runs without a clock for
       32 periods and settles 8 before the first segment (64 before). That does not pay for the
       pacer: a modulator run takes 464,551 to 488,144 Newton iterations (421,000 to 454,000
       before), and the eleven long runs 566 CPU-minutes.
     - ``.ci/run`` prints CI's wall and CPU time: 90.3 minutes and 664.1 CPU-minutes on 8 cores in
       the CI check of commit 59430fd, within the 105 minutes; the 240 CPU-minute budget is not met
       (``ci_cpu_budget`` in ``signoff/pending``).
   * - C15
     - medium
     - ``make modulator`` ended with "Error 1" because model_agree prints nothing.
     - Not done yet.
     - ``model_agree`` in ``signoff/pending``.
   * - C16
     - low
     - ``measure/trim.py`` imports ``model/parameters.py``, the one import that runs up the tree.
     - Not done yet.
     - Reading the tree.
   * - C17
     - high
     - The edge charge common to both directions, about 1.1 fC at tt and 2.0 fC at ff_hot, costs the
       model 3 to 8 dB.
     - Its path is Q1's kickback on x1, the part of it that follows x1: with Q1's inputs buffered by
       ideal sources the fixed-pattern run read 0.12 to 0.21 fC at tt against 1.04 to 1.22 fC. Not
       cut in the circuit: faster OTA1, an RC in front of Q1, neutralizing capacitors and cancelling
       the kick's common mode fell short, and a preamplifier in front of the latch cut it to 0.11 to
       0.55 fC over the corners but multiplied the long runs' Newton solves and was taken back
       (design notes, DAC1's edge charge).
     - The fixed-pattern run prints the charge at every corner in CI; rows model_sndr,
       model_sndr_gain60 and model_overload stay in ``signoff/pending`` with their figures, cause
       and attempts.

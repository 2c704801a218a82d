Design review
=============

The lane's plan was reviewed before any circuit was drawn, by reading the requirements and the plan and working each case by hand. Every fault below was shown with a failing case, and its fix is in the design. The last column names the test or run that covers the fault now, or the part that will cover it once built. A fault whose part is not built yet is also listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An AC-coupled bench source keeps its level at t = 0. The board capacitors (100 nF into 100 ohm, 10 us) never discharge in a 29 ns run, so a PRBS source that starts on a bit leaves the pads 400 mV off centre and about half the bits fail. The bench clocks have the same hazard.
     - high
     - Every AC-coupled bench source, data and both clocks, starts at its mean level. The lane script fails a run whose mean differential pad voltage over the compared bits exceeds 10 mV.
     - lane bench (``pad_mean_mv``, ``prbs_errors``); ``tests/test_lane.py`` feeds the lane script a deck whose data source starts on a bit and expects the pad-mean check to fail it
   * - R2
     - A threshold current at a bare latch input has almost no effect once the pair is steered. At a 150 mV threshold an undegenerated pair keeps 1/62 of its gain, so the Mueller-Muller vote becomes a coin flip.
     - high
     - Each slicer has a degenerated preamp (I R_E of 350 mV or more) on its own tail, and the trim and threshold currents are injected at the preamp output. The data slicers carry the same preamp for equal delay and load.
     - ``benches/slicer_dlev.sp`` at ss_cold, ss and ff (threshold and gain at the threshold over dlev codes); the model bench's lock rows (``lock_plus_300ppm``, ``lock_minus_300ppm``)
   * - R3
     - Divider outputs sit at the top level and can't clock a latch directly, and a single second divider can't put mid-bit edges on both the C2Q and C2I trees.
     - high
     - An emitter follower on each divider output, MOS tails in latches clocked through a follower, and the odd tree's first-level outputs retimed onto C2Q.
     - ``benches/div_demux_op.sp`` at ss_cold and ff (largest clock-pair Vbc, lowest tail voltage); lane ``prbs_errors``
   * - R4
     - The return-loss budget ignored rsil's temperature coefficient. The termination spans 68 to 142 ohm over the corners, and 150 fF of extra input capacitance would give 9 dB at ss.
     - medium
     - Extra capacitance at the CTLE input, calibration pair, termination body and wiring is held to 90 fF a side.
     - ``rl`` bench (``return_loss_db``) at every corner
   * - R5
     - Trim codes found for a stated 15 mV mismatch would leave every mismatch-free transistor slicer 15 mV off in the lane.
     - medium
     - The lane's codes use each slicer's nominal offset from its block run at the same corner. The stated 15 mV case serves only the model bench's lock and margin rows.
     - lane bench prints each slicer's nominal offset beside the offset its trim code implies
   * - R6
     - The odd slicer's sampling phase was neither controlled nor budgeted, and buffer a carries more load than buffer b.
     - medium
     - Buffer b carries a dummy load equal to the pair's clock inputs, and the model places each slicer's own sampling instant.
     - ``benches/clkbuf.sp`` (``ab_delay_ps``); the lane model uses the a and b delays from its own clkbuf run; the model bench's margin rows take the worse of the even and odd slicers, each at its own instant
   * - R7
     - Linear interpolator weights on fast clock edges give 5 to 8 ps of INL and code steps of several LSB.
     - medium
     - The mixing node is slowed to about 100 ps and an output buffer restores the swing.
     - ``benches/pi_phase.sp`` (INL and largest step); the lane model reads the same phase table
   * - R8
     - Binary code changes glitch the interpolator, for example 31 to 32 with skewed bits passes through 63 or 0.
     - medium
     - The code is retimed on one edge and decoded into a 32-cell thermometer that reflects at each quadrant boundary, so a polarity flips only on a clock whose weight is zero.
     - ``benches/pi_step.sp`` (15 to 16 and 31 to 32 with the bits skewed by 50 ps, largest excursion within 3 LSB)
   * - R9
     - At the stated levels the CTLE clips while the model superposes pulses, which would use most of the 20 % agreement row.
     - medium
     - Stage 1 takes the DC attenuation so each stage stays within 80 % of its range. The front-end run at 400 mVppd, scaled, must agree with the 800 mVppd run within 3 %.
     - ``benches/ctle_lin.sp``; ``eye_agreement_pct``; the model bench's check of the doubled 400 mVppd pulse against the 800 mVppd pulse (``frontend_linearity_pct``), which fails at tt and ss (``signoff/pending``)
   * - R10
     - Ready could rise with no signal, and a threshold search that waits to settle never ends under a frequency offset.
     - medium
     - The threshold step runs a fixed number of cycles and fails at either end of its range. Ready needs a threshold of code 6 or more and at least two votes a cycle.
     - the logic bench's ``dead_line`` and ``level_out_of_range`` cases (``tests/logic/bench_cases.py``)

Second review of the plan
-------------------------

A second reading of the plan and the specification found three more cases. They were reasoned through, not simulated, and each is also listed in ``signoff/pending`` until its run exists.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The PI retimes ``pi_code``, but the logic exports no clock, so the only candidate is clk640. The code then arrives after two dividers, a clock tree and a flop, which can land on a clk640 rising edge at one corner and a falling edge at another. Catching one bit early on 31 to 32 gives 63, half a UI off, every 26 cycles at 300 ppm.
     - high
     - The logic exports clk160, for the host too. The PI loads its code on the falling edge of its clk, half a clk160 period after the logic launches it, and the flow constrains that path at slow and fast corners.
     - the PI's retiming on clk falling is built (``benches/pi_step.sp``) and the logic exports clk160 (``rtl/nyanza_logic.sv``); the flow constraint waits for the flow
   * - S2
     - Each word starts with an odd-slicer bit (odd, even, odd, even), so RTL that pairs error bit j with word bit 2j uses the wrong data bit, the votes carry a constant bias and the CDR never locks. No run compared the transistor error stream with anything.
     - high
     - The order table pairs error output k with word position 2k + 1, and the lane script compares every error output with the sign of the slicer input about the threshold (samples within 10 mV of it are not judged) and adds the mismatches to ``prbs_errors``.
     - ``tests/test_order.py`` pins the pairing; the RTL pairs through the table, and the logic bench's lock and threshold cases fail when error bit j is paired with word bit 2j; the lane bench compares every judged error output with the sign of the slicer input about dlev and adds the mismatches to ``prbs_errors``
   * - S3
     - The slicers are trimmed with the CTLE on its calibration pair, but data pass through the other pair, whose offset differs. A 10 mV difference at the slicer input leaves every slicer 10 mV off after a successful trim, beyond the 8 mV allowed, and no bench sets cal_en high on transistors with mismatch.
     - medium
     - Run the CTLE over mismatch with cal_en high (with live data at the pads) and low, and add the offset difference at the slicer input to the trimmed-offset figure and to the model.
     - the slicer bench (``signoff sim signoff/nyanza.toml slicer``) drives the odd slicer through the termination and CTLE over 20 mismatch samples, trims with cal_en high and data at the pads, and checks the code with cal_en low (``offset_trimmed_mv``, ``cal_difference_mv``, ``leak_mv``). The pairs differ by 6.0 mV (3 sigma) at tt and 6.7 mV at ss, and the worst offset after trim is 4.9 mV at tt and 6.9 mV at ss. The model bench adds 7.3 mV (three sigma at tt with the present CTLE), on the side of each slicer's stated offset, to the offset left after trim. The leak of live data with cal_en high (``leak_mv``, up to 8.3 mV peak to peak at tt) is not fixed (``signoff/pending``)

Review of the first lane
------------------------

The first landed lane was reviewed against the requirements and the plan by running the whole transistor lane at tt with other start-up and solver settings, by running single blocks at their worst corners, and by checking the channel, the model and the tests independently. A later reading of the changed plan added R19 to R22, and a second scratch run of the lane added R23 to R25.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The whole lane has no DC operating point in ngspice, so the lane bench stopped before any bit was carried.
     - high
     - The lane starts from a power-up transient: ramped supplies, board capacitors and the channel at their steady-state levels, start-up holds released by 4 ns, one kick for each divider, KLU at 5 ps.
     - lane bench (``prbs_errors``, ``pad_mean_mv``, each line's ``drift``); the 5 ps step against 1 ps in the design notes (Lane start, Solver and step)
   * - R12
     - The lane script placed every sampling instant about 36 ps late, because it added the PI table's phase to the start of the Q clock.
     - high
     - One time reference: the lane's bench clocks are the PI phase bench's waveform, whose I clock crosses zero rising at whole CK periods.
     - ``tests/test_lane.py`` (a known code at a known instant on a stand-in deck, the I clock's crossings, the sampling instants); the lane's ``pi_phase_error_ps``
   * - R13
     - The model took the pulse's low level from the first sample of an AC-coupled step (0 V), so it locked 10 ps early and put dlev at 115 mV instead of 69 mV.
     - high
     - The signal is a sum of half pulses about zero.
     - ``tests/test_lane.py`` checks the lock phase and dlev on the committed tt step (``tests/cases/frontend_step_tt.txt``) against an answer computed apart from the model; ``eye_agreement``; the model bench's statistical eye sums the same half pulses (``tests/test_bathtub.py``)
   * - R14
     - After a row handover the PI's phase was still 6 ps off when pi_phase read it at ss_cold, which gave 8.3 ps INL and a non-monotonic step.
     - medium
     - The slow selects were the high-going ones that a full row's level lifts through seven cell bases. Rows 1 and 2 now hold their levels on strong lines that switch in the middle of the row's partial turn, so no level moves at a row handover, and the largest code-step excursion is 1.82, 1.71, 1.85 and 2.24 LSB at tt, ss, ff and ss_cold. The selects still settle 549 ps after the clk edge at ss_cold, not within a quarter CK period, so the PI table holds each handover for a second edge and reads every code about 800 ps after it (design notes, PI).
     - ``benches/pi_step.sp`` at the four corners and the crossings (``step_excursion_lsb`` and the select settling); ``make pi-table-check``; the quarter CK period stays open (``signoff/pending``)
   * - R15
     - The bias block starts slowly and its operating point fails in some benches at ss_cold, and the ss and ss_cold clock figures used an ideal reference.
     - medium
     - Where ngspice's own search fails, a block bench holds the bias block's reference core and lines at the bias block's own operating point at the same corner, for the operating point only, and lets them go when the transient starts. The ``clkbuf`` and ``div_demux_op`` figures at ss and ss_cold were made again with it. The holds leave each line driver's gate off its loaded value, so the lines sag by about a millivolt in the first nanoseconds of such a run, which stays open.
     - every transient block bench at the four corners (design notes, Bias block in the block benches); the lane's drift print
   * - R16
     - The clock converter takes the C4 follower outputs, one Vbe below the level its bench drives, and its preamp tail saturates.
     - low
     - The clock has its own converter, ``cml2cmos_clk``, whose preamp pair sits under a cascode on a tail mirrored from the comparator's reference, and its bench drives it through the divider's followers at the lane's level. Over the four corners its largest Vce is 1.46 V and its largest Vbc 0.28 V, where the data converter in its place reaches 1.88 V and 0.67 V.
     - ``benches/cml2cmos.sp`` at the four corners (``clk_vce_max_v``, ``clk_vbc_max_v``, ``c4_cm_v``); lane ``soa_violations``, which lists no clock-converter device at any of the four corners
   * - R17
     - The code that turns block runs into the lane's codes and the channel figures had no test with a known answer.
     - medium
     - Tests with known answers.
     - ``tests/test_lane.py`` (sampling instants with each buffer's own delay and edge, lock, trim sign and dlev code), ``tests/test_model.py`` (lock nearest the pulse peak, the data slicer's threshold in the vote), ``tests/test_channel.py`` (the connector by hand, loss and fit error from the ladder)
   * - R18
     - The plan's CPU figure was wrong by a factor of 2 to 12.
     - medium
     - KLU at 5 ps for the lane and the front-end runs; 20 CPU minutes for the lane bench a corner and 160 for the whole sign-off run.
     - the CI time of each landing: on a clean clone of commit 0a06cb3 the whole of ``.ci/run`` took 111 CPU minutes and the lane bench 12.8 to 15.8 a corner; the model bench is over its own 8 at ff and ss_cold (``signoff/pending``, model_cpu)
   * - R19
     - Hold values from the bias block's own unloaded operating point leave each line away from its loaded value, and the first lane drifted 9 mV through the compared bits.
     - high
     - Holds from operating points of the bias block loaded as in the lane, the current of the other blocks measured by an 8 ns run of the lane's clock side on ideal lines (``benches/lane_loads.sp``), and a run voided when a line moves its tails by more than 2 %.
     - lane bench (``drift_*_mv`` and ``drift_*_tail_pct`` for every line)
   * - R20
     - The board capacitors start empty in silicon and the CTLE's input needs about 2.5 ms to settle, while trim finishes in microseconds.
     - medium
     - A programmable settling wait before trim (SETTLE, 2.5 ms after reset), and a front-end run from empty board capacitors at every corner. The pads come within 1 % of their level in 2.12, 2.37, 1.90 and 2.31 ms at tt, ss, ff and ss_cold, and the slicer inputs' common mode within 1 mV in 0.39 ms at most.
     - ``python3 -m nyanza.settle --corner C``; the logic bench's case that asks for trim before the wait has passed
   * - R21
     - The lane's holds would hide a bias block that never starts.
     - medium
     - A bias start-up bench with no holds, both ramp rates and orders, every corner. The kick is a PMOS into the core's top, released by a copy of Q2's own current with a 3:1 hysteresis, so it lets go once on every ramp (on the 1 ms ramp at VCC of 1.22 to 1.68 V over the four corners). After a 1 ns ramp every line is within 1 % of its value in 1.23, 1.45, 1.06 and 1.79 us at tt, ss, ff and ss_cold, in either order, and after a 1 ms ramp it is there when the ramp ends. The first start-up oscillated during the slow ramp (design notes, Bias start-up).
     - ``make bias-start`` (``python3 -m nyanza.bias_start --corner C``, which fails a case unless the kick lets go exactly once), on commit c1e7a3f
   * - R22
     - CTLE stage 1 sits at 1.40 V Vce at rest at ff and reaches 1.6 V with signal.
     - low
     - Rest Vce of 1.3 V or less at ff. The present CTLE, with 200 ohm stage-1 loads at 1.5 mA, rests at 1.26 V at ff with its pads behind the board capacitors.
     - ``benches/ctle_rest.sp`` at the four corners (stage 1 at 1.21, 1.16, 1.26 and 1.24 V Vce at tt, ss, ff and ss_cold); lane ``soa_violations`` under signal
   * - R23
     - With the lines still settling, the error slicer's threshold moved and its outputs read 0 in every compared bit.
     - high
     - Settled bias before any bit is judged, the drift rule, and error outputs that toggle.
     - lane bench (``error_stream_mismatches``, ``error_stream_judged``, ``error_stream_ones``), added to ``prbs_errors``
   * - R24
     - The PI took its code while the supplies ramped and lost its quadrant bit.
     - high
     - pi_clk falls once after the ramp (2 ns).
     - lane bench (``pi_phase_error_ps``, the PI's measured phase against its table)
   * - R25
     - In the lane the even instants came 3.2 to 3.6 ps after the clkbuf bench's figure.
     - low
     - The clkbuf bench loads each buffer as the lane does, and drives them from the PI's output as the lane does, which was the larger part.
     - ``benches/clkbuf.sp``, driven by the PI's own recorded output and loaded as in the lane, reads within 0.25 ps of the lane's delays at the four corners; lane bench (``even_instant_error_ps``, ``odd_instant_error_ps`` and ``even_from_lock_ps``)

Review of the four-corner lane
------------------------------

The lane that carried PRBS7 at all four corners was reviewed by reading its netlists, benches, logs and waveforms, by a clean-clone run of CI, and by separate code that recomputed the model bench's margins at ss and judged the tt lane run from its raw waveform. Forty slips were also planted in the measurement and model code to see which the tests caught.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The early timing margin missed at ss: 0.105 UI (odd slicer, +300 ppm) against 0.12. The Mueller-Muller lock sat 8.8 ps before the bathtub's centre and the odd slicer 1.9 ps later still (0.110 UI), the locked phase spread over 11.6 ps peak to peak (0.053 UI), the calibration difference cost 0.032 UI and random jitter 0.023 UI.
     - high
     - The loop votes on the word that has just arrived, one clk160 cycle less latency. It acquires with proportional and integral gains of 1/4 and 1/512 of a code a vote and tracks with 1/32 and 1/2048 after the first good lock window. A programmable vote bias (VOTE_BIAS, 20 eighths of a vote a cycle at reset) holds the loop about 8 ps after the Mueller-Muller zero, nearer the bathtub's centre. The loop's own spread on a straight PI table is within the plan's ±2 LSB (4.8 ps at ss). With the PI's measured table it stays near 10 ps, because at 300 ppm the code sweeps every code and the table's INL shows in the locked phase. The attempts are in the design notes (CDR loop).
     - margin_early and margin_late at ss and ss_cold in the sign-off run; the logic bench's case ``locked_spread_plus_300ppm`` (5.0 ps peak to peak at most on the committed tt pulse)
   * - R27
     - The margin held only for PRBS7's statistics. Random data, closer to a scrambled host link, gave about 0.025 UI less at ss.
     - medium
     - The model bench prints which pattern its bathtub assumes (``pattern_period_bits``) and, beside the PRBS7 figures, ``margin_early_random_ui`` and ``margin_late_random_ui`` from the exact distribution of the cursors' sum over independent random bits, with the same offsets, noise, jitter and locked-phase spread. They are estimates with no row.
     - the model bench's print; ``tests/test_random_data.py``; datasheet, Model
   * - R28
     - The model bench could not join the sign-off run. It took 22 CPU minutes at ss, 10 to 14 of them the PI's whole phase table.
     - high
     - The PI table is measured from two quadrants and the codes on both sides of every quadrant boundary (``benches/pi_quadrant.sp``, ``nyanza/pi_table.py``), checked once against the whole table at every corner (design notes, Phase interpolator). The front end's start-up deck always runs from its supply ramp, because ngspice's own search fails on it at ff and ss_cold after 2.3 CPU minutes. The lane starts at 4 ps at tt, where every run met the HBT's temperature-limit trap at 5 ps. Both benches print their CPU by step.
     - the model bench in ``signoff/nyanza.toml``; the sign-off run's CPU in the README
   * - R29
     - The lock at -300 ppm failed at ff (state 4, not ready within 12000 cycles).
     - medium
     - While the phase slips, the vote averages +2.25 votes a cycle at ff. At -300 ppm that drove the frequency word away from the -1.22 codes a cycle it needs, and the old proportional path, at most 1 code a cycle, could not hold the 1.22 codes of drift, so the word ran to its limit and stayed. The shorter loop locks from all eight start phases tried, and a frequency word held beyond 2 codes a cycle for 256 cycles is cleared as a backstop.
     - lock_plus_300ppm and lock_minus_300ppm at every corner in the sign-off run
   * - R30
     - The slicer row passed by 0.37 mV at tt (7.63 mV), and the offset before trim reached 41.6 mV at 3 sigma against a trim range of about ±45 mV.
     - medium
     - The kit draws one mismatch sample for each device instance whatever its size, so the CTLE's tails and its stage-2 pair are now written unit by unit, and stage 1 has two units a side in its data pair and four in its calibration pair, with two always-off dummy units a side that cancel the data's leak through the idle pair. The calibration difference at 3 sigma fell from 7.3 to 2.0 mV at tt (2.4, 1.6 and 2.0 mV at ss, ff and ss_cold), and the worst offset after trim of 20 samples is 3.3, 2.6, 3.7 and 2.5 mV at tt, ss, ff and ss_cold (``signoff sim -j 2 signoff/nyanza.toml slicer --corner C`` on commit df661b6). The trim cells carry 1.4 times the current, so the range (about ±55 mV at ff and ss_cold, ±62 mV at tt and ±70 mV at ss) covers the offset before trim with room at every corner. The offset before trim still reaches 46.8 mV at 3 sigma at ss against the stretch row's 40 mV, most of it the slicer's own pairs.
     - the slicer row in the sign-off run; ``make slicer-corners`` at ss, ff and ss_cold, recorded in the datasheet
   * - R31
     - Of 40 planted slips, 12 passed every test, 10 of them in the code that judges a lane run and assembles the model bench's margins.
     - medium
     - Known-answer tests run the lane's evaluation on a synthetic record that the test builds (alignment anywhere in the PRBS7 period, the error stream about its threshold, the sampling instants and the capture edge, the energy of each supply at its own voltage, the board capacitors' levels), and the model bench's case evaluation on cases that differ in both orders. Each of 44 slips planted in a copy failed at least one of them. The calibration difference now enters each residual offset on the residual's own side, the worse sign of a mismatch.
     - ``tests/test_lane_evaluation.py``, ``tests/test_model_bench_cases.py``, ``tests/test_random_data.py``
   * - R32
     - Between 148 and 619 thin-oxide devices of the CMOS 1:2 stage and its divider exceeded 1.32 V in the lane (up to 1.56 V at ff).
     - low
     - Each CMOS latch had two clocked inverters whose inner node floated while the data device was off, and the edge that turned it off kicked that node 0.25 to 0.30 V past a rail for up to half a clk640 period, so the off clocked device carried the full swing plus the kick. The latch now passes its data through a transmission gate and closes its loop through a second one from a keeper, so no node floats. What remains at ff are edge overshoots of lightly loaded gates, up to 1.36 V for about 25 ps in the demux bench and 1.376 V in the lane (``python3 -m nyanza.netlist benches/cmos_demux2.sp --corner ff`` on commit bec0b69, and the sign-off run of commit 1f74c0d), which the lane bench now prints by block with the largest voltage and the longest stretch.
     - soa (stretch) at every corner; the lane's print of the excess by block
   * - R33
     - The lane script and the model bench imported each other.
     - low
     - Block runs (``nyanza/blocks.py``), the power-up start (``nyanza/power_up.py``), the training on the model (``nyanza/training.py``), the bench sources and the corner's runs each have a module, and the lane bench keeps its deck and evaluation. At tt the lane gave the same codes (97, 14, 31), 0 errors in 128 bits, 89.513 mV, 11.2417 pJ/bit and 2.60 % before and after, and the model bench 0.1202 and 0.3659 UI (``signoff sim signoff/nyanza.toml lane --corner tt`` and ``python3 -m nyanza.model_bench --corner tt`` on commit 75a6bcd, against the sign-off run of d738df5 and the model bench run of d73ff72).
     - the unit tests; the same figures at tt before and after

Found since the four-corner review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - The trim cleared its trial bit on mostly ones, but the DAC raises the threshold, so every slicer ran to code 0 or 63.
     - high
     - Mostly ones keeps the bit.
     - the logic bench's trim case; fault trim_sense
   * - R35
     - The datasheet's 800 mVppd at the pads named no load; read as open circuit, it halves the slicer's eye.
     - low
     - The port table and README give the matched 100 ohm load and 1.6 V open circuit.
     - documents only

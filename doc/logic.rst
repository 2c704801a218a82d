Lane logic
==========

The logic sits behind the lane's CMOS 1:2 stage. It widens the sixteen data and eight error bits at 640 Mb/s to a 64-bit word at 160 MHz, trims the three slicers, sets the error threshold, steers the phase interpolator with a baud-rate Mueller-Muller loop and checks PRBS7. It is SystemVerilog in ``rtl/``, one module a file.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Contents
   * - ``nyanza_logic``
     - top level, reset synchroniser, clock divider, output registers of the analog controls
   * - ``demux``
     - two 1:2 stages in time order, through ``rtl/bit_order.svh``
   * - ``cdr``
     - votes, threshold decisions, loop filter and phase accumulator
   * - ``sequencer``
     - settling wait, trim, threshold search, lock, time-outs and failure causes
   * - ``prbs_check``
     - self-synchronising PRBS7 checker with a saturating count
   * - ``regs``
     - register block

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 62

   * - Port
     - Dir
     - Width
     - Notes
   * - clk640
     - in
     - 1
     - from the lane's CMOS divider
   * - rst_n
     - in
     - 1
     - asserted at once, released on clk640
   * - data_in, err_in
     - in
     - 16, 8
     - from the CMOS 1:2 stage, launched on clk640 falling and captured on clk640 rising
   * - word, word_err
     - out
     - 64, 32
     - on clk160, in time order
   * - clk160
     - out
     - 1
     - for the host and the PI's clk
   * - pi_code
     - out
     - 7
     - to the PI, which retimes it on clk160 falling
   * - trim_even, trim_odd, trim_err, dlev
     - out
     - 6 each
     - offset binary, 32 is zero for the trims
   * - cal_en
     - out
     - 1
     - steers CTLE stage 1 to its calibration pair
   * - reg_addr, reg_wdata, reg_write, reg_read, reg_rdata
     - in, out
     - 5, 16, 1, 1, 16
     - register port on clk160

Clocks and reset
----------------

clk640 comes from the lane's CMOS divider. One 2-bit counter on clk640 gives clk320 and clk160, so every edge of the three domains is a clk640 rising edge and clk160 rises where clk320 falls. clk160 leaves the block for the host and for the PI, which retimes ``pi_code`` on its falling edge, half a clk160 period after the logic launches it.

A register that a slower clock reads is loaded one clk640 period before that clock rises and is held across the edge, so no capture lands on an edge where its source changes. This holds in simulation too, where a divided clock and the data it samples change in the same time step.

``rst_n`` clears every flop at once and is released through two clk640 flops. The release falls on a clk640 edge where neither divided clock rises.

Demux and bit order
-------------------

Each lane word is put in time order as it is captured on clk640 rising, from ``DATA_POSITION_SOURCE``. ``word[0]`` is the earliest bit, and every 16-bit group starts with an odd-slicer bit. ``word_err[8w + k]`` is the error decision of the even sample at ``word[16w + ERROR_PAIR_POSITION[k]]``. The CDR, the sequencer and the bench all pair error and data bits through that table, never by index.

CDR
---

Each clk160 cycle the CDR looks at the 32 even samples of the word that has just arrived. The last of them needs the next word's first bit, so it is judged a cycle later with the next word, and every other sample is judged at once, which keeps the loop's latency a cycle shorter than a whole previous word would. A sample with a data decision of 1 between a 0 and a 1 votes ``+sign(e)``, and one between a 1 and a 0 votes ``-sign(e)``. A positive vote means a late sample, so the loop moves the phase against the vote sum. PRBS7 gives about 8 votes a cycle. The same pass counts the error decisions above and below dlev on every even sample whose data decision is 1, for the threshold loop.

The loop filter is second order and works on the vote sum less a programmable vote bias (VOTE_BIAS, in eighths of a vote a cycle). This error, shifted by the proportional gain, plus the frequency word gives the step. The step is limited to ±3 PI codes and subtracted from a phase accumulator with 12 fractional bits, whose integer part is ``pi_code``. The frequency word integrates the error shifted by the integral gain and is limited to the same ±3 codes a cycle.

The loop runs with acquisition gains until the sequencer's first good lock window and with lower tracking gains after it. During acquisition 8 votes give a proportional step of 2 codes a cycle, more than the 1.22 codes of 300 ppm, so the phase can be held while the frequency word builds up. The tracking gains step a quarter of a code for 8 votes, so the pattern's swing in the vote sum moves the phase by a fraction of a code.

The bias makes the loop hold where the votes average VOTE_BIAS / 8 a cycle instead of zero. The Mueller-Muller zero lies before the centre of the eye on the model's pulses (8.8 ps before the 1e-12 bathtub's centre at ss), so a positive bias moves the sampling phase later and shares the timing margin more evenly between the two sides. With the default of 20 the even samples locked on average 8.3 ps after the Mueller-Muller zero at ss, 8.1 ps at ss_cold and 6.0 ps at ff (model, the model bench's RTL cases on f966b37, see the design notes, CDR loop), and 7.4 ps after it on the committed tt pulse in the logic bench's model. With noise-free decisions the expected vote is a staircase in phase, so a bias on a step's level would leave the phase free to wander along it. The default lies between steps at ss, ss_cold and tt. At ff it equals the level of the step from 5.5 to 7.0 ps after the zero, and the loop held 6.0 ps after it there.

Slipping across the UI, the votes do not average to zero, because the vote curve's late side is wider than its early side on the model's pulses (+2.25 votes a cycle at ff, +1.07 at ss). Under a frequency offset of the other sign this pulls the frequency word away from its target, and it could stay at its limit while the phase slips. A frequency word beyond 2 codes a cycle (490 ppm) for 256 cycles in a row is therefore cleared, and acquisition starts again.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Default
     - Unit
   * - proportional step, acquisition (CDR_GAIN[3:0] = 10)
     - 1/4
     - PI code a vote
   * - frequency step, acquisition (CDR_GAIN[7:4] = 7)
     - 1/512
     - PI code a cycle, a vote
   * - proportional step, tracking (CDR_GAIN[11:8] = 7)
     - 1/32
     - PI code a vote
   * - frequency step, tracking (CDR_GAIN[15:12] = 5)
     - 1/2048
     - PI code a cycle, a vote
   * - vote bias (VOTE_BIAS = 20)
     - 2.5
     - votes a cycle
   * - largest step of the phase
     - 3
     - PI codes a cycle
   * - frequency word at ±300 ppm, logic bench
     - ±1.23
     - PI codes a cycle
   * - latency from a sample to ``pi_code``
     - about 4
     - clk160 cycles

The host can hold the PI code (CTRL bit 3). The held code is loaded into the accumulator, so the loop takes over from it without a jump when the hold is released. The held code reaches ``pi_code`` as written, without the 3-code limit.

Bring-up sequence
-----------------

The sequencer starts after reset or a restart when CTRL.enable is set, which it is by default. Its steps run on clk160 and each one is bounded in cycles.

.. list-table::
   :header-rows: 1
   :widths: 14 10 36 40

   * - Step
     - cal_en
     - Length
     - Failure
   * - settling
     - low
     - SETTLE × 256 cycles (2.50 ms by default)
     - none
   * - trim
     - high
     - 6 decisions of 16 cycles: 8 for the code to take effect, 8 to count 256 samples of each slicer
     - a code at 0 or 63 (trim range)
   * - threshold
     - low
     - 8 cycles to settle, then 512 of sign-LMS from code 32
     - dlev at 0 or 63 while the data carried 2 votes a cycle or more (threshold range)
   * - lock
     - low
     - until ready, at most TIMEOUT × 256 cycles
     - time-out: no signal, or lock time-out

The three slicers are trimmed together. A higher trim code raises a slicer's threshold, so with no input a slicer reads mostly 1 while its threshold is below zero. Each bit of the 6-bit successive approximation therefore keeps the trial bit when more than half of 256 samples read 1 and clears it otherwise, so the result is the highest code whose slicer still reads 1 with no input, which leaves the threshold within one LSB below zero. The error slicer is trimmed with dlev at 0.

The threshold loop runs with the phase frozen. It adds the count above dlev minus the count below to an accumulator with 4 fractional bits, so dlev moves by at most two codes a cycle. Under a frequency offset the frozen phase drifts a UI every 52 cycles and dlev follows the eye, so the step runs for a fixed time and is judged at its end. We judge the range only when the data carried votes, because a line without transitions would otherwise drive dlev to an end and be reported as a threshold fault. Such a line goes on to the lock step, which names it.

During lock the threshold keeps adapting. The lock step judges 1024-cycle windows. The first window that meets all of the following hands the CDR over to its tracking gains, and ready rises at the end of the next one that meets them:

* the frequency word stayed within ±0.25 PI codes a cycle of its value at the window's start,
* the vote sum less the bias over the window is within ±256 votes,
* the window had 2048 votes or more,
* dlev is at code 6 (30 mV) or more.

A time-out with fewer than two votes a cycle over the lock step, or with dlev below code 6, gives the cause no signal, and any other gives lock time-out. A dead line leaves every data decision at the sign of its trimmed residual offset, which gives no votes, so it ends as no signal. A failure leaves ready low with the state and cause in STATUS until the next restart. Once ready, the CDR and the threshold loop keep running.

Registers
---------

The register port runs on clk160. A write takes ``reg_addr`` and ``reg_wdata`` on the clk160 rising edge where ``reg_write`` is high. A read loads ``reg_rdata`` on the edge where ``reg_read`` is high, and ``reg_rdata`` holds until the next read. A code register takes the host's value and reads back the code in use, which is the host's value while its override bit in CTRL is set. Addresses 13 to 31 read as zero, and a write to them or to a read-only register changes nothing.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 12 56

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0
     - CTRL
     - rw
     - 0x0001
     - [0] enable, [1] restart (write 1, reads 0), [2] clear PRBS_ERRORS (write 1, reads 0), [3] hold PI code, [4] to [7] override trim_even, trim_odd, trim_err, dlev
   * - 1
     - STATUS
     - ro
     -
     - [2:0] state (0 idle, 1 settling, 2 trim, 3 threshold, 4 lock, 5 ready, 6 failed), [4] ready, [10:8] cause (0 none, 1 trim range, 2 threshold range, 3 no signal, 4 lock time-out), [14:12] slicers whose trim ended at 0 or 63 (even, odd, error)
   * - 2
     - SETTLE
     - rw
     - 1563
     - settling wait in steps of 256 clk160 cycles
   * - 3
     - PI_CODE
     - rw
     - 0
     - [6:0] code held while CTRL[3] is set; reads the code in use
   * - 4, 5, 6
     - TRIM_EVEN, TRIM_ODD, TRIM_ERR
     - rw
     - 32
     - [5:0] code used while its override is set; reads the code in use (offset binary, 32 is zero)
   * - 7
     - DLEV
     - rw
     - 0
     - [5:0] code used while its override is set; reads the code in use (5 mV a code)
   * - 8
     - CDR_GAIN
     - rw
     - 0x577A
     - [3:0] proportional shift, a step of 2^(n - 12) PI codes a vote, and [7:4] integral shift, 2^(n - 16) PI codes a cycle a vote, both for acquisition; [11:8] and [15:12] the same for tracking
   * - 9
     - FREQ
     - ro
     -
     - frequency word, signed, 4096 is one PI code a cycle
   * - 10
     - TIMEOUT
     - rw
     - 64
     - lock time-out in steps of 256 clk160 cycles
   * - 11
     - PRBS_ERRORS
     - ro
     - 0
     - mismatched bits since the last clear, saturating at 65535
   * - 12
     - VOTE_BIAS
     - rw
     - 20
     - [7:0] signed, eighths of a vote a cycle taken off the vote sum; a positive bias moves the lock later

A flipped bit on the line counts three times in PRBS_ERRORS, once for itself and once for each of the two later bits that it predicts.

Testbench
---------

``python3 -m nyanza.logic_bench`` (``make logic``) runs the logic in Icarus under cocotb and prints ``tests``, ``failures`` and ``reset_unknown_outputs``. It exits non-zero when a tool is missing, the simulation stops early or its results can't be read. With ``--plot`` (``make logic-plot``) it also draws ``doc/img/training.png``. Everything else goes to ``build/logic/``, or to ``$SIGNOFF_DIR/logic/`` under signoff.

Icarus 13 can't read the unpacked array parameters of ``rtl/bit_order.svh``, so the bench has Yosys elaborate the RTL with ``read_slang`` and write it out as plain Verilog after ``proc``, and Icarus runs that.

The analog stand-in (``nyanza/standin.py``) closes both loops around the model. It builds the noise-free slicer input from the committed tt step response ``tests/cases/frontend_step_tt.txt`` through ``model.Link``, tabulated for each PRBS7 bit on a 0.25 ps grid over one UI. Sample m is taken at m UI plus a fixed offset plus 1.53 ps a PI code, with the code unwrapped across its circle, and the data run at their own UI for a frequency offset. Each slicer decides 1 where its input exceeds its threshold, which is its stated offset plus 1.5 mV a trim code about code 32, and for the error slicer also 5 mV a dlev code, so that, as on the transistors, a higher code of either DAC raises the threshold. With cal_en high, or on a dead line, the input is zero. The decisions are packed into ``data_in`` and ``err_in`` through ``nyanza/bit_order.py`` and launched on clk640 falling. The fixed offset puts code 0 0.3 UI after the model's lock, so the loop must pull in.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Case
     - Passes when
   * - reset
     - no output is X or Z with reset held from power-up or after its release, the codes are at their reset values and SETTLE reads at least 2.5 ms
   * - trim
     - thresholds of +12, -20 and +7 mV are each left within one LSB (1.5 mV) of zero
   * - threshold_search
     - with the PI code held, dlev ends within 1.5 codes of the model's settled level at that phase
   * - lock_plus_300ppm, lock_minus_300ppm
     - with offsets of +15, -15 and -12 mV, ready rises within 12000 cycles; over the next 512 cycles PRBS_ERRORS stays 0 and every even sample lies within 2 PI codes plus one cycle's drift (4.9 ps) of the model's lock phase, taken where the expected vote equals the default bias
   * - locked_spread_plus_300ppm
     - with the same offsets at +300 ppm, ready rises within 12000 cycles, and over the next 1024 cycles every even sample lies within 5.0 ps peak to peak
   * - trim_out_of_range
     - a 60 mV offset ends with cause trim range, the odd slicer flagged and ready low
   * - dead_line
     - no signal ends with cause no signal and ready low
   * - level_out_of_range
     - a signal six times larger ends with dlev at 63, cause threshold range and ready low
   * - trim_waits_for_settling
     - a restart with SETTLE at 4 holds cal_en low and the trims at 32 for 1024 cycles, and trim starts within 16 cycles after that
   * - registers
     - every writable register reads back, fields are masked to their width, VOTE_BIAS reads back sign-extended, addresses 13 to 31 read zero and writes to read-only or unmapped addresses change nothing

The locked spread's limit of 5.0 ps peak to peak sits inside the plan's dither budget of ±2 PI codes (6.1 ps peak to peak, the drift between code updates included). The stand-in has no PI INL, so the case holds the loop's own spread and leaves the rest of the budget to the PI. The loop before its tracking gains and shorter latency spread over 5.86 ps in this case.

The run (``python3 -m nyanza.logic_bench`` on 8e897fa) gave ``tests = 11``, ``failures = 0`` and ``reset_unknown_outputs = 0`` in about 30 CPU seconds. The trim case left its thresholds of +12, -20 and +7 mV at -1.50, -0.50 and -0.50 mV (codes 23, 45 and 27). Both lock cases reached ready 3703 cycles after the restart, with the even samples between -2.25 and +2.05 ps (+300 ppm) and -1.99 and +2.09 ps (-300 ppm) of the model's lock, and the locked spread was 4.36 ps peak to peak. The stand-in has no noise, no PI INL and no even-to-odd skew, so the lock figures show the loop's own dither and tracking only. The model bench runs the same stand-in with a corner's pulse, PI phase table, skew and DAC steps (see the datasheet, Model).

``tests/faults/mm_vote_sign.patch`` inverts the vote's sign in ``rtl/cdr.sv``. With it the loop settles on the vote's other zero crossing, 41 to 46 ps early, at -300 ppm, where ready still rises but the case fails on PRBS errors and on the phase. At +300 ppm ready does not rise within 12000 cycles, so the bench reports three failures (both lock cases and the locked spread, on f966b37). On 8e897fa it reports the same three.

``tests/faults/trim_sense.patch`` takes the trim decision in its opposite sense, clearing the trial bit when most samples read 1. Every search then runs to code 0 or 63 and bring-up stops with cause trim range, so the bench reports eight failures: every case but reset, registers and trim_waits_for_settling, which judges when the trim starts and not what it finds (on 8e897fa).

.. image:: img/training.png

The plot shows a +300 ppm bring-up. The trims settle in the first 100 cycles, dlev follows the drifting eye during the threshold search, and the PI code then turns steadily to track the offset.

Synthesis check
---------------

``make logic-synth`` synthesises ``nyanza_logic`` with Yosys (``read_slang``, then ``synth``) and fails on a latch, a logic loop, an undriven net or a net with more than one driver. The run on f966b37 gave no such warning and 5333 generic cells, 810 of them flops.

Design notes
============

Each entry is a failure met while building the lane, with its cause and the fix that is now in the design. Figures come from the block benches named in each entry, at tt unless stated.

Channel
-------

Phase error of plain ladder sections
   A plain LC ladder of 10 ps sections built up about 0.25 rad of excess phase at 5 GHz over the 281 mm trace, and the pulse response then missed the inverse FFT of S21 by about 10 %. Each section inductor is now coupled to its neighbours with M = L/12, which cancels the cubic phase error without adding nodes.

Loss near the section cutoff
   The lumped sections lose more than the line near their cutoff, 1.4 dB too much at 15 GHz. The per-section loss targets are now scaled by the ladder's own Bloch factor.

Skin-effect branches
   No R-L network tracks the sqrt(f) law on both resistance and reactance, and the first fit missed by 0.04 to 0.08 Np. The fit weights the reactance less above 5 GHz and now lands within 0.005 Np.

Branch lumping notch
   Putting the large skin branches in every fourth section only made a 5 dB notch at 12.5 GHz. A branch is now lumped over 2 to 16 sections only while its lumped value at 15 GHz stays below the largest branch present in every section.

Line ends
   Sections without symmetric ends were mismatched by several dB at 15 GHz. Both ends now have half shunts, and the end inductors take back the mutual inductance of their missing neighbour.

Vector fit order
   Two real and twelve complex poles missed by 0.92 dB at 14.7 GHz. The fit now uses four real and twenty complex poles on S21 with its 1.82 ns delay removed.

CML latch, divider and demux
----------------------------

Wide NMOS tail
   A 256 um tail device dropped its node by 0.1 V at each clock crossing, and the drain capacitance borrowed up to 0.5 mA from the latch, so held outputs bumped by 200 mV. The tail is now sixteen 2 um / 0.5 um devices with a 0.25 V drop resistor in the reference, so the diode's Vds matches the tail's.

Reference PMOS too weak
   At 2 um / 2 um the mirror PMOS starved the reference HBT into saturation. It is now 10 um / 1 um.

Dummy clock load at VCC
   The dummy slicer clock pairs on buffer b reached Vce of 1.69 V at ff and ss_cold with their collectors on VCC. A 1.6 kohm resistor now sets the collectors one Vbe down.

Slow edges from buffer d
   At 0.5 mA buffer d's edges overlapped the latch delay and the held divider output dipped by a third of its swing. Buffer d now runs at 1 mA.

Follower sinks
   With one unit of sink current the C4 falling edge took about 250 ps into thirty clock inputs. The C2Q and C4 followers now take three units. At ff the sinks reached Vce of 1.6 V, so each has a 0.2 V drop resistor in series.

Operating point with many latches on one line
   With twelve or more latches on one vb line, ngspice stopped converging at ff until a 20 kohm resistor was put in series with each latch reference's base. It costs about 1 mV of line voltage.

CML to CMOS and the CMOS stage
------------------------------

Thick PMOS steering pair
   A thick PMOS pair steering current from VCC into ground-referenced loads had about 0.6 V of overdrive at 20 to 30 uA/um, steered only 60 to 87 % and never toggled at ss. It was replaced.

Diode mirrors into VDD
   Thick PMOS diode mirrors that carried the HBT currents into VDD took about 400 ps to recover from cut-off, so the output lagged by half a period. They were replaced by a divider into a thin NMOS pair with two mirror paths.

Duty cycle
   A single mirror comparator gave a duty cycle of 45 to 55 % over the corners. Two mirror paths and an HBT preamp for full steering now give 48.9 to 51.4 %.

HBT Vce at ff
   The converter's preamp tail reached 1.601 V and the follower sinks 1.58 V at ff. A 0.2 V collector resistor on each brings them to 1.41 V.

Divider edge for clk640
   Clocking the CMOS divider on the C4 edge opposite the data launch put the sample within about 20 ps of the bit's end. The divider now toggles on the converted clock's rising edge, taken from the launching edge of C4, so its own 240 to 480 ps delay places the sample inside the bit. The lane's clock converter is wired c4in to c4ip for this reason.

Phase interpolator
------------------

Logic spoiling the INL
   With ideal cell switching the mixer gave 0.7 to 1.2 ps of INL, but with the first decoder and per-cell retiming in the loop the INL was 8.6 ps and a 31 to 32 step with skewed code bits moved the clock by about 12 LSB. The first decoder also held about 620 MOS devices, as much CPU per Newton iteration as the rest of the lane. The code is now retimed in seven flip-flops and decoded combinationally.

Measurements and model
----------------------

Window mean at a step
   The first window mean took the value after a step at a window edge, so a window ending on a step read 5 mV instead of 20 mV. It now integrates the cumulative trapezoid area, so each edge takes the value inside the window.

Soft sign inverted
   The model's expected sign of a noisy sample was 1 - 2Q(-x/sigma), which is -1 for a large positive x. It turned every noisy vote round. It is now 1 - 2Q(x/sigma).

Dropped precursors
   The periodic sampler summed cursors only from h(-2), so earlier precursors were lost. It now sums every cursor inside the pulse's time axis.

Lock at the edge of a dead band
   With hard decisions the expected vote is exactly zero over a few picoseconds, and the lock was taken at the start of that band, 1 ps early on a one-pole pulse. A crossing through a zero band now locks at its middle.

Data level with an even count of ones
   With no noise and 64 ones in a PRBS7 period the settled level landed on a sample, which made that sample's vote a coin toss. The level is now the median, the midpoint of the band where the loop has no pull.

Mean level of the bench transmitter
   The first lane sources took the mean of the whole 300-bit run, so the board capacitors stored a level that differs from the long-run one, and the pad mean over the compared bits read 14 mV. The source now starts at the mean of one PRBS7 period and the same deck reads -2.3 mV.

Singular matrix in the slicer trim search at ff
   In the model bench at ff, ``benches/slicer_trim.sp`` printed its figures (nominal offset 0.05 mV, 1.32 mV a code), but one of its operating points logged "singular matrix" at the base of ``xbias.xc2c.xqcas_ref`` during dynamic gmin stepping before true gmin stepping converged. The runner fails any run that logs a singular matrix, so the bench stopped there. This is not fixed yet.

Front end
---------

Bare edge into the CTLE
   A 25 ps edge straight into the pads gave 83 % linearity error, because the CTLE's high-frequency boost times the full step exceeds its range. The linearity bench now drives the CTLE through the channel model, as the lane does.

Stage 2 compression
   With the peaking split over both stages, stage 2 compressed the equalised overshoot and the 400 mVppd response missed the 800 mVppd one by 5.4 %. Stage 1 now has 0.6 V of range and takes both the peaking and a low shelf, and stage 2 is flat, which gives 1.5 % at tt.

Calibration switches
   hv NMOS steering switches on the stage-1 tail collectors get only 0.3 to 0.7 V of gate drive from VDD, so their gates swing to VCC through a resistor-loaded level shifter. At 40 um they added 1.4 dB of uncontrolled peaking, so they are 20 um. The idle input pair's emitters are held at VCC by small hv PMOS pull-ups, because floating emitters let data through and made the operating point singular.

Strap resistors
   The first termination used the kit's Rparasitic element for its 0.5 ohm pad straps, which signoff cannot resolve as a cell device. The straps are now plain wire estimates, like the named wire capacitors.

Lane start
----------

The whole transistor lane has no DC operating point in ngspice. Dynamic gmin, true gmin and source stepping all fail, the kit's npn13G2 logs a NaN at its self-heating node in the first Newton steps, and with the bench clocks and data at their mean levels every latch and divider sits at its balance point. The lane bench therefore starts the lane from a power-up transient on KLU with a 5 ps largest step (``benches/lane.sp``, ``nyanza/lane.py``). Both supplies ramp from zero over 1 ns, each board capacitor and every shunt capacitor of the channel starts at its steady-state voltage, start-up holds let go between 3 and 4 ns, and a 200 uA, 100 ps current starts each CML divider (4.5 and 6 ns). No hold or kick carries current after 6.1 ns. The failures below were met on the way to a run that carries bits, each at tt.

Holds from the bias block alone
   Holding only the bias block's nodes at its own unloaded operating point left every line drifting through the compared bits, because a line driver's follower runs at about 5 uA of standing current and the tails' base current more than doubles it, which moves its gate by up to 70 mV in weak inversion. The holds now take their values from operating points of the bias block loaded as in the lane: the front end and slicers in ``benches/lane_start.sp``, the PI and clock buffers in ``benches/lane_start_pi.sp`` (the two find no operating point together), and on each line the current that the running lane draws beyond that deck's own load.

Start-up operating point at ff
   ngspice's own operating-point search fails on the bias block with the front end and slicers at ff (a NaN at an HBT's self-heating node, then every stepping method fails), so the start-up decks fall back to a run from a supply ramp with nothing held, 5 us long with steps of up to 1 ns, and take the values where it settles. A held node that still moves by more than 0.3 mV over the last 0.2 us fails the bench. The bias block needs about 2 us to start this way, because each line driver charges its 2 pF compensation capacitor from a 2 uA error amplifier. At tt both ways give the same values within 10 uV. The settling run costs about 65 CPU s a deck against 4 s for the search.

Line load measured before the dividers run
   The first measurement of the lines' load took a 3.2 ns run of the lane. The demux latches are still static then, and vb_dmx carried 13.9 uA against 1.1 uA once the dividers run, so after release the line rose 32 mV and settled through the whole run (a 2.7 % tail-current drift over the compared bits, which voids the run). The measuring run now goes to 8 ns with the bias block held throughout, past both divider kicks, and the drift at tt fell to 0.8 % at most.

Channel starting at 0 V
   With uic the channel's shunt capacitors start empty, so at 3 ns the pads were still 0.3 V apart, CTLE stage 1 was saturated and drew 0.24 mA from vb_ctle against its hold. The channel generator now gives its shunt capacitors a start level (``level``), which the lane deck sets to the pad's DC level.

Slow nodes outside the bias block
   The CTLE's select lines charge through 100 kohm (about 20 ns), the slicers' DAC cascodes through 20 kohm and 0.15 pF, the interpolator's cell reference and tail gate from quarter-unit mirrors into 2 pF and 1 pF, and its input bias through 10 kohm into 1 pF. Each is held, and so is every other net of the termination, CTLE and slicers.

Self-heating during the run
   The kit's npn13G2 warms with a time constant of about 5 ns (rth near 11 K/mW and cth near 0.43 pJ/K for one unit), and the CTLE's input pair sits 13.5 K above ambient at tt. Started cold, the front end drifts through the first 15 ns. The thermal nodes of the bias block, termination, CTLE and slicers are held at their operating-point temperature with the other holds.

Interpolator code lost in the ramp
   The PI takes its code on a falling edge of pi_clk. An edge while the supplies ramp loses the code, so pi_clk rises with VDD and falls once at 2 ns.

Time reference
   The first lane script placed the sampling instants with the PI table's phase added to the start of the Q clock, about 36 ps late. The lane's bench clocks are now the PI phase bench's own waveform, whose I clock crosses zero rising at every whole CK period, so the table's phase lies directly on the lane's time axis (``tests/test_lane.py`` places a known code at a known instant on a stand-in deck).

Low level of an AC-coupled step
   The first model took the pulse's low level from the step's first sample, which for an AC-coupled bench is 0 V and not minus half the swing. It locked about 10 ps early with dlev at 115 mV instead of 69 mV. The model now sums half pulses about zero.

Time step too small at 10.8 ns
   One tt run (PI code 100) stopped at 10.8 ns with "timestep too small" after a NaN in the self-heating node of the clock converter's reference HBT. The same deck stopped at the same instant with the sparse solver and with reltol at 1e-4, and ran through at 4 ps. Gear integration also ran through, but at 5 ps it put the front end's pulse 7 % low and 13 ps late against the trapezoidal rule at 1 ps, so it is not used. A transient that stops on a time step too small is made again at 4 ps, and the lane bench prints the step it used (``lane_step_ps``).

Slow 400 mVppd front-end run at ss
   The front-end run at 400 mVppd took 10 CPU minutes at ss against 46 s at 800 mVppd. Half of its 6640 time points were steps below 1 ps, all in the first nanosecond, while the supplies ramp. The model bench now starts the half swing from the full swing's low level, so the board capacitors take up the difference and the start-up is that of the 800 mVppd run. It then took 57 s at ss, and its pulse matched the slow run's within 1e-8 of the peak.

Front end compressing at 800 mVppd
   In the model bench the 800 mVppd pulse fell short of the doubled 400 mVppd pulse by 3.5 % of its peak at tt and 6.7 % at ss (147 mV against 157 mV at the peak), against the 3 % that superposition is allowed. A run at ss that saved the inner nodes gave 0.07 % at the termination, 3.5 % at stage 1's collectors, whose 800 mVppd step is 369 mV, and 6.7 % after stage 2, whose emitters then carry 0.99 mA of its 1.25 mA tail through the 263 ohm degeneration. ``benches/ctle_lin.sp`` gives 1.5 % and 2.5 %, but its edge comes 1 ns after its first step rather than from a settled line, and the two have not been reconciled. The compression is not fixed yet and stands in ``signoff/pending``. More tail current or degeneration in stage 2, or less swing from stage 1, would reduce it.

Solver and step
   The front-end step response now starts the same way as the lane, on KLU at 5 ps. At tt it took 57 s against 270 s from an operating point with the sparse solver at 1 ps. Against the same start at 1 ps, the pulse peak is 141.2 mV against 142.1 mV and 1 ps earlier, and the largest difference, on the rising edge, is 9.3 mV. The PI phase bench gains nothing from KLU (443 s against 486 s at tt), since its matrix is small.

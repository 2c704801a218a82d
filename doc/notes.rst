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

Clock converter at the follower level
   The lane's clock converter takes C4 from the second divider's emitter followers, at 1.51, 1.44, 1.60 and 1.34 V common mode at tt, ss, ff and ss_cold (the lane bench's records of the sign-off run behind the datasheet), while its bench drove it at the latch level. At that level the data converter's tail saturates and its pair is overstressed. Driven there in the cml2cmos bench, its pair reached 1.74, 1.60, 1.87 and 1.88 V Vce and its tail 0.67 V Vbc at ss_cold.

   The clock now has its own cell, ``cml2cmos_clk``, with the same followers, comparator and inverters behind a new preamp. Its pair sits under a cascode whose base is held 0.2 V below VCC, and its tail mirrors the comparator's reference. The cascode alone made the preamp 13 ps slower at tt, so the tail carries about 55 uA into 7.8 kohm loads. Over the four corners its largest Vce is 1.46 V and its largest Vbc 0.28 V, and its delays and duty cycle equal or beat the data converter's at the same level within 0.3 ps and 0.02 % (``python3 -m nyanza.sim benches/cml2cmos.sp --corner C``). In the lane bench (``signoff sim signoff/nyanza.toml lane --corner C``) no clock-converter device is beyond its rating at any of the four corners, with 0 errors and the energy within 0.01 pJ a bit of the earlier run.

   A second subcircuit in the data converter's file never reached the lane, because signoff takes from a cell's file only the subcircuit of that name and those under it. The clock converter is therefore a cell of its own.

Thin oxide in the CMOS latches
   In the lane at ff (``python3 -m nyanza.lane --corner ff``, commit 7ed84d6, schematic), 619 thin-oxide devices were beyond 1.32 V over the compared bits. 616 of them sat in the twelve demux cells (44 to 51 each) and the CMOS divider (26), with up to 1.562 V across a device and up to 754 ps beyond the rating at a stretch (338 ps in the divider). The other three are in the PI's code logic.

   Each latch had two clocked inverters, with the clocked device next to ``store`` and the data device at the rail. With the data device off, the node between the two floated, and the edge that turned the data device off kicked it past the rail: ``keep_n`` and ``pass_n`` went to -0.27 and -0.29 V, ``keep_p`` and ``pass_p`` to 1.51 and 1.56 V. The node stayed there until the clock turned the stack on again, half a clk640 period later, so the off clocked device carried the full swing of ``store`` plus that excess. This happens at every corner. At tt the same nodes went 0.25 to 0.30 V past the rails.

   The latch now passes ``d_b`` to ``store`` through a transmission gate and closes its loop through a second one from a keeper inverter, so that no node of the cell is left floating. The output inverter takes ``store``, since the gate does not invert. A first version kept the clocked inverter's 0.8/0.4 um widths for the input gate. The wider PMOS then lifted ``store`` and ``d_b`` as ``clk_b`` rose, to 1.390 V across a device for up to 49 ps at ff. With equal widths (0.6/0.6 um) the two gates' kicks nearly cancel.

   What remains are the usual edge overshoots of lightly loaded gates: the local ``clk_b`` (+99/-78 mV), ``store`` (+74/-99 mV), ``d_b`` (+100 mV) and ``keep`` (+80 mV) at ff, each lasting a few tens of picoseconds. At tt they stay within the 120 mV that a 1.2 V supply leaves below the rating, while at ff they reach 0.10 V past a rail against the 60 mV that 1.26 V leaves. The figures below come from ``python3 -m nyanza.netlist benches/cmos_demux2.sp --corner C --depth 2`` (one transient of the demux bench's circuit at a 2 ps step, every device net recorded, counted from 10 to 20 ns), schematic, with the latch of 7ed84d6 (before) and of bec0b69 (after). The longest time is the longest single stretch that any device of the block spends beyond its rating.

   .. list-table::
      :header-rows: 1

      * - Block
        - ff before
        - ff after
        - tt before
        - tt after
      * - divider master latch
        - 14, 1.496 V, 339 ps
        - 13, 1.359 V, 24 ps
        - 2, 1.438 V, 283 ps
        - none
      * - divider slave latch
        - 9, 1.503 V, 317 ps
        - 10, 1.348 V, 17 ps
        - 2, 1.441 V, 247 ps
        - none
      * - demux ``xearly_m``
        - 6, 1.496 V, 724 ps
        - 7, 1.337 V, 22 ps
        - 2, 1.430 V, 691 ps
        - none
      * - demux ``xearly_s``
        - 10, 1.506 V, 656 ps
        - 4, 1.333 V, 9 ps
        - 2, 1.443 V, 579 ps
        - none
      * - demux ``xearly_t``
        - 9, 1.503 V, 752 ps
        - 8, 1.360 V, 25 ps
        - 2, 1.433 V, 701 ps
        - none
      * - demux ``xlate_m``
        - 9, 1.561 V, 656 ps
        - 2, 1.338 V, 11 ps
        - 2, 1.496 V, 579 ps
        - none
      * - demux ``xlate_s``
        - 10, 1.549 V, 752 ps
        - 8, 1.360 V, 23 ps
        - 3, 1.477 V, 701 ps
        - none

   Each entry gives the devices beyond rating, the largest voltage across two terminals and the longest time beyond the rating. At ss and ss_cold the same command (with ``--depth 1``) found 15 devices before, up to 1.397 and 1.469 V and for up to 618 and 679 ps, and none after. In the demux bench (``python3 -m nyanza.sim benches/cmos_demux2.sp --corner C``, bec0b69) the stage has 0 errors in 44 bits at all four corners, and its setup / hold margins are 197 / 459, 284 / 328, 131 / 547 and 263 / 372 ps at tt, ss, ff and ss_cold, against 153 / 416, 241 / 263, 109 / 525 and 175 / 306 ps before (a bisection step is 22 ps). The divider's delay grew from 244 to 263 ps at ff. In ``benches/cml2cmos.sp`` the clock converter's delays moved by 0.8 ps at most at tt and ff, and the divider and demux cell draw 0.4 and 0.6 uA less from VDD at tt.

   In the lane at ff (``python3 -m nyanza.lane --corner ff`` at bec0b69, schematic, 5 ps step) 442 devices are still beyond 1.32 V over the compared bits, all on such overshoots. Each demux cell has 31 to 38 of them, up to 1.356 V and for at most 24.7 ps at a stretch, and the divider 26, up to 1.378 V and for at most 24.6 ps. Before, the cells had 44 to 51 each, up to 1.562 V and for up to 754 ps, and the divider 26, up to 1.502 V and for up to 338 ps. These figures come from ``python3 -m nyanza.netlist build/lane/ff/lane --lane --corner ff --window 9.0503596e-9 21.5503596e-9 --depth 2`` on each run's records, from a tree with that run's latch. The window is the run's compared bits at the pads, and over it the lane's own count gives the same 619 and 442. Both runs had 0 errors in 128 bits, an eye of 79.58 mV and 12.98 pJ a bit (12.9796 before, 12.9788 after). The PI's three devices are unchanged, beyond the rating over the whole window.

   At tt (``python3 -m nyanza.lane --corner tt`` at bec0b69, whose 5 ps run failed on a time step too small or a singular matrix and was made again at 4 ps) two devices remain, the divider master latch's clock inverter NMOS and its keeper gate NMOS, at 1.325 V for 3.9 ps at most, where the master latch's own ``clk_b`` overshoots VDD by 125 mV (window 8.2798596 to 20.7798596 ns). The same run with the latch of 7ed84d6 had 148, 9 to 14 in each demux cell, up to 1.499 V and for up to 703 ps, and 5 in the divider, up to 1.443 V and for up to 284 ps. Both had 0 errors in 128 bits and an eye of 89.51 mV, at 11.2417 pJ a bit before and 11.2409 after.

Phase interpolator
------------------

Logic spoiling the INL
   With ideal cell switching the mixer gave 0.7 to 1.2 ps of INL, but with the first decoder and per-cell retiming in the loop the INL was 8.6 ps and a 31 to 32 step with skewed code bits moved the clock by about 12 LSB. The first decoder also held about 620 MOS devices, as much CPU per Newton iteration as the rest of the lane. The code is now retimed in seven flip-flops and decoded combinationally.

Whole table read before the phase settles
   ``benches/pi_phase.sp`` reads each code at the first rising crossing from 665 ps after its edge, and with code 0 at 71 to 91 ps over the four corners that crossing comes 746 to 768 ps after the edge. A copy of the bench at eight periods a code (codes 20 to 33 at ss_cold, not committed) shows one-cell steps up to 2.1 ps off their settled phase at 600 ps, within 0.6 ps at 795 ps and within 0.4 ps from 990 ps on. The row handover from 23 to 24 was 6.0 ps short at 790 ps, 2.5 ps at 989 ps and within 0.1 ps from 1186 ps on. In the whole table at ss_cold (``benches/pi_phase.sp`` through ``lane.Corner.standalone``, the deck and header of ``python3 -m nyanza.sim benches/pi_phase.sp --corner ss_cold``, schematic, commit 7ed84d6) codes 24 and 88 read 5.6 to 5.7 ps early and codes 48 and 112 3.0 to 3.1 ps early against the same codes held for a second edge, and they give most of that table's 4.19 ps INL and its 4.85 and -2.83 LSB steps. At ss codes 24 and 88 read 6.0 to 6.1 ps early, and at tt 2.0 ps late. The reduced table below holds every row handover for a second edge and reads every code about 800 ps after its edge.

Row levels on weak drivers
   A cell sits on the select's side when its select is above vref, and a high select clears vref by only 0.14 V at ss_cold. A select that rises must therefore get within about a tenth of VDD of the rail before its cell moves, and one that falls moves its cell at once. The levels that full rows hold came from 0.3 um inverters (rows 1 and 2's levels) and from row 3's own gate lines (``whole3``, ``part3``), and a full row loads its level with seven cell bases. In a copy of ``benches/pi_step.sp`` that recorded every select (ss_cold, not committed), row 2's selects took the level ``part3`` across vref 1.26 ns after the clk edge on the jump from 16 to 31, and row 3's selects crossed it at 0.77 to 0.83 ns behind the slow fall of ``whole3``. The low selects that fall only to a PMOS threshold (about 0.5 V) were never the slow part, since vref sits far above them.

   Rows 1 and 2 now take their levels from lines of their own with 1.5 um inverters, and cell 23's base has its own inverter off the row gate line. Each level is full from the middle of its row's partial turn (row 1 from a count of 12, row 2 from 20). At a row handover the row's seven cells are all on or all off on both sides, so a level never moves while its pass gates open or close. A first try with strong levels that switched at the handover itself, as the old ones did (and transmission gates, below), let the new ``full1n`` reach row 1's selects before the row gate had closed, which gave 7.48 LSB on the step from 16 to 15 at ss_cold. On the jump from 16 to 31 at ss_cold the last select now crosses vref 0.72 ns after the clk edge, against 1.26 ns (the same copy of the bench). The change adds 16 MOS. With ``python3 -m nyanza.sim benches/pi_step.sp --corner C`` the largest excursion went from 1.77, 1.97, 2.95 and 2.81 LSB at tt, ss, ff and ss_cold (the ``analog/pi.sp`` of commit 97f3491) to 1.82, 1.71, 1.85 and 2.24 LSB (commits 9127896 and d4b826a), and the deck costs about the same (1.7 CPU minutes at tt before and after, 2.3 and 1.9 at ss_cold, the old netlist run through the new bench).

A latch on every select
   An earlier rework decoded the code ahead of the selects and held every select in a latch of its own, so that all selects changed together (about 570 MOS in the PI). Its whole table gave 1.04 to 1.91 ps INL over the four corners, but ``benches/pi_step.sp`` still gave a largest excursion of 3.64 LSB at ss_cold, and its CPU per Newton iteration rose with the MOS count. It was run on a branch that was not merged, and its source was not kept. The figures are those that branch's runs left in the open list at the time.

Transmission gates on the selects
   Giving every pass gate of the select muxes its complementary NMOS made the phase worse, not better. The row gate lines then carry half as much gate load again, and an NMOS in the column path pulls a high select down hard when the columns move before a row leaves its partial turn. On copies of ``analog/pi.sp`` run through ``benches/pi_step.sp`` (not committed), transmission gates alone gave 4.59 LSB at ss_cold (the 31 to 32 step ended 4.06 LSB off) and 5.44 LSB at ff_slow_passives, and with the strong row levels as well sel11 and sel13 crossed vref for 130 to 210 ps on 15 to 16 (4.88 LSB at ss_cold). An NMOS on the level path alone gave 2.27 and 3.03 LSB at ss_cold and ff_slow_passives. With the column order reversed in rows 1 and 3, no column line moves at a row handover at all, and every select stayed clear of vref on 16 to 15 at ss_cold, yet the step still reached 2.92 and 3.02 LSB. The design keeps PMOS-only pass gates.

   The overshoot on 16 to 15 is the same in every version (-1.9 to -2.9 LSB at the third or fourth crossing after the edge, at ss_cold), and there only cell 15 moves, with its base on the flop output ``u4``. It comes from the analog side of a cell that leaves Q, not from the selects, and it has not been traced further.

Polarity latches and the quadrant carry
   At ff_slow_passives the largest code step is on 0 to 127 (3.22 LSB on the previous design, 3.14 LSB now), where the Q polarity flips and the carry moves cell 31 onto Q. The polarity latch's falling side (0.5 um NMOS) took about 600 ps there. With 0.13 um NMOS that step fell to 1.79 LSB and the whole bench to 2.68 LSB, but at tt the step from 95 to 96 rose to 3.65 LSB and with 0.25 um NMOS 96 to 95 reached 4.46 LSB at ss_cold (versions of ``analog/pi.sp`` through ``benches/pi_step.sp``, not committed). Cell 31 must move while its pair's polarity is balanced at every corner, and the latch is back at 0.5 um. This step stays open at ff_slow_passives.

Select settling against a quarter CK period
   ``benches/pi_step.sp`` now prints how long the cell bases take over its ten steps: from the clk edge, and from the first flop output to pass half VDD, to the last moment a switching base lies more than a tenth of VDD from its level just before the next edge. At every corner the last base to settle is cell 31's, the quadrant carry, on a quadrant crossing. It is an XOR one gate after the flops, timed so that cell 31 moves while its pair's polarity is balanced (above), and the old design gives the same figure at ss_cold (549 ps from the clk edge and 312 ps from the retimed code, ``benches/pi_step.sp`` of commit 9127896 on the ``analog/pi.sp`` of commit 97f3491). Without the carry, the thermometer bases settle 381 ps after the clk edge and 172 ps after the first flop output at ss_cold, against 373 and 164 ps on the old netlist, and the last of them crosses vref 369 ps after the clk edge (a copy of the bench that recorded every select, not committed). So the thermometer bases settle no faster over these ten steps, and the gain is where a row level has seven bases to lift, as on the jump from 16 to 31 above. The plan asks for a quarter CK period (48.8 ps), and no corner meets it. The flops alone take about 240 ps from the bench's clk edge to their outputs at ss_cold, and one decoding gate and a pass gate come after them. Selects that change within a quarter period would need the decoding ahead of the flops and a flop for every cell, roughly 350 more MOS, where the first decoder's 620 MOS already cost as much CPU per Newton iteration as the rest of the lane.

Reading the table sooner
   The reduced table reads each code about 800 ps after its edge and holds each row handover for a second edge, and faster selects could have let it read sooner at fewer periods a code. They do not yet. After a one-LSB step at ss_cold the crossings still move by 0.2 to 0.45 LSB between 600 and 1200 ps after the edge (16 to 15 in ``pi_step``, commit d4b826a: -0.98, -0.95, -1.40, -1.24 and -1.14 LSB at crossings 4 to 8), which is about what one code reads apart in two runs at the 4 ps step. The table keeps its four periods a code, its holds and its reading delay. With the same sequence it gives about the same figures as before, 1.08 ps INL and 1.24 LSB largest step at tt, 1.86 ps and 1.51 LSB at ss, 1.16 ps and 1.25 LSB at ff and 1.78 ps and 1.65 LSB at ss_cold (``python3 -m nyanza.pi_table --check --corner C``, at tt and ss read from the reduced run's own table). Against the whole table the INL is 1.14 ps at ff and 1.65 ps at ss_cold, and the largest gap -0.28 ps (code 103) and -0.98 ps (code 33), as before (``--check`` at ff and ss_cold). The whole runs at tt and ss stopped on an operating point warning (below). The reduced run took 4.3, 4.4, 6.0 and 5.4 CPU minutes at tt, ss, ff and ss_cold with other jobs on the machine, so the table still misses the 2.5 minutes that the model bench's 8 leave it.

Operating point warnings at the first Newton pass
   A singular-matrix warning in the operating point's first Newton pass made the runner fail ``pi_step`` at ss_fast_passives (nodes ``xpi.cmq`` and ``xpi.topo``) and the thermometer cell fault's table at ss (``xpi.cmq``). The node it names moves with small changes to the netlist. With a 1 Gohm resistor from every select to ground the same deck named the clock buffer's load resistor (``n.xclkbuf.xrlan.nr1#i1``), and two of the transmission-gate versions named the same kind of node. Four 5 fF wire capacitors on the new level lines, which add nothing at DC, brought the warning back in ``pi_step`` at tt (``xpi.topi``) and in the whole table at tt (``n.xpi.xron.nr1#i1``). The committed netlist leaves those four out. With it ``pi_step`` ran clean at all seven corners, and so did the reduced tables at tt, ss, ff and ss_cold and the whole one at ss_cold, but the whole tables at tt and ss logged the warning at the I input bias (``xpi.cmi``), so it is a matter of the solver's luck rather than of the circuit. ``xpi.cmq`` has 10 kohm to ``topq`` and on to VCC, so its bias is well posed, and dynamic gmin stepping converges after the warning in every case. We take the warning to come from the zero start of the first pass rather than from one node, and it is not mended.

Phase table from two quadrants
   ``nyanza.pi_table.measure(corner)`` builds the 128-code table from a reduced measurement, for the model bench to take in place of the whole table, which it still runs. It runs ``benches/pi_quadrant.sp``: the whole-table bench with its code lines written by the module for a sequence of codes, one code a clk edge at four periods and one LSB. The sequence is 95, then 96 to 127 and 0 to 32 in order, then 63 and 64, which covers quadrants 3 and 0 and both sides of every quadrant boundary. Quadrant 2 sets every cell as quadrant 0 does and quadrant 1 as quadrant 3, with both polarities inverted, so the table takes them half a period from the measured ones. Every measured code enters the table as measured. A code whose thermometer row differs from the code before it, or that lies more than one code from it, is held for a second edge and read there. After the hop from 64 to 127 in an earlier sequence, which flips the I polarity under 31 cells, 127 read 5 ps off at ss_cold at its first edge. With the warm-up edge and seven holds the run has 76 edges against the 132 of the whole table.

   While the code rises by one an edge, a code's crossing stays at one delay after its edge. A hold moves it 1.5 ps earlier and the hop from 32 to 63 46 ps later. The first edge is placed so that the crossings come 795 ps after their edges on average for a code 0 at 81 ps, which puts every reading of either sequence 776 to 845 ps after its edge for a code 0 anywhere from 71 to 91 ps (at ss_cold the reduced run read its codes 796 to 840 ps after their edges). The same placement serves the whole table through the same deck (codes 0 to 127 in order, each row handover held) that ``make pi-table-check CORNER=C`` runs beside the reduced one (``python3 -m nyanza.pi_table --check --corner C``, schematic, commit 99da1e9):

   .. list-table::
      :header-rows: 1

      * - Corner
        - INL, reduced and whole
        - Largest step, reduced and whole
        - Smallest step, reduced and whole
        - Largest gap between the tables
        - CPU, reduced, whole through the same deck, ``pi_phase``
      * - tt
        - 1.07 and 1.06 ps
        - 1.25 and 1.27 LSB
        - 0.49 and 0.57 LSB
        - -0.28 ps (code 108)
        - 2.96, 6.07, 6.30 min
      * - ss
        - 1.78 and 1.83 ps
        - 1.49 and 1.42 LSB
        - 0.46 and 0.41 LSB
        - 0.49 ps (code 57)
        - 3.51, 6.50, 8.79 min
      * - ff
        - 1.12 and 1.10 ps
        - 1.25 and 1.26 LSB
        - 0.63 and 0.68 LSB
        - -0.29 ps (code 103)
        - 5.18, 9.83, 11.23 min
      * - ss_cold
        - 1.78 and 1.61 ps
        - 1.63 and 1.61 LSB
        - 0.41 and 0.40 LSB
        - -0.93 ps (code 33)
        - 5.00, 9.15, 10.04 min

   The ``pi_phase`` column is the whole-table bench that the model bench runs today (the same runs, at each corner), whose INL of 2.94, 4.41, 1.12 and 4.19 ps at tt, ss, ff and ss_cold comes mostly from its row handovers read before they settle (above). The largest gap between the two tables is at most 0.2 ps more than what one measured code reads apart in the two runs (0.28, 0.41, 0.29 and 0.72 ps at tt, ss, ff and ss_cold), in which the time steps fall differently about its crossing. Within the whole table through the same deck, quadrants 2 and 0 differ by at most 0.21, 0.30, 0.22 and 0.51 ps and quadrants 1 and 3 by at most 0.21, 0.39, 0.25 and 0.50 ps, with no mean offset, while at ss_cold quadrants 1 and 3 sit 0.2 ps early on odd codes against quadrant 0. The reduced table costs 3.0 to 5.2 CPU minutes a corner, about half the whole table's, and so misses the 2.5 minutes that the model bench's 8 leave it. One quadrant alone cost 3.3 to 3.8 minutes at ss_cold but did not give the INL honestly (below). The CPU figures come from runs made while other jobs shared the machine, and one earlier run of the whole table through the same deck at ss_cold took 11.95 minutes against 9.15 here.

One quadrant was not enough
   The first version measured quadrant 0 and the codes around the boundaries only (44 edges, 3.75 CPU minutes at ss_cold) and took every other quadrant a quarter period per quadrant from quadrant 0. Against the whole table through the same deck at ss_cold it gave 1.41 ps INL against 2.11 ps, with its largest gap 1.17 ps at code 97. Quadrant 2 matched quadrant 0 within the readings' scatter (mean offsets 0.03 and 0.05 ps on odd and even codes), but quadrant 1 sat 0.20 ps early on odd codes and 0.28 ps late on even ones, and quadrant 3 0.27 ps late on even ones. An odd quadrant uses the other end of the thermometer, and its approaching cells sit on I rather than Q. A cell's tail carries a little more in the state where its select wins, which we take to be why the odd quadrants' weights differ from quadrant 0's, though no run separates it from the settling that is left at the reading. The table now measures quadrant 3 as well.

Reading delay moved by the sequence
   The second version kept the whole-table bench's first edge, and with its 94-code offset between code and edge it read quadrants 3 and 0 709 to 719 ps after their edges, against 750 to 768 ps in the whole table. At ss_cold that gave gaps of up to 1.9 ps between the tables, nearly all on the codes of even thermometer count, which settle last. The module now places the first edge for the sequence it runs, as above.

Thermometer cell fault
   ``tests/faults/pi_thermometer_cell.patch`` wires cell 11's base to cell 10's select, so cell 11 sits on Q while the thermometer count is 10 or less and on I from 11 up. On a patched copy the reduced table (``python3 -m nyanza.pi_table --corner C``, commit 99da1e9) shows steps of -0.16 to 0.29 LSB into counts 11 and 12 in every quadrant and steps of 1.9 to 2.7 LSB at the four boundaries, where a polarity now flips under cell 11:

   .. list-table::
      :header-rows: 1

      * - Corner
        - INL, clean and faulty
        - Largest step, clean and faulty
        - Smallest step, clean and faulty
      * - ss
        - 1.78 and 2.57 ps
        - 1.49 and 2.72 LSB
        - 0.46 and -0.10 LSB
      * - ss_cold
        - 1.78 and 2.45 ps
        - 1.63 and 2.28 LSB
        - 0.41 and -0.16 LSB

   At ss the faulty copy's run logged a singular matrix (node xpi.cmq) in the operating point's first Newton steps, before gmin stepping converged, so the runner failed it and ``pi_table`` raised. The figures at ss are read from that run's complete table by hand. The fault is not in the sign-off configuration yet.

   On the present interpolator the patch applies with its context unchanged. The patched copy's reduced table at ss (``python3 -m nyanza.pi_table --corner ss`` in a copy of commit 9127896 with the patch applied) ran clean this time and gives 2.50 ps INL against 1.86, a largest step of 2.70 LSB against 1.51 and a smallest of -0.30 LSB against 0.45, so the faulty table is not monotonic. The fault is aimed at the early margin row of the model bench, which sees it only through the locked phase's spread, and no run here shows whether that row catches it.

Slicer
------

Latch offset missed by a DC trim search
   The first mismatch bench took every trim decision from the master's DC output in track mode, which does not see the latch's own offset (the master's hold pair and the slave). Over 20 samples at tt it left up to 7.1 mV after trim. Every decision of the bench is now a clocked threshold.

DC sweeps and operating points lost at ff and ss_cold
   The bias block's start holds act only on a transient's operating point, so a DC sweep or an ``op`` in a block bench has to converge on its own. With mismatch the slicer bench's DC table failed at its first point in 3 of 20 samples at ff and 6 of 20 at ss_cold ("trouble with xbias.xq1"), and starting it at code 32, ramping one DAC bit at a time, giving the bias block's values as .nodeset guesses or ramping the supplies within the sweep did not cure it. In one such sample at ss_cold, one of nine separate operating points with those guesses failed as well. The slicer bench now runs only transients: it measures the clocked threshold at code 32, predicts the code that the logic's successive approximation would end on, measures it, and steps on with the measured step until that code's threshold lies below zero and the next one's, predicted, does not.

Clocked threshold depends on the search's path
   In one mismatch sample at ss (sample 2) the clocked threshold at code 34 read -1.38 mV in one search and +0.56 mV in a later one started from another point, and code 33 read below code 32, so the trim search went back and forth until it gave up after six searches. At tt the offset before trim of sample 14 read 13.7 mV in an earlier version of the bench (a DC table and .nodeset guesses before the transients) and 17.7 to 18.6 mV in the present one, depending on where its search starts. The cause is not found yet. The latch's self-heating, which remembers the last decisions for about 5 ns, is the suspect. The search now ends as soon as two neighbouring codes measured lie on either side of zero, and this spread stays open in ``signoff/pending``.

Wider search never run
   A search that ended at the edge of its span was meant to run again four times wider, but the loop tested the old distance against the new span and stopped, so the edge itself came out as the threshold. At ss three samples read -23.9 or +23.9 mV before trim, the edges of the 24 mV span. The loop now runs on a flag, and the spread at ss is -25.1 to +32.2 mV.

Threshold bench at ss_cold
   The start holds do not reach the ``op`` commands of ``benches/slicer_dlev.sp`` either, and at ss_cold its operating point at code 8 failed. The bisection that followed ran about a stale guess and gave 236.0 mV at code 48. A clocked search in a transient, whose operating point the holds do reach (``benches/slicer_model.sp`` set to code 48), gives 215.0 mV, in line with the DC balance of the same slicer (215 mV) and with 48 steps of 4.51 mV. The lane bench now takes the slicer's figures from ``slicer_model``, which runs only transients. ``slicer_dlev`` itself still fails at ss_cold.

Bias lines sag after the start holds let go
   The start holds put every line at the bias block's unloaded value, and the operating point then leaves each line driver's gate, a 2 pF integrating node, about 17 mV below its loaded value (1.825 V against 1.842 V in the bench's own operating point at tt). Released, vb_odd sags by 0.7 mV at 0.5 ns, 1.3 mV at 1.5 ns and 8.4 mV at 20 ns, and the DAC currents follow it, since their emitter resistors carry only 0.28 V. A decision at 1.5 ns therefore reads the trim step about 0.2 % smaller than one at 0.5 ns. The slicer benches decide within 1.8 ns of release.

   ``slicer_model`` now takes its holds from its own loaded operating point (``nyanza/slicer_model.py``). The deck's slicer and latch load run once with every line on an ideal source at the unloaded value, which gives the current that each line carries (2.50 uA on vb_odd and 0.56 uA on vb_dmx at tt, 2.12 and 0.54 uA at ss_cold). The bias block alone then runs with those currents as sinks (``benches/bias_loaded.sp``), and every net of the block, each driver's gate included, is held at that point. In a 20 ns transient of the deck at trim 32 and dlev 0, vb_odd moved by -0.24, +0.02 and +0.05 mV at 0.5, 1.5 and 20 ns at tt and by -0.25, +0.02 and +0.05 mV at ss_cold, against -0.73, -1.36 and -8.86 mV (tt) and -0.63, -1.07 and -7.33 mV (ss_cold) with the holds from the unloaded block (a copy of the deck with its control replaced, with the holds that ``nyanza/slicer_model.py`` writes on commit da8cbe5). The holds are ``.ic`` lines only, since the deck runs nothing but transients. With a ``.nodeset`` for every net as well, the run cost 1.8 CPU minutes at tt against 1.2.

   The holds fit the load at trim 32 and dlev 0. Bits that another setting turns on draw more base current, so the lines still move a little there. Held from its start at ss, the deck read the threshold step 0.13 % above its free run (5.608 against 5.601 mV), and 0.004 % below it at tt. Every operating point with the holds also needed gmin stepping, which took the run at ss from 1.4 to 2.7 CPU minutes. The deck therefore starts free wherever ngspice's own search converges, and held at ss_cold and ff, where that search fails. There it skips the failed first attempt (0.8 CPU minutes at ss_cold). At ff the free start was first kept, and the model bench at ff (``signoff sim signoff/nyanza.toml model --corner ff`` on commit cd72de5) failed it and ran the deck again held, so ff joined ss_cold. Against the earlier holds at ss_cold the trim step reads 1.783 against 1.780 mV, the threshold step 4.511 against 4.503 mV and the aperture -20.48 against -20.72 ps (the model bench at ss_cold on commit 3e7ac58 against 97f3491, ``python3 -m nyanza.model_bench --corner ss_cold``). The other benches that rely on the runner's holds (clkbuf at ss, slicer_dlev at ss_cold and the slicer bench) keep the sag, and that stays open in ``signoff/pending``.

Trim code changes inside a transient
   Stepping the trim code from 32 to 31 moved the preamp output by up to 28 mV for about 1 ns before it settled, so a search cannot change the code between clock edges of one transient. The benches change codes only between transients. The logic's trim takes the majority of 256 decisions a bit, about 50 ns.

Calibration pair against the data pair
   The slicers are trimmed with cal_en high, but data pass through the other stage-1 pair, so whatever the two pairs differ by at the slicer input stays after a trim that succeeded. The slicer bench therefore drives the odd slicer through the termination and the CTLE as in the lane, and adds the search's input in series at the slicer's own input, so every threshold is referred to the slicer input. The trim search runs with cal_en high while the lane's bench transmitter sends 20 bits of PRBS7 at 800 mVppd straight into the pads, and the code found is then checked with cal_en low and the pads at rest. ``offset_trimmed_mv`` is the threshold of that check, so it holds the slicer's own residue and the difference between the two pairs. ``offset_untrimmed_mv`` is now the threshold at code 32 with cal_en high and data at the pads, which is what the trim has to cover. The bench also prints ``cal_difference_mv``, the CTLE's output offset with cal_en high less the one with cal_en low (both at rest, at fp and fn), and ``leak_mv``, the peak-to-peak differential ripple at fp and fn with cal_en high and data at the pads. The even data and error slicers are left out of the bench, because they doubled its CPU time and only load the CTLE's output. Over 20 mismatch samples (``signoff sim -j 2 signoff/nyanza.toml slicer --corner C --out build/signoff/slicer_C``) we get:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Largest offset after trim
        - ``cal_difference_mv``, range
        - ``cal_difference_mv``, 3 sigma
        - Largest ``leak_mv``
        - CPU, 20 samples
      * - tt
        - 4.93 mV
        - -5.26 to 3.80 mV
        - 5.96 mV
        - 8.34 mV
        - 6.9 min
      * - ss
        - 6.90 mV
        - -5.88 to 4.30 mV
        - 6.68 mV
        - 9.48 mV
        - 8.5 min
      * - ss_cold
        - 6.17 mV
        - -5.33 to 3.84 mV
        - 6.05 mV
        - 8.05 mV
        - 13.1 min
      * - ff (19 samples)
        - 5.80 mV
        - -4.43 to 3.18 mV
        - 5.16 mV
        - 6.97 mV
        - 6.9 min

   The mean difference is within 0.15 mV of zero at every corner. The worst sample after trim is sample 10 at tt, ss and ss_cold, and most of its offset is that sample's difference between the pairs (-5.3 to -5.9 mV). Every corner still meets 8 mV, but the margin is down to 1.1 mV at ss. The model should add about 6.7 mV (the 3-sigma of ``cal_difference_mv`` at ss) to each slicer's offset on top of what the logic trims. At ss_cold 12 of 20 samples needed the bias block's start holds, which doubles their CPU time. At ff the operating point with cal_en high failed in sample 3 with and without the holds, so that corner has 19 samples. In a scratch run of that sample, 100 Mohm shunts let both operating points converge, but they moved the nominal threshold at tt by 0.05 mV and were not run over the samples.

Leak of live data during trim
   With cal_en high the idle input pair still passes the pads' edges on to stage 1's loads, and the slicer input moves by 6.6 to 8.3 mV peak to peak at tt (``leak_mv``), in line with the 7.4 mV that ``python3 -m nyanza.sim benches/ctle_cal.sp --corner tt`` gives for an 1100 pattern. A clocked decision carries the ripple of its own instant, so a threshold found by the bench's bisection with data at the pads can be a few millivolts off, and measuring more codes made the search wander. With up to six codes, 8 of 20 samples at tt needed four or five, and with three, one sample ended on its first code, 14.4 mV off. The search now stops after two codes, on the code predicted from the second, and the check with cal_en low judges what that code leaves. The logic takes the majority of 256 decisions a bit, which averages the ripple, so the bench errs on the pessimistic side here. The leak itself is not fixed. Its likely path is the idle pair's base-collector capacitance, which couples the pads straight onto the shared stage-1 loads, so neither the calibration pair nor its switches can remove it. Cross-coupled dummy units in stage 1 now cancel it (see Front end, Mismatch drawn once a device), and the slicer bench reads 1.93 mV at most at tt on df661b6.

Board capacitors in the slicer bench
   With the lane's 100 nF board capacitors, one transient of the slicer bench with cal_en low took 14 s at tt without mismatch against 4.3 s without them, with three times the Newton iterations a time step. The bench now drives each pad through 50 ohm from a source that sits on the termination's own tap, which leaves the pads where the board capacitors hold them and passes the data's edges as they do.

Operating point with cal_en high
   With the 1 Tohm shunts of the earlier slicer bench, the operating point with cal_en high failed in 5 of 20 samples at tt, with and without the bias block's start holds (gmin stepping, source stepping and the transient search all ended at ``xbias.xq1``). 1 Gohm shunts, as in ``benches/ctle_cal.sp``, let every sample at tt converge without holds. Starting each analysis from the front end's own operating point, given as ``.ic`` or ``.nodeset`` lines for every net of the termination, CTLE and bias block, made a search two to three times slower, so it is not used. Every analysis still needs its own operating point, because cal_en and the trim code change only between transients, and at tt that takes about half of each search's CPU time.

Trim range short of the offset before trim
   On d738df5 the offset before trim reached 41.6 mV at 3 sigma at tt, where the trim DAC's 1.48 mV a code gave about +-46 mV, and +-41 mV at ff and ss_cold (1.32 mV a code). With the CTLE's units (Front end, Mismatch drawn once a device) the slicer bench at tt still gave -32.25 to 26.25 mV before trim (-39.4 to 39.9 mV at 3 sigma), while the calibration difference fell to 2.03 mV at 3 sigma and the worst offset after trim to 2.42 mV (``signoff sim -j 2 signoff/nyanza.toml slicer --corner tt``, trim DAC unchanged). Taking the CTLE's own output offset with cal_en high (``python3 benches/ctle_offset.py``, same seeds) from each sample's threshold leaves the slicer's own offset at 10.7 mV sigma at tt and 14.1 mV at ss, against 5.6 and 6.2 mV from the CTLE. It is mostly the preamp's and the master latch's pairs, each an Nx=1 unit with one draw, and the trim has to cover it.

   Every trim cell now carries 1.4 times its current (emitter resistors scaled, switches kept), so a code moves the threshold by 1.78 to 2.21 mV (``make slicer_model CORNER=C``). Quantisation after trim grows by the same factor, but the search ends on the highest code whose threshold is below zero, so it leaves at most one code, 2.2 mV at ss. That and a calibration difference now near 2 mV at 3 sigma stay well inside 8 mV, which a wider range could not buy back. The slicer bench's first prediction now takes a 2.0 mV step. ``make slicer-corners`` (ss, ff, ss_cold) and the tt run on df661b6, ``signoff sim -j 2 signoff/nyanza.toml slicer --corner C --out build/signoff/slicer_C``, give over 20 samples:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
        - ss_cold
      * - largest offset after trim (sample)
        - 3.26 mV (14)
        - 2.64 mV (18)
        - 3.73 mV (14)
        - 2.50 mV (14)
      * - offset before trim, range
        - -32.25 to 26.25 mV
        - -38.17 to 32.25 mV
        - -26.25 to 20.25 mV
        - -26.25 to 20.25 mV
      * - offset before trim, mean and 3 sigma either side
        - -39.4 to 39.6 mV
        - -49.2 to 46.8 mV
        - -32.3 to 33.2 mV
        - -33.7 to 35.2 mV
      * - trim range, threshold at code 0 and 63 (``slicer_model``, no mismatch)
        - -63.7 to 61.7 mV
        - -70.5 to 68.5 mV
        - -57.3 to 55.4 mV
        - -57.0 to 55.2 mV
      * - calibration difference, range
        - -1.20 to 1.21 mV
        - -1.40 to 1.43 mV
        - -0.98 to 0.98 mV
        - -1.18 to 1.16 mV
      * - calibration difference, 3 sigma
        - 2.03 mV
        - 2.38 mV
        - 1.64 mV
        - 1.97 mV
      * - largest ``leak_mv``
        - 1.93 mV
        - 2.18 mV
        - 1.72 mV
        - 1.90 mV
      * - trim codes found
        - 19 to 46
        - 17 to 48
        - 20 to 44
        - 18 to 46
      * - samples with the bias block held
        - 0
        - 0
        - 1
        - 14
      * - wall time on 2 cores
        - 3.5 min
        - 3.3 min
        - 2.3 min
        - 4.6 min

   Without its end codes, which the logic counts as a failure, the trim range reaches 1.35 times the offset before trim at 3 sigma at ss and 1.5 times or more at the other corners. The three corners of ``make slicer-corners`` took 20.2 CPU minutes in all. At ss_cold 14 of 20 samples needed the bias block held at its start, as before. At ff, sample 3 now finds its operating point with cal_en high, so every corner has all 20 samples. The offset before trim still misses the stretch row's 40 mV at ss, since the slicer's own offset is left as it was.

Slicer pair layout
------------------

The pair is drawn by ``layout/slicer_pair.py`` (``make layout``) and checked by ``signoff run signoff/slicer_pair.toml``. LVS matched on its first run. The DRC failures below were met on the way, and each fix is in the script.

Resistor implants against the HBT cells (pSD.b, EXTB.c)
   An rppd placed flush against an npn13G2 cell put the resistor's pSD and EXTBlock, which reach 0.18 and 0.2 um beyond its poly, within 0.31 um of the HBT cell's pSD ring. Every resistor now keeps 0.6 um from the edge of its slot.

Thick-oxide gaps between switch fingers (TGO.e)
   Thick-oxide fingers at a 2.4 um pitch left 0.73 um between the PCells' ThickGateOx regions, where 0.86 um is needed. Each finger now carries its own ThickGateOx box that overlaps its neighbours'. A box exactly one pitch wide still left notches beside the pmosHV PCell's own region, which reaches 0.62 um beyond its active area, so the box extends 0.4 um past the pitch on both sides.

Well and substrate ties too far apart (LU.a, LU.b)
   A single ntap1 at one end of the 13 PMOS fingers left the far fingers more than 20 um from an NWell tie, and the 31 NMOS switch fingers had substrate ties only at the row ends. The PMOS group now has an ntap1 at each end, and ptap1 cells sit between the NMOS finger groups.

Unequal coupling gave the extracted slicer an offset
   DRC and LVS passed on the first routed layout (commit 53025f5), but the differential nets coupled unequally to the latch's switching nodes (dp to master_sink 6.1 fF against 0.1 fF for dn, master_n to master_track 3.9 fF against 0.6 fF for master_p), and in a clocked transient at tt the extracted data slicer still decided 1 at -4 mV of input (scratch decks of that commit, before ``layout/pair_check.py`` existed). The preamp and latch rows are now mirrored about the core's centre line, and each differential pair runs between vss shields, as do the shared input and clock wires on the axis.

Stacked pair tracks gave the extracted slicer a memory
   With the rows mirrored, the extracted slicer still remembered its last decisions. ``python3 layout/pair_check.py --corner tt --levels 4,2,1,0.5,0.25`` resolved an input alternating every clock only from 2 mV on the extracted pair of commit 20faa85, against 0.25 mV on the schematic, at tt and at ss, and its slow ramp turned at +0.51 and -1.57 mV against +0.71 and -0.40 mV. Removing groups of capacitors from copies of the extracted netlist showed that the imbalance between p and n nets caused it, not the total coupling: averaging every capacitor with its mirror image cured it, and so did averaging only those on the master nets. In the channel between the first two rows the p track of each stacked pair lay below the n track, so every p stub was longer and crossed one more shield (master_p and master_n 13.98 and 12.69 fF to vss, amp_p and amp_n 18.07 and 16.45 fF). Each stacked pair that crosses the core's centre line now swaps its two tracks there (p over on Metal5, n under on Metal2), so the right half mirrors the left with p and n exchanged, and the vss tracks and shields reach equally far on both sides. On commit 273e9c3 the nets agree within 0.1 fF, and the extracted slicer resolves 0.25 mV at tt and ss, as the schematic does.

Pair bench read one edge of the decision band
   The pair bench's first threshold search was a bisection inside one transient. On the extracted pair of commit 20faa85 at ss it read the data slicer's threshold as -3.24 mV at trim code 32, +4.37 mV at 33 and +5.81 and +9.26 mV at 34, so one trim step of about 1.8 mV moved the reading by 7 mV, and the bench kept code 32 after four runs (``signoff run signoff/slicer_pair.toml``). Each reading was one edge of the slicer's decision band, chosen by the search's history. The bench now searches each threshold twice, from below and from above, with a decision 12 mV beyond the tested level before each test, and takes the middle (commit 145a804). ``slicer_model`` does the same for the model's figures, with a decision forced high before each step of the downward search and low before the upward one.

Extracted pair samples earlier than the odd slicer
   The first lane run with the extracted pair (``signoff sim signoff/nyanza.toml lane --corner tt`` on commit 20faa85) made no data error but one error output against its input, at 11 to 14 mV beyond dlev. The model and the lane then took every slicer's aperture from the odd slicer's schematic (-16.9 ps at tt), and the lane judges each error decision at that instant. The drawn pair's slicers sample about 8 ps earlier (-24.56 ps at tt in the model bench of ``.ci/run`` on a clean clone of commit 95ed174, against -16.92 ps for the odd slicer there). Read at -25 to -30 ps in the first run's record, no error decision disagreed with its input, and the lane of commit 95ed174 at tt, with the pair's own aperture, judged 49 error outputs with no mismatch. ``slicer_model`` now measures the pair, and the odd slicer beside it gives its own aperture, which the model's odd sampling instant and the lane's odd samples use.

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

Clock buffer delays against the lane
   In the sign-off lane runs the even sampling instants came 1.1 to 3.9 ps after the model's (R25 in the design review). On the lane's records buffer a's rising crossing followed the PI output's rising crossing by 11.26 ps at tt, where the clkbuf bench printed 8.63 ps. Part of the gap was the load. The bench had two separate slicers on buffer a where the lane has one ``slicer_pair`` cell with its own clock wires, a divider with other followers, and a wire on buffer d that the lane does not have. With the lane's loads a_delay rose to 9.48 ps and b_rise_delay stayed at 7.86 ps. The larger part was the source, a 50 ohm pulse with 25 ps edges, about twice as steep at the crossing as the PI's output (9.3 mV/ps at tt in the lane). Driven by the PI itself at code 99, the bench gave 11.05 and 9.65 ps against 11.26 and 9.81 ps in the lane.

   With the PI and the slicers in one deck, though, the operating point came only by chance. At tt it passed or failed with small changes to the deck (a zero-volt meter, two wires) and took 20 to 95 CPU s when it passed, and at ss and ff it failed with and without the bias holds. The lane's start-up decks keep the two apart for the same reason. A fixed waveform fitted to the lane's PI output at tt then matched the lane at tt and ff, but it read 0.5 to 1.4 ps early at ss and ss_cold, because the PI's slope at the crossing follows the corner (6.0 mV/ps at ss, 13.9 at ff). The bench now runs in two stages within one deck: the PI at code 0 into the clock buffers first, and then the recorded PI output forced onto the buffers with the slicers added (``alterparam`` and ``reset`` between the two ``tran`` runs). A ``.nodeset`` inside ``.if`` is not applied, so the PI's code is left to the operating point, which gave code 0 at every corner, and the run fails if the flops hold anything else. Its figures are in the datasheet (Clock path and deserialiser), from ``python3 -m nyanza.sim benches/clkbuf.sp --corner C`` at tt, ss, ff and ss_cold. It took 37 to 59 CPU s at tt, ss and ff and 95 CPU s at ss_cold, where stage 2 needed the bias holds.

Every DAC bit on in the clock bench
   The clkbuf bench loads the buffers with both slicer cells and had every DAC bit on, because every bit off needed the bias holds at three corners. With the slicer's wider trim cells its operating point failed at ff, with and without the holds (a singular matrix at the bias block's cascode reference, then every stepping method), in both the lane and the model bench (``signoff run signoff/nyanza.toml --only spec`` on commit 0ffc517). The trims now sit at 32 as in the lane, with every dlev bit on, and the bench converges at all four corners without the holds, with a_delay and b_rise_delay within 0.02 ps of the datasheet's figures (``python3 -m nyanza.sim`` on a copy of the deck at tt, ss, ff and ss_cold).

PI phase at a code that logs a singular matrix
   In the same run the lane at ss stopped at its chosen code's PI phase (code 103): the first Newton pass of each operating point in ``benches/pi_phase.sp`` logged a singular matrix at the PI's Q input bias (``xpi.cmq``) before dynamic gmin stepping converged, and the runner counts the warning as a failure. The deck now goes straight to gmin stepping (``.options noopiter``), and the same code at ss then ran clean, at 51.98 and 54.37 ps for codes 103 and 104.

Clock held at one level in the operating point
   The first bench with a forced waveform started CK at its low level, and its rising crossings came 0.6 ps later and its falling ones 0.6 ps earlier than the mean (a_delay 11.56 ps, a_fall_delay 10.39 ps at tt). The operating point had put the whole tail current through one HBT of each pair, and that HBT stayed hotter than its partner through the whole 1 ns run. Both stages now start from balanced operating points, as the PI's output does, and rising and falling delays agree within 0.03 ps. The divider, which then starts at its balance point, gets a 200 uA kick at 50 ps as in the lane.

Slicer DAC bits and the clock bench's operating point
   With the lane's codes on the slicers (trims at 32, dlev at 13) the clock bench's operating point failed at tt, ss and ss_cold and needed the bias holds, which tripled its CPU time. With every DAC bit on it converged at tt and ss, and the delays moved by 0.02 ps, since the DACs sit behind cascodes. The bench now sets every bit. At ss_cold the second stage still needs the holds.

Singular matrix in the slicer trim search at ff
   In the model bench at ff, ``benches/slicer_trim.sp`` printed its figures (nominal offset 0.05 mV, 1.32 mV a code), but one of its operating points logged "singular matrix" at the base of ``xbias.xc2c.xqcas_ref`` during dynamic gmin stepping before true gmin stepping converged. The runner fails any run that logs a singular matrix, so the bench stopped there. This is not fixed yet.

Model bench over its CPU budget
   The model bench took 8.0 to 12.0 CPU minutes a corner in the sign-off run against 8, most of it in block runs. It now prints each block run's CPU time (``cpu_start_min``, ``cpu_frontend_800_min``, ``cpu_frontend_400_min``, ``cpu_slicer_model_min``, ``cpu_pi_table_min`` and ``cpu_clkbuf_min``). Two things cut it. The front-end runs hold their pads at their level from the start (Wave in the channel at the front end's start, under Lane start), which took the two runs at ss_cold from 4.3 to 1.25 CPU minutes. ``slicer_model`` starts held at ss_cold and ff with no failed first attempt (Bias lines sag after the start holds let go, under Slicer). The runs below are ``python3 -m nyanza.model_bench --corner C`` on commit 97f3491 and on 3e7ac58, one at a time on a machine shared with other jobs. The earlier bench printed no figure by block, so its column comes from the file times of its run folders, which match its total within 0.1 minute.

   .. list-table::
      :header-rows: 1

      * - CPU minutes
        - tt, 97f3491
        - tt, 3e7ac58
        - ss_cold, 97f3491
        - ss_cold, 3e7ac58
      * - start-up decks
        - 0.73
        - 0.78
        - 0.68
        - 0.72
      * - front end, 800 mVppd
        - 0.83
        - 0.75
        - 2.22
        - 0.61
      * - front end, 400 mVppd
        - 0.88
        - 0.69
        - 2.08
        - 0.64
      * - ``slicer_model``
        - 1.00
        - 0.77
        - 1.60
        - 1.31
      * - PI table
        - 4.22
        - 4.23
        - 4.57
        - 5.59
      * - clkbuf
        - 0.70
        - 0.63
        - 0.55
        - 0.76
      * - block runs, as printed
        - 8.35
        - 7.87
        - 11.69
        - 9.63
      * - whole bench, as printed
        - 9.27
        - 8.76
        - 12.45
        - 10.59

   The same deck varies by up to about 30 % between runs on this machine: the 800 mVppd run at ss_cold took 133 CPU s in the bench and 103 s alone, and the PI table, which did not change, took 4.57 and 5.59 minutes. The PI table is now the largest share. A 2 ns largest step in the start-up deck's settling run, against 1 ns, left the slicers' latch nodes moving by up to 3.9 mV over its last 0.2 us at tt and ss_cold, which the bench refuses, so that step stays. The margins moved by 0.0017 UI at most (tt late, 0.3449 to 0.3432 UI), the lock and ready cycles did not move, and the jitter tolerance at ss_cold rose by one 0.02 UIpp level to 0.48 UIpp. At ss the same bench on commit 902ddc4 took 10.00 CPU minutes, 4.73 of them in the PI table and 1.58 in the two front-end runs, and gave 0.2319 and 0.2783 UI, against 0.232 and 0.279 UI in the datasheet's sign-off run. No run at ss was made before the change on this machine, and none at ff.

Front end
---------

Bare edge into the CTLE
   A 25 ps edge straight into the pads gave 83 % linearity error, because the CTLE's high-frequency boost times the full step exceeds its range. The linearity bench now drives the CTLE through the channel model, as the lane does.

Stage 2 compression
   With the peaking split over both stages, stage 2 compressed the equalised overshoot and the 400 mVppd response missed the 800 mVppd one by 5.4 %. Stage 1 now has 0.6 V of range and takes both the peaking and a low shelf, and stage 2 is flat, which gives 1.5 % at tt.

Calibration switches
   hv NMOS steering switches on the stage-1 tail collectors get only 0.3 to 0.7 V of gate drive from VDD, so their gates swing to VCC through a resistor-loaded level shifter. At 40 um they added 1.4 dB of uncontrolled peaking with the peaking capacitor left as it was. They are now 30 um with a smaller peaking capacitor (see Front end compressing at 800 mVppd). The idle input pair's emitters are held at VCC by small hv PMOS pull-ups, because floating emitters let data through and made the operating point singular.

Strap resistors
   The first termination used the kit's Rparasitic element for its 0.5 ohm pad straps, which signoff cannot resolve as a cell device. The straps are now plain wire estimates, like the named wire capacitors.

Mismatch drawn once a device
   The slicer bench's calibration difference (7.3 mV at 3 sigma at tt on d738df5) and the CTLE's share of the offset before trim come from how the kit draws HBT mismatch. ``npn13G2`` takes one area factor of 10 % sigma per instance, whatever its Nx, and the area also scales the emitter resistance. One Nx=1 unit at 1.5 mA therefore carries about 7 mV of Vbe sigma, and a device written with ``m=`` carries one draw for all its copies, where a drawn layout has one device per unit. ``python3 benches/ctle_offset.py --corner tt -j 2`` runs the CTLE alone with the pads at rest over the sign-off run's 20 seeds (its header is signoff's, and on 7ed84d6 it repeats the sign-off run's -6.49 to 4.67 mV exactly). On 7ed84d6 the CTLE's output offset with cal_en high was 12.3 mV sigma and the calibration difference 2.44 mV sigma. Scratch copies of the netlist with the kit's ``mm_ok`` switched off on every CTLE device but one group gave, in mV sigma at the output:

   .. list-table::
      :header-rows: 1

      * - Group with mismatch
        - Output offset
        - Calibration difference
      * - stage-1 tails (one Nx=1 m=6 device a side)
        - 10.6
        - 0.00
      * - stage-2 tails (Nx=1 m=5)
        - 6.3
        - 0.00
      * - stage-2 pair (Nx=2)
        - 4.2
        - 0.00
      * - stage-1 loads
        - 1.9
        - 0.00
      * - stage-1 data pair (Nx=1)
        - 1.3
        - 1.30
      * - calibration pair (Nx=1)
        - 1.3
        - 1.34
      * - degeneration resistors, switches, pull-ups
        - 0.01 or less
        - 0.01 or less

   The tails and stage 2 are shared by both pairs, so only the two input pairs enter the calibration difference. The data pair is now two Nx=1 units a side at 0.75 mA and the calibration pair, whose input is DC, four units a side at 0.375 mA. The tails and the stage-2 pair are written unit by unit (six, five and two a side), which changes no size and gives each unit its own draw as an extracted netlist would. This first step, on the same seeds and never committed, brought the calibration difference down to -1.59 to 1.23 mV (2.45 mV at 3 sigma) and the output offset to 5.0 mV sigma. The doubled idle pair, though, doubled the live data that reach stage 1's loads with cal_en high, from 7.41 to 14.16 mV peak to peak (``python3 -m nyanza.sim benches/ctle_cal.sp --corner tt``), and the return loss at ss fell from 11.41 to 11.29 dB.

   That coupling is the idle pair's base-collector capacitance. Two always-off dummy units a side, base on one input, collector on the other side's load and emitter at VCC, now put a copy of it on the other load. The live data with cal_en high fell to 0.05 mV peak to peak at tt without mismatch, and in the slicer bench's samples to 1.93 mV at most. The dummies add about 4 fF a side. The CTLE's input capacitance at 5.12 GHz (``ctle_ac``) went from 5.65 to 13.7 fF at tt, within the plan's 90 fF, and the return loss at ss is 11.20 dB. The CTLE's current is unchanged (5.80 mA at tt). With these changes (df661b6) ``benches/ctle_offset.py`` gives a calibration difference of -1.20 to 1.21 mV (2.03 mV at 3 sigma) and an output offset of -11.4 to 12.2 mV (5.6 mV sigma) at tt. At ss, ff and ss_cold it gives a calibration difference of 2.38, 1.65 and 1.97 mV at 3 sigma and an output offset of 6.2, 4.9 and 5.3 mV sigma, and every calibration difference equals the slicer bench's of the same seed within 0.01 mV. The slicer bench's figures are under Slicer, Trim range short of the offset before trim.

   The whole lane at ss on df661b6 (``signoff sim signoff/nyanza.toml lane --corner ss``, 15 minutes wall on one core) gives 0 errors in 128 bits, an eye height of 88.2 mV (86.4 mV on d738df5), 9.84 pJ/bit (9.81) and a model agreement of 0.39 % (0.8 %), with the logic's codes 98, 13 and 32 as before. 150 devices exceed their ratings over the compared bits (148 on d738df5), all in the CMOS 1:2 stages and their divider. The energy rises by 0.03 pJ/bit. The CTLE's current is unchanged, and the trim DACs now carry 1.4 times their current. At tt (the same command with ``--corner tt``, 14 minutes wall at its 5 ps step) the lane gives 0 errors in 128 bits, 89.2 mV (89.5 mV on d738df5), 11.28 pJ/bit (11.24) and 0.53 % (2.6 %), with codes 97, 13 and 31 (dlev 14 before), and 151 devices beyond their ratings in the same blocks.

Bias block in the block benches
-------------------------------

At ss the clkbuf bench found no operating point, and at ss_cold neither did slicer_dlev. Every method of ngspice's search failed (dynamic and true gmin stepping, source stepping and its transient search, with or without a supply ramp), each after a NaN in an HBT's self-heating limit in the first Newton steps. The bias block alone converges at every corner, and so does the same bench with its lines held by ideal sources. Cutting the bench down showed no single culprit: the bias block with the clock buffer converges, and with the three slicers it fails, but it converges again when the threshold DACs' bits 0 to 4 are removed. Numerical options (pivot tolerances, gmin, rshunt, more iterations, KLU) and node sets from the tt solution or from the ideal-source solution did not help.

What works is to hold the bias block's reference core and its eight lines at their values from the bias block's own operating point at the same corner. Each block bench that instantiates the bias block includes ``bias_start.inc``. The runner first leaves it empty and runs the bench as it is, and only where ngspice's search fails does it fill the file from the bias block's operating point, made in the same run folder: ``.ic`` lines, so that without ``uic`` ngspice solves the bench with those nets held and lets them go when the transient starts, and the same values as ``.nodeset`` for the ``op`` analyses of the slicer's threshold search, on which ``.ic`` does not act (slicer_dlev failed at ss_cold until these were added). The line drivers' gates and every other net are solved freely, so each line is already loaded as in the bench. The runner prints ``bias_held`` (the lane bench ``NAME_bias_held``) for each such run. Holding is only the fallback because cml2cmos at ff converges on its own and fails with the holds. With the holds, clkbuf's delays at tt agree within 0.003 ps with a plain operating point. Every transient block bench outside the slicer and PI benches then ran at all four corners (``python3 -m nyanza.sim benches/NAME.sp --corner C`` for clkbuf, cml_latch, cml2cmos, ctle_lin, ctle_cal, div_demux_op, div_demux_tran and cmos_demux2).

Bias block from its supplies alone
   ``make bias-start`` (``python3 -m nyanza.bias_start --corner C`` at tt, ss, ff and ss_cold) starts the bias block with no holds, its lines loaded by tails as in the lane, from supplies ramped over 1 ns or 1 ms, VCC first or VDD first. VDD feeds no device of the bias block, so the two orders differ only in when VCC ramps. For each case the bench prints each line's time to come within 1 % of its final value, the kick's releases and the VCC at the first one, the VCC from which every line stays within 1 %, and the kick's largest rise after its first release. It also prints the start-up device's current in the deck's own operating point, and it fails a case whose kick does not let go exactly once. The figures are in the datasheet (Bias block).

Kick releasing itself on a slow supply ramp
   The first start-up pulled ptat_gate down through an NMOS, and a quarter copy of Mp2's current released it. Mp2 carried the kick's own current as well as Q2's, so the copy released the kick whether or not the core could hold its current, and below about 1.4 V (tt) it could not. Run on that bias block (commit 97f3491) at tt, the present bench counts 37 releases on the 1 ms ramp with VCC first, the first at VCC = 0.614 V, and the kick rises again by up to 0.71 V after it. Two scratch decks at tt (schematic, not committed) showed where the copy should look. With that kick held on, Q2 itself carried 0.26, 3.4 and 11.1 uA at VCC = 1.40, 1.50 and 1.60 V. With a kick into core_top held on instead (0.5/20 or 0.5/5 um), Q2 carried 1.0, 3.2 and 9.4 uA at 1.45, 1.50 and 1.60 V, within 0.2 uA of what a running core with no kick held as VCC was ramped down. The kick is now a PMOS from VCC into core_top, so Mp2 carries Q2's current alone, and the copy reads only what the core holds by itself.

   Without hysteresis that kick still chattered at ss. On the 1 ms ramp with VCC first it went half on and off for about 15 us while VCC rose from 1.18 to 1.21 V, and let go twice, with rises of up to 0.76 V in between (scratch run with a 0.5/5 um kick, not committed). Until release the copy now also feeds two more units of the sense mirror's diode (``XMrun_hold`` through the switch ``XMhold``), so the sense gain is 4/3 while the kick is on and 4 once it is off, and the kick lets go at three times the copy that would bring it back.

   A first hysteresis put a second pull-up on the kick node, switched off at release. It let go once at every corner, but ``benches/bias.sp`` then found no operating point at ss_cold (a NaN at an HBT's temperature limit, then gmin and source stepping both failed). A second one had the hold units' switch below them, so their source floated once the kick let go. With that switch 1 um long (commit 4263176) the bias bench found no operating point at ss_cold either, and the lane bench at tt (``signoff sim signoff/nyanza.toml lane --corner tt``) stopped in its start-up deck, because that source still moved by 1.09 mV over the last 200 ns. The switch now sits above the hold units, whose gate then holds their drain at 0 V. ``benches/bias.sp`` converges at the four corners and at ff_hot_low, ss_fast_passives and ff_slow_passives on commit c1e7a3f, and at ss and ss_cold it still converges with each of six small changes to the start-up in a scratch copy (its wire capacitors at 2 or 5 fF, core_top's at 6 fF, a 1 um switch).

   The start-up costs nothing at the operating point. The kick PMOS carries 0.005, 0.64, 0.00001 and 0.000001 pA at tt, ss, ff and ss_cold (``make bias-start`` on commit c1e7a3f), and every line and vb_ref of ``benches/bias.sp`` is within 5 nV of its value on commit 97f3491 at each of the four corners (``python3 -m nyanza.sim benches/bias.sp --corner C`` on both commits). The start after a 1 ns ramp takes longer, 1.23 us against 1.18 us at tt and 1.79 us against 1.70 us at ss_cold (``python3 -m nyanza.bias_start`` on both commits), since ptat_gate, which carries the gates of Mout_ptat and of every PTAT copy, is now pulled down only by Q2's current.

Time step too small at the kick's release
   On a 1 ms ramp with a 200 ns largest step, some runs stop at the kick's release with a time step too small at a tail HBT of the bench (``xc2c.xq``), after a NaN in its temperature limit. Which runs stop is a matter of chance. On commit c1e7a3f the VCC-first run stopped at tt and the VDD-first one, which differs only by a delay of 1 ms, did not. Both stopped at ss, and neither at ff and ss_cold. Such a run is made again at 50 ns, which has run through every time so far, and the bench prints the step it used (``NAME_step_ns``). After the kick's fall the trapezoidal rule rings on the kick node from one step to the next (up to 23 mV at ss_cold, decaying over tens of microseconds), so the kick's rise after release is taken on the mean of neighbouring points. What remains, 8 to 18 mV, is the kick's low level rising with VCC as the pull-up's current grows.

Front end from empty board capacitors
   ``python3 -m nyanza.settle --corner C`` starts the termination and CTLE with the board capacitors, pads and channel at 0 V and the transmitter idle, and only the bias block held. The channel is its DC resistance here (2.76 ohm a side), because its ladder held the step near a picosecond and the first run had not finished after 34 CPU minutes. Holding the CTLE's nets as in the lane start stopped the run at ss when they let go with the pads still at 0 V, so they are left free. The pads settle through the termination's tap with a time constant near 0.5 ms and come within 1 % of their level in 2.37 ms at worst (ss), inside the sequencer's 2.5 ms SETTLE wait.

Lane start
----------

The whole transistor lane has no DC operating point in ngspice. Dynamic gmin, true gmin and source stepping all fail, the kit's npn13G2 logs a NaN at its self-heating node in the first Newton steps, and with the bench clocks and data at their mean levels every latch and divider sits at its balance point. The lane bench therefore starts the lane from a power-up transient on KLU with a 5 ps largest step (``benches/lane.sp``, ``nyanza/lane.py``). Both supplies ramp from zero over 1 ns, each board capacitor and every shunt capacitor of the channel starts at its steady-state voltage, start-up holds let go between 3 and 4 ns, and a 200 uA, 100 ps current starts each CML divider (4.5 and 6 ns). No hold or kick carries current after 6.1 ns. The failures below were met on the way to a run that carries bits, each at tt.

Holds from the bias block alone
   Holding only the bias block's nodes at its own unloaded operating point left every line drifting through the compared bits, because a line driver's follower runs at about 5 uA of standing current and the tails' base current more than doubles it, which moves its gate by up to 70 mV in weak inversion. The holds now take their values from operating points of the bias block loaded as in the lane: the front end and slicers in ``benches/lane_start.sp``, the PI and clock buffers in ``benches/lane_start_pi.sp`` (the two find no operating point together), and on each line the current that the running lane draws beyond that deck's own load.

Start-up operating point at ff
   ngspice's own operating-point search fails on the bias block with the front end and slicers at ff (a NaN at an HBT's self-heating node, then every stepping method fails), so the start-up decks fall back to a run from a supply ramp with nothing held, 5 us long with steps of up to 1 ns, and take the values where it settles. A held node that still moves by more than 0.3 mV over the last 0.2 us fails the bench. The bias block needs about 2 us to start this way, because each line driver charges its 2 pF compensation capacitor from a 2 uA error amplifier. At tt both ways give the same values within 10 uV. The settling run costs about 65 CPU s a deck against 4 s for the search. The failed search itself cost 2.3 CPU minutes a deck at ff before it gave up (true gmin stepping, source stepping and ngspice's transient search), and the lane bench made two such decks at ff and ss_cold. The front end's deck now always runs from the supply ramp (0.6 CPU minutes at tt and ff), so no search is made that fails. Its bias lines agree with the searched point within 10 uV at tt. The PI's deck keeps ngspice's own search, which converges at every corner in about 6 CPU s (a scratch script that called both start-up functions on each deck at tt and ff, commit 75a6bcd). With the PI's strong row levels (commit d4b826a) that search logged a singular matrix in its first Newton pass at tt (``xpi.topm``), which the runner counts as a failure, so the lane and the model bench both stopped there in a sign-off run of the benches (``signoff run signoff/nyanza.toml --only spec`` on commit af04059). The search also left the PI's code flops in whichever state it found, since pi_clk stays high in it, and at ss it gave the I and Q input biases swapped against a run in which pi_clk falls and loads the code (1.4738 and 1.4663 V against 1.4660 and 1.4740 V at cmi and cmq). The PI's deck now runs from the supply ramp as the front end's does, which costs 47 to 55 CPU s a deck against 5 to 7 s for the search, and every held node of it moves by less than 12 uV over the last 0.2 us at the four corners (a scratch script that called both start-ups on the deck at tt, ss, ff and ss_cold, commit af04059).

Line load measured before the dividers run
   The first measurement of the lines' load took a 3.2 ns run of the lane. The demux latches are still static then, and vb_dmx carried 13.9 uA against 1.1 uA once the dividers run, so after release the line rose 32 mV and settled through the whole run (a 2.7 % tail-current drift over the compared bits, which voids the run). The measuring run then went to 8 ns with the bias block held throughout, past both divider kicks, and the drift at tt fell to 0.8 % at most.

Line load from the clock side alone
   The 8 ns measuring run of the whole lane cost about 5 CPU minutes a corner. The loads now come from ``benches/lane_loads.sp``: the lane's own subcircuit less its bias block, termination and CTLE, with every line on an ideal source at the front deck's value, the slicer inputs held apart, and the lane's own clocks, code, pi_clk and divider kicks, to 8 ns. At a 5 ps step it cost 184 CPU s at tt (``signoff sim signoff/nyanza.toml lane --corner tt``), and gave 1.49, 4.44, 5.81, 1.11 and 1.84 uA on vb_pi, vb_clk, vb_div, vb_dmx and vb_c2c against 1.53, 3.61, 5.68, 1.13 and 1.75 uA from the measuring run of the last sign-off run. The largest line drift over the compared bits in that tt run was 0.82 % (vb_c2c), and 1.24 % (vb_div) in the same bench at ss_cold. A 10 ps step gives the same currents within 0.1 uA (with the clock converter of R16 in place, 1.49, 4.43, 5.90, 1.12 and 1.68 uA at tt) in 113 CPU s, and the bench now uses it. Starting the dividers 3.5 ns earlier does not help, since the demux latches' references still settle until about 7 ns (vb_dmx read 2.20 uA over 4.8 to 5.4 ns). Two cheaper versions failed. An operating point of the same deck found none (gmin and source stepping both failed, and ngspice's transient search ran over 10 CPU minutes before it was stopped). A 50 ps step from a supply ramp with the bench clocks still gave loads that depended on the step (vb_dmx 0.61 uA at 50 ps against 1.13 uA at 10 and 4 ps, since the dividers run free on a balanced clock) and stopped on a time step too small at the clock converter's reference HBT.

PI phases of the lane's codes
   The lane no longer measures the whole PI table (10 to 15 CPU minutes a corner). ``benches/pi_phase.sp`` takes ``first`` and ``count`` parameters, and the lane measures codes 0 and 1 for the model's origin and, after the logic has chosen its code, that code and the next. Each run costs about 40 CPU s. Codes 97 to 101 read within 0.11 ps of the whole table at tt. The whole table, with its INL and largest step, stays in the model bench and in ``make pi_phase``. A one-code run fails in ngspice's control language (a one-element vector is a scalar), so each run measures two codes.

Lane codes from the logic
   The lane bench runs the RTL in Icarus on the model at 0 ppm (``tests/logic/model_cases.py``, case ``lane_codes_0ppm``), with each slicer at its nominal offset from ``slicer_model`` and an ideal PI from code 0's measured phase, and the transistor lane runs with the PI, dlev and trim codes that the logic holds once ready. At tt the logic was ready after 2680 cycles with PI code 99 and dlev 13, the codes the model itself picks, and trims of 31, one code from the nominal 32, which the successive approximation leaves within one LSB of the 0.01 mV nominal offset. Code 99's own phase put the even sample 0.09 ps after the model's lock. The RTL run costs about 15 CPU s.

A larger step
   One lane run at tt with an 8 ps largest step in the front-end and lane runs (a copy of the tree, not committed) failed in two ways. The front end's pulse changed enough that the model's eye fell from 90.1 to 76.5 mV, so eye_agreement read 22.3 %. The lane stopped on a time step too small and ran again at 4 ps, so it cost 24.1 CPU minutes against 20.6 at 5 ps. The step stays at 5 ps.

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
   One tt run (PI code 100) stopped at 10.8 ns with "timestep too small" after a NaN in the self-heating node of the clock converter's reference HBT. The same deck stopped at the same instant with the sparse solver and with reltol at 1e-4, and ran through at 4 ps. Gear integration also ran through, but at 5 ps it put the front end's pulse 7 % low and 13 ps late against the trapezoidal rule at 1 ps, so it is not used. A transient that stops on a time step too small is made again at 4 ps, and the lane bench prints the step it used (``lane_step_ps``). With the CTLE of the linearity fix, the first clean-clone run at tt met the same trap in another form: "the temperature limiting function received NaN", then singular-matrix warnings at the PI's load resistor, with the record ending at 22.7 ns. A run that logs a singular matrix is now made again too, at 4 ps and then at 3 ps. Every tt run since has met it: the lane bench on commit 75a6bcd (``signoff sim signoff/nyanza.toml lane --corner tt``) ran 5 ps to its end, logged the trap and ran again at 4 ps, 30.4 CPU minutes in all against about 19 for the 4 ps run alone. The whole lane at tt therefore starts at 4 ps, and keeps 3 ps as its retry. At ff the lane ran through at 5 ps until the PI's strong row levels came in, and then met the trap as well: in a sign-off run of the benches (``signoff run signoff/nyanza.toml --only spec`` on commit af04059) it ran again at 4 ps, with 0 errors, and took 30.8 CPU minutes against 18.9 at 5 ps in the clean-clone run of 1f74c0d. The lane at ff now starts at 4 ps too. ss and ss_cold start at 5 ps, and their figures at 4 ps and 5 ps were never compared. The cause inside the HBT's thermal limit was not found.

Slow 400 mVppd front-end run at ss
   The front-end run at 400 mVppd took 10 CPU minutes at ss against 46 s at 800 mVppd. Half of its 6640 time points were steps below 1 ps, all in the first nanosecond, while the supplies ramp. The model bench now starts the half swing from the full swing's low level, so the board capacitors take up the difference and the start-up is that of the 800 mVppd run. It then took 57 s at ss, and its pulse matched the slow run's within 1e-8 of the peak.

Wave in the channel at the front end's start
   The channel's shunt capacitors start at the pad level, but the front-end runs ramped their pads up with VCC like every other held node, so each run sent a wave down the channel in its first nanoseconds. At ss_cold the channel's inner nodes swung by 1.0 V between 1 and 1.75 ns, the run took 1755 time points, some of them 0.5 ps long, and 60 CPU s to reach the step at 6 ns, and 103 CPU s in all. The front-end runs now start the pads at their level (``.ic``) and hold them there, not scaled with VCC, until the holds let go, so the channel stays at rest while the supplies ramp. The pads' ESD diodes to VCC conduct from the holds while VCC is below the pad level (1.80 V at ss_cold). The same start then took 17 CPU s and the whole 800 mVppd run 29 s at ss_cold, and the pulse moved by at most 0.072 % of its peak (0.086 % at tt). That is the size of what the start itself leaves in the pulse: with the pads held, moving the step from 6 to 10 ns moved the pulse at ss_cold by 0.051 % of its peak (a script that called ``blocks.frontend`` with and without the pad holds on the start values of one start-up run at each corner). The lane deck still ramps its pads with VCC.

Front end compressing at 800 mVppd
   In the model bench the 800 mVppd pulse fell short of the doubled 400 mVppd pulse by 3.5 % of its peak at tt and 6.7 % at ss (147 mV against 157 mV at the peak), against the 3 % that superposition is allowed. A run at ss that saved the inner nodes gave 0.07 % at the termination, 3.5 % at stage 1's collectors, whose 800 mVppd step is 369 mV, and 6.7 % after stage 2, whose emitters then carry 0.99 mA of its 1.25 mA tail through the 263 ohm degeneration. Both stages were short of range. Stage 2's 100 ohm loads at 1.25 mA allow 250 mV differential, and its output step reached 174 mV at ss. Stage 1's 369 mV step steered 60 % of its tail through the degeneration.

   We moved gain from stage 1 to stage 2 and gave both stages more range. Stage 1 runs at 1.5 mA a side into 200 ohm, which keeps its 0.3 V drop and 0.6 V of range at two thirds of the gain. Stage 2 keeps its 1.25 mA and has 240 ohm loads (0.6 V of range) with 470 ohm of degeneration. The peaking capacitor Cd1 and the pole capacitors Co1 and Co2 (62, 42 and 33 fF) were fitted so that the gain from the pads to the slicer inputs at tt stays within 0.1 dB of the old curve from 100 MHz to 15 GHz, and the CTLE draws 1.0 mA more from VCC. The steering switches grew from 20 to 30 um. With 20 um at 1.5 mA the tails kept only 0.42 V of Vce at ss, and the settled 800 mVppd step came out 2 % above twice the 400 mVppd one. Cutting stage 1's gain at 1 mA by doubling its degeneration network, with 360 ohm loads, was tried first. It left 1.4 % in stage 1 at ss, because with Cd1 down to 20 fF the emitters' own capacitance set much of the peaking, and that capacitance is nonlinear.

   .. list-table::
      :header-rows: 1

      * - Corner
        - linearity error, previous CTLE
        - linearity error, new CTLE
        - 800 mVppd pulse peak, new CTLE
      * - tt
        - 3.53 %
        - 0.78 %
        - 144.2 mV
      * - ss
        - 6.69 %
        - 1.39 %
        - 157.0 mV
      * - ff
        - 1.61 %
        - 0.37 %
        - 122.8 mV
      * - ss_cold
        - 3.37 %
        - 0.76 %
        - 142.5 mV

   Each figure comes from ``python3 -m nyanza.frontend_linearity --corner C`` (``make frontend-linearity CORNER=C``), which makes the model bench's two front-end runs and applies its check. The previous CTLE ran through the same script. The peaking moved by 0.25 dB at most (``ctle_ac``). It is 14.5 dB at tt and 13.9 dB at ss against 14.7 and 14.1 dB before, and the DC gain is -17.4 and -17.8 dB against -17.5 and -18.2 dB. Stage 1 rests at 1.26 V of Vce at ff (``ctle_rest``) and the return loss at ss is 11.41 dB (``rl``). The whole lane (``signoff sim signoff/nyanza.toml lane --corner C``) ran at tt and ss on the new CTLE and on the previous one at the same commit otherwise:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, previous
        - tt, new
        - ss, previous
        - ss, new
      * - PRBS errors
        - 0
        - 0
        - 0
        - 0
      * - eye height at the slicer input
        - 95.8 mV
        - 87.3 mV
        - 93.7 mV
        - 94.1 mV
      * - model against transistors
        - 6.0 %
        - 0.04 %
        - 12.4 %
        - 0.54 %
      * - energy per bit
        - 10.99 pJ
        - 11.23 pJ
        - 9.62 pJ
        - 9.83 pJ
      * - PI code
        - 99
        - 34
        - 39
        - 101

   At both corners the PI code moved by about 64 codes, one UI, for a lock phase within 1.2 ps of the old one, so the even and odd slicers trade bits between the two runs and the eye heights are not taken at the same clock phase. The drop at tt has not been traced further. Every device beyond its rating in these runs (148 to 156) sits in the CMOS demux, its dividers or the clock converter, none in the termination or the CTLE.

   ``benches/ctle_lin.sp`` gave 1.5 % and 2.5 % on the previous CTLE because it drives the pads from -400 to +400 mV differential, as a bit pattern does. The model bench's step runs from 0 to +800 mV, since its board capacitors hold the transmitter's low level, so each pair is driven twice as far from balance. With the board capacitors at the pattern's mean instead (``python3 -m nyanza.frontend_linearity --corner ss --symmetric``), the previous CTLE gave 2.25 % at ss and the new one gives 1.01 %. The model bench's check is therefore the stricter of the two, and the new CTLE meets it. ``ctle_lin`` now gives 0.73 % at tt and 1.08 % at ss.

Solver and step
   The front-end step response now starts the same way as the lane, on KLU at 5 ps. At tt it took 57 s against 270 s from an operating point with the sparse solver at 1 ps. Against the same start at 1 ps, the pulse peak is 141.2 mV against 142.1 mV and 1 ps earlier, and the largest difference, on the rising edge, is 9.3 mV. The PI phase bench gains nothing from KLU (443 s against 486 s at tt), since its matrix is small.

Crossed corners
---------------

``make crossed`` runs each block's shortest bench once, outside CI, at three crossings of the specification's ranges that the locked corners leave out: ff transistors hot at low supplies with fast passives (``ff_hot_low``), ss transistors with fast passives (``ss_fast_passives``, 105 C, low supplies) and ff transistors with slow passives (``ff_slow_passives``, -40 C, high supplies). Slow and cold is the locked ss_cold. The benches were rl, ctle_rest, ctle_lin, slicer_trim, clkbuf, cml_latch, cml2cmos, cmos_demux2, div_demux_op and bias. The PI's benches were not run there.

The first run finished every bench except clkbuf at ss_fast_passives. Its own search failed, and with the bias block held ngspice reached the operating point through true gmin stepping after singular-matrix warnings, which the runner counts as a failure. Since the clock bench sets its trims at 32, as the lane does, the whole set runs clean: ``make crossed`` on commit 97f3491 (schematic, 23.4 CPU minutes for the 30 runs) finished every bench at every crossing with no failure, and clkbuf reached its own operating point at all three with no bias hold (a_delay 10.11, 12.23 and 10.03 ps at ff_hot_low, ss_fast_passives and ff_slow_passives). In that run the return loss stays at 14.1 dB or more, the CTLE's linearity error at 0.9 % or less with stage 1 at 1.43 V Vce at most under signal (ff_slow_passives), the CMOS 1:2 stage has 0 errors with 131 ps of setup margin at least, the clock converter's duty cycle stays between 48.5 and 49.6 %, and the trim step is 1.74 to 2.24 mV.

The PI's code-step bench (``python3 -m nyanza.sim benches/pi_step.sp --corner C`` at the three crossings, commit b757678) was run later. At ff_hot_low the largest excursion of a code step is 1.70 LSB, within the 3 LSB that the plan allows. At ff_slow_passives it is 4.69 LSB on the step from 16 to 15 and 3.22 LSB on 0 to 127, beyond it. The single steps stay near one LSB (0.97, 0.86 and 1.03 LSB on 15 to 16, 31 to 32 and 127 to 0), so the phase comes back once the selects settle. This is the same settling of the selects that keeps pi_step over 3 LSB at ss_cold (the open row pi_settling), here with slow passives behind fast transistors. At ss_fast_passives the run logged a singular matrix at the PI's input bias (``xpi.cmq``, ``xpi.topo``), which the runner counts as a failure. Neither is mended, and both are listed under crossed_corners. On the present interpolator (commit d4b826a, design notes, Phase interpolator) the bench gives 2.00 LSB at ff_hot_low and 1.52 LSB at ss_fast_passives, which now runs without the warning, and 3.14 LSB at ff_slow_passives on 0 to 127, with 16 to 15 down to 2.68 LSB. The polarity flip on 0 to 127 is what remains over 3 LSB.


CDR loop
--------

The runs below re-run the model bench's RTL cases and bathtub (``model_bench.run_logic`` and ``model_bench.evaluate_case``) on the block runs of one model bench at each corner, with the analog blocks of 7ed84d6, so every figure is a model estimate. The block runs took 12.3 CPU minutes at ss, 18.0 at ss_cold and 17.4 at ff, and each RTL run 0.4 to 0.8 CPU minutes. Spread is the even slicer's locked phase over 1024 cycles after ready, peak to peak and as its largest deviations from the mean. The margins are the worse slicer's at 1e-12 (the odd slicer early, the even slicer late).

Locked spread and early margin at ss
   The loop of 7ed84d6 (proportional step 1/8 code a vote, frequency step 1/512, about 5 cycles of latency) spread the locked phase over 11.6 and 11.9 ps at ss and left 0.105 UI early, against 0.12. Most of the spread is not the loop's. At 300 ppm the code turns through every PI code each 105 cycles, so the PI's INL appears in the locked phase as it is, and the ss table spans 6.7 ps peak to peak about a fitted line. Its quadrants swing by about ±2 ps, and codes 24 and 88 sit 4.0 and 4.6 ps early. The drift of 1.22 codes between code updates and the code's own quantisation add 3.4 ps peak to peak in a perfect loop. A loop fast enough to follow the quadrants (a period of 26 cycles) is not stable with 4 cycles of latency, so the logic cannot take the INL out.

   We shortened the loop by a cycle (every even sample but the last is judged in the cycle its word arrives), gave it tracking gains after the first good lock window (1/32 code a vote, 1/2048 a cycle), and then moved the lock later with a vote bias. On a straight-line PI table through the ss table's codes the shorter loop with tracking gains spreads over 4.8 ps (±1.6 codes), within the plan's ±2 codes, so the remaining spread at ss and ss_cold is the PI's. The margin was met through the bias.

   .. list-table::
      :header-rows: 1

      * - Loop
        - Corner
        - Spread, +300 / -300 ppm
        - Largest deviation from the mean
        - Early, late margin
        - Ready after
      * - 7ed84d6
        - ss
        - 11.60 / 11.93 ps
        - -6.67, +6.08 ps
        - 0.105, 0.315 UI
        - 2680 cycles
      * - 7ed84d6
        - ss_cold
        - 11.45 / 11.27 ps
        - -6.03, +5.55 ps
        - 0.087, 0.337 UI
        - 2680 cycles
      * - 7ed84d6
        - ff
        - 7.62 ps, -300 ppm not ready
        - -3.86, +3.76 ps
        - 0.101, 0.415 UI (+300 ppm only)
        - 2680 cycles, none
      * - one cycle shorter, tracking gains, no bias
        - ss
        - 9.88 / 10.16 ps
        - -6.26, +4.09 ps
        - 0.109, 0.335 UI
        - 3703 cycles
      * - the same on a straight-line PI table
        - ss
        - 4.80 / 4.61 ps
        - -2.42, +2.45 ps
        - 0.145, 0.348 UI
        - 3703 cycles
      * - the same
        - ff
        - 5.87 / 5.58 ps
        - -3.10, +2.78 ps
        - 0.110, 0.422 UI
        - 3703 cycles
      * - acquisition step 1/4 code a vote, bias 12
        - ss
        - 10.49 / 10.18 ps
        - -6.44, +4.05 ps
        - 0.164, 0.276 UI
        - 3703 cycles
      * - the same
        - ss_cold
        - 10.54 / 10.16 ps
        - -6.09, +4.44 ps
        - 0.144, 0.292 UI
        - 3703 cycles
      * - the same
        - ff
        - 5.86 / 5.95 ps
        - -3.19, +2.78 ps
        - 0.143, 0.388 UI
        - 3703 cycles
      * - bias 20 (f966b37)
        - ss
        - 10.25 / 9.91 ps
        - -6.16, +4.10 ps
        - 0.191, 0.251 UI
        - 3703 cycles
      * - the same
        - ss_cold
        - 10.41 / 10.50 ps
        - -5.98, +4.71 ps
        - 0.174, 0.261 UI
        - 3703 cycles
      * - the same
        - ff
        - 5.66 / 6.09 ps
        - -3.08, +3.01 ps
        - 0.163, 0.369 UI
        - 3703 cycles
      * - the same on a straight-line PI table
        - ss
        - 4.76 / 4.76 ps
        - -2.48, +2.51 ps
        - 0.227, 0.267 UI
        - 3703 cycles
      * - the same on a straight-line PI table
        - ss_cold
        - 4.64 / 4.63 ps
        - -2.37, +2.29 ps
        - 0.206, 0.281 UI
        - 3703 cycles

   The shorter loop alone gained 0.004 UI at ss, since the INL stayed. Bias 12 held the loop 6.0 ps after the Mueller-Muller zero at ss, but at ss_cold 12 is the level of one of the vote curve's steps (+5.0 to +6.5 ps), where nothing pins the phase, and the early margin there was 0.144 UI. Bias 20 lies between steps at ss and ss_cold and holds the loop 8.3 and 8.1 ps late, close to the 8.8 ps by which the Mueller-Muller zero precedes the bathtub's centre at ss. Ready comes one window later than before, because the tracking gains take over after the first good window. Sinusoidal jitter tolerated at 10 MHz rose from 0.20 to 0.36 UIpp at ss.

   The whole model bench on f966b37 (``python3 -m nyanza.model_bench --corner C``) gave the same figures as these re-runs. At ss it read 0.191 UI early and 0.251 UI late, a spread of 10.25 and 9.91 ps, ready after 3703 cycles at both signs and 0.36 UIpp of jitter tolerated, in 10.4 CPU minutes. At ss_cold it read 0.174 and 0.261 UI, 10.41 and 10.50 ps, 3703 cycles and 0.32 UIpp, in 13.7 CPU minutes. The spread stays outside the plan's ±2 codes at both corners because of the PI's INL, and within it (±1.6 codes) on a straight-line table.

No lock at -300 ppm at ff
   On the ff block runs with the present front end the loop of 7ed84d6 was still not ready after 12000 cycles at -300 ppm (state 4), and +300 ppm locked. The PI code was stepping 2.83 codes a cycle the wrong way, with the frequency word at its limit of 3 codes a cycle. The stand-in was not at fault. Slipping across the UI, the expected vote averages +2.25 votes a cycle at ff (+1.07 at ss), because the model's vote curve is wider on its late side, and at -300 ppm this pushes the frequency word away from the -1.22 codes a cycle it needs. Eight votes gave a proportional step of only 1 code a cycle, less than the 1.22 codes of drift, so the phase had to slip while the frequency word built up, and with 5 cycles of latency it often did not catch. Of 8 start phases (code 0 moved by 0 to 7/8 UI), 3 ran away to the limit and stayed there.

   With one cycle less latency and the same gains all 8 start phases locked at -300 ppm at ff. The acquisition step is now 1/4 code a vote, so 8 votes hold the phase against 300 ppm of drift. A frequency word beyond 2 codes a cycle for 256 cycles is also cleared. On the loop of 7ed84d6 that clearing alone brought 1 of the 3 failing start phases to ready (after 9874 cycles), so it is a guard and not the fix. On f966b37 all 8 start phases lock at +300 and -300 ppm at ff and at -300 ppm at ss.


Bring-up sequence
-----------------

Offset trim run the wrong way
   The sequencer's successive approximation cleared the trial bit when more than half of 256 samples read 1, which converges only if a higher trim code lowers the threshold. The slicer's trim DAC raises it: on the odd slicer's schematic the threshold reads -63.7 mV at code 0 and +61.7 mV at code 63 at tt (``make slicer_model CORNER=tt`` on commit df661b6, datasheet, Slicer). A slicer whose threshold lay below the calibration level read mostly 1, the bit was cleared, the threshold fell further, and the search ran to code 0, or to code 63 from the other side, so bring-up stopped with cause trim range. The logic bench did not show it, because its stand-in added the trim to the input, so that a higher code lowered the threshold there, and also added each slicer's offset, which the slicer runs measure as a threshold. The two slips cancelled in the codes found, so the codes handed to the transistor lane were right, and the slicer bench's own trim search, in its deck's control block, had the right sense.

   The stand-in now decides 1 where the input exceeds offset + (code - 32) trim steps, plus dlev steps for the error slicer. On the unchanged sequencer the logic bench's trim case then ended in state failed, cause trim range, with the codes at 63, 0 and 63 (``python3 -m nyanza.logic_bench`` on commit b41076c, 8 failures of 11). The trial bit now stays when most samples read 1 and clears otherwise, so the search ends on the highest code whose slicer still reads 1, within one LSB below zero, and the bench passes all 11 cases (commit 8e897fa). The model and lane benches hand the stand-in the trim step that ``slicer_model`` measures on the transistors, (code 63 - code 0) / 63 with its sign, so their logic runs meet the DAC's own sense. The model bench's lock and bathtubs take the trim's residual as the slicer's threshold as well. The planted fault ``trim_sense`` restores the old decision, and the logic bench catches it.

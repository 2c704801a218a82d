"""PI phase table from two quadrants and the codes on both sides of every quadrant boundary."""

import argparse
import math
import pathlib
import sys

import numpy as np

from nyanza import model, sim
from nyanza.corner import Corner, CpuTimer, RunError

ROOT = sim.ROOT
CODES = 128
QUADRANT = 32
CK_PERIOD = model.CK_PERIOD
LSB = CK_PERIOD / CODES
BENCH = "pi_quadrant.sp"
CODE_FILE = "pi_codes.inc"
READINGS_FILE = "pi_quadrant.txt"

# the deck's timing, which the code lines follow
PERIODS = 4
T_CLK = PERIODS * CK_PERIOD + LSB
LAUNCH = 0.4                # a code is launched as clk rises, 0.4 tclk after the edge before
CODE_SLOPE = 5.62e10        # tanh slope of a code bit, 39 ps from 10 to 90 % as in the whole-table bench
WARM_UP = 1

# The crossing is read in a window from 665 to 860 ps after the code's edge, wherever the code's
# phase puts it. At ss_cold one-cell steps read 709 to 719 ps after their edges came up to 1.9 ps
# off the same codes read near 760 ps, and a reading near 800 ps is within about 0.6 ps of the
# settled phase. The first edge is therefore placed to put the crossings READ_DELAY after their
# edges on average, for code 0 at PHASE_ZERO (the four corners' whole tables put it at 71 to 91
# ps). With clk at four periods and one LSB, the delay stays put while the code rises by one an
# edge, drops by one LSB at each hold and grows by 30 LSB at the hop.
READ_DELAY = 795e-12
PHASE_ZERO = 81e-12

# How a code maps onto the measured quadrants
# Code 32 q + l (quadrant q, l from 0 to 31) is reflected before the flops: u = l in quadrants
# 0 and 2 and u = 31 - l in quadrants 1 and 3, where the carry also puts cell 31 on Q. Cells 0
# to u - 1 (and 31 with the carry) sit on Q and the rest on I, with I's polarity code6 xor code5
# and Q's code6. So every quadrant leaves one phase (+I, +Q, -I, -Q for q = 0 to 3) with 32 - l
# cells and approaches the next, a quarter period later, with l cells:
#   q = 0 and 2: cells 0 to l - 1 on Q, approaching, and l to 31 on I
#   q = 1 and 3: cells 31 - l to 30 on I, approaching, and 0 to 30 - l and 31 on Q
# Quadrant 2 holds every cell exactly as quadrant 0 does, and quadrant 1 exactly as quadrant 3,
# with both polarities inverted, so code 64 + l is code l half a period later and code 32 + l
# is code 96 + l half a period earlier. Only the straight and crossed buffer pairs differ, and
# they are alike. Quadrants 0 and 3 are both measured, because an odd quadrant uses the other
# end of the thermometer in the other state: at ss_cold the odd quadrants sat about 0.2 ps early
# on odd codes against quadrant 0, which we take to come from a cell's tail carrying a little
# more in the state where its select wins, while quadrant 2 matched quadrant 0 within the
# readings' own scatter. The codes on both sides of the other two boundaries (31 and 32, 63 and
# 64) are measured as well and enter the table as measured, so a quadrant off its mapped place
# shows as a step at its boundary. The check at each corner compares the whole table.
MEASURED_QUADRANTS = (0, 3)
BOUNDARY_CODES = (31, 32, 63, 64, 95, 96, 127, 0)

# A row handover (the count u crossing 8, 16 or 24) takes about 1.1 ns at ss and ss_cold, longer
# than one edge's window, and so does a hop (127 read 5 ps off after 64 at ss_cold, a hop that
# flips the I polarity under 31 cells). A code whose row differs from the code before it, or
# that lies more than one code from it, is therefore held for a second edge and read there.

class PiTableError(RunError):
    pass


def thermometer(code):
    """The count u of cells that code puts on Q, the carry left out."""
    return (code & 31) ^ (31 if code & 32 else 0)


def schedule(codes):
    """Code taken at each clk edge: warm-up on the first code, then codes in order, each row
    handover and hop held for a second edge."""
    edges = [codes[0]] * WARM_UP
    previous = codes[0]
    for code in codes:
        handover = thermometer(code) // 8 != thermometer(previous) // 8
        hop = (code - previous) % CODES not in (0, 1, CODES - 1)
        edges += [code] * (2 if handover or hop else 1)
        previous = code
    return edges


def sequence():
    """The reduced measurement's edges: 95, then 96 to 127 and 0 to 32 in order, then 63 and 64."""
    return schedule([95] + list(range(96, CODES)) + list(range(QUADRANT + 1)) + [63, 64])


def code_sources(codes):
    """B sources of the seven code lines for a code sequence, as tanh steps at each clk rise."""
    lines = ["* code lines written by nyanza.pi_table for the sequence",
             "* " + " ".join(str(code) for code in codes)]
    for bit in range(7):
        levels = [(code >> bit) & 1 for code in codes]
        terms = [str(levels[0])]
        for edge in range(1, len(codes)):
            change = levels[edge] - levels[edge - 1]
            if change:
                # ngspice misreads a braced value that follows an operator without parentheses
                launch = f"({{tfirst+{edge - 1 + LAUNCH:g}*tclk}})"
                terms.append(f"{'+' if change > 0 else '-'}0.5*(1+tanh({CODE_SLOPE:g}*(time-{launch})))")
        lines.append(f"Bcode{bit} code{bit} 0 V={{vdd}}*({''.join(terms)})")
    return "\n".join(lines) + "\n"


def read_readings(path, edges):
    """Phase modulo the CK period (s) at each of edges clk edges, from the deck's table."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PiTableError(f"{path}: the deck wrote no table")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PiTableError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise PiTableError(f"{path}:{number}: expected edge, phase and swing, got '{line.strip()}'")
        rows.append(values)
    if [int(round(row[0])) for row in rows] != list(range(edges)):
        raise PiTableError(f"{path}: not one reading for each of {edges} edges")
    phases = np.array([row[1] for row in rows]) * 1e-12
    if np.any(phases < 0) or np.any(phases >= CK_PERIOD * (1 + 1e-9)):
        raise PiTableError(f"{path}: a phase outside one CK period")
    return phases


def settled_phases(codes, phases):
    """{code: phase} from the edges after the warm-up, each code at its last edge."""
    if len(codes) != len(phases):
        raise PiTableError(f"{len(phases)} readings for {len(codes)} edges")
    return {code: phase for code, phase in zip(codes[WARM_UP:], phases[WARM_UP:])}


def _nearest(phase, reference):
    """phase moved by whole CK periods to lie within half a period of reference."""
    return phase - CK_PERIOD * math.floor((phase - reference) / CK_PERIOD + 0.5)


def assemble(measured):
    """The 128-code table (s, unwrapped from code 0 in [0, CK period)) from quadrants 0 and 3 and
    the boundary codes: every measured code as measured, quadrant 2 from quadrant 0 and quadrant
    1 from quadrant 3, half a period away."""
    needed = [32 * q + l for q in MEASURED_QUADRANTS for l in range(QUADRANT)]
    missing = [code for code in needed if code not in measured]
    if missing:
        raise PiTableError(f"the measured quadrants are missing codes {missing}")
    if any(not 0 <= code < CODES for code in measured):
        raise PiTableError("a code outside 0 to 127")
    if not all(math.isfinite(phase) for phase in measured.values()):
        raise PiTableError("a phase that is not finite")

    table = np.zeros(CODES)
    table[0] = measured[0] % CK_PERIOD
    for code in range(1, QUADRANT):
        table[code] = _nearest(measured[code], table[code - 1] + LSB)
    for code in range(3 * QUADRANT, CODES):
        table[code] = _nearest(measured[code], table[code - 3 * QUADRANT] + 3 * CK_PERIOD / 4)
    table[2 * QUADRANT:3 * QUADRANT] = table[:QUADRANT] + CK_PERIOD / 2
    table[QUADRANT:2 * QUADRANT] = table[3 * QUADRANT:] - CK_PERIOD / 2
    for code, phase in measured.items():
        table[code] = _nearest(phase, table[code])
    return table


def figures(table):
    """INL (ps) and the largest and smallest step (LSB) of a 128-code table, the whole-table
    bench's definitions: deviation from a line of one LSB a code with its mean removed, and the
    step from 127 back to 0 across the turn."""
    table = np.asarray(table, float)
    if table.shape != (CODES,) or not np.all(np.isfinite(table)):
        raise PiTableError(f"a PI table needs {CODES} finite phases")
    deviation = table - np.arange(CODES) * LSB
    deviation -= deviation.mean()
    steps = np.diff(np.append(table, table[0] + CK_PERIOD)) / LSB
    return {"inl_ps": float(np.abs(deviation).max() * 1e12),
            "largest_step_lsb": float(steps.max()),
            "smallest_step_lsb": float(steps.min())}


def first_edge(edges):
    """Time of the first clk edge that puts the measured codes' crossings READ_DELAY after their
    own edges on average, kept clear of the start."""
    crossings = [PHASE_ZERO + code * LSB - edge * T_CLK for edge, code in enumerate(edges)][WARM_UP:]
    spread = [_nearest(crossing, crossings[0]) - crossings[0] for crossing in crossings]
    time = (crossings[0] + float(np.mean(spread)) - READ_DELAY) % CK_PERIOD
    return time + CK_PERIOD if time < 50e-12 else time


def run(corner, name, edges):
    """{code: phase modulo the CK period (s)} of a run over the edges, each code at its last edge."""
    params = {"edges": len(edges), "periods": PERIODS, "tfirst": f"{first_edge(edges) * 1e12:.4f}p"}
    folder, _ = corner.deck(BENCH, name, files={CODE_FILE: code_sources(edges)}, params=params)
    return settled_phases(edges, read_readings(pathlib.Path(folder) / READINGS_FILE, len(edges)))


def measure(corner, name="pi_quadrant"):
    """PI phase table at the corner from quadrants 0 and 3 and the boundary codes.

    Returns {"pi_phase": 128 phases in s, "inl_ps", "largest_step_lsb", "smallest_step_lsb",
    "boundary_ps"}, where boundary_ps is the largest gap between a boundary code of quadrants 1
    and 2 as measured and its mapped place. Raises sim.SimError when the run fails and
    PiTableError when its table is missing or garbled."""
    measured = run(corner, name, sequence())
    table = assemble(measured)
    mapped = assemble({code: phase for code, phase in measured.items()
                       if code // QUADRANT in MEASURED_QUADRANTS})
    result = {"pi_phase": table, **figures(table)}
    result["boundary_ps"] = float(np.abs(table - mapped).max() * 1e12)
    return result


# whole table against the reduced one, outside CI

def whole(corner, name="pi_whole", reuse=False):
    """The whole table at the corner through the same deck (codes 0 to 127 in order, each row
    handover held, unwrapped from code 0) and the run's CPU seconds. With reuse, an earlier run
    of the same sequence in the same folder is read again."""
    edges = schedule(list(range(CODES)))
    folder = corner.folder / name
    record = folder / "cpu_s.txt"
    if reuse and record.is_file() and (folder / CODE_FILE).read_text() == code_sources(edges):
        seconds = float(record.read_text())
        measured = settled_phases(edges, read_readings(folder / READINGS_FILE, len(edges)))
    else:
        timer = CpuTimer()
        measured = run(corner, name, edges)
        timer.lap("whole")
        seconds = timer.steps["whole"]
        record.write_text(f"{seconds:.1f}\n")
    table = [measured[0] % CK_PERIOD]
    for code in range(1, CODES):
        table.append(_nearest(measured[code], table[-1] + LSB))
    return np.array(table), seconds


def largest_difference(reduced, whole_table):
    """The code and signed difference (s) of the largest gap between two tables, each code's
    difference taken within half a CK period."""
    reduced, whole_table = np.asarray(reduced, float), np.asarray(whole_table, float)
    if reduced.shape != (CODES,) or whole_table.shape != (CODES,):
        raise PiTableError("two 128-code tables are needed")
    difference = reduced - whole_table
    difference -= CK_PERIOD * np.floor(difference / CK_PERIOD + 0.5)
    code = int(np.argmax(np.abs(difference)))
    return code, float(difference[code])


def main(argv=None):
    parser = argparse.ArgumentParser(description="PI phase table from two quadrants at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--check", action="store_true", help="also run the whole table and compare")
    parser.add_argument("--reuse-whole", action="store_true",
                        help="read the whole table from an earlier check's run at the corner")
    args = parser.parse_args(argv)
    corner = Corner.standalone(args.corner, ROOT / "build" / "pi_table" / args.corner)
    timer = CpuTimer()
    try:
        result = measure(corner)
        timer.lap("reduced")
        if args.check:
            whole_table, whole_seconds = whole(corner, reuse=args.reuse_whole)
            whole_figures = figures(whole_table)
            code, difference = largest_difference(result["pi_phase"], whole_table)
    except (sim.SimError, RunError) as error:
        print(f"pi_table failed: {error}", file=sys.stderr)
        return 1

    print(f"corner = {args.corner}")
    for key in ("inl_ps", "largest_step_lsb", "smallest_step_lsb", "boundary_ps"):
        print(f"{key} = {result[key]:.3f}")
    print(f"cpu_min = {timer.steps['reduced'] / 60:.2f}")
    if args.check:
        for key in ("inl_ps", "largest_step_lsb", "smallest_step_lsb"):
            print(f"whole_{key} = {whole_figures[key]:.3f}")
        print(f"whole_cpu_min = {whole_seconds / 60:.2f}" + (" (earlier run)" if args.reuse_whole else ""))
        print(f"largest_difference_ps = {difference * 1e12:.3f}")
        print(f"largest_difference_lsb = {difference / LSB:.3f}")
        print(f"largest_difference_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

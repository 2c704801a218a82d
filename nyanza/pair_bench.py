"""Sensitivity of the slicer pair at 5.12 GHz, each slicer trimmed at the corner.

A run of benches/pair.sp finds both slicers' clocked thresholds by bisection and then drives a
descending staircase of alternating bits through the CTLE. We start at trim code 32, search the
codes that the thresholds predict, and keep the code nearest zero. The sensitivity is the
smallest input at the slicer pins above which both slicers decide every bit right, read from
the staircase at the codes kept.
"""

import argparse
import pathlib
import sys

import numpy as np

from nyanza import sim
from nyanza.corner import Corner, CpuTimer, RunError

ROOT = sim.ROOT
DECK = ROOT / "benches" / "pair.sp"
PERIOD = 195.3125e-12

# sampling instant against buffer a's rising crossing at the pair, the slicer's aperture at tt
# (datasheet, Slicer)
APERTURE = -17e-12
# The slave holds from half a period after the crossing, so a decision is read late in the hold.
DECISION_DELAY = 0.85 * PERIOD
# half the slave's 250 mV differential swing
RESOLVED = 0.125

# threshold search: seven steps a slicer, the data slicer after edges 1 to 7 and the error slicer
# after edges 9 to 15, each result read at the next sampling instant
SEARCH_STEPS = 7
SEARCH_EDGES = {"data": 8, "error": 16}
SEARCH_STOP = 16.4 * PERIOD

# staircase: one level a cycle from edge FIRST on, as in the deck
FIRST = 17
STEPS = 58
STOP = (FIRST + STEPS + 0.4) * PERIOD
SPAN = 6e-3
WIDER = 4
WIDEST = 96e-3
# the steps move the input by their sum, span * (1 - 2^-7), at most
REACH = 1 - 2.0 ** -SEARCH_STEPS

# trim DAC: offset binary, a higher code raises the threshold
TRIM_MIDDLE = 32
TRIM_TOP = 63
# first guess of a trim step, below the smallest mean step in the datasheet (1.78 mV at
# ss_cold), so that a neighbour of code 32 is tried whenever it might lie nearer zero
TRIM_STEP_GUESS = 1.7e-3

# Runs take 6 ps steps: at tt 2 ps read the same sensitivity within 0.001 mV and each threshold
# within 0.07 mV, the search's own spread. 8 ps met the HBT temperature limit's NaN in the bias
# block, and the staircase met it at 6 ps at ff, which starts at 5 ps. A run that meets it is
# made again one step smaller, and so is every later run at the corner.
TIME_STEPS = (6e-12, 5e-12, 4e-12)
FIRST_STEP = {"ff": 5e-12}
RETRIED = ("timestep too small",)

SLICERS = ("data", "error")
COLUMNS = ("v(ckap,ckan)", "v(fp,fn)", "v(dp,dn)", "v(ep,en)", "v(sum_data)", "v(sum_error)")
# bias_start.inc while ngspice's own search finds the operating point
FREE = "* the bias block starts from ngspice's own search\n"
# ngspice's own search failed on this deck at ss_cold, after about 15 CPU seconds, so the bias
# block is held there from the first run, and released only if the held start fails
HELD_FIRST = ("ss_cold",)


# The CTLE, clkbuf and the bias block drive the pair in this bench and have no layout, so their
# schematics are read from analog/ whenever signoff's netlist lacks them.
DRIVERS = ("ctle", "clkbuf", "bias")


class BenchError(RuntimeError):
    pass


def with_drivers(cells):
    """The netlist with each driver's schematic added, unless it already defines that cell."""
    defined = {line.split()[1].lower() for line in cells.splitlines()
               if line.lower().startswith(".subckt ") and len(line.split()) > 1}
    parts = [cells]
    for driver in DRIVERS:
        if driver not in defined:
            parts.append((ROOT / "analog" / f"{driver}.sp").read_text())
    return "\n".join(parts)


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path}: rows do not match the {len(names)} columns {names}")
    values = np.array(rows, dtype=float)
    missing = [name for name in ("time",) + COLUMNS if name not in names]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")
    return {name: values[:, index] for index, name in enumerate(names)}


def rising_crossings(time, wave):
    """Times where wave rises through zero, interpolated between points."""
    below = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    fraction = -wave[below] / (wave[below + 1] - wave[below])
    return time[below] + fraction * (time[below + 1] - time[below])


def edges(table):
    """Buffer a's rising crossings at the pair, indexed by the clock source's edges.
    The source crosses at a quarter period past k periods, so crossing k lies in [k, k + 1/2)
    periods."""
    found = {}
    for crossing in rising_crossings(table["time"], table["v(ckap,ckan)"]):
        index = int(np.floor(crossing / PERIOD))
        if crossing - index * PERIOD < PERIOD / 2:
            found[index] = crossing
    return found


def samples(table, wanted, decisions=True):
    """Input at the sampling instant and both decisions after it, for each wanted edge."""
    crossings = edges(table)
    missing = [edge for edge in wanted if edge not in crossings]
    if missing:
        raise BenchError(f"no clock edge {missing[0]} at the pair")
    time = table["time"]
    result = []
    for edge in wanted:
        sample = {"edge": edge,
                  "input": float(np.interp(crossings[edge] + APERTURE, time, table["v(fp,fn)"]))}
        if decisions:
            decided = crossings[edge] + DECISION_DELAY
            if decided > time[-1]:
                raise BenchError(f"the run ends before edge {edge}'s decision is read")
            for slicer in SLICERS:
                sample[slicer] = float(np.interp(decided, time, table[f"v({slicer[0]}p,{slicer[0]}n)"]))
        result.append(sample)
    return result


def thresholds(table, span):
    """Each slicer's threshold from a search run, and whether its search reached the span's end."""
    time = table["time"]
    found = {}
    for slicer in SLICERS:
        (sample,) = samples(table, [SEARCH_EDGES[slicer]], decisions=False)
        moved = float(np.interp(time[-1], time, table[f"v(sum_{slicer})"]))
        found[slicer] = (sample["input"], abs(moved) > 0.97 * REACH * span)
    return found


def right(sample, slicer):
    """Whether the slicer resolved the sample with the input's sign."""
    decision = sample[slicer]
    return abs(decision) >= RESOLVED and (decision > 0) == (sample["input"] > 0)


def sensitivity(staircase, slicers=SLICERS):
    """Smallest input level above which every decision of the slicers is right, for either sign:
    for each sign the smallest sample above the largest failed one, and the larger of the two.
    Without a failure that is the staircase's own floor, an upper bound. None if a sign has no
    sample above its failures."""
    found = []
    for sign in (1, -1):
        levels = [sign * sample["input"] for sample in staircase if sign * sample["input"] > 0]
        failed = [sign * sample["input"] for sample in staircase if sign * sample["input"] > 0
                  and not all(right(sample, slicer) for slicer in slicers)]
        worst = max(failed, default=0.0)
        passed = [level for level in levels if level > worst]
        if not passed:
            return None
        found.append(min(passed))
    return max(found)


def trim_code(offset, step):
    """The code whose threshold, offset + step * (code - 32), is nearest zero."""
    code = TRIM_MIDDLE - int(np.floor(offset / step + 0.5))
    return min(max(code, 0), TRIM_TOP)


def next_code(measured, step_guess=TRIM_STEP_GUESS):
    """The next code to try from the thresholds measured so far ({code: threshold}, code 32
    first), or None when the best code is among them. The step comes from the measured code
    farthest from 32, or the guess while only code 32 is known."""
    offset = measured[TRIM_MIDDLE]
    others = [code for code in measured if code != TRIM_MIDDLE]
    step = step_guess
    if others:
        farthest = max(others, key=lambda code: abs(code - TRIM_MIDDLE))
        step = (measured[farthest] - offset) / (farthest - TRIM_MIDDLE)
        if step <= 0:
            raise BenchError(f"the trim DAC does not raise the threshold: {measured}")
    code = trim_code(offset, step)
    return None if code in measured else code


def best_code(measured):
    return min(measured, key=lambda code: (abs(measured[code]), abs(code - TRIM_MIDDLE)))


class Runner:
    """The deck's runs at one corner, all with one start of the bias block."""

    def __init__(self, corner):
        self.corner = corner
        self.start = None
        first = FIRST_STEP.get(corner.name, TIME_STEPS[0])
        self.steps = [step for step in TIME_STEPS if step <= first]
        self.count = 0

    def run(self, params):
        self.count += 1
        name = f"pair_{self.count}"
        folder = self.corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        while True:
            text = sim.compose(set_params(DECK.read_text(), dict(params, step=self.steps[0])),
                               self.corner.name, self.corner.header, self.corner.cells)
            try:
                self.attempt(text, folder, name)
                return read_table(folder / "pair.txt")
            except sim.SimError as error:
                if len(self.steps) == 1 or not any(trap in str(error).lower() for trap in RETRIED):
                    raise
                self.steps.pop(0)

    def attempt(self, text, folder, name):
        if self.start is not None:
            (folder / sim.BIAS_START).write_text(self.start)
            sim.run(text, folder, name)
            return
        held = self.corner.name in HELD_FIRST
        for last in (False, True):
            start = FREE
            if held:
                start = sim.bias_start(folder, self.corner.name, self.corner.header, self.corner.cells)
            (folder / sim.BIAS_START).write_text(start)
            try:
                sim.run(text, folder, name)
            except sim.SimError as error:
                if last or "operating point could not be simulated" not in str(error):
                    raise
                held = not held
                continue
            self.start = start
            return

    @property
    def held(self):
        return self.start is not None and self.start != FREE


def set_params(text, params):
    lines = text.splitlines()
    for name, value in params.items():
        found = [index for index, line in enumerate(lines)
                 if line.replace("=", " ").split()[:2] == [".param", name]]
        if len(found) != 1:
            raise BenchError(f"the deck has {len(found)} '.param {name}' lines, not one")
        lines[found[0]] = f".param {name}={value:.9g}"
    return "\n".join(lines) + "\n"


def run_at(runner, codes, staircase=True):
    """Both thresholds at the given codes, and the staircase unless the run stops after the
    search. A search that reaches the end of its span is run again from where it ended, with a
    span four times wider."""
    span, centre = SPAN, 0.0
    while True:
        table = runner.run({"trim_data": codes[0], "trim_error": codes[1], "span": span,
                            "centre": centre, "steps": STEPS, "stop": STOP if staircase else SEARCH_STOP})
        found = thresholds(table, span)
        if not any(reached for _, reached in found.values()):
            levels = samples(table, range(FIRST, FIRST + STEPS)) if staircase else None
            return levels, {slicer: value for slicer, (value, _) in found.items()}
        if span * WIDER > WIDEST:
            raise BenchError(f"no threshold within {1e3 * span:.0f} mV of {1e3 * centre:.1f} mV")
        reached = next(slicer for slicer in SLICERS if found[slicer][1])
        centre, span = found[reached][0], span * WIDER


def measure(corner):
    """The first run at code 32 carries the staircase, since code 32 is usually kept. Codes
    tried after it are searched alone, and the staircase is run again at the codes kept."""
    runner = Runner(corner)
    measured = {slicer: {} for slicer in SLICERS}
    codes = (TRIM_MIDDLE, TRIM_MIDDLE)
    staircases = {}
    staircases[codes], found = run_at(runner, codes)
    while True:
        for slicer, code in zip(SLICERS, codes):
            measured[slicer][code] = found[slicer]
        wanted = [next_code(measured[slicer]) for slicer in SLICERS]
        if all(code is None for code in wanted):
            break
        if runner.count >= 5:
            raise BenchError(f"the trim search did not settle: {measured}")
        codes = tuple(code if code is not None else best_code(measured[slicer])
                      for slicer, code in zip(SLICERS, wanted))
        _, found = run_at(runner, codes, staircase=False)
    codes = tuple(best_code(measured[slicer]) for slicer in SLICERS)
    if codes not in staircases:
        staircases[codes], _ = run_at(runner, codes)
    staircase = staircases[codes]

    result = {}
    for slicer, code in zip(SLICERS, codes):
        result[f"offset_{slicer}_mv"] = 1e3 * measured[slicer][TRIM_MIDDLE]
        result[f"trim_{slicer}"] = code
        result[f"residual_{slicer}_mv"] = 1e3 * measured[slicer][code]
        result[f"sensitivity_{slicer}_mv"] = sensitivity(staircase, (slicer,))
    result["sensitivity_mv"] = sensitivity(staircase)
    result["staircase_failures"] = sum(not right(sample, slicer) for sample in staircase for slicer in SLICERS)
    result["staircase_top_mv"] = 1e3 * max(abs(sample["input"]) for sample in staircase)
    result["staircase_bottom_mv"] = 1e3 * min(abs(sample["input"]) for sample in staircase)
    result["runs"] = runner.count
    result["time_step_ps"] = 1e12 * runner.steps[0]
    result["bias_held"] = int(runner.held)
    return result


def report(result):
    """The printed figures. A sensitivity above the staircase is printed as its top level, which
    is only a lower bound, with a note."""
    lines = []
    for name in ("sensitivity_mv", "sensitivity_data_mv", "sensitivity_error_mv"):
        value = result[name]
        if value is None:
            print(f"{name}: every staircase level failed, the top level is printed", file=sys.stderr)
            lines.append(f"{name} = {result['staircase_top_mv']:.4f}")
        else:
            lines.append(f"{name} = {1e3 * value:.4f}")
    for slicer in SLICERS:
        lines.append(f"offset_{slicer}_mv = {result[f'offset_{slicer}_mv']:.4f}")
        lines.append(f"trim_{slicer} = {result[f'trim_{slicer}']}")
        lines.append(f"residual_{slicer}_mv = {result[f'residual_{slicer}_mv']:.4f}")
    lines.append(f"staircase_top_mv = {result['staircase_top_mv']:.4f}")
    lines.append(f"staircase_bottom_mv = {result['staircase_bottom_mv']:.4f}")
    lines.append(f"staircase_failures = {result['staircase_failures']}")
    lines.append(f"runs = {result['runs']}")
    lines.append(f"time_step_ps = {result['time_step_ps']:.0f}")
    lines.append(f"bias_held = {result['bias_held']}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="slicer pair sensitivity at one corner")
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--out", help="run folder (build/bench/pair/CORNER by default)")
    args = parser.parse_args(argv)
    timer = CpuTimer()
    try:
        if args.corner:
            corner = Corner.standalone(args.corner, args.out or ROOT / "build" / "bench" / "pair" / args.corner)
        else:
            corner = Corner.from_environment()
        corner.cells = with_drivers(corner.cells)
        result = measure(corner)
    except (BenchError, RunError, sim.SimError, OSError) as error:
        print(f"pair failed: {error}", file=sys.stderr)
        return 1
    timer.lap("pair")
    for line in report(result):
        print(line)
    print(f"cpu_min = {timer.steps['pair'] / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

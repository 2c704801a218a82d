"""Sensitivity of the slicer pair at 5.12 GHz, each slicer trimmed at the corner.

A run of benches/pair.sp bisects each slicer's clocked threshold from below and from above and
then drives a descending staircase of alternating bits through the CTLE. The extracted slicer
remembers its last decision, so the two searches read the edges of a band and we take its centre
as the slicer's threshold. We start at trim code 32, search the codes that the centres predict,
and keep the code whose centre is nearest zero. The sensitivity is the smallest input at the
slicer pins above which both slicers decide every bit right, read from the staircase at the codes
kept.
"""

import argparse
import pathlib
import sys

import numpy as np

from nyanza import sim
from nyanza.corner import Corner, CpuTimer, RunError, set_params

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

# Threshold searches, one after the other from edge 1: each takes SEARCH_STEPS steps of a preset
# edge and a test edge. The preset lies PRESET below the level for a search from below (rising)
# and above it for one from above (falling), about three times the widest band read on the
# extracted pair (4.1 mV at ss).
SEARCH_STEPS = 5
PRESET = 12e-3
SEARCHES = tuple((slicer, direction) for slicer in ("data", "error") for direction in ("rising", "falling"))
SEARCH_END = 2 * SEARCH_STEPS * len(SEARCHES)
SEARCH_STOP = (SEARCH_END + 1.3) * PERIOD
# A test's decision is integrated 150 to 170 ps after its edge, in the preset cycle that follows,
# because the extracted slicer resolves a test near its threshold too late for the 75 ps that a
# level's move leaves.
WINDOW = 150e-12
SPAN = 6e-3
WIDER = 4
WIDEST = 96e-3

# staircase: one level a cycle from edge first on, after the searches or alone, from 6.8 mV down
# by RATIO a level to 0.33 mV
FIRST = SEARCH_END + 1
FIRST_ALONE = 7
STEPS = 36
RATIO = 1.09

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

# Runs use KLU: on the extracted pair Sparse took 6 times as long to factor at ff, and the whole
# run took twice the CPU time at tt. An HBT operating point can fail under KLU, so a run that
# fails under it is made again with Sparse, and so is every later run at the corner.
KLU = ".options klu"

SLICERS = ("data", "error")
COLUMNS = ("v(ckap,ckan)", "v(fp,fn)", "v(dp,dn)", "v(ep,en)")
# bias_start.inc while ngspice's own search finds the operating point
FREE = "* the bias block starts from ngspice's own search\n"
# ngspice's own search failed on this deck at ss_cold, after about 15 CPU seconds, and on the
# extracted pair at ff after about a minute, so the bias block is held there from the first run,
# and released only if the held start fails
HELD_FIRST = ("ss_cold", "ff")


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


def search_edges(index, steps=SEARCH_STEPS):
    """Preset and test edges of each step of search index."""
    first = 1 + 2 * steps * index
    return [(first + 2 * step, first + 2 * step + 1) for step in range(steps)]


def stop_time(first, steps):
    return (first + steps + 0.4) * PERIOD


def level_pwl(levels):
    """PWL text of a level held from each edge's update to the next, {edge: level}. The level
    read at edge k moves there 75 to 95 ps after edge k - 1, as the searches' pulses do."""
    ordered = sorted(levels)
    points = [(0.0, levels[ordered[0]])]
    for edge, last in zip(ordered[1:], ordered[:-1]):
        if levels[edge] != levels[last]:
            moved = (edge - 0.75) * PERIOD
            points += [(moved + 75e-12, levels[last]), (moved + 95e-12, levels[edge])]
    return " ".join(f"{time:.6g} {value:.9g}" for time, value in points)


def search_sources(starts, span):
    """search.inc: the searches from their start levels ({search: volts}) over their spans
    ({search: volts}), or none when starts is None."""
    if starts is None:
        return "* no threshold search in this run\n"
    lines = ["* threshold searches, written by nyanza.pair_bench"]
    base = dict.fromkeys(range(SEARCH_END + 2), 0.0)
    sums = []
    for index, search in enumerate(SEARCHES):
        slicer, direction = search
        name = f"{slicer}_{direction}"
        sign = -1 if direction == "rising" else 1
        windows = ["0 0"]
        gate = dict.fromkeys(range(SEARCH_END + 2), 0.0)
        for step, (preset, test) in enumerate(search_edges(index), start=1):
            base[preset] = starts[search] + sign * PRESET
            base[test] = starts[search]
            gate[preset] = gate[test] = 1.0
            update = (test + 0.25) * PERIOD + WINDOW
            weight = 2.0 ** -step
            windows.append(f"{update:.6g} 0 {update + 5e-12:.6g} {weight:.9g} "
                           f"{update + 15e-12:.6g} {weight:.9g} {update + 20e-12:.6g} 0")
        decision = f"(v({slicer[0]}p) - v({slicer[0]}n))"
        lines += [f"Vwindow_{name} window_{name} 0 PWL({' '.join(windows)})",
                  f"Vgate_{name} gate_{name} 0 PWL({level_pwl(gate)})",
                  f"Csum_{name} sum_{name} 0 15p",
                  f"Bsum_{name} 0 sum_{name} I = -{span[search]:.9g} * v(window_{name}) * tanh({decision} / 0.02)"]
        sums.append(f"v(gate_{name}) * v(sum_{name})")
    lines.append(f"Vbase search_base 0 PWL({level_pwl(base)})")
    lines.append(f"Binject fn fp I = (v(search_base) + {' + '.join(sums)}) / 480")
    return "\n".join(lines) + "\n"


def thresholds(table):
    """Each search's threshold, the midpoint of its last test's input and the nearest test input
    decided the other way, and whether it found none (the threshold lies beyond its span). A
    preset decided wrong in the last step fails, since the test then had the wrong history."""
    found = {}
    for index, search in enumerate(SEARCHES):
        slicer, direction = search
        pairs = search_edges(index)
        presets = samples(table, [preset for preset, _ in pairs])
        tests = samples(table, [test for _, test in pairs])
        wanted = -1 if direction == "rising" else 1
        if (presets[-1][slicer] > 0) != (wanted > 0):
            raise BenchError(f"the {slicer} slicer decided the preset of its {direction} search "
                             f"wrong at {1e3 * presets[-1]['input']:.2f} mV")
        last = tests[-1]
        other = [test for test in tests if (test[slicer] > 0) != (last[slicer] > 0)]
        if not other:
            found[search] = (last["input"], True)
            continue
        nearest = min(other, key=lambda test: abs(test["input"] - last["input"]))
        found[search] = ((last["input"] + nearest["input"]) / 2, False)
    return found


def centres(found):
    """Each slicer's threshold, the centre between its rising and falling searches ({search: volts})."""
    return {slicer: (found[(slicer, "rising")] + found[(slicer, "falling")]) / 2 for slicer in SLICERS}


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


def trim_step(measured, step_guess=TRIM_STEP_GUESS):
    """The trim step from the measured code farthest from 32, or the guess while only 32 is known."""
    others = [code for code in measured if code != TRIM_MIDDLE]
    if not others:
        return step_guess
    farthest = max(others, key=lambda code: abs(code - TRIM_MIDDLE))
    return (measured[farthest] - measured[TRIM_MIDDLE]) / (farthest - TRIM_MIDDLE)


def next_code(measured, step_guess=TRIM_STEP_GUESS):
    """The next code to try from the thresholds measured so far ({code: threshold}, code 32
    first), or None when the best code is among them. The step comes from the measured code
    farthest from 32, or the guess while only code 32 is known."""
    step = trim_step(measured, step_guess)
    if step <= 0:
        raise BenchError(f"the trim DAC does not raise the threshold: {measured}")
    code = trim_code(measured[TRIM_MIDDLE], step)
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
        self.klu = True
        self.count = 0

    def run(self, params, search):
        self.count += 1
        name = f"pair_{self.count}"
        folder = self.corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "search.inc").write_text(search)
        while True:
            deck = set_params(DECK.read_text(), {name: f"{value:.9g}" for name, value in dict(params, step=self.steps[0]).items()})
            if self.klu:
                deck = deck.replace("\n.control\n", f"\n{KLU}\n.control\n", 1)
            text = sim.compose(deck, self.corner.name, self.corner.header, self.corner.cells)
            try:
                self.attempt(text, folder, name)
                return read_table(folder / "pair.txt")
            except sim.SimError as error:
                if self.klu:
                    log = folder / f"{name}.log"
                    if log.exists():
                        log.replace(folder / f"{name}_klu.log")
                    self.klu = False
                    continue
                if len(self.steps) == 1 or not any(trap in str(error).lower() for trap in RETRIED):
                    raise
                self.steps.pop(0)

    def simulate(self, text, folder, name):
        (folder / "pair.txt").unlink(missing_ok=True)
        sim.run(text, folder, name)

    def attempt(self, text, folder, name):
        if self.start is not None:
            (folder / sim.BIAS_START).write_text(self.start)
            self.simulate(text, folder, name)
            return
        held = self.corner.name in HELD_FIRST
        for last in (False, True):
            start = FREE
            if held:
                start = sim.bias_start(folder, self.corner.name, self.corner.header, self.corner.cells)
            (folder / sim.BIAS_START).write_text(start)
            try:
                self.simulate(text, folder, name)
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


def run_at(runner, codes, starts, staircase=True):
    """Every search's threshold at the given codes from its start level, and the staircase unless
    the run stops after the searches. A search that finds no threshold within its span is run
    again from where it ended, with a span four times wider."""
    starts = dict(starts)
    span = dict.fromkeys(SEARCHES, SPAN)
    params = {"trim_data": codes[0], "trim_error": codes[1], "first": FIRST, "steps": STEPS, "ratio": RATIO,
              "stop": stop_time(FIRST, STEPS) if staircase else SEARCH_STOP}
    while True:
        table = runner.run(params, search_sources(starts, span))
        found = thresholds(table)
        reached = [search for search in SEARCHES if found[search][1]]
        if not reached:
            levels = samples(table, range(FIRST, FIRST + STEPS)) if staircase else None
            return levels, {search: value for search, (value, _) in found.items()}
        for search in reached:
            if span[search] * WIDER > WIDEST:
                raise BenchError(f"no {search[0]} threshold {search[1]} within {1e3 * span[search]:.0f} mV "
                                 f"of {1e3 * starts[search]:.1f} mV")
            starts[search], span[search] = found[search][0], span[search] * WIDER


def run_staircase(runner, codes):
    """The staircase alone at the given codes, from edge FIRST_ALONE."""
    params = {"trim_data": codes[0], "trim_error": codes[1], "first": FIRST_ALONE, "steps": STEPS,
              "ratio": RATIO, "stop": stop_time(FIRST_ALONE, STEPS)}
    table = runner.run(params, search_sources(None, None))
    return samples(table, range(FIRST_ALONE, FIRST_ALONE + STEPS))


def measure(corner):
    """The first run at code 32 carries the staircase, since code 32 is usually kept. Codes
    tried after it are searched alone, each search starting where the last one's edge and the
    trim step put it, and the staircase is run alone at the codes kept."""
    runner = Runner(corner)
    measured = {slicer: {} for slicer in SLICERS}
    edges_at = {slicer: {} for slicer in SLICERS}
    codes = (TRIM_MIDDLE, TRIM_MIDDLE)
    staircases = {}
    staircases[codes], found = run_at(runner, codes, dict.fromkeys(SEARCHES, 0.0))
    while True:
        middle = centres(found)
        for slicer, code in zip(SLICERS, codes):
            measured[slicer][code] = middle[slicer]
            edges_at[slicer][code] = {direction: found[(slicer, direction)] for direction in ("rising", "falling")}
        wanted = [next_code(measured[slicer]) for slicer in SLICERS]
        if all(code is None for code in wanted):
            break
        if runner.count >= 5:
            raise BenchError(f"the trim search did not settle: {measured}")
        last = codes
        codes = tuple(code if code is not None else best_code(measured[slicer])
                      for slicer, code in zip(SLICERS, wanted))
        starts = {}
        for slicer, code, previous in zip(SLICERS, codes, last):
            step = trim_step(measured[slicer])
            for direction in ("rising", "falling"):
                starts[(slicer, direction)] = edges_at[slicer][previous][direction] + step * (code - previous)
        _, found = run_at(runner, codes, starts, staircase=False)
    codes = tuple(best_code(measured[slicer]) for slicer in SLICERS)
    if codes not in staircases:
        staircases[codes] = run_staircase(runner, codes)
    staircase = staircases[codes]

    result = {}
    for slicer, code in zip(SLICERS, codes):
        result[f"offset_{slicer}_mv"] = 1e3 * measured[slicer][TRIM_MIDDLE]
        result[f"trim_{slicer}"] = code
        result[f"residual_{slicer}_mv"] = 1e3 * measured[slicer][code]
        result[f"band_{slicer}_mv"] = 1e3 * (edges_at[slicer][code]["rising"] - edges_at[slicer][code]["falling"])
        result[f"sensitivity_{slicer}_mv"] = sensitivity(staircase, (slicer,))
    result["sensitivity_mv"] = sensitivity(staircase)
    result["staircase_failures"] = sum(not right(sample, slicer) for sample in staircase for slicer in SLICERS)
    result["staircase_top_mv"] = 1e3 * max(abs(sample["input"]) for sample in staircase)
    result["staircase_bottom_mv"] = 1e3 * min(abs(sample["input"]) for sample in staircase)
    result["runs"] = runner.count
    result["time_step_ps"] = 1e12 * runner.steps[0]
    result["bias_held"] = int(runner.held)
    result["klu"] = int(runner.klu)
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
        lines.append(f"band_{slicer}_mv = {result[f'band_{slicer}_mv']:.4f}")
    lines.append(f"staircase_top_mv = {result['staircase_top_mv']:.4f}")
    lines.append(f"staircase_bottom_mv = {result['staircase_bottom_mv']:.4f}")
    lines.append(f"staircase_failures = {result['staircase_failures']}")
    lines.append(f"runs = {result['runs']}")
    lines.append(f"time_step_ps = {result['time_step_ps']:.0f}")
    lines.append(f"bias_held = {result['bias_held']}")
    lines.append(f"klu = {result['klu']}")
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

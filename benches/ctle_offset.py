"""CTLE output offset over mismatch samples, with the kit's mismatch sections and signoff's seeds."""

import argparse
import concurrent.futures
import os
import pathlib
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from nyanza import sim  # noqa: E402

DECK = sim.ROOT / "benches" / "ctle_offset.sp"
FIGURES = ("offset_cal_mv", "offset_data_mv", "cal_difference_mv", "stage1_difference_mv")


def header(name, seed):
    """The lines that signoff writes for one mismatch sample: each corner section's mismatch variant."""
    corner = sim.corners()[name]
    models = os.path.expandvars(sim.MODELS)
    process = corner["process"]
    diode = process if process in ("ss", "ff") else "tt"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}_mismatch",
             f".lib {models}/cornerMOShv.lib mos_{process}_mismatch",
             f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}_mismatch",
             f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}_mismatch",
             f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}_mismatch",
             f".lib {models}/cornerDIO.lib dio_{diode}",
             f".option seed={seed}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def sample(job):
    corner, seed, folder = job
    try:
        log, _ = sim.run_bench(DECK.read_text(), folder / f"sample_{seed}", "ctle_offset", corner,
                               header(corner, seed))
    except sim.SimError as error:
        return seed, str(error)
    found = sim.parse_figures(log)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        return seed, f"no {', '.join(missing)} in the log"
    return seed, {name: found[name] for name in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="CTLE output offset over mismatch samples")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("-j", type=int, default=1, dest="cores")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out or sim.ROOT / "build" / "ctle_offset" / args.corner)
    jobs = [(args.corner, seed, folder) for seed in range(1, args.samples + 1)]
    with concurrent.futures.ProcessPoolExecutor(args.cores) as pool:
        results = list(pool.map(sample, jobs))

    failed = 0
    for seed, result in results:
        if isinstance(result, str):
            failed += 1
            print(f"sample {seed}: failed, {result}")
        else:
            print(f"sample {seed}: " + ", ".join(f"{name} = {result[name]:.3f}" for name in FIGURES))
    good = [result for _, result in results if not isinstance(result, str)]
    for name in FIGURES:
        values = [result[name] for result in good]
        if len(values) > 1:
            print(f"{name}: {min(values):.3f} to {max(values):.3f}, mean {statistics.mean(values):.3f}, "
                  f"3 sigma {3 * statistics.stdev(values):.3f}")
    return 1 if failed or len(good) < 2 else 0


if __name__ == "__main__":
    sys.exit(main())

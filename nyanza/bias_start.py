"""Bias block start-up from its supplies alone: each line's settling time, both ramp rates and orders."""

import argparse
import pathlib
import sys

import numpy as np

from nyanza import measure, sim

ROOT = sim.ROOT
DECK = ROOT / "benches" / "bias_start.sp"
LINES = sim.BIAS_LINES
TOLERANCE = 0.01
# after the later supply is up, long enough for the slowest line driver's 2 pF
SETTLE = 10e-6
CASES = {
    "fast_vcc_first": (1e-9, 0.0, 1e-9),
    "fast_vdd_first": (1e-9, 1e-9, 0.0),
    "slow_vcc_first": (1e-3, 0.0, 1e-3),
    "slow_vdd_first": (1e-3, 1e-3, 0.0),
}


def control(ramp, cc_at, dd_at):
    up = max(cc_at, dd_at) + ramp
    stop = up + SETTLE
    step = min(ramp, 10e-9)
    largest = max(step, min(ramp / 5000, 1e-6))
    return "\n".join([
        f".param ramp={ramp:g} cc_at={cc_at:g} dd_at={dd_at:g}",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        f"tran {step:g} {stop:g} 0 {largest:g} uic",
        "wrdata bias_start.txt " + " ".join(f"v({line})" for line in LINES),
        ".endc",
    ]) + "\n", up


def settling(time, wave, up):
    """Time after the supplies are up until the line stays within 1 % of its final value."""
    final = wave[-1]
    outside = np.flatnonzero(np.abs(wave - final) > TOLERANCE * abs(final))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise sim.SimError("a line is still moving at the end of the run")
    return max(0.0, time[last + 1] - up)


def run_case(corner, name, case, folder):
    text, up = control(*case)
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bias_start_control.inc").write_text(text)
    sim.run(sim.compose(DECK.read_text(), corner), folder, "bias_start")
    data = measure.read_wrdata(folder / "bias_start.txt")
    return {line: settling(data["time"], data[f"v({line})"], up) for line in LINES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias block start-up with no holds")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out or ROOT / "build" / "bench" / "bias_start" / args.corner)
    try:
        for name, case in CASES.items():
            times = run_case(args.corner, name, case, folder)
            for line, value in times.items():
                print(f"{name}_{line}_us = {value * 1e6:.3f}")
            print(f"{name}_worst_us = {max(times.values()) * 1e6:.3f}")
    except (sim.SimError, KeyError, OSError, ValueError) as error:
        print(f"bias start bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Front-end linearity alone: the model bench's 800 and 400 mVppd front-end runs at one corner."""

import argparse
import sys

import numpy as np

from nyanza import lane, model, model_bench, sim

ROOT = sim.ROOT


def main(argv=None):
    parser = argparse.ArgumentParser(description="front-end linearity at one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", help="run folder (build/frontend_linearity/CORNER by default)")
    parser.add_argument("--symmetric", action="store_true",
                        help="board capacitors at the pattern's mean, so each step swings about zero")
    args = parser.parse_args(argv)
    folder = args.out or ROOT / "build" / "frontend_linearity" / args.corner

    timer = model_bench.CpuTimer()
    try:
        corner = lane.Corner.standalone(args.corner, folder=folder)
        held, pads = lane.start_values(corner, lane.NOMINAL_CODES, {}, "frontend_start")
        timer.lap("start")
        if args.symmetric:
            # a bit pattern swings about its mean, so the pads step from -A/2 to +A/2
            full, half = {"mean": 0.0}, {"low": -lane.TX_AMPLITUDE / 4, "mean": 0.0}
        else:
            # as in the model bench, the half swing starts from the full swing's low level
            full, half = {}, {"low": -lane.TX_AMPLITUDE / 2}
        t, step = lane.frontend(corner, lane.TX_AMPLITUDE, "frontend_800", held, pads, **full)
        pulse = model.pulse_from_step(t, step)
        timer.lap("frontend_800")

        half_t, half_step = lane.frontend(corner, lane.TX_AMPLITUDE / 2, "frontend_400", held, pads, **half)
        half_pulse = model.pulse_from_step(half_t, half_step)
        timer.lap("frontend_400")
        if not np.array_equal(t, half_t):
            raise model_bench.ModelBenchError("the 400 mVppd run is not on the 800 mVppd run's time axis")
        linearity = model_bench.linearity_pct(pulse, half_pulse)
    except (lane.LaneError, sim.SimError, model_bench.ModelBenchError, ValueError, OSError) as error:
        print(f"frontend linearity failed: {error}", file=sys.stderr)
        return 1

    peak = int(np.argmax(np.abs(pulse)))
    gap = np.abs(pulse - 2 * half_pulse)
    print(f"frontend_linearity_pct = {linearity:.3f}")
    print(f"pulse_peak_mv = {1e3 * pulse[peak]:.2f}")
    print(f"pulse_peak_ps = {1e12 * t[peak]:.0f}")
    print(f"step_settled_mv = {1e3 * (step[-1] - step[0]):.2f}")
    print(f"largest_gap_ps = {1e12 * t[int(np.argmax(gap))]:.0f}")
    for name, seconds in timer.steps.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(timer.steps.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

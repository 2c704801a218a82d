"""Front-end linearity alone: the model bench's 800 and 400 mVppd front-end runs at one corner."""

import argparse
import sys

import numpy as np

from nyanza import blocks, power_up, sim, sources
from nyanza.corner import Corner, CpuTimer, RunError

ROOT = sim.ROOT


def main(argv=None):
    parser = argparse.ArgumentParser(description="front-end linearity at one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", help="run folder (build/frontend_linearity/CORNER by default)")
    parser.add_argument("--symmetric", action="store_true",
                        help="board capacitors at the pattern's mean, so each step swings about zero")
    args = parser.parse_args(argv)
    folder = args.out or ROOT / "build" / "frontend_linearity" / args.corner

    timer = CpuTimer()
    try:
        corner = Corner.standalone(args.corner, folder)
        held, pads = power_up.start_values(corner, sources.NOMINAL_CODES, {}, "frontend_start")
        timer.lap("start")
        t, pulse, half_pulse = blocks.frontend_pair(corner, held, pads, symmetric=args.symmetric)
        timer.lap("frontend")
        linearity = blocks.linearity_pct(pulse, half_pulse)
    except (RunError, sim.SimError, ValueError, OSError) as error:
        print(f"frontend linearity failed: {error}", file=sys.stderr)
        return 1

    peak = int(np.argmax(np.abs(pulse)))
    gap = np.abs(pulse - 2 * half_pulse)
    print(f"frontend_linearity_pct = {linearity:.3f}")
    print(f"pulse_peak_mv = {1e3 * pulse[peak]:.2f}")
    print(f"pulse_peak_ps = {1e12 * t[peak]:.0f}")
    print(f"largest_gap_ps = {1e12 * t[int(np.argmax(gap))]:.0f}")
    for name, seconds in timer.steps.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(timer.steps.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

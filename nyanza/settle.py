"""Front-end settling from empty board capacitors: how long trim must wait after power-up."""

import argparse
import sys

import numpy as np

from nyanza import channel, measure, power_up, sim, sources
from nyanza.corner import Corner, RunError

STOP = 8e-3
LARGEST_STEP = 2e-6
# the slicer input within a tenth of the trim step, its common mode within 1 mV, and the
# pads within 1 % of their level
DIFFERENTIAL_BAND = 0.15e-3
SLICER_LEVEL_BAND = 1e-3
LEVEL_BAND = 0.01


def settled_after(time, wave, band):
    outside = np.flatnonzero(np.abs(wave - wave[-1]) > band)
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= time.size:
        raise RunError("still moving at the end of the run")
    return float(time[outside[-1] + 1])


def run(corner):
    held, pads = power_up.start_values(corner, sources.NOMINAL_CODES, {}, "settle_start", clock_deck=False)
    # only the bias block is held; the front end starts from its empty board capacitors
    front = {node[len("xlane."):]: volts for node, volts in held.items()
             if node[len("xlane."):].startswith("xbias.") or node[len("xlane."):] in power_up.BIAS_LINES}
    start = power_up.start_text(corner, front, (0.0, 0.0), mean=0.0, kicks=False)
    trace = channel.Trace()
    start += f".param channel_r={trace.r_dc * trace.length:.4g}\n"

    def control(step):
        return "\n".join([
            ".save v(fp) v(fn) v(padp) v(padn)",
            ".control",
            "set wr_singlescale", "set wr_vecnames",
            f"tran {step:.4g} {STOP:.6g} 0 {LARGEST_STEP:.4g} uic",
            "let slicer_input = v(fp) - v(fn)",
            "let pad_level = (v(padp) + v(padn)) / 2",
            "let slicer_level = (v(fp) + v(fn)) / 2",
            "wrdata settle.txt slicer_input pad_level slicer_level",
            ".endc",
        ]) + "\n"

    folder, _ = power_up.transient(corner, "frontend_settle.sp", "settle", {
        "frontend_settle_start.inc": start}, "frontend_settle_control.inc", control)
    data = measure.read_wrdata(folder / "settle.txt")
    time = data["time"]
    level = data["pad_level"]
    return {
        "settle_input_ms": 1e3 * settled_after(time, data["slicer_input"], DIFFERENTIAL_BAND),
        "settle_pads_ms": 1e3 * settled_after(time, level, LEVEL_BAND * abs(level[-1])),
        "settle_slicer_level_ms": 1e3 * settled_after(time, data["slicer_level"], SLICER_LEVEL_BAND),
        "pad_level_v": float(level[-1]),
        "pad_level_expected_v": 0.5 * (pads[0] + pads[1]),
        "input_offset_final_mv": 1e3 * float(data["slicer_input"][-1]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="front-end settling from empty board capacitors")
    parser.add_argument("--corner", default="ss_cold")
    args = parser.parse_args(argv)
    try:
        figures = run(Corner.standalone(args.corner, sim.ROOT / "build" / "settle" / args.corner))
    except (RunError, sim.SimError, ValueError, OSError) as error:
        print(f"settling run failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Front-end settling from empty board capacitors: how long trim must wait after power-up."""

import argparse
import sys

import numpy as np

from nyanza import lane, measure, sim

STOP = 8e-3
LARGEST_STEP = 2e-6
# the slicer input within a tenth of the trim step, and the pads within 1 % of their level
DIFFERENTIAL_BAND = 0.15e-3
LEVEL_BAND = 0.01


def settled_after(time, wave, band):
    outside = np.flatnonzero(np.abs(wave - wave[-1]) > band)
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= time.size:
        raise lane.LaneError("still moving at the end of the run")
    return float(time[outside[-1] + 1])


def run(corner):
    held, pads = lane.start_values(corner, lane.NOMINAL_CODES, {}, "settle_start", clock_deck=False)
    # the termination and the nets that the empty board capacitors pull are left free
    front = {node[len("xlane."):]: volts for node, volts in held.items()
             if not node[len("xlane."):].startswith("xterm.") and node[len("xlane."):] not in lane.FRONT_NETS}
    source = "\n".join(["Vtxp txp_s 0 0", "Vtxn txn_s 0 0"]
                       + lane.code_lines(corner, lane.NOMINAL_CODES, ramp=True)) + "\n"
    # board capacitors and the channel start empty, the transmitter idles at its mean
    start = lane.start_text(corner, front, (0.0, 0.0), mean=0.0, kicks=False)

    def control(step):
        return "\n".join([
            ".options klu",
            ".save v(fp) v(fn) v(padp) v(padn)",
            ".control",
            "set wr_singlescale", "set wr_vecnames",
            f"tran {step:.4g} {STOP:.6g} 0 {LARGEST_STEP:.4g} uic",
            "let slicer_input = v(fp) - v(fn)",
            "let pad_level = (v(padp) + v(padn)) / 2",
            "wrdata settle.txt slicer_input pad_level",
            ".endc",
        ]) + "\n"

    folder, _ = lane.transient(corner, "lane_frontend.sp", "settle", {
        "frontend_source.inc": source, "frontend_start.inc": start}, "frontend_control.inc", control)
    data = measure.read_wrdata(folder / "settle.txt")
    time = data["time"]
    level = data["pad_level"]
    return {
        "settle_input_ms": 1e3 * settled_after(time, data["slicer_input"], DIFFERENTIAL_BAND),
        "settle_pads_ms": 1e3 * settled_after(time, level, LEVEL_BAND * abs(level[-1])),
        "pad_level_v": float(level[-1]),
        "pad_level_expected_v": 0.5 * (pads[0] + pads[1]),
        "input_offset_final_mv": 1e3 * float(data["slicer_input"][-1]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="front-end settling from empty board capacitors")
    parser.add_argument("--corner", default="ss_cold")
    args = parser.parse_args(argv)
    try:
        figures = run(lane.Corner.standalone(args.corner))
    except (lane.LaneError, sim.SimError, ValueError, OSError) as error:
        print(f"settling run failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Bias block start-up from its supplies alone: each line's settling time and the kick's releases."""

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
# The kick counts as on above 70 % of VCC and as released below 30 %, so a comparator node that
# lingers near its threshold is not counted twice. Below 0.3 V of VCC no device conducts.
KICK_ON = 0.7
KICK_OFF = 0.3
LIVE_VCC = 0.3
KICK_CURRENT = "@n.xbias.xmkick.nsg13_hv_pmos[ids]"


def steps(ramp):
    """Largest time steps for a ramp, the first one tried first."""
    step = min(ramp, 10e-9)
    first = max(step, min(ramp / 5000, 1e-6))
    return [largest for largest in (first, first / 4) if largest >= step]


def control(ramp, cc_at, dd_at, largest):
    up = max(cc_at, dd_at) + ramp
    stop = up + SETTLE
    step = min(ramp, 10e-9)
    return "\n".join([
        f".param ramp={ramp:g} cc_at={cc_at:g} dd_at={dd_at:g}",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        f"save {' '.join(LINES)} vcc xbias.kick {KICK_CURRENT}",
        f"tran {step:g} {stop:g} 0 {largest:g} uic",
        "let kick_current = " + KICK_CURRENT,
        "wrdata bias_start.txt " + " ".join(f"v({line})" for line in LINES)
        + " v(vcc) v(xbias.kick) kick_current",
        ".endc",
    ]) + "\n", up


def settled(time, wave):
    """The instant from which the line stays within 1 % of its final value. A line that gets
    there only in the second half of the settling time is still moving."""
    final = wave[-1]
    outside = np.flatnonzero(np.abs(wave - final) > TOLERANCE * abs(final))
    instant = time[0] if outside.size == 0 else time[outside[-1] + 1]
    if instant > time[-1] - SETTLE / 2:
        raise sim.SimError("a line is still moving at the end of the run")
    return instant


def releases(time, vcc, kick):
    """The kick's releases (the times it fell from on to released), and its largest rise after
    the first release above the lowest it had reached since."""
    live = vcc > LIVE_VCC
    level = np.where(live, kick / np.where(live, vcc, 1.0), 0.0)
    state, times = None, []
    for instant, fraction, powered in zip(time, level, live):
        if not powered:
            continue
        if fraction > KICK_ON:
            state = "on"
        elif fraction < KICK_OFF:
            if state == "on":
                times.append(instant)
            state = "off"
    if not times:
        return times, None
    # The trapezoidal rule rings from one step to the next on the kick node after its fall;
    # the mean of neighbouring points takes that out.
    after = kick[time >= times[0]]
    after = 0.5 * (after[1:] + after[:-1]) if after.size > 1 else after
    return times, float(np.max(after - np.minimum.accumulate(after)))


def operating_point(corner, folder):
    """The start-up device's current in the deck's own operating point."""
    folder = pathlib.Path(folder) / "operating_point"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bias_start_control.inc").write_text("\n".join([
        ".param ramp=1e-9 cc_at=0 dd_at=0",
        ".control", "op",
        f"let kick_current = {KICK_CURRENT}",
        "print kick_current > operating_point.txt",
        ".endc"]) + "\n")
    sim.run(sim.compose(DECK.read_text(), corner), folder, "bias_start")
    figures = sim.parse_figures((folder / "operating_point.txt").read_text())
    if "kick_current" not in figures:
        raise sim.SimError(f"{folder}: the operating point gave no kick current")
    return figures["kick_current"]


def run_case(corner, name, case, folder):
    """Figures of one case and the largest step that ran it. The kit's HBT model can stop a
    slow ramp on a time step too small at the kick's release (a NaN in its temperature limit),
    so such a run is made again at a quarter of the step."""
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    tried = steps(case[0])
    for largest in tried:
        text, up = control(*case, largest)
        (folder / "bias_start_control.inc").write_text(text)
        try:
            sim.run(sim.compose(DECK.read_text(), corner), folder, "bias_start")
        except sim.SimError as error:
            if "timestep too small" not in str(error).lower() or largest == tried[-1]:
                raise
            continue
        figures, kick = evaluate(measure.read_wrdata(folder / "bias_start.txt"), up)
        kick["step_ns"] = largest * 1e9
        return figures, kick


def evaluate(data, up):
    """Figures of one case from its record: each line's settling time, the kick's releases and
    the start-up device's current at the end."""
    time, vcc = data["time"], data["v(vcc)"]
    instants = {line: settled(time, data[f"v({line})"]) for line in LINES}
    figures = {line: max(0.0, instant - up) for line, instant in instants.items()}
    times, back = releases(time, vcc, data["v(xbias.kick)"])
    if not times:
        raise sim.SimError("the kick never let go")
    return figures, {"releases": len(times), "release_us": times[0] * 1e6,
                     "release_vcc_v": np.interp(times[0], time, vcc),
                     "settled_vcc_v": np.interp(max(instants.values()), time, vcc),
                     "kick_swing_mv": back * 1e3, "kick_end_na": data["kick_current"][-1] * 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias block start-up with no holds")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out or ROOT / "build" / "bench" / "bias_start" / args.corner)
    failed = False
    try:
        print(f"operating_point_kick_pa = {operating_point(args.corner, folder) * 1e12:.3g}")
        for name, case in CASES.items():
            times, kick = run_case(args.corner, name, case, folder)
            for line, value in times.items():
                print(f"{name}_{line}_us = {value * 1e6:.3f}")
            print(f"{name}_worst_us = {max(times.values()) * 1e6:.3f}")
            print(f"{name}_step_ns = {kick['step_ns']:g}")
            print(f"{name}_releases = {kick['releases']}")
            print(f"{name}_release_us = {kick['release_us']:.4g}")
            print(f"{name}_release_vcc_v = {kick['release_vcc_v']:.3f}")
            print(f"{name}_settled_vcc_v = {kick['settled_vcc_v']:.3f}")
            print(f"{name}_kick_swing_mv = {kick['kick_swing_mv']:.3g}")
            print(f"{name}_kick_end_na = {kick['kick_end_na']:.3g}")
            if kick["releases"] != 1:
                print(f"bias start bench: {name} released its kick {kick['releases']} times",
                      file=sys.stderr)
                failed = True
    except (sim.SimError, KeyError, OSError, ValueError) as error:
        print(f"bias start bench failed: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

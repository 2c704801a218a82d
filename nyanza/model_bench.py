"""Model bench: block runs at one corner, the logic locking on the model at +-300 ppm, and margins at 1e-12."""

import argparse
import math
import sys

import numpy as np

from nyanza import model, prbs, sim, standin, training
from nyanza.blocks import block_runs
from nyanza.corner import Corner, CpuTimer, RunError

ROOT = sim.ROOT
UI = model.UI
PPM_CASES = (("plus", +300), ("minus", -300))
LINEARITY_LIMIT_PCT = 3.0
STATED_OFFSET = 15e-3
# The CTLE's calibration pair and data pair differ at the slicer input, and no trim removes it:
# 3 sigma of the slicer bench's 20 mismatch samples at each corner (signoff sim -j 2
# signoff/nyanza.toml slicer --corner C, commit df661b6). The bench is too long to run here.
CAL_DIFFERENCES = {"tt": 2.03e-3, "ss": 2.38e-3, "ff": 1.64e-3, "ss_cold": 1.97e-3}
# a corner that the slicer bench has not measured takes the largest
CAL_DIFFERENCE = max(CAL_DIFFERENCES.values())
TX_JITTER = 0.5e-12
CLOCK_JITTER = 0.5e-12
# slicer input noise, rms
NOISE = 1e-3
TARGET = 1e-12
GRID_STEP = 0.25e-12
GRID_REACH = 0.75 * UI
DATA_SLICERS = ("even", "odd")


class ModelBenchError(RunError):
    pass


# stated mismatch

def stated_offsets(nominal):
    """Each slicer's nominal offset with the stated mismatch added on the side that makes it larger."""
    sign = 1.0 if nominal >= 0 else -1.0
    return {name: nominal + sign * STATED_OFFSET for name in standin.SLICERS}


# bathtub

def residual_offsets(offsets, result, trim_lsb):
    """Each slicer's threshold left by the trim codes that the logic found."""
    return {name: standin.trim_threshold(offsets[name], result[f"trim_{name}"], trim_lsb)
            for name in standin.SLICERS}


def calibration_difference(corner_name):
    return CAL_DIFFERENCES.get(corner_name, CAL_DIFFERENCE)


def with_calibration_difference(residual, offsets, difference=None):
    """Each residual offset moved by the pairs' difference on its own side, which makes it larger.
    The difference is mismatch of either sign, so the worse one is taken; a residual of exactly
    zero takes the stated offset's side."""
    difference = CAL_DIFFERENCE if difference is None else difference
    return {name: value + math.copysign(difference, value if value else offsets[name])
            for name, value in residual.items()}


def near(phases, centre, period=UI):
    """Phases within a bit, put on the period nearest centre."""
    phases = np.asarray(phases, float)
    return phases + period * np.rint((centre - phases) / period)


def model_lock(link, pattern, even_threshold, bias=training.LOCK_VOTE):
    """Mueller-Muller lock nearest the pulse peak with the even data slicer's threshold that the
    trim leaves and the logic's vote bias. The error slicer's own offset is taken up by dlev,
    which adapts through the same slicer."""
    peak = link.t[np.argmax(link.pulse)]
    phases = np.arange(peak - UI, peak + UI, GRID_STEP)
    votes, levels = model.vote_curve(link, pattern, phases, threshold=even_threshold)
    locks = model.lock_phases(phases, votes - bias)
    if not locks:
        raise ModelBenchError("the expected vote has no restoring zero crossing")
    lock = min(locks, key=lambda phase: abs(phase - peak))
    return lock, float(np.interp(lock, phases, levels))


def slicer_rates(link, pattern, centre, threshold):
    """Error rate of one data slicer against phase about centre, with the random jitter. The slicer
    decides y > threshold, which is y + (-threshold) > 0 in the model's error rates."""
    grid = centre + np.arange(-GRID_REACH, GRID_REACH + GRID_STEP / 2, GRID_STEP)
    samples = model.eye_samples(link, pattern, grid)
    static = model.error_rates(samples, pattern, -threshold, NOISE)
    return grid, model.with_random_jitter(static, GRID_STEP, math.hypot(TX_JITTER, CLOCK_JITTER))


def random_data_rates(link, centre, threshold):
    """The same for random data in place of the PRBS7 period."""
    grid = centre + np.arange(-GRID_REACH, GRID_REACH + GRID_STEP / 2, GRID_STEP)
    static = model.random_error_rates(link, grid, -threshold, NOISE)
    return grid, model.with_random_jitter(static, GRID_STEP, math.hypot(TX_JITTER, CLOCK_JITTER))


def evaluate_case(link, pattern, blocks, offsets, result, arrays, centre, difference=None):
    """Lock phase, dither, tracking, margins for PRBS7 and for random data, and jitter tolerance of one
    locked case."""
    residual = with_calibration_difference(residual_offsets(offsets, result, blocks["trim_lsb_mv"] * 1e-3),
                                           offsets, difference)
    lock, dlev = model_lock(link, pattern, residual["even"])
    figures = {"model_lock_ps": 1e12 * lock, "model_dlev_mv": 1e3 * dlev,
               "dlev_code": result["dlev"], "frequency_lsb_per_cycle": result["frequency"]}
    for name in standin.SLICERS:
        figures[f"trim_{name}"] = result[f"trim_{name}"]
        figures[f"residual_{name}_mv"] = 1e3 * residual[name]

    tubs, margins, rates = {}, [], {}
    for name in DATA_SLICERS:
        phases = near(arrays[f"locked_{name}"], centre)
        mean = float(phases.mean())
        grid, rate = slicer_rates(link, pattern, mean, residual[name])
        tub = model.spread_over(rate, GRID_STEP, phases - mean)
        try:
            early, late = model.timing_margins(grid, tub, mean, TARGET)
        except ValueError as error:
            raise ModelBenchError(f"{name} slicer bathtub: {error}") from error
        margins.append((early, late))
        tubs[name] = (grid - mean, tub)
        rates[name] = (grid, rate)
        figures[f"{name}_lock_ps"] = 1e12 * mean
        figures[f"{name}_dither_pp_ps"] = 1e12 * float(np.ptp(phases))
        figures[f"{name}_dither_rms_ps"] = 1e12 * float(phases.std())
        figures[f"{name}_margin_early_ui"] = early / UI
        figures[f"{name}_margin_late_ui"] = late / UI

        # random data, with the same offset, noise, jitter and spread
        _, random_rate = random_data_rates(link, mean, residual[name])
        random_tub = model.spread_over(random_rate, GRID_STEP, phases - mean)
        try:
            random_early, random_late = model.timing_margins(grid, random_tub, mean, TARGET)
        except ValueError as error:
            raise ModelBenchError(f"{name} slicer bathtub for random data: {error}") from error
        figures[f"{name}_margin_early_random_ui"] = random_early / UI
        figures[f"{name}_margin_late_random_ui"] = random_late / UI
    figures["tracking_ps"] = figures["even_lock_ps"] - figures["model_lock_ps"]

    tolerated = None
    for index, level in enumerate(arrays["jitter_levels"]):
        worst = 0.0
        for name in DATA_SLICERS:
            grid, rate = rates[name]
            phases = near(arrays[f"jitter_{name}_{index}"], centre)
            worst = max(worst, float(np.interp(phases, grid, rate).mean()))
        if worst > TARGET:
            figures["jitter_first_failing_uipp"] = float(level)
            break
        tolerated = float(level)
    figures["jitter_tolerated_uipp"] = 0.0 if tolerated is None else tolerated
    figures["jitter_levels_run"] = len(arrays["jitter_levels"])
    return figures, margins, tubs


def plot_bathtub(record, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for key in sorted(name for name in record.files if name.startswith("tub_")):
        _, case, slicer = key.split("_")
        offsets, tub = record[key]
        axes.semilogy(offsets / UI, np.maximum(tub, 1e-30), lw=0.9, color="C0" if slicer == "even" else "C1",
                      ls="-" if case == "plus" else "--", label=f"{slicer}, {case} 300 ppm")
    axes.axhline(TARGET, color="k", lw=0.7)
    axes.axvspan(-0.12, 0.12, color="C3", alpha=0.08, label="0.12 UI each side")
    axes.set_ylim(1e-18, 1)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling phase from the locked phase (UI)")
    axes.set_ylabel("bit error rate (model estimate)")
    axes.set_title(f"bathtub at {record['corner']}: RJ 0.5 + 0.5 ps rms, noise 1 mV rms", fontsize=9)
    axes.legend(loc="lower center", fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench at one corner")
    parser.add_argument("--corner", help="run outside signoff with the project's own header")
    parser.add_argument("--plot", help="also draw the bathtub to this PNG")
    parser.add_argument("--record", help="draw --plot from a saved bathtub record and run nothing")
    args = parser.parse_args(argv)
    if args.record:
        if not args.plot:
            parser.error("--record needs --plot")
        with np.load(args.record) as record:
            plot_bathtub(record, args.plot)
        return 0

    timer = CpuTimer()
    try:
        if args.corner:
            corner = Corner.standalone(args.corner, ROOT / "build" / "model" / args.corner)
        else:
            corner = Corner.from_environment()
        blocks = block_runs(corner, whole_pi_table=True, half_swing=True)
        timer.lap("block_runs")
    except (RunError, sim.SimError, ValueError, OSError) as error:
        print(f"model failed in a block run: {error}", file=sys.stderr)
        return 1

    print(f"frontend_linearity_pct = {blocks['linearity_pct']:.3f}")
    print(f"pi_inl_ps = {blocks['inl_ps']:.3f}")
    print(f"pi_largest_step_lsb = {blocks['largest_step_lsb']:.3f}")
    print(f"pi_smallest_step_lsb = {blocks['smallest_step_lsb']:.3f}")
    print(f"pi_boundary_ps = {blocks['boundary_ps']:.3f}")
    print(f"a_delay_ps = {blocks['a_delay_ps']:.3f}")
    print(f"b_rise_delay_ps = {blocks['b_rise_delay_ps']:.3f}")
    print(f"even_to_odd_skew_ps = {blocks['b_rise_delay_ps'] - blocks['a_delay_ps']:.3f}")
    print(f"aperture_ps = {blocks['aperture_ps']:.3f}")
    print(f"aperture_odd_ps = {blocks['aperture_odd_ps']:.3f}")
    print(f"trim_lsb_mv = {blocks['trim_lsb_mv']:.3f}")
    print(f"dlev_lsb_mv = {blocks['dlev_lsb_mv']:.3f}")
    print(f"offset_nominal_mv = {blocks['offset_nominal_mv']:.3f}")
    # A front end that fails the check still gets every figure, so the log shows how far off the
    # rows would be, but the bench fails at its end.
    nonlinear = None
    if blocks["linearity_pct"] > LINEARITY_LIMIT_PCT:
        nonlinear = (f"the 400 mVppd pulse, doubled, is {blocks['linearity_pct']:.2f} % off the 800 mVppd "
                     f"pulse, more than {LINEARITY_LIMIT_PCT} %, so the front end is not linear enough "
                     "for superposition and every figure of this run is void")

    offsets = stated_offsets(blocks["offset_nominal_mv"] * 1e-3)
    difference = calibration_difference(corner.name)
    parameters = training.stand_in_parameters(blocks, offsets)
    pattern = prbs.prbs7(prbs.PRBS7_PERIOD)
    link = model.Link(*blocks["pulse"])
    try:
        centre, _ = model_lock(link, pattern, 0.0)
        records = training.run_logic(corner.folder / "logic", parameters)
        cases = {name: records[f"lock_{name}_300ppm"] for name, _ in PPM_CASES}
        timer.lap("rtl")
    except RunError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    print(f"stated_offset_mv = {1e3 * offsets['even']:.3f}")
    for name, ppm in PPM_CASES:
        result, _ = cases[name]
        print(f"lock_{name}_300ppm = {1 if training.locked(result) else 0}")
        print(f"ready_cycle_{name}_300ppm = {result['ready_cycle']}")
    unlocked = [f"{ppm:+d} ppm (state {cases[name][0]['state']}, cause {cases[name][0]['cause']})"
                for name, ppm in PPM_CASES if not training.locked(cases[name][0])]
    if unlocked:
        print(f"model failed: no lock at {', '.join(unlocked)}, so no margin is read", file=sys.stderr)
        if nonlinear:
            print(f"model failed: {nonlinear}", file=sys.stderr)
        return 1

    all_margins, random_margins, tolerances, record = [], [], [], {}
    try:
        for name, _ in PPM_CASES:
            result, arrays = cases[name]
            figures, margins, tubs = evaluate_case(link, pattern, blocks, offsets, result, arrays, centre,
                                                   difference)
            all_margins += margins
            random_margins += [(figures[f"{slicer}_margin_early_random_ui"],
                                figures[f"{slicer}_margin_late_random_ui"]) for slicer in DATA_SLICERS]
            tolerances.append(figures["jitter_tolerated_uipp"])
            for key, value in figures.items():
                print(f"{key}_{name}_300ppm = {value:.6g}")
            for slicer, (offset_axis, tub) in tubs.items():
                record[f"tub_{name}_{slicer}"] = np.vstack([offset_axis, tub])
    except (ModelBenchError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    early, late = model.worst_margins(all_margins)
    random_early, random_late = model.worst_margins(random_margins)
    timer.lap("model")

    print(f"rj_tx_ps_rms = {1e12 * TX_JITTER:.2f}")
    print(f"rj_clock_ps_rms = {1e12 * CLOCK_JITTER:.2f}")
    print(f"noise_mv_rms = {1e3 * NOISE:.2f}")
    print(f"calibration_difference_mv = {1e3 * difference:.2f}")
    print(f"target_ber = {TARGET:.0e}")
    # the bathtub's pattern, then the margins for it and the estimates for random data
    print(f"pattern_period_bits = {len(pattern)}")
    print(f"margin_early_ui = {early / UI:.4f}")
    print(f"margin_late_ui = {late / UI:.4f}")
    print(f"margin_early_random_ui = {random_early:.4f}")
    print(f"margin_late_random_ui = {random_late:.4f}")
    print(f"jtol_10mhz_uipp = {min(tolerances):.3f}")
    for run, seconds in blocks["cpu"].items():
        print(f"cpu_{run}_min = {seconds / 60:.2f}")
    for step, seconds in timer.steps.items():
        print(f"cpu_{step}_min = {seconds / 60:.2f}")
    print(f"cpu_min = {sum(timer.steps.values()) / 60:.2f}")

    corner.folder.mkdir(parents=True, exist_ok=True)
    record_path = corner.folder / "bathtub.npz"
    np.savez(record_path, corner=corner.name, **record)
    if args.plot:
        with np.load(record_path) as saved:
            plot_bathtub(saved, args.plot)
    if nonlinear:
        print(f"model failed: {nonlinear}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

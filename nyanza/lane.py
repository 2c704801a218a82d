"""Lane bench: block runs, the logic's codes on the model, then the whole transistor lane at one corner."""

import argparse
import pathlib
import sys

import numpy as np

from nyanza import measure, model, netlist, power_up, prbs, sim, sources, training
from nyanza.bit_order import DATA_ORDER, ERROR_PAIRS
from nyanza.blocks import block_runs, sampling_instants
from nyanza.corner import Corner, CpuTimer, RunError
from nyanza.sources import TX_AMPLITUDE, TX_START

ROOT = sim.ROOT
UI = model.UI
CK_PERIOD = model.CK_PERIOD
BIT_RATE = 1 / UI
LANE_UI = 245
WORD_UI = 16
COMPARED_WORDS = 8
PAD_MEAN_LIMIT_MV = 10.0
NEAR_THRESHOLD = 0.010      # error samples this close to dlev are not judged
BIAS_LINES = power_up.BIAS_LINES
TAIL_EMITTER_VOLTS = 0.15
DRIFT_LIMIT_PCT = 2.0
SOA_GROUP = 200


class LaneError(RunError):
    pass


# the whole lane

def lane_sources(corner, bits, codes, bad_start=False):
    mean = sources.tx_mean()
    points = prbs.nrz_pwl(bits, UI, TX_AMPLITUDE, TX_START, -TX_AMPLITUDE / 2 if bad_start else mean)
    lines = [f"Vtxp txp_s 0 {prbs.pwl_text(points, 0.5)}",
             f"Vtxn txn_s 0 {prbs.pwl_text(points, -0.5)}"]
    lines += sources.clock_sources()

    lines += sources.code_lines(corner, codes, ramp=True)
    lines += ["Vcal cal_en 0 0", sources.pi_clock(corner)]
    return "\n".join(lines) + "\n"


def lane_control(stop, vectors, groups=(), step=power_up.MAX_STEP):
    """Transient from power-up on KLU. vectors go to lane.txt and each further group of vectors
    to a file of its own, which keeps each wrdata line short."""
    everything = list(vectors) + [vector for group in groups for vector in group]
    lines = [".options klu"]
    lines += [".save " + " ".join(everything[index:index + 50]) for index in range(0, len(everything), 50)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
              f"wrdata lane.txt {' '.join(vectors)}"]
    lines += [f"wrdata soa{index}.txt {' '.join(group)}" for index, group in enumerate(groups)]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


LANE_VECTORS = (["v(padp)", "v(padn)", "v(xlane.fp)", "v(xlane.fn)", "v(xlane.ckp)", "v(xlane.ckn)",
                 "v(xlane.ckap)", "v(xlane.ckan)", "v(xlane.ckbp)", "v(xlane.ckbn)", "v(clk640)"]
                + [f"v(d{bit})" for bit in range(16)] + [f"v(e{bit})" for bit in range(8)]
                + [f"v(xlane.{line})" for line in BIAS_LINES] + ["i(vcc)", "i(vdd)"])


def run_lane(corner, bits, codes, held, pads, nets, name="lane"):
    """The whole lane from power-up: signals in one record, every device net in the SOA records."""
    stop = TX_START + LANE_UI * UI + 2e-12
    groups = [[f"v({net})" for net in nets[index:index + SOA_GROUP]] for index in range(0, len(nets), SOA_GROUP)]
    folder, step = power_up.transient(corner, "lane.sp", name, {
        "lane_sources.inc": lane_sources(corner, bits, codes),
        "lane_start.inc": power_up.start_text(corner, held, pads)},
        "lane_control.inc", lambda step: lane_control(stop, LANE_VECTORS, groups, step),
        power_up.lane_steps(corner))
    data = measure.read_wrdata(folder / "lane.txt")
    try:
        records = netlist.read_soa_records(folder, len(groups), data["time"])
    except ValueError as error:
        raise LaneError(str(error)) from None
    return folder, data, records, step


def crossings(t, v, rising=True):
    """Times where v crosses zero upward (or downward), by linear interpolation."""
    sign = np.sign(v)
    if rising:
        index = np.nonzero((sign[:-1] < 0) & (sign[1:] >= 0))[0]
    else:
        index = np.nonzero((sign[:-1] > 0) & (sign[1:] <= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def pads_only(corner, deck, bad_start=False):
    """The transmitter and pad check alone, on a stand-in deck: the last compared words' window."""
    bits = prbs.prbs7(LANE_UI)
    codes = {"pi_code": 0, "dlev": 0, "trim_even": 32, "trim_odd": 32, "trim_err": 32}
    stop = TX_START + LANE_UI * UI
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                         f"tran 2p {stop:.6g}", "wrdata lane.txt v(padp) v(padn)", ".endc"]) + "\n"
    folder, _ = corner.deck(pathlib.Path(deck), "pads", {
        "lane_sources.inc": lane_sources(corner, bits, codes, bad_start),
        "lane_control.inc": control})
    data = measure.read_wrdata(folder / "lane.txt")
    return pad_mean_check(data, (stop - COMPARED_WORDS * WORD_UI * UI, stop))


def pad_mean_check(data, window):
    """Mean differential pad voltage over the compared bits; a run above the limit is void."""
    mean = measure.pad_mean_mv(data["time"], data["v(padp)"] - data["v(padn)"], *window)
    if abs(mean) > PAD_MEAN_LIMIT_MV:
        raise LaneError(f"mean differential pad voltage {mean:.1f} mV exceeds {PAD_MEAN_LIMIT_MV} mV: "
                        "an AC-coupled source did not start at its mean level")
    return mean


def sample_words(data, vdd):
    """Each deserialiser output at the logic's capture edges (clk640 rising), the last words only."""
    t = data["time"]
    edges = crossings(t, data["v(clk640)"] - vdd / 2)
    edges = edges[edges < t[-1] - 50e-12]
    if len(edges) < COMPARED_WORDS + 1:
        raise LaneError(f"only {len(edges)} clk640 edges in the run")
    edges = edges[-COMPARED_WORDS:]
    outputs = {f"d{bit}": measure.digital(measure.sample(t, data[f"v(d{bit})"], edges), vdd / 2)
               for bit in range(16)}
    errors = {f"e{bit}": measure.digital(measure.sample(t, data[f"v(e{bit})"], edges), vdd / 2)
              for bit in range(8)}
    return edges, outputs, errors


def slicer_samples(data, blocks):
    """Differential slicer input at each slicer's own instants: its clock crossing plus the aperture."""
    t = data["time"]
    aperture = blocks["aperture_ps"] * 1e-12
    vin = data["v(xlane.fp)"] - data["v(xlane.fn)"]
    even = crossings(t, data["v(xlane.ckap)"] - data["v(xlane.ckan)"]) + aperture
    odd = crossings(t, data["v(xlane.ckbp)"] - data["v(xlane.ckbn)"]) + blocks["aperture_odd_ps"] * 1e-12
    instants = np.sort(np.concatenate([even, odd]))
    instants = instants[(instants > t[0]) & (instants < t[-1])]
    return instants, measure.sample(t, vin, instants), vin


def soa(devices, records, window):
    """Devices beyond their rated voltages at any instant of the window."""
    t = records["time"]
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 2:
        raise LaneError("no SOA record inside the compared window")

    def voltage(net):
        if net == "0":
            return 0.0
        key = f"v({net})"
        if key not in records:
            raise LaneError(f"the run saved no voltage for {net}")
        return records[key][inside]

    return netlist.soa_violations(devices, voltage)


def line_drift(data, window, temp):
    """Each bias line's largest move over the window, and the tail-current change it causes
    in a tail with TAIL_EMITTER_VOLTS on its emitter resistor."""
    t = data["time"]
    inside = (t >= window[0]) & (t <= window[1])
    thermal = 8.617e-5 * (temp + 273.15)
    drift = {}
    for line in BIAS_LINES:
        v = data[f"v(xlane.{line})"][inside]
        if v.size < 2:
            raise LaneError("no bias line record inside the compared window")
        move = float(v.max() - v.min())
        drift[line] = (1e3 * move, 100 * move / (TAIL_EMITTER_VOLTS + thermal))
    return drift


def pi_phase_error(data, blocks, code, window):
    """Mean of the PI output's rising crossings over the window, modulo a CK period, against its table."""
    t = data["time"]
    edges = crossings(t, data["v(xlane.ckp)"] - data["v(xlane.ckn)"])
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if edges.size == 0:
        raise LaneError("the PI output has no rising crossing in the compared window")
    expected = blocks["pi_phase"][code]
    offsets = (edges - expected + CK_PERIOD / 2) % CK_PERIOD - CK_PERIOD / 2
    return float(np.mean(offsets))


def measured_instants(data, blocks, window):
    """Mean even and odd sampling instants over the window, modulo a CK period."""
    t = data["time"]
    result = []
    for name, aperture in (("a", blocks["aperture_ps"]), ("b", blocks["aperture_odd_ps"])):
        edges = crossings(t, data[f"v(xlane.ck{name}p)"] - data[f"v(xlane.ck{name}n)"]) + aperture * 1e-12
        edges = edges[(edges >= window[0]) & (edges <= window[1])]
        if edges.size == 0:
            raise LaneError(f"buffer {name} has no rising crossing in the compared window")
        # circular mean, since the instants wrap at the period
        angle = np.angle(np.mean(np.exp(2j * np.pi * edges / CK_PERIOD)))
        result.append(float(angle % (2 * np.pi) / (2 * np.pi) * CK_PERIOD))
    return tuple(result)


def compared_window(codes, first_bit, count):
    """Times at the pads that hold the compared bits, from the channel delay in the pulse response."""
    delay = codes["peak"] - UI / 2
    start = TX_START + first_bit * UI + delay
    return start, start + count * UI


def evaluate(corner, blocks, codes, bits, data, records, devices):
    figures = {}
    t = data["time"]
    edges, outputs, errors = sample_words(data, corner.vdd)
    pattern = prbs.prbs7(prbs.PRBS7_PERIOD)
    data_errors, compared, offset = measure.align_and_compare(outputs, pattern, DATA_ORDER)

    # the compared stream's first bit in the transmitted sequence
    first_bit = _first_sent_bit(bits, pattern, offset, edges[0], codes)
    window = compared_window(codes, first_bit, compared)

    instants, values, vin = slicer_samples(data, blocks)
    sent_index = np.rint((instants - TX_START - codes["lock_phase"]) / UI).astype(int)
    keep = (sent_index >= first_bit) & (sent_index < first_bit + compared)
    transistor_eye = measure.eye_height(values[keep], bits[sent_index[keep]])
    model_values = codes["link"].signal(bits, instants[keep] - TX_START)
    model_eye = measure.eye_height(model_values, bits[sent_index[keep]])

    # error slicer stream against the sign of its input about the threshold
    threshold = codes["dlev"] * blocks["dlev_lsb_mv"] * 1e-3
    mismatches, judged, ones = _error_check(errors, bits, first_bit, instants, values, sent_index, threshold)

    pad = data["v(padp)"] - data["v(padn)"]
    supplies = {"vcc": -data["i(vcc)"], "vdd": -data["i(vdd)"]}
    volts = {"vcc": corner.vcc, "vdd": corner.vdd}

    figures["prbs_errors"] = data_errors + mismatches
    figures["prbs_bits"] = compared
    figures["data_errors"] = data_errors
    figures["error_stream_mismatches"] = mismatches
    figures["error_stream_judged"] = judged
    figures["error_stream_ones"] = ones
    figures["eye_height_mv"] = 1e3 * transistor_eye
    figures["model_eye_height_mv"] = 1e3 * model_eye
    figures["eye_agreement_pct"] = measure.agreement_pct(model_eye, transistor_eye)
    figures["energy_pj_per_bit"] = measure.energy_pj_per_bit(t, supplies, volts, *window, BIT_RATE)
    figures["pad_mean_mv"] = measure.pad_mean_mv(t, pad, *window)
    bad = soa(devices, records, window)
    figures["soa_violations"] = len(bad)
    figures["devices_checked"] = len(devices)

    # timing against the block runs
    figures["pi_phase_error_ps"] = 1e12 * pi_phase_error(data, blocks, codes["pi_code"], window)
    even, odd = measured_instants(data, blocks, window)
    model_even, model_odd = sampling_instants(blocks, codes["pi_code"])
    figures["even_instant_error_ps"] = 1e12 * _wrapped(even - model_even)
    figures["odd_instant_error_ps"] = 1e12 * _wrapped(odd - model_odd)
    lock_instant = (TX_START + codes["lock_phase"]) % UI
    figures["even_from_lock_ps"] = 1e12 * _wrapped(even - lock_instant, UI)
    drift = line_drift(data, window, corner.temp)
    return figures, bad, drift, window


def _wrapped(delta, period=CK_PERIOD):
    return (delta + period / 2) % period - period / 2


def _first_sent_bit(bits, pattern, offset, first_edge, codes):
    """Index in the transmitted bits of the first compared bit: the one matching the pattern offset,
    sampled shortly before the first capture edge."""
    latest = int((first_edge - TX_START - codes["lock_phase"]) / UI)
    candidates = [index for index in range(latest + 1) if index % prbs.PRBS7_PERIOD == offset % prbs.PRBS7_PERIOD]
    if not candidates:
        raise LaneError("no transmitted bit matches the aligned word boundary")
    return candidates[-1]


def _error_check(errors, bits, first_bit, instants, values, sent_index, threshold):
    """Error outputs, paired with their data positions through the order table, against
    sign(v - dlev) at the even samples; samples within NEAR_THRESHOLD of dlev are not judged."""
    mismatches = judged = ones = 0
    words = len(next(iter(errors.values())))
    for word in range(words):
        for output, position in ERROR_PAIRS.items():
            index = first_bit + word * WORD_UI + position
            at = np.nonzero(sent_index == index)[0]
            if len(at) != 1:
                continue
            margin = values[at[0]] - threshold
            if abs(margin) < NEAR_THRESHOLD:
                continue
            judged += 1
            ones += int(errors[output][word])
            if int(margin > 0) != int(errors[output][word]):
                mismatches += 1
    return mismatches, judged, ones


def plot_eye(data, codes, window, figures, corner, path):
    """Eye of the differential slicer input over the compared bits, two UI wide, centred on the
    lock phase, with each slicer's samples and the error slicer's threshold."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = data["time"]
    grid = np.arange(window[0], window[1], 1e-12)
    vin = np.interp(grid, t, data["v(xlane.fp)"] - data["v(xlane.fn)"])
    centre = TX_START + codes["lock_phase"]
    phase = (grid - centre + UI) % (2 * UI) - UI
    order = np.argsort(grid)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    breaks = np.flatnonzero(np.diff(phase[order]) < 0) + 1
    for segment in np.split(order, breaks):
        axes.plot(1e12 * phase[segment], 1e3 * vin[segment], color="C0", lw=0.6, alpha=0.5)
    axes.axhline(1e3 * codes["dlev_v"], color="C3", lw=0.8, ls="--", label="error threshold (model)")
    axes.axhline(-1e3 * codes["dlev_v"], color="C3", lw=0.8, ls="--")
    axes.axvline(0.0, color="k", lw=0.8, label="lock phase (model)")
    axes.set_xlabel("time from the lock phase (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(f"lane at {corner.name}: eye {figures['eye_height_mv']:.1f} mV, "
                   f"{int(figures['prbs_errors'])} errors in {int(figures['prbs_bits'])} bits", fontsize=9)
    axes.legend(loc="lower right", fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="lane bench at one corner")
    parser.add_argument("--corner", help="run outside signoff with the project's own header")
    parser.add_argument("--plot", help="with --corner, also draw the eye at the slicer input to this PNG")
    args = parser.parse_args(argv)
    if args.plot and not args.corner:
        parser.error("--plot writes outside the run folder, so it needs --corner")
    timer = CpuTimer()
    try:
        if args.corner:
            corner = Corner.standalone(args.corner, ROOT / "build" / "lane" / args.corner)
        else:
            corner = Corner.from_environment()
        blocks = block_runs(corner)
        timer.lap("block_runs")
        pattern = prbs.prbs7(prbs.PRBS7_PERIOD)
        codes = training.logic_codes(corner, blocks, pattern)
        timer.lap("logic")
        bits = prbs.prbs7(LANE_UI)
        held, pads, currents = power_up.prepare_start(corner, codes, blocks["start"])
        timer.lap("start")
        devices, nets = power_up.lane_devices(corner)
        _, data, records, step = run_lane(corner, bits, codes, held, pads, nets)
        timer.lap("transient")
        figures, bad, drift, window = evaluate(corner, blocks, codes, bits, data, records, devices)
        by_block = netlist.soa_by_block(devices, records, window)
        if args.plot:
            plot_eye(data, codes, window, figures, corner, args.plot)
        timer.lap("evaluation")
    except (RunError, sim.SimError, ValueError, OSError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1

    # the logic's codes on the model, against the model's own choice and the block runs
    print(f"logic_ready_cycle = {codes['ready_cycle']}")
    print(f"pi_code = {codes['pi_code']}")
    print(f"pi_code_model = {codes['model_code']}")
    print(f"dlev_code = {codes['dlev']}")
    print(f"dlev_code_model = {codes['model_dlev']}")
    print(f"dlev_model_mv = {1e3 * codes['dlev_v']:.3f}")
    print(f"offset_nominal_mv = {blocks['offset_nominal_mv']:.3f}")
    for name in ("even", "odd", "err"):
        trim = codes[f"trim_{name}"]
        print(f"trim_{name}_code = {trim}")
        print(f"offset_by_trim_{name}_mv = {(32 - trim) * blocks['trim_lsb_mv']:.3f}")
    print(f"lock_phase_ps = {1e12 * codes['lock_phase']:.3f}")
    print(f"pi_code_phase_ps = {1e12 * blocks['pi_phase'][codes['pi_code']]:.3f}")
    even, _ = sampling_instants(blocks, codes["pi_code"])
    print(f"code_from_lock_ps = {1e12 * _wrapped(even - TX_START - codes['lock_phase'], UI):.3f}")
    print(f"lane_step_ps = {step * 1e12:.3g}")
    for line in BIAS_LINES:
        print(f"start_current_{line}_ua = {1e6 * currents[line]:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    worst = max(drift.values(), key=lambda item: item[1])
    for line, (millivolts, percent) in drift.items():
        print(f"drift_{line}_mv = {millivolts:.3f}")
        print(f"drift_{line}_tail_pct = {percent:.3f}")
    for path, kind, value, limit in bad:
        print(f"beyond rating: {path} ({kind}) {value:.3f} V against {limit} V")
    # a block's name is its instance path, so these are plain lines, not figures
    for block, (count, largest, longest) in sorted(by_block.items()):
        print(f"beyond rating in {block}: {count} devices, at most {largest:.3f} V, "
              f"for at most {1e12 * longest:.0f} ps at a stretch")
    for name, seconds in timer.steps.items():
        print(f"cpu_{name}_min = {seconds / 60:.2f}")
    print(f"cpu_min = {sum(timer.steps.values()) / 60:.2f}")
    failed = []
    if abs(figures["pad_mean_mv"]) > PAD_MEAN_LIMIT_MV:
        failed.append(f"mean differential pad voltage {figures['pad_mean_mv']:.1f} mV exceeds {PAD_MEAN_LIMIT_MV} mV")
    if worst[1] > DRIFT_LIMIT_PCT:
        failed.append(f"a bias line moved its tails by {worst[1]:.2f} % over the compared bits, "
                      f"more than {DRIFT_LIMIT_PCT} %")
    if failed:
        print("lane failed: the run is void: " + "; ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

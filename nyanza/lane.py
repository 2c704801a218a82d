"""Lane bench: block runs, the model's codes, then the whole transistor lane at one corner."""

import argparse
import os
import pathlib
import sys

import numpy as np

from nyanza import measure, model, netlist, prbs, sim
from nyanza.bit_order import DATA_ORDER, ERROR_PAIRS

ROOT = sim.ROOT
UI = model.UI
CK_PERIOD = model.CK_PERIOD
BIT_RATE = 1 / UI
LANE_UI = 245
WORD_UI = 16
COMPARED_WORDS = 8
TX_AMPLITUDE = 1.6          # open-circuit differential, 800 mVppd into a matched load
TX_START = 0.2e-9
CLOCK_AMPLITUDE = 1.6
PAD_MEAN_LIMIT_MV = 10.0
NEAR_THRESHOLD = 0.010      # error samples this close to dlev are not judged
# start-up decks: run from a supply ramp until they settle
SETTLE_TIME = 5e-6
SETTLE_CHECK = 0.2e-6
SETTLE_STEP = 1e-9
SETTLE_TOLERANCE = 0.3e-3
# An HBT's thermal node reads kelvin. It may move by what shifts a Vbe by the voltage tolerance
# (about -1.5 mV/K): at ff the slicers' latches still warmed by 1 to 4 mK over the last 0.2 us.
SETTLE_TOLERANCE_KELVIN = SETTLE_TOLERANCE / 1.5e-3

# front-end step: after the holds let go, and long enough for the pulse's tail
FRONTEND_STEP = 6e-9
FRONTEND_RECORD = 10e-9
NOMINAL_CODES = {"pi_code": 0, "dlev": 0, "trim_even": 32, "trim_odd": 32, "trim_err": 32}

# power-up start of the whole lane
RAMP = 1e-9
PI_CLOCK_FALL = 2e-9        # the PI takes its code once the supplies are up
HOLD_END = (3e-9, 4e-9)
HOLD_SIEMENS = 0.1
KICKS = (("xlane.xdiv2.ip_top", 4.5e-9), ("xlane.xdiv4.ip_top", 6e-9))
KICK_AMPS = 200e-6
MAX_STEP = 5e-12
# One tt run stopped at 10.8 ns on a NaN in an HBT's thermal node at 5 ps, with either solver
# and at a tighter reltol, and ran through at 4 ps. A run that stops so is made again at 4 ps.
FALLBACK_STEP = 4e-12
# At tt with the present CTLE an HBT's temperature limit took a NaN and the lane logged
# singular matrices at the PI's load; that run is made again at the fallback step as well.
RETRIED = ("timestep too small", "singular matrix")
LANE_STEPS = (MAX_STEP, FALLBACK_STEP, 3e-12)
BIAS_LINES = tuple(sim.BIAS_LINES)
# Everything of the bias block, front end and slicers is held, their HBTs' thermal nodes too:
# the termination's centre tap, the CTLE's 100 kohm select lines and the slicers' DAC
# cascodes all charge over nanoseconds, and every HBT warms with a 5 ns time constant.
FRONT_BLOCKS = ("xbias.", "xterm.", "xctle.", "xpair.", "xodd.")
FRONT_NETS = ("inp", "inn", "fp", "fn")
# the PI's input bias, and its cell reference and tail gate, which charge slowly from their mirrors
PI_HELD_NODES = ("xpi.cmi", "xpi.cmq", "xpi.bip", "xpi.bin", "xpi.bqp", "xpi.bqn",
                 "xpi.vref", "xpi.ng", "xpi.nr")
TAIL_EMITTER_VOLTS = 0.15
DRIFT_LIMIT_PCT = 2.0
SOA_GROUP = 200


class LaneError(RuntimeError):
    pass


class Corner:
    """Where and how this corner's decks run: signoff's header and netlist, or our own."""

    def __init__(self, name, header, cells, folder):
        self.name = name
        self.header = header
        self.cells = cells
        self.folder = pathlib.Path(folder)
        self.vcc = float(_param(header, "vcc"))
        self.vdd = float(_param(header, "vdd"))
        self.temp = _temperature(header)

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not os.environ.get(key)]
        if missing:
            raise LaneError(f"not run by signoff: {', '.join(missing)} unset (use --corner)")
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        return cls(os.environ["SIGNOFF_CORNER"], header, cells, os.environ["SIGNOFF_DIR"])

    @classmethod
    def standalone(cls, name, folder=None):
        """The project's own header and netlist, runs in folder (build/lane/NAME by default)."""
        return cls(name, sim.header(name), sim.leaf_netlist(), folder or ROOT / "build" / "lane" / name)

    def deck(self, bench, name, files=None, params=None):
        """Run a bench deck (from benches/ unless a path is given) in its own folder,
        with extra include files written beside it and its .param lines set from params."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file_name, text in (files or {}).items():
            (folder / file_name).write_text(text)
        path = bench if isinstance(bench, pathlib.Path) else ROOT / "benches" / bench
        text = _set_params(path.read_text(), params or {})
        log, held = sim.run_bench(text, folder, name, self.name, self.header, self.cells)
        if held is not None:
            print(f"{name}_bias_held = {int(held)}")
        return folder, log


def _set_params(text, params):
    """The deck with each named .param line's value replaced; every name must have its line."""
    lines = text.splitlines()
    for name, value in params.items():
        found = [index for index, line in enumerate(lines)
                 if line.replace("=", " ").split()[:2] == [".param", name]]
        if len(found) != 1:
            raise LaneError(f"the deck has {len(found)} '.param {name}' lines, not one")
        lines[found[0]] = f".param {name}={value}"
    return "\n".join(lines) + "\n"


def _param(header, name):
    for line in header.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1].lower() == name:
            return words[2]
    raise LaneError(f"the corner header sets no {name}")


def _temperature(header):
    for line in header.splitlines():
        words = line.lower().replace("=", " ").split()
        if len(words) >= 2 and words[0] == ".temp":
            return float(words[1])
        if words and words[0] in (".option", ".options") and "temp" in words[1:-1]:
            return float(words[words.index("temp", 1) + 1])
    raise LaneError("the corner header sets no temperature")


def _figures(log, names):
    figures = sim.parse_figures(log)
    missing = [name for name in names if name not in figures]
    if missing:
        title = next((line.partition(":")[2].strip() for line in log.splitlines()
                      if line.startswith("Circuit:")), "unnamed")
        raise LaneError(f"block run '{title}' printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


# block runs

def frontend(corner, amplitude, name, held, pads, low=None, mean=None):
    """Step response of transmitter, channel, pads, termination and CTLE at the slicer inputs.
    The source steps by amplitude from low (by default its low level) once the start-up holds
    have let go. The board capacitors hold mean (by default low), so by default the step rises
    from 0 V differential by the full swing."""
    low = -amplitude / 2 if low is None else low
    mean = low if mean is None else mean
    points = [(0.0, low), (FRONTEND_STEP, low), (FRONTEND_STEP + prbs.EDGE, low + amplitude)]
    source = "\n".join([f"Vtxp txp_s 0 {prbs.pwl_text(points, 0.5)}",
                        f"Vtxn txn_s 0 {prbs.pwl_text(points, -0.5)}"]
                       + code_lines(corner, NOMINAL_CODES, ramp=True)) + "\n"
    front = {node[len("xlane."):]: volts for node, volts in held.items()
             if node[len("xlane."):] not in PI_HELD_NODES}
    stop = FRONTEND_STEP + FRONTEND_RECORD + 2e-12

    def control(step):
        return "\n".join([
            ".options klu",
            ".save v(fp) v(fn)",
            ".control",
            "set wr_singlescale", "set wr_vecnames",
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
            "let vin = v(fp) - v(fn)",
            "wrdata frontend.txt vin",
            ".endc",
        ]) + "\n"

    folder, _ = transient(corner, "lane_frontend.sp", name, {
        "frontend_source.inc": source,
        "frontend_start.inc": start_text(corner, front, pads, mean=mean, kicks=False)},
        "frontend_control.inc", control)
    data = measure.read_wrdata(folder / "frontend.txt")
    grid = np.arange(0.0, FRONTEND_RECORD, 1e-12)
    step = np.interp(grid + FRONTEND_STEP, data["time"], data["vin"])
    return grid, step


def pi_phases(folder, first, count):
    """{code: phase} from a PI phase run's table, codes first to first+count-1 modulo 128."""
    path = folder / "pi_phase.txt"
    table = np.loadtxt(path, ndmin=2)
    expected = [(first + index) % 128 for index in range(count)]
    if table.shape != (count, 2) or [int(round(code)) for code in table[:, 0]] != expected:
        raise LaneError(f"{path}: not the table of codes {expected[0]} to {expected[-1]}")
    return {code: phase * 1e-12 for code, phase in zip(expected, table[:, 1])}


def pi_window(corner, first, count, name):
    """Settled PI phases of count codes from first, by the PI phase bench cut to those codes."""
    folder, _ = corner.deck("pi_phase.sp", name, params={"first": first % 128, "count": count})
    return pi_phases(folder, first % 128, count)


def block_runs(corner, whole_pi_table=True):
    """Block runs at the corner. Without the whole PI table only code 0's phase is measured, and
    the lane measures its chosen code's phase later (logic_codes)."""
    blocks = {}
    held, pads = start_values(corner, NOMINAL_CODES, {}, "frontend_start")
    blocks["start"] = (held, pads)
    t, step = frontend(corner, TX_AMPLITUDE, "frontend_800", held, pads)
    blocks["pulse"] = (t, model.pulse_from_step(t, step))

    _, log = corner.deck("slicer_model.sp", "slicer_model")
    blocks.update(_figures(log, ["offset_nominal_mv", "trim_lsb_mv", "dlev_lsb_mv", "aperture_ps"]))

    if whole_pi_table:
        folder, log = corner.deck("pi_phase.sp", "pi_phase")
        blocks.update(_figures(log, ["inl_ps"]))
        blocks["pi_phase"] = np.array([phase for _, phase in sorted(pi_phases(folder, 0, 128).items())])
    else:
        blocks["pi_phase"] = {0: pi_window(corner, 0, 2, "pi_origin")[0]}

    _, log = corner.deck("clkbuf.sp", "clkbuf")
    blocks.update(_figures(log, ["a_delay_ps", "b_rise_delay_ps"]))
    return blocks


# one time reference
# The bench's I clock crosses zero rising at every whole CK period, t = k CK_PERIOD, in the
# lane deck and in the PI's phase bench alike, so the PI's table gives the PI output's
# crossing directly on the lane's time axis.

def clock_sources(amplitude=CLOCK_AMPLITUDE):
    """Quadrature bench clocks, the same waveform as the PI phase bench's (20 ps from 10 to 90 %)."""
    side = amplitude / 4
    wave = "tanh(3.5*sin(2*pi*{time}/{period:.10g}))"
    i_wave = wave.format(time="time", period=CK_PERIOD)
    q_wave = wave.format(time=f"(time-{CK_PERIOD / 4:.10g})", period=CK_PERIOD) + f"*(time>{CK_PERIOD / 4:.10g})"
    return [f"Bip ip_s 0 V={side:.6g}*{i_wave}",
            f"Bin in_s 0 V={-side:.6g}*{i_wave}",
            f"Bqp qp_s 0 V={side:.6g}*{q_wave}",
            f"Bqn qn_s 0 V={-side:.6g}*{q_wave}"]


def sampling_instants(blocks, code):
    """Even and odd sampling instants of one code within a CK period, on the bench time axis:
    the PI's output crossing, the buffer's delay and the slicer's aperture. The even slicers sample
    on buffer a rising at the PI's rising crossing, the odd slicer on buffer b rising at the PI's
    falling crossing, half a period later."""
    aperture = blocks["aperture_ps"] * 1e-12
    base = blocks["pi_phase"][code]
    even = base + blocks["a_delay_ps"] * 1e-12 + aperture
    odd = base + CK_PERIOD / 2 + blocks["b_rise_delay_ps"] * 1e-12 + aperture
    return even % CK_PERIOD, odd % CK_PERIOD


def lane_codes(blocks, pattern):
    """PI code at the Mueller-Muller lock, the settled data level, and each slicer's trim."""
    t, pulse = blocks["pulse"]
    link = model.Link(t, pulse, t_first=0.0)
    peak = t[np.argmax(pulse)]
    phases = np.arange(peak - UI, peak + UI, 0.25e-12)
    votes, levels = model.vote_curve(link, pattern, phases)
    locks = model.lock_phases(phases, votes)
    if not locks:
        raise LaneError("the expected vote has no restoring zero crossing")
    lock = min(locks, key=lambda phase: abs(phase - peak))
    dlev = float(np.interp(lock, phases, levels))

    def distance(code):
        even, _ = sampling_instants(blocks, code)
        offset = (even - TX_START - lock) % UI
        return min(offset, UI - offset)

    code = min(sorted(blocks["pi_phase"]) if isinstance(blocks["pi_phase"], dict) else range(128), key=distance)
    dlev_code = int(np.clip(round(dlev * 1e3 / blocks["dlev_lsb_mv"]), 0, 63))
    trim = int(np.clip(32 - round(blocks["offset_nominal_mv"] / blocks["trim_lsb_mv"]), 0, 63))
    return {"pi_code": code, "dlev": dlev_code, "trim_even": trim, "trim_odd": trim, "trim_err": trim,
            "lock_phase": lock, "dlev_v": dlev, "link": link, "peak": peak}


LOGIC_CASE = "lane_codes_0ppm"


def logic_codes(corner, blocks, pattern):
    """The lane's codes as the RTL finds them on the model at 0 ppm, each slicer at its nominal
    offset. The model's PI is ideal from code 0's measured phase; the chosen code's own phase is
    measured afterwards, and the model's lock is read against it."""
    from nyanza import model_bench, standin
    ideal = blocks["pi_phase"][0] + np.arange(128) * CK_PERIOD / 128
    offsets = {name: blocks["offset_nominal_mv"] * 1e-3 for name in standin.SLICERS}
    parameters = model_bench.stand_in_parameters(dict(blocks, pi_phase=ideal), offsets)
    try:
        result, _ = model_bench.run_logic(corner.folder / "logic", parameters, [LOGIC_CASE],
                                          jitter=False)[LOGIC_CASE]
    except model_bench.ModelBenchError as error:
        raise LaneError(str(error)) from error
    if not model_bench.locked(result):
        raise LaneError(f"the logic did not lock on the model at 0 ppm (state {result['state']}, "
                        f"cause {result['cause']})")
    model_choice = lane_codes(dict(blocks, pi_phase=ideal), pattern)

    code = int(result["pi_code"])
    blocks["pi_phase"] = {code: pi_window(corner, code, 2, "pi_code")[code]}
    codes = lane_codes(blocks, pattern)
    codes.update({name: int(result[name]) for name in ("dlev", "trim_even", "trim_odd", "trim_err")})
    codes["model_code"] = model_choice["pi_code"]
    codes["model_dlev"] = model_choice["dlev"]
    codes["ready_cycle"] = int(result["ready_cycle"])
    return codes


# the whole lane

def tx_mean():
    """Long-run mean of the transmitter: one PRBS period's, whatever the run's length."""
    return prbs.nrz_mean(prbs.prbs7(prbs.PRBS7_PERIOD), TX_AMPLITUDE)


def lane_sources(corner, bits, codes, bad_start=False):
    mean = tx_mean()
    points = prbs.nrz_pwl(bits, UI, TX_AMPLITUDE, TX_START, -TX_AMPLITUDE / 2 if bad_start else mean)
    lines = [f"Vtxp txp_s 0 {prbs.pwl_text(points, 0.5)}",
             f"Vtxn txn_s 0 {prbs.pwl_text(points, -0.5)}"]
    lines += clock_sources()

    lines += code_lines(corner, codes, ramp=True)
    lines += ["Vcal cal_en 0 0", pi_clock(corner)]
    return "\n".join(lines) + "\n"


def pi_clock(corner):
    """pi_clk rises with VDD and falls once, when the code is up."""
    return (f"Vpiclk pi_clk 0 pwl(0 0 {RAMP:.4g} {corner.vdd} {PI_CLOCK_FALL:.4g} {corner.vdd} "
            f"{PI_CLOCK_FALL + 50e-12:.4g} 0)")


CODE_WIDTHS = (("pi_code", 7), ("trim_even", 6), ("trim_odd", 6), ("trim_err", 6), ("dlev", 6))


def code_bits(corner, codes):
    """(net, level) of every code bit, each at VDD or 0."""
    return [(f"{name}{bit}", corner.vdd if codes[name] >> bit & 1 else 0)
            for name, width in CODE_WIDTHS for bit in range(width)]


def code_lines(corner, codes, ramp=False):
    """Static code sources at VDD or 0; with ramp they come up with the ramped VDD."""
    return [f"V{net} {net} 0 " + (f"pwl(0 0 {RAMP:.4g} {level})" if ramp else f"{level}")
            for net, level in code_bits(corner, codes)]


def _operating_point(corner, bench, name, codes, sinks):
    """Node voltages (and HBT temperatures) of a start-up deck, with each node's movement. ngspice's
    own search is tried first; where it fails (the bias block and slicers at ff) the deck is run
    from a supply ramp until it settles."""
    try:
        return _searched_point(corner, bench, name, codes, sinks)
    except sim.SimError:
        return _settled_point(corner, bench, name + "_settled", codes, sinks)


def _start_load(corner, codes, sinks, ramped):
    """The start-up deck's include: start (0 ramps the supplies from zero), codes and line sinks."""
    lines = [f".param start={0 if ramped else 1}"]
    lines += [f"V{net} {net} 0 pwl(0 {{{level}*start}} {RAMP:.4g} {level})" for net, level in code_bits(corner, codes)]
    lines += [f"Iload_{line} {line} 0 {current:.6g}" for line, current in sinks.items()]
    return "\n".join(lines) + "\n"


def _searched_point(corner, bench, name, codes, sinks):
    control = "\n".join([".control", "op", "print all > op.txt", ".endc"]) + "\n"
    folder, _ = corner.deck(bench, name, {"lane_start_load.inc": _start_load(corner, codes, sinks, False),
                                          "lane_start_control.inc": control})
    values = {}
    for line in (folder / "op.txt").read_text().splitlines():
        node, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            values[node.strip().lower()] = float(value.split()[0])
        except (ValueError, IndexError):
            raise LaneError(f"{folder / 'op.txt'}: unreadable line {line!r}") from None
    if not values:
        raise LaneError(f"{folder / 'op.txt'}: no node voltages")
    return values, {node: 0.0 for node in values}


def _settled_point(corner, bench, name, codes, sinks):
    control = "\n".join([
        ".options klu",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        f"tran {SETTLE_STEP:.4g} {SETTLE_TIME:.4g} {SETTLE_TIME - SETTLE_CHECK:.4g} {SETTLE_STEP:.4g} uic",
        "wrdata settled.txt all",
        ".endc"]) + "\n"
    folder, _ = corner.deck(bench, name, {"lane_start_load.inc": _start_load(corner, codes, sinks, True),
                                          "lane_start_control.inc": control})
    path = folder / "settled.txt"
    names = path.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(names) or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise LaneError(f"{path}: unreadable record of the settled deck")
    values, spread = {}, {}
    # 'all' writes the time scale again among the vectors
    for key, trace in zip(names, table.T):
        if key == "time" or "#" in key:
            continue
        node = (key[2:-1] if key.startswith("v(") else key).lower()
        values[node] = float(trace[-1])
        spread[node] = float(np.ptp(trace))
    return values, spread


def start_values(corner, codes, line_currents, name, clock_deck=True):
    """Hold values from operating points of the bias block loaded as in the lane. The front end
    and slicers are in one deck and the PI and clock buffers in another, since the two find no
    operating point together. In the first, each line also carries line_currents, the current
    that the running lane draws from it beyond that deck's own load."""
    front, front_spread = _operating_point(corner, "lane_start.sp", name, codes, line_currents)
    # the PI's input bias depends on its own line alone, which its deck loads in full
    clock, clock_spread = (_operating_point(corner, "lane_start_pi.sp", name + "_pi", codes, {})
                           if clock_deck else ({}, {}))

    # nets of the lane only, and the thermal nodes of its HBTs; other inner nodes stay free
    nets = lane_nets(corner)
    hbts = {path for path, kind, _ in lane_devices(corner)[0] if kind == "hbt"}
    held = {}
    for node, volts in front.items():
        lane_node = "xlane." + node
        thermal = node.endswith(".t") and lane_node[:-2] in hbts
        if node in BIAS_LINES or node in FRONT_NETS or (
                node.startswith(FRONT_BLOCKS) and (lane_node in nets or thermal)):
            held[lane_node] = volts
    for node in PI_HELD_NODES:
        if node in clock:
            held["xlane." + node] = clock[node]
    wanted = BIAS_LINES + FRONT_NETS + (PI_HELD_NODES if clock_deck else ())
    missing = [node for node in wanted if "xlane." + node not in held]
    if missing:
        raise LaneError(f"start-up operating points have no {', '.join(missing)}")
    spread = dict(front_spread, **clock_spread)
    moving = []
    for node in held:
        thermal = node.endswith(".t")
        move = spread[node[len("xlane."):]]
        if move > (SETTLE_TOLERANCE_KELVIN if thermal else SETTLE_TOLERANCE):
            moving.append(f"{node} ({1e3 * move:.2f} {'mK' if thermal else 'mV'})")
    if moving:
        raise LaneError(f"{name}: held nodes still move over the last {SETTLE_CHECK * 1e9:.0f} ns "
                        f"of the start-up run: {', '.join(moving[:5])}")
    return held, (front["padp"], front["padn"])


def start_text(corner, held, pad_levels, mean=None, kicks=True):
    """Board capacitor levels, start-up holds and divider kicks. mean is the transmitter's level
    before its first bit, which the board capacitors hold."""
    mean = tx_mean() if mean is None else mean
    lines = [f".param pad_level={0.5 * (pad_levels[0] + pad_levels[1]):.6g}",
             f".param board_p={0.5 * mean - pad_levels[0]:.6g}",
             f".param board_n={-0.5 * mean - pad_levels[1]:.6g}",
             f"Vhold hold 0 pwl(0 1 {HOLD_END[0]:.4g} 1 {HOLD_END[1]:.4g} 0)"]
    # a hold pulls its node to the operating point, scaled with VCC while it ramps
    for index, (node, volts) in enumerate(sorted(held.items())):
        lines.append(f"Bhold{index} {node} 0 I={HOLD_SIEMENS:g}*v(hold)*(v({node})-{volts / corner.vcc:.8g}*v(vcc))")
    if kicks:
        lines += kick_lines()
    return "\n".join(lines) + "\n"


def kick_lines():
    """Noise starts a divider in silicon; a short current does it here."""
    return [f"Ikick{index} 0 {node} pulse(0 {KICK_AMPS:g} {start:.4g} 10p 10p 100p 1)"
            for index, (node, start) in enumerate(KICKS)]


def transient(corner, bench, name, files, control_file, control, steps=LANE_STEPS):
    """Run a power-up transient deck; control(step) gives the text of its control file. A run that
    stops on a time step too small or logs a singular matrix is made again at the next step.
    Returns the folder and the step."""
    for step in steps:
        try:
            folder, _ = corner.deck(bench, name, dict(files, **{control_file: control(step)}))
            return folder, step
        except sim.SimError as error:
            if step == steps[-1] or not any(sign in str(error).lower() for sign in RETRIED):
                raise
    raise LaneError("unreachable")


def lane_control(stop, vectors, groups=(), step=MAX_STEP):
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


# The dividers run from 6 ns, and the demux latches' references settle by about 7 ns, so the
# lines carry their running load from then. Average currents need no finer step than 10 ps.
LOADS_WINDOW = (7.3e-9, 7.9e-9)
LOADS_STEPS = (10e-12, FALLBACK_STEP)
# blocks of the lane that the front deck carries without the slicers, which load the clock
# buffers and stay; and the lines whose load that deck gives
FRONT_INSTANCES = ("xbias", "xterm", "xctle")
FRONT_LINES = ("vb_ctle", "vb_pair", "vb_odd")


def clock_side_text(corner, codes, lines):
    """lane_loads.inc: the lane's subcircuit less its bias block, termination and CTLE, on ideal
    lines at the given values."""
    ports, body = netlist.parse_subckts((ROOT / "analog" / "rx_lane.sp").read_text())["rx_lane"]
    kept = [line for line in body if line.split()[0].lower() not in FRONT_INSTANCES]
    inner = ports + list(BIAS_LINES) + ["fp", "fn"]
    text = [".subckt rx_lane_clock " + " ".join(inner)] + kept + [".ends rx_lane_clock"]
    text.append("Xlane " + " ".join("0" if port == "vss" else port for port in inner) + " rx_lane_clock")
    ramped = {f"Vline_{line} {line}": lines[line] for line in BIAS_LINES}
    # slicer inputs held apart near the CTLE's output level, so every slicer decides one way
    ramped.update({"Vfp fp": corner.vcc - 0.2, "Vfn fn": corner.vcc - 0.3})
    text += [f"{source} 0 pwl(0 0 {RAMP:.4g} {volts:.9g})" for source, volts in ramped.items()]
    text += clock_sources() + code_lines(corner, codes, ramp=True) + ["Vcal cal_en 0 0", pi_clock(corner)]
    text += kick_lines()
    return "\n".join(text) + "\n"


def line_loads(corner, codes, lines):
    """Current that the lane's running clock side draws from each line, with the lines on ideal
    sources: the lane's own start, clocks and kicks, past both dividers' start. This costs about
    half a run of the whole lane with its front end."""
    start, stop = LOADS_WINDOW

    def control(step):
        lines = [".options klu", ".control", f"tran {step:.4g} {stop + 0.1e-9:.4g} 0 {step:.4g} uic"]
        lines += [f"meas tran {line} avg i(vline_{line}) from={start:.4g} to={stop:.4g}" for line in BIAS_LINES]
        lines += ["print " + " ".join(BIAS_LINES) + " > loads.txt", ".endc"]
        return "\n".join(lines) + "\n"

    folder, _ = transient(corner, "lane_loads.sp", "lane_loads",
                          {"lane_loads.inc": clock_side_text(corner, codes, lines)},
                          "lane_loads_control.inc", control, LOADS_STEPS)
    values = sim.parse_figures((folder / "loads.txt").read_text())
    missing = [line for line in BIAS_LINES if line not in values]
    if missing:
        raise LaneError(f"{folder / 'loads.txt'}: no current for {', '.join(missing)}")
    return {line: 0.0 if line in FRONT_LINES else -values[line] for line in BIAS_LINES}


def prepare_start(corner, codes, start):
    """Hold values from the loaded operating points. start holds the first values (nominal codes,
    no line load); the clock side's load on each line then comes from line_loads at those values."""
    held, _ = start
    currents = line_loads(corner, codes, {line: held[f"xlane.{line}"] for line in BIAS_LINES})
    loaded, pads = start_values(corner, codes, currents, "lane_start", clock_deck=False)
    # the PI's input bias depends on no code, so its values from the first deck stand
    loaded.update({node: volts for node, volts in held.items() if node[len("xlane."):] in PI_HELD_NODES})
    return loaded, pads, currents


def run_lane(corner, bits, codes, held, pads, nets, name="lane"):
    """The whole lane from power-up: signals in one record, every device net in the SOA records."""
    stop = TX_START + LANE_UI * UI + 2e-12
    groups = [[f"v({net})" for net in nets[index:index + SOA_GROUP]] for index in range(0, len(nets), SOA_GROUP)]
    folder, step = transient(corner, "lane.sp", name, {
        "lane_sources.inc": lane_sources(corner, bits, codes),
        "lane_start.inc": start_text(corner, held, pads)},
        "lane_control.inc", lambda step: lane_control(stop, LANE_VECTORS, groups, step))
    data = measure.read_wrdata(folder / "lane.txt")
    records = {"time": data["time"]}
    for index in range(len(groups)):
        part = measure.read_wrdata(folder / f"soa{index}.txt")
        if part["time"].shape != data["time"].shape or not np.array_equal(part["time"], data["time"]):
            raise LaneError(f"soa{index}.txt is not on the run's time axis")
        records.update(part)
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
    odd = crossings(t, data["v(xlane.ckbp)"] - data["v(xlane.ckbn)"]) + aperture
    instants = np.sort(np.concatenate([even, odd]))
    instants = instants[(instants > t[0]) & (instants < t[-1])]
    return instants, measure.sample(t, vin, instants), vin


def _lane_netlist(corner):
    text = "\n".join([corner.cells] + [(ROOT / "analog" / f"{level}.sp").read_text()
                                         for level in ("cml_div2", "cml_demux2", "cmos_demux2",
                                                       "cmos_div2", "rx_lane")])
    subckts = netlist.parse_subckts(text)
    top = netlist.logical_lines((ROOT / "benches" / "lane.sp").read_text())
    return top, subckts


def lane_devices(corner):
    """Every kit device of the lane with the nets of its terminals."""
    top, subckts = _lane_netlist(corner)
    devices = netlist.flatten(top, subckts)
    nets = sorted({net for _, _, terms in devices for net in terms.values() if net != "0"})
    return devices, nets


def lane_nets(corner):
    """Every net of the lane that a kit cell touches."""
    top, subckts = _lane_netlist(corner)
    return netlist.leaf_nets(top, subckts) - {"0"}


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
    aperture = blocks["aperture_ps"] * 1e-12
    result = []
    for name in ("a", "b"):
        edges = crossings(t, data[f"v(xlane.ck{name}p)"] - data[f"v(xlane.ck{name}n)"]) + aperture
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
    try:
        corner = Corner.standalone(args.corner) if args.corner else Corner.from_environment()
        blocks = block_runs(corner, whole_pi_table=False)
        pattern = prbs.prbs7(prbs.PRBS7_PERIOD)
        codes = logic_codes(corner, blocks, pattern)
        bits = prbs.prbs7(LANE_UI)
        held, pads, currents = prepare_start(corner, codes, blocks["start"])
        devices, nets = lane_devices(corner)
        _, data, records, step = run_lane(corner, bits, codes, held, pads, nets)
        figures, bad, drift, window = evaluate(corner, blocks, codes, bits, data, records, devices)
        if args.plot:
            plot_eye(data, codes, window, figures, corner, args.plot)
    except (LaneError, sim.SimError, ValueError, OSError) as error:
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

"""Power-up start of the lane's decks: start-up operating points, holds, divider kicks and line loads."""

import numpy as np

from nyanza import netlist, sim, sources
from nyanza.corner import RunError
from nyanza.sources import RAMP

ROOT = sim.ROOT

# start-up decks: run from a supply ramp until they settle
SETTLE_TIME = 5e-6
SETTLE_CHECK = 0.2e-6
SETTLE_STEP = 1e-9
# At ff the front end's deck with the extracted slicer pair met the HBT's temperature-limit trap
# at 1.28 us with a 1 ns step, with either solver, and ran through at 0.7 ns. A start-up deck
# that stops so is made again at the smaller step.
SETTLE_STEPS = (SETTLE_STEP, 0.7e-9)
SETTLE_TOLERANCE = 0.3e-3
# An HBT's thermal node reads kelvin. It may move by what shifts a Vbe by the voltage tolerance
# (about -1.5 mV/K): at ff the slicers' latches still warmed by 1 to 4 mK over the last 0.2 us.
SETTLE_TOLERANCE_KELVIN = SETTLE_TOLERANCE / 1.5e-3

# holds, kicks and the lane's time step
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
# Every lane run at tt so far met that trap at 5 ps and ran through at 4 ps (the sign-off runs of
# d738df5 and the lane bench on 75a6bcd), so the whole lane starts there at tt and skips a
# failed run of about 11 CPU minutes. ff met it too once the PI had its strong row levels
# (the sign-off run of the benches on af04059).
FIRST_STEP = {"tt": FALLBACK_STEP, "ff": FALLBACK_STEP}


def lane_steps(corner):
    """Steps for the whole lane's transient at the corner, the first one tried first."""
    first = FIRST_STEP.get(corner.name, MAX_STEP)
    return tuple(step for step in LANE_STEPS if step <= first)
BIAS_LINES = tuple(sim.BIAS_LINES)
# Everything of the bias block, front end and slicers is held, their HBTs' thermal nodes too:
# the termination's centre tap, the CTLE's 100 kohm select lines and the slicers' DAC
# cascodes all charge over nanoseconds, and every HBT warms with a 5 ns time constant.
FRONT_BLOCKS = ("xbias.", "xterm.", "xctle.", "xpair.", "xodd.")
FRONT_NETS = ("inp", "inn", "fp", "fn")
# the PI's input bias, and its cell reference and tail gate, which charge slowly from their mirrors
PI_HELD_NODES = ("xpi.cmi", "xpi.cmq", "xpi.bip", "xpi.bin", "xpi.bqp", "xpi.bqn",
                 "xpi.vref", "xpi.ng", "xpi.nr")


def _start_load(corner, codes, sinks):
    """The start-up deck's include: codes ramped from zero with the supplies, and line sinks."""
    lines = [f"V{net} {net} 0 pwl(0 0 {RAMP:.4g} {level})" for net, level in sources.code_bits(corner, codes)]
    lines += [f"Iload_{line} {line} 0 {current:.6g}" for line, current in sinks.items()]
    return "\n".join(lines) + "\n"


def read_print(path):
    """{name: value} from an ngspice print to a file, names in lower case."""
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        node, equals, value = line.partition("=")
        try:
            if not equals or not node.strip():
                raise ValueError
            values[node.strip().lower()] = float(value.split()[0])
            if not np.isfinite(values[node.strip().lower()]):
                raise ValueError
        except (ValueError, IndexError):
            raise RunError(f"{path}: unreadable line {line!r}") from None
    if not values:
        raise RunError(f"{path}: no values")
    return values


def _settle_control(step):
    return "\n".join([
        ".options klu",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        f"tran {SETTLE_STEP:.4g} {SETTLE_TIME:.4g} {SETTLE_TIME - SETTLE_CHECK:.4g} {step:.4g} uic",
        "wrdata settled.txt all",
        ".endc"]) + "\n"


def _settled_point(corner, bench, name, codes, sinks):
    folder, _ = transient(corner, bench, name, {"lane_start_load.inc": _start_load(corner, codes, sinks)},
                          "lane_start_control.inc", _settle_control, SETTLE_STEPS)
    path = folder / "settled.txt"
    names = path.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(names) or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise RunError(f"{path}: unreadable record of the settled deck")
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
    # ngspice's own search fails on the front end's deck at ff and ss_cold, after about 2.3 CPU
    # minutes of stepping, so that deck always runs from a supply ramp until it settles (0.6 CPU
    # minutes).
    front, front_spread = _settled_point(corner, "lane_start.sp", name, codes, line_currents)
    # The PI's deck runs from the ramp as well. Only there does pi_clk fall and load the code,
    # where a search leaves the flops in either state, and the search's first Newton pass logs
    # a singular matrix at some corners.
    clock, clock_spread = (_settled_point(corner, "lane_start_pi.sp", name + "_pi", codes, {})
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
        raise RunError(f"start-up operating points have no {', '.join(missing)}")
    spread = dict(front_spread, **clock_spread)
    moving = []
    for node in held:
        thermal = node.endswith(".t")
        move = spread[node[len("xlane."):]]
        if move > (SETTLE_TOLERANCE_KELVIN if thermal else SETTLE_TOLERANCE):
            moving.append(f"{node} ({1e3 * move:.2f} {'mK' if thermal else 'mV'})")
    if moving:
        raise RunError(f"{name}: held nodes still move over the last {SETTLE_CHECK * 1e9:.0f} ns "
                        f"of the start-up run: {', '.join(moving[:5])}")
    return held, (front["padp"], front["padn"])


def start_text(corner, held, pad_levels, mean=None, kicks=True, hold_pads=False):
    """Board capacitor levels, start-up holds and divider kicks. mean is the transmitter's level
    before its first bit, which the board capacitors hold. hold_pads holds the pads at their own
    level from the first instant: the channel's shunt capacitors start at the pad level, so pads
    that ramp with VCC send a wave of about 1 V down the channel, which took most of the
    front-end runs' CPU time at ss_cold."""
    mean = sources.tx_mean() if mean is None else mean
    lines = [f".param pad_level={0.5 * (pad_levels[0] + pad_levels[1]):.6g}",
             f".param board_p={0.5 * mean - pad_levels[0]:.6g}",
             f".param board_n={-0.5 * mean - pad_levels[1]:.6g}",
             f"Vhold hold 0 pwl(0 1 {HOLD_END[0]:.4g} 1 {HOLD_END[1]:.4g} 0)"]
    # a hold pulls its node to the operating point, scaled with VCC while it ramps
    for index, (node, volts) in enumerate(sorted(held.items())):
        lines.append(f"Bhold{index} {node} 0 I={HOLD_SIEMENS:g}*v(hold)*(v({node})-{volts / corner.vcc:.8g}*v(vcc))")
    if kicks:
        lines += kick_lines()
    if hold_pads:
        lines.append(f".ic v(padp)={pad_levels[0]:.8g} v(padn)={pad_levels[1]:.8g}")
        lines += [f"Bhold_{pad} {pad} 0 I={HOLD_SIEMENS:g}*v(hold)*(v({pad})-{level:.8g})"
                  for pad, level in zip(("padp", "padn"), pad_levels)]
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
    raise RunError("unreachable")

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
    text += sources.clock_sources() + sources.code_lines(corner, codes, ramp=True)
    text += ["Vcal cal_en 0 0", sources.pi_clock(corner)]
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
        raise RunError(f"{folder / 'loads.txt'}: no current for {', '.join(missing)}")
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

# the lane's netlist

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

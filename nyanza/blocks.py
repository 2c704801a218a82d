"""Block runs at one corner: front end, slicer, PI phases and clock buffers, for the model and the lane."""

import numpy as np

from nyanza import measure, model, pi_table, power_up, prbs, slicer_model, sources
from nyanza.corner import CpuTimer, RunError, figures

CK_PERIOD = model.CK_PERIOD

# front-end step: after the holds let go, and long enough for the pulse's tail
FRONTEND_STEP = 6e-9
FRONTEND_RECORD = 10e-9
PI_FIGURES = ("inl_ps", "largest_step_lsb", "smallest_step_lsb", "boundary_ps")
SLICER_FIGURES = ("offset_nominal_mv", "trim_lsb_mv", "dlev_lsb_mv", "aperture_ps", "aperture_odd_ps")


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
                       + sources.code_lines(corner, sources.NOMINAL_CODES, ramp=True)) + "\n"
    front = {node[len("xlane."):]: volts for node, volts in held.items()
             if node[len("xlane."):] not in power_up.PI_HELD_NODES}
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

    folder, _ = power_up.transient(corner, "lane_frontend.sp", name, {
        "frontend_source.inc": source,
        "frontend_start.inc": power_up.start_text(corner, front, pads, mean=mean, kicks=False,
                                                  hold_pads=True)},
        "frontend_control.inc", control)
    data = measure.read_wrdata(folder / "frontend.txt")
    grid = np.arange(0.0, FRONTEND_RECORD, 1e-12)
    step = np.interp(grid + FRONTEND_STEP, data["time"], data["vin"])
    return grid, step


def frontend_pair(corner, held, pads, symmetric=False, timer=None):
    """Pulses at 800 and 400 mVppd on one time axis. By default the half swing starts from the
    full swing's low level: the board capacitors take up the difference, and the start-up
    transient stays that of the 800 mVppd run (started from its own low level, the run took 10
    CPU minutes at ss, stepping below 1 fs through the supply ramp). symmetric puts the board
    capacitors at the pattern's mean, so each step swings about zero."""
    amplitude = sources.TX_AMPLITUDE
    if symmetric:
        full, half = {"mean": 0.0}, {"low": -amplitude / 4, "mean": 0.0}
    else:
        full, half = {}, {"low": -amplitude / 2}
    t, step = frontend(corner, amplitude, "frontend_800", held, pads, **full)
    if timer:
        timer.lap("frontend_800")
    half_t, half_step = frontend(corner, amplitude / 2, "frontend_400", held, pads, **half)
    if timer:
        timer.lap("frontend_400")
    if not np.array_equal(t, half_t):
        raise RunError("the 400 mVppd front-end run is not on the 800 mVppd run's time axis")
    return t, model.pulse_from_step(t, step), model.pulse_from_step(t, half_step)


def linearity_pct(pulse, half_pulse):
    """Largest gap between the pulse and twice the half-swing pulse, against the pulse's peak."""
    pulse = np.asarray(pulse, float)
    half_pulse = np.asarray(half_pulse, float)
    if pulse.shape != half_pulse.shape or pulse.size == 0 or not np.all(np.isfinite(pulse + half_pulse)):
        raise RunError("the 800 and 400 mVppd pulses are not on one time axis")
    peak = np.abs(pulse).max()
    if peak == 0:
        raise RunError("the 800 mVppd pulse is flat")
    return 100 * np.abs(pulse - 2 * half_pulse).max() / peak


def pi_phases(folder, first, count):
    """{code: phase} from a PI phase run's table, codes first to first+count-1 modulo 128."""
    path = folder / "pi_phase.txt"
    table = np.loadtxt(path, ndmin=2)
    expected = [(first + index) % 128 for index in range(count)]
    if table.shape != (count, 2) or [int(round(code)) for code in table[:, 0]] != expected:
        raise RunError(f"{path}: not the table of codes {expected[0]} to {expected[-1]}")
    return {code: phase * 1e-12 for code, phase in zip(expected, table[:, 1])}


def pi_window(corner, first, count, name):
    """Settled PI phases of count codes from first, by the PI phase bench cut to those codes."""
    folder, _ = corner.deck("pi_phase.sp", name, params={"first": first % 128, "count": count})
    return pi_phases(folder, first % 128, count)


def pi_phase_table(corner):
    """The PI's phase of every code, from one quadrant and the codes on both sides of every
    quadrant boundary, with its INL and largest and smallest steps."""
    result = pi_table.measure(corner)
    table = {code: float(phase) for code, phase in enumerate(result["pi_phase"])}
    return table, {name: result[name] for name in PI_FIGURES}


def block_runs(corner, whole_pi_table=False, half_swing=False):
    """Block runs at the corner. pi_phase maps each measured code to its phase: every code with
    whole_pi_table, else code 0 alone, and the lane measures its chosen code later. half_swing
    adds the front end at 400 mVppd and the linearity between the two runs. blocks["cpu"] holds
    each run's CPU seconds."""
    blocks = {}
    timer = CpuTimer()
    held, pads = power_up.start_values(corner, sources.NOMINAL_CODES, {}, "frontend_start")
    blocks["start"] = (held, pads)
    timer.lap("start")
    if half_swing:
        t, pulse, half_pulse = frontend_pair(corner, held, pads, timer=timer)
        blocks["linearity_pct"] = linearity_pct(pulse, half_pulse)
    else:
        t, step = frontend(corner, sources.TX_AMPLITUDE, "frontend_800", held, pads)
        pulse = model.pulse_from_step(t, step)
        timer.lap("frontend_800")
    blocks["pulse"] = (t, pulse)

    slicer = slicer_model.measure(corner)
    blocks.update({name: slicer[name] for name in SLICER_FIGURES})
    print(f"slicer_model_bias_held = {int(slicer['bias_held'])}")
    timer.lap("slicer_model")

    if whole_pi_table:
        blocks["pi_phase"], pi_figures = pi_phase_table(corner)
        blocks.update(pi_figures)
        timer.lap("pi_table")
    else:
        blocks["pi_phase"] = {0: pi_window(corner, 0, 2, "pi_origin")[0]}
        timer.lap("pi_origin")

    _, log = corner.deck("clkbuf.sp", "clkbuf")
    blocks.update(figures(log, ["a_delay_ps", "b_rise_delay_ps"]))
    timer.lap("clkbuf")
    blocks["cpu"] = timer.steps
    return blocks


# one time reference
# The bench's I clock crosses zero rising at every whole CK period, t = k CK_PERIOD, in the
# lane deck and in the PI's phase bench alike, so the PI's table gives the PI output's
# crossing directly on the lane's time axis.

def sampling_instants(blocks, code):
    """Even and odd sampling instants of one code within a CK period, on the bench time axis:
    the PI's output crossing, the buffer's delay and the slicer's aperture. The even slicers sample
    on buffer a rising at the PI's rising crossing, the odd slicer on buffer b rising at the PI's
    falling crossing, half a period later. The drawn pair and the odd slicer have apertures of their own."""
    base = blocks["pi_phase"][code]
    even = base + (blocks["a_delay_ps"] + blocks["aperture_ps"]) * 1e-12
    odd = base + CK_PERIOD / 2 + (blocks["b_rise_delay_ps"] + blocks["aperture_odd_ps"]) * 1e-12
    return even % CK_PERIOD, odd % CK_PERIOD

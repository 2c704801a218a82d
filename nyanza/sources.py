"""Bench sources that the lane's decks share: transmitter, quadrature clocks, codes and pi_clk."""

from nyanza import model, prbs

CK_PERIOD = model.CK_PERIOD
TX_AMPLITUDE = 1.6          # open-circuit differential, 800 mVppd into a matched load
TX_START = 0.2e-9
CLOCK_AMPLITUDE = 1.6

# supply ramp of every power-up deck
RAMP = 1e-9
PI_CLOCK_FALL = 2e-9        # the PI takes its code once the supplies are up

NOMINAL_CODES = {"pi_code": 0, "dlev": 0, "trim_even": 32, "trim_odd": 32, "trim_err": 32}
CODE_WIDTHS = (("pi_code", 7), ("trim_even", 6), ("trim_odd", 6), ("trim_err", 6), ("dlev", 6))


def tx_mean():
    """Long-run mean of the transmitter: one PRBS period's, whatever the run's length."""
    return prbs.nrz_mean(prbs.prbs7(prbs.PRBS7_PERIOD), TX_AMPLITUDE)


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


def pi_clock(corner):
    """pi_clk rises with VDD and falls once, when the code is up."""
    return (f"Vpiclk pi_clk 0 pwl(0 0 {RAMP:.4g} {corner.vdd} {PI_CLOCK_FALL:.4g} {corner.vdd} "
            f"{PI_CLOCK_FALL + 50e-12:.4g} 0)")


def code_bits(corner, codes):
    """(net, level) of every code bit, each at VDD or 0."""
    return [(f"{name}{bit}", corner.vdd if codes[name] >> bit & 1 else 0)
            for name, width in CODE_WIDTHS for bit in range(width)]


def code_lines(corner, codes, ramp=False):
    """Static code sources at VDD or 0; with ramp they come up with the ramped VDD."""
    return [f"V{net} {net} 0 " + (f"pwl(0 0 {RAMP:.4g} {level})" if ramp else f"{level}")
            for net, level in code_bits(corner, codes)]

"""Writes channel/channel.sp, the RLGC ladder of the board channel."""

import math
import pathlib
import sys

import numpy as np
from scipy.optimize import least_squares, nnls

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nyanza.channel import Trace, model_s21  # noqa: E402

OUTPUT = ROOT / "channel" / "channel.sp"

SECTION_DELAY = 10e-12
FIT_BAND = (1e6, 16e9)
FIT_POINTS = 300
SKIN_POLES = 6
DIELECTRIC_POLES = 4
LUMP_FREQUENCY = 15e9
LONGEST_PERIOD = 16
REACTANCE_ROLLOFF = 5e9


def section_count(trace):
    halves = math.ceil(trace.delay / (2 * SECTION_DELAY))
    return 2 * halves


def bloch_factors(freq, inductance, mutual, capacitance):
    """Scale of the loss terms that makes a lumped section attenuate like the line.

    The factors come from the phase that the lossless coupled ladder itself
    gives, and they stay within 1 % of unity below 5 GHz.
    """
    omega2 = (2 * np.pi * freq) ** 2
    self_l = inductance - 2 * mutual
    cosine = (2 - omega2 * capacitance * self_l) / (2 + 2 * omega2 * capacitance * mutual)
    theta = np.arccos(np.clip(cosine, -1, 1))
    shrink = np.sin(theta) / theta
    swell = 1 + omega2 * mutual * capacitance
    return swell * shrink, swell ** 2 * shrink


def _pole_search(columns, target, weight_im, start):
    """Poles that minimise the worst error of a non-negative least-squares fit."""

    def solve(log_poles):
        matrix = columns(np.exp(log_poles))
        stacked = np.vstack([matrix.real, matrix.imag * weight_im[:, None]])
        goal = np.concatenate([target.real, target.imag * weight_im])
        coefficients, _ = nnls(stacked, goal)
        return coefficients, stacked @ coefficients - goal

    def residual(log_poles):
        error = solve(log_poles)[1]
        return error * (1 + 10 * (np.abs(error) / np.abs(error).max()) ** 4)

    log_poles = least_squares(residual, np.log(2 * np.pi * start)).x
    return np.exp(log_poles), solve(log_poles)[0]


def fit_sections(trace, sections):
    """Element values of one section, fitted to the line model over FIT_BAND."""
    length = trace.length / sections
    freq = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), FIT_POINTS)
    s = 2j * np.pi * freq
    z, y = trace.zy(freq)

    # Coupling each inductor to its neighbours by a twelfth of the section
    # inductance cancels the lumped ladder's cubic phase error, which would
    # otherwise add about 0.25 rad at 5 GHz over this line.
    inductance = trace.l_ext * length
    mutual = inductance / 12
    capacitance = y[-1].imag / (2 * np.pi * freq[-1]) * length
    series_factor, shunt_factor = bloch_factors(freq, inductance, mutual, capacitance)

    # targets, scaled to nepers and radians of the whole line
    to_series = sections / (2 * trace.z0)
    to_shunt = sections * trace.z0 / 2
    skin = (z - s * trace.l_ext - trace.r_dc) * length * series_factor * to_series
    shunt = (s * capacitance + (y * length - s * capacitance) * shunt_factor) * to_shunt

    # Skin: extra inductance and parallel R-L pairs. Its reactance counts less
    # above 5 GHz, because no R-L network follows the Bloch scaling of both the
    # resistance and the reactance there, and the loss matters more.
    lo, hi = np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1])
    skin_poles, skin_values = _pole_search(
        lambda poles: np.array([s] + [s / (s + pole) for pole in poles]).T * to_series,
        skin, 1 / (1 + (freq / REACTANCE_ROLLOFF) ** 2),
        np.logspace(lo + 0.4, hi + 0.3, SKIN_POLES))

    # dielectric: shunt capacitor and series R-C branches
    shunt_poles, shunt_values = _pole_search(
        lambda poles: np.array([s] + [s / (1 + s / pole) for pole in poles]).T * to_shunt,
        shunt, np.ones(len(freq)),
        np.logspace(lo + 1, hi + 0.5, DIELECTRIC_POLES))

    pairs = sorted((pole, r) for pole, r in zip(skin_poles, skin_values[1:]) if r > 0)
    branches = sorted((pole, c) for pole, c in zip(shunt_poles, shunt_values[1:]) if c > 0)
    return {
        "sections": sections,
        "inductance": inductance + skin_values[0],
        "mutual": mutual,
        "capacitance": shunt_values[0],
        "r_dc": trace.r_dc * length,
        "skin": [(r, r / pole) for pole, r in pairs],
        "dielectric": [(c, 1 / (pole * c)) for pole, c in branches],
    }


def lump_period(size, largest):
    """Longest power-of-two repeat whose lumped branch is no larger than `largest`."""
    period = 1
    while period < LONGEST_PERIOD and 2 * period * size <= largest:
        period *= 2
    return period


def periods(fit):
    """Repeat of each branch along the ladder, judged by its size at 15 GHz.

    A branch that is small at 15 GHz is put in one section out of several, with
    its value multiplied to match, so long as the lumped branch is no larger than
    the largest branch present in every section. That keeps the ladder's periodic
    ripple out of the band.
    """
    s = 2j * np.pi * LUMP_FREQUENCY
    skin = [abs(r * s * l / (r + s * l)) for r, l in fit["skin"]]
    shunt = [abs(s * c / (1 + s * r * c)) for c, r in fit["dielectric"]]
    return ([lump_period(size, max(skin)) for size in skin],
            lump_period(fit["r_dc"], max(skin)),
            [lump_period(size, max(shunt)) for size in shunt])


def spread(count, period, offset, weights=None):
    """Members of a repeat and the factor on each member that keeps the total exact."""
    weights = np.ones(count) if weights is None else np.asarray(weights)
    members = [index for index in range(count) if (index + offset) % period == 0]
    return members, weights.sum() / weights[members].sum()


def half_line(prefix, near, far, fit, plan):
    """Netlist lines of one half of one side, from node `near` to node `far`."""
    count = fit["sections"] // 2
    skin_periods, dc_period, shunt_periods = plan
    self_l = fit["inductance"] - 2 * fit["mutual"]

    # An end inductor has a neighbour on one side only, so it takes back the
    # missing mutual in its own value.
    end_l = self_l + fit["mutual"]
    nodes = [near] + [f"{prefix}{index}" for index in range(1, count)] + [far]
    node_weights = np.ones(count + 1)
    node_weights[[0, -1]] = 0.5

    series = [[] for _ in range(count)]
    members, factor = spread(count, dc_period, 0)
    for index in members:
        series[index].append(("R", fit["r_dc"] * factor, None))
    for pole, ((r, l), period) in enumerate(zip(fit["skin"], skin_periods)):
        members, factor = spread(count, period, pole)
        for index in members:
            series[index].append(("RL", r * factor, l * factor))

    shunt = [[] for _ in range(count + 1)]
    for pole, ((c, r), period) in enumerate(zip(fit["dielectric"], shunt_periods)):
        members, factor = spread(count + 1, period, pole, node_weights)
        for index in members:
            shunt[index].append((c * factor * node_weights[index], r / (factor * node_weights[index])))

    lines = []
    for index in range(count):
        inductor = f"L{prefix}{index + 1}"
        value = end_l if index in (0, count - 1) else self_l
        chain = [f"{prefix}{index + 1}_{step}" for step in range(len(series[index]))]
        chain.append(nodes[index + 1])
        lines.append(f"{inductor} {nodes[index]} {chain[0]} {value:.6g}")
        for step, (kind, r, l) in enumerate(series[index]):
            name = f"{prefix}{index + 1}_{step}"
            lines.append(f"R{name} {chain[step]} {chain[step + 1]} {r:.6g}")
            if kind == "RL":
                lines.append(f"L{name} {chain[step]} {chain[step + 1]} {l:.6g}")
    for index in range(count - 1):
        left, right = f"L{prefix}{index + 1}", f"L{prefix}{index + 2}"
        left_l = end_l if index == 0 else self_l
        right_l = end_l if index + 1 == count - 1 else self_l
        coupling = fit["mutual"] / math.sqrt(left_l * right_l)
        lines.append(f"K{prefix}{index + 1} {left} {right} {coupling:.6g}")
    for index, node in enumerate(nodes):
        lines.append(f"C{prefix}{index} {node} 0 {fit['capacitance'] * node_weights[index]:.6g} ic={{level}}")
        for branch, (c, r) in enumerate(shunt[index]):
            inner = f"{prefix}{index}d{branch}"
            lines.append(f"C{inner} {node} {inner} {c:.6g} ic={{level}}")
            lines.append(f"R{inner} {inner} 0 {r:.6g}")
    return lines


def netlist(trace):
    sections = section_count(trace)
    fit = fit_sections(trace, sections)
    plan = periods(fit)
    first = half_line("a", "near", "conn_a", fit, plan)
    second = half_line("b", "conn_b", "far", fit, plan)
    connector = [
        f"Lconn_a conn_a conn_m {trace.connector_l / 2:.6g}",
        f"Cconn conn_m 0 {trace.connector_c:.6g} ic={{level}}",
        f"Lconn_b conn_m conn_b {trace.connector_l / 2:.6g}",
    ]
    loss = -20 * math.log10(abs(model_s21(trace, [5.12e9])[0]))
    head = [
        "* Board channel: generated by channel/generate.py, do not edit",
        f"* FR4 stripline {trace.length * 1e3:.1f} mm a side, {trace.z0:g} ohm, "
        f"connector half way, model loss {loss:.2f} dB at 5.12 GHz",
        f"* {sections} sections of {trace.delay / sections * 1e12:.2f} ps, "
        f"neighbouring inductors coupled, {len(fit['skin'])} skin and "
        f"{len(fit['dielectric'])} dielectric branches",
        f"* R_dc {trace.r_dc:.2f} ohm/m, R_s {trace.r_skin * 1e3:.2f} mohm/m/rtHz, "
        f"Dk {trace.dk:g}, tan delta {trace.tan_delta:g} at {trace.f_ref / 1e9:g} GHz",
        "",
        "* Each inductor couples to its neighbours only, and indverbosity=1 stops ngspice",
        "* listing every chain as an incomplete set of couplings.",
        ".option indverbosity=1",
        "",
        "* level is the line's DC level, the shunt capacitors' start in a run from power-up (uic)",
        ".subckt channel inp inn outp outn level=0",
        "Xp inp outp channel_side level={level}",
        "Xn inn outn channel_side level={level}",
        ".ends channel",
        "",
        ".subckt channel_side near far level=0",
    ]
    body = ["* first half"] + first + ["", "* connector"] + connector
    body += ["", "* second half"] + second
    text = "\n".join(head + body + [".ends channel_side", ""])
    return text, sections, fit, plan


def main():
    text, sections, fit, plan = netlist(Trace())
    OUTPUT.write_text(text)
    elements = sum(1 for line in text.splitlines() if line[:1] in ("R", "L", "C", "K"))
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {sections} sections, "
          f"{elements} elements a side")
    print(f"skin repeats {plan[0]}, dc repeat {plan[1]}, dielectric repeats {plan[2]}")


if __name__ == "__main__":
    main()

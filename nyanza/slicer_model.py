"""Slicer figures for the model and the lane from slicer_model.sp, held where needed at its own loaded bias point."""

import argparse
import sys

from nyanza import netlist, power_up, sim
from nyanza.corner import Corner, CpuTimer, RunError, figures

ROOT = sim.ROOT
DECK = ROOT / "benches" / "slicer_model.sp"
START = "slicer_model_start.inc"
FIGURES = ("offset_nominal_mv", "trim_lsb_mv", "dlev_lsb_mv", "aperture_ps", "aperture_odd_ps",
           "offset_trim0_mv", "offset_trim63_mv", "threshold_dlev63_mv")
# threshold after a low decision less that after a high one, at each setting
BANDS = ("band_nominal_mv", "band_trim0_mv", "band_trim63_mv", "band_dlev63_mv")
LINES = tuple(sim.BIAS_LINES)
# ngspice's own search fails on this deck at ss_cold and ff, so the deck starts held there and
# skips the failed attempt. Elsewhere it starts free, since each operating point with the holds
# needs gmin stepping: at ss that doubled the run's CPU time.
HELD_CORNERS = ("ff", "ss_cold")
FREE = "* the bias block starts from ngspice's own search\n"


def bias_nets():
    """Every net of the bias block, its lines and the line drivers' inner nets included."""
    subckts = netlist.parse_subckts((ROOT / "analog" / "bias.sp").read_text())
    return sorted(netlist.leaf_nets([sim.BIAS_INSTANCE], subckts) - {"0", "vcc", "vdd"})


def bias_point(corner, name, sinks):
    """Every bias block net at the operating point of the block alone, each line loaded by its sink."""
    text = "\n".join(f"Iload_{line} {line} 0 {sinks.get(line, 0.0):.9g}" for line in LINES) + "\n"
    folder, _ = corner.deck("bias_loaded.sp", name, {"bias_loaded_sinks.inc": text})
    values = power_up.read_print(folder / "op.txt")
    missing = [net for net in bias_nets() if net not in values]
    if missing:
        raise RunError(f"{folder / 'op.txt'}: no {', '.join(missing[:5])}")
    return {net: values[net] for net in bias_nets()}


def load_deck(lines):
    """slicer_model.sp with ideal sources on the bias lines in place of the bias block, and an
    operating point that prints the current each line carries."""
    body = DECK.read_text().splitlines()
    for wanted in (sim.BIAS_INSTANCE, f".include {START}", ".control", ".endc"):
        if body.count(wanted) != 1:
            raise RunError(f"{DECK}: {body.count(wanted)} lines '{wanted}', not one")
    first, last = body.index(".control"), body.index(".endc")
    control = [".control", "op"]
    control += [f"let load_{line} = -i(vline_{line})" for line in LINES]
    control += ["print " + " ".join(f"load_{line}" for line in LINES) + " > loads.txt", ".endc"]
    body = body[:first] + control + body[last + 1:]
    body.remove(f".include {START}")
    index = body.index(sim.BIAS_INSTANCE)
    body[index:index + 1] = [f"Vline_{line} {line} 0 {lines[line]:.9g}" for line in LINES]
    return "\n".join(body) + "\n"


def line_loads(corner, lines):
    """Current that the deck's slicer and latch load draw from each line, the lines on ideal sources."""
    folder = corner.folder / "slicer_model_loads"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "slicer_model_loads_deck.sp"
    deck.write_text(load_deck(lines))
    folder, _ = corner.deck(deck, "slicer_model_loads")
    values = power_up.read_print(folder / "loads.txt")
    missing = [line for line in LINES if f"load_{line}" not in values]
    if missing:
        raise RunError(f"{folder / 'loads.txt'}: no current for {', '.join(missing)}")
    return {line: values[f"load_{line}"] for line in LINES}


def start_text(values):
    """.ic lines that hold every bias block net at its value for each transient's operating point.
    The deck runs transients only, so no .nodeset is written: with one for every net as well,
    each operating point took long enough to cost 0.6 CPU minutes more at tt."""
    lines = ["* the bias block at the operating point loaded as in slicer_model.sp"]
    lines += [f".ic v({net})={volts:.9g}" for net, volts in values.items()]
    return "\n".join(lines) + "\n"


def held_start(corner):
    """The start file's text: every bias block net at the block's operating point with each line
    loaded as in the deck."""
    unloaded = bias_point(corner, "slicer_model_bias", {})
    loads = line_loads(corner, {line: unloaded[line] for line in LINES})
    loaded = bias_point(corner, "slicer_model_bias_loaded", loads)
    return start_text(loaded)


def measure(corner):
    """The pair's offsets, trim and threshold steps, aperture and decision bands at the corner,
    and whether the bias block was held. Outside HELD_CORNERS a deck whose own operating point
    fails is run again held."""
    held = corner.name in HELD_CORNERS
    start = held_start(corner) if held else FREE
    try:
        _, log = corner.deck("slicer_model.sp", "slicer_model", {START: start})
    except sim.SimError as error:
        if held or "operating point could not be simulated" not in str(error):
            raise
        held = True
        _, log = corner.deck("slicer_model.sp", "slicer_model", {START: held_start(corner)})
    result = figures(log, FIGURES + BANDS)
    result["bias_held"] = held
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="slicer pair figures of the model at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder (build/bench/slicer_model/CORNER by default)")
    args = parser.parse_args(argv)
    timer = CpuTimer()
    try:
        corner = Corner.standalone(args.corner, args.out or ROOT / "build" / "bench" / "slicer_model" / args.corner)
        result = measure(corner)
    except (RunError, sim.SimError, ValueError, OSError) as error:
        print(f"slicer_model failed: {error}", file=sys.stderr)
        return 1
    timer.lap("slicer_model")
    for name in FIGURES + BANDS:
        print(f"{name} = {result[name]:.4f}")
    print(f"bias_held = {int(result['bias_held'])}")
    print(f"cpu_slicer_model_min = {timer.steps['slicer_model'] / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

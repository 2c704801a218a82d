"""Slicer offset bench: one mismatch sample of benches/slicer.sp at one corner."""

import argparse
import os
import pathlib
import sys

from nyanza import prbs, sim
from nyanza.model import UI
from nyanza.sources import TX_AMPLITUDE

DECK = sim.ROOT / "benches" / "slicer.sp"
FIGURES = ("offset_untrimmed_mv", "offset_trimmed_mv", "offset_cal_mv", "offset_data_mv",
           "cal_difference_mv", "leak_mv", "rest_ripple_mv", "trim_code")

# bench transmitter at the lane's swing and rate
TX_START = 150e-12
TX_BITS = 20
# the busiest 20 bits of the PRBS7 period (13 transitions against 9.5 on average)
TX_OFFSET = 64


class BenchError(RuntimeError):
    pass


def figures(log):
    found = sim.parse_figures(log)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the slicer deck printed no {', '.join(missing)}")
    return {name: found[name] for name in FIGURES}


def transmitter():
    bits = prbs.prbs7(TX_OFFSET + TX_BITS)[TX_OFFSET:]
    mean = prbs.nrz_mean(prbs.prbs7(prbs.PRBS7_PERIOD), TX_AMPLITUDE)
    points = prbs.nrz_pwl(bits, UI, TX_AMPLITUDE, TX_START, mean)
    return f"Vpattern pattern 0 {prbs.pwl_text(points)}\n"


def run(corner, folder, header_text=None, netlist_text=None):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "transmitter.inc").write_text(transmitter())
    log, held = sim.run_bench(DECK.read_text(), folder, "slicer", corner, header_text, netlist_text)
    result = figures(log)
    result["bias_held"] = int(held)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="slicer offset through the front end, trimmed with cal_en high, one sample")
    parser.add_argument("--corner", help="run outside signoff at this corner, with no mismatch")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            result = run(args.corner, sim.ROOT / "build" / "slicer" / args.corner)
        else:
            missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                       if not os.environ.get(key)]
            if missing:
                raise BenchError(f"not run by signoff: {', '.join(missing)} unset (use --corner)")
            result = run(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_DIR"],
                         pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                         pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    except (sim.SimError, BenchError) as error:
        print(error, file=sys.stderr)
        return 1
    for name in FIGURES[:-1]:
        print(f"{name} = {result[name]:.4f}")
    print(f"trim_code = {result['trim_code']:.0f}")
    print(f"bias_held = {result['bias_held']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

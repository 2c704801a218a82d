"""Writes a short record of VCC and the kick node from one case of a nyanza.bias_start run, for
the start-up bench's tests. A point is kept where either has moved since the last kept one."""

import argparse
import pathlib

import numpy as np

from nyanza import measure

COLUMNS = ["v(vcc)", "v(xbias.kick)"]
KICK_STEP = 0.02
VCC_STEP = 0.01


def thin(vcc, kick):
    kept = [0]
    for index in range(1, vcc.size - 1):
        if (abs(kick[index] - kick[kept[-1]]) > KICK_STEP
                or abs(vcc[index] - vcc[kept[-1]]) > VCC_STEP):
            kept.append(index)
    return kept + [vcc.size - 1]


def main():
    parser = argparse.ArgumentParser(description="short kick record from a bias start-up run")
    parser.add_argument("record", help="a case's bias_start.txt")
    parser.add_argument("output")
    parser.add_argument("--origin", required=True, help="the run, for the file's first line")
    parser.add_argument("--stop", type=float, default=None, help="last time kept (s)")
    args = parser.parse_args()
    data = measure.read_wrdata(args.record)
    end = data["time"].size if args.stop is None else int(np.searchsorted(data["time"], args.stop))
    vcc, kick = data["v(vcc)"][:end], data["v(xbias.kick)"][:end]
    rows = thin(vcc, kick)
    lines = [f"# written by tests/cases/bias_start_kick.py from {args.origin}",
             " ".join(["time"] + COLUMNS)]
    lines += [f"{data['time'][row]:.9e} {vcc[row]:.6e} {kick[row]:.6e}" for row in rows]
    pathlib.Path(args.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

"""ngspice runs for the block benches and the lane bench."""

import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "nyanza.limits.toml"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]

# leaf cells, the same list as library.cells in signoff/nyanza.toml
LEAF_CELLS = ["rx_term", "ctle", "slicer_core", "slicer", "slicer_pair", "pi", "clkbuf",
              "cml_latch", "cml2cmos", "cml2cmos_clk", "cmos_latch", "bias"]


class SimError(RuntimeError):
    pass


# The bias block's start in a block bench
# A bench with the bias block beside slicers finds no operating point at some corners:
# ngspice's first Newton steps end in NaN (the HBTs' temperature limit), and gmin stepping,
# source stepping and its transient search all fail, though the bias block alone and the
# same bench with its lines on ideal sources both converge. Such a bench includes BIAS_START
# after its bias block. Where ngspice's own search fails, the runner fills it from the bias
# block's own operating point at the same corner, made in the same run folder: .ic lines for
# the reference core and the eight lines, so that without uic ngspice solves the bench with
# those nets held and lets them go as the transient starts, and the same values as .nodeset,
# the first guess of .op, .dc and .ac, on which .ic does not act. The line drivers' loops then
# keep each line on vb_ref whatever base current its tails draw. Holding is only a fallback,
# because one bench (cml2cmos at ff) converges on its own and fails with the holds.
BIAS_INSTANCE = "Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias"
BIAS_START = "bias_start.inc"
BIAS_LINES = ["vb_ctle", "vb_pair", "vb_odd", "vb_pi", "vb_clk", "vb_div", "vb_dmx", "vb_c2c"]
BIAS_CORE = ["core_top", "core_base", "core_emitter", "q1_collector", "q2_collector",
             "ptat_gate", "ctat_gate", "kick", "running", "ptat_out", "ctat_out", "vb_ref",
             "ref_emitter", "cascode", "stack_mid", "stack_low"]


def bias_start(folder, corner, header_text=None, netlist_text=None):
    """BIAS_START's .ic and .nodeset lines, from the bias block's own operating point at this corner."""
    deck = "\n".join(["nyanza bias block alone, for the start of a block bench",
                      "Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", BIAS_INSTANCE,
                      ".control", "op",
                      "print " + " ".join(BIAS_LINES + [f"xbias.{net}" for net in BIAS_CORE])
                      + " > bias_point.txt",
                      ".endc", ".end"]) + "\n"
    run(compose(deck, corner, header_text, netlist_text), folder, "bias_point")
    values = {}
    for line in (pathlib.Path(folder) / "bias_point.txt").read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            values[name.strip()] = float(value)
    wanted = BIAS_LINES + [f"xbias.{net}" for net in BIAS_CORE]
    missing = [net for net in wanted if net not in values]
    if missing:
        raise SimError(f"the bias block's operating point gave no {', '.join(missing)}")
    lines = [f"* written by nyanza.sim.bias_start from the bias block's operating point at {corner}"]
    lines += [f".ic v({net})={values[net]:.9g}" for net in wanted]
    lines += [f".nodeset v({net})={values[net]:.9g}" for net in wanted]
    return "\n".join(lines) + "\n"


def run_bench(bench_text, folder, name, corner, header_text=None, netlist_text=None):
    """Run a bench deck. One that includes BIAS_START runs first with that file empty, and only
    where its operating point fails, again with the bias block held. Returns the log and
    whether the bias block was held (None for a bench without the include)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(bench_text, corner, header_text, netlist_text)
    if f".include {BIAS_START}" not in bench_text:
        return run(text, folder, name), None
    if BIAS_INSTANCE not in bench_text:
        raise SimError(f"a bench that includes {BIAS_START} needs the line '{BIAS_INSTANCE}'")
    (folder / BIAS_START).write_text("* the bias block starts from ngspice's own search\n")
    try:
        return run(text, folder, name), False
    except SimError as error:
        if "operating point could not be simulated" not in str(error):
            raise
    (folder / BIAS_START).write_text(bias_start(folder, corner, header_text, netlist_text))
    return run(text, folder, name), True


# crossings of the specification's ranges, for block runs outside CI; the locked corners
# already hold slow and cold (ss_cold)
CROSSED_CORNERS = {
    "ff_hot_low": {"process": "ff", "vdd": 1.14, "temp": 105,
                   "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"vcc": 2.375}},
    "ss_fast_passives": {"process": "ss", "vdd": 1.14, "temp": 105,
                         "res": "bcs", "cap": "bcs", "hbt": "wcs", "params": {"vcc": 2.375}},
    "ff_slow_passives": {"process": "ff", "vdd": 1.26, "temp": -40,
                         "res": "wcs", "cap": "wcs", "hbt": "bcs", "params": {"vcc": 2.625}},
}


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    named = {corner["name"]: corner for corner in table["corner"]}
    named.update({name: dict(corner, name=name) for name, corner in CROSSED_CORNERS.items()})
    return named


def header(name):
    """Model and corner lines, the same set that signoff writes for a corner."""
    corner = corners()[name]
    models = os.path.expandvars(MODELS)
    process = corner["process"]
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(corner.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(corner.get("cap"), "cap_typ")
    hbt = {"wcs": "hbt_wcs", "bcs": "hbt_bcs"}.get(corner.get("hbt"), "hbt_typ")
    dio = {"ss": "dio_ss", "ff": "dio_ff"}.get(process, "dio_tt")
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".lib {models}/cornerHBT.lib {hbt}",
        f".lib {models}/cornerDIO.lib {dio}",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def leaf_netlist():
    parts = []
    for cell in LEAF_CELLS:
        path = ROOT / "analog" / f"{cell}.sp"
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


def spiceinit():
    osdi = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="run", timeout_steps=None):
    """Run one deck in its own folder; returns the log text. Fails on any ngspice error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    lines = text.splitlines()
    bad = [index for index, line in enumerate(lines) if _failure(line)]
    if result.returncode != 0 or (bad and not recovered(text)):
        raise SimError(f"{deck}: ngspice failed ({result.returncode}): "
                       + "; ".join(lines[index] for index in bad[:3]))
    return text


def _failure(line):
    lower = line.lower()
    return ("Error" in line or "error:" in lower or "simulation interrupted" in lower
            or "timestep too small" in lower or "singular matrix" in lower)


def recovered(log):
    """Whether every failure line of the log is a singular-matrix warning that an operating point's
    gmin stepping left behind. With the extracted slicer pair the first Newton pass of clkbuf's
    deck at ss meets one, and gmin stepping then completes."""
    lines = log.splitlines()
    completed = [index for index, line in enumerate(lines) if "gmin stepping completed" in line.lower()]
    flagged = [index for index, line in enumerate(lines) if _failure(line)]
    return bool(completed) and all("warning: singular matrix" in lines[index].lower() and index < completed[-1]
                                   for index in flagged)


def compose(bench_text, corner, header_text=None, netlist_text=None):
    """Title, corner header, leaf cells, then the bench body (its own title line dropped)."""
    lines = bench_text.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    head = header_text if header_text is not None else header(corner)
    cells = netlist_text if netlist_text is not None else leaf_netlist()
    return f"{title}\n{head}\n{cells}\n{body}\n"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if not name.isidentifier():
            continue
        try:
            figures[name] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    deck = pathlib.Path(args.deck)
    out = pathlib.Path(args.out or ROOT / "build" / "bench" / deck.stem / args.corner)
    try:
        text, held = run_bench(deck.read_text(), out, deck.stem, args.corner)
    except SimError as error:
        print(error, file=sys.stderr)
        return 1
    for line in text.splitlines():
        if " = " in line and not line.startswith(("Note", "Warning")):
            print(line.strip())
    if held is not None:
        print(f"bias_held = {int(held)}")
    print(f"log: {out / (deck.stem + '.log')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

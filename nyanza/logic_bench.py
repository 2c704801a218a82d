"""Logic bench: the RTL in Icarus under cocotb, with its loops closed around the model.

Icarus 13 cannot read the unpacked array parameters of rtl/bit_order.svh ("sorry: unpacked array
parameters are not supported yet"), so Yosys elaborates the RTL with read_slang and writes it out
as plain Verilog after proc, and Icarus runs that.
"""

import argparse
import json
import os
import pathlib
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ["demux.sv", "cdr.sv", "sequencer.sv", "prbs_check.sv", "regs.sv", "nyanza_logic.sv"]
TOP = "nyanza_logic"
CASES_DIR = ROOT / "tests" / "logic"
CASES_MODULE = "bench_cases"
CASES = ["reset", "trim", "threshold_search", "lock_plus_300ppm", "lock_minus_300ppm",
         "locked_spread_plus_300ppm", "trim_out_of_range", "dead_line", "level_out_of_range", "trim_waits_for_settling", "registers"]
SEED = 1
PLOT = ROOT / "doc" / "img" / "training.png"
TRAINING = "training_plus_300ppm.npz"


class BenchError(RuntimeError):
    pass


def output_dir():
    base = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(base) / "logic" if base else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def elaborate(folder):
    """Plain Verilog of the RTL for Icarus, from Yosys."""
    if shutil.which("yosys") is None:
        raise BenchError("yosys is not installed")
    netlist = folder / f"{TOP}_elaborated.v"
    sources = " ".join(str(RTL / name) for name in SOURCES)
    script = (f"read_slang -I {RTL} {sources} --top {TOP}; hierarchy -check -top {TOP}; proc; opt_clean; "
              f"write_verilog -noattr {netlist}")
    run = subprocess.run(["yosys", "-q", "-l", str(folder / "elaborate.log"), "-p", script],
                         capture_output=True, text=True)
    if run.returncode != 0 or not netlist.is_file():
        raise BenchError(f"yosys could not elaborate the RTL:\n{run.stdout}{run.stderr}")
    return netlist


def parse_results(path, expected):
    """Number of cases run and failed, from cocotb's JUnit file; every expected case must be there."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no results file at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {path.name} does not parse: {error}") from error
    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if name is None:
            raise BenchError("a test case in the results has no name")
        failed = case.find("failure") is not None or case.find("error") is not None
        outcomes[name] = failed
    missing = [name for name in expected if name not in outcomes]
    if missing:
        raise BenchError(f"cases missing from the results: {', '.join(missing)}")
    return len(outcomes), sum(outcomes.values()), sorted(name for name, failed in outcomes.items() if failed)


def read_unknown(path):
    """Outputs that the reset case found unknown."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError("the reset case left no count of unknown outputs")
    names = json.loads(path.read_text())
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise BenchError("the reset case's list of unknown outputs is garbled")
    return len(names)


def run_cases(folder, netlist, module, cases, stale=(), environment=None):
    """The elaborated RTL in Icarus under cocotb with the cases of one module; their counts."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    for name in ("results.xml",) + tuple(stale):
        (folder / name).unlink(missing_ok=True)
    for path in (str(ROOT), str(CASES_DIR)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    log = folder / "simulation.log"
    env = {"NYANZA_LOGIC_OUT": str(folder), "PYTHONPYCACHEPREFIX": str(folder / "pycache")}
    env.update(environment or {})
    try:
        runner.build(sources=[netlist], hdl_toplevel=TOP, build_dir=folder / "sim", always=True,
                     timescale=("1ps", "1fs"), log_file=folder / "build.log")
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder,
                    testcase=list(cases), results_xml=str(folder / "results.xml"), seed=SEED,
                    log_file=log, extra_env=env)
    except (subprocess.CalledProcessError, SystemExit, OSError) as error:
        raise BenchError(f"the simulation did not complete ({error}); see {log}") from error
    return parse_results(folder / "results.xml", cases)


def simulate(folder, netlist):
    results = run_cases(folder, netlist, CASES_MODULE, CASES, stale=("reset_unknown_outputs.json", TRAINING))
    return results, read_unknown(folder / "reset_unknown_outputs.json")


def plot(training, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.load(training)
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=80, sharex=True)
    for name, label in (("trim_even", "trim even"), ("trim_odd", "trim odd"), ("trim_err", "trim error"),
                        ("dlev", "dlev")):
        axes[0].plot(data["cycle"], data[name], label=label, linewidth=1)
    axes[0].set_ylabel("code")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(data["cycle"], data["pi_code"], linewidth=1, color="black")
    axes[1].set_ylabel("PI code")
    axes[1].set_xlabel("clk160 cycle")
    axes[0].set_title("Bring-up on the model, data 300 ppm fast", fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plot", action="store_true", help=f"draw {PLOT.relative_to(ROOT)}")
    args = parser.parse_args(argv)

    folder = output_dir()
    try:
        netlist = elaborate(folder)
        (tests, failures, failed), unknown = simulate(folder, netlist)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2

    for name in failed:
        print(f"failed case: {name}")
    print(f"tests = {tests}")
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")

    if args.plot:
        training = folder / TRAINING
        if not training.is_file():
            print("logic bench: the +300 ppm case left no training record to plot", file=sys.stderr)
            return 2
        plot(training, PLOT)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The logic on the model: the RTL's bring-up around the lane stand-in, and the codes it finds."""

import json
import pathlib

import numpy as np

from nyanza import logic_bench, model, sources, standin
from nyanza.blocks import pi_window, sampling_instants
from nyanza.corner import RunError

UI = model.UI
CK_PERIOD = model.CK_PERIOD
PI_CODES = 128
CASES_MODULE = "model_cases"
JITTER_FREQUENCY = 10e6
JITTER_LEVELS = np.round(np.arange(0.02, 1.0001, 0.02), 3)
LOGIC_CASE = "lane_codes_0ppm"
BRING_UP_CASES = ("lock_plus_300ppm", "lock_minus_300ppm")
# The logic's loop holds where its vote sum averages VOTE_BIAS (reset value 20, in eighths of a
# vote a clk160 cycle) over the 32 even samples of a word, so the model reads its lock where the
# expected vote a bit equals that, about 8 ps after the Mueller-Muller zero at ss.
LOCK_VOTE = 20 / (8 * 32)


class TrainingError(RunError):
    pass


def stand_in_parameters(blocks, offsets):
    """What the cocotb cases need to build the stand-in: the sample of code 0 on the transmitter's
    time axis (bit 0 starts at 0), the odd slicer's lag beyond half a period and the DAC steps."""
    t, pulse = blocks["pulse"]
    aperture = blocks["aperture_ps"] * 1e-12
    if sorted(blocks["pi_phase"]) != list(range(PI_CODES)):
        raise TrainingError(f"the stand-in needs the PI's phase of all {PI_CODES} codes")
    table = np.array([blocks["pi_phase"][code] for code in range(PI_CODES)])
    return {
        "t": t, "pulse": pulse,
        "offsets": np.array([offsets[name] for name in standin.SLICERS]),
        "pi_phase": table,
        "phase_offset": table[0] + blocks["a_delay_ps"] * 1e-12 + aperture - sources.TX_START,
        "odd_delay": (blocks["b_rise_delay_ps"] + blocks["aperture_odd_ps"]
                      - blocks["a_delay_ps"] - blocks["aperture_ps"]) * 1e-12,
        "trim_lsb": blocks["trim_lsb_mv"] * 1e-3,
        "dlev_lsb": blocks["dlev_lsb_mv"] * 1e-3,
        "jitter_levels": JITTER_LEVELS,
        "jitter_frequency": JITTER_FREQUENCY,
    }


def run_logic(folder, parameters, names=None, jitter=True):
    """The RTL on the model in the cases named (by default the two 300 ppm bring-ups); each case's
    record, with its jitter levels unless jitter is False."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    np.savez(folder / "model_parameters.npz", **parameters)
    names = list(names or BRING_UP_CASES)
    stale = [f"{name}.{kind}" for name in names for kind in ("json", "npz")]
    try:
        netlist = logic_bench.elaborate(folder)
        tests, failures, failed = logic_bench.run_cases(folder, netlist, CASES_MODULE, names, stale,
                                                        {"NYANZA_MODEL_IN": str(folder)})
    except logic_bench.BenchError as error:
        raise TrainingError(f"RTL run: {error}") from error
    if failures:
        raise TrainingError(f"RTL run: the cases {', '.join(failed)} stopped with an error "
                              f"(see {folder / 'simulation.log'})")
    return {name: read_case(folder, name, jitter) for name in names}


def read_case(folder, name, jitter=True):
    """One bring-up record: the sequencer's end state, and the sampling phases once ready."""
    try:
        result = json.loads((folder / f"{name}.json").read_text())
        with np.load(folder / f"{name}.npz") as data:
            arrays = {key: data[key] for key in data.files}
    except (OSError, ValueError) as error:
        raise TrainingError(f"RTL run {name} left no readable record: {error}") from error
    if "ready" not in result or "state" not in result:
        raise TrainingError(f"RTL run {name}: the record has no end state")
    if result["ready"]:
        wanted = ["locked_even", "locked_odd"]
        if jitter:
            wanted += ["jitter_levels"] + [f"jitter_{kind}_{index}"
                                           for index in range(len(arrays.get("jitter_levels", [])))
                                           for kind in ("even", "odd")]
        missing = [key for key in wanted if key not in arrays or arrays[key].size == 0]
        if missing:
            raise TrainingError(f"RTL run {name}: the record has no {', '.join(missing)}")
    return result, arrays


def locked(result):
    """Ready rose, and was still up after the recorded window."""
    return bool(result["ready"]) and bool(result.get("still_ready"))


def lane_codes(blocks, pattern, bias=LOCK_VOTE):
    """PI code at the Mueller-Muller lock with the logic's vote bias, the settled data level, and
    each slicer's trim."""
    t, pulse = blocks["pulse"]
    link = model.Link(t, pulse, t_first=0.0)
    peak = t[np.argmax(pulse)]
    phases = np.arange(peak - UI, peak + UI, 0.25e-12)
    votes, levels = model.vote_curve(link, pattern, phases)
    locks = model.lock_phases(phases, votes - bias)
    if not locks:
        raise TrainingError("the expected vote has no restoring zero crossing")
    lock = min(locks, key=lambda phase: abs(phase - peak))
    dlev = float(np.interp(lock, phases, levels))

    def distance(code):
        even, _ = sampling_instants(blocks, code)
        offset = (even - sources.TX_START - lock) % UI
        return min(offset, UI - offset)

    code = min(sorted(blocks["pi_phase"]), key=distance)
    dlev_code = int(np.clip(round(dlev * 1e3 / blocks["dlev_lsb_mv"]), 0, 63))
    trim = int(np.clip(32 - round(blocks["offset_nominal_mv"] / blocks["trim_lsb_mv"]), 0, 63))
    return {"pi_code": code, "dlev": dlev_code, "trim_even": trim, "trim_odd": trim, "trim_err": trim,
            "lock_phase": lock, "dlev_v": dlev, "link": link, "peak": peak}


def logic_codes(corner, blocks, pattern):
    """The lane's codes as the RTL finds them on the model at 0 ppm, each slicer at its nominal
    offset. The model's PI is ideal from code 0's measured phase; the chosen code's own phase is
    measured afterwards, and the model's lock is read against it."""
    origin = blocks["pi_phase"][0]
    ideal = {code: origin + code * CK_PERIOD / PI_CODES for code in range(PI_CODES)}
    offsets = {name: blocks["offset_nominal_mv"] * 1e-3 for name in standin.SLICERS}
    parameters = stand_in_parameters(dict(blocks, pi_phase=ideal), offsets)
    result, _ = run_logic(corner.folder / "logic", parameters, [LOGIC_CASE], jitter=False)[LOGIC_CASE]
    if not locked(result):
        raise TrainingError(f"the logic did not lock on the model at 0 ppm (state {result['state']}, "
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

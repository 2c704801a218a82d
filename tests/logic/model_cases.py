"""cocotb cases of the model bench: bring-up, tracking and sinusoidal jitter on one corner's model."""

import json
import os
import pathlib

import cocotb
import numpy as np

import bench_cases as cases
from nyanza import model, standin

AFTER_READY_CYCLES = 1024
READY_LIMIT = 12000
# sinusoidal jitter: each level settles for two periods and is recorded for six
JITTER_SETTLE_CYCLES = 32
JITTER_RECORD_CYCLES = 96
# a level whose phase error leaves this band is past tolerance, so the sweep stops there
JITTER_GIVE_UP = 0.4 * model.UI


def parameters():
    folder = pathlib.Path(os.environ["NYANZA_MODEL_IN"])
    values = np.load(folder / "model_parameters.npz")
    return {name: values[name] for name in values.files}


class Recorder(cases.Bench):
    """The logic bench's driver, keeping every sampling phase while a label is set."""

    def __init__(self, dut, lane):
        super().__init__(dut, lane)
        self.label = None
        self.phases = {}

    async def _drive(self):
        while True:
            codes = self.codes()
            words = self.lane.words(codes)
            self.history.append((self.cycle, codes))
            if self.label is not None:
                even, odd = self.phases.setdefault(self.label, ([], []))
                even.append(self.lane.last_phases.copy())
                odd.append(self.lane.last_odd_phases.copy())
            self.cycle += 1
            for data_in, err_in in words:
                await cases.FallingEdge(self.dut.clk640)
                self.dut.data_in.value = data_in
                self.dut.err_in.value = err_in

    async def record(self, label, cycles):
        self.label = label
        await self.cycles(cycles)
        self.label = None
        even, odd = self.phases[label]
        return np.concatenate(even), np.concatenate(odd)


def sinusoid(amplitude_uipp, frequency):
    def jitter(t):
        return 0.5 * amplitude_uipp * model.UI * np.sin(2 * np.pi * frequency * t)
    return jitter


async def bring_up(dut, ppm, name, jitter=True):
    values = parameters()
    offsets = dict(zip(standin.SLICERS, values["offsets"]))
    lane = standin.LaneStandIn(model.Link(values["t"], values["pulse"]), offsets, ppm=ppm,
                               phase_offset=float(values["phase_offset"]), trim_lsb=float(values["trim_lsb"]),
                               dlev_lsb=float(values["dlev_lsb"]), pi_phase=values["pi_phase"],
                               odd_delay=float(values["odd_delay"]))
    bench = Recorder(dut, lane)
    await bench.start()
    await cases.quick_start(bench)
    fields = await bench.wait_state({cases.READY, cases.FAILED}, limit=READY_LIMIT)
    result = {"ppm": ppm, "state": fields["state"], "cause": fields["cause"], "ready": fields["ready"],
              "ready_cycle": bench.cycle}
    arrays = {}
    if fields["ready"]:
        even, odd = await bench.record("locked", AFTER_READY_CYCLES)
        codes = bench.codes()
        result.update({name: codes[name] for name in ("pi_code", "trim_even", "trim_odd", "trim_err", "dlev")})
        result["frequency"] = cases.signed16(await bench.read(cases.FREQ)) / 4096
        result["still_ready"] = (await bench.status())["ready"]
        arrays.update(locked_even=even, locked_odd=odd)

        levels = []
        for level in values["jitter_levels"] if jitter else ():
            lane.jitter = sinusoid(float(level), float(values["jitter_frequency"]))
            await bench.cycles(JITTER_SETTLE_CYCLES)
            even, odd = await bench.record(f"jitter_{level:.3f}", JITTER_RECORD_CYCLES)
            arrays[f"jitter_even_{len(levels)}"] = even
            arrays[f"jitter_odd_{len(levels)}"] = odd
            levels.append(float(level))
            error = cases.wrapped(even - np.median(arrays["locked_even"]))
            if np.abs(error).max() > JITTER_GIVE_UP:
                break
        lane.jitter = None
        arrays["jitter_levels"] = np.array(levels)
    arrays["pi_code"] = np.array([codes["pi_code"] for _, codes in bench.history])
    arrays["dlev_code"] = np.array([codes["dlev"] for _, codes in bench.history])

    out = cases.output_dir()
    (out / f"{name}.json").write_text(json.dumps(result))
    np.savez(out / f"{name}.npz", **arrays)
    dut._log.info(f"{name}: {result}")


@cocotb.test()
async def lock_plus_300ppm(dut):
    """Bring-up with the data 300 ppm fast, then tracking and jitter levels once ready."""
    await bring_up(dut, +300, "lock_plus_300ppm")


@cocotb.test()
async def lock_minus_300ppm(dut):
    """The same with the data 300 ppm slow."""
    await bring_up(dut, -300, "lock_minus_300ppm")


@cocotb.test()
async def lane_codes_0ppm(dut):
    """Bring-up at 0 ppm with each slicer at its nominal offset, for the transistor lane's codes."""
    await bring_up(dut, 0, "lane_codes_0ppm", jitter=False)

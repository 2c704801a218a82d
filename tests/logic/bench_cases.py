"""cocotb cases of the lane logic, with the trim and CDR loops closed around the model."""

import json
import os
import pathlib

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from nyanza import model, prbs, standin

ROOT = pathlib.Path(__file__).resolve().parents[2]
STEP_FILE = ROOT / "tests" / "cases" / "frontend_step_tt.txt"
CLK640_PS = 1562.5

# register map
(CTRL, STATUS, SETTLE, PI_CODE, TRIM_EVEN, TRIM_ODD, TRIM_ERR, DLEV, CDR_GAIN, FREQ, TIMEOUT, PRBS_ERRORS,
 VOTE_BIAS) = range(13)
REGISTER_COUNT = 32
MAPPED = 13
ENABLE, RESTART, PRBS_CLEAR = 0x1, 0x2, 0x4
OVERRIDES = 0xF8
HOLD_PI = 0x08
IDLE, SETTLING, TRIM, THRESHOLD, LOCK, READY, FAILED = range(7)
CAUSE_NONE, CAUSE_TRIM_RANGE, CAUSE_THRESHOLD_RANGE, CAUSE_NO_SIGNAL, CAUSE_LOCK_TIMEOUT = range(5)
STATE_NAMES = ("idle", "settling", "trim", "threshold", "lock", "ready", "failed")
CAUSE_NAMES = ("none", "trim range", "threshold range", "no signal", "lock time-out")
SETTLE_DEFAULT_SECONDS = 2.5e-3
CLK160_HZ = 160e6
SETTLE_STEP = 256

OUTPUTS = ("word", "word_err", "clk160", "pi_code", "trim_even", "trim_odd", "trim_err", "dlev",
           "cal_en", "reg_rdata")
CODES = ("pi_code", "trim_even", "trim_odd", "trim_err", "dlev", "cal_en")

# The loop holds where the vote sum averages VOTE_BIAS eighths of a vote a cycle over 32 even
# samples, so the model's lock on the committed tt pulse is taken at that vote a bit.
VOTE_BIAS_DEFAULT = 20
LOCK_VOTE = VOTE_BIAS_DEFAULT / (8 * 32)
LINK = standin.model_link(STEP_FILE)
PATTERN = prbs.prbs7(prbs.PRBS7_PERIOD)
LOCK_PHASE, LOCK_LEVEL = standin.model_lock(LINK, PATTERN, bias=LOCK_VOTE)
START_OFFSET = 0.3 * model.UI

# lock cases: stated offsets of both signs on the three slicers
LOCK_OFFSETS = {"even": 15e-3, "odd": -15e-3, "err": -12e-3}
AFTER_READY_CYCLES = 512
# dither budget of the loop (2 PI codes) and the drift of one clk160 cycle at 300 ppm
PHASE_TOLERANCE = 2 * standin.PI_LSB + 1.875e-12
# locked spread: every even sample over 1024 cycles after ready, within 5 ps peak to peak
SPREAD_CYCLES = 1024
SPREAD_LIMIT = 5.0e-12


def output_dir():
    folder = pathlib.Path(os.environ.get("NYANZA_LOGIC_OUT", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def wrapped(delta, period=model.UI):
    return (np.asarray(delta) + period / 2) % period - period / 2


def unsigned(handle):
    value = handle.value
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def signed16(value):
    return value - 0x10000 if value & 0x8000 else value


def status_fields(value):
    return {"state": value & 0x7, "ready": (value >> 4) & 1, "cause": (value >> 8) & 0x7,
            "trim_failed": (value >> 12) & 0x7}


def described(fields):
    """STATUS fields with the state and cause named."""
    state, cause = fields["state"], fields["cause"]
    return (f"state {STATE_NAMES[state] if state < len(STATE_NAMES) else state}, "
            f"cause {CAUSE_NAMES[cause] if cause < len(CAUSE_NAMES) else cause}, "
            f"trim ends flagged {fields['trim_failed']:03b} (error, odd, even), ready {fields['ready']}")


class Bench:
    """The logic with its clock, the lane stand-in feeding it, and the host's register port."""

    def __init__(self, dut, lane):
        self.dut = dut
        self.lane = lane
        self.cycle = 0
        self.history = []

    async def start(self, reset_cycles=8, check=None):
        dut = self.dut
        dut.rst_n.value = 0
        dut.data_in.value = 0
        dut.err_in.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        dut.reg_read.value = 0
        Clock(dut.clk640, CLK640_PS, unit="ps").start()
        for _ in range(reset_cycles):
            await FallingEdge(dut.clk640)
        if check is not None:
            self.unknown = check(dut)
        dut.rst_n.value = 1
        cocotb.start_soon(self._drive())

    def codes(self):
        return {name: unsigned(getattr(self.dut, name)) for name in CODES}

    async def _drive(self):
        # one clk160 cycle of words for the codes in force, launched on clk640 falling
        while True:
            if self.lane is None:
                words = [(0, 0)] * 4
            else:
                codes = self.codes()
                words = self.lane.words(codes)
                phases = wrapped(self.lane.last_phases - LOCK_PHASE)
                self.history.append((self.cycle, codes, (float(np.min(phases)), float(np.max(phases)))))
            self.cycle += 1
            for data_in, err_in in words:
                await FallingEdge(self.dut.clk640)
                self.dut.data_in.value = data_in
                self.dut.err_in.value = err_in

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk160)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk160)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk160)
        dut.reg_addr.value = address
        dut.reg_read.value = 1
        await FallingEdge(dut.clk160)
        dut.reg_read.value = 0
        return unsigned(dut.reg_rdata)

    async def status(self):
        return status_fields(await self.read(STATUS))

    async def wait_state(self, states, limit, poll=32):
        """Poll STATUS until the sequencer is in one of states, for at most limit clk160 cycles."""
        end = self.cycle + limit
        while self.cycle < end:
            fields = await self.status()
            if fields["state"] in states:
                return fields
            await ClockCycles(self.dut.clk160, poll)
        return await self.status()

    async def cycles(self, count):
        await ClockCycles(self.dut.clk160, count)


def lane(offsets, ppm=0.0, scale=1.0, dead=False):
    return standin.LaneStandIn(LINK, offsets, ppm=ppm, phase_offset=LOCK_PHASE + START_OFFSET,
                               scale=scale, dead=dead)


async def quick_start(bench, settle=0, timeout=None):
    await bench.write(SETTLE, settle)
    if timeout is not None:
        await bench.write(TIMEOUT, timeout)
    await bench.write(CTRL, ENABLE | RESTART)


def unknown_outputs(dut):
    return {name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable}


def residual(offset, code):
    """A slicer's threshold left by its trim code."""
    return standin.trim_threshold(offset, code)


@cocotb.test()
async def reset(dut):
    """Every output is known while reset is held from power-up and after it is released."""
    bench = Bench(dut, None)
    await bench.start(reset_cycles=8, check=unknown_outputs)
    await bench.cycles(8)
    unknown = bench.unknown | unknown_outputs(dut)
    (output_dir() / "reset_unknown_outputs.json").write_text(json.dumps(sorted(unknown)))
    assert not unknown, f"unknown outputs after reset: {sorted(unknown)}"

    codes = bench.codes()
    assert codes == {"pi_code": 0, "trim_even": 32, "trim_odd": 32, "trim_err": 32, "dlev": 0, "cal_en": 0}, \
        f"codes after reset: {codes}"
    assert (await bench.read(SETTLE)) * SETTLE_STEP >= SETTLE_DEFAULT_SECONDS * CLK160_HZ
    assert (await bench.read(SETTLE) - 1) * SETTLE_STEP < SETTLE_DEFAULT_SECONDS * CLK160_HZ
    assert (await bench.status())["state"] == SETTLING


@cocotb.test()
async def trim(dut):
    """Each slicer's stated offset, of either sign, is trimmed to within one LSB, on slicers whose
    threshold is their offset plus (code - 32) trim steps, as the transistors' trim DAC sets it."""
    offsets = {"even": 12e-3, "odd": -20e-3, "err": 7e-3}
    bench = Bench(dut, lane(offsets))
    await bench.start()
    await quick_start(bench)
    fields = await bench.wait_state({THRESHOLD, LOCK, FAILED}, limit=400, poll=8)
    codes = bench.codes()
    dut._log.info(f"after trim: {described(fields)}; codes {codes['trim_even']}, {codes['trim_odd']}, "
                  f"{codes['trim_err']} (even, odd, error)")
    assert fields["state"] == THRESHOLD, f"trim did not finish: {described(fields)}"
    assert any(seen["cal_en"] for _, seen, _ in bench.history), "cal_en never rose"
    for name in standin.SLICERS:
        left = residual(offsets[name], codes[f"trim_{name}"])
        dut._log.info(f"{name}: code {codes[f'trim_{name}']}, residual {left * 1e3:.2f} mV")
        assert abs(left) <= standin.TRIM_LSB, f"{name} slicer left at {left * 1e3:.2f} mV"
    assert codes["trim_even"] == await bench.read(TRIM_EVEN)
    assert codes["trim_odd"] == await bench.read(TRIM_ODD)
    assert codes["trim_err"] == await bench.read(TRIM_ERR)


@cocotb.test()
async def threshold_search(dut):
    """At a fixed phase, dlev settles where the model's sign-LMS settles at that phase. The PI code
    is held by the host so that the lock step after the search leaves the phase where it was."""
    offsets = {"even": 4e-3, "odd": -6e-3, "err": 3e-3}
    stand_in = lane(offsets)
    bench = Bench(dut, stand_in)
    await bench.start()
    await bench.write(PI_CODE, 0)
    await bench.write(SETTLE, 0)
    await bench.write(CTRL, ENABLE | RESTART | HOLD_PI)
    fields = await bench.wait_state({LOCK, FAILED}, limit=1000)
    assert fields["state"] == LOCK, f"threshold search did not hand over to lock: {fields}"
    dlev = await bench.read(DLEV)

    phase = (stand_in.phase_offset + stand_in.unwrapped * standin.PI_LSB) % model.UI
    samples = model.periodic_samples(LINK, PATTERN, phase)
    expected = model.settled_level(samples, (samples > 0).astype(int), 0.0) / standin.DLEV_LSB
    dut._log.info(f"dlev code {dlev}, model {expected:.2f}")
    assert abs(dlev - expected) <= 1.5, f"dlev code {dlev} against the model's {expected:.2f}"


async def lock_case(dut, ppm, record=None):
    stand_in = lane(LOCK_OFFSETS, ppm=ppm)
    bench = Bench(dut, stand_in)
    await bench.start()
    await quick_start(bench)
    fields = await bench.wait_state({READY, FAILED}, limit=12000)
    locked_at = bench.cycle
    if record is not None:
        await bench.cycles(AFTER_READY_CYCLES)
        save_training(bench.history, record)
    assert fields["state"] == READY and fields["ready"], f"no lock at {ppm:+} ppm: {fields}"
    dut._log.info(f"ready after {locked_at} cycles at {ppm:+} ppm")

    await bench.write(CTRL, ENABLE | PRBS_CLEAR)
    start = len(bench.history)
    await bench.cycles(AFTER_READY_CYCLES)
    errors = await bench.read(PRBS_ERRORS)
    phases = np.array([phase for _, _, phase in bench.history[start:]])
    frequency = signed16(await bench.read(FREQ)) / 4096
    dut._log.info(f"PRBS errors {errors}; even sampling phase from the model's lock {np.min(phases) * 1e12:+.2f}"
                  f" to {np.max(phases) * 1e12:+.2f} ps; frequency word {frequency:+.3f} LSB a cycle")
    assert (await bench.status())["ready"], "ready fell after lock"
    assert errors == 0, f"{errors} PRBS errors after lock"
    assert np.max(np.abs(phases)) <= PHASE_TOLERANCE, "sampling phase strays from the model's lock"


def save_training(history, path):
    cycles = np.array([cycle for cycle, _, _ in history])
    columns = {name: np.array([codes[name] for _, codes, _ in history]) for name in CODES}
    np.savez(path, cycle=cycles, **columns)


@cocotb.test()
async def lock_plus_300ppm(dut):
    """The whole sequence locks with the data 300 ppm fast, on the model's lock phase, PRBS clean."""
    await lock_case(dut, +300, record=output_dir() / "training_plus_300ppm.npz")


@cocotb.test()
async def lock_minus_300ppm(dut):
    """The same with the data 300 ppm slow."""
    await lock_case(dut, -300)


@cocotb.test()
async def locked_spread_plus_300ppm(dut):
    """Once ready with the data 300 ppm fast, the even samples stay within 5 ps peak to peak."""
    stand_in = lane(LOCK_OFFSETS, ppm=+300)
    bench = Bench(dut, stand_in)
    await bench.start()
    await quick_start(bench)
    fields = await bench.wait_state({READY, FAILED}, limit=12000)
    assert fields["state"] == READY and fields["ready"], f"no lock at +300 ppm: {fields}"

    start = len(bench.history)
    await bench.cycles(SPREAD_CYCLES)
    phases = np.array([phase for _, _, phase in bench.history[start:]])
    spread = float(phases.max() - phases.min())
    (output_dir() / "locked_spread_plus_300ppm.json").write_text(json.dumps({"spread_pp_ps": 1e12 * spread}))
    dut._log.info(f"even sampling phase over {len(phases)} cycles: {phases.min() * 1e12:+.2f} to "
                  f"{phases.max() * 1e12:+.2f} ps from the model's lock, {spread * 1e12:.2f} ps peak to peak")
    assert (await bench.status())["ready"], "ready fell after lock"
    assert spread <= SPREAD_LIMIT, f"locked spread {spread * 1e12:.2f} ps peak to peak"


@cocotb.test()
async def trim_out_of_range(dut):
    """A slicer offset beyond the trim DAC's range fails with cause trim range and ready low."""
    offsets = {"even": 4e-3, "odd": 60e-3, "err": -3e-3}
    bench = Bench(dut, lane(offsets))
    await bench.start()
    await quick_start(bench)
    fields = await bench.wait_state({THRESHOLD, LOCK, READY, FAILED}, limit=400, poll=8)
    assert fields["state"] == FAILED and fields["cause"] == CAUSE_TRIM_RANGE, fields
    assert fields["trim_failed"] == 0b010, fields
    assert not fields["ready"]


@cocotb.test()
async def dead_line(dut):
    """A line with no signal gives no votes, so the lock step times out with cause no signal."""
    offsets = {"even": 5e-3, "odd": -3e-3, "err": 2e-3}
    bench = Bench(dut, lane(offsets, dead=True))
    await bench.start()
    await quick_start(bench, timeout=8)
    fields = await bench.wait_state({READY, FAILED}, limit=4000)
    assert fields["state"] == FAILED and fields["cause"] == CAUSE_NO_SIGNAL, fields
    assert not fields["ready"]


@cocotb.test()
async def level_out_of_range(dut):
    """A data level above the threshold DAC's range fails with cause threshold range and ready low."""
    offsets = {"even": 4e-3, "odd": -6e-3, "err": 3e-3}
    bench = Bench(dut, lane(offsets, scale=6.0))
    await bench.start()
    await quick_start(bench)
    fields = await bench.wait_state({LOCK, READY, FAILED}, limit=1000)
    assert fields["state"] == FAILED and fields["cause"] == CAUSE_THRESHOLD_RANGE, fields
    assert not fields["ready"]
    assert await bench.read(DLEV) == 63


@cocotb.test()
async def trim_waits_for_settling(dut):
    """Trim asked for early starts only once SETTLE steps of 256 cycles have passed."""
    settle = 4
    bench = Bench(dut, lane({"even": 4e-3, "odd": -6e-3, "err": 3e-3}))
    await bench.start()
    await bench.cycles(16)
    await bench.write(SETTLE, settle)
    await bench.write(CTRL, ENABLE | RESTART)
    asked = bench.cycle
    fields = await bench.wait_state({TRIM, THRESHOLD, FAILED}, limit=2 * settle * SETTLE_STEP, poll=4)
    assert fields["state"] == TRIM, fields
    trim_start = next(cycle for cycle, codes, _ in bench.history if codes["cal_en"])
    waited = trim_start - asked
    dut._log.info(f"trim started {waited} cycles after it was asked for")
    assert settle * SETTLE_STEP <= waited <= settle * SETTLE_STEP + 16
    before = [codes for cycle, codes, _ in bench.history if cycle < trim_start]
    assert all(codes["trim_even"] == codes["trim_odd"] == codes["trim_err"] == 32 for codes in before)


@cocotb.test()
async def registers(dut):
    """Every register reads back what was written, read-only and unmapped addresses ignore writes,
    and unmapped addresses read zero."""
    bench = Bench(dut, None)
    await bench.start()
    await bench.write(CTRL, OVERRIDES)
    written = {CTRL: OVERRIDES, SETTLE: 0x1234, PI_CODE: 0x55, TRIM_EVEN: 0x2A, TRIM_ODD: 0x15,
               TRIM_ERR: 0x3C, DLEV: 0x11, CDR_GAIN: 0xA55A, TIMEOUT: 0xBEEF, VOTE_BIAS: 0x0031}
    for address, value in written.items():
        await bench.write(address, value)
    await bench.cycles(4)
    for address, value in written.items():
        assert await bench.read(address) == value, f"register {address} does not read back {value:#x}"
    codes = bench.codes()
    assert (codes["pi_code"], codes["trim_even"], codes["trim_odd"], codes["trim_err"], codes["dlev"]) \
        == (0x55, 0x2A, 0x15, 0x3C, 0x11), codes

    # field widths
    await bench.write(PI_CODE, 0xFFFF)
    await bench.write(DLEV, 0xFFFF)
    await bench.write(VOTE_BIAS, 0x7F80)
    await bench.cycles(4)
    assert await bench.read(PI_CODE) == 0x7F
    assert await bench.read(DLEV) == 0x3F
    assert await bench.read(VOTE_BIAS) == 0xFF80, "the vote bias does not read back sign-extended"

    before = [await bench.read(address) for address in range(REGISTER_COUNT)]
    assert all(value == 0 for value in before[MAPPED:]), "an unmapped address reads non-zero"
    for address in [STATUS, FREQ, PRBS_ERRORS] + list(range(MAPPED, REGISTER_COUNT)):
        await bench.write(address, 0xFFFF)
    await bench.cycles(4)
    after = [await bench.read(address) for address in range(REGISTER_COUNT)]
    assert after == before, f"a write to a read-only or unmapped address changed {before} to {after}"

"""Cases of the behavioural pll_core against the Python model, each with the real pll_ctrl on both.

The Plant of a run starts from a seeded phase, and the phase at preset release decides how long the loop
pulls in. The behavioural model takes the median over sixteen start phases, and the delivered table
records their range. Lock follows the last wide pulse by the lock detector's 128 quiet cycles, so the two
models' lock cycles may differ by the span of that range. LOCK_MARGIN adds one detector window for a start
phase outside the sixteen sampled.
"""

import os
from dataclasses import dataclass, field

import cocotb
from cases import last_rise, unreachable_band, write_ratio
from cocotb.clock import Clock
from cocotb.triggers import Timer
from harness import (BAND, BAND_RESULT, BYPASS, CTRL, DITHER, FRAC, HOLD, PERIOD_PS, POWER_DOWN, RUN, Harness, level,
                     start_plant)

from ventankpll import corners

SEED = 7
START_PERIODS = 3000
HELD_PERIODS = 2500
RAIL_PERIODS = 500
RAIL_SLIP = 2
LOCKED_PERIODS = 50
MEASURE_PERIODS = 20
MODE_PERIODS = 40
LOCK_MARGIN = 32
PHASE_LIMIT_PS = 100
RESTART = 0x04
FRAC_HELD_PERIODS = 10_000
FRAC_LOCK_WINDOW = 128
FRAC_CLOCK_SLIP = 4
FRAC_FEEDBACK_SLIP = 1


@dataclass
class CoreRecord:
    """One row a reference period of the behavioural side, taken with the harness's own row."""
    band: list = field(default_factory=list)
    amp: list = field(default_factory=list)
    preset: list = field(default_factory=list)
    pd: list = field(default_factory=list)
    bypass: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    lost: list = field(default_factory=list)
    cal_fail: list = field(default_factory=list)
    phase_error_ps: list = field(default_factory=list)


class CoreHarness(Harness):
    def __init__(self, dut, plant):
        super().__init__(dut, plant)
        self.core = CoreRecord()

    def outputs(self):
        dut = self.dut
        row = self.core
        for name in ("band", "amp", "preset", "pd", "bypass", "lock", "lost", "cal_fail"):
            getattr(row, name).append(level(getattr(dut, f"core_{name}")))
        row.phase_error_ps.append(float(dut.phase_error_ps.value))
        return super().outputs()

    def counts(self):
        dut = self.dut
        return {name: int(getattr(dut, name).value)
                for name in ("clk_out_rises", "fb_rises", "cnt_rises", "ref_falls", "bypass_misses", "lock_falls",
                             "lost_rises", "cal_fail_rises", "wide_rises")}

    async def measure(self, periods):
        """Edges of the behavioural core over the next periods."""
        before = self.counts()
        await self.run(periods)
        after = self.counts()
        return {name: after[name] - before[name] for name in after}


def build_corner():
    return os.environ.get("CORE_CORNER", "tt")


def last_fall(levels):
    """Index of the last 1 to 0 step, or None."""
    falls = [index for index in range(1, len(levels)) if levels[index - 1] and not levels[index]]
    return falls[-1] if falls else None


def lock_window(table):
    low, high = table["behavioural"]["wide_cycles_range"]
    return high - low + LOCK_MARGIN


async def start(dut, corner, mode=None, band=None):
    assert corner == build_corner(), f"case of corner {corner} in a build of {build_corner()}"
    harness = CoreHarness(dut, start_plant(corners.load(corner), SEED))
    await harness.reset()
    if band is not None:
        await harness.write(BAND, band)
    if mode is not None:
        await harness.write(CTRL, mode)
    return harness


def both_locked(harness, periods):
    """until() of a run that stops once both sides have held lock for periods."""
    def locked(now):
        model = harness.record.lock
        core = harness.core.lock
        return len(model) > periods and all(model[-periods:]) and all(core[-periods:])
    return locked


def compare_lock(dut, harness, table, what):
    """Release and lock cycles of both sides, from reset release, checked against each other."""
    model, core = harness.record, harness.core
    release = model.time.index(harness.release_time)
    model_release = last_fall(model.preset)
    core_release = last_fall(core.preset)
    model_lock = last_rise(model.lock)
    core_lock = last_rise(core.lock)
    assert model_release is not None and core_release is not None, f"{what}: preset never released"
    assert model_lock is not None and core_lock is not None, f"{what}: lock {model.lock[-1]}, {core.lock[-1]}"
    window = lock_window(table)
    dut._log.info("%s: preset released at cycle %s (model) and %s (behavioural), lock at cycle %d and %d, "
                  "window %d", what, model_release - release, core_release - release, model_lock - release,
                  core_lock - release, window)
    assert model_release == core_release, f"{what}: preset released at {model_release} and {core_release}"
    assert abs(model_lock - core_lock) <= window, f"{what}: lock at {model_lock} and {core_lock}, window {window}"
    return model_lock - release, core_lock - release


async def startup(dut, corner):
    """Run mode from reset on both sides: the same codes, lock within the window, and the locked outputs."""
    table = corners.table(corner)
    harness = await start(dut, corner)
    await harness.run(START_PERIODS, until=both_locked(harness, LOCKED_PERIODS))
    model, core = harness.record, harness.core

    assert model.lock[-1] and core.lock[-1], f"lock {model.lock[-1]} (model), {core.lock[-1]} (behavioural)"
    assert (core.band[-1], core.amp[-1]) == (model.band[-1], model.amp[-1]), \
        f"band and amp {core.band[-1]}, {core.amp[-1]} (behavioural), {model.band[-1]}, {model.amp[-1]} (model)"
    assert not any(model.cal_fail) and not any(core.cal_fail) and not core.lost[-1] and not model.lost[-1]
    model_lock, core_lock = compare_lock(dut, harness, table, corner)
    dut._log.info("%s: band %d, amp %d on both sides (table band %d), lock cycles %d (model) and %d "
                  "(behavioural)", corner, core.band[-1], core.amp[-1], table["behavioural"]["band"],
                  model_lock, core_lock)
    assert abs(core.phase_error_ps[-1]) < PHASE_LIMIT_PS, f"phase error {core.phase_error_ps[-1]} ps"

    edges = await harness.measure(MEASURE_PERIODS)
    assert edges["ref_falls"] == MEASURE_PERIODS
    assert edges["clk_out_rises"] == 16 * MEASURE_PERIODS, f"{edges['clk_out_rises']} clk_out cycles"
    assert edges["cnt_rises"] == 2 * MEASURE_PERIODS, f"{edges['cnt_rises']} cnt_clk cycles"
    assert edges["fb_rises"] == MEASURE_PERIODS, f"{edges['fb_rises']} fb_clk cycles"
    assert level(dut.core_amp_ok) == 1 and level(dut.core_wide_pulse) == 0
    assert await harness.read(BAND_RESULT) == core.band[-1]
    assert level(dut.core_rdata) == core.band[-1]


@cocotb.test()
async def core_startup_tt(dut):
    await startup(dut, "tt")


@cocotb.test()
async def core_startup_ss_hot(dut):
    await startup(dut, "ss_hot")


@cocotb.test()
async def core_startup_ff_cold(dut):
    await startup(dut, "ff_cold")


@cocotb.test()
async def core_startup_ss_cold(dut):
    await startup(dut, "ss_cold")


@cocotb.test()
async def core_startup_ff_hot(dut):
    await startup(dut, "ff_hot")


@cocotb.test()
async def core_band_hold(dut):
    """Band hold with the landed code: both sides preset, then lock in that band within the window; a held
    code that cannot reach the target never locks and sets lost on both."""
    table = corners.table("tt")
    code = table["behavioural"]["band"]
    harness = await start(dut, "tt", band=code, mode=HOLD)
    await harness.run(START_PERIODS, until=both_locked(harness, LOCKED_PERIODS))
    model, core = harness.record, harness.core
    assert model.lock[-1] and core.lock[-1], f"lock {model.lock[-1]} (model), {core.lock[-1]} (behavioural)"
    assert {band for band, pd in zip(core.band, core.pd) if not pd} == {code}
    compare_lock(dut, harness, table, "band hold")
    edges = await harness.measure(MEASURE_PERIODS)
    assert edges["clk_out_rises"] == 16 * MEASURE_PERIODS and edges["fb_rises"] == MEASURE_PERIODS

    wrong = unreachable_band(corners.load("tt"))
    await harness.write(BAND, wrong)
    await harness.write(CTRL, HOLD | RESTART)
    mark = len(core.lock)
    await harness.run(HELD_PERIODS - RAIL_PERIODS)
    edges = await harness.measure(RAIL_PERIODS)
    assert not any(core.lock[mark + 5:]) and not any(model.lock[mark + 5:]), "lock with a code that cannot lock"
    assert core.lost[-1] == 1 and model.lost[-1] == 1, f"lost {core.lost[-1]}, {model.lost[-1]}"
    assert core.band[-1] == wrong

    # both control voltages end on the rail, so both feedbacks run at the band's end frequency
    expected = sum(model.frequency[-RAIL_PERIODS:]) / 32 / 100e6
    dut._log.info("band %d: %d feedback cycles in %d reference cycles (behavioural), %.1f (model)", wrong,
                  edges["fb_rises"], RAIL_PERIODS, expected)
    assert abs(edges["fb_rises"] - expected) <= RAIL_SLIP, f"{edges['fb_rises']} fb_clk cycles, model {expected:.1f}"


@cocotb.test()
async def core_reference_bypass(dut):
    """Reference bypass: clk_out is the inverse of ref_in, the dividers stop, amp_ok and wide_pulse low."""
    harness = await start(dut, "tt")
    await harness.run(300)
    await harness.write(CTRL, BYPASS)
    await harness.run(5)
    edges = await harness.measure(MODE_PERIODS)
    core = harness.core
    assert core.pd[-MODE_PERIODS:] == [1] * MODE_PERIODS and core.bypass[-MODE_PERIODS:] == [1] * MODE_PERIODS
    assert edges["clk_out_rises"] == MODE_PERIODS and edges["bypass_misses"] == 0, f"clk_out edges {edges}"
    assert edges["fb_rises"] == 0 and edges["cnt_rises"] == 0, f"divider edges {edges}"
    assert level(dut.core_amp_ok) == 0 and level(dut.core_wide_pulse) == 0
    assert core.pd == harness.record.pd and core.bypass == harness.record.bypass


@cocotb.test()
async def core_power_down(dut):
    """Power-down: clk_out held low, the dividers stop, amp_ok and wide_pulse low."""
    harness = await start(dut, "tt")
    await harness.run(300)
    await harness.write(CTRL, POWER_DOWN)
    await harness.run(5)
    edges = await harness.measure(MODE_PERIODS)
    core = harness.core
    assert core.pd[-MODE_PERIODS:] == [1] * MODE_PERIODS and core.bypass[-MODE_PERIODS:] == [0] * MODE_PERIODS
    assert edges["clk_out_rises"] == 0 and level(dut.clk_out) == 0, f"clk_out edges {edges}"
    assert edges["fb_rises"] == 0 and edges["cnt_rises"] == 0, f"divider edges {edges}"
    assert level(dut.core_amp_ok) == 0 and level(dut.core_wide_pulse) == 0
    assert core.pd == harness.record.pd and core.bypass == harness.record.bypass


async def frac_startup(dut, corner, ratio):
    """Fractional start-up on both sides, as the model bench runs it on the Python model: the same band and amp
    codes, preset released in the same cycle and lock within FRAC_LOCK_WINDOW, and then the behavioural side
    alone for FRAC_HELD_PERIODS on a free reference, with lock held, lost, cal_fail and wide_pulse quiet, and
    clk_out and fb_clk counts within FRAC_CLOCK_SLIP and FRAC_FEEDBACK_SLIP of R and 1 a reference cycle.

    Both loops are simulated from their own start phases, so their last wide pulses, and lock 128 quiet cycles
    after them, may differ by up to one lock detector count."""
    harness = await start(dut, corner)
    await write_ratio(harness, ratio)
    await harness.write(CTRL, RUN | FRAC | DITHER)
    await harness.run(START_PERIODS, until=both_locked(harness, 1))
    model, core = harness.record, harness.core
    release = model.time.index(harness.release_time)

    assert model.lock[-1] and core.lock[-1], f"lock {model.lock[-1]} (model), {core.lock[-1]} (behavioural)"
    assert (core.band[-1], core.amp[-1]) == (model.band[-1], model.amp[-1]), \
        f"band and amp {core.band[-1]}, {core.amp[-1]} (behavioural), {model.band[-1]}, {model.amp[-1]} (model)"
    assert not any(model.cal_fail) and not any(core.cal_fail)
    model_release, core_release = last_fall(model.preset), last_fall(core.preset)
    model_lock, core_lock = last_rise(model.lock), last_rise(core.lock)
    dut._log.info("%s, R = %.7f: band %d, amp %d on both sides, preset released at cycle %d (model) and %d "
                  "(behavioural), lock at cycle %d and %d", corner, ratio, core.band[-1], core.amp[-1],
                  model_release - release, core_release - release, model_lock - release, core_lock - release)
    assert model_release == core_release, f"preset released at {model_release} and {core_release}"
    assert abs(model_lock - core_lock) <= FRAC_LOCK_WINDOW, f"lock at {model_lock} and {core_lock}"

    # the Python side stops here, so a free clock takes over the reference from the next period on
    dut.phase_low_ps.value = dut.phase_error_ps.value
    dut.phase_high_ps.value = dut.phase_error_ps.value
    before = harness.counts()
    clock = Clock(dut.ref_clk, PERIOD_PS, unit="ps")
    clock.start()
    await Timer(FRAC_HELD_PERIODS * PERIOD_PS, unit="ps")
    clock.stop()
    after = harness.counts()
    edges = {name: after[name] - before[name] for name in after}
    dut._log.info("%s, R = %.7f: over %d reference cycles %d clk_out and %d fb_clk cycles, phase error %.0f to "
                  "%.0f ps", corner, ratio, edges["ref_falls"], edges["clk_out_rises"], edges["fb_rises"],
                  float(dut.phase_low_ps.value), float(dut.phase_high_ps.value))
    assert edges["ref_falls"] == FRAC_HELD_PERIODS
    assert level(dut.core_lock) == 1 and edges["lock_falls"] == 0, f"lock fell {edges['lock_falls']} times"
    assert edges["lost_rises"] == 0 and level(dut.core_lost) == 0
    assert edges["cal_fail_rises"] == 0 and edges["wide_rises"] == 0, f"cal_fail or wide_pulse rose {edges}"
    assert abs(edges["clk_out_rises"] - ratio * FRAC_HELD_PERIODS) <= FRAC_CLOCK_SLIP, \
        f"{edges['clk_out_rises']} clk_out cycles, {ratio * FRAC_HELD_PERIODS:.1f} expected"
    assert abs(edges["fb_rises"] - FRAC_HELD_PERIODS) <= FRAC_FEEDBACK_SLIP, f"{edges['fb_rises']} fb_clk cycles"

    parameters = corners.load(corner)
    law = parameters.lock_voltage(core.band[-1], 2 * ratio * parameters.f_ref)
    tuning = float(dut.core.tuning.value)
    dut._log.info("%s, R = %.7f: oscillator input %.4f V at the end, %.4f V in the Python model at its lock, %.4f V "
                  "by the tuning law", corner, ratio, tuning, harness.plant.core.tuning, law)


@cocotb.test()
async def core_frac_startup_15_625_tt(dut):
    await frac_startup(dut, "tt", 15.625)


@cocotb.test()
async def core_frac_startup_fine_step_tt(dut):
    await frac_startup(dut, "tt", 16 + 1 / 128)


@cocotb.test()
async def core_frac_startup_15_625_ff_cold(dut):
    await frac_startup(dut, "ff_cold", 15.625)


@cocotb.test()
async def core_frac_startup_fine_step_ff_cold(dut):
    await frac_startup(dut, "ff_cold", 16 + 1 / 128)


@cocotb.test()
async def core_frac_startup_15_625_ss_hot(dut):
    await frac_startup(dut, "ss_hot", 15.625)

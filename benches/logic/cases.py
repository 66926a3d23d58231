"""Self-checking cases of pll_ctrl, each closing its loops around the Plant."""

import dataclasses
import itertools
import os

import cocotb
import numpy as np
from ventankpll import sdm
from harness import (AMP, AMP_RESULT, BAND, BAND_RESULT, BYPASS, COUNT, CTRL, DITHER, FRAC, HOLD, POWER_DOWN,
                     RATIO_FRAC_HI, RATIO_FRAC_LO, RATIO_INT, RESTART, RUN, STATUS, TARGET_HZ, Harness,
                     Parameters, band_frequencies, level, nearest_band, start_plant)

SEED = 20261222
START_PERIODS = 3000
LOCK_LIMIT_S = 25e-6
PRESET_PERIODS = 300
KVCO_LAW = 60e6
LANDING_LIMIT_V = 0.21
TRACK_PERIODS = 1000
DROP_CYCLES = 5
MISSING_EDGE_SEEDS = (31, 32, 33, 34, 35, 36)
RELOCK_LIMIT_S = 5e-6


def nominal(**changes):
    return Parameters.nominal(**changes)


async def start(dut, parameters=None, seed=1, mode=None, band=None):
    """Resets the DUT against a fresh plant, optionally writing the mode and BAND first."""
    plant = start_plant(parameters or nominal(), seed)
    harness = Harness(dut, plant)
    await harness.reset()
    if band is not None:
        await harness.write(BAND, band)
    if mode is not None:
        await harness.write(CTRL, mode)
    return harness


def unreachable_band(parameters, direction=1):
    """Nearest code on one side of the target whose whole tuning range misses it."""
    code = nearest_band(parameters)
    while parameters.lock_voltage(code) is not None:
        code += direction
    return code


def search_finished():
    """True once preset falls after the search, or on cal_fail."""
    seen = []

    def finished(now):
        if now["preset"]:
            seen.append(1)
        return bool(now["cal_fail"] or (seen and not now["preset"]))

    return finished


def frequency_off(frequency):
    return abs(frequency / 32 - 100e6) > 0.5e6


def lock_off_frequency(row, start=0):
    """Rows with lock high although the feedback was off frequency five periods before."""
    return [index for index in range(max(start, DROP_CYCLES), len(row.lock))
            if row.lock[index] and frequency_off(row.frequency[index - DROP_CYCLES])]


def late_drops(row, start=0):
    """Rows with lock still high five ref_clk edges after wide_pulse rose at the logic."""
    # wide_pulse[index] reaches the pin at the start of period index + 1
    return [index for index in range(start, len(row.lock) - DROP_CYCLES - 1)
            if row.wide_pulse[index] and row.lock[index + DROP_CYCLES + 1]]


def runs(levels, start=0):
    """(first, end) index pairs of the runs of 1 in levels from start on."""
    found = []
    first = None
    for index in range(start, len(levels)):
        if levels[index] and first is None:
            first = index
        elif not levels[index] and first is not None:
            found.append((first, index))
            first = None
    if first is not None:
        found.append((first, len(levels)))
    return found


def last_rise(levels):
    """Index where the final run of 1 starts, or None if levels ends at 0."""
    if not levels or not levels[-1]:
        return None
    rise = len(levels) - 1
    while rise > 0 and levels[rise - 1]:
        rise -= 1
    return rise


@cocotb.test()
async def startup_lock(dut):
    """Run mode from reset: the band and amp codes, lock, and the lock time."""
    parameters = nominal()
    harness = await start(dut, parameters, seed=11)
    await harness.run(START_PERIODS)
    row = harness.record

    # the nominal bank puts code 16 on the target at vmid, 18 MHz from either neighbour
    expected = nearest_band(parameters)
    assert row.band[-1] == expected, f"band {row.band[-1]}, nearest {expected}"
    assert row.amp[-1] == parameters.amp_ok_code, f"amp {row.amp[-1]}, least passing code {parameters.amp_ok_code}"
    assert row.lock[-1] == 1 and row.lost[-1] == 0 and row.cal_fail[-1] == 0
    lock_time = harness.lock_time()
    assert lock_time is not None and lock_time < LOCK_LIMIT_S, f"lock time {lock_time}"
    dut._log.info("lock time %.2f us, band %d, amp %d", lock_time * 1e6, row.band[-1], row.amp[-1])
    for lock, frequency in zip(row.lock, row.frequency):
        assert not (lock and frequency_off(frequency)), "lock while the feedback is off frequency"

    # five trial codes, the bracketing pair and the result; four trials of amp and the result
    band_moves = sum(1 for before, after in zip(row.band, row.band[1:]) if before != after)
    amp_moves = sum(1 for before, after in zip(row.amp, row.amp[1:]) if before != after)
    assert band_moves <= 8 and amp_moves <= 5, f"{band_moves} band and {amp_moves} amp changes"
    assert await harness.read(BAND_RESULT) == row.band[-1]
    assert await harness.read(AMP_RESULT) == row.amp[-1]
    assert (await harness.read(STATUS)) == 0x51


@cocotb.test()
async def band_hold_right(dut):
    """Band hold with the nearest code: preset first, then lock in that band."""
    parameters = nominal()
    code = nearest_band(parameters)
    harness = await start(dut, parameters, seed=12, band=code, mode=HOLD)
    await harness.run(1500)
    row = harness.record

    assert all(band == code for band, pd in zip(row.band, row.pd) if not pd)
    assert row.lock[-1] == 1 and row.lost[-1] == 0
    release = len(row.preset) - 1 - row.preset[::-1].index(1)
    opened = release
    while opened > 0 and row.preset[opened - 1]:
        opened -= 1
    # the preset run ahead of TRACK in band hold follows BIAS and AMP, which keep preset on too
    assert release - opened >= PRESET_PERIODS
    assert await harness.read(BAND_RESULT) == code


@cocotb.test()
async def band_hold_wrong(dut):
    """Band hold with the nearest code above that cannot reach the target: lost must set, and lock
    must never assert (DR4)."""
    parameters = nominal()
    code = unreachable_band(parameters)
    harness = await start(dut, parameters, seed=13, band=code, mode=HOLD)
    await harness.run(2500)
    row = harness.record

    assert not any(row.lock), f"lock asserted with the wrong band held, bands {sorted(set(row.band))}"
    assert row.lost[-1] == 1, "lost never set"
    assert await harness.read(STATUS) & 0x02

    # the return to TRACK after the loss presets again
    loss = row.lost.index(1)
    assert row.preset[loss + 2:loss + 2 + PRESET_PERIODS - 5] == [1] * (PRESET_PERIODS - 5)


@cocotb.test()
async def no_lock_off_frequency(dut):
    """A held code far below the target rails the loop, and lock must stay low."""
    parameters = nominal()
    code = max(nearest_band(parameters) - 6, 0)
    harness = await start(dut, parameters, seed=14, band=code, mode=HOLD)
    await harness.run(2500)
    row = harness.record

    assert frequency_off(row.frequency[-1]), "the plant reached the target with a far code"
    assert not any(row.lock)
    assert row.lost[-1] == 1


@cocotb.test()
async def reference_bypass(dut):
    """Mode 2 drives pd and bypass both high, and holds there."""
    harness = await start(dut, seed=15)
    await harness.run(300)
    await harness.write(CTRL, BYPASS)
    await harness.run(400)
    row = harness.record

    assert row.pd[-390:] == [1] * 390 and row.bypass[-390:] == [1] * 390
    assert not any(row.lock[-390:]) and not any(row.preset[-390:])
    assert harness.plant.frequency == 0
    assert (await harness.read(STATUS)) >> 4 & 7 == 0


@cocotb.test()
async def power_down(dut):
    """Mode 3 drives pd high with bypass low."""
    harness = await start(dut, seed=16)
    await harness.run(300)
    await harness.write(CTRL, POWER_DOWN)
    await harness.run(400)
    row = harness.record

    assert row.pd[-390:] == [1] * 390 and row.bypass[-390:] == [0] * 390
    assert not any(row.lock[-390:]) and not any(row.preset[-390:])
    assert harness.plant.frequency == 0


@cocotb.test()
async def cal_fail_amplitude(dut):
    """An oscillator that never reaches amplitude fails at amp code 15."""
    harness = await start(dut, nominal(amp_ok_code=16), seed=17)
    await harness.run(600)
    row = harness.record

    assert row.cal_fail[-1] == 1 and row.lock[-1] == 0
    assert 15 in row.amp, "code 15 was never tried"
    assert (await harness.read(STATUS)) == 0x64


@cocotb.test()
async def amp_hold(dut):
    """AMP hold keeps the start code without a search, and a held code short of amp_ok fails."""
    parameters = nominal()
    harness = await start(dut, parameters, seed=23)
    await harness.write(AMP, 0x10 | 9)
    await harness.write(CTRL, RUN | 0x04)
    await harness.run(300)
    row = harness.record
    assert all(amp == 9 for amp in row.amp[-280:]), "the held code moved"
    assert await harness.read(AMP_RESULT) == 9
    assert (await harness.read(STATUS)) >> 4 & 7 == 3, "no band search after the held code"

    await harness.write(AMP, 0x10 | (parameters.amp_ok_code - 1))
    await harness.write(CTRL, RUN | 0x04)
    await harness.run(300)
    assert harness.record.cal_fail[-1] == 1
    assert (await harness.read(STATUS)) == 0x64


async def band_edge_failure(dut, scale, code):
    harness = await start(dut, nominal(frequency_scale=scale), seed=18)
    await harness.run(2300)
    row = harness.record

    assert row.cal_fail[-1] == 1 and row.lock[-1] == 0
    assert await harness.read(BAND_RESULT) == code
    assert (await harness.read(STATUS)) == 0x64


@cocotb.test()
async def cal_fail_below_code_0(dut):
    """A bank whose code 0 runs well above the target fails at code 0 (DR12)."""
    parameters = nominal()
    scale = 1.02 * TARGET_HZ / parameters.band_frequency(0, parameters.vmid)
    await band_edge_failure(dut, scale, 0)


@cocotb.test()
async def cal_fail_above_code_31(dut):
    """A bank whose code 31 runs well below the target fails at code 31 (DR12)."""
    parameters = nominal()
    scale = 0.98 * TARGET_HZ / parameters.band_frequency(31, parameters.vmid)
    await band_edge_failure(dut, scale, 31)


@cocotb.test()
async def reference_stops(dut):
    """The reference stopping in lock clears lock and sets lost from fb_clk, and once it is back run mode
    tracks in the same band with no search (DR5)."""
    harness = await start(dut, seed=19)
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    assert harness.record.lock[-1] == 1, "no lock before the reference stopped"
    await harness.run(50)
    band = harness.record.band[-1]

    harness.plant.reference_on = False
    await harness.run(15)
    row = harness.record
    assert row.lock[-1] == 0 and row.lost[-1] == 1, "lock held 150 ns after the reference stopped"
    await harness.run(100)
    assert not any(row.lock[-100:]) and all(row.lost[-100:])

    # the watchdog's loss returns to TRACK in the same band, and lost stays in STATUS
    mark = len(row.lock)
    harness.plant.reference_on = True
    await harness.run(20)
    status = await harness.read(STATUS)
    assert status & 0x03 == 0x02, "lost not kept in STATUS"
    assert status >> 4 & 7 == 4, f"state {status >> 4 & 7} after the reference came back, not TRACK"
    await harness.run(TRACK_PERIODS, until=lambda now: now["lock"])
    assert row.lock[-1] == 1, "no lock within 10 us of the reference coming back"
    assert set(row.band[mark:]) == {band} and not any(row.preset[mark:]), "the band was searched again"


@cocotb.test()
async def stall_reaches_status_synchronised(dut):
    """The watchdog's stall, from fb_clk, reaches STATUS's lock bit only through its two-flop synchroniser
    into ref_clk: with STATUS addressed, the lock pin falls while the reference is stopped, the register
    keeps 0x51 for the first two ref_clk edges after the reference is back, and reads lock 0 from the third
    on, with lost set by the fifth."""
    harness = await start(dut, seed=19)
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    assert harness.record.lock[-1] == 1, "no lock before the reference stopped"
    await harness.run(50)
    assert (await harness.read(STATUS)) == 0x51, "STATUS before the stop"

    # reg_addr stays on STATUS, and reg_rdata is taken before each period's ref_clk edge
    harness.plant.reference_on = False
    stopped = []
    for _ in range(20):
        await harness.period()
        stopped.append(level(dut.reg_rdata))
    row = harness.record
    assert row.lock[-1] == 0 and row.lost[-1] == 1, "the watchdog did not fire with the reference stopped"
    assert set(stopped) == {0x51}, f"reg_rdata moved with ref_clk stopped: {[hex(value) for value in stopped]}"

    harness.plant.reference_on = True
    reads = []
    for _ in range(6):
        await harness.period()
        reads.append(level(dut.reg_rdata))
    edges = [hex(value) for value in reads]
    dut._log.info("STATUS on the ref_clk edges after the reference came back: %s", " ".join(edges))
    # reads[k] holds what reg_rdata took on the (k + 1)-th ref_clk edge after the reference came back
    assert reads[0] & 0x01 and reads[1] & 0x01, f"STATUS lock fell before the synchroniser's two flops: {edges}"
    assert not any(value & 0x01 for value in reads[2:]), f"STATUS lock did not fall on the third edge: {edges}"
    assert reads[4] & 0x03 == 0x02 and reads[5] & 0x03 == 0x02, f"lost not set in STATUS: {edges}"


@cocotb.test()
async def reset_without_reference(dut):
    """Reset with the reference stopped clears lock and lost with no ref_clk edge (DR5)."""
    harness = await start(dut, seed=24)
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    assert harness.record.lock[-1] == 1, "no lock before the reference stopped"
    harness.plant.reference_on = False
    await harness.run(20)
    assert harness.record.lost[-1] == 1

    dut.rst_n.value = 0
    await harness.run(3)
    now = harness.outputs()
    assert now["lock"] == 0 and now["lost"] == 0 and now["pd"] == 1, f"outputs in reset {now}"
    dut.rst_n.value = 1
    await harness.run(30)
    assert harness.record.lost[-1] == 0, "the watchdog fired again after reset"

    harness.plant.reference_on = True
    harness.release_time = harness.plant.time
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    assert harness.record.lock[-1] == 1, "no lock after the reference came back"


@cocotb.test()
async def mode_write_in_search(dut):
    """A power-down write during the band search restarts from OFF, and run mode locks again."""
    harness = await start(dut, seed=20)
    await harness.run(800)
    assert (await harness.read(STATUS)) >> 4 & 7 == 3, "not in BAND"
    await harness.write(CTRL, POWER_DOWN)
    await harness.run(3)
    assert harness.record.pd[-1] == 1 and harness.record.preset[-1] == 0
    assert (await harness.read(STATUS)) >> 4 & 7 == 0

    await harness.write(CTRL, RUN)
    mark = len(harness.record.lock)
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    assert harness.record.lock[-1] == 1
    assert len(harness.record.lock) - mark > 1800, "the search did not start again"


@cocotb.test()
async def reset_in_lock(dut):
    """Reset in lock returns every output to its reset value, and the loop locks again."""
    harness = await start(dut, seed=21)
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    assert harness.record.lock[-1] == 1

    dut.rst_n.value = 0
    await harness.run(5)
    now = harness.outputs()
    assert now == {"band": 16, "amp": 8, "preset": 0, "pd": 1, "bypass": 0, "lock": 0, "lost": 0, "cal_fail": 0,
                   "frac": 0, "ratio": 16}
    dut.rst_n.value = 1
    harness.release_time = harness.plant.time
    mark = len(harness.record.lock)
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    assert harness.record.lock[-1] == 1
    assert harness.record.time[-1] - harness.release_time < LOCK_LIMIT_S
    assert len(harness.record.lock) > mark


@cocotb.test()
async def register_map(dut):
    """Reset values, read and write, read-only registers, and the clearing of lost."""
    harness = await start(dut, seed=22)

    # STATUS first, while the sequencer is still in OFF
    resets = {STATUS: 0, CTRL: RUN | DITHER, BAND: 16, AMP: 8, BAND_RESULT: 0, AMP_RESULT: 0, COUNT: 0,
              RATIO_INT: 16, RATIO_FRAC_LO: 0, RATIO_FRAC_HI: 0}
    for address, value in resets.items():
        got = await harness.read(address)
        assert got == value, f"address {address} reads {got:#x}, reset {value:#x}"
    await harness.write(CTRL, POWER_DOWN)
    await harness.run(10)
    resets[CTRL] = POWER_DOWN
    for address in range(10, 16):
        assert await harness.read(address) == 0

    await harness.write(BAND, 0xFF)
    assert await harness.read(BAND) == 0x1F
    await harness.write(BAND, 0x05)
    assert await harness.read(BAND) == 0x05
    await harness.write(AMP, 0x1A)
    assert await harness.read(AMP) == 0x1A
    await harness.write(AMP, 0x03)
    assert await harness.read(AMP) == 0x03
    await harness.write(CTRL, POWER_DOWN | 0x04)
    assert await harness.read(CTRL) == POWER_DOWN, "restart did not clear itself"

    for address in (STATUS, BAND_RESULT, AMP_RESULT, COUNT):
        await harness.write(address, 0x3F)
        got = await harness.read(address)
        assert got == resets[address], f"read-only address {address} took a write ({got:#x})"

    # lost is set through the band hold of a wrong code, then cleared by a write of 1 to STATUS bit 1
    code = unreachable_band(nominal())
    await harness.write(BAND, code)
    await harness.write(CTRL, HOLD)
    await harness.run(2500, until=lambda now: now["lost"])
    assert harness.record.lost[-1] == 1
    await harness.write(CTRL, POWER_DOWN)
    await harness.run(5)
    assert await harness.read(STATUS) & 0x02
    await harness.write(STATUS, 0x01)
    assert await harness.read(STATUS) & 0x02, "a write of 0 to bit 1 cleared lost"
    await harness.write(STATUS, 0x02)
    assert await harness.read(STATUS) == 0


@cocotb.test()
async def band_boundary_sweep(dut):
    """The target 2 MHz above and below every boundary between adjacent codes at vmid, with
    random start phases: the result must be one of the two codes and land within 0.21 V
    of vmid for a 60 MHz/V law (DR10)."""
    base = nominal()
    frequencies = band_frequencies(base, base.vmid)
    generator = np.random.default_rng(SEED)
    misses = []
    outcomes = []
    harness = None
    for lower in range(31):
        boundary = 0.5 * (frequencies[lower] + frequencies[lower + 1])
        for offset in (2e6, -2e6):
            scale = (TARGET_HZ - offset) / boundary
            parameters = dataclasses.replace(base, frequency_scale=scale)
            plant = start_plant(parameters, int(generator.integers(1 << 31)))
            if harness is None:
                harness = Harness(dut, plant)
            else:
                harness.use(plant)
            await harness.reset(3)
            finished = await harness.run(2400, until=search_finished())
            code = harness.record.band[-1]
            landing = (TARGET_HZ - parameters.band_frequency(code, parameters.vmid)) / KVCO_LAW
            outcomes.append((lower, offset, code, round(landing, 3)))
            if (finished is None or code not in (lower, lower + 1) or abs(landing) > LANDING_LIMIT_V
                    or harness.record.cal_fail[-1]):
                misses.append(outcomes[-1])
    worst = max(outcomes, key=lambda outcome: abs(outcome[3]))
    dut._log.info("worst landing %.3f V at the boundary above code %d (offset %+.0f MHz, result %d)",
                  worst[3], worst[0], worst[1] / 1e6, worst[2])
    dut._log.info("results above the lower code: %d of %d", sum(o[2] == o[0] + 1 for o in outcomes), len(outcomes))
    assert not misses, f"boundary misses (lower code, offset, result, landing V): {misses}"


@cocotb.test()
async def missing_reference_edge(dut):
    """One reference edge missing in lock, over six seeded start phases and window positions: lock is back
    within 5 us of the missing edge in the same band, with no search and no cal_fail (DR15, DR20)."""
    generator = np.random.default_rng(SEED + 1)
    harness = None
    misses = []
    for seed in MISSING_EDGE_SEEDS:
        plant = start_plant(nominal(), seed)
        if harness is None:
            harness = Harness(dut, plant)
        else:
            harness.use(plant)
        await harness.reset()
        await harness.run(START_PERIODS, until=lambda now: now["lock"])
        row = harness.record
        if not row.lock[-1]:
            misses.append((seed, "no lock before the missing edge"))
            continue
        # a seeded wait moves the missing edge across the detector's windows
        await harness.run(100 + int(generator.integers(64)))
        band = row.band[-1]
        mark = len(row.lock)
        harness.plant.reference_on = False
        await harness.run(1)
        harness.plant.reference_on = True
        await harness.run(700)

        edge = row.time[mark]
        rise = last_rise(row.lock[mark:])
        fall = row.lock[mark:].index(0) if 0 in row.lock[mark:] else None
        relock = None if rise is None else row.time[mark + rise] - edge
        errors = np.abs(row.phase_error[mark:])
        outside = np.flatnonzero(errors > 100e-12)
        settled = mark if outside.size == 0 else mark + outside[-1] + 1
        settled = None if settled == len(row.time) else row.time[settled] - edge
        dut._log.info("seed %d: lock fell %s periods after the missing edge, back after %s us, worst phase "
                      "error %.0f ps, inside 100 ps from %s us, band %d", seed, fall,
                      "-" if relock is None else f"{relock * 1e6:.2f}", errors.max() * 1e12,
                      "-" if settled is None else f"{settled * 1e6:.2f}", row.band[-1])
        if relock is None or relock > RELOCK_LIMIT_S:
            misses.append((seed, f"lock back after {relock} s"))
        if set(row.band[mark:]) != {band} or any(row.preset[mark:]):
            misses.append((seed, f"band search, bands {sorted(set(row.band[mark:]))}"))
        if any(row.cal_fail[mark:]):
            misses.append((seed, "cal_fail"))
        if late_drops(row, mark):
            misses.append((seed, "lock held after a wide pulse"))
    assert not misses, f"missing-edge misses (seed, what): {misses}"


@cocotb.test()
async def dividers_stop_in_lock(dut):
    """fb_clk and cnt_clk stop in lock: lock falls, TRACK times out once after 10 us, the search with a dead
    counter ends at code 31 and cal_fail sets (DR17)."""
    harness = await start(dut, seed=25)
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    row = harness.record
    assert row.lock[-1] == 1, "no lock before the dividers stopped"
    await harness.run(50)
    mark = len(row.lock)

    harness.plant.stop_dividers()
    finished = await harness.run(TRACK_PERIODS + 1600, until=lambda now: now["cal_fail"])
    assert finished is not None, f"no cal_fail {len(row.lock) - mark} periods after the dividers stopped"

    fall = row.lock[mark:].index(0)
    searches = runs(row.preset, mark)
    assert not any(row.lock[mark + fall:]), "lock asserted again with the dividers stopped"
    assert not late_drops(row, mark), "lock held after a wide pulse"
    assert len(searches) == 1, f"{len(searches)} preset runs after the stop"
    track = searches[0][0] - (mark + fall)
    assert abs(track - TRACK_PERIODS) <= 3, f"{track} periods in TRACK before the search"
    dut._log.info("lock fell %d periods after the stop, %d periods in TRACK, cal_fail %d periods after "
                  "the stop", fall, track, finished)
    assert await harness.read(BAND_RESULT) == 31
    assert (await harness.read(STATUS)) == 0x66


@cocotb.test()
async def held_band_timeout(dut):
    """Band hold with the nearest code below the target that cannot reach it: every 10 us in TRACK ends in
    lost and a new preset of the same code, the band never moves and lock never asserts (DR16, DR18)."""
    parameters = nominal()
    code = unreachable_band(parameters, -1)
    harness = await start(dut, parameters, seed=26, band=code, mode=HOLD)
    await harness.run(1600, until=lambda now: now["lost"])
    row = harness.record
    assert row.lost[-1] == 1, "lost never set"
    await harness.write(STATUS, 0x02)
    await harness.run(1600)

    assert not any(row.lock), "lock asserted with the wrong band held"
    assert {band for band, pd in zip(row.band, row.pd) if not pd} == {code}, "the band moved"
    presets = runs(row.preset)
    assert len(presets) >= 3, f"preset runs {presets}"
    for (_, end), (first, _) in zip(presets, presets[1:]):
        assert abs(first - end - TRACK_PERIODS) <= 3, f"{first - end} periods in TRACK between presets"
    for first, end in presets[1:3]:
        assert end - first >= PRESET_PERIODS - 5, f"a preset of {end - first} periods"
    # lost, cleared after the first timeout, sets again at the second
    cleared = runs(row.lost)
    assert len(cleared) == 2 and abs(cleared[1][0] - presets[2][0]) <= 2, f"lost runs {cleared}"
    status = await harness.read(STATUS)
    assert status & 0x07 == 0x02 and status >> 4 & 7 == 4, f"STATUS {status:#x}"


@cocotb.test()
async def band_counts_but_cannot_hold(dut):
    """A bank of wide steps and a narrow varactor puts the target midway between codes 15 and 16, 14 MHz
    (4.6 counts) from each: the search accepts one, the loop cannot reach the target, and 10 us of TRACK
    end in cal_fail with no second search (DR19)."""
    base = nominal()
    stretch = 1.6
    unit = base.bit_capacitance[0]
    wide_steps = dict(bit_capacitance=base.bit_capacitance * stretch,
                      fixed_capacitance=base.fixed_capacitance - 15 * (stretch - 1) * unit,
                      varactor_span=base.varactor_span / 20)
    unscaled = nominal(**wide_steps)
    middle = 0.5 * (unscaled.band_frequency(15, unscaled.vmid) + unscaled.band_frequency(16, unscaled.vmid))
    parameters = nominal(**wide_steps, frequency_scale=TARGET_HZ / middle)
    assert parameters.lock_voltage(15) is None and parameters.lock_voltage(16) is None

    harness = await start(dut, parameters, seed=27)
    finished = await harness.run(START_PERIODS + TRACK_PERIODS, until=lambda now: now["cal_fail"])
    row = harness.record
    assert finished is not None, "no cal_fail"
    code = await harness.read(BAND_RESULT)
    assert code in (15, 16), f"search result {code}"
    assert not any(row.lock), "lock asserted in a band that cannot reach the target"
    presets = runs(row.preset)
    assert len(presets) == 1, f"preset runs {presets}"
    track = len(row.lock) - 1 - presets[0][1]
    assert abs(track - TRACK_PERIODS) <= 3, f"{track} periods in TRACK"
    assert (await harness.read(STATUS)) == 0x66


@cocotb.test()
async def lock_drops_off_frequency(dut):
    """The tank drifts up by 3 % in 10 us after lock, past the band's reach: lock falls no later than five
    periods after the feedback moves more than 0.5 MHz from 100 MHz, TRACK holds the band for 10 us, and
    run mode then searches again and locks in a new band (DR16)."""
    parameters = nominal()
    harness = await start(dut, parameters, seed=28)
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    row = harness.record
    assert row.lock[-1] == 1, "no lock before the drift"
    band = row.band[-1]
    mark = len(row.lock)

    for step in range(TRACK_PERIODS):
        harness.plant.frequency_shift = 1 + 0.03 * (step + 1) / TRACK_PERIODS
        await harness.period()
    await harness.run(3000, until=lambda now: now["lock"])

    assert not lock_off_frequency(row), "lock while the feedback is off frequency"
    assert not late_drops(row), "lock held after a wide pulse"
    fall = mark + row.lock[mark:].index(0)
    left = next(index for index in range(mark, len(row.lock)) if frequency_off(row.frequency[index]))
    searches = runs(row.preset, mark)
    assert len(searches) == 1, f"preset runs {searches}"
    assert set(row.band[mark:searches[0][0]]) == {band}, "the band moved before the search"
    track = searches[0][0] - fall
    assert abs(track - TRACK_PERIODS) <= 3, f"{track} periods in TRACK before the search"
    assert row.lost[searches[0][0]] == 1
    dut._log.info("lock fell %d periods into the drift, %d periods before the feedback left 0.5 MHz; "
                  "band %d, then %d", fall - mark, left - fall, band, row.band[-1])

    shifted = nominal(frequency_scale=1.03)
    assert row.lock[-1] == 1 and row.band[-1] == nearest_band(shifted), f"band {row.band[-1]} after the drift"
    assert not frequency_off(row.frequency[-1])


# fractional mode

FRAC_HOLD_PERIODS = 10_000
SDM_CYCLES = 4096
SETTLED_LIMIT_S = 100e-12
SETTLED_EDGES = 1000
RATIO_BYTES = (RATIO_INT, RATIO_FRAC_LO, RATIO_FRAC_HI)
STATE_LOCKED = 5
# the periods that a CTRL write takes to restart the sequencer and lower lock
RESTART_PERIODS = 5


def ratio_code(ratio):
    """Register value of R, the nearest multiple of 2^-16."""
    return round(ratio * 65536)


def ratio_bytes(ratio):
    code = ratio_code(ratio)
    return {RATIO_INT: code >> 16, RATIO_FRAC_LO: code & 0xFF, RATIO_FRAC_HI: code >> 8 & 0xFF}


def frac_target(ratio):
    return 2 * ratio * 100e6


def nearest_frac_band(parameters, ratio):
    frequencies = band_frequencies(parameters, parameters.vmid)
    return min(range(32), key=lambda band: abs(frequencies[band] - frac_target(ratio)))


async def write_ratio(harness, ratio, order=RATIO_BYTES):
    values = ratio_bytes(ratio)
    for address in order:
        await harness.write(address, values[address])


async def start_fractional(dut, ratio, parameters=None, seed=1, mode=RUN, band=None):
    """Resets the DUT, writes R and then CTRL with frac and dither, which restarts it."""
    harness = Harness(dut, start_plant(parameters or nominal(), seed))
    await harness.reset()
    await write_ratio(harness, ratio)
    if band is not None:
        await harness.write(BAND, band)
    await harness.write(CTRL, mode | FRAC | DITHER)
    return harness


async def relock(harness, mode=RUN | FRAC | DITHER | RESTART):
    """Writes CTRL, waits for lock to fall and then to rise again; returns the periods that it took from the
    write, or None."""
    await harness.write(CTRL, mode)
    await harness.run(RESTART_PERIODS)
    locked = await harness.run(START_PERIODS, until=lambda now: now["lock"])
    return None if locked is None else locked + RESTART_PERIODS + 2


def unheld(values):
    """values from the first one that is not the held ratio 16."""
    start = next((index for index, value in enumerate(values) if value != sdm.HELD_RATIO), len(values))
    return list(values[start:])


def check_modulator(harness, ratio, dither):
    """The ratios that the divider took after the held 16s equal the Python modulator's from its start."""
    code = ratio_code(ratio)
    taken = unheld([value for _, value in harness.feedback])
    expected = unheld(sdm.ratio_sequence(code >> 16, code & 0xFFFF, dither, len(taken) + 16).tolist())
    assert len(taken) >= SDM_CYCLES, f"only {len(taken)} modulator steps"
    mismatch = next((index for index, (got, want) in enumerate(zip(taken, expected)) if got != want), None)
    assert mismatch is None, \
        f"ratio {taken[mismatch]} at step {mismatch}, the Python modulator gives {expected[mismatch]}"
    return len(taken)


def settling_time(harness, ratio):
    """Time of the last feedback edge whose phase error, less the modulator's accumulated phase, lies more than
    100 ps from its mean over the last 1000 edges, and the spread of that residue over those edges."""
    times = np.array([time for time, _ in harness.feedback])
    taken = np.array([value for _, value in harness.feedback], dtype=float)
    references = np.array(harness.plant.core.ref_edges)
    after = np.clip(np.searchsorted(references, times), 1, len(references) - 1)
    errors = np.where(times - references[after - 1] <= references[after] - times,
                      times - references[after - 1], times - references[after])
    # the ratio taken at edge k sets the period from edge k + 1 to k + 2
    period = 1 / harness.plant.parameters.f_ref
    steps = (taken - ratio) * period / ratio
    accumulated = np.concatenate(([0.0, 0.0], np.cumsum(steps[:-2])))
    residue = errors - accumulated
    residue -= residue[-SETTLED_EDGES:].mean()
    outside = np.flatnonzero(np.abs(residue) > SETTLED_LIMIT_S)
    settled = times[outside[-1] + 1] if outside.size else times[0]
    return settled, float(np.ptp(residue[-SETTLED_EDGES:]))


def count_rises(levels, start=0):
    return sum(1 for index in range(max(start, 1), len(levels)) if levels[index] and not levels[index - 1])


async def fractional_hold(dut, ratio, seed):
    parameters = nominal()
    harness = await start_fractional(dut, ratio, parameters, seed=seed)
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    row = harness.record
    assert row.lock[-1] == 1, f"no lock at R = {ratio}"
    lock_time = row.time[-1] - harness.release_time
    mark = len(row.lock)
    await harness.run(FRAC_HOLD_PERIODS)

    held = slice(mark, len(row.lock))
    assert all(row.lock[held]), f"lock fell {row.lock[held].count(0)} times over {FRAC_HOLD_PERIODS} periods"
    assert not any(row.lost[held]) and not any(row.cal_fail[held])
    assert row.band[-1] == nearest_frac_band(parameters, ratio), f"band {row.band[-1]}"
    assert set(row.frac[held]) == {1} and len(set(row.ratio[held])) > 1, "the modulator is not running"
    mean = float(np.mean(row.frequency[held]))
    assert abs(mean / frac_target(ratio) - 1) < 1e-4, f"mean frequency {mean / 1e9:.6f} GHz"
    steps = check_modulator(harness, ratio, dither=True)

    # lock time to the later of lock and the phase error, less the modulator's phase, settling within 100 ps
    settled, spread = settling_time(harness, ratio)
    settled_time = max(lock_time, settled - harness.release_time)
    assert settled_time < LOCK_LIMIT_S, f"lock time {settled_time * 1e6:.2f} us"
    errors = np.array(row.phase_error[held])
    dut._log.info("R = %.6f: lock rose %.2f us after reset release (band search and the write included), lock "
                  "time %.2f us with the phase settled, residue spread %.1f ps, band %d, mean oscillator "
                  "%.6f GHz, phase error %.3f to %.3f ns, ratios %s, %d modulator steps as the Python model",
                  ratio, lock_time * 1e6, settled_time * 1e6, spread * 1e12, row.band[-1], mean / 1e9,
                  errors.min() * 1e9, errors.max() * 1e9, sorted(set(row.ratio[held])), steps)


@cocotb.test()
async def frac_lock_15_625(dut):
    """Fractional start-up at R = 15.625: lock held and lost clear over 10 000 reference cycles."""
    await fractional_hold(dut, 15.625, seed=41)


@cocotb.test()
async def frac_lock_fine_step(dut):
    """Fractional start-up at R = 16 + 1/128: lock held and lost clear over 10 000 reference cycles."""
    await fractional_hold(dut, 16 + 1 / 128, seed=42)


@cocotb.test()
async def frac_band_boundary_sweep(dut):
    """The fractional search, whose final comparison is shorter, at R = 15.625 with the target 2 MHz above and
    below every fifth boundary between adjacent codes at vmid: the result must be one of the two codes and land
    within 0.21 V of vmid for a 60 MHz/V law. FRAC_SWEEP_OFFSETS_MHZ (a list) and FRAC_SWEEP_STRIDE widen
    the sweep for a run by hand."""
    base = nominal()
    ratio = 15.625
    frequencies = band_frequencies(base, base.vmid)
    offsets = [float(word) * 1e6 for word in os.environ.get("FRAC_SWEEP_OFFSETS_MHZ", "2").split(",")]
    stride = int(os.environ.get("FRAC_SWEEP_STRIDE", "5"))
    generator = np.random.default_rng(SEED + 2)
    misses = []
    outcomes = []
    ends = []
    harness = None
    for lower in range(0, 31, stride):
        boundary = 0.5 * (frequencies[lower] + frequencies[lower + 1])
        for offset in [sign * size for size in offsets for sign in (1, -1)]:
            parameters = dataclasses.replace(base, frequency_scale=(frac_target(ratio) - offset) / boundary)
            plant = start_plant(parameters, int(generator.integers(1 << 31)))
            if harness is None:
                harness = Harness(dut, plant)
            else:
                harness.use(plant)
            await harness.reset(3)
            await write_ratio(harness, ratio)
            await harness.write(CTRL, RUN | FRAC | DITHER)
            await harness.run(RESTART_PERIODS)
            mark = len(harness.record.time)
            finished = await harness.run(2400, until=search_finished())
            code = harness.record.band[-1]
            landing = (frac_target(ratio) - parameters.band_frequency(code, parameters.vmid)) / KVCO_LAW
            outcomes.append((lower, offset, code, round(landing, 3)))
            ends.append(harness.record.time[-1] - harness.record.time[mark])
            if (finished is None or code not in (lower, lower + 1) or abs(landing) > LANDING_LIMIT_V
                    or harness.record.cal_fail[-1]):
                misses.append(outcomes[-1])
    worst = max(outcomes, key=lambda outcome: abs(outcome[3]))
    dut._log.info("worst landing %.3f V at the boundary above code %d (offset %+.0f MHz, result %d); the search "
                  "ended %.2f to %.2f us after the restart", worst[3], worst[0], worst[1] / 1e6, worst[2],
                  min(ends) * 1e6, max(ends) * 1e6)
    assert not misses, f"boundary misses (lower code, offset, result, landing V): {misses}"


@cocotb.test()
async def frac_retune_byte_orders(dut):
    """A retune between R = 16.4 and 15.6, which differ in all three bytes, written a byte at a time in each
    of the six orders while locked: the loop stays in LOCKED through the writes, and the restart that loads
    the new R restarts it once, with no cal_fail, and it locks at the new R (DR26)."""
    parameters = nominal()
    harness = await start_fractional(dut, 16.4, parameters, seed=43)
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    row = harness.record
    assert row.lock[-1] == 1, "no lock at R = 16.4"

    ratio = 16.4
    orders = list(itertools.permutations(RATIO_BYTES))
    for order in orders:
        ratio = 15.6 if ratio == 16.4 else 16.4
        mark = len(row.lock)
        await write_ratio(harness, ratio, order)
        status = await harness.read(STATUS)
        assert all(row.lock[mark:]) and not any(row.pd[mark:]), f"the writes in order {order} restarted the loop"
        assert status >> 4 & 7 == STATE_LOCKED and not status & 0x04, f"STATUS {status:#x} after order {order}"
        assert await harness.read(RATIO_INT) == ratio_bytes(ratio)[RATIO_INT]

        mark = len(row.lock)
        locked = await relock(harness)
        assert locked is not None, f"no lock at R = {ratio} after order {order}"
        assert count_rises(row.pd, mark) == 1, f"{count_rises(row.pd, mark)} restarts after order {order}"
        assert not any(row.cal_fail[mark:]), f"cal_fail after order {order}"
        assert row.band[-1] == nearest_frac_band(parameters, ratio), f"band {row.band[-1]} at R = {ratio}"
        dut._log.info("order %s: lock at R = %.4f %d periods after the restart", order, ratio, locked)


@cocotb.test()
async def frac_ratio_limits(dut):
    """R = 15.59 and 16.41 set cal_fail at the restart with no search, and R = 15.6 and 16.4 lock."""
    parameters = nominal()
    harness = Harness(dut, start_plant(parameters, 44))
    await harness.reset()
    row = harness.record
    for ratio in (15.59, 16.41, 15.6, 16.4):
        await write_ratio(harness, ratio)
        mark = len(row.lock)
        if 15.6 <= ratio <= 16.4:
            locked = await relock(harness)
            assert locked is not None and not any(row.cal_fail[mark + RESTART_PERIODS:]), f"no lock at R = {ratio}"
            assert row.band[-1] == nearest_frac_band(parameters, ratio), f"band {row.band[-1]} at R = {ratio}"
            dut._log.info("R = %.4f: lock %d periods after the restart, band %d", ratio, locked, row.band[-1])
        else:
            await harness.write(CTRL, RUN | FRAC | DITHER | RESTART)
            await harness.run(20)
            settled = mark + RESTART_PERIODS
            assert row.cal_fail[-1] == 1, f"no cal_fail at R = {ratio}"
            assert not any(row.preset[settled:]) and all(row.pd[settled:]), f"a search ran at R = {ratio}"
            assert (await harness.read(STATUS)) == 0x64


@cocotb.test()
async def frac_to_integer_in_lock(dut):
    """A CTRL write of integer run mode in a fractional lock restarts the loop, which locks at 3.2 GHz with the
    modulator held at 16."""
    parameters = nominal()
    harness = await start_fractional(dut, 15.625, parameters, seed=45)
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    row = harness.record
    assert row.lock[-1] == 1, "no fractional lock"

    mark = len(row.lock)
    locked = await relock(harness, RUN | DITHER)
    await harness.run(200)
    assert locked is not None and row.lock[-1] == 1 and not any(row.cal_fail[mark:]), "no integer lock"
    assert count_rises(row.pd, mark) == 1
    assert set(row.frac[mark + RESTART_PERIODS:]) == {0}
    # ratio keeps its last value while fb_clk is stopped in OFF, and the modulator, held since the
    # restart, returns it to 16 within three fb_clk edges of the oscillator's start
    start = row.pd.index(0, row.pd.index(1, mark))
    assert set(row.ratio[start + RESTART_PERIODS:]) == {16}, f"ratios {sorted(set(row.ratio[start:]))}"

    assert row.band[-1] == nearest_band(parameters)
    assert not frequency_off(row.frequency[-1])


@cocotb.test()
async def frac_band_hold(dut):
    """Band hold in fractional mode: preset for 3 us in the held code, then the modulator runs and the loop
    locks at R = 15.625 in that code."""
    parameters = nominal()
    code = nearest_frac_band(parameters, 15.625)
    harness = await start_fractional(dut, 15.625, parameters, seed=46, mode=HOLD, band=code)
    # the integer start-up after reset runs until the CTRL write has restarted the sequencer
    mark = len(harness.record.lock) + RESTART_PERIODS
    await harness.run(1500)
    row = harness.record

    assert all(band == code for band, pd in zip(row.band[mark:], row.pd[mark:]) if not pd)
    release = last_rise(row.lock)
    assert release is not None and row.lock[-1] == 1 and row.lost[-1] == 0 and not any(row.cal_fail)
    presets = runs(row.preset)
    assert presets[-1][1] - presets[-1][0] >= PRESET_PERIODS
    assert set(row.ratio[presets[-1][1] + 5:]) != {16}, "the modulator did not run after the preset"
    assert set(row.ratio[:presets[-1][0]]) == {16}
    assert await harness.read(BAND_RESULT) == code


@cocotb.test()
async def frac_missing_reference_edge(dut):
    """One reference edge missing in a fractional lock: lock is back within 5 us in the same band, with no
    search and no cal_fail."""
    harness = await start_fractional(dut, 15.625, nominal(), seed=47)
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    row = harness.record
    assert row.lock[-1] == 1, "no lock before the missing edge"
    await harness.run(117)
    band = row.band[-1]
    mark = len(row.lock)
    harness.plant.reference_on = False
    await harness.run(1)
    harness.plant.reference_on = True
    await harness.run(700)

    rise = last_rise(row.lock[mark:])
    assert rise is not None and row.time[mark + rise] - row.time[mark] < RELOCK_LIMIT_S, "lock not back in 5 us"
    assert set(row.band[mark:]) == {band} and not any(row.preset[mark:]), "band search after the missing edge"
    assert not any(row.cal_fail[mark:])
    assert not late_drops(row, mark), "lock held after a wide pulse"
    fall = row.lock[mark:].index(0) if 0 in row.lock[mark:] else None
    dut._log.info("lock fell %s periods after the missing edge and was back after %.2f us", fall,
                  (row.time[mark + rise] - row.time[mark]) * 1e6)


@cocotb.test()
async def ratio_registers(dut):
    """The ratio registers and dither read back as written, and in integer lock their writes restart nothing;
    an integer restart ignores a ratio out of range."""
    harness = await start(dut, seed=48)
    for address, value in ((RATIO_INT, 16), (RATIO_FRAC_LO, 0), (RATIO_FRAC_HI, 0), (CTRL, RUN | DITHER)):
        got = await harness.read(address)
        assert got == value, f"address {address} reads {got:#x} after reset, not {value:#x}"
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    row = harness.record
    assert row.lock[-1] == 1, "no integer lock"

    mark = len(row.lock)
    for address, value in ((RATIO_INT, 0xFF), (RATIO_FRAC_LO, 0xA5), (RATIO_FRAC_HI, 0x5A), (CTRL, RUN)):
        await harness.write(address, value)
    status = await harness.read(STATUS)
    assert all(row.lock[mark:]) and not any(row.pd[mark:]), "a ratio or dither write restarted the loop"
    assert status == 0x51, f"STATUS {status:#x}"
    for address, value in ((RATIO_INT, 0x1F), (RATIO_FRAC_LO, 0xA5), (RATIO_FRAC_HI, 0x5A), (CTRL, RUN)):
        got = await harness.read(address)
        assert got == value, f"address {address} reads {got:#x}, written {value:#x}"
    await harness.write(CTRL, RUN | DITHER)
    assert await harness.read(CTRL) == RUN | DITHER
    assert all(row.lock[mark:]), "the dither write restarted the loop"

    # R = 31.97 is out of range, and integer mode ignores it
    mark = len(row.lock)
    await harness.write(CTRL, RUN | RESTART)
    await harness.run(600)
    assert count_rises(row.pd, mark) == 1 and any(row.preset[mark:]), "no restart and search"
    assert not any(row.cal_fail[mark:]) and set(row.ratio) == {16} and set(row.frac) == {0}

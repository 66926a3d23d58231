"""Self-checking cases of pll_ctrl, each closing its loops around the Plant."""

import dataclasses

import cocotb
import numpy as np
from harness import (AMP, AMP_RESULT, BAND, BAND_RESULT, BYPASS, COUNT, CTRL, HOLD, POWER_DOWN, RUN, STATUS,
                     TARGET_HZ, Harness, Parameters, band_frequencies, nearest_band, start_plant)

SEED = 20261222
START_PERIODS = 3000
LOCK_LIMIT_S = 25e-6
PRESET_PERIODS = 300
KVCO_LAW = 60e6
LANDING_LIMIT_V = 0.21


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
    """The reference stopping in lock clears lock and sets lost from fb_clk (DR5)."""
    harness = await start(dut, seed=19)
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    assert harness.record.lock[-1] == 1, "no lock before the reference stopped"
    await harness.run(50)

    harness.plant.reference_on = False
    await harness.run(15)
    row = harness.record
    assert row.lock[-1] == 0 and row.lost[-1] == 1, "lock held 150 ns after the reference stopped"
    await harness.run(100)
    assert not any(row.lock[-100:]) and all(row.lost[-100:])

    # run mode searches again once the reference is back, and lost stays in STATUS
    harness.plant.reference_on = True
    await harness.run(20)
    status = await harness.read(STATUS)
    assert status & 0x03 == 0x02, "lost not kept in STATUS"
    assert status >> 4 & 7 == 3, "run mode did not return to BAND"
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    assert harness.record.lock[-1] == 1, "no lock after the reference came back"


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
    assert now == {"band": 16, "amp": 8, "preset": 0, "pd": 1, "bypass": 0, "lock": 0, "lost": 0, "cal_fail": 0}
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
    resets = {STATUS: 0, CTRL: RUN, BAND: 16, AMP: 8, BAND_RESULT: 0, AMP_RESULT: 0, COUNT: 0}
    for address, value in resets.items():
        got = await harness.read(address)
        assert got == value, f"address {address} reads {got:#x}, reset {value:#x}"
    await harness.write(CTRL, POWER_DOWN)
    await harness.run(10)
    resets[CTRL] = POWER_DOWN
    for address in range(7, 16):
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

"""Cases of pll_sdm alone, each compared bit for bit with ventankpll.sdm."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from ventankpll import sdm

PERIOD_NS = 6.6
RESET_CYCLES = 3
HOLD_CYCLES = 4
SYNC_CYCLES = 2
CYCLES = 4096
RESTART_CYCLES = 1024


def level(signal):
    return int(signal.value)


async def cycle(dut):
    """Waits for the next rising edge and returns `ratio` after it, read at the falling edge."""
    await FallingEdge(dut.fb_clk)
    return level(dut.ratio)


def load(dut, ratio_int, ratio_frac, dither):
    dut.ratio_int.value = ratio_int
    dut.ratio_frac.value = ratio_frac
    dut.dither.value = int(dither)


async def reset(dut, ratio_int, ratio_frac, dither):
    """Resets with run low and the settings applied, and checks the held ratio."""
    dut.rst_n.value = 0
    dut.run.value = 0
    load(dut, ratio_int, ratio_frac, dither)
    Clock(dut.fb_clk, PERIOD_NS, unit="ns").start()
    for _ in range(RESET_CYCLES):
        assert await cycle(dut) == sdm.HELD_RATIO, "ratio is not 16 in reset"
    dut.rst_n.value = 1
    await hold(dut, HOLD_CYCLES)


async def hold(dut, cycles):
    for index in range(cycles):
        assert await cycle(dut) == sdm.HELD_RATIO, f"ratio is not 16 in held cycle {index}"


async def start(dut):
    """Raises run between edges. The first flop samples it at the next edge and the second one at the edge
    after, and both of those edges leave the ratio held."""
    dut.run.value = 1
    await hold(dut, SYNC_CYCLES)


async def compare(dut, expected, label):
    for index, value in enumerate(expected):
        seen = await cycle(dut)
        assert seen == value, f"{label}: ratio {seen} in cycle {index}, the Python model gives {value}"


async def bit_exact(dut, ratio_int, ratio_frac, dither):
    label = f"R = {sdm.ratio_value(ratio_int, ratio_frac):.6f}, dither {int(dither)}"
    await reset(dut, ratio_int, ratio_frac, dither)
    await start(dut)
    await compare(dut, sdm.ratio_sequence(ratio_int, ratio_frac, dither, CYCLES), label)


@cocotb.test()
async def sdm_15_625(dut):
    await bit_exact(dut, 15, 40960, False)


@cocotb.test()
async def sdm_15_625_dither(dut):
    await bit_exact(dut, 15, 40960, True)


@cocotb.test()
async def sdm_16_and_1_128(dut):
    await bit_exact(dut, 16, 512, False)


@cocotb.test()
async def sdm_16_and_1_128_dither(dut):
    await bit_exact(dut, 16, 512, True)


@cocotb.test()
async def sdm_15_6(dut):
    await bit_exact(dut, 15, 39322, False)


@cocotb.test()
async def sdm_15_6_dither(dut):
    await bit_exact(dut, 15, 39322, True)


@cocotb.test()
async def sdm_16_4(dut):
    await bit_exact(dut, 16, 26214, False)


@cocotb.test()
async def sdm_16_4_dither(dut):
    await bit_exact(dut, 16, 26214, True)


@cocotb.test()
async def sdm_run_drop(dut):
    """Run falls mid-sequence: two more steps pass the synchroniser, then 16 is held while the settings
    change, and the next rise starts afresh with the new settings."""
    await reset(dut, 15, 40960, True)
    await start(dut)
    sequence = sdm.ratio_sequence(15, 40960, True, RESTART_CYCLES + SYNC_CYCLES)
    await compare(dut, sequence[:RESTART_CYCLES], "before run fell")

    dut.run.value = 0
    await compare(dut, sequence[RESTART_CYCLES:], "while run fell")
    await hold(dut, HOLD_CYCLES)
    load(dut, 16, 26214, False)
    await hold(dut, HOLD_CYCLES)

    await start(dut)
    await compare(dut, sdm.ratio_sequence(16, 26214, False, RESTART_CYCLES), "after run rose again")

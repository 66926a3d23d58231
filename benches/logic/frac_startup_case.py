"""Fractional start-up of pll_ctrl with its modulator against the Plant of a Parameters file, for the model bench."""

import json
import os

import cocotb
import numpy as np
from cases import START_PERIODS, settling_time, start_fractional
from harness import Parameters
from startup_case import SEED

# periods after lock rises over which the phase's settling is judged, and over which lock must then stay up.
# The settling is judged on the first periods alone, because the residue counts the modulator's phase at the
# nominal R, and dither's half-LSB mean offset walks it by about 49 ps over 10 000 cycles at R = 15.625.
SETTLED_PERIODS = 1500
HELD_PERIODS = 10_000
LANDED_PERIODS = 500


@cocotb.test()
async def frac_startup(dut):
    parameters = Parameters.from_json(os.environ["FRAC_STARTUP_PARAMETERS"])
    ratio = float(os.environ["FRAC_STARTUP_RATIO"])
    harness = await start_fractional(dut, ratio, parameters, seed=SEED)
    await harness.run(START_PERIODS, until=lambda now: now["lock"])
    row = harness.record
    locked = bool(row.lock[-1])
    lock_rise = row.time[-1] - harness.release_time
    mark = len(row.lock)
    settled = None
    if locked:
        await harness.run(SETTLED_PERIODS)
        settled, _ = settling_time(harness, ratio)
        await harness.run(HELD_PERIODS - SETTLED_PERIODS)
    held = slice(mark, len(row.lock))

    # lock time to the later of lock and the phase error, less the modulator's phase, settling within 100 ps
    lock_time = None
    if locked and all(row.lock[held]):
        lock_time = max(lock_rise, settled - harness.release_time)
    outcome = {
        "ratio": ratio,
        "locked": lock_time is not None,
        "lock_time_us": None if lock_time is None else lock_time * 1e6,
        "lock_rise_us": lock_rise * 1e6 if locked else None,
        "band_code": row.band[-1],
        "amp_code": row.amp[-1],
        "landed_vctrl_v": float(np.mean(row.vctrl[-LANDED_PERIODS:])),
        "cal_fail": bool(row.cal_fail[-1]),
        "periods": len(row.time),
        "held_periods": len(row.lock) - mark,
    }
    with open(os.environ["FRAC_STARTUP_RESULT"], "w") as handle:
        json.dump(outcome, handle, indent=1)

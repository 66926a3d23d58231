"""Fractional start-up of pll_ctrl with its modulator against the Plant of a Parameters file, for the model bench."""

import json
import os

import cocotb
import numpy as np
from cases import START_PERIODS, settling_time, start_fractional
from harness import Parameters
from startup_case import SEED

# periods held after lock rises, over which lock must stay up, the landed voltage is averaged and the phase's
# settling is judged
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
    if locked:
        await harness.run(HELD_PERIODS)
    held = slice(mark, len(row.lock))

    # lock time to the later of lock and the phase error, less the modulator's phase, settling within 100 ps
    lock_time = None
    if locked and all(row.lock[held]):
        settled, spread = settling_time(harness, ratio)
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
    }
    with open(os.environ["FRAC_STARTUP_RESULT"], "w") as handle:
        json.dump(outcome, handle, indent=1)

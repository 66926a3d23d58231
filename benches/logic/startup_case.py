"""Start-up of pll_ctrl in run mode against the Plant of a Parameters file, for the model bench."""

import json
import os

import cocotb
import numpy as np
from harness import Harness, Parameters, start_plant

PERIODS = 3500
SEED = 7


@cocotb.test()
async def startup(dut):
    parameters = Parameters.from_json(os.environ["STARTUP_PARAMETERS"])
    harness = Harness(dut, start_plant(parameters, SEED))
    await harness.reset()
    await harness.run(PERIODS)
    row = harness.record

    lock_time = harness.lock_time()
    outcome = {
        "locked": bool(row.lock[-1]) and lock_time is not None,
        "lock_time_us": None if lock_time is None else lock_time * 1e6,
        "band_code": row.band[-1],
        "amp_code": row.amp[-1],
        "landed_vctrl_v": float(np.mean(row.vctrl[-100:])),
        "cal_fail": bool(row.cal_fail[-1]),
        "periods": PERIODS,
    }
    with open(os.environ["STARTUP_RESULT"], "w") as handle:
        json.dump(outcome, handle, indent=1)

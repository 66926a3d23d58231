"""Band search of pll_ctrl in run mode against the Plant of a Parameters file, from reset to the search's end."""

import json
import os

import cocotb
from harness import Harness, Parameters, start_plant
from startup_case import PERIODS, SEED


@cocotb.test()
async def search(dut):
    parameters = Parameters.from_json(os.environ["SEARCH_PARAMETERS"])
    harness = Harness(dut, start_plant(parameters, SEED))
    await harness.reset()

    # preset rises at BIAS and holds through AMP and BAND, so its fall after BAND ends the search
    presets = []

    def ended(now):
        presets.append(now["preset"])
        return bool(now["cal_fail"]) or (any(presets) and not now["preset"])

    periods = await harness.run(PERIODS, until=ended)
    row = harness.record
    outcome = {
        "ended": periods is not None,
        "band_code": row.band[-1],
        "cal_fail": bool(row.cal_fail[-1]),
        "preset_seen": any(presets),
        "end_us": (row.time[-1] - harness.release_time) * 1e6,
        "periods": len(row.time),
    }
    with open(os.environ["SEARCH_RESULT"], "w") as handle:
        json.dump(outcome, handle, indent=1)

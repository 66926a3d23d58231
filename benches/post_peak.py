import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure

RAMP = (50e-9, 850e-9)
STEPS = {"settle_fall_ns": (900e-9, 1150e-9, "fall"), "settle_rise_ns": (1150e-9, 1400e-9, "rise")}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = measure.read_wrdata(folder / "peak_wave.txt")
    t, amplitude, ok = wave["time"], wave["amplitude"], wave["ok"]
    level = 0.5 * float(np.max(ok[t < STEPS["settle_fall_ns"][0]]))

    ramp = (t >= RAMP[0]) & (t <= RAMP[1])
    rises = measure.crossings(t[ramp], ok[ramp], level, "rise")
    if rises.size == 0:
        raise measure.MeasureError("amp_ok never rises on the ramp")
    trip = float(np.interp(rises[0], t, amplitude))
    print(f"trip_v = {trip:.4f}")

    settle = {}
    for name, (start, stop, edge) in STEPS.items():
        window = (t >= start) & (t <= stop)
        edges = np.concatenate([measure.crossings(t[window], ok[window], level, direction)
                                for direction in ("rise", "fall")])
        final_high = ok[window][-1] > level
        if edges.size == 0 or final_high != (edge == "rise"):
            raise measure.MeasureError(f"amp_ok does not {edge} after the step at {start * 1e9:.0f} ns")
        settle[name] = (float(edges.max()) - start) * 1e9
        print(f"{name} = {settle[name]:.2f}")
    print(f"settle_ns = {max(settle.values()):.2f}")


if __name__ == "__main__":
    main()

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure  # noqa: E402

TOP, BOTTOM = 1.4, 0.4
# five reference cycles back inside the window before the run ends
HOLD = 50e-9


class NotRecovered(measure.MeasureError):
    """vctrl did not come back from the rail, or the run ended too soon after it did."""


def recovery(t, v, level, edge, inside):
    # the last crossing into the window counts, once vctrl has stayed inside for HOLD up to the end
    edges = measure.crossings(t, v, level, edge)
    if inside(v[0]):
        raise measure.MeasureError(f"vctrl starts at {v[0]:.3f} V, inside the window")
    if len(edges) == 0 or not inside(v[-1]):
        raise NotRecovered(f"vctrl is at {v[-1]:.3f} V when the run ends at {t[-1] * 1e9:.1f} ns")
    if t[-1] - edges[-1] < HOLD:
        raise NotRecovered(f"vctrl crossed {level} V at {edges[-1] * 1e9:.1f} ns, "
                           f"less than {HOLD * 1e9:.0f} ns before the run ends at {t[-1] * 1e9:.1f} ns")
    return edges[-1] * 1e9


def main(folder):
    data = measure.read_wrdata(Path(folder) / "cp_rail.txt")
    t = data["time"]
    top = recovery(t, data["v(vctrl_t)"], TOP, "fall", lambda v: v < TOP)
    bottom = recovery(t, data["v(vctrl_b)"], BOTTOM, "rise", lambda v: v > BOTTOM)
    print(f"recover_from_top_ns = {top:.1f}")
    print(f"recover_from_bottom_ns = {bottom:.1f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))

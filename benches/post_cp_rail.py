import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure  # noqa: E402

TOP, BOTTOM = 1.4, 0.4
STUCK = 1e6

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
data = measure.read_wrdata(folder / "cp_rail.txt")
t = data["time"]


def recovery(v, level, edge, inside):
    # the last crossing into the window counts, and only if vctrl is still inside at the end
    edges = measure.crossings(t, v, level, edge)
    if len(edges) == 0 or not inside(v[-1]):
        return STUCK
    return edges[-1] * 1e9


print(f"recover_from_top_ns = {recovery(data['v(vctrl_t)'], TOP, 'fall', lambda v: v < TOP):.1f}")
print(f"recover_from_bottom_ns = {recovery(data['v(vctrl_b)'], BOTTOM, 'rise', lambda v: v > BOTTOM):.1f}")

# the filter's own state, the voltage on c1, as a second view of the same recovery
print(f"c1_from_top_ns = {recovery(data['v(xlpf_t.vzero)'], TOP, 'fall', lambda v: v < TOP):.1f}")
print(f"c1_from_bottom_ns = {recovery(data['v(xlpf_b.vzero)'], BOTTOM, 'rise', lambda v: v > BOTTOM):.1f}")

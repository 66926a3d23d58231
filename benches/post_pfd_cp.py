import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure  # noqa: E402

VOLTS = [0.4, 0.55, 0.9, 1.25, 1.4]
OFFSETS = 3
WINDOW = (17e-9, 27e-9)

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
half = vdd / 2


def cycle(index_volt, index_offset):
    data = measure.read_wrdata(folder / f"pfd_cp_{index_volt}_{index_offset}.txt")
    keep = (data["time"] >= WINDOW[0]) & (data["time"] <= WINDOW[1])
    t = data["time"][keep]
    wave = {name: values[keep] for name, values in data.items()}

    # offset at the detector's own inputs, positive when fb lags
    ref_edge = measure.crossings(t, wave["v(ref)"], half, "rise")
    fb_edge = measure.crossings(t, wave["v(fb)"], half, "rise")
    offset = measure.phase_errors(ref_edge, fb_edge)[0]

    charge = measure.mean_power(t, wave["ifix"]) * (t[-1] - t[0])

    pulsed = all(len(measure.crossings(t, wave[name], half, edge)) == 1
                 for name in ("v(up)", "v(dn)") for edge in ("rise", "fall"))
    both = np.minimum(wave["v(up)"], wave["v(dn)"])
    rises = measure.crossings(t, both, half, "rise")
    falls = measure.crossings(t, both, half, "fall")
    overlap = falls[0] - rises[0] if len(rises) and len(falls) else 0.0
    return offset, charge, pulsed, overlap


spe = {}
pulses = True
overlap = None
for index_volt, volt in enumerate(VOLTS):
    points = [cycle(index_volt, index_offset) for index_offset in range(OFFSETS)]
    offsets = np.array([point[0] for point in points])
    charges = np.array([point[1] for point in points])
    order = np.argsort(offsets)
    try:
        spe[volt] = measure.zero_crossing(offsets[order], charges[order])
    except measure.MeasureError:
        # no sign change inside the sweep: extrapolate the straight line, which still fails the row
        slope, intercept = np.polyfit(offsets, charges, 1)
        spe[volt] = -intercept / slope
    pulses = pulses and all(point[2] for point in points)
    if volt == 0.9:
        overlap = points[OFFSETS // 2][3]

match = measure.read_wrdata(folder / "pfd_cp_match.txt")
scale = next(iter(match))
inside = (match[scale] > 0.4 - 1e-6) & (match[scale] < 1.4 + 1e-6)
mismatch = np.abs(match["inet"][inside]) / match["iup"][inside] * 100
icp = np.interp(0.9, match[scale], match["iup"])

print(f"spe_ps = {max(abs(value) for value in spe.values()) * 1e12:.2f}")
for volt in VOLTS:
    print(f"spe_{str(volt).replace('.', 'p')}_ps = {spe[volt] * 1e12:.2f}")
print(f"mismatch_pct = {mismatch.max():.3f}")
print(f"icp_ua = {icp * 1e6:.2f}")
print(f"overlap_ns = {overlap * 1e9:.3f}")
print(f"pulses_ok = {int(pulses)}")

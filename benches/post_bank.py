"""Band table and oscillator gain from the bank bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure  # noqa: E402

GAIN_POINTS = (0.55, 0.725, 0.9, 1.075, 1.25)
SETTLED = 7e-9
CODES = 32
RANGE = (3.12, 3.28)


def tank_frequency(path):
    data = measure.read_wrdata(path)
    return measure.frequency(data["time"], data["vd"], 0.0, start=SETTLED)


def step_in_range(f_low, f_high):
    """Largest step between adjacent band centres where either centre lies inside the output range."""
    centre = 0.5 * (np.asarray(f_low) + np.asarray(f_high)) / 1e9
    inside = (centre >= RANGE[0]) & (centre <= RANGE[1])
    pairs = inside[:-1] | inside[1:]
    if not pairs.any():
        raise measure.MeasureError("no band centre lies inside the output range")
    return float(np.diff(centre)[pairs].max() * 1e3)


def span_in_range(f_low, f_high):
    """Narrowest band span among the bands that reach into the output range."""
    f_low, f_high = np.asarray(f_low) / 1e9, np.asarray(f_high) / 1e9
    reaching = (f_high >= RANGE[0]) & (f_low <= RANGE[1])
    if not reaching.any():
        raise measure.MeasureError("no band reaches into the output range")
    return float((f_high - f_low)[reaching].min() * 1e3)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    f_low = [tank_frequency(folder / f"bank_c{code}_lo.txt") for code in range(CODES)]
    f_high = [tank_frequency(folder / f"bank_c{code}_hi.txt") for code in range(CODES)]
    table = measure.band_table(f_low, f_high)

    gain = [tank_frequency(folder / f"kvco_{volts:g}.txt") for volts in GAIN_POINTS]
    slopes = [(gain[index + 1] - gain[index]) / (GAIN_POINTS[index + 1] - GAIN_POINTS[index]) / 1e6
              for index in range(len(GAIN_POINTS) - 1)]

    table["kvco_min_mhz_v"] = min(slopes)
    table["kvco_max_mhz_v"] = max(slopes)
    table["overlap_margin_mhz"] = table["overlap_min_mhz"] - (0.5 * table["step_max_mhz"] + 18)
    table["step_in_range_mhz"] = step_in_range(f_low, f_high)
    table["span_in_range_mhz"] = span_in_range(f_low, f_high)
    table["low_margin_mhz"] = (RANGE[0] - table["f_low_ghz"]) * 1e3
    table["high_margin_mhz"] = (table["f_high_ghz"] - RANGE[1]) * 1e3
    for name, value in table.items():
        print(f"{name} = {value:.4f}")
    for code in range(CODES):
        print(f"band{code}_low_ghz = {f_low[code] / 1e9:.5f}")
        print(f"band{code}_high_ghz = {f_high[code] / 1e9:.5f}")
    for volts, frequency in zip(GAIN_POINTS, gain):
        print(f"gain_band_f{int(round(volts * 1000))}mv_ghz = {frequency / 1e9:.5f}")


if __name__ == "__main__":
    main()

"""Frequency of the oscillator core in its top band at the top of the window."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure  # noqa: E402

SETTLED = 7e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = measure.read_wrdata(folder / "core_top.txt")
    hertz = measure.frequency(data["time"], data["vd"], 0.0, start=SETTLED)
    print(f"f_high_ghz = {hertz / 1e9:.5f}")


if __name__ == "__main__":
    main()

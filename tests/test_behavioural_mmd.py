import shutil

import numpy as np
import pytest

from ventankpll import measure
from ventankpll.spice import ROOT, run_ngspice

PERIOD = 625e-12
RELEASE = 2e-9
RATIOS = [16, 16, 12, 20, 13, 19, 8, 31, 14, 18, 15, 17, 16, 16]


def bit_source(name, bit, ratios, starts):
    """A pin that carries one bit of each ratio from one clock period after the fb edge that takes the ratio
    before it, as the modulator's register does."""
    points = [(0.0, (ratios[0] >> bit) & 1)]
    for ratio, start in zip(ratios[1:], starts[:-1]):
        change = start + PERIOD
        points += [(change, points[-1][1]), (change + 20e-12, (ratio >> bit) & 1)]
    text = " ".join(f"{time:.6e} {1.8 * level:g}" for time, level in points)
    return f"v{name} {name} 0 pwl({text})"


def test_behavioural_mmd_divides_by_the_ratio_taken_on_each_fb_edge(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    # the first clock edge after the release launches fb, and each fb edge takes the next ratio
    first = (np.floor(RELEASE / PERIOD) + 1) * PERIOD
    starts = first + PERIOD * np.concatenate([[0], np.cumsum(RATIOS)])
    stop = starts[len(RATIOS) - 1] + 4 * PERIOD

    deck = tmp_path / "mmd.sp"
    deck.write_text("\n".join([
        "behavioural mmd",
        f".include {ROOT / 'behavioural/mmd.spice'}",
        "vdd vdd 0 1.8",
        f"vclk clk 0 pulse(0 1.8 {PERIOD / 2:.4e} 20p 20p {PERIOD / 2 - 20e-12:.4e} {PERIOD:.4e})",
        f"vpd pd 0 pwl(0 1.8 {RELEASE:.4e} 1.8 {RELEASE + 20e-12:.4e} 0)",
        *(bit_source(f"ratio{bit}", bit, RATIOS, starts) for bit in range(5)),
        "xmmd vdd 0 clk ratio0 ratio1 ratio2 ratio3 ratio4 pd fb cnt mmd",
        "cfb fb 0 20f",
        "ccnt cnt 0 12f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {stop:.4e} 0 5p",
        "wrdata mmd.txt v(fb) v(cnt)",
        ".endc",
        ".end",
    ]) + "\n")
    run_ngspice(deck, tmp_path / "mmd.log")
    data = measure.read_wrdata(tmp_path / "mmd.txt")
    t = data["time"]

    assert np.max(data["v(fb)"][t < RELEASE]) < 0.1
    assert np.max(data["v(cnt)"][t < RELEASE]) < 0.1
    rises = measure.crossings(t, data["v(fb)"], 0.9, "rise")
    assert rises.size == len(RATIOS)
    assert rises[0] - first == pytest.approx(rises[1] - starts[1], abs=1e-12)
    lengths = np.diff(rises) / PERIOD
    assert lengths == pytest.approx(RATIOS[:-1], abs=0.01)

    # fb is two clock periods wide, and at 16 cnt is the 200 MHz stage
    falls = measure.crossings(t, data["v(fb)"], 0.9, "fall")
    assert falls[:rises.size] - rises == pytest.approx(2 * PERIOD, abs=2e-12)
    counter = measure.crossings(t, data["v(cnt)"], 0.9, "rise")
    steady = counter[(counter > rises[0]) & (counter < rises[2])]
    assert np.diff(steady) == pytest.approx(8 * PERIOD, abs=2e-12)

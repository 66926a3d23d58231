import re
from types import SimpleNamespace

import numpy as np
import pytest

from ventankpll.blocks import (SWEEP_DWELL, BlockError, hold_ends, sweep_points, sweep_segments, sweep_source,
                               write_pump_deck)


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_sweep_points_step_as_the_segments(vdd):
    points = sweep_points(vdd)
    expected = []
    for start, stop, step in sweep_segments(vdd):
        value = round(start, 6)
        while value <= round(stop + step / 100, 6):
            expected.append(value)
            value += round(step, 6)
    assert points == pytest.approx(expected, abs=1e-12)
    assert points[0] == 0 and points[-1] == pytest.approx(vdd)


def test_sweep_source_ramps_then_holds():
    numbers = [float(word) for word in sweep_source(1.8, [0.0, 0.1], dwell=2.0).split()]
    times, values = numbers[0::2], numbers[1::2]
    assert times == [0, 2, 4, 6, 8]
    assert values == [0.9, 0.0, 0.0, 0.1, 0.1]


def transient(points, dwell=SWEEP_DWELL):
    times, held = [0.0], [0.5]
    for number, value in enumerate(points):
        for time in (2 * number + 1, 2 * number + 1.5, 2 * number + 2):
            times.append(time * dwell)
            held.append(value)
    times, held = np.array(times), np.array(held)
    return {"time": times, "v(hold)": held, "i(vm_up)": 1e-4 + held * 1e-6}


def test_hold_ends_take_the_last_row_of_each_hold():
    points = np.array([0.0, 0.5, 1.0])
    table = transient(points)
    table["i(vm_up)"][-1] = 7.0
    held = hold_ends(table, points)
    assert held["v(hold)"] == pytest.approx(points)
    assert held["i(vm_up)"][:2] == pytest.approx(1e-4 + points[:2] * 1e-6)
    assert held["i(vm_up)"][2] == 7.0


def test_hold_ends_refuse_a_missing_or_wrong_point():
    points = np.array([0.0, 0.5, 1.0])
    table = transient(points)
    keep = np.abs(table["time"] - 4 * SWEEP_DWELL) > 1e-3
    with pytest.raises(BlockError):
        hold_ends({name: values[keep] for name, values in table.items()}, points)
    with pytest.raises(BlockError):
        hold_ends(transient(points), points + 0.01)


def test_pump_deck_sweeps_by_transient(tmp_path):
    deck = SimpleNamespace(vdd=1.8, corner="tt", includes=[])
    text = write_pump_deck(deck, tmp_path).read_text()
    points = sweep_points(1.8)
    assert re.search(r"^dc ", text, re.M) is None
    source = re.search(r"^vhold hold 0 pwl\((.*)\)$", text, re.M).group(1)
    numbers = [float(word) for word in source.split()]
    assert numbers[1] == pytest.approx(0.9)
    assert numbers[3::4] == pytest.approx(list(points), abs=1e-9)
    stop = float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1))
    assert stop == pytest.approx(2 * len(points) * SWEEP_DWELL)
    assert numbers[-2] == pytest.approx(stop)
    assert "set num_threads=1" in text
    assert re.search(r"^wrdata pump_sweep.txt v\(hold\) .*v\(vmid_idle\).*i\(vm_idle\)", text, re.M)

import numpy as np
import pytest
from scipy.linalg import expm

from ventankpll.model import ModelError, Parameters, Plant, ThirdOrderFilter

R, C1, C2, R3, C3 = 37.1e3, 40.1e-12, 0.744e-12, 24.4e3, 1.19e-12


def matrix():
    return np.array([
        [-1 / (R * C1), 1 / (R * C1), 0.0],
        [1 / (R * C2), -(1 / R + 1 / R3) / C2, 1 / (R3 * C2)],
        [0.0, 1 / (R3 * C3), -1 / (R3 * C3)],
    ])


# third-order filter

def test_filter_matches_the_matrix_exponential():
    network = ThirdOrderFilter(R, C1, C2, R3, C3)
    start = [0.7, 1.1, 0.9]
    s = 40e-9
    # a constant current as a fourth state that stays put
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = matrix()
    augmented[1, 3] = 1 / C2
    exact = expm(augmented * s) @ np.array([*start, 50e-6])
    got = network.nodes(network.after(network.modes(start), 50e-6, s))
    assert got == pytest.approx(exact[:3], abs=1e-9)


def test_filter_ramp_and_offsets():
    # a long constant current: every node ramps at I / (C1 + C2 + C3), and R and R3 carry the currents that
    # C1 and C3 take
    network = ThirdOrderFilter(R, C1, C2, R3, C3)
    current = 20e-6
    total = C1 + C2 + C3
    s = 5e-6
    modes = network.after(network.modes([0.9, 0.9, 0.9]), current, s)
    c1_voltage, vctrl, tuning = network.nodes(modes)
    assert C1 * c1_voltage + C2 * vctrl + C3 * tuning == pytest.approx(0.9 * total + current * s, rel=1e-9)
    assert vctrl - c1_voltage == pytest.approx(R * C1 * current / total, rel=1e-6)
    assert vctrl - tuning == pytest.approx(R3 * C3 * current / total, rel=1e-6)


def test_filter_without_current_shares_its_charge():
    network = ThirdOrderFilter(R, C1, C2, R3, C3)
    start = [0.5, 1.3, 0.8]
    charge = C1 * start[0] + C2 * start[1] + C3 * start[2]
    settled = network.nodes(network.after(network.modes(start), 0.0, 50e-6))
    assert settled == pytest.approx([charge / (C1 + C2 + C3)] * 3, abs=1e-9)


# plant in fractional mode

def preset_plant(ratio, frac=1):
    parameters = Parameters.nominal()
    plant = Plant(parameters, seed=3)
    for _ in range(40):
        plant.cycle(16, 8, 1, 0, frac=frac, ratio=ratio)
    return parameters, plant


@pytest.mark.parametrize("ratio", [12, 15, 16, 17, 20])
def test_divider_follows_ratio(ratio):
    # under preset the tank sits at vmid, so the feedback period is 2 ratio cycles of the band's frequency there
    parameters, plant = preset_plant(ratio)
    rises = []
    for _ in range(200):
        for time, name, level in plant.cycle(16, 8, 1, 0, frac=1, ratio=ratio):
            if name == "fb_clk" and level:
                rises.append(time + plant.time)
    period = np.mean(np.diff(rises))
    assert period == pytest.approx(2 * ratio / parameters.band_frequency(16, parameters.vmid), rel=1e-6)


def test_cnt_clk_rises_twice_a_feedback_period():
    _, plant = preset_plant(13)
    counts = {"fb_clk": 0, "cnt_clk": 0}
    for _ in range(100):
        for _, name, level in plant.cycle(16, 8, 1, 0, frac=1, ratio=13):
            if name in counts and level:
                counts[name] += 1
    assert counts["cnt_clk"] == pytest.approx(2 * counts["fb_clk"], abs=2)


def test_ratio_changes_at_the_next_feedback_rise():
    # a new ratio given at a pause on a rising fb_clk sets the period that starts at the next rise
    parameters, plant = preset_plant(16)
    core = plant.core
    ratio = 16
    first = len(core.fb_edges)
    for _ in range(60):
        plant.begin(16, 8, 1, 0, frac=1, ratio=ratio)
        while not plant.advance(pause=True)[1]:
            ratio = 12 if len(core.fb_edges) - first >= 30 else 16
            core.ratio_next = ratio
    periods = np.round(np.diff(core.fb_edges[first:]) * parameters.band_frequency(16, parameters.vmid) / 2)
    # edge 30 (index 29) gives 12, which sets the period from edge 31 on
    assert periods[:30].tolist() == [16] * 30
    assert periods[30:45].tolist() == [12] * 15


def test_offset_sinks_when_idle():
    parameters, plant = preset_plant(16)
    core = plant.core
    core.preset = False
    up = np.interp(core.vctrl, parameters.vctrl_points, parameters.up_current)
    assert core.current() == pytest.approx(-0.15 * 0.6 * up, rel=1e-6)


def test_switching_modes_keeps_the_filter_voltages():
    _, plant = preset_plant(16, frac=0)
    core = plant.core
    core.preset = False
    before = (core.c1_voltage, core.vctrl)
    core.set_fractional(True)
    assert (core.c1_voltage, core.vctrl, core.tuning) == pytest.approx((*before, before[1]), abs=1e-12)
    core.set_fractional(False)
    assert (core.c1_voltage, core.vctrl) == pytest.approx(before, abs=1e-12)


@pytest.mark.parametrize("name", ["frac_c1", "frac_r3", "frac_pump_share"])
def test_fractional_values_must_be_positive(name):
    with pytest.raises(ModelError):
        Parameters.nominal(**{name: 0.0})


def test_offset_share_refused_out_of_range():
    with pytest.raises(ModelError):
        Parameters.nominal(frac_offset=1.2)

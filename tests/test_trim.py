import numpy as np
import pytest

from ventankpll import trim as trim_module

from ventankpll.trim import Trim, binary_search


def codes(least):
    return binary_search(lambda code: code >= least)


@pytest.mark.parametrize("least", range(16))
def test_lands_on_the_least_tripping_code(least):
    code, _ = codes(least)
    assert code == least


def test_order_of_trials_as_the_logic_makes_them():
    # the cosim start-up at tt drove 7, 3, 1, 0 and chose 1
    assert codes(1) == (1, [(7, True), (3, True), (1, True), (0, False)])
    assert [code for code, _ in codes(4)[1]] == [7, 3, 5, 4]


def test_fifteen_is_tried_last_and_fails_the_trim():
    code, tried = codes(16)
    assert code is None
    assert [code for code, _ in tried] == [7, 11, 13, 14, 15]


def test_top_code_alone_trips():
    code, tried = codes(15)
    assert code == 15
    assert tried[-1] == (15, True)


def test_at_most_five_trials():
    assert max(len(codes(least)[1]) for least in range(17)) <= 5


def test_log_line_names_every_trial():
    trim = Trim(code=1, corner="tt", steps=[dict(code=7, amplitude=1.4, trips=True),
                                           dict(code=0, amplitude=0.95, trips=False)])
    assert trim.lines() == ["amp trim: lands on code 1 after 7 (1.400 V, trips), 0 (0.950 V, low)"]


def detector_run(margin, drift_per_ns=0.0, ok_level=0.0, stop=trim_module.SETTLE_STOP):
    t = np.linspace(0.0, stop, 9601)
    ripple = 0.6e-3 * np.sin(2 * np.pi * 3.2e9 * t)
    hold = 0.5 + margin + drift_per_ns * (t - stop) * 1e9 + ripple
    return {"time": t, "v(amp_ok)": np.full_like(t, ok_level), "v(xpeak.hold)": hold,
            "v(xpeak.rep)": np.full_like(t, 0.5)}


def test_settled_deficit_under_ripple_is_low():
    assert trim_module.detector_verdict(detector_run(-7e-3), 0.9, trim_module.SETTLE_STOP, 3) is False


def test_small_deficit_runs_the_whole_step():
    assert trim_module.detector_verdict(detector_run(-3e-3), 0.9, trim_module.SETTLE_STOP, 3) is None


def test_rising_held_peak_runs_the_whole_step():
    # 0.15 mV every 10 ns carries -7 mV past the trip within the logic's step
    run = detector_run(-7e-3, drift_per_ns=0.015e-3)
    assert trim_module.detector_verdict(run, 0.9, trim_module.SETTLE_STOP, 3) is None


def test_comparator_leaving_ground_runs_the_whole_step():
    run = detector_run(-9e-3, ok_level=0.2)
    assert trim_module.detector_verdict(run, 0.9, trim_module.SETTLE_STOP, 3) is None


def test_whole_step_without_rise_is_low():
    run = detector_run(-3e-3, stop=trim_module.STEP_STOP)
    assert trim_module.detector_verdict(run, 0.9, trim_module.STEP_STOP, 3) is False

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("logic_bench", ROOT / "benches" / "logic.py")
harness = load("logic_harness", ROOT / "benches" / "logic" / "harness.py")

NAMES = ["startup_lock", "band_hold_wrong", "register_map", "reference_stops"]


def test_results_mixed():
    results, missing = bench.case_results(CASES / "logic_results_mixed.xml", NAMES)
    assert results == {"startup_lock": 1, "band_hold_wrong": 0, "register_map": 1, "reference_stops": 0}
    assert missing == []


def test_results_case_not_run():
    results, missing = bench.case_results(CASES / "logic_results_mixed.xml", NAMES + ["power_down"])
    assert results["power_down"] == 0
    assert missing == ["power_down"]


@pytest.mark.parametrize("name", ["logic_results_repeat_pass_first.xml", "logic_results_repeat_fail_first.xml"])
def test_results_repeated_case_fails_in_either_order(name):
    results, missing = bench.case_results(CASES / name, ["startup_lock", "register_map"])
    assert results == {"startup_lock": 0, "register_map": 1}
    assert missing == []


@pytest.mark.parametrize("name", ["logic_results_truncated.xml", "logic_results_absent.xml"])
def test_results_unreadable(name):
    results, missing = bench.case_results(CASES / name, ["startup_lock", "register_map"])
    assert results == {"startup_lock": 0, "register_map": 0}
    assert missing == ["startup_lock", "register_map"]


def test_reset_counts():
    assert bench.parse_reset((CASES / "logic_reset_clean.txt").read_text()) == (23, 0)
    assert bench.parse_reset((CASES / "logic_reset_unknown.txt").read_text()) == (23, 4)


@pytest.mark.parametrize("name", ["logic_reset_missing.txt", "logic_reset_garbled.txt", "logic_reset_twice.txt"])
def test_reset_bad_output(name):
    with pytest.raises(bench.BenchError):
        bench.parse_reset((CASES / name).read_text())


def test_case_names():
    names = bench.case_names("cases")
    assert len(names) >= 8 and len(set(names)) == len(names)
    assert {"startup_lock", "band_hold_wrong", "reference_stops", "band_boundary_sweep"} <= set(names)
    # the lock-detection findings DR15 to DR20
    assert {"missing_reference_edge", "dividers_stop_in_lock", "held_band_timeout", "band_counts_but_cannot_hold",
            "lock_drops_off_frequency"} <= set(names)


def record(locks, errors):
    row = harness.Record()
    row.time = [1e-8 * index for index in range(len(locks))]
    row.lock = list(locks)
    row.phase_error = list(errors)
    return row


def test_lock_time_takes_the_later_event():
    # lock rises at 30 and the error settles at 50, then the other way round
    late_settle = record([0] * 30 + [1] * 70, [2e-9] * 50 + [50e-12] * 50)
    late_lock = record([0] * 50 + [1] * 50, [2e-9] * 30 + [-50e-12] * 70)
    assert harness.lock_time(late_settle, 1e-7) == pytest.approx(50e-8 - 1e-7)
    assert harness.lock_time(late_lock, 1e-7) == pytest.approx(50e-8 - 1e-7)


def test_lock_time_uses_the_last_rise_and_the_whole_tail():
    relock = record([0] * 20 + [1] * 10 + [0] * 10 + [1] * 60, [50e-12] * 100)
    assert harness.lock_time(relock, 0.0) == pytest.approx(40e-8)
    # one excursion beyond 100 ps late in the run moves the settling point past it
    errors = [50e-12] * 100
    errors[80] = -150e-12
    assert harness.lock_time(record([0] * 20 + [1] * 80, errors), 0.0) == pytest.approx(81e-8)


def test_lock_time_without_lock_or_settling():
    assert harness.lock_time(record([0] * 100, [10e-12] * 100), 0.0) is None
    assert harness.lock_time(record([1] * 100, [200e-12] * 100), 0.0) is None
    assert harness.lock_time(record([0] * 99 + [1], [200e-12] * 99 + [50e-12]), 0.0) == pytest.approx(99e-8)


def test_lock_time_rejects_ragged_record():
    row = record([0, 1, 1], [0.0, 0.0])
    with pytest.raises(ValueError):
        harness.lock_time(row, 0.0)


def test_core_cases_listed_with_their_corners():
    names = bench.case_names("core_cases")
    startups = [name for name in names if name.startswith("core_startup_")]
    fractional = [name for name in names if name.startswith("core_frac_startup_")]
    assert sorted(bench.case_corner(name) for name in startups) == sorted(bench.CORE_CORNERS)
    assert "tt" in {bench.case_corner(name) for name in fractional}
    assert len({bench.case_corner(name) for name in fractional}) > 1
    assert all(name.endswith(f"_{bench.case_corner(name)}") for name in fractional)
    assert {bench.case_corner(name) for name in names if name not in startups + fractional} == {"tt"}
    assert len(names) == len(set(names)) and not set(names) & set(bench.case_names("cases"))


def test_case_corner_takes_the_suffix_only():
    assert bench.case_corner("core_startup_ss_cold") == "ss_cold"
    assert bench.case_corner("core_startup_ff_hot") == "ff_hot"
    assert bench.case_corner("core_tt_band_hold") == "tt"
    assert bench.case_corner("core_power_down") == "tt"

from pathlib import Path

import numpy as np
import pytest

from ventankpll.measure import (
    MeasureError,
    band_table,
    crossings,
    duty_cycle,
    frequency,
    mean_power,
    phase_errors,
    read_wrdata,
    worst,
    zero_crossing,
)

CASES = Path(__file__).parent / "cases"

# rc_tran.txt and rc_ac.txt were written by `ngspice -b rc_wrdata.sp` in tests/cases
REAL_TRAN = CASES / "rc_tran.txt"
REAL_AC = CASES / "rc_ac.txt"

# rc_tran_truncated.txt is rc_tran.txt cut 8 bytes before the end of its 20th
# line, inside the last number, as a killed run leaves it
TRUNCATED = CASES / "rc_tran_truncated.txt"


def square(period, duty, cycles, edge=10e-12, step=1e-12):
    """Trapezoidal 0 to 1 V square wave with its rises at whole periods."""
    corners = []
    for cycle in range(cycles):
        start = cycle * period
        high = start + duty * period
        corners += [(start, 0.0), (start + edge, 1.0), (high, 1.0), (high + edge, 0.0)]
    corner_t, corner_v = np.array(corners).T
    t = np.arange(0.0, cycles * period, step)
    return t, np.interp(t, corner_t, corner_v)


# wrdata reader

def test_read_wrdata_real_file():
    data = read_wrdata(REAL_TRAN)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert all(vector.size == 78 for vector in data.values())
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(20e-9)
    assert data["v(a)"][1] == pytest.approx(2e-3)
    assert data["v(a)"].max() == pytest.approx(1.0)
    assert 0.0 < data["v(b)"].max() < 1.0


def test_read_wrdata_complex_vectors_rejected():
    with pytest.raises(MeasureError, match="repeats"):
        read_wrdata(REAL_AC)


def test_read_wrdata_truncated_row_rejected():
    with pytest.raises(MeasureError, match="truncated"):
        read_wrdata(TRUNCATED)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.txt")


def with_row(header, rows, line):
    return [header, *rows[:5], line, *rows[6:]]


def without_last_field(line):
    return line.rsplit(None, 1)[0]


GARBLED_FILES = {
    "empty": lambda header, rows: [],
    "blank": lambda header, rows: ["   "],
    "header_only": lambda header, rows: [header],
    "no_header": lambda header, rows: rows,
    "short_row": lambda header, rows: with_row(header, rows, without_last_field(rows[5])),
    "long_row": lambda header, rows: with_row(header, rows, rows[5] + " 1.0"),
    "non_numeric": lambda header, rows: with_row(header, rows, rows[5].replace("e-", "x-", 1)),
    "nan": lambda header, rows: with_row(header, rows, without_last_field(rows[5]) + " nan"),
    "appended_run": lambda header, rows: [header, *rows, header, *rows],
    "unsorted_time": lambda header, rows: [header, rows[1], rows[0], *rows[2:]],
    "repeated_scale": lambda header, rows: ["time v(a) time v(b)", " 0 0 0 0", " 1e-9 1 1e-9 0.5"],
}


@pytest.mark.parametrize("kind", sorted(GARBLED_FILES))
def test_read_wrdata_garbled(tmp_path, kind):
    header, *rows = REAL_TRAN.read_text().splitlines()
    path = tmp_path / f"{kind}.txt"
    path.write_text("".join(line + "\n" for line in GARBLED_FILES[kind](header, rows)))
    with pytest.raises(MeasureError):
        read_wrdata(path)


# crossings

def test_crossings_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    np.testing.assert_allclose(crossings(t, v, 1.5), [0.75e-9, 2.75e-9])
    np.testing.assert_allclose(crossings(t, v, 1.5, edge="fall"), [1.25e-9, 3.25e-9])


def test_crossings_sample_at_level_counted_once():
    t = np.arange(5) * 1e-9
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.5, "rise"), [1e-9])
    np.testing.assert_allclose(crossings(t, v, 0.5, "fall"), [3e-9])


def test_crossings_none_found():
    t = np.arange(4) * 1e-9
    assert crossings(t, np.zeros(4), 0.5).size == 0


@pytest.mark.parametrize("edge", ["both", "Rise", "", None])
def test_crossings_bad_edge(edge):
    t = np.arange(4) * 1e-9
    with pytest.raises(MeasureError):
        crossings(t, np.array([0.0, 1.0, 0.0, 1.0]), 0.5, edge=edge)


# frequency and duty cycle

def test_frequency_sine():
    t = np.arange(0.0, 10e-9, 1e-12)
    v = 0.9 + 0.4 * np.sin(2 * np.pi * 3.2e9 * t)
    assert frequency(t, v, 0.9) == pytest.approx(3.2e9, rel=1e-6)


def test_frequency_after_start():
    t = np.arange(0.0, 20e-9, 1e-12)
    phase = np.where(t < 10e-9, 1e9 * t, 10.0 + 2e9 * (t - 10e-9))
    v = np.sin(2 * np.pi * phase)
    assert frequency(t, v, 0.0) == pytest.approx(28 / 18.5e-9, rel=1e-6)
    assert frequency(t, v, 0.0, start=10.1e-9) == pytest.approx(2e9, rel=1e-6)


def test_frequency_needs_two_crossings():
    t, v = square(1e-9, 0.5, 2)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.5, start=0.5e-9)


def test_duty_cycle_thirty_percent():
    t, v = square(1e-9, 0.3, 6)
    assert duty_cycle(t, v, 0.5) == pytest.approx(30.0, abs=1e-6)


def test_duty_cycle_after_start():
    first_t, first_v = square(1e-9, 0.5, 4)
    second_t, second_v = square(1e-9, 0.3, 4)
    t = np.concatenate([first_t, second_t + 4e-9])
    v = np.concatenate([first_v, second_v])
    assert duty_cycle(t, v, 0.5) == pytest.approx(100 * (4 * 0.5 + 3 * 0.3) / 7, abs=1e-6)
    assert duty_cycle(t, v, 0.5, start=4e-9) == pytest.approx(30.0, abs=1e-6)


def test_duty_cycle_needs_two_periods():
    t, v = square(1e-9, 0.3, 3)
    with pytest.raises(MeasureError):
        duty_cycle(t, v, 0.5, start=0.5e-9)


# phase error

def test_phase_errors_feedback_lags():
    ref = np.arange(8) * 1e-9
    np.testing.assert_allclose(phase_errors(ref, ref + 50e-12), 50e-12, rtol=1e-9)
    np.testing.assert_allclose(phase_errors(ref, ref - 20e-12), -20e-12, rtol=1e-9)


def test_phase_errors_nearest_edge():
    ref = np.array([1e-9, 2e-9, 3e-9])
    fb = np.array([0.2e-9, 1.03e-9, 1.96e-9, 2.6e-9, 3.1e-9])
    np.testing.assert_allclose(phase_errors(ref, fb), [30e-12, -40e-12, 100e-12], rtol=1e-9)


def test_phase_errors_feedback_outside_reference():
    ref = np.array([1e-9, 2e-9])
    np.testing.assert_allclose(phase_errors(ref, [1.1e-9]), [100e-12, -900e-12], rtol=1e-9)
    np.testing.assert_allclose(phase_errors(ref, [5e-9]), [4e-9, 3e-9], rtol=1e-9)


@pytest.mark.parametrize("ref, fb", [([], [1e-9]), ([1e-9], []), ([], [])])
def test_phase_errors_empty(ref, fb):
    with pytest.raises(MeasureError):
        phase_errors(ref, fb)


# oscillator bank

def bank(codes=16):
    f_low = 3.0e9 + 20e6 * np.arange(codes)
    return f_low, f_low + 30e6


def test_band_table_even_bank():
    table = band_table(*bank())
    assert table["f_low_ghz"] == pytest.approx(3.0)
    assert table["f_high_ghz"] == pytest.approx(3.33)
    assert table["overlap_min_mhz"] == pytest.approx(10.0)
    assert table["step_max_mhz"] == pytest.approx(20.0)
    assert table["span_min_mhz"] == pytest.approx(30.0)


def test_band_table_least_overlap_first_and_last():
    f_low, f_high = bank()
    f_high[0] -= 6e6
    table = band_table(f_low, f_high)
    assert table["overlap_min_mhz"] == pytest.approx(4.0)
    assert table["span_min_mhz"] == pytest.approx(24.0)
    assert table["step_max_mhz"] == pytest.approx(23.0)

    f_low, f_high = bank()
    f_low[-1] += 7e6
    table = band_table(f_low, f_high)
    assert table["overlap_min_mhz"] == pytest.approx(3.0)
    assert table["span_min_mhz"] == pytest.approx(23.0)
    assert table["step_max_mhz"] == pytest.approx(23.5)


def test_band_table_gap_is_negative():
    f_low, f_high = bank(4)
    f_low[2:] += 15e6
    f_high[2:] += 15e6
    assert band_table(f_low, f_high)["overlap_min_mhz"] == pytest.approx(-5.0)


def test_band_table_two_codes():
    table = band_table([3.1e9, 3.2e9], [3.25e9, 3.3e9])
    assert table["f_low_ghz"] == pytest.approx(3.1)
    assert table["f_high_ghz"] == pytest.approx(3.3)
    assert table["overlap_min_mhz"] == pytest.approx(50.0)
    assert table["step_max_mhz"] == pytest.approx(75.0)
    assert table["span_min_mhz"] == pytest.approx(100.0)


@pytest.mark.parametrize(
    "garbled",
    [
        lambda f_low, f_high: (f_high, f_low),
        lambda f_low, f_high: (f_low[::-1], f_high[::-1]),
        lambda f_low, f_high: (f_low, f_high[:-1]),
        lambda f_low, f_high: (f_low[:1], f_high[:1]),
        lambda f_low, f_high: (-f_high, -f_low),
    ],
    ids=["swapped_ends", "falling_codes", "mismatched", "one_code", "negative"],
)
def test_band_table_garbled(garbled):
    with pytest.raises(MeasureError):
        band_table(*garbled(*bank()))


def test_band_table_one_falling_band():
    f_low, f_high = bank()
    f_low[7], f_high[7] = f_low[5], f_high[5]
    with pytest.raises(MeasureError, match="code 7"):
        band_table(f_low, f_high)


# zero crossing

@pytest.mark.parametrize(
    "y, expected",
    [
        ([-3.0, -1.0, 3.0, 5.0], 1.25),
        ([3.0, 1.0, -3.0, -5.0], 1.25),
        ([-1.0, 0.0, 2.0, 3.0], 1.0),
        ([0.0, 1.0, 2.0, 3.0], 0.0),
        ([-1.0, 1.0, -1.0, 1.0], 0.5),
        ([1.0, 2.0, 3.0, 0.0], 3.0),
    ],
)
def test_zero_crossing(y, expected):
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert zero_crossing(x, y) == pytest.approx(expected)


def test_zero_crossing_never():
    with pytest.raises(MeasureError):
        zero_crossing([0.0, 1.0, 2.0], [1.0, 2.0, 0.5])


# power and worst case

def test_mean_power_non_uniform_steps():
    t = np.array([0.0, 1.0, 4.0]) * 1e-9
    assert mean_power(t, [2e-3, 2e-3, 4e-3]) == pytest.approx(2.75e-3)


def test_mean_power_constant():
    t = np.sort(np.random.default_rng(1).uniform(0, 1e-6, 50))
    assert mean_power(t, np.full(50, 12.5e-3)) == pytest.approx(12.5e-3)


@pytest.mark.parametrize(
    "values, expected",
    [
        ([-40e-12, 3e-12, 25e-12], -40e-12),
        ([40e-12, -3e-12, -25e-12], 40e-12),
        ([3e-12, 25e-12, -40e-12], -40e-12),
        ([-3e-12, -25e-12, 40e-12], 40e-12),
        ([7e-12], 7e-12),
    ],
)
def test_worst(values, expected):
    assert worst(values) == expected


# garbled arrays

T = np.arange(8) * 1e-9
V = np.array([0.0, 1.0] * 4)

GARBLED_WAVEFORMS = {
    "empty": ([], []),
    "one_sample": ([0.0], [1.0]),
    "nan": (T, np.where(np.arange(8) == 3, np.nan, V)),
    "inf": (T, np.where(np.arange(8) == 3, np.inf, V)),
    "nan_time": (np.where(np.arange(8) == 5, np.nan, T), V),
    "unsorted": (T[[0, 1, 3, 2, 4, 5, 6, 7]], V),
    "mismatched": (T, V[:-1]),
    "no_span": (np.zeros(8), V),
    "two_dimensional": (T.reshape(2, 4), V.reshape(2, 4)),
    "text": (T, ["high"] * 8),
}

MEASURES = {
    "crossings": lambda t, v: crossings(t, v, 0.5),
    "frequency": lambda t, v: frequency(t, v, 0.5),
    "duty_cycle": lambda t, v: duty_cycle(t, v, 0.5),
    "zero_crossing": zero_crossing,
    "mean_power": mean_power,
}


@pytest.mark.parametrize("waveform", sorted(GARBLED_WAVEFORMS))
@pytest.mark.parametrize("measure", sorted(MEASURES))
def test_garbled_waveform(measure, waveform):
    with pytest.raises(MeasureError):
        MEASURES[measure](*GARBLED_WAVEFORMS[waveform])


@pytest.mark.parametrize("level", [np.nan, np.inf, "half", None])
def test_garbled_level(level):
    with pytest.raises(MeasureError):
        crossings(T, V, level)


@pytest.mark.parametrize("start", [np.nan, "later"])
def test_garbled_start(start):
    with pytest.raises(MeasureError):
        frequency(T, V, 0.5, start=start)


@pytest.mark.parametrize(
    "values",
    [[], [1.0, np.nan], [np.inf], [[1.0, 2.0], [3.0, 4.0]], ["worst"]],
    ids=["empty", "nan", "inf", "two_dimensional", "text"],
)
def test_garbled_values(values):
    with pytest.raises(MeasureError):
        worst(values)


@pytest.mark.parametrize(
    "ref, fb",
    [
        ([1e-9, np.nan], [1e-9]),
        ([2e-9, 1e-9], [1e-9]),
        ([1e-9], [3e-9, 2e-9]),
    ],
    ids=["nan", "unsorted_ref", "unsorted_fb"],
)
def test_garbled_edges(ref, fb):
    with pytest.raises(MeasureError):
        phase_errors(ref, fb)

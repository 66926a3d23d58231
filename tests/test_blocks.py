import importlib.util

import numpy as np
import pytest

from ventankpll import blocks, measure
from ventankpll.blocks import (FREQUENCY_START, TANK_STOP, BlockError, cycle_charges, detector_timing,
                               divider_delay, fit_filter, fit_tuning, join_sweeps, nearest_at_vmid, pump_balance,
                               pump_curves, rtl_search, sweep_segments, switching_charges, tank_figures)
from ventankpll.model import Parameters
from ventankpll.spice import ROOT


# filter

def admittance(frequency, r, c1, c2):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_filter_fit_recovers_plan_values():
    frequency = np.logspace(4, 9, 51)
    r, c1, c2, error = fit_filter(frequency, admittance(frequency, 32e3, 14.3e-12, 0.95e-12))
    assert r == pytest.approx(32e3, rel=1e-4)
    assert c1 == pytest.approx(14.3e-12, rel=1e-4)
    assert c2 == pytest.approx(0.95e-12, rel=1e-4)
    assert error < 1e-6


def test_filter_fit_tells_c1_from_c2():
    frequency = np.logspace(4, 9, 51)
    r, c1, c2, _ = fit_filter(frequency, admittance(frequency, 16e3, 2e-12, 4e-12))
    assert (r, c1, c2) == (pytest.approx(16e3, rel=1e-3), pytest.approx(2e-12, rel=1e-3), pytest.approx(4e-12, rel=1e-3))


def test_filter_fit_refuses_bad_input():
    frequency = np.logspace(4, 9, 51)
    with pytest.raises(BlockError):
        fit_filter(frequency, -admittance(frequency, 32e3, 14.3e-12, 0.95e-12))
    with pytest.raises(BlockError):
        fit_filter(frequency, admittance(frequency, 32e3, 14.3e-12, 0.95e-12)[:-1])
    with pytest.raises(measure.MeasureError):
        fit_filter(frequency[:3], admittance(frequency[:3], 32e3, 14.3e-12, 0.95e-12))


# tuning law

def law_points(parameters, bands=(0, 1, 2, 4, 8, 16, 31), landing=16, offsets=(-0.45, 0, 0.2, 0.45)):
    points = [(band, parameters.vmid, parameters.band_frequency(band, parameters.vmid)) for band in bands]
    points += [(landing, parameters.vmid + offset, parameters.band_frequency(landing, parameters.vmid + offset))
               for offset in offsets if offset]
    return points


def test_tuning_fit_recovers_law():
    truth = Parameters.nominal(varactor_center=0.8, varactor_width=0.7)
    fields, error = fit_tuning(law_points(truth), truth.vdd)
    fitted = Parameters.nominal(**fields)
    assert error < 1e3
    for band in (3, 16, 29):
        for vctrl in (0.5, 0.9, 1.3):
            assert fitted.band_frequency(band, vctrl) == pytest.approx(truth.band_frequency(band, vctrl), abs=0.2e6)
    assert fitted.kvco(16, 1.0) == pytest.approx(truth.kvco(16, 1.0), rel=0.01)


# listed miss: ten points against nine parameters let the fit absorb most of a 20 MHz error
@pytest.mark.xfail(strict=True, reason="listed miss: the tuning fit absorbs a bad point with ten points and nine parameters")
def test_tuning_fit_reports_a_bad_point():
    truth = Parameters.nominal()
    points = law_points(truth)
    band, vctrl, frequency = points[-1]
    points[-1] = (band, vctrl, frequency + 20e6)
    _, error = fit_tuning(points, truth.vdd)
    assert error > 5e6


def test_tuning_fit_refuses_too_few_points():
    truth = Parameters.nominal()
    with pytest.raises(BlockError):
        fit_tuning(law_points(truth)[:6], truth.vdd)
    with pytest.raises(BlockError):
        fit_tuning(law_points(truth, offsets=(0.2,)), truth.vdd)


# band search: the varactor band from the vmid points, the landing from the RTL

def bank_points(parameters, codes=(0, 1, 2, 4, 8, 16, 31)):
    return [(code, parameters.vmid, parameters.band_frequency(code, parameters.vmid)) for code in codes]


def nearest(parameters):
    errors = {code: abs(parameters.band_frequency(code, parameters.vmid) - 3.2e9) for code in range(32)}
    return min(errors, key=errors.get)


@pytest.mark.parametrize("scale", [1.0, 1.012, 0.985])
def test_varactor_band_is_the_nearest_code(scale):
    truth = Parameters.nominal(frequency_scale=scale)
    assert nearest_at_vmid(bank_points(truth)) == nearest(truth)


def test_varactor_band_needs_every_bit():
    truth = Parameters.nominal()
    with pytest.raises(BlockError):
        nearest_at_vmid(bank_points(truth, codes=(0, 1, 2, 4, 8)))
    with pytest.raises(BlockError):
        nearest_at_vmid(bank_points(truth, codes=(0, 3, 4, 7, 8, 16, 31)))


@pytest.mark.parametrize("code16, landing", [
    # code 16 is 3 MHz high and code 15 about 16 MHz low, so code 16 is nearer; then 15 MHz high against 4 MHz low
    (3.2e9, 16), (3.203e9, 16), (3.215e9, 15),
])
def test_rtl_search_lands_on_the_nearer_code(tmp_path, code16, landing):
    outcome = rtl_search(Parameters.nominal(frequency_scale=code16 / 3.2e9), tmp_path)
    assert (outcome["band_code"], outcome["cal_fail"]) == (landing, False)


def test_rtl_search_on_a_shifted_bank(tmp_path):
    shifted = Parameters.nominal(frequency_scale=1.012)
    outcome = rtl_search(shifted, tmp_path)
    assert (outcome["band_code"], outcome["cal_fail"]) == (nearest(shifted), False)
    assert outcome["band_code"] != 16


@pytest.mark.parametrize("scale, code", [
    # code 31 below the target, then code 0 above it
    (0.855, 31), (1.12, 0),
])
def test_rtl_search_out_of_range_fails(tmp_path, scale, code):
    parameters = Parameters.nominal(frequency_scale=scale)
    assert (parameters.band_frequency(31, parameters.vmid) < 3.2e9) == (code == 31)
    assert (parameters.band_frequency(0, parameters.vmid) > 3.2e9) == (code == 0)
    outcome = rtl_search(parameters, tmp_path)
    assert (outcome["band_code"], outcome["cal_fail"]) == (code, True)


def test_rtl_search_and_start_up_land_together(tmp_path):
    # the same seed gives the search and the model bench's start-up the same start phase
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    logic = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(logic)
    parameters = Parameters.nominal(frequency_scale=3.21e9 / 3.2e9, divider_delay=0.43e-9)
    search = rtl_search(parameters, tmp_path / "search")
    startup = logic.startup(tmp_path / "search" / "search_parameters.json", tmp_path / "startup")
    assert startup["locked"]
    assert startup["band_code"] == search["band_code"]


# pump

def test_pump_curves_signs():
    v = np.linspace(0, 1.8, 37)
    up = 100e-6 * np.ones(v.size)
    down = -95e-6 * np.ones(v.size)
    points, up_out, down_out, both, idle = pump_curves(v, up, down, up + down, np.full(v.size, -1e-9))
    assert np.all(up_out == 100e-6) and np.all(down_out == 95e-6)
    assert both[0] == pytest.approx(5e-6) and idle[0] == -1e-9
    with pytest.raises(BlockError):
        pump_curves(v, down, up, up + down, np.zeros(v.size))
    with pytest.raises(BlockError):
        pump_curves(v, up, down[:-1], up + down, np.zeros(v.size))


def sweep_tables(vdd):
    tables = []
    for start, stop, step in sweep_segments(vdd):
        points = start + step * np.arange(round((stop - start) / step) + 1)
        tables.append({"v-sweep": points, "i(vm_up)": 1e-4 * np.ones(points.size)})
    return tables


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_sweep_segments_cover_the_supply(vdd):
    joined = join_sweeps(sweep_tables(vdd), vdd)
    points = joined["v-sweep"]
    steps = np.diff(points)
    assert points[0] == 0 and points[-1] == pytest.approx(vdd)
    assert np.all(steps[points[1:] <= 0.3 + 1e-9] == pytest.approx(0.025))
    assert np.all(steps[points[:-1] >= vdd - 0.3 - 1e-9] == pytest.approx(0.025))
    assert steps.max() < 0.11
    assert joined["i(vm_up)"].size == points.size


def test_join_sweeps_refuses_gaps_and_overlaps():
    tables = sweep_tables(1.8)
    with pytest.raises(BlockError):
        join_sweeps([tables[0], tables[2]], 1.8)
    with pytest.raises(BlockError):
        join_sweeps([tables[0], tables[0], tables[1], tables[2]], 1.8)
    with pytest.raises(BlockError):
        join_sweeps(tables[:2], 1.8)
    renamed = [dict(table) for table in tables]
    renamed[1] = {"v-sweep": tables[1]["v-sweep"], "i(vm_dn)": tables[1]["i(vm_up)"]}
    with pytest.raises(BlockError):
        join_sweeps(renamed, 1.8)


# tank

def tank_run(stop, hertz=3.2e9, early=3.1e9, late=3.3e9, amplitude=0.6):
    t = np.arange(0, stop, 1e-12)
    frequency = np.where(t < FREQUENCY_START, early, np.where(t <= TANK_STOP, hertz, late))
    phase = 2 * np.pi * np.cumsum(frequency) * 1e-12
    return {"time": t, "v(tankp)": 0.9 + amplitude / 2 * np.sin(phase), "v(tankn)": 0.9 - amplitude / 2 * np.sin(phase),
            "v(amp_ok)": np.full(t.size, 1.8)}


def test_tank_figures_read_the_frequency_window():
    frequency, amplitude, amp_ok = tank_figures(tank_run(TANK_STOP), 1.8)
    assert frequency == pytest.approx(3.2e9, rel=1e-4)
    assert amplitude == pytest.approx(0.6, rel=1e-3)
    assert amp_ok
    # a longer run with the dividers reads the same window, not its end
    assert tank_figures(tank_run(TANK_STOP + 6e-9), 1.8)[0] == pytest.approx(3.2e9, rel=1e-4)


def test_tank_figures_refuse_a_short_run():
    with pytest.raises(BlockError):
        tank_figures(tank_run(TANK_STOP - 1e-9), 1.8)


# detector

def square(t, rises, width, vdd=1.8, edge=50e-12):
    wave = np.zeros(t.size)
    for rise in rises:
        wave += np.clip((t - rise) / edge + 0.5, 0, 1) - np.clip((t - rise - width) / edge + 0.5, 0, 1)
    return vdd * wave


def test_detector_timing_known_pulses():
    t = np.arange(0, 52e-9, 2e-12)
    ref_rises = 2e-9 + 10e-9 * np.arange(5)
    fb_rises = ref_rises + 30e-12
    ref, fb = square(t, ref_rises, 5e-9), square(t, fb_rises, 5e-9)
    up = square(t, ref_rises + 120e-12, 30e-12 + 400e-12)
    dn = square(t, fb_rises + 120e-12, 400e-12)
    delay, overlap = detector_timing(t, ref, fb, up, dn, 0.9, 7e-9)
    assert delay == pytest.approx(120e-12, abs=3e-12)
    assert overlap == pytest.approx(400e-12, abs=3e-12)


def test_detector_timing_refuses_missing_pulses():
    t = np.arange(0, 52e-9, 2e-12)
    ref_rises = 2e-9 + 10e-9 * np.arange(5)
    ref = square(t, ref_rises, 5e-9)
    with pytest.raises((BlockError, measure.MeasureError)):
        detector_timing(t, ref, ref, np.zeros(t.size), np.zeros(t.size), 0.9, 7e-9)


def pump_cycles(offsets, switching=-1.5e-15, leakage=-1e-9, current=100e-6, overlap=250e-12):
    """Clocks and a pump current with up alone for the offset, both for the overlap, and a switching charge as
    both open."""
    t = np.arange(0, 72e-9, 1e-12)
    ref_rises = 2e-9 + 10e-9 * np.arange(len(offsets))
    fb_rises = ref_rises + np.asarray(offsets)
    wave = np.full(t.size, leakage)
    for rise, offset in zip(ref_rises, offsets):
        wave += current / 1.8 * square(t, [rise + 0.3e-9], offset + overlap)
        wave -= current / 1.8 * square(t, [rise + offset + 0.3e-9], overlap)
        wave += switching / 20e-12 / 1.8 * square(t, [rise + offset + 0.3e-9], 20e-12, edge=10e-12)
    return t, wave, square(t, ref_rises, 5e-9), square(t, fb_rises, 5e-9)


def test_cycle_charges_split_offset_from_switching():
    offsets = [0, 0, 0, 0, 0, 30e-12, 30e-12]
    t, current, ref, fb = pump_cycles(offsets)
    found, charges, moments = cycle_charges(t, current, ref, fb, 0.9, 7e-9)
    assert found == pytest.approx(offsets[1:], abs=1e-15)
    expected = 100e-6 * np.array(offsets[1:]) - 1.5e-15 - 1e-9 * 10e-9
    assert charges == pytest.approx(expected, abs=1e-18)
    # up alone from 0.3 ns for the offset, and the switching charge 10 ps after the later edge
    expected = 100e-6 * np.array(offsets[1:]) * (0.3e-9 + np.array(offsets[1:]) / 2) \
        - 1.5e-15 * (0.31e-9 + np.array(offsets[1:]))
    assert moments == pytest.approx(expected, abs=1e-29)

    zero, slope, balance, moment = pump_balance(found, charges, moments)
    assert zero == pytest.approx(-1.51e-15, abs=1e-18)
    assert slope == pytest.approx(100e-6, rel=1e-4, abs=0)
    assert balance == pytest.approx(15.1e-12, abs=0.01e-12)
    assert moment == pytest.approx(expected[0] + (expected[-1] - expected[0]) * balance / 30e-12, abs=1e-29)


def test_cycle_charges_skip_periods_outside_the_run():
    t, current, ref, fb = pump_cycles([0, 0, 0, 0, 0, 0, 20e-12])
    keep = t < 55e-9
    found, _, _ = cycle_charges(t[keep], current[keep], ref[keep], fb[keep], 0.9, 0.0)
    assert found.size == 4


def test_pump_balance_refuses_one_offset_or_a_falling_charge():
    with pytest.raises(BlockError):
        pump_balance([0.0, 0.0, 0.0], [-1e-15, -1e-15, -1e-15], [0.0, 0.0, 0.0])
    with pytest.raises(BlockError):
        pump_balance([0.0, 30e-12], [1e-15, -1e-15], [0.0, 0.0])
    with pytest.raises((BlockError, measure.MeasureError)):
        pump_balance([0.0, 30e-12], [1e-15], [0.0, 0.0])


@pytest.mark.parametrize("balance, moment", [(15e-12, 0.4e-24), (12e-12, 1.36e-24), (-8e-12, -0.2e-24)])
def test_switching_charges_match_balance_and_moment(balance, moment):
    parameters = Parameters.nominal(reset_charge=5e-15, recovery_charge=-1e-15)
    reset, recovery = switching_charges(parameters, 0.9, balance, moment)
    fitted = Parameters.nominal(reset_charge=reset, recovery_charge=recovery)
    assert fitted.cycle_charge(0.9, balance) == pytest.approx(0.0, abs=1e-21)
    assert fitted.cycle_moment(0.9, balance) == pytest.approx(moment, rel=1e-6, abs=0)


# divider

def test_divider_delay_sums_stages():
    t = np.arange(0, 40e-9, 1e-12)
    period = 1 / 3.2e9
    tank = np.sin(2 * np.pi * t / period)
    halves = np.sin(np.pi * (t - 40e-12) / period)
    clock_rises = 80e-12 + 2 * period * np.arange(-1, 70) + 60e-12
    clock = square(t, clock_rises, period)
    fb_rises = clock_rises[::16][3:] + 150e-12
    fb = square(t, fb_rises, 5e-9)
    # 40 ps in div2, 100 ps more to the converter's rising edge, 150 ps in the retime
    assert divider_delay(t, tank, halves, clock, fb, 0.9) == pytest.approx(290e-12, abs=3e-12)


def test_divider_delay_needs_feedback():
    t = np.arange(0, 40e-9, 1e-12)
    tank = np.sin(2 * np.pi * 3.2e9 * t)
    with pytest.raises(BlockError):
        divider_delay(t, tank, tank, tank, np.zeros(t.size), 0.9)


def test_load_capacitance_behind_the_fixture_resistor():
    frequency = np.logspace(6, 7, 6)
    node = 1 / (1 + 2j * np.pi * frequency * blocks.TUNE_RESISTANCE * 0.8e-12)
    assert blocks.load_capacitance(frequency, node) == pytest.approx(0.8e-12, rel=1e-9)


def test_inductive_load_on_vctrl_is_refused():
    frequency = np.logspace(6, 7, 6)
    node = 1 / (1 + 1 / (2j * np.pi * frequency * 1e-3) * blocks.TUNE_RESISTANCE)
    with pytest.raises(blocks.BlockError):
        blocks.load_capacitance(frequency, node)

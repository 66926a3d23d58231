import json
import math

import numpy as np
import pytest
from scipy.linalg import expm

from ventankpll.model import (LinearLoop, Loop, ModelError, Parameters, Plant, filter_step, ripple_amplitude,
                              settle, spur_dbc)


def flat_pump(parameters, up=100e-6, down=100e-6):
    points = parameters.vctrl_points
    return dict(up_current=np.full(points.shape, up), down_current=np.full(points.shape, down))


# linear loop against the plan's figures

def test_plan_loop_figures():
    loop = LinearLoop(icp=100e-6, kvco=80e6, r=32e3, c1=14.3e-12, c2=0.95e-12, n=32, f_ref=100e6, delay=0.35e-9)
    assert loop.zero == pytest.approx(0.348e6, rel=0.01)
    assert loop.pole == pytest.approx(5.58e6, rel=0.01)
    assert loop.crossover == pytest.approx(1.2e6, rel=0.03)
    assert loop.phase_margin == pytest.approx(59, abs=1)
    assert loop.bandwidth == pytest.approx(1.93e6, rel=0.02)
    assert loop.peaking_db == pytest.approx(1.8, abs=0.15)


def test_bandwidth_follows_gain():
    slow = LinearLoop(icp=50e-6, kvco=80e6, r=32e3, c1=14.3e-12, c2=0.95e-12, n=32, f_ref=100e6, delay=0.35e-9)
    fast = LinearLoop(icp=100e-6, kvco=80e6, r=32e3, c1=14.3e-12, c2=0.95e-12, n=32, f_ref=100e6, delay=0.35e-9)
    assert slow.bandwidth < 0.75 * fast.bandwidth


def test_delay_costs_phase():
    short = LinearLoop(icp=100e-6, kvco=80e6, r=32e3, c1=14.3e-12, c2=0.95e-12, n=32, f_ref=100e6, delay=0)
    long = LinearLoop(icp=100e-6, kvco=80e6, r=32e3, c1=14.3e-12, c2=0.95e-12, n=32, f_ref=100e6, delay=5e-9)
    lost = short.phase_margin - long.phase_margin
    assert lost == pytest.approx(360 * short.crossover * 5e-9, rel=0.1)


def test_nominal_landing():
    parameters = Parameters.nominal()
    assert parameters.band_frequency(16, parameters.vmid) == pytest.approx(3.2e9, rel=1e-4)
    assert parameters.kvco(16, parameters.vmid) == pytest.approx(80e6, rel=0.01)
    assert parameters.lock_voltage(16) == pytest.approx(parameters.vmid, abs=1e-4)
    loop = LinearLoop.at(parameters, 16, parameters.vmid)
    assert loop.bandwidth == pytest.approx(1.93e6, rel=0.03)


# oscillator law

def test_bands_rise_with_code_and_vctrl():
    parameters = Parameters.nominal()
    at_mid = [parameters.band_frequency(band, 0.9) for band in range(32)]
    assert np.all(np.diff(at_mid) > 0)
    assert parameters.band_frequency(5, 1.2) > parameters.band_frequency(5, 0.6)


def test_frequency_scale_moves_every_band():
    base = Parameters.nominal()
    moved = Parameters.nominal(frequency_scale=1.05)
    for band in (0, 13, 31):
        assert moved.band_frequency(band, 0.7) == pytest.approx(1.05 * base.band_frequency(band, 0.7))


def test_unreachable_band():
    parameters = Parameters.nominal()
    assert parameters.lock_voltage(0) is None
    assert parameters.lock_voltage(31) is None
    with pytest.raises(ModelError):
        parameters.band_frequency(32, 0.9)


# filter

def test_filter_step_matches_matrix_exponential():
    r, c1, c2, current, seconds = 32e3, 14.3e-12, 0.95e-12, 80e-6, 7e-9
    system = np.array([[0, 0, 0], [0, 0, 0], [0, 0, 0]], dtype=float)
    # state (v1, v2, 1): the current enters as a constant input
    system[0, :2] = [-1 / (r * c1), 1 / (r * c1)]
    system[1, :2] = [1 / (r * c2), -1 / (r * c2)]
    system[1, 2] = current / c2
    start = np.array([0.7, 1.1, 1.0])
    expected = expm(system * seconds) @ start
    v1, v2 = filter_step(r, c1, c2, 0.7, 1.1, current, seconds)
    assert v1 == pytest.approx(expected[0], abs=1e-9)
    assert v2 == pytest.approx(expected[1], abs=1e-9)


# edge-by-edge loop

def test_open_loop_phase_walks_at_the_frequency_offset():
    parameters = Parameters.nominal(**flat_pump(Parameters.nominal(), 0.0, 0.0))
    vctrl = parameters.lock_voltage(16) + 0.05
    offset = parameters.band_frequency(16, vctrl) - 3.2e9
    errors = Loop(parameters, 16, vctrl).run(20)
    walk = np.diff(errors)
    expected = parameters.n / (3.2e9 + offset) - 1 / parameters.f_ref
    assert walk == pytest.approx(np.full(walk.shape, expected), rel=1e-4)


def test_start_error_is_placed():
    parameters = Parameters.nominal()
    for start in (0.6e-9, -0.4e-9):
        errors = Loop(parameters, 16, parameters.lock_voltage(16), phase_error=start).run(3)
        assert errors[0] == pytest.approx(start, abs=0.5e-12)


def test_late_feedback_pulls_up():
    parameters = Parameters.nominal()
    start = parameters.lock_voltage(16)
    loop = Loop(parameters, 16, start, phase_error=0.6e-9)
    errors = loop.run(5)
    assert loop.vctrl > start + 0.01
    assert errors[-1] < errors[0]


def test_step_response_undershoot():
    """The plan's review worked the linear loop from 0.6 ns to an undershoot near -103 ps."""
    parameters = Parameters.nominal()
    errors = Loop(parameters, 16, parameters.lock_voltage(16), phase_error=0.6e-9).run(150)
    assert errors.min() == pytest.approx(-103e-12, rel=0.2)
    assert np.max(np.abs(errors[-10:])) < 20e-12


def test_overlap_with_mismatch_offsets_the_phase():
    parameters = Parameters.nominal(**flat_pump(Parameters.nominal(), 110e-6, 100e-6), reset_overlap=0.5e-9)
    loop, errors = settle(parameters, 16)
    # the extra up charge of the overlap is returned by feedback leading, so dn runs alone for the offset
    assert errors[-1] == pytest.approx(-10e-6 * 0.5e-9 / 100e-6, rel=0.05)


@pytest.mark.parametrize("charge", [-2e-15, 1.5e-15])
def test_reset_charge_moves_the_balance(charge):
    parameters = Parameters.nominal(**flat_pump(Parameters.nominal()), reset_charge=charge)
    loop, errors = settle(parameters, 16)
    # the pump's source alone for the offset returns the charge
    assert errors[-1] == pytest.approx(-charge / 100e-6, rel=0.01, abs=0)
    assert parameters.cycle_charge(loop.vctrl, errors[-1]) == pytest.approx(0.0, abs=1e-19)


def test_reset_charge_adds_to_the_mismatch():
    pump = flat_pump(Parameters.nominal(), 110e-6, 100e-6)
    parameters = Parameters.nominal(**pump, reset_overlap=0.5e-9, reset_charge=-2e-15)
    _, errors = settle(parameters, 16)
    assert errors[-1] == pytest.approx(-(10e-6 * 0.5e-9 - 2e-15) / 100e-6, rel=0.02, abs=0)


def test_recovery_charge_sets_the_spur_and_keeps_the_balance():
    parameters = Parameters.nominal(**flat_pump(Parameters.nominal()), reset_charge=-5e-15, recovery_charge=3e-15)
    loop, errors = settle(parameters, 16)
    assert errors[-1] == pytest.approx(20e-12, rel=0.01, abs=0)

    # a pulse short against the period gives 2 f_ref times omega times its first moment at f_ref
    _, amplitude = spur_dbc(parameters, 16, loop)
    moment = parameters.cycle_moment(loop.vctrl, errors[-1])
    impedance = abs(LinearLoop.at(parameters, 16, loop.vctrl).impedance(100e6))
    assert amplitude == pytest.approx(2 * 100e6 * 2 * math.pi * 100e6 * abs(moment) * impedance,
                                       rel=0.03, abs=0)


def test_wrong_band_rails():
    parameters = Parameters.nominal()
    loop = Loop(parameters, 4, parameters.vmid)
    errors = loop.run(400)
    assert loop.vctrl > parameters.vdd - 0.1
    assert np.ptp(errors) > 8e-9


# spur

def test_ripple_amplitude_known_wave():
    times = np.linspace(0, 10e-9, 2001)
    wave = 0.9 + 1e-3 * np.cos(2 * np.pi * 100e6 * times + 0.4) + 2e-3 * times / 10e-9
    assert ripple_amplitude(times, wave, 100e6) == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("times", [np.linspace(0, 5e-9, 100), np.linspace(10e-9, 0, 100), np.linspace(0, 10e-9, 8)])
def test_ripple_amplitude_refuses_bad_input(times):
    with pytest.raises(ModelError):
        ripple_amplitude(times, np.zeros(times.shape), 100e6)


@pytest.mark.parametrize("leakage", [2e-9, -2e-9])
def test_leakage_spur(leakage):
    """Leakage returned as one short pulse a period gives 2 * leakage at f_ref into about 1 / (s C2)."""
    parameters = Parameters.nominal(leakage=leakage)
    spur, amplitude = spur_dbc(parameters, 16)
    assert amplitude == pytest.approx(2 * abs(leakage) / (2 * np.pi * 100e6 * 0.95e-12), rel=0.1)
    kvco = parameters.kvco(16, parameters.lock_voltage(16))
    assert spur == pytest.approx(20 * math.log10(kvco * amplitude / 2e8), abs=0.01)


def test_larger_leakage_larger_spur():
    small, _ = spur_dbc(Parameters.nominal(leakage=1e-9), 16)
    large, _ = spur_dbc(Parameters.nominal(leakage=4e-9), 16)
    assert large - small == pytest.approx(12.04, abs=0.5)


# storage

def test_json_round_trip(tmp_path):
    parameters = Parameters.nominal(leakage=3e-10, vmid=0.95)
    parameters.to_json(tmp_path / "parameters.json")
    again = Parameters.from_json(tmp_path / "parameters.json")
    assert again.vmid == 0.95
    assert np.array_equal(again.up_current, parameters.up_current)
    assert again.band_frequency(9, 0.8) == parameters.band_frequency(9, 0.8)


def test_switching_charges_default_to_zero():
    values = Parameters.nominal().to_dict()
    assert values["reset_charge"] == values["recovery_charge"] == 0.0
    del values["reset_charge"], values["recovery_charge"], values["recovery_delay"]
    assert Parameters.from_dict(values).reset_charge == Parameters.from_dict(values).recovery_charge == 0.0
    assert Parameters.from_dict(Parameters.nominal(reset_charge=-1e-15).to_dict()).reset_charge == -1e-15


def test_json_refuses_garbled(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{\"r\": 32000")
    with pytest.raises(ModelError):
        Parameters.from_json(path)
    values = Parameters.nominal().to_dict()
    del values["c1"]
    path.write_text(json.dumps(values))
    with pytest.raises(ModelError):
        Parameters.from_json(path)
    with pytest.raises(ModelError):
        Parameters.from_json(tmp_path / "missing.json")


def test_negative_pump_curve_refused():
    parameters = Parameters.nominal()
    with pytest.raises(ModelError):
        Parameters.nominal(up_current=-parameters.up_current)


# plant

def edges(events, name, level=1):
    return [time for time, signal, value in events if signal == name and value == level]


def test_plant_clocks_in_lock():
    parameters = Parameters.nominal()
    plant = Plant(parameters, seed=2)
    for _ in range(400):
        plant.cycle(16, 8, 1, 0)
    for _ in range(300):
        events = plant.cycle(16, 8, 0, 0)
    assert [event[0] for event in events] == sorted(event[0] for event in events)
    assert edges(events, "ref_clk", 1) == [0.0]
    assert edges(events, "ref_clk", 0) == [pytest.approx(5e-9)]
    assert len(edges(events, "fb_clk")) == 1
    assert len(edges(events, "cnt_clk")) == 2
    assert abs(plant.phase_error) < 50e-12
    assert plant.frequency == pytest.approx(3.2e9, rel=1e-4)


def test_plant_preset_holds_vmid():
    parameters = Parameters.nominal(vmid=0.8)
    plant = Plant(parameters)
    for _ in range(10):
        plant.cycle(20, 8, 1, 0)
    assert plant.vctrl == pytest.approx(0.8)
    assert plant.frequency == pytest.approx(parameters.band_frequency(20, 0.8))


def test_plant_power_down_and_amp_ok():
    parameters = Parameters.nominal(amp_settle=200e-9)
    plant = Plant(parameters)
    rises = []
    for k in range(40):
        events = plant.cycle(16, 8, 1, 0)
        rises += [k * 10e-9 + time for time in edges(events, "amp_ok", 1)]
    assert rises == [pytest.approx(200e-9)]
    events = plant.cycle(16, 8, 1, 1)
    assert edges(events, "amp_ok", 0) == [0.0]
    for _ in range(3):
        events = plant.cycle(16, 8, 1, 1)
        assert not edges(events, "fb_clk") and not edges(events, "cnt_clk")
    assert plant.frequency == 0
    quiet = Plant(parameters)
    for _ in range(40):
        assert not edges(quiet.cycle(16, parameters.amp_ok_code - 1, 1, 0), "amp_ok", 1)


def test_plant_wrong_band_rails_and_slips():
    parameters = Parameters.nominal()
    plant = Plant(parameters, seed=5)
    for _ in range(50):
        plant.cycle(8, 8, 1, 0)
    fb = 0
    wide = 0
    for _ in range(1000):
        events = plant.cycle(8, 8, 0, 0)
        fb += len(edges(events, "fb_clk"))
        wide += len(edges(events, "wide_pulse"))
    assert plant.vctrl > parameters.vdd - 0.1
    expected = 1000 * 10e-9 * plant.frequency / parameters.n
    assert expected < 990
    assert fb == pytest.approx(expected, abs=2)
    assert wide > 0


def test_plant_reference_stop_discharges():
    parameters = Parameters.nominal()
    plant = Plant(parameters)
    for _ in range(100):
        plant.cycle(16, 8, 1, 0)
    plant.reference_on = False
    for _ in range(30):
        events = plant.cycle(16, 8, 0, 0)
        assert not edges(events, "ref_clk")
    assert plant.vctrl < 0.2

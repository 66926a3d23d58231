import importlib.util
import math
from types import SimpleNamespace

import numpy as np
import pytest

from ventankpll import noise, sdm
from ventankpll.blocks import BlockError, fit_third_order, fractional_pump, sample_header, third_order_network
from ventankpll.loopdeck import Deck
from ventankpll.model import (ChargeCurve, Parameters, FractionalLinearLoop, LinearLoop, ModelError, ThirdOrderFilter,
                              band_jitter, fractional_run, largest_line, offset_spur_dbc)
from ventankpll.spice import ROOT

R, C1, C2, R3, C3 = 39.3e3, 40.1e-12, 0.671e-12, 24.8e3, 1.24e-12
F_REF = 100e6


def straight_pump(offsets, up=58e-6, down=56e-6, offset=8.7e-6):
    """Charge a cycle of a pump with the offset current always on and one source switching on each side."""
    offsets = np.asarray(offsets, dtype=float)
    return np.where(offsets > 0, up * offsets, down * offsets) - offset / F_REF


def fractional_loop(kvco=75e6, ratio=15.625, delay=2e-9):
    return FractionalLinearLoop(icp=58e-6, kvco=kvco, r=R, c1=C1, c2=C2, n=2 * ratio, f_ref=F_REF, delay=delay,
                                r3=R3, c3=C3)


# fractional filter fit

def test_third_order_fit_recovers_the_network():
    frequency = np.geomspace(1e3, 1e9, 121)
    admittance, transfer = third_order_network(2j * np.pi * frequency, R, C1, C2, R3, C3)
    values, error = fit_third_order(frequency, admittance, transfer, [30e3, 30e-12, 1e-12, 20e3, 1e-12])
    assert values == pytest.approx([R, C1, C2, R3, C3], rel=1e-6)
    assert error < 1e-6


def test_third_order_fit_refuses_a_short_band():
    frequency = np.geomspace(1e9, 2e9, 8)
    admittance, transfer = third_order_network(2j * np.pi * frequency, R, C1, C2, R3, C3)
    with pytest.raises(BlockError):
        fit_third_order(frequency, admittance, transfer, [R, C1, C2, R3, C3])


# fractional pump sweep

def test_fractional_pump_of_a_known_pump():
    offsets = np.arange(-2.5e-9, 2.6e-9, 0.5e-9)
    pump = fractional_pump(offsets[::-1], straight_pump(offsets[::-1]))
    assert pump["up_current"] == pytest.approx(58e-6, rel=1e-9)
    assert pump["down_current"] == pytest.approx(56e-6, rel=1e-9)
    assert pump["balance"] == pytest.approx(8.7e-6 / 58e-6 / F_REF, rel=1e-9)
    assert np.all(np.diff(pump["offsets"]) > 0)


def test_fractional_pump_refuses_a_bad_sweep():
    offsets = np.arange(-2.5e-9, 2.6e-9, 0.5e-9)
    charges = straight_pump(offsets)
    with pytest.raises(BlockError):
        fractional_pump(offsets, charges[::-1])
    with pytest.raises(BlockError):
        fractional_pump(offsets[offsets > 0], charges[offsets > 0])
    with pytest.raises(BlockError):
        fractional_pump(offsets, charges - 1e-12)


def test_sample_header_switches_mismatch_on_with_its_seed():
    signoff = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = sample_header(signoff, 7)
    assert ".param MC_MM_SWITCH=1\n" in text and "MC_PR_SWITCH=0" in text
    assert text.count("seed") == 1 and text.endswith(".option seed=7\n")
    plain = sample_header(".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1\n.temp 27\n", 3)
    assert plain.startswith(".param MC_MM_SWITCH=1 MC_PR_SWITCH=0") and plain.endswith(".option seed=3\n")
    with pytest.raises(BlockError):
        sample_header(".temp 27\n", 1)


# linear loop in fractional mode

def test_fractional_loop_impedance_is_the_network_to_the_oscillator():
    frequency = np.geomspace(1e4, 1e8, 9)
    admittance, transfer = third_order_network(2j * np.pi * frequency, R, C1, C2, R3, C3)
    assert fractional_loop().impedance(frequency) == pytest.approx(transfer / admittance, rel=1e-12)


def test_fractional_loop_without_a_third_pole_is_the_integer_loop():
    loop = FractionalLinearLoop(icp=100e-6, kvco=80e6, r=32e3, c1=14.3e-12, c2=0.95e-12, n=32, f_ref=F_REF,
                                delay=0.35e-9, r3=1e-3, c3=1e-21)
    plain = LinearLoop(icp=100e-6, kvco=80e6, r=32e3, c1=14.3e-12, c2=0.95e-12, n=32, f_ref=F_REF, delay=0.35e-9)
    assert loop.crossover == pytest.approx(plain.crossover, rel=1e-6)
    assert loop.phase_margin == pytest.approx(plain.phase_margin, abs=1e-4)


def test_third_pole_costs_margin():
    # the third pole near 5 MHz takes several degrees at a crossover near 0.8 MHz
    loop = fractional_loop()
    without = FractionalLinearLoop(icp=58e-6, kvco=75e6, r=R, c1=C1, c2=C2 + C3, n=31.25, f_ref=F_REF,
                                   delay=2e-9, r3=1e-3, c3=1e-21)
    assert 0.5e6 < loop.crossover < 1.1e6
    assert 3 < without.phase_margin - loop.phase_margin < 15


# charge curve

def test_charge_curve_interpolates_and_extends():
    curve = ChargeCurve([-1e-9, 0.0, 2e-9], [-60e-15, -10e-15, 90e-15])
    assert curve(1e-9) == pytest.approx(40e-15)
    assert curve(3e-9) == pytest.approx(140e-15)
    assert curve(-2e-9) == pytest.approx(-110e-15)
    assert curve.balance() == pytest.approx(0.2e-9)
    straight = curve.linear(70e-6)
    assert straight(curve.balance()) == pytest.approx(0.0, abs=1e-30)
    assert straight(curve.balance() + 1e-9) == pytest.approx(70e-15)


def test_charge_curve_refuses_unordered_offsets():
    with pytest.raises(ModelError):
        ChargeCurve([0.0, -1e-9], [0.0, 1e-15])


# per-cycle loop

def network():
    return ThirdOrderFilter(R, C1, C2, R3, C3)


def pump_curve():
    offsets = np.arange(-2.5e-9, 2.6e-9, 0.5e-9)
    return ChargeCurve(offsets, straight_pump(offsets))


def test_fractional_run_stays_at_the_balance_with_a_fixed_ratio():
    curve = pump_curve()
    offsets, errors = fractional_run(network(), 75e6, np.full(500, 16.0), 16.0, curve)
    assert offsets == pytest.approx(curve.balance(), abs=1e-18)
    assert errors == pytest.approx(0.0, abs=1e-18)


def test_fractional_run_follows_one_extra_count():
    # one cycle of ratio 17 moves the feedback a quantum late, and the oscillator follows it by a quantum
    ratios = np.full(3000, 16.0)
    ratios[100] = 17.0
    curve = pump_curve()
    offsets, errors = fractional_run(network(), 75e6, ratios, 16.0, curve)
    quantum = 1 / (16 * F_REF)
    assert offsets[101] - curve.balance() == pytest.approx(quantum, rel=1e-9)
    assert errors[-1] == pytest.approx(-quantum, rel=1e-4)
    assert offsets[-1] == pytest.approx(curve.balance(), abs=1e-15)


def test_fractional_run_keeps_the_modulator_within_its_quanta():
    # in lock the detector sees the modulator's accumulated phase, at most two quanta either side of the balance
    ratio = 15.625
    code = round(ratio * sdm.MODULUS)
    ratios = sdm.ratio_sequence(code >> sdm.BITS, code % sdm.MODULUS, True, 4000)
    curve = pump_curve()
    offsets, errors = fractional_run(network(), 75e6, ratios, ratio, curve)
    spread = offsets[1000:] - curve.balance()
    assert np.max(np.abs(spread)) < 2.2 / (ratio * F_REF)
    assert 0.1e-12 < band_jitter(errors[1000:]) < 2e-12


# spectra

def test_band_jitter_of_a_tone_and_of_white_noise():
    count = 10_000
    tone = 3e-12 * np.sin(2 * np.pi * 1e6 * np.arange(count) / F_REF)
    assert band_jitter(tone) == pytest.approx(3e-12 / math.sqrt(2), rel=1e-3)
    white = np.random.default_rng(5).normal(0.0, 1e-12, count)
    assert band_jitter(white) == pytest.approx(1e-12, rel=0.05)
    # a tone below the band, a fifth of a cycle in the run, leaves only a few per cent of its rms
    slow = 3e-12 * np.sin(2 * np.pi * 2e3 * np.arange(count) / F_REF)
    assert band_jitter(slow) < 0.1e-12


def test_largest_line_of_a_tone():
    count = 10_000
    amplitude = 1e-12
    tone = amplitude * np.sin(2 * np.pi * 0.78e6 * np.arange(count) / F_REF)
    level, offset = largest_line(tone, 3.2e9)
    assert offset == pytest.approx(0.78e6)
    assert level == pytest.approx(20 * math.log10(math.pi * 3.2e9 * amplitude), abs=0.01)


def test_largest_line_refuses_a_short_run():
    with pytest.raises(ModelError):
        largest_line(np.zeros(10), 3.2e9)


def test_offset_spur_matches_the_pulse_train():
    # the f_ref part of an up pulse that carries the offset current's charge, against a sampled waveform
    up, offset, kvco, transimpedance = 58e-6, 8.7e-6, 75e6, 3e3
    times = np.linspace(0, 1 / F_REF, 200_001)[:-1]
    width = offset / (up * F_REF)
    current = np.where(times < width, up, 0.0) - offset
    fundamental = 2 * abs(np.mean(current * np.exp(-2j * np.pi * F_REF * times)))
    expected = 20 * math.log10(kvco * transimpedance * fundamental / (2 * F_REF))
    assert offset_spur_dbc(offset, up, transimpedance, kvco) == pytest.approx(expected, abs=0.01)
    with pytest.raises(ModelError):
        offset_spur_dbc(up, offset, transimpedance, kvco)


# pump noise deck in fractional mode

def test_fractional_pump_noise_deck_switches_the_up_current_alone(tmp_path):
    deck = Deck(tmp_path, (), "tt")
    integer = noise.write_pump_noise_deck(deck, tmp_path, "pump_noise", 0.88, 0.9e-12).read_text()
    frac = noise.write_pump_noise_deck(deck, tmp_path, "frac_pump_noise", 0.88, 0.9e-12, frac=True).read_text()
    assert "preset 0 pd vctrl cp" in integer and "xlpf vctrl vco_in 0 vdda 0 lpf" in integer
    assert "preset vdda pd vctrl cp" in frac and "xlpf vctrl vco_in vdda vdda 0 lpf" in frac
    on = frac.split("frac_pump_noise_idle.raw")[1]
    assert "alter vup dc=1.8" in on and "alter vdn dc=0.0" in on
    assert "lhold hold vctrl 1e4" in integer and "lhold hold vctrl 1e6" in frac
    # nothing else differs
    changed = [(old, new) for old, new in zip(integer.splitlines(), frac.replace("frac_pump_noise", "pump_noise")
                                              .splitlines()) if old != new]
    assert [old.split()[0] for old, _ in changed] == ["xcp", "xlpf", "lhold", "alter", "alter"]


def test_fractional_sources_refuse_a_bad_duty(tmp_path):
    sources = noise.Sources(kvco=75e6)
    with pytest.raises(noise.MeasureError):
        noise.fractional_sources(sources, SimpleNamespace(), tmp_path, vctrl=0.9, kvco=75e6, vctrl_load=0.9e-12,
                                 duty=1.2)


# fractional start-up of the RTL for the model bench

def test_fractional_start_up_locks_in_the_nearest_band(tmp_path):
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    logic = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(logic)
    parameters = Parameters.nominal()
    path = tmp_path / "parameters.json"
    parameters.to_json(path)
    outcome = logic.frac_startup(path, 15.625, tmp_path / "run")
    target = 2 * 15.625 * F_REF
    nearest = min(range(32), key=lambda band: abs(parameters.band_frequency(band, parameters.vmid) - target))
    assert outcome["locked"] and not outcome["cal_fail"]
    assert outcome["band_code"] == nearest
    assert 15 < outcome["lock_time_us"] < 25

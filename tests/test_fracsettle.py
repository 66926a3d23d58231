import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from ventankpll import fracsettle, measure, model, sdm, settle
from ventankpll.loopdeck import T_REF
from ventankpll.spice import run_ngspice


def test_accumulated_phase_sums_the_clock_cycles_beyond_the_ratio():
    phase = fracsettle.accumulated_phase([15, 16, 16, 15], ratio=15.5, clock_period=1.0)
    assert phase == pytest.approx([0.0, -0.5, 0.0, 0.5, 0.0])


def test_accumulated_phase_in_seconds_at_the_fractional_ratio():
    ratios = fracsettle.modulator_ratios(2000)
    phase = fracsettle.accumulated_phase(ratios)
    assert fracsettle.CLOCK_PERIOD == pytest.approx(0.64e-9)
    assert phase[-1] == pytest.approx((ratios.sum() - 2000 * 15.625) * 0.64e-9)
    # the modulator's phase stays within a few clock periods, so its mean ratio is R
    assert np.max(np.abs(phase)) < 4 * fracsettle.CLOCK_PERIOD


def test_modulator_ratios_are_pll_sdm_with_dither():
    code = round(15.625 * sdm.MODULUS)
    expected = sdm.ratio_sequence(code >> sdm.BITS, code % sdm.MODULUS, True, 300)
    assert list(fracsettle.modulator_ratios(300)) == list(expected)
    assert set(fracsettle.modulator_ratios(300)) <= set(range(12, 21))


def test_cycle_table_is_integer_at_each_edge():
    table = [float(value) for value in fracsettle.cycle_table([15, 17], 40.0, -1.0).split(",")]
    counts, phases = table[0::2], table[1::2]
    assert counts == [-17.0, -1.0, 40.0, 55.0, 72.0]
    assert phases == [-1.75, -0.75, 0.0, 1.0, 2.0]
    with pytest.raises(measure.MeasureError):
        fracsettle.cycle_table([15, 17], 40.0, 41.0)


def test_lock_figures_take_the_last_cycles_less_the_accumulated_phase():
    accumulated = fracsettle.accumulated_phase(fracsettle.modulator_ratios(59))
    wander = np.zeros(60)
    wander[:40] = np.linspace(300e-12, 0.0, 40)
    wander[-20:] = np.linspace(-5e-12, 5e-12, 20)
    errors = 1.5e-9 + accumulated + wander
    residual, largest, mean, spread = fracsettle.lock_figures(errors, accumulated)
    assert residual == pytest.approx(1.5e-9 + wander)
    assert largest == pytest.approx(1.505e-9)
    assert mean == pytest.approx(1.5e-9)
    assert spread == pytest.approx(5e-12)


def test_lock_figures_need_matching_records():
    with pytest.raises(measure.MeasureError):
        fracsettle.lock_figures(np.zeros(30), np.zeros(31))
    with pytest.raises(measure.MeasureError):
        fracsettle.lock_figures(np.zeros(10), np.zeros(10))


def law_at_lock(v_lock=0.9, kvco=70e6):
    return settle.Law(12, v_lock, kvco, 0.0, target=fracsettle.F_LOCK)


def test_stand_in_parameters_need_the_fractional_law():
    text = fracsettle.stand_in_parameters(law_at_lock(), 0.5e-9, 250e-12, 80e-12, 0.9e-12)
    assert "f_lock=3.125000e+09" in text
    assert "clock_sharpness=" in text
    assert " clock=0 " in text
    with pytest.raises(measure.MeasureError):
        fracsettle.stand_in_parameters(settle.Law(12, 0.9, 70e6, 0.0), 0.5e-9, 250e-12, 80e-12, 0.9e-12)
    with pytest.raises(measure.MeasureError):
        fracsettle.stand_in_parameters(law_at_lock(), 0.5e-9, 250e-12, 0.3e-9, 0.9e-12)


class FakeDeck:
    vdd = 1.8
    corner = "tt"
    filter_node = "vzero"

    def __init__(self, run_dir):
        self.run_dir = run_dir
        self.includes = [run_dir / "header.spice", run_dir / "cells.spice", run_dir / "pll_core.spice"]

    def detector_clear(self, prefix):
        return [f".ic v({prefix}xpfd.xup.a)=1.8"]

    def control(self, name, tstop, saves, marks=(), max_step=None):
        return [".control", f"tran {max_step} {tstop}", ".endc", ".end"]


def test_fractional_deck_drives_frac_high_and_the_ratio_table(tmp_path):
    path = fracsettle.write_fractional_deck(
        FakeDeck(tmp_path), "frac_settle", law_at_lock(), 0.5e-9, 250e-12, 80e-12, 0.9e-12, 100e-9,
        "0 1.8 100e-9 1.8", [15, 16, 17], 6e-9, 0.91, 0.92, 0.93, ["v(xpll.fb)"], [], 100e-12)
    text = path.read_text()
    lines = text.splitlines()
    assert lines[0] == "ventankpll fractional settling run frac_settle at tt"
    assert "vfrac frac_level 0 1.8" in lines
    assert "vpreset preset_level 0 0" in lines
    assert "xpll vdda vddd 0 ref_in clk_out fb_clk wide_pulse preset bypass pd frac count cycle pll_settle" in lines
    assert "bcycle cycle 0 v = pwl(v(count), -16.781250, -1.75, -0.781250, -0.75, 8.593750, 0, 23.593750, 1, " \
        "39.593750, 2, 56.593750, 3)" in lines
    assert ".ic v(xpll.xlpf.vzero)=0.91000 v(xpll.vctrl)=0.92000 v(xpll.vco_in)=0.93000" in lines
    assert ".ic v(xpll.xpfd.xup.a)=1.8" in lines
    assert f".include {fracsettle.STAND_IN_PATH}" in lines
    assert not any("pll_core.spice" in line for line in lines)

    core = (tmp_path / "pll_settle_frac.spice").read_text()
    assert core.splitlines()[0].split()[-3:] == ["frac", "count", "cycle"]
    assert "clk1g6 count cycle osc_mmd f_lock=3.125000e+09" in core


def test_stand_in_divides_by_the_ratio_sequence(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    ratios = [15, 17, 13, 16]
    delay = 0.4e-9
    first = 12e-9
    first_count = fracsettle.F_LOCK / 2 * (first - delay)
    start_count = -fracsettle.F_LOCK / 2 * delay
    deck = tmp_path / "stand_in.sp"
    deck.write_text("\n".join([
        "fractional stand-in",
        f".include {fracsettle.STAND_IN_PATH}",
        "vdd vdd 0 1.8",
        "vctrl vctrl 0 0.9",
        "vpd pd 0 0",
        f"bcycle cycle 0 v = pwl(v(count), {fracsettle.cycle_table(ratios, first_count, start_count)})",
        "xosc vdd vdd 0 vctrl ib1 ib2 ib3 pd fb clk count cycle osc_mmd "
        + fracsettle.stand_in_parameters(law_at_lock(), delay, 250e-12, 80e-12, 0.9e-12, clock=True),
        "cfb fb 0 20f",
        "cclk clk 0 15f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 5p 58n 0 5p",
        "wrdata fb.txt v(fb) v(clk)",
        ".endc",
        ".end",
    ]) + "\n")
    run_ngspice(deck, tmp_path / "stand_in.log")
    data = measure.read_wrdata(tmp_path / "fb.txt")
    rises = measure.crossings(data["time"], data["v(fb)"], 0.9, "rise")
    clock = measure.frequency(data["time"], data["v(clk)"], 0.9)

    # high from the start, then each period is its ratio of clock cycles at F_LOCK / 2
    assert clock == pytest.approx(fracsettle.F_LOCK / 2, rel=1e-4)
    assert data["v(fb)"][0] > 1.7
    assert rises[0] == pytest.approx(first, abs=5e-12)
    assert np.diff(rises) == pytest.approx(np.array(ratios) * fracsettle.CLOCK_PERIOD, abs=5e-12)


def test_model_loop_follows_the_ratios_and_settles():
    parameters = model.Parameters.nominal()
    band = 10
    vctrl = parameters.lock_voltage(band, fracsettle.F_LOCK)
    ratios = fracsettle.modulator_ratios(420)
    loop = fracsettle.FractionalLoop(parameters, band, vctrl, vctrl, vctrl, 1.5e-9, ratios)
    errors = loop.run(400)
    periods = np.diff(loop.core.fb_edges)
    assert list(np.round(periods[:50] / fracsettle.CLOCK_PERIOD)) == list(ratios[:50])
    _, _, mean, spread = fracsettle.lock_figures(errors, fracsettle.accumulated_phase(ratios)[:400])
    assert 1e-9 < mean < 4e-9
    assert spread < 5e-12
    c1, vctrl_now, tuning = loop.state(T_REF / 4)
    assert abs(tuning - vctrl) < 0.05

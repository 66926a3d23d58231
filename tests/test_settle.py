import shutil

import numpy as np
import pytest

from ventankpll import measure, settle
from ventankpll.spice import ROOT, SimulationError, run_ngspice

CORE = (ROOT / "cells/pll_core.spice").read_text()


def test_settling_core_keeps_the_loop_cells_and_their_loads():
    text = settle.settling_core(CORE)
    names = [line.split()[0].lower() for line in settle.subcircuit_lines(text, "pll_settle")]
    for name in ("xbias", "xrefinv", "xpfd", "xcp", "xlpf", "xfbbuf", "xout", "xosc", "cw_fb", "cw_ref",
                 "cw_vctrl", "cw_ib_vco", "cw_clk_out"):
        assert name in names
    for name in ("xvco", "xcoil", "xdiv2", "xmmd", "xconv", "xcntbuf", "cw_tankp", "cw_d2p", "cw_cnt"):
        assert name not in names


def test_settling_core_needs_every_kept_cell():
    without_pump = "\n".join(line for line in CORE.splitlines() if not line.startswith("xcp "))
    with pytest.raises(SimulationError):
        settle.settling_core(without_pump)
    with pytest.raises(SimulationError):
        settle.settling_core(".subckt other a b\n.ends\n")


def quadratic(v):
    return 3.2e9 + 80e6 * (v - 0.85) + 20e6 * (v - 0.85) ** 2


def test_law_through_three_points():
    law = settle.fit_law(20, [(v, quadratic(v)) for v in (0.95, 0.75, 0.87)])
    assert law.v_lock == pytest.approx(0.85, abs=1e-9)
    assert law.kvco == pytest.approx(80e6, rel=1e-6)
    assert law.curvature == pytest.approx(20e6, rel=1e-6)
    assert law.frequency(0.95) == pytest.approx(quadratic(0.95), rel=1e-12)


def test_law_through_two_points_is_linear():
    law = settle.fit_law(3, [(0.8, 3.196e9), (0.9, 3.204e9)])
    assert law.v_lock == pytest.approx(0.85, abs=1e-9)
    assert law.kvco == pytest.approx(80e6, rel=1e-9)
    assert law.curvature == 0


def test_law_rejects_bad_points():
    with pytest.raises(measure.MeasureError):
        settle.fit_law(1, [(0.8, 3.2e9)])
    with pytest.raises(measure.MeasureError):
        settle.fit_law(1, [(0.8, "fast"), (0.9, 3.2e9)])
    with pytest.raises(measure.MeasureError):
        settle.fit_law(1, [(0.8, 3.19e9), (0.8, 3.21e9)])
    with pytest.raises(measure.MeasureError):
        settle.fit_law(1, [(0.8, 3.21e9), (0.9, 3.19e9)])
    with pytest.raises(measure.MeasureError):
        settle.fit_law(1, [(0.8, 3.1e9), (0.9, 3.11e9), (1.0, 3.1e9)])


def test_edge_sharpness_gives_the_requested_rise_time():
    fields = dict(item.split("=") for item in settle.stand_in_parameters(
        settle.Law(0, 0.9, 80e6, 0.0), 0.3e-9, 60e-12, 0.9e-12).split())
    sharpness = float(fields["sharpness"])
    t = np.linspace(-0.5e-9, 0.5e-9, 200001)
    v = 0.5 * (1 + np.tanh(sharpness * np.sin(2 * np.pi * 1e8 * t)))
    rise = measure.crossings(t, v, 0.9, "rise")[0] - measure.crossings(t, v, 0.1, "rise")[0]
    assert rise == pytest.approx(60e-12, rel=1e-3)
    assert float(fields["load"]) == pytest.approx(0.9e-12)
    with pytest.raises(measure.MeasureError):
        settle.stand_in_parameters(settle.Law(0, 0.9, 80e6, 0.0), 0.3e-9, 0.0, 0.9e-12)
    with pytest.raises(measure.MeasureError):
        settle.stand_in_parameters(settle.Law(0, 0.9, 80e6, 0.0), 0.3e-9, 60e-12, 0.0)


def test_filter_charge_of_known_voltages():
    t = np.linspace(0, 10e-9, 1001)
    c1_node = np.where(t < 5e-9, 0.8, 0.9)
    vctrl = np.full_like(t, 1.0)
    charge = settle.filter_charge(t, c1_node, vctrl, 10e-12, 1e-12, [2e-9, 8e-9], 1e-9)
    assert charge == pytest.approx([9e-12, 10e-12], rel=1e-9)
    with pytest.raises(measure.MeasureError):
        settle.filter_charge(t, c1_node, vctrl, 10e-12, 1e-12, [9.8e-9], 1e-9)
    with pytest.raises(measure.MeasureError):
        settle.filter_charge(t, c1_node[:-1], vctrl, 10e-12, 1e-12, [5e-9], 1e-9)


def test_correction_slope_and_balance():
    errors = np.array([13e-12, 27e-12, 32e-12, 35e-12, 48e-12])
    charges = 100e-6 * (errors - 38e-12)
    slope, balance = settle.correction_fit(errors, charges)
    assert slope == pytest.approx(100e-6, rel=1e-9)
    assert balance == pytest.approx(38e-12, rel=1e-9)
    slope, balance = settle.correction_fit(errors[::-1], -charges[::-1])
    assert slope == pytest.approx(-100e-6, rel=1e-9)
    assert balance == pytest.approx(38e-12, rel=1e-9)


def test_correction_needs_a_moving_error_and_matching_charges():
    with pytest.raises(measure.MeasureError):
        settle.correction_fit([50e-12, 50.1e-12, 50e-12], [1e-15, 2e-15, 1e-15])
    with pytest.raises(measure.MeasureError):
        settle.correction_fit([40e-12, 45e-12, 50e-12], [1e-15, 2e-15])
    with pytest.raises(measure.MeasureError):
        settle.correction_fit([40e-12, float("nan"), 50e-12], [1e-15, 1e-15, 1e-15])
    with pytest.raises(measure.MeasureError):
        settle.correction_fit([40e-12, 45e-12, 50e-12], [1e-15, 1e-15, 1e-15])


def test_cycles_between_feedback_edges():
    rises = np.arange(0, 200) / 3.2e9 + 1e-12
    edges = np.array([1e-9, 11e-9, 21e-9, 31e-9]) + 0.1e-9
    assert settle.cycles_between(edges, rises).tolist() == [32, 32, 32]
    assert settle.cycles_between(edges[::2], rises).tolist() == [64]
    with pytest.raises(measure.MeasureError):
        settle.cycles_between(edges, rises[rises > 5e-9])
    with pytest.raises(measure.MeasureError):
        settle.cycles_between(edges[::-1], rises)


def test_settling_figures():
    errors = np.concatenate([np.linspace(-600e-12, 0, 20), np.linspace(40e-12, 31e-12, 10)])
    largest, drift = settle.settling_figures(errors)
    assert largest == pytest.approx(40e-12)
    assert drift == pytest.approx(-9e-12)
    largest, drift = settle.settling_figures(-errors)
    assert largest == pytest.approx(40e-12)
    assert drift == pytest.approx(9e-12)
    with pytest.raises(measure.MeasureError):
        settle.settling_figures(errors[:5])


def test_stand_in_feedback_frequency_and_delay(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    law = settle.Law(0, 0.7, 60e6, 0.0)
    deck = tmp_path / "stand_in.sp"
    deck.write_text("\n".join([
        "stand-in feedback",
        f".include {settle.STAND_IN_PATH}",
        "vdd vdd 0 1.8",
        "vctrl vctrl 0 1.0",
        "vpd pd 0 0",
        "xosc vdd vdd 0 vctrl ib1 ib2 ib3 pd fb clk osc_dividers "
        + settle.stand_in_parameters(law, 0.45e-9, 60e-12, 0.9e-12),
        "cfb fb 0 20f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 5p 45n 0 5p",
        "wrdata fb.txt v(fb)",
        ".endc",
        ".end",
    ]) + "\n")
    run_ngspice(deck, tmp_path / "stand_in.log")
    data = measure.read_wrdata(tmp_path / "fb.txt")
    rises = measure.crossings(data["time"], data["v(fb)"], 0.9, "rise")

    # 0.3 V above the lock voltage at 60 MHz/V is 18 MHz at the tank, 0.5625 MHz at the feedback
    assert 1 / np.mean(np.diff(rises)) == pytest.approx(100.5625e6, rel=2e-4)
    assert rises[0] == pytest.approx(0.45e-9, abs=3e-12)


def test_rise_time_of_a_ramp_train():
    t = np.linspace(0, 40e-9, 40001)
    phase = (t % 10e-9) / 10e-9
    v = np.clip((phase - 0.2) / 0.01, 0, 1) * (phase < 0.7) * 1.8
    assert settle.rise_time(t, v, 0.18, 1.62) == pytest.approx(80e-12, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        settle.rise_time(t, v, 1.62, 0.18)
    with pytest.raises(measure.MeasureError):
        settle.rise_time(t, np.zeros_like(t), 0.18, 1.62)


def test_start_offsets_reach_the_target_after_the_decay():
    r, c1, c2, time = 32e3, 14.3e-12, 0.95e-12, 10e-9
    start_c1, start_vctrl = settle.start_offsets(r, c1, c2, 2e-3, -5e-3, time)
    tau = r * c1 * c2 / (c1 + c2)
    charge = c1 * start_c1 + c2 * start_vctrl
    difference = (start_vctrl - start_c1) * np.exp(-time / tau)
    c1_later = (charge - c2 * difference) / (c1 + c2)
    assert c1_later == pytest.approx(2e-3, rel=1e-9)
    assert c1_later + difference == pytest.approx(-5e-3, rel=1e-9)
    assert settle.start_offsets(r, c1, c2, 1e-3, 1e-3, time) == pytest.approx((1e-3, 1e-3), rel=1e-12)
    with pytest.raises(measure.MeasureError):
        settle.start_offsets(r, 0.0, c2, 1e-3, 1e-3, time)
    with pytest.raises(measure.MeasureError):
        settle.start_offsets(r, c1, c2, "one", 1e-3, time)
    with pytest.raises(measure.MeasureError):
        settle.start_offsets(r, c1, c2, 1e-3, 1e-3, -1e-9)


def test_whole_period_edge_takes_a_regular_first_rise():
    assert settle.whole_period_edge([9.38e-9], [14.38e-9], 1e-9, 16e-9, 2.5e-9) == pytest.approx(9.38e-9)


def test_whole_period_edge_skips_a_short_first_pulse():
    # a divider waking from its operating point: high 0.6 ns, low 1.3 ns, then whole periods
    rises = [3.3e-9, 5.2e-9, 15.2e-9]
    falls = [3.9e-9, 10.2e-9]
    assert settle.whole_period_edge(rises, falls, 1e-9, 16e-9, 2.5e-9) is None
    assert settle.whole_period_edge(rises, falls, 1e-9, 18e-9, 2.5e-9) == pytest.approx(15.2e-9)
    assert settle.whole_period_edge(rises, falls + [20.2e-9], 1e-9, 21e-9, 2.5e-9) == pytest.approx(15.2e-9)


def test_whole_period_edge_takes_the_short_high_phase_of_mmd():
    # the first edges of mmd in the loop bench at tt: a 1.45 ns pulse 1.08 ns after the last fall, then
    # pulses of 1.44 ns every 10 ns
    rises = [3.129e-9, 8.157e-9, 18.166e-9]
    falls = [2.050e-9, 4.577e-9, 9.593e-9, 19.599e-9]
    assert settle.whole_period_edge(rises, falls, 1e-9, 24.7e-9, 2.5e-9) is None
    assert settle.whole_period_edge(rises, falls, 1e-9, 24.7e-9, 2.5e-9, 1e-9) == pytest.approx(8.157e-9)
    assert settle.whole_period_edge(rises[:2], falls[:2], 1e-9, 8.9e-9, 2.5e-9, 1e-9) is None
    assert settle.whole_period_edge(rises[:2], falls[:2], 1e-9, 9.2e-9, 2.5e-9, 1e-9) == pytest.approx(8.157e-9)
    with pytest.raises(measure.MeasureError):
        settle.whole_period_edge(rises, falls, 1e-9, 24.7e-9, 2.5e-9, 0.0)


def test_whole_period_edge_after_a_fall_passes_over_the_first_rise():
    # mmd at ss_cold: fb low at the operating point, its first rise launched by the release latch
    rises = [3.538e-9, 13.385e-9]
    falls = [4.811e-9, 14.863e-9]
    assert settle.whole_period_edge(rises, falls, 1e-9, 16e-9, 2.5e-9, 1e-9) == pytest.approx(3.538e-9)
    assert settle.whole_period_edge(rises, falls, 1e-9, 16e-9, 2.5e-9, 1e-9, fall_first=True) == \
        pytest.approx(13.385e-9)
    assert settle.whole_period_edge(rises[:1], falls[:1], 1e-9, 8e-9, 2.5e-9, 1e-9, fall_first=True) is None


def test_whole_period_edge_after_a_fall_keeps_a_start_from_high():
    # fb high at the operating point, as at tt, with a short pulse before the counted edge
    rises = [3.129e-9, 8.157e-9, 18.166e-9]
    falls = [2.050e-9, 4.577e-9, 9.593e-9, 19.599e-9]
    assert settle.whole_period_edge(rises, falls, 1e-9, 24.7e-9, 2.5e-9, 1e-9, fall_first=True) == \
        pytest.approx(8.157e-9)


def test_whole_period_edge_counts_only_after_the_given_time():
    rises = [4e-9, 14e-9]
    falls = [9e-9, 19e-9]
    assert settle.whole_period_edge(rises, falls, 5e-9, 20e-9, 2.5e-9) == pytest.approx(14e-9)
    assert settle.whole_period_edge([], [], 5e-9, 20e-9, 2.5e-9) is None
    with pytest.raises(measure.MeasureError):
        settle.whole_period_edge(rises, falls, 5e-9, 20e-9, 0.0)


def test_known_edge_in_a_run_stopped_after_it():
    assert settle.known_edge([9.383e-9], [], 1e-9, 9.381e-9, 50e-12, 2.5e-9) == pytest.approx(9.383e-9)
    assert settle.known_edge([3.5e-9, 15.22e-9], [4.1e-9], 1e-9, 15.221e-9, 50e-12, 2.5e-9) == pytest.approx(15.22e-9)


def test_known_edge_refuses_a_moved_or_short_edge():
    assert settle.known_edge([9.7e-9], [], 1e-9, 9.38e-9, 50e-12, 2.5e-9) is None
    assert settle.known_edge([9.38e-9], [8e-9], 1e-9, 9.38e-9, 50e-12, 2.5e-9) is None
    assert settle.known_edge([9.38e-9], [9.6e-9], 1e-9, 9.38e-9, 50e-12, 2.5e-9) is None
    assert settle.known_edge([9.38e-9], [], 10e-9, 9.38e-9, 50e-12, 2.5e-9) is None
    with pytest.raises(measure.MeasureError):
        settle.known_edge([9.38e-9], [], 1e-9, 9.38e-9, 0.0, 2.5e-9)


class PulseDeck:
    """Stands in for the core deck: a short pulse, then a whole period of the feedback from 7 ns."""

    def __init__(self, run_dir, short=True):
        self.run_dir = run_dir
        self.short = short

    def write(self, name, tstop):
        path = self.run_dir / f"{name}.sp"
        path.write_text("\n".join([
            "early stop",
            "vshort a 0 pulse(0 1.8 3n 100p 100p 0.6n 1000n)" if self.short else "vshort a 0 0",
            "vwhole b 0 pulse(0 1.8 7n 100p 100p 5n 10n)",
            "bfb fb 0 v = v(a) + v(b)",
            "rfb fb 0 1k",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "save v(fb)",
            f"tran 10p {tstop:.6e} 0 10p",
            f"wrdata {name}.txt v(fb)",
            ".endc",
            ".end",
        ]) + "\n")
        return path


def paused_run(tmp_path, name, after, tstop, short=True, fall_first=False):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = settle.write_until_whole_phase(PulseDeck(tmp_path, short), name, "v(fb)", 0.9, after, 2.5e-9, 20,
                                          tstop=tstop, fall_first=fall_first)
    run_ngspice(path, tmp_path / f"{name}.log")
    return measure.read_wrdata(tmp_path / f"{name}.txt")


def test_run_stops_after_a_whole_high_phase(tmp_path):
    data = paused_run(tmp_path, "early", 1e-9, 16e-9)
    rises = measure.crossings(data["time"], data["v(fb)"], 0.9, "rise")
    falls = measure.crossings(data["time"], data["v(fb)"], 0.9, "fall")

    # the short pulse at 3 ns is passed over; the run ends within a check of 7 ns plus 2.75 ns
    assert 9.8e-9 < data["time"][-1] < 10.2e-9
    assert settle.whole_period_edge(rises, falls, 1e-9, data["time"][-1], 2.5e-9) == pytest.approx(7.05e-9, abs=5e-12)


def test_run_after_a_fall_passes_over_the_first_rise(tmp_path):
    # with no short pulse the feedback starts low, so its first rise at 7 ns has no fall before it
    data = paused_run(tmp_path, "risen", 1e-9, 24e-9, short=False)
    assert 9.8e-9 < data["time"][-1] < 10.2e-9
    data = paused_run(tmp_path, "fallen", 1e-9, 24e-9, short=False, fall_first=True)
    rises = measure.crossings(data["time"], data["v(fb)"], 0.9, "rise")
    falls = measure.crossings(data["time"], data["v(fb)"], 0.9, "fall")
    assert 19.8e-9 < data["time"][-1] < 20.2e-9
    assert settle.whole_period_edge(rises, falls, 1e-9, data["time"][-1], 2.5e-9, fall_first=True) == \
        pytest.approx(17.05e-9, abs=5e-12)


def test_run_without_a_whole_phase_goes_to_its_stop(tmp_path):
    data = paused_run(tmp_path, "late", 8e-9, 12e-9)
    assert data["time"][-1] == pytest.approx(12e-9)


def test_nearest_start_once_the_edges_alternate():
    def tried(first, vctrl_error):
        return dict(first=first, c1_error=0.2e-3, vctrl_error=vctrl_error)
    runs = [tried(8.60e-9, 6.2e-3), tried(10.15e-9, -5.9e-3), tried(8.60e-9, 2.3e-3)]
    assert settle.nearest_of_two_edges(runs, 1e-3, 8e-3) is None
    runs.append(tried(10.15e-9, -7.2e-3))
    assert settle.nearest_of_two_edges(runs, 1e-3, 8e-3) is runs[2]
    assert settle.nearest_of_two_edges(runs, 1e-3, 2e-3) is None


def test_settling_core_brings_out_frac():
    header = settle.settling_core(CORE).splitlines()[0].split()
    assert header[-1] == "frac"
    assert "frac" in settle.PORTS

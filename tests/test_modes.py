import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from ventankpll import cosim
from ventankpll.loopdeck import Deck
from ventankpll.measure import MeasureError
from ventankpll.settle import subcircuit_lines
from ventankpll.spice import ROOT, SimulationError

BENCH = Path(__file__).resolve().parents[1] / "benches/modes.py"


def load_bench():
    spec = importlib.util.spec_from_file_location("modes_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


modes = load_bench()


# driven bits and start levels

def test_reset_levels_mask():
    # band 16, amp 8, pd and ratio 16
    assert cosim.start_mask(cosim.RESET_LEVELS) == str((1 << 18) | (1 << 13) | (1 << 7) | (1 << 4))


@pytest.mark.parametrize("name, bit", [("band4", 18), ("band0", 14), ("amp3", 13), ("amp0", 10), ("preset", 9),
                                       ("bypass", 8), ("pd", 7), ("lock", 6), ("frac", 5), ("ratio4", 4),
                                       ("ratio0", 0)])
def test_mask_is_most_significant_first(name, bit):
    start = {key: 0 for key in cosim.DRIVEN}
    start[name] = 1
    assert cosim.start_mask(start) == str(1 << bit)


def test_levels_of_codes():
    start = cosim.levels(20, 3, preset=1)
    assert [start[f"band{bit}"] for bit in range(4, -1, -1)] == [1, 0, 1, 0, 0]
    assert [start[f"amp{bit}"] for bit in range(3, -1, -1)] == [0, 0, 1, 1]
    assert (start["preset"], start["pd"], start["bypass"], start["lock"]) == (1, 0, 0, 0)


@pytest.mark.parametrize("settings", [dict(band=32, amp=0), dict(band=0, amp=16), dict(band=-1, amp=0),
                                      dict(band=0, amp=0, pd=2), dict(band=0, amp=0, ratio=32)])
def test_levels_out_of_range_refused(settings):
    with pytest.raises(SimulationError):
        cosim.levels(**settings)


def test_mask_needs_every_bit():
    start = dict(cosim.RESET_LEVELS)
    del start["lock"]
    with pytest.raises(SimulationError):
        cosim.start_mask(start)


def test_plusargs():
    words = cosim.plusargs("track", band=20, amp=3, write=(2, cosim.CTRL, cosim.POWER_DOWN))
    assert words == ["+start=2", "+band=20", "+amp=3", "+write_cycle=2", "+write_addr=0", "+write_data=3"]
    with pytest.raises(SimulationError):
        cosim.plusargs("locked")


# deck

class FakeDeck:
    control = Deck.control

    def __init__(self, run_dir):
        self.run_dir = run_dir
        self.vdd = 1.8
        self.corner = "tt"
        self.includes = [run_dir / "header.spice", run_dir / "cells.spice"]


def test_logic_lines_invert_the_bits_that_start_high():
    lines = cosim.logic_lines(1.8, Path("/run/pll_ctrl_cosim"), cosim.RESET_LEVELS, ["+start=0"])
    instance = next(line for line in lines if line.startswith("alogic"))
    outputs = instance.split("] [")[1].split("]")[0].split()
    assert outputs[0] == "~band4_d" and outputs[5] == "~amp3_d" and outputs[11] == "~pd_d"
    assert [word for word in outputs if word.startswith("~")] == ["~band4_d", "~amp3_d", "~pd_d", "~ratio4_d"]
    assert len(outputs) == 19 and outputs[13] == "frac_d" and outputs[18] == "ratio0_d"
    inputs = instance.split("[")[1].split("]")[0].split()
    assert inputs == ["ref_in_d", "fb_clk_d", "cnt_clk_d", "amp_ok_d", "wide_pulse_d"]


def test_logic_lines_set_bridges_and_arguments():
    lines = cosim.logic_lines(1.71, Path("/run/pll_ctrl_cosim"), cosim.levels(3, 5), ["+start=1"])
    text = "\n".join(lines)
    assert "in_low=0.8550 in_high=0.8550" in text
    assert "out_high=1.7100" in text
    assert 'sim_args=["/run/pll_ctrl_cosim" "+start_levels=' in text and '"+start=1"]' in text
    for key in ("rise_delay", "fall_delay", "t_rise", "t_fall", "delay"):
        values = [float(word.split("=")[1]) for word in text.split() if word.startswith(key + "=")]
        assert values and all(0 < value < 1e-9 for value in values), key
    assert text.count("sky130_fd_sc_hd__buf_2") == len(cosim.CORE_INPUTS)


def test_write_deck(tmp_path):
    deck = FakeDeck(tmp_path)
    path = cosim.write_deck(deck, "modes_test", tmp_path / "pll_ctrl_cosim", cosim.RESET_LEVELS, ["+start=0"],
                            "0 1.8 1e-8 1.8", 20e-9, ["v(clk_out)", "i(vdda)"], initial=[".ic v(xpll.vctrl)=0.9"])
    text = path.read_text()
    assert text.splitlines()[0] == "ventankpll modes modes_test at tt"
    assert ".include " + str(tmp_path / "header.spice") in text
    assert "+ amp3 amp2 amp1 amp0 preset bypass pd ratio4 ratio3 ratio2 ratio1 ratio0 frac pll_core" in text
    assert ".ic v(xpll.vctrl)=0.9" in text
    assert "set num_threads=1" in text
    assert "tran 6.2500e-12 2.000000e-08 0 6.2500e-12" in text
    assert "wrdata modes_test.txt v(clk_out) i(vdda)" in text


# the wrapper's log

LOG = """ngspice noise
cosim start 2 levels 1038
cosim t=0.001 ns cycle=0 deposit start=2 band=20 amp=3
cosim t=0.001 ns cycle=0 outputs band=20 amp=3 preset=0 bypass=0 pd=0 lock=0 frac=0 ratio=16
cosim t=30.033 ns cycle=2 read addr=3 data=64
cosim t=1330.033 ns cycle=132 read addr=3 data=81
cosim t=1350.033 ns cycle=134 read addr=6 data=2
cosim t=1500.033 ns cycle=149 window band=24 count=262
cosim t=1600.100 ns cycle=159 amp_ok level=1
"""


def test_read_events():
    events = cosim.read_events(LOG)
    assert [event.kind for event in events] == ["deposit", "outputs", "read", "read", "read", "window", "amp_ok"]
    assert events[0].time == pytest.approx(1e-12)
    assert events[5].values == {"band": 24, "count": 262}
    assert cosim.states(events) == [(pytest.approx(30.033e-9), "TRACK"), (pytest.approx(1330.033e-9), "LOCKED")]
    assert cosim.reads(events, cosim.COUNT) == [(pytest.approx(1350.033e-9), 2)]
    assert cosim.first_time(events, "read", addr=3, data=81) == pytest.approx(1330.033e-9)
    assert cosim.first_time(events, "write") is None


@pytest.mark.parametrize("line", [
    "cosim t=1.0 ns cycle=1 window band=24",
    "cosim t=1.0 ns cycle=1 window band=24 count=x1",
    "cosim t=1.0 ns cycle=1 refresh band=24",
    "cosim error unknown start 7",
    "cosim t=1.0 ns outputs band=1",
])
def test_garbled_lines_refused(line):
    with pytest.raises(SimulationError):
        cosim.read_events(LOG + line + "\n")


def test_log_without_the_logic_refused():
    with pytest.raises(SimulationError):
        cosim.read_events("ngspice noise\nNote: no cosim here\n")


# figures

STEP = 5e-12


def square(t, period, start, stop, vdd=1.8, low=0.0):
    """A square wave between low and vdd from start to stop, low elsewhere."""
    phase = np.mod(t - start, period) < period / 2
    return np.where((t >= start) & (t < stop) & phase, vdd, low)


def ramp(t, at, vdd=1.8, rising=True):
    level = np.clip((t - at) / 50e-12, 0, 1) * vdd
    return level if rising else vdd - level


def power_down_data(pd_at=30e-9, stop=85e-9, run=9.3e-3, leak=20e-6):
    t = np.arange(0, stop, STEP)
    current = np.where(t < pd_at, run, leak + (run - leak) * np.exp(-(t - pd_at) / 1e-9))
    return {"time": t, "v(pd)": ramp(t, pd_at), "v(clk_out)": square(t, 625e-12, 2e-9, pd_at + 0.3e-9),
            "i(vdda)": -0.8 * current, "i(vddd)": -0.2 * current}


def events_with(*lines):
    return cosim.read_events("cosim start 1 levels 1088\n" + "".join(line + "\n" for line in lines))


PD_EVENTS = ("cosim t=10.033 ns cycle=0 write addr=0 data=3",
             "cosim t=30.033 ns cycle=2 outputs band=16 amp=8 preset=1 bypass=0 pd=1 lock=0 frac=0 ratio=16")


def test_power_down_figures():
    figures = modes.power_down_figures(power_down_data(), events_with(*PD_EVENTS), 1.8)
    assert figures["run_current_ma"] == pytest.approx(9.3, rel=1e-3)
    assert figures["pd_current_ua"] == pytest.approx(20.0, rel=1e-3)
    assert figures["pd_clk_out_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pd_after_write_ns"] == pytest.approx(30e-9 * 1e9 + 25e-3 - 10.033, abs=0.01)
    assert figures["run_clk_out_rises"] > 40


def test_power_down_clock_left_running_is_seen():
    data = power_down_data()
    data["v(clk_out)"] = square(data["time"], 625e-12, 2e-9, 85e-9)
    assert modes.power_down_figures(data, events_with(*PD_EVENTS), 1.8)["pd_clk_out_v"] == pytest.approx(1.8)


def test_power_down_needs_the_write_and_time_to_settle():
    with pytest.raises(SimulationError):
        modes.power_down_figures(power_down_data(), events_with(PD_EVENTS[1]), 1.8)
    with pytest.raises(SimulationError):
        modes.power_down_figures(power_down_data(stop=45e-9), events_with(*PD_EVENTS), 1.8)
    with pytest.raises(SimulationError):
        modes.power_down_figures(power_down_data(pd_at=2.5e-9), events_with(*PD_EVENTS), 1.8)


def bypass_data(period=10e-9, swing=1.8, stop=110e-9):
    t = np.arange(0, stop, STEP)
    return {"time": t, "v(bypass)": ramp(t, 50e-9), "v(pd)": np.full_like(t, 1.8),
            "v(clk_out)": square(t, period, 52e-9, stop, vdd=swing)}


BYPASS_EVENTS = ("cosim t=30.033 ns cycle=2 write addr=0 data=2",)


@pytest.mark.parametrize("period, swing", [(10e-9, 1.8), (20e-9, 1.2)])
def test_bypass_figures(period, swing):
    figures = modes.bypass_figures(bypass_data(period, swing, stop=50e-9 + 7 * period), events_with(*BYPASS_EVENTS),
                                   1.8 if swing > 1.0 else 1.0)
    assert figures["bypass_freq_mhz"] == pytest.approx(1e-6 / period, rel=1e-4)
    assert figures["bypass_swing_v"] == pytest.approx(swing, rel=1e-6)


def test_bypass_with_pd_falling_refused():
    data = bypass_data()
    data["v(pd)"] = ramp(data["time"], 80e-9, rising=False)
    with pytest.raises(SimulationError):
        modes.bypass_figures(data, events_with(*BYPASS_EVENTS), 1.8)


def test_bypass_without_clock_refused():
    data = bypass_data()
    data["v(clk_out)"] = np.zeros_like(data["time"])
    with pytest.raises(SimulationError):
        modes.bypass_figures(data, events_with(*BYPASS_EVENTS), 1.8)


def test_window_mean_needs_samples():
    t = np.linspace(0, 1e-9, 11)
    assert modes.window_mean(t, np.full_like(t, 2.0), 0.2e-9, 0.8e-9) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        modes.window_mean(t, t, 2e-9, 3e-9)


# leakage deck

def test_leakage_deck_holds_the_driven_levels(tmp_path):
    held = cosim.levels(16, 8, preset=1, pd=1)
    text = cosim.write_leakage_deck(FakeDeck(tmp_path), "leakage", held, reference_level=1).read_text()
    assert "vpd pd_level 0 1.8000" in text and "vbypass bypass_level 0 0.0000" in text
    assert "vband4 band4_level 0 1.8000" in text and "vband3 band3_level 0 0.0000" in text
    assert "vref ref_in 0 1.8000" in text
    assert "\nop\n" in text and "print -i(vdda) -i(vddd)" in text
    assert "d_cosim" not in text


def core_pins(text):
    """pll_core's ports against the nodes of the deck's xpll line."""
    header = re.search(r"^\.subckt pll_core (.*(?:\n\+.*)*)", (ROOT / "cells/pll_core.spice").read_text(), re.M)
    ports = header.group(1).replace("\n+", " ").split()
    line = subcircuit_lines(f".subckt deck\n{text}\n.ends", "deck")
    nodes = next(entry for entry in line if entry.startswith("xpll ")).split()[1:-1]
    assert len(nodes) == len(ports)
    return dict(zip(ports, nodes))


def test_every_core_deck_drives_ratio_and_frac(tmp_path):
    held = cosim.levels(16, 8, preset=1, pd=1)
    leakage = cosim.write_leakage_deck(FakeDeck(tmp_path), "leakage", held, reference_level=1).read_text()
    transient = cosim.write_deck(FakeDeck(tmp_path), "modes_test", tmp_path / "pll_ctrl_cosim", cosim.RESET_LEVELS,
                                 ["+start=0"], "0 1.8 1e-8 1.8", 20e-9, ["v(clk_out)"]).read_text()
    for text in (leakage, transient):
        pins = core_pins(text)
        assert all(pins[name] == name for name in ("ratio4", "ratio0", "frac", "pd", "band0"))
        for name in ("ratio4", "ratio0", "frac"):
            assert f"{name}_level 0 0 vlogic vlogic {name} sky130_fd_sc_hd__buf_2" in text
    assert (held["ratio4"], held["ratio3"], held["ratio0"], held["frac"]) == (1, 0, 0, 0)


def test_supply_current_read_once():
    text = "x\n-i(vdda) -i(vddd) = 9.9518261614e-06\nNote: done\n"
    assert cosim.read_supply_current(text) == pytest.approx(9.9518e-6, rel=1e-4)
    for text in ("no print here\n", "-i(vdda) -i(vddd) = 1e-6\n-i(vdda) -i(vddd) = 2e-6\n",
                 "-i(vdda) -i(vddd) = nope\n"):
        with pytest.raises(SimulationError):
            cosim.read_supply_current(text)


def test_driven_levels_are_the_last_outputs():
    events = events_with("cosim t=0.001 ns cycle=0 outputs band=16 amp=8 preset=1 bypass=0 pd=0 lock=0 frac=0 ratio=16",
                         "cosim t=30.033 ns cycle=2 outputs band=16 amp=8 preset=0 bypass=0 pd=1 lock=0 frac=0 ratio=16")
    assert cosim.driven_levels(events) == cosim.levels(16, 8, pd=1)
    with pytest.raises(SimulationError):
        cosim.driven_levels(events_with("cosim t=30.033 ns cycle=2 write addr=0 data=3"))


# start-up and lock

def startup_data(pd_fall=130e-9, amp_ok=460e-9, stop=600e-9):
    t = np.arange(0, stop, 50e-12)
    return {"time": t, "v(pd)": ramp(t, pd_fall, rising=False), "v(amp_ok)": ramp(t, amp_ok)}


STARTUP_EVENTS = ("cosim t=25.033 ns cycle=2 reset released",
                  "cosim t=190.033 ns cycle=18 read addr=3 data=16",
                  "cosim t=1270.033 ns cycle=126 read addr=3 data=32",
                  "cosim t=2470.033 ns cycle=246 read addr=5 data=3",
                  "cosim t=2510.033 ns cycle=250 read addr=3 data=48")


def test_startup_figures():
    figures = modes.startup_figures(startup_data(), events_with(*STARTUP_EVENTS), 1.8)
    assert figures["amp_ok_rise_ns"] == pytest.approx(330.0, abs=0.01)
    assert figures["bias_start_ns"] == pytest.approx(130.025, abs=0.01)
    assert figures["amp_code"] == 3
    assert figures["states"] == ["BIAS", "AMP", "BAND"]


def test_startup_figures_refuse_a_start_that_stops_short():
    with pytest.raises(SimulationError):
        modes.startup_figures(startup_data(), events_with(*STARTUP_EVENTS[:-1]), 1.8)
    with pytest.raises(SimulationError):
        modes.startup_figures(startup_data(amp_ok=700e-9), events_with(*STARTUP_EVENTS), 1.8)
    with pytest.raises(SimulationError):
        modes.startup_figures(startup_data(), events_with(*STARTUP_EVENTS[1:]), 1.8)


def pulses(t, starts, width, vdd=1.8, edge=40e-12):
    """Pulses with linear 40 ps edges, whose rises cross vdd/2 at the given starts."""
    points = []
    for start in starts:
        points += [(start - edge / 2, 0.0), (start + edge / 2, vdd), (start + width - edge / 2, vdd),
                   (start + width + edge / 2, 0.0)]
    if not points:
        return np.zeros_like(t)
    times, values = zip(*points)
    return np.interp(t, times, values, left=0.0, right=0.0)


def lock_data(error=15e-12, lock_at=1.32e-6, wide_at=(), cycles=150):
    t = np.arange(0, cycles * 10e-9, 10e-12)
    fb_edges = 9.4e-9 + 10e-9 * np.arange(cycles - 1)
    logic = np.where(np.mod(t, 10e-9) < 5e-9, 1.8, 0.0)
    clock = np.where(np.mod(t, 625e-12) < 312.5e-12, 1.8, 0.0)
    return {"time": t, "v(xpll.ref)": pulses(t, fb_edges - error, 5e-9), "v(xpll.fb)": pulses(t, fb_edges, 5e-9),
            "v(ref_in)": logic, "v(lock_level)": ramp(t, lock_at), "v(wide_pulse)": pulses(t, wide_at, 10e-9),
            "v(clk_out)": clock, "v(xpll.vctrl)": np.linspace(0.80, 0.78, t.size),
            "i(vdda)": np.where(t > 1e-6, -7e-3, -9e-3), "i(vddd)": np.full_like(t, -2e-3)}


LOCK_EVENTS = ("cosim t=30.033 ns cycle=2 read addr=3 data=64", "cosim t=1350.033 ns cycle=134 read addr=3 data=81")


@pytest.mark.parametrize("error", [15e-12, -40e-12])
def test_lock_figures(error):
    figures = modes.lock_figures(lock_data(error=error, wide_at=(50e-9, 125e-9)), events_with(*LOCK_EVENTS), 1.8,
                                 9.4e-9)
    assert figures["lock_us"] == pytest.approx(1.320025, abs=1e-5)
    assert figures["lock_cycle"] == 132
    assert figures["wide_pulses"] == 2
    assert figures["last_wide_pulse_cycle"] == 12
    assert figures["phase_error_max_ps"] == pytest.approx(abs(error) * 1e12, abs=0.01)
    assert figures["clk_out_ghz"] == pytest.approx(1.6, rel=1e-4)
    assert figures["final_phase_error_ps"] == pytest.approx(error * 1e12, abs=0.01)
    assert figures["vctrl_end_v"] == pytest.approx(0.78)
    assert figures["power_mw"] == pytest.approx(1.8 * 9e-3 * 1e3, rel=1e-6)
    assert figures["states"] == ["TRACK", "LOCKED"]


def test_lock_figures_refuse_a_run_without_lock():
    with pytest.raises(SimulationError):
        modes.lock_figures(lock_data(lock_at=2e-6), events_with(*LOCK_EVENTS), 1.8, 9.4e-9)


@pytest.mark.parametrize("error", [15e-12, -30e-12])
def test_meeting_falls_put_the_detector_edge_error_before_feedback(error):
    falls = modes.meeting_falls([9.363e-9, 19.363e-9], error, 163e-12)
    # the detector's reference edge comes one inverter delay after the source's fall
    assert [fall + 163e-12 for fall in falls] == pytest.approx([9.363e-9 - error, 19.363e-9 - error], abs=1e-16)

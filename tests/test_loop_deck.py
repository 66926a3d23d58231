import re
from pathlib import Path

import numpy as np
import pytest

from ventankpll import measure, spice
from ventankpll.spice import SimulationError, defined_subcircuits, stdcell_library, used_stdcells

from ventankpll import loopdeck as loop


def pwl_waveform(text):
    values = np.array(text.split(), dtype=float)
    return values[0::2], values[1::2]


@pytest.mark.parametrize("midpoints, lows", [
    ([20.3e-9, 30.3e-9, 40.3e-9], [5e-9, 5e-9, 5e-9]),
    # a short pulse met before the whole periods
    ([3.3e-9, 5.2e-9, 15.2e-9], [0.95e-9, 5e-9, 5e-9]),
])
def test_reference_falls_at_the_requested_midpoints(midpoints, lows):
    t, v = pwl_waveform(loop.reference_pwl(1.8, midpoints, 50e-9))
    falls = measure.crossings(t, v, 0.9, "fall")
    rises = measure.crossings(t, v, 0.9, "rise")
    assert falls == pytest.approx(midpoints, abs=1e-15)
    assert rises - falls == pytest.approx(lows, abs=1e-15)


def test_reference_falls_closer_than_two_edges_are_refused():
    with pytest.raises(SimulationError):
        loop.reference_pwl(1.8, [3.3e-9, 3.45e-9], 30e-9)


def test_reference_edges_are_100_ps():
    t, v = pwl_waveform(loop.reference_pwl(1.8, [20e-9], 40e-9))
    low = measure.crossings(t, v, 0.18, "fall")
    high = measure.crossings(t, v, 1.62, "fall")
    assert (low - high)[0] == pytest.approx(80e-12, rel=1e-6)


LPF = """.subckt lpf vctrl vss
XR1 vzero vctrl vss sky130_fd_pr__res_high_po W=1 L=99.6 mult=1 m=1
XC1 vzero vss sky130_fd_pr__cap_mim_m3_1 W=20.95 L=20.95 MF=16 m=16
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=21.6 L=21.6 MF=1 m=1
.ends
"""


def test_integrating_node_is_the_c1_plate():
    assert loop.integrating_node(LPF) == "vzero"


def test_integrating_node_of_ideal_stand_in():
    text = ".subckt lpf vctrl vss\nr1 vctrl mid 32k\nc1 mid vss 14.3p\nc2 vctrl vss 0.95p\n.ends lpf\n"
    assert loop.integrating_node(text) == "mid"


def test_integrating_node_needs_the_filter():
    with pytest.raises(SimulationError):
        loop.integrating_node(".subckt cp a b\n.ends\n")
    with pytest.raises(SimulationError):
        loop.integrating_node(LPF.replace("XC1 vzero vss", "XC1 vzero other"))


def test_stdcells_found_and_missing():
    text = stdcell_library({"sky130_fd_sc_hd__inv_2"})
    assert defined_subcircuits(text) == {"sky130_fd_sc_hd__inv_2"}
    assert used_stdcells("x1 a b sky130_fd_sc_hd__buf_2\n") == {"sky130_fd_sc_hd__buf_2"}
    with pytest.raises(SimulationError):
        stdcell_library({"nokit_fd_sc_hd__inv_2"})


@pytest.fixture
def cell_root(tmp_path, monkeypatch):
    """A project root with a netlist of every leaf and the sign-off configuration's cell list."""
    for leaf in spice.LEAVES:
        (tmp_path / "build/netlist").mkdir(parents=True, exist_ok=True)
        (tmp_path / "build/netlist" / f"{leaf}.spice").write_text(f".subckt {leaf} a\n.ends\n")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/coil.spice").write_text(".subckt coil a b c\n.ends\n")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/ventankpll.toml").write_text(
        '[library]\ncells = ["vco_core"]\nschematic = "build/netlist/{cell}.spice"\n')
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    return tmp_path


def draw_core(root):
    with open(root / "signoff/ventankpll.toml", "a") as file:
        file.write('\n[[cell]]\nname = "vco_core"\nlayout = "build/layout/vco_core.gds"\n')


def test_schematic_core_until_it_is_drawn(cell_root):
    (cell_root / "build/extracted").mkdir(parents=True)
    (cell_root / "build/extracted/vco_core.spice").write_text("* vco_core, extracted by Magic\n")
    assert not spice.drawn("vco_core")
    cells = spice.cell_sources()
    assert ".subckt vco_core a" in cells and "extracted" not in cells


def test_drawn_core_comes_from_its_extraction(cell_root):
    draw_core(cell_root)
    assert spice.drawn("vco_core") and not spice.drawn("bias")
    with pytest.raises(SimulationError, match="make layout"):
        spice.cell_sources()
    (cell_root / "build/extracted").mkdir(parents=True)
    (cell_root / "build/extracted/vco_core.spice").write_text("* vco_core, extracted by Magic\n")
    cells = spice.cell_sources()
    assert "extracted by Magic" in cells and ".subckt vco_core a" not in cells and ".subckt bias a" in cells


def test_drawn_core_takes_the_named_extraction(cell_root):
    draw_core(cell_root)
    with open(cell_root / "signoff/ventankpll.toml", "a") as file:
        file.write('extracted = "build/layout/{cell}_merged.spice"\n')
    assert spice.drawn("vco_core") == cell_root / "build/layout/vco_core_merged.spice"
    (cell_root / "build/extracted").mkdir(parents=True)
    (cell_root / "build/extracted/vco_core.spice").write_text("* vco_core, extracted by Magic\n")
    with pytest.raises(SimulationError, match="make layout"):
        spice.cell_sources()
    (cell_root / "build/layout").mkdir(parents=True)
    (cell_root / "build/layout/vco_core_merged.spice").write_text("* vco_core, merged\n")
    assert "merged" in spice.cell_sources()


class TableTank(loop.Tank):
    def __init__(self, table):
        self.table = table

    def frequency(self, code, vctrl):
        return self.table[code] + 80e6 * (vctrl - 0.9)


def bands(step=19e6, code16=3.203e9):
    return [code16 + (code - 16) * step for code in range(32)]


def test_lock_voltage_both_sides():
    tank = TableTank(bands(code16=3.216e9))
    voltage, slope = tank.lock_voltage(16, 0.9)
    assert voltage == pytest.approx(0.7, abs=1e-9)
    assert slope == pytest.approx(80e6)
    voltage, _ = tank.lock_voltage(15, 0.9)
    assert voltage == pytest.approx(0.9 + 3e6 / 80e6, abs=1e-9)


def test_lock_voltage_refuses_a_falling_tuning_law():
    class Falling(TableTank):
        def frequency(self, code, vctrl):
            return self.table[code] - 80e6 * (vctrl - 0.9)
    with pytest.raises(SimulationError):
        Falling(bands()).lock_voltage(15, 0.9)


# tone amplitude and spur

def ripple(amplitude=3e-3, phase=0.7, points=20001, span=100e-9):
    t = np.linspace(0, span, points)
    v = 0.9 + amplitude * np.cos(2 * np.pi * 100e6 * t + phase) + 20e-3 * np.sin(2 * np.pi * 3.2e9 * t)
    return t, v


def test_tone_amplitude_of_a_known_ripple():
    t, v = ripple()
    assert loop.tone_amplitude(t, v, 100e6, 20e-9, 90e-9) == pytest.approx(3e-3, rel=1e-3)


def test_tone_amplitude_ignores_a_settling_drift():
    t, v = ripple(amplitude=1e-3)
    drifting = v + 50e-3 * t / 100e-9
    assert loop.tone_amplitude(t, drifting, 100e6, 20e-9, 90e-9) == pytest.approx(1e-3, rel=1e-2)


def test_tone_amplitude_on_uneven_samples_and_inner_window():
    t, v = ripple(amplitude=1e-3)
    keep = np.sort(np.random.default_rng(1).choice(t.size, 9000, replace=False))
    assert loop.tone_amplitude(t[keep], v[keep], 100e6, 25.3e-9, 75.3e-9) == pytest.approx(1e-3, rel=2e-2)


def test_tone_amplitude_on_a_level_with_long_steps():
    # 0.9 V with a 1 mV tone, sampled finely on the tone's peaks and every 500 ps elsewhere
    t = np.unique(np.concatenate([np.arange(0, 100e-9, 500e-12), np.arange(0, 100e-9, 1e-12)[::997]]))
    v = 0.9 + 1e-3 * np.cos(2 * np.pi * 100e6 * t)
    assert loop.tone_amplitude(t, v, 100e6, 10e-9, 90e-9) == pytest.approx(1e-3, rel=2e-2)
    flat = np.full_like(t, 0.9)
    assert loop.tone_amplitude(t, flat, 100e6, 10e-9, 90e-9) < 1e-9


def test_tone_amplitude_refuses_bad_windows_and_input():
    t, v = ripple()
    with pytest.raises(measure.MeasureError):
        loop.tone_amplitude(t, v, 100e6, 20e-9, 85e-9)
    with pytest.raises(measure.MeasureError):
        loop.tone_amplitude(t, v, 100e6, 50e-9, 150e-9)
    with pytest.raises(measure.MeasureError):
        loop.tone_amplitude(t[::-1], v, 100e6, 20e-9, 90e-9)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.tone_amplitude(t, bad, 100e6, 20e-9, 90e-9)
    with pytest.raises(measure.MeasureError):
        loop.tone_amplitude(t, v[:-1], 100e6, 20e-9, 90e-9)


def test_spur_of_one_millivolt_at_80_mhz_per_volt():
    # beta / 2 = 80e6 * 1e-3 / (2 * 100e6) = 4e-4
    assert loop.spur_dbc(80e6, 1e-3) == pytest.approx(20 * np.log10(4e-4), abs=1e-9)
    assert loop.spur_dbc(80e6, 2e-3) - loop.spur_dbc(80e6, 1e-3) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        loop.spur_dbc(80e6, 0.0)


# model comparison

def test_model_error_is_the_largest_gap_over_the_step():
    transistor = np.array([-600e-12, -300e-12, 100e-12, 30e-12])
    model = np.array([-600e-12, -360e-12, 130e-12, 30e-12])
    assert loop.model_error_pct(transistor, model, transistor[0]) == pytest.approx(10.0)
    assert loop.model_error_pct(model, transistor, transistor[0]) == pytest.approx(10.0)
    assert loop.model_error_pct(transistor[::-1], model[::-1], transistor[0]) == pytest.approx(10.0)


def test_model_error_picks_the_worst_in_either_order():
    transistor = np.zeros(4)
    first = np.array([0.0, 90e-12, -30e-12, 0.0])
    last = np.array([0.0, 30e-12, 0.0, -90e-12])
    assert loop.model_error_pct(transistor, first, 600e-12) == pytest.approx(15.0)
    assert loop.model_error_pct(transistor, last, 600e-12) == pytest.approx(15.0)


def test_model_error_refuses_mismatched_or_missing_responses():
    with pytest.raises(measure.MeasureError):
        loop.model_error_pct(np.zeros(5), np.zeros(4), 600e-12)
    with pytest.raises(measure.MeasureError):
        loop.model_error_pct(np.zeros(0), np.zeros(0), 600e-12)
    with pytest.raises(measure.MeasureError):
        loop.model_error_pct(np.zeros(3), np.array([0, np.nan, 0]), 600e-12)
    with pytest.raises(measure.MeasureError):
        loop.model_error_pct(np.zeros(3), np.zeros(3), 0.0)


# progress from the simulator's log

def test_last_progress_time_in_a_log_chunk():
    chunk = b"simulation interrupted\nsimulated to 1E-07 s\nDoing analysis\nsimulated to 2.5E-07 s\n"
    assert loop.last_progress_time(chunk) == pytest.approx(2.5e-07)
    assert loop.last_progress_time(b"Initial Transient Solution\n") is None


def test_watched_job_reports_times_and_passes_failures(tmp_path):
    log = tmp_path / "run.log"
    seen = []

    def job():
        log.write_bytes(b"simulated to 2.5E-08 s\nsimulated to 5E-08 s\n")

    loop.watched(job, log, seen.append, poll=0.01)
    assert seen == [pytest.approx(5e-8)]

    def failing():
        raise SimulationError("ngspice exited 1")

    with pytest.raises(SimulationError):
        loop.watched(failing, log, seen.append, poll=0.01)


class BareDeck(loop.Deck):
    def __init__(self):
        pass


def test_control_pauses_at_each_mark_in_order():
    lines = BareDeck().control("lock", 300e-9, ["v(a)"], marks=[250e-9, 100e-9, 400e-9])
    stops = [line for line in lines if line.startswith("stop when time >")]
    assert [float(line.split(">")[1]) for line in stops] == pytest.approx([100e-9, 250e-9])
    assert lines.index(stops[0]) < next(k for k, line in enumerate(lines) if line.startswith("tran "))
    assert lines.count("resume") == 2
    assert sum(loop.PROGRESS_TEXT in line for line in lines) == 2


def test_control_without_marks_runs_straight_through():
    lines = BareDeck().control("tank", 40e-9, ["v(a)"])
    assert not any(line.startswith(("stop", "resume", "delete")) for line in lines)
    assert lines[-3].startswith("wrdata tank.txt")


def test_detector_flops_are_the_kit_flops_inside_pfd():
    cells = "\n".join([
        ".subckt pfd vddd vss ref fb up upb dn dnb wide_pulse frac pd clk",
        "xup ref vddd rstb vss vss vddd vddd qup sky130_fd_sc_hd__dfrtp_1",
        "xdn fb vddd rstb vss vss vddd vddd qdn sky130_fd_sc_hd__dfrtp_1",
        "xreset qup qdn pd vss vss vddd vddd rstb sky130_fd_sc_hd__a21oi_2",
        ".ends",
        ".subckt mmd vddd vss clk ratio0 ratio1 ratio2 ratio3 ratio4 pd fb cnt",
        "xq1 clk vddd rstb vss vss vddd vddd q1 sky130_fd_sc_hd__dfrtp_1",
        ".ends",
    ])
    assert loop.detector_flops(cells) == ["xup", "xdn"]
    assert loop.detector_flops(".subckt lpf vctrl vss\n.ends") == []


def test_integrating_node_passes_over_switched_capacitors():
    text = (".subckt lpf vctrl vco_in frac vdda vss\n" + LPF.splitlines()[1] + "\n" + LPF.splitlines()[2] + "\n"
            + "XC1F vzero c1f sky130_fd_pr__cap_mim_m3_1 W=20.95 L=20.95 MF=29 m=29\n"
            + "XC3 vco_in c3b sky130_fd_pr__cap_mim_m3_1 W=11.5 L=11.5 MF=1 m=1\n.ends\n")
    assert loop.integrating_node(text) == "vzero"


def oscillator_control(path):
    return next(line.split()[5] for line in path.read_text().splitlines() if line.startswith("xvco "))


def test_oscillator_is_fed_from_vco_in_behind_the_filter(tmp_path):
    from ventankpll import blocks, trim

    deck = BareDeck()
    deck.vdd, deck.corner, deck.includes, deck.kick_divider, deck.run_dir = 1.8, "tt", [], False, tmp_path
    assert oscillator_control(deck.write_tank("bare", 17, 1, 0.9, 1e-9)) == "vctrl"
    assert oscillator_control(deck.write_tank("loaded", 17, 1, 0.9, 1e-9, loop_filter=True)) == "vco_in"
    assert oscillator_control(blocks.write_tank_deck(deck, tmp_path, "tank", 17, 1, 0.9, ["v(vctrl)"])) == "vco_in"
    assert oscillator_control(trim.write_tank(deck, tmp_path, "trim", 1, 27)) == "vco_in"

    # with dividers, clk1g6 also drives the detector's clock gate, held off by frac low
    loaded = blocks.write_tank_deck(deck, tmp_path, "dividers", 17, 1, 0.9, ["v(vctrl)"], dividers=True)
    gates = [line.split() for line in loaded.read_text().splitlines() if line.endswith("sky130_fd_sc_hd__nand3_1")]
    assert [gate[1:3] for gate in gates] == [["clk1g6", "0"]]

    # the load deck drops the filter, so the varactors sit on vctrl
    load = blocks.write_load_deck(deck, tmp_path, 17, 1, 0.9)
    assert oscillator_control(load) == "vctrl"
    assert "vco_in" not in load.read_text()


def test_detector_lines_in_block_decks_have_the_cell_pins():
    root = Path(__file__).resolve().parents[1]
    core = next(line for line in (root / "cells/pll_core.spice").read_text().splitlines()
                if line.split()[-1:] == ["pfd"])
    pins = len(core.split()) - 2
    source = (root / "ventankpll/blocks.py").read_text()
    lines = re.findall(r'"(xpfd [^"]*pfd)"', source)
    assert lines
    assert all(len(line.split()) - 2 == pins for line in lines), lines

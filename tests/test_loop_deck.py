import numpy as np
import pytest

from ventankpll import measure
from ventankpll.spice import SimulationError, defined_subcircuits, stdcell_library, used_stdcells

from ventankpll import loopdeck as loop


def pwl_waveform(text):
    values = np.array(text.split(), dtype=float)
    return values[0::2], values[1::2]


def test_reference_falls_at_the_requested_midpoints():
    midpoints = [20.3e-9, 30.3e-9, 40.3e-9]
    t, v = pwl_waveform(loop.reference_pwl(1.8, midpoints, 50e-9))
    falls = measure.crossings(t, v, 0.9, "fall")
    rises = measure.crossings(t, v, 0.9, "rise")
    assert falls == pytest.approx(midpoints, abs=1e-15)
    assert rises - falls == pytest.approx([5e-9] * 3, abs=1e-15)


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


class TableTank(loop.Tank):
    def __init__(self, table):
        self.table = table

    def frequency(self, code, vctrl):
        return self.table[code] + 80e6 * (vctrl - 0.9)


def bands(step=19e6, code16=3.203e9):
    return [code16 + (code - 16) * step for code in range(32)]


def test_search_keeps_the_code_just_above_target():
    # code 16 is 3 MHz high and code 15 is 16 MHz low: the nearer code 16 must win
    assert TableTank(bands()).search(0.9) == 16


def test_search_keeps_the_code_just_below_target():
    assert TableTank(bands(code16=3.215e9)).search(0.9) == 15


def test_search_at_the_ends():
    assert TableTank(bands(code16=3.6e9)).search(0.9) == 0
    assert TableTank(bands(code16=2.8e9)).search(0.9) == 31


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

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("start_bench", ROOT / "benches/start.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


start = load_bench()


def tank(conductance, f0=3.2e9, inductance=2e-9, points=361):
    """Differential impedance of a parallel tank with a net conductance, as the ac run writes it."""
    capacitance = 1 / ((2 * np.pi * f0) ** 2 * inductance)
    f = np.linspace(start.AC_START, start.AC_STOP, points)
    w = 2 * np.pi * f
    z = 1 / (conductance + 1j * (w * capacitance - 1 / (w * inductance)))
    return {"frequency": f, "zr": z.real, "zi": z.imag}


# small signal

@pytest.mark.parametrize("conductance", [-4e-3, -0.3e-3, 0.3e-3, 2e-3])
def test_conductance_at_resonance(conductance):
    g, f = start.conductance(tank(conductance))
    assert g == pytest.approx(conductance, rel=1e-6)
    assert f == pytest.approx(3.2e9, rel=1e-3)


def test_growing_tank_reads_negative_whatever_its_impedance_peak():
    # a net conductance near zero makes the impedance peak huge; the admittance stays finite
    g, _ = start.conductance(tank(-1e-6))
    assert g == pytest.approx(-1e-6, abs=1e-9)


def test_sweep_without_resonance_fails():
    with pytest.raises(start.StartError):
        start.conductance(tank(-1e-3, f0=5e9))


def test_broken_sweep_fails():
    data = tank(-1e-3)
    data["zr"] = data["zr"].copy()
    data["zr"][10] = np.nan
    with pytest.raises(start.StartError):
        start.conductance(data)


# transient

def test_ac_run_covers_every_code_at_its_levels():
    class Deck:
        vdd = 1.8
    lines = start.ac_control(Deck())
    assert sum(line.startswith("ac lin") for line in lines) == 16
    for code in start.CODES:
        assert f"wrdata ac_{code}.txt zr zi" in lines
    assert "alter vamp3 = 1.8" in lines and "alter vamp3 = 0.0" in lines


def test_transient_ends_at_the_step_or_once_settled():
    lines = start.transient_control("run", start.STEP)
    text = "\n".join(lines)
    assert f"tran {start.MAX_STEP:.4e} {start.STEP:.6e}" in text
    assert "resume" in text and "delete all" in text
    assert text.index("wrdata run.txt") > text.index("end\nend")


def test_end_amplitude_reads_the_last_window():
    t = np.linspace(0, 40e-9, 40001)
    vd = np.minimum(1.2, 0.01 * np.exp(t / 3e-9)) * np.sin(2 * np.pi * 3.2e9 * t)
    data = {"time": t, "v(tankp)": 0.9 + vd / 2, "v(tankn)": 0.9 - vd / 2}
    amplitude, end, _, _ = start.end_amplitude(data)
    assert amplitude == pytest.approx(1.2, rel=1e-3)
    assert end == pytest.approx(40e-9)

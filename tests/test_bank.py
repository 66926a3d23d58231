import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ventankpll.measure import MeasureError

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"post_{name}", BENCHES / f"post_{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_wrdata(path, vectors):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt=" %.15e")


def triangle(t, hertz, amplitude=0.5, phase=0.1):
    return amplitude * (2 * np.abs(2 * ((hertz * t + phase) % 1) - 1) - 1)


def write_tank(path, hertz, start=0.0, stop=10e-9, before=None, settled=7e-9):
    t = np.arange(start, stop, 5e-12)
    vd = triangle(t, hertz)
    if before is not None:
        vd = np.where(t < settled, triangle(t, before), vd)
    write_wrdata(path, {"time": t, "vd": vd})


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


@pytest.fixture(scope="module")
def bank():
    return load("bank")


@pytest.fixture(scope="module")
def core():
    return load("core")


@pytest.fixture(scope="module")
def drift():
    return load("drift")


@pytest.fixture(scope="module")
def bias():
    return load("bias")


# bank: step near the target and margins at the range's ends

def test_step_in_range_ignores_steps_outside(bank):
    # 200 and 100 MHz steps below the range, 30 MHz at its ends
    centres = np.array([2.80, 3.00, 3.10, 3.13, 3.15, 3.17, 3.19, 3.21, 3.23, 3.25, 3.27, 3.30, 3.50]) * 1e9
    assert bank.step_in_range(centres - 30e6, centres + 30e6) == pytest.approx(30.0, abs=1e-6)


def test_step_in_range_counts_a_pair_with_one_centre_inside(bank):
    centres = np.array([3.00, 3.13, 3.15, 3.20, 3.27, 3.45]) * 1e9
    assert bank.step_in_range(centres - 30e6, centres + 30e6) == pytest.approx(180.0, abs=1e-6)


def test_step_in_range_either_order(bank):
    # the largest step is first in one case and last in the other
    centres = np.array([3.10, 3.14, 3.155, 3.17, 3.185, 3.20, 3.215, 3.23, 3.245, 3.26, 3.275, 3.29]) * 1e9
    assert bank.step_in_range(centres - 30e6, centres + 30e6) == pytest.approx(40.0, abs=1e-6)
    centres = np.array([3.11, 3.125, 3.14, 3.155, 3.17, 3.185, 3.20, 3.215, 3.23, 3.245, 3.26, 3.30]) * 1e9
    assert bank.step_in_range(centres - 30e6, centres + 30e6) == pytest.approx(40.0, abs=1e-6)


def test_step_in_range_none_inside(bank):
    centres = np.array([2.8, 2.9, 3.0, 3.1, 3.3, 3.4]) * 1e9
    with pytest.raises(MeasureError):
        bank.step_in_range(centres - 10e6, centres + 10e6)


def test_span_in_range(bank):
    # a narrow band far below the range does not count, one that just reaches into it does
    low = np.array([2.90, 3.00, 3.08, 3.14, 3.20, 3.26, 3.33]) * 1e9
    span = np.array([30, 80, 41, 70, 65, 75, 20]) * 1e6
    assert bank.span_in_range(low, low + span) == pytest.approx(41.0, abs=1e-6)
    span = np.array([30, 80, 70, 70, 41, 75, 20]) * 1e6
    assert bank.span_in_range(low, low + span) == pytest.approx(41.0, abs=1e-6)
    span = np.array([30, 80, 30, 70, 65, 75, 20]) * 1e6
    assert bank.span_in_range(low, low + span) == pytest.approx(65.0, abs=1e-6)


def test_span_in_range_none_reaching(bank):
    low = np.array([2.9, 3.0, 3.3]) * 1e9
    with pytest.raises(MeasureError):
        bank.span_in_range(low, low + 50e6)


def bank_folder(folder, base, step=18e6, span=70e6, codes=32):
    for code in range(codes):
        low = base + step * code
        write_tank(folder / f"bank_c{code}_lo.txt", low)
        write_tank(folder / f"bank_c{code}_hi.txt", low + span)
    for volts, hertz in zip((0.55, 0.725, 0.9, 1.075, 1.25), 3.2e9 + 80e6 * np.arange(5) * 0.175):
        write_tank(folder / f"kvco_{volts:g}.txt", hertz)


@pytest.mark.parametrize("base, low_margin, high_margin", [(2.95e9, 170.0, 298.0), (3.15e9, -30.0, 498.0),
                                                            (2.60e9, 520.0, -52.0)])
def test_bank_margins(bank, tmp_path, monkeypatch, capsys, base, low_margin, high_margin):
    bank_folder(tmp_path, base)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bank.main()
    result = figures(capsys.readouterr().out)
    assert bank.CODES == 32
    assert result["low_margin_mhz"] == pytest.approx(low_margin, abs=1e-3)
    assert result["high_margin_mhz"] == pytest.approx(high_margin, abs=1e-3)
    assert result["step_in_range_mhz"] == pytest.approx(18.0, abs=1e-3)
    assert result["band31_high_ghz"] == pytest.approx((base + 31 * 18e6 + 70e6) / 1e9, abs=1e-5)


def test_bank_missing_top_code(bank, tmp_path, monkeypatch):
    bank_folder(tmp_path, 2.95e9)
    (tmp_path / "bank_c31_hi.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bank.main()


# core: top band frequency

def test_core_frequency(core, tmp_path, monkeypatch, capsys):
    write_tank(tmp_path / "core_top.txt", 3.31e9, before=1.6e9, settled=core.SETTLED)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    core.main()
    assert figures(capsys.readouterr().out) == {"f_high_ghz": pytest.approx(3.31, abs=1e-5)}


@pytest.mark.parametrize("fault", ["missing", "flat", "stops"])
def test_core_garbled(core, tmp_path, monkeypatch, fault):
    path = tmp_path / "core_top.txt"
    t = np.arange(0.0, 10e-9, 5e-12)
    if fault == "flat":
        write_wrdata(path, {"time": t, "vd": np.full(t.size, 0.2)})
    elif fault == "stops":
        write_wrdata(path, {"time": t, "vd": np.where(t < core.SETTLED + 0.2e-9, triangle(t, 3.3e9), -0.4)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        core.main()


# drift: preset voltage files

def test_preset_reads_one_number(drift, tmp_path):
    (tmp_path / "vmid_t-40.txt").write_text("7.2300e-01\n")
    assert drift.preset(tmp_path, -40) == pytest.approx(0.723, abs=1e-12)


@pytest.mark.parametrize("text", ["", "0.72 0.73\n", "nan\n", "vmid\n", "-0.1\n", "2.5\n"])
def test_preset_garbled(drift, tmp_path, text):
    (tmp_path / "vmid_t125.txt").write_text(text)
    with pytest.raises(MeasureError):
        drift.preset(tmp_path, 125)


def test_preset_missing(drift, tmp_path):
    with pytest.raises(OSError):
        drift.preset(tmp_path, 125)


@pytest.mark.parametrize("volts, margin", [(0.55, 0.15), (1.32, 0.08), (0.3, -0.1), (1.5, -0.1)])
def test_window_margin(drift, volts, margin):
    assert drift.window_margin(volts) == pytest.approx(margin, abs=1e-12)


# bias: preset voltage over temperature

def preset_sweep(temp, mid):
    return {"temp-sweep": np.asarray(temp, dtype=float), "mid": np.asarray(mid, dtype=float)}


def test_preset_over_temperature(bias):
    temp = np.arange(-40.0, 125.1, 5.0)
    cold, room, hot, slope = bias.preset_over_temperature(preset_sweep(temp, 0.9 + 2.2e-3 * (temp - 42)))
    assert (cold, room, hot) == pytest.approx((0.7196, 0.867, 1.0826), abs=1e-9)
    assert slope == pytest.approx(2.2, abs=1e-9)


def test_preset_falling(bias):
    temp = np.arange(-40.0, 125.1, 5.0)
    cold, _, hot, slope = bias.preset_over_temperature(preset_sweep(temp, 0.9 - 1e-3 * (temp - 42)))
    assert cold > hot
    assert slope == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("fault", ["descending", "short", "no_mid", "one_point"])
def test_preset_over_temperature_garbled(bias, fault):
    temp = np.arange(-40.0, 125.1, 5.0)
    data = preset_sweep(temp, 0.9 + 2.2e-3 * (temp - 42))
    if fault == "descending":
        data = preset_sweep(temp[::-1], data["mid"][::-1])
    elif fault == "short":
        data = preset_sweep(temp[temp <= 100], data["mid"][temp <= 100])
    elif fault == "no_mid":
        data = {"temp-sweep": temp, "vmid": data["mid"]}
    else:
        data = preset_sweep([27.0], [0.87])
    with pytest.raises(MeasureError):
        bias.preset_over_temperature(data)

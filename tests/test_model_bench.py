import importlib.util

import numpy as np
import pytest

from ventankpll import blocks
from ventankpll.model import Parameters
from ventankpll.spice import ROOT

F_REF = 100e6


@pytest.fixture
def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def measured_pump():
    lags = np.array(blocks.FRAC_LAGS[1:][blocks.FRAC_SWEEP])
    charges = np.where(lags > 0, 58e-6 * lags, 56e-6 * lags) - 8.7e-6 / F_REF + 1e-16
    return dict(r=39.3e3, c1=40.1e-12, c2=0.671e-12, r3=24.8e3, c3=1.24e-12, filter_error=0.01,
                offset_current=8.7e-6, repeat=1e-12, balance=0.15e-9, up_current=58e-6, down_current=56e-6,
                offsets=lags, charges=charges)


def test_lost_fractional_lock_leaves_out_its_rows(bench, monkeypatch, tmp_path, capsys):
    parameters = Parameters.nominal()
    table = {"detector_vctrl_v": 0.9, "vctrl_load_f": 0.9e-12, "amp": 4}

    def start_up(path, ratio, work):
        band = min(range(32), key=lambda code: abs(parameters.band_frequency(code, parameters.vmid) - 2 * ratio * F_REF))
        return dict(locked=ratio != bench.FRAC_RATIO, band_code=band, amp_code=4, lock_time_us=20.0,
                    lock_rise_us=18.0, held_periods=10_000)

    def no_samples(*arguments):
        raise AssertionError("the samples ran without a loop at R = 15.625")

    monkeypatch.setattr(bench.blocks, "measure_fractional", lambda *arguments: measured_pump())
    monkeypatch.setattr(bench.blocks, "measure_fractional_samples", no_samples)
    monkeypatch.setattr(bench.logic, "frac_startup", start_up)
    delivered = {"parameters": {}}
    bench.fractional(None, tmp_path, parameters, table, None, delivered)
    rows = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert rows["frac_r15p625_locked"] == "0"
    assert rows["frac_r16p4_locked"] == "1"
    assert "frac_q_p0p5_fc" in rows and "frac_phase_margin_deg" in rows
    assert not {"frac_r15p625_band_code", "frac_lock_time_us", "frac_jitter_ps", "frac_spur_dbc"} & rows.keys()
    assert "frac_r" in delivered["parameters"]

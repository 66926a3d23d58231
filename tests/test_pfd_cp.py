import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ventankpll.measure import MeasureError

POST = Path(__file__).resolve().parents[1] / "benches" / "post_pfd_cp.py"

VOLTS = [0.4, 0.9, 1.4]
OFFSETS = [-50e-12, 50e-12, -50e-12, 50e-12, 2e-9, 0.0, -2e-9]
GAIN_SHIFTS = [0.0, 20e-12, -20e-12, 20e-12]
PERIOD = 10e-9
EDGE = 20e-12
SLOPE = 0.1e-15 / 1e-12
DELAY = 0.45e-9
THRESHOLD = 0.9e-9
HIGH = 1.8
FRAC_LAGS = [0.0, -2.5e-9, 2.5e-9, -1.5e-9, -0.5e-9, 0.5e-9, 1e-9, 1.5e-9, 2e-9, 0.0, 6e-9]
FRAC_SLOPE = 0.057e-15 / 1e-12
FRAC_OFFSET = 8.55e-6
FRAC_THRESHOLD = 4.2e-9


def trapezoids(spans, high=HIGH):
    """Corners of pulses that cross mid-level at each (rise, fall), starting and ending low."""
    corners = [(-1.0, 0.0)]
    for rise, fall in sorted(spans):
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, high), (fall - EDGE / 2, high), (fall + EDGE / 2, 0.0)]
    return corners + [(1.0, 0.0)]


def inverted(spans):
    return [(time, HIGH - value) for time, value in trapezoids(spans)]


def write_run(path, errors_s, cycles, overlap=0.3e-9, settle=0.0, missing_dn=False, wide_glitch=None,
              offsets=OFFSETS, slope=SLOPE, static=0.0, threshold=THRESHOLD, line_name="v(xpfd.wide_d)", tail=-1e-9,
              settle_cycle=(1, None)):
    """One transient of the bench: clocks, pulses and pump current whose charge is slope * (offset - error).

    errors_s gives the static phase error of each cycle, so that a drift between cycles can be set.
    """
    ref_spans, fb_spans, up_spans, dn_spans, any_spans, current, wide_spans = [], [], [], [], [], [], []
    for index in range(cycles):
        ref = index * PERIOD + 2.15e-9
        fb = ref + offsets[index]
        ref_spans.append((ref, ref + 5e-9))
        fb_spans.append((fb, fb + 5e-9))
        end = max(ref, fb) + DELAY + overlap
        up_spans.append((ref + DELAY, end))
        if not missing_dn:
            dn_spans.append((fb + DELAY, end))
        start = min(ref, fb) + DELAY
        any_spans.append((start, end))
        if end - start > threshold:
            wide_spans.append((end + 0.1e-9, (index + 1) * PERIOD + 2.15e-9 + DELAY + overlap + 0.1e-9))

        # a 2 ns block of current well inside the cycle's window
        extra_cycle, extra = settle_cycle
        extra = settle if extra is None else extra
        charge = slope * (offsets[index] - errors_s[index]) + (extra if index == extra_cycle else 0.0)
        current.append((index * PERIOD + 4e-9, index * PERIOD + 6e-9, charge / 2e-9))
    if wide_glitch is not None:
        wide_spans.append(wide_glitch)

    stop = cycles * PERIOD + tail
    grid = np.round(np.arange(0.0, stop + 1e-12, 5e-12) * 1e15) / 1e15

    def wave(corners):
        times, values = np.array(corners, dtype=float).T
        return np.interp(grid, times, values)

    ifix = np.full(grid.size, -static)
    for start, stop_time, amps in current:
        ifix += wave([(-1.0, 0.0), (start - EDGE / 2, 0.0), (start + EDGE / 2, amps),
                      (stop_time - EDGE / 2, amps), (stop_time + EDGE / 2, 0.0), (1.0, 0.0)])
    line = [(start + threshold, end + threshold) for start, end in any_spans]
    vectors = {
        "time": grid, "ifix": ifix, "v(up)": wave(trapezoids(up_spans)), "v(dn)": wave(trapezoids(dn_spans)),
        "v(ref)": wave(trapezoids(ref_spans)), "v(fb)": wave(trapezoids(fb_spans)),
        "v(wide_pulse)": wave(trapezoids(wide_spans)), "v(xpfd.any_b)": wave(inverted(any_spans)),
        line_name: wave(trapezoids(line)),
    }
    table = np.column_stack(list(vectors.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(vectors) + "\n")
        np.savetxt(handle, table, fmt=" %.15e")


def write_folder(folder, errors, kind="wide", gain=SLOPE, gain_settle=0.0, frac=None, **options):
    frac = frac or {}
    for index, error in enumerate(errors):
        cycles = 7 if index == 1 and kind == "wide" else 4
        write_run(folder / f"pfd_cp_{index}.txt", [error] * cycles, cycles, **options)
    if kind == "wide":
        # the gain cycles sit 20 ps either side of the 0.9 V balance
        centre = errors[1]
        write_run(folder / "pfd_cp_gain.txt", [centre] * 4, 4, offsets=[centre + shift for shift in GAIN_SHIFTS],
                  slope=gain, **(options | {"settle": gain_settle}))
    # fractional run: the offset current sinks at all times, and the pulses' charge balances it at
    # FRAC_OFFSET * PERIOD / FRAC_SLOPE (1.5 ns) of fb lag
    cycles = len(FRAC_LAGS) if kind == "wide" else 3
    shared = {key: value for key, value in options.items() if key in ("overlap", "missing_dn")}
    write_run(folder / "pfd_cp_frac.txt", [0.0] * cycles, cycles, offsets=FRAC_LAGS, slope=FRAC_SLOPE,
              static=FRAC_OFFSET, threshold=FRAC_THRESHOLD, line_name="v(xpfd.wide_long)", tail=1e-9,
              **(shared | frac))
    (folder / "pfd_cp_kind.txt").write_text(kind + "\n")


FRAC_NOMINAL = {"frac_pulses_ok": 1}
FRAC_NOMINAL |= {f"frac_q_{'m' if lag < 0 else 'p'}{abs(lag) * 1e9:.1f}".replace(".", "p") + "_fc":
                 (FRAC_SLOPE * lag - FRAC_OFFSET * PERIOD) * 1e15 for lag in sorted(set(FRAC_LAGS[:9]))}
FRAC_NOMINAL |= {"frac_skew_ps": 0.0, "frac_up_ua": 57.0, "frac_down_ua": 57.0, "frac_offset_ua": 8.55,
                 "frac_offset_share": 0.15, "frac_overlap_ns": 0.3, "frac_repeat_ps": 0.0, "frac_balance_ns": 1.5,
                 "frac_wide_threshold_ns": 4.2, "frac_wide_margin_ns": 1.15, "frac_wide_at_lock": 0,
                 "frac_wide_late": 1}


def run(folder):
    return subprocess.run([sys.executable, str(POST)], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


@pytest.fixture(scope="module")
def post(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pfd_cp")
    write_folder(folder, [0.0] * 3)
    spec = importlib.util.spec_from_file_location("post_pfd_cp", POST)
    module = importlib.util.module_from_spec(spec)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_DIR", str(folder))
        patch.delenv("SIGNOFF_VDD", raising=False)
        spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("errors, worst", [([-21e-12, 6e-12, 4e-12], 21.0), ([3e-12, -8e-12, 33e-12], 33.0)])
def test_known_errors(tmp_path, errors, worst):
    write_folder(tmp_path, errors)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    expected = {"spe_ps": worst}
    expected |= {f"spe_{str(volt).replace('.', 'p')}_ps": error * 1e12 for volt, error in zip(VOLTS, errors)}
    expected |= {"overlap_ns": 0.3, "pulses_ok": 1, "gain_fc_per_ps": 0.1, "gain_balance_ps": errors[1] * 1e12,
                 "wide_threshold_ns": 0.9, "wide_margin_ns": 0.3, "wide_at_lock": 0, "wide_late": 1, "wide_early": 1}
    expected |= FRAC_NOMINAL
    assert list(result) == list(expected)

    # the trapezoids' edges at the window's ends leave up to 0.05 fC in a fractional charge
    for prefix, tolerance in (("frac_q_", 0.1), ("frac_", 0.02), ("", 0.011)):
        names = [name for name in expected if name.startswith(prefix)]
        assert {name: result.pop(name) for name in names} == pytest.approx(
            {name: expected.pop(name) for name in names}, abs=tolerance)


def test_unsettled_fails(tmp_path):
    # cycle 1 carries 0.5 fC more than cycle 3 at the same offset, 5 ps of phase
    write_folder(tmp_path, [0.0] * 3, settle=0.5e-15)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "spe_ps" not in done.stdout
    assert "Unsettled" in done.stderr


def test_gain_of_a_weak_pump(tmp_path):
    write_folder(tmp_path, [0.0, 14e-12, 0.0], gain=0.06e-15 / 1e-12)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["gain_fc_per_ps"] == pytest.approx(0.06, abs=1e-4)
    assert result["gain_balance_ps"] == pytest.approx(14.0, abs=0.01)


def test_gain_unsettled_fails(tmp_path):
    # 0.2 fC between cycles 1 and 3 of the gain run is 5 % of its 4 fC step
    write_folder(tmp_path, [0.0] * 3, gain_settle=0.2e-15)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "gain_fc_per_ps" not in done.stdout
    assert "Unsettled" in done.stderr


def test_gain_cycle_without_pulse(tmp_path):
    write_folder(tmp_path, [0.0] * 3)
    write_run(tmp_path / "pfd_cp_gain.txt", [0.0] * 4, 4, offsets=GAIN_SHIFTS, missing_dn=True)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["pulses_ok"] == 0
    assert "gain_fc_per_ps" not in result and "spe_ps" not in result


def test_settled_within_tolerance(tmp_path):
    write_folder(tmp_path, [0.0] * 3, settle=0.1e-15)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["spe_ps"] == pytest.approx(0.0, abs=0.01)


def test_missing_pulse(tmp_path):
    write_folder(tmp_path, [0.0] * 3, missing_dn=True)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["pulses_ok"] == 0
    assert "spe_ps" not in result and "wide_threshold_ns" not in result


def test_missing_pulse_with_gain_run_out_of_its_cycle(tmp_path):
    write_folder(tmp_path, [0.0] * 3, missing_dn=True)
    (tmp_path / "pfd_cp_gain.txt").write_text("time v(ref)\n0 0\n1e-7 0\n")
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["pulses_ok"] == 0
    assert "gain_fc_per_ps" not in result


def test_wide_at_lock(tmp_path):
    write_folder(tmp_path, [0.0] * 3, wide_glitch=(25e-9, 25.5e-9))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["wide_at_lock"] == 1


def test_mismatch_sample(tmp_path):
    write_folder(tmp_path, [-21e-12, 6e-12, 4e-12], kind="plain")
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["spe_ps"] == pytest.approx(21.0, abs=0.011)
    assert list(result) == ["spe_ps", "spe_0p4_ps", "spe_0p9_ps", "spe_1p4_ps", "overlap_ns", "pulses_ok",
                            "wide_at_lock", "frac_pulses_ok", "frac_q_m2p5_fc", "frac_q_p0p0_fc", "frac_q_p2p5_fc",
                            "frac_skew_ps", "frac_up_ua", "frac_down_ua", "frac_offset_ua", "frac_offset_share",
                            "frac_overlap_ns"]
    assert result["frac_offset_share"] == pytest.approx(0.15, abs=1e-3)


@pytest.mark.parametrize("kind, rows", [("wide", 9), ("plain", 3)])
def test_fractional_charge_table(tmp_path, kind, rows):
    write_folder(tmp_path, [0.0] * 3, kind=kind)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    table = np.loadtxt(tmp_path / "pfd_cp_frac_charge.txt", ndmin=2)
    assert table.shape == (rows, 3)
    assert np.all(np.diff(table[:, 0]) > 0)
    assert table[:, 0] == pytest.approx(table[:, 2], abs=1e-12)
    assert table[:, 1] == pytest.approx(FRAC_SLOPE * table[:, 2] - FRAC_OFFSET * PERIOD, abs=1e-16)


def test_fractional_missing_pulse(tmp_path):
    write_folder(tmp_path, [0.0] * 3, frac={"missing_dn": True})
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["pulses_ok"] == 1 and result["frac_pulses_ok"] == 0
    assert not [name for name in result if name.startswith("frac_q_")]
    assert "frac_wide_threshold_ns" not in result


def test_fractional_wide_cycle_may_end_after_its_window(tmp_path):
    # with a 0.7 ns overlap the 6 ns cycle's pulses end 0.15 ns after its window
    write_folder(tmp_path, [0.0] * 3, frac={"overlap": 0.7e-9})
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["frac_pulses_ok"] == 1
    assert result["frac_overlap_ns"] == pytest.approx(0.7, abs=0.02)
    assert "frac_wide_threshold_ns" in result


def test_fractional_wide_at_lock(tmp_path):
    # cycle 2, the 2.5 ns late lock pulse, is one of the clocked cycles
    write_folder(tmp_path, [0.0] * 3, frac={"wide_glitch": (25e-9, 25.5e-9)})
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["frac_wide_at_lock"] == 1 and result["wide_at_lock"] == 0


def test_fractional_memory(tmp_path):
    # cycle 9 carries 0.57 fC more than cycle 0 at the same lag, 10 ps at 57 uA
    write_folder(tmp_path, [0.0] * 3, frac={"settle_cycle": (9, 0.57e-15)})
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["frac_repeat_ps"] == pytest.approx(10.0, abs=0.8)


def test_sample_marked_wide(tmp_path):
    # a run marked wide whose 0.9 V run stops after cycle 3 has lost its wide-pulse cycles
    write_folder(tmp_path, [0.0] * 3, kind="plain")
    (tmp_path / "pfd_cp_kind.txt").write_text("wide\n")
    done = run(tmp_path)
    assert done.returncode != 0


def test_unknown_kind(tmp_path):
    write_folder(tmp_path, [0.0] * 3)
    (tmp_path / "pfd_cp_kind.txt").write_text("\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("name", ["pfd_cp_0.txt", "pfd_cp_1.txt", "pfd_cp_2.txt", "pfd_cp_gain.txt",
                                  "pfd_cp_frac.txt", "pfd_cp_kind.txt"])
def test_missing_file(tmp_path, name):
    write_folder(tmp_path, [0.0] * 3)
    (tmp_path / name).unlink()
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_garbled_run(tmp_path):
    write_folder(tmp_path, [0.0] * 3)
    path = tmp_path / "pfd_cp_0.txt"
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    lines[500] = " ".join(fields[:1] + ["nan"] + fields[2:])
    path.write_text("\n".join(lines) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0


@pytest.mark.parametrize("error", [12e-12, -30e-12])
def test_static_error_sign(post, error):
    offsets = [-50e-12, 50e-12, -50e-12, 50e-12]
    points = [(offset, SLOPE * (offset - error), True, 0.3e-9) for offset in offsets]
    assert post.static_error(points) == pytest.approx(error, abs=1e-16)


def test_static_error_wrong_direction(post):
    # a pump that discharges when fb lags
    offsets = [-50e-12, 50e-12, -50e-12, 50e-12]
    points = [(offset, -SLOPE * offset, True, 0.3e-9) for offset in offsets]
    with pytest.raises(MeasureError):
        post.static_error(points)


def test_cycle_offsets(post, tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, [10e-12] * 7, 7, overlap=0.25e-9)
    data = post.measure.read_wrdata(path)
    for index, offset in enumerate(OFFSETS):
        measured, charge, pulsed, overlap = post.cycle(data, index)
        assert measured == pytest.approx(offset, abs=1e-15)
        assert charge == pytest.approx(SLOPE * (offset - 10e-12), abs=1e-19)
        assert pulsed is True
        assert overlap == pytest.approx(0.25e-9, abs=1e-15)


def test_cycle_second_pulse(post, tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, [0.0] * 4, 4)
    data = post.measure.read_wrdata(path)
    middle = (data["time"] > 15e-9) & (data["time"] < 15.5e-9)
    data["v(up)"][middle] = HIGH
    assert post.cycle(data, 1)[2] is False
    assert post.cycle(data, 2)[2] is True


def test_cycle_without_fb(post, tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, [0.0] * 4, 4)
    data = post.measure.read_wrdata(path)
    data["v(fb)"][:] = 0.0
    with pytest.raises(MeasureError):
        post.cycle(data, 1)


def test_threshold(post, tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, [0.0] * 7, 7)
    assert post.threshold(post.measure.read_wrdata(path)) == pytest.approx(THRESHOLD, abs=1e-15)

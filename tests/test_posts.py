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


def run_post(name, monkeypatch, folder):
    # set the folder before the import, because post_div and post_pfd_cp measure at import
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    return load(name)


def write_wrdata(path, vectors):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt=" %.15e")


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def sample(span, step, **corners):
    """Piecewise-linear waveforms on one time grid that holds every corner.

    With every corner on the grid, a crossing anywhere on an edge is exact.
    """
    start, stop = span
    rounded = {}
    for name, points in corners.items():
        times, values = np.array(points, dtype=float).T
        rounded[name] = (np.round(times * 1e15) / 1e15, values)
    times = [np.arange(start, stop + step / 2, step)]
    times += [corner[(corner >= start) & (corner <= stop)] for corner, _ in rounded.values()]
    grid = np.unique(np.round(np.concatenate(times) * 1e15)) / 1e15
    return grid, {name: np.interp(grid, *points) for name, points in rounded.items()}


def pulses(spans, high=1.8, edge=20e-12, low=0.0):
    """Corners of trapezoidal pulses that cross mid-level at each (rise, fall)."""
    middle = 0.5 * (low + high)
    corners = [(-1.0, low)]
    for rise, fall in spans:
        corners += [(rise - edge / 2, low), (rise, middle), (rise + edge / 2, high),
                    (fall - edge / 2, high), (fall, middle), (fall + edge / 2, low)]
    return corners + [(1.0, low)]


def clock(first, period, stop, duty=0.5, **options):
    rises = np.arange(first, stop, period)
    return pulses([(rise, rise + duty * period) for rise in rises], **options)


def triangle(t, hertz, amplitude=0.5, phase=0.1):
    # straight through every zero crossing, where linear interpolation is exact
    return amplitude * (2 * np.abs(2 * ((hertz * t + phase) % 1) - 1) - 1)


# bias: settling

@pytest.fixture(scope="module")
def bias():
    return load("bias")


def exponential(t, start, tau, final, before=0.0):
    return np.where(t < start, before, final + (before - final) * np.exp(-(t - start) / tau))


def test_settle_time_exponential(bias):
    t = np.arange(0.0, 3e-6, 1e-9)
    value = exponential(t, 110e-9, 100e-9, 20e-6)
    assert bias.settle_time(t, value, 110e-9, (2.8e-6, 2.95e-6)) == pytest.approx(
        100e-9 * np.log(50), abs=0.2e-9)


def test_settle_time_negative_current(bias):
    t = np.arange(0.0, 3e-6, 1e-9)
    value = exponential(t, 110e-9, 60e-9, -35e-6)
    assert bias.settle_time(t, value, 110e-9, (2.8e-6, 2.95e-6)) == pytest.approx(
        60e-9 * np.log(50), abs=0.2e-9)


def test_settle_time_last_entry_counts(bias):
    # enters the 2 % band at 194 ns, overshoots it and comes back at 260 ns
    t = np.arange(0.0, 3e-6, 1e-9)
    value = np.interp(t, [0, 110e-9, 200e-9, 300e-9, 3e-6], [0, 0, 1.05, 1.0, 1.0])
    assert bias.settle_time(t, value, 110e-9, (2.8e-6, 2.95e-6)) == pytest.approx(150e-9, abs=1e-12)


def test_settle_time_already_settled(bias):
    t = np.arange(0.0, 3e-6, 1e-9)
    value = 1.0 + 0.01 * np.sin(2 * np.pi * t / 100e-9)
    assert bias.settle_time(t, value, 110e-9, (2.8e-6, 2.95e-6)) == 0.0


def test_settle_time_never_settles(bias):
    t = np.arange(0.0, 3e-6, 1e-9)
    with pytest.raises(MeasureError):
        bias.settle_time(t, t * 1e6, 110e-9, (2.8e-6, 2.95e-6))


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
@pytest.mark.parametrize("fault", ["nan", "empty_window"])
def test_settle_time_garbled(bias, fault):
    t = np.arange(0.0, 3e-6, 1e-9)
    value = exponential(t, 110e-9, 100e-9, 1.0)
    window = (2.8e-6, 2.95e-6)
    if fault == "nan":
        value[500] = np.nan
    else:
        window = (3.5e-6, 3.6e-6)
    with pytest.raises(MeasureError):
        bias.settle_time(t, value, 110e-9, window)


def test_settle_time_empty(bias):
    with pytest.raises(MeasureError):
        bias.settle_time(np.array([]), np.array([]), 110e-9, (2.8e-6, 2.95e-6))


BIAS_FINALS = {"vco": -20e-6, "div": -10e-6, "cmp": -5e-6, "cpamp": -8e-6, "icp": -100e-6, "mid": 0.9}


def bias_folder(folder, ramp_taus, release_taus):
    t = np.arange(0.0, 6e-6 + 1e-9, 5e-9)
    ramp = {"time": t}
    for name, final in BIAS_FINALS.items():
        first = exponential(t, 110e-9, ramp_taus[name], final)
        again = exponential(t, 4e-6, release_taus[name], final)
        ramp[name] = np.where(t < 3e-6, first, np.where(t < 4e-6, 0.0, again))
    ramp["pin_vco"] = np.full(t.size, 0.81)
    ramp["pin_icp"] = np.full(t.size, 0.75)
    write_wrdata(folder / "bias_ramp.txt", ramp)

    # cmp loses 1.5 % at 1.0 V and div gains 4 % at 1.2 V, against 0.8 V
    pin = np.round(np.arange(0.6, 1.2001, 0.02), 6)
    sweep = {"v-sweep": pin}
    for name in ["vco", "div", "cmp", "cpamp", "icp"]:
        sweep[name] = np.full(pin.size, BIAS_FINALS[name])
    sweep["cmp"] = BIAS_FINALS["cmp"] * (1 - 0.075 * np.clip(pin - 0.8, 0, None))
    sweep["div"] = BIAS_FINALS["div"] * (1 + 0.2 * np.clip(pin - 1.0, 0, None))
    write_wrdata(folder / "bias_pin.txt", sweep)

    temp = np.arange(-40.0, 125.1, 5.0)
    write_wrdata(folder / "bias_temp.txt", {"temp-sweep": temp, "mid": 0.9 + 2.2e-3 * (temp - 42)})


@pytest.mark.parametrize("slowest, restart_slowest", [("cmp", "mid"), ("mid", "vco")])
def test_bias_main(bias, tmp_path, monkeypatch, capsys, slowest, restart_slowest):
    ramp_taus = dict.fromkeys(BIAS_FINALS, 40e-9) | {slowest: 150e-9, "div": 90e-9}
    release_taus = dict.fromkeys(BIAS_FINALS, 30e-9) | {restart_slowest: 160e-9, "icp": 120e-9}
    bias_folder(tmp_path, ramp_taus, release_taus)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bias.main()
    result = figures(capsys.readouterr().out)

    assert list(result) == ["settle_us", "restart_us", "pin_vco_v", "pin_icp_v",
                            "pin_error_pct", "pin_error_wide_pct",
                            "vmid_cold_v", "vmid_room_v", "vmid_hot_v", "vmid_slope_mv_c"]
    assert result["settle_us"] == pytest.approx(0.150 * np.log(50), abs=2e-4)
    assert result["restart_us"] == pytest.approx(0.160 * np.log(50), abs=2e-4)
    assert result["pin_vco_v"] == 0.81
    assert result["pin_icp_v"] == 0.75
    assert result["pin_error_pct"] == -1.5
    assert result["pin_error_wide_pct"] == 4.0
    assert result["vmid_cold_v"] == pytest.approx(0.7196, abs=1e-4)
    assert result["vmid_room_v"] == pytest.approx(0.867, abs=1e-4)
    assert result["vmid_hot_v"] == pytest.approx(1.0826, abs=1e-4)
    assert result["vmid_slope_mv_c"] == pytest.approx(2.2, abs=1e-4)


def test_bias_main_missing_file(bias, tmp_path, monkeypatch):
    taus = dict.fromkeys(BIAS_FINALS, 50e-9)
    bias_folder(tmp_path, taus, taus)
    (tmp_path / "bias_pin.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bias.main()


# buf: output clock and divider check

@pytest.fixture(scope="module")
def buf():
    return load("buf")


def test_whole_cycles(buf):
    t, wave = sample((0, 10e-9), 10e-12, out=clock(0.5e-9, 1e-9, 10e-9, duty=0.3))
    first, last = buf.whole_cycles(t, wave["out"], 0.9, 2.2e-9)
    assert (first, last) == pytest.approx((2.5e-9, 9.5e-9), abs=1e-15)


@pytest.mark.parametrize("fault", ["one_edge", "flat", "nan", "empty"])
def test_whole_cycles_garbled(buf, fault):
    t, wave = sample((0, 10e-9), 10e-12, out=clock(0.5e-9, 1e-9, 10e-9))
    out = wave["out"]
    start = 2.2e-9
    if fault == "one_edge":
        start = 9.2e-9
    elif fault == "flat":
        out = np.full(t.size, 1.8)
    elif fault == "nan":
        out[300] = np.nan
    else:
        t, out = t[:0], out[:0]
    with pytest.raises(MeasureError):
        buf.whole_cycles(t, out, 0.9, start)


def write_halves(path, hertz):
    t = np.arange(0.0, 6e-9, 5e-12)
    d2p = 1.2 + triangle(t, hertz, 0.2)
    write_wrdata(path, {"time": t, "v(d2p)": d2p, "v(d2n)": 2.4 - d2p})


@pytest.mark.parametrize("hertz, expected", [(1.6e9, True), (1.6e9 * 1.005, True), (1.6e9 * 1.02, False),
                                             (3.2e9, False), (0.8e9, False)])
def test_divides(buf, tmp_path, hertz, expected):
    write_halves(tmp_path / "div.txt", hertz)
    assert buf.divides(tmp_path / "div.txt", 3.2e9) is expected


def test_divides_stuck_divider(buf, tmp_path):
    t = np.arange(0.0, 6e-9, 5e-12)
    write_wrdata(tmp_path / "div.txt", {"time": t, "v(d2p)": np.full(t.size, 1.3), "v(d2n)": np.full(t.size, 1.1)})
    assert buf.divides(tmp_path / "div.txt", 3.2e9) is False


def test_divides_missing_file(buf, tmp_path):
    with pytest.raises(MeasureError):
        buf.divides(tmp_path / "div.txt", 3.2e9)


def buf_folder(folder, duty=0.48, kind="full"):
    (folder / "buf_kind.txt").write_text(kind + "\n")
    # a start-up surge before SETTLE must stay out of the supply currents
    t, wave = sample((0, 25e-9), 5e-12, out=clock(0.3e-9, 625e-12, 25e-9, duty=duty))
    surge = np.where(t < 10e-9, 50e-3, 0.0)
    write_wrdata(folder / "run.txt", {"time": t, "v(clk_out)": wave["out"], "i(vdiv)": -2.0e-3 - surge,
                                      "i(vconv)": -1.5e-3 - surge, "i(vbuf)": -3.0e-3 - surge})
    if kind == "running":
        return
    write_halves(folder / "div_low.txt", 1.4e9)
    write_halves(folder / "div_high.txt", 1.8e9)

    t, wave = sample((0, 40e-9), 50e-12, out=clock(2e-9, 10e-9, 40e-9, edge=100e-12))
    out = wave["out"] + np.interp(t, [0, 1e-9, 1.1e-9, 1.2e-9], [0, 0, -0.5, 0])
    write_wrdata(folder / "bypass.txt", {"time": t, "v(clk_out)": out})

    t = np.arange(0.0, 10e-9, 50e-12)
    write_wrdata(folder / "powerdown.txt", {"time": t, "v(clk_out)": 0.02 * np.sin(t * 1e9) ** 2})
    leak = np.where(t < 1e-9, 1e-3, 0.0)
    write_wrdata(folder / "static.txt", {"time": t, "i(vdiv)": -1e-9 - leak, "i(vconv)": -2e-9 + 0 * t,
                                         "i(vbuf)": -0.5e-9 + 0 * t})


def test_buf_main(buf, tmp_path, monkeypatch, capsys):
    buf_folder(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    buf.main(tmp_path)
    result = figures(capsys.readouterr().out)
    assert result == {
        "duty_pct": 48.0, "freq_ghz": 1.6, "div2_ma": 2.0, "cml2cmos_ma": 1.5, "outbuf_ma": 3.0,
        "current_ma": 6.5, "div2_ok": 1, "bypass_freq_mhz": 100.0, "bypass_swing_v": 1.8,
        "pd_out_v": 0.02, "pd_current_ua": 0.0035,
    }


def test_buf_main_missing_file(buf, tmp_path):
    buf_folder(tmp_path)
    (tmp_path / "div_high.txt").unlink()
    with pytest.raises(MeasureError):
        buf.main(tmp_path)


def test_buf_main_sample(buf, tmp_path, monkeypatch, capsys):
    buf_folder(tmp_path, kind="running")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    buf.main(tmp_path)
    result = figures(capsys.readouterr().out)
    assert result == {"duty_pct": 48.0, "freq_ghz": 1.6, "div2_ma": 2.0, "cml2cmos_ma": 1.5, "outbuf_ma": 3.0,
                      "current_ma": 6.5}


@pytest.mark.parametrize("kind", [None, "wide", ""])
def test_buf_main_bad_kind(buf, tmp_path, kind):
    buf_folder(tmp_path)
    if kind is None:
        (tmp_path / "buf_kind.txt").unlink()
    else:
        (tmp_path / "buf_kind.txt").write_text(kind)
    with pytest.raises(MeasureError):
        buf.main(tmp_path)


def test_buf_main_nominal_needs_every_file(buf, tmp_path):
    # a nominal run that stopped after the running clock must fail, not print the sample's figures
    buf_folder(tmp_path, kind="running")
    (tmp_path / "buf_kind.txt").write_text("full\n")
    with pytest.raises(MeasureError):
        buf.main(tmp_path)


# cp_rail: recovery from the rails

def cp_rail_folder(folder, top_end=120e-9, stop=150e-9):
    t = np.arange(0.0, stop + 1e-12, 0.5e-9)
    write_wrdata(folder / "cp_rail.txt", {
        "time": t,
        "v(vctrl_t)": np.interp(t, [0, 20e-9, top_end], [1.8, 1.8, 1.0]),
        "v(vctrl_b)": np.interp(t, [0, 30e-9, 130e-9], [0.0, 0.0, 0.8]),
    })


@pytest.fixture
def cp_rail(tmp_path, monkeypatch):
    return run_post("cp_rail", monkeypatch, tmp_path)


def test_cp_rail_script(cp_rail, tmp_path, capsys):
    cp_rail_folder(tmp_path)
    cp_rail.main(tmp_path)
    assert figures(capsys.readouterr().out) == {
        "recover_from_top_ns": 70.0,
        "recover_from_bottom_ns": 80.0,
    }


def test_cp_rail_ends_too_soon(cp_rail, tmp_path, capsys):
    # vctrl_t crosses 1.4 V at 120 ns, 30 ns before the run ends
    cp_rail_folder(tmp_path, top_end=220e-9)
    with pytest.raises(cp_rail.NotRecovered):
        cp_rail.main(tmp_path)
    assert "recover_from" not in capsys.readouterr().out


def test_cp_rail_missing_file(cp_rail, tmp_path):
    cp_rail_folder(tmp_path)
    (tmp_path / "cp_rail.txt").unlink()
    with pytest.raises(MeasureError):
        cp_rail.main(tmp_path)


def test_recovery_last_entry_counts(cp_rail):
    t = np.arange(0.0, 1000e-9, 1e-9)
    top = np.interp(t, [0, 100e-9, 300e-9, 400e-9, 600e-9], [1.8, 1.8, 1.0, 1.8, 1.0])
    assert cp_rail.recovery(t, top, 1.4, "fall", lambda v: v < 1.4) == pytest.approx(500.0, abs=1e-6)
    bottom = 1.8 - top
    assert cp_rail.recovery(t, bottom, 0.4, "rise", lambda v: v > 0.4) == pytest.approx(500.0, abs=1e-6)


def test_recovery_wrong_edge_fails(cp_rail):
    t = np.arange(0.0, 1000e-9, 1e-9)
    top = np.interp(t, [0, 100e-9, 300e-9], [1.8, 1.8, 1.0])
    with pytest.raises(MeasureError):
        cp_rail.recovery(t, top, 1.4, "rise", lambda v: v > 1.4)


def test_recovery_back_on_the_rail_fails(cp_rail):
    t = np.arange(0.0, 1000e-9, 1e-9)
    top = np.interp(t, [0, 100e-9, 300e-9, 600e-9], [1.8, 1.8, 1.0, 1.8])
    with pytest.raises(cp_rail.NotRecovered):
        cp_rail.recovery(t, top, 1.4, "fall", lambda v: v < 1.4)
    with pytest.raises(cp_rail.NotRecovered):
        cp_rail.recovery(t, np.full(t.size, 1.8), 1.4, "fall", lambda v: v < 1.4)


@pytest.mark.parametrize("stop", [150e-9, 200e-9])
def test_recovery_hold(cp_rail, stop):
    # the deck runs 150 ns, so a crossing more than 100 ns in fails
    t = np.arange(0.0, stop + 1e-12, 1e-9)
    for crossing, recovered in [(stop - 51e-9, True), (stop - 49e-9, False)]:
        top = np.interp(t, [0, crossing - 10e-9, crossing + 10e-9], [1.8, 1.8, 1.0])
        if recovered:
            assert cp_rail.recovery(t, top, 1.4, "fall", lambda v: v < 1.4) == pytest.approx(crossing * 1e9)
        else:
            with pytest.raises(cp_rail.NotRecovered):
                cp_rail.recovery(t, top, 1.4, "fall", lambda v: v < 1.4)


def test_recovery_starting_inside(cp_rail):
    t = np.arange(0.0, 200e-9, 1e-9)
    top = np.interp(t, [0, 50e-9], [1.3, 1.0])
    with pytest.raises(MeasureError):
        cp_rail.recovery(t, top, 1.4, "fall", lambda v: v < 1.4)


@pytest.mark.parametrize("fault", ["nan", "empty"])
def test_recovery_garbled(cp_rail, fault):
    t = np.arange(0.0, 1000e-9, 1e-9)
    top = np.interp(t, [0, 100e-9, 300e-9], [1.8, 1.8, 1.0])
    if fault == "nan":
        top[50] = np.nan
    else:
        t, top = t[:0], top[:0]
    with pytest.raises(MeasureError):
        cp_rail.recovery(t, top, 1.4, "fall", lambda v: v < 1.4)


# div: division ratio and the stepped ratios

CLK_PERIOD = 625e-12
FAST_PERIOD = 500e-12
RELEASE = 2.01e-9
FB_DELAY = 60e-12
CLK_CHARGE = 8e-15 * 1.8
LATCH_LEAD = 125e-12
# the bench's sequence, cycle by cycle from the release: 16 from reset, then the lines' values
SET = [16, 16, 12, 20, 12, 19, 13, 14, 15, 16, 17, 18]


def divided(first_edge, period, ratio, stop, wobble=0.0):
    rises = np.arange(first_edge, stop, ratio * period)
    rises = rises + wobble * (np.arange(rises.size) % 2)
    return pulses([(rise, rise + ratio * period / 2) for rise in rises])


def stepped(period, lengths, first_edge, late=None):
    """fb rises for cycles of the given lengths, and the ratio lines as pll_sdm drives them.

    The value for cycle k + 1 goes onto the lines 300 ps after rise k, and cycle 0 takes the value
    held at the release.
    """
    rises = first_edge + period * np.concatenate([[0], np.cumsum(lengths)])
    lines = [(-1.0, SET[0])]
    for rise, value in zip(rises, SET[1:] + [SET[-1]]):
        lines += [(rise + 250e-12, lines[-1][1]), (rise + 350e-12, value)]
    moved = rises.copy()
    if late is not None:
        moved[late[0]] += late[1]
    fb = pulses([(rise, rise + 2 * period) for rise in moved])
    gate = [(-1.0, 1.8), (first_edge - 20e-12, 1.8), (first_edge - 10e-12, 0.0)]
    for rise, length in zip(rises[1:], lengths):
        gate += [(rise - 1.5 * period, 0.0), (rise - 1.5 * period + 10e-12, 1.8),
                 (rise - LATCH_LEAD - 5e-12, 1.8), (rise - LATCH_LEAD + 5e-12, 0.0)]
    return rises, fb, lines + [(1.0, SET[-1])], gate + [(1.0, 0.0)]


def div_folder(folder, fast_lengths=None, kick=0.5e-12, late=None):
    stop = 4e-9 + CLK_PERIOD * (sum(SET) + 8)
    clk_rises = np.arange(0.11e-9, stop, CLK_PERIOD)
    fast_rises = np.arange(0.11e-9, stop, FAST_PERIOD)
    first = clk_rises[np.searchsorted(clk_rises, RELEASE)] + FB_DELAY
    fast_first = fast_rises[np.searchsorted(fast_rises, RELEASE)] + FB_DELAY
    rises, fb, lines, gate = stepped(CLK_PERIOD, SET, first, late)
    _, fbf, linesf, gatef = stepped(FAST_PERIOD, SET if fast_lengths is None else fast_lengths, fast_first)

    charge = []
    for rise in clk_rises:
        charge += [(rise - 10e-12, 0.0), (rise, CLK_CHARGE / 10e-12), (rise + 10e-12, 0.0)]
        fall = rise + CLK_PERIOD / 2
        charge += [(fall - 10e-12, 0.0), (fall, -CLK_CHARGE / 10e-12), (fall + 10e-12, 0.0)]

    # the nand behind the divider falls 50 ps after each clk rise, the other 3 ps later, with one
    # edge in the middle of the steps moved by the kick
    nand = [(rise + 50e-12, rise + CLK_PERIOD / 2 + 50e-12) for rise in clk_rises]
    moved = [(fall + 3e-12 + (kick if index == 100 else 0.0), rise + 3e-12)
             for index, (fall, rise) in enumerate(nand)]
    t, wave = sample(
        (0, stop), 20e-12,
        clk=pulses([(rise, rise + CLK_PERIOD / 2) for rise in clk_rises]),
        pd=[(0, 1.8), (RELEASE - 10e-12, 1.8), (RELEASE + 10e-12, 0.0), (1.0, 0.0)],
        fb=fb,
        cnt=divided(first, CLK_PERIOD, 8, stop, wobble=12e-12),
        clkf=pulses([(rise, rise + FAST_PERIOD / 2) for rise in fast_rises]),
        fbf=fbf,
        cntf=divided(fast_first, FAST_PERIOD, 8, stop),
        nin=pulses(nand),
        ninr=pulses(moved),
        gate=gate, gatef=gatef, ratio=lines, ratiof=linesf,
        vclkin=[(-1.0, 0.0)] + charge + [(1.0, 0.0)],
    )
    # nin and ninr are low while clk is high
    for name in ("nin", "ninr"):
        wave[name] = 1.8 - wave[name]
    surge = np.where((t > 0.5e-9) & (t < 1e-9), 20e-3, 0.0)
    write_wrdata(folder / "div.txt", {
        "time": t, **{name: wave[name] for name in
                      ["clk", "pd", "fb", "cnt", "clkf", "fbf", "cntf", "nin", "ninr", "gate", "gatef"]},
        "i(vdut)": -0.3e-3 - surge, "i(vclkin)": wave["vclkin"], "ratio": wave["ratio"], "ratiof": wave["ratiof"],
    })
    return rises


@pytest.fixture(scope="module")
def div(tmp_path_factory):
    folder = tmp_path_factory.mktemp("div")
    div_folder(folder)
    with pytest.MonkeyPatch.context() as patch:
        return run_post("div", patch, folder)


def test_div_script(tmp_path, monkeypatch, capsys):
    div_folder(tmp_path)
    run_post("div", monkeypatch, tmp_path)
    result = figures(capsys.readouterr().out)
    assert result == pytest.approx({
        "ratio_fb": 16, "ratio_cnt": 8, "fb_duty_pct": 12.5, "start_cycles": 1, "current_ma": 0.3,
        "clk_cap_ff": 8, "clk_rise_ps": 16, "ok_2ghz": 1, "mmd_ratios_1g6": 9, "mmd_ratios_2g0": 9,
        "mmd_ratios_exact": 9, "clk_kick_ps": 0.5, "fb_edge_spread_ps": 0, "reload_lead_ps": 125,
        "reload_after_fb_ns": 12 * 0.5 - 0.125,
    }, abs=2e-3)


def test_div_script_fb_edge_from_its_own_clock_edge(tmp_path, monkeypatch, capsys):
    # one fb edge in the ratio steps leaves 3 ps late
    div_folder(tmp_path, late=(6, 3e-12))
    run_post("div", monkeypatch, tmp_path)
    assert figures(capsys.readouterr().out)["fb_edge_spread_ps"] == pytest.approx(3, abs=0.01)


def test_div_script_ratio_missed_at_2ghz(tmp_path, monkeypatch, capsys):
    # the cycle set to 19 at 2.0 GHz lasts 20 clock periods, so 19 counts at 1.6 GHz only
    div_folder(tmp_path, fast_lengths=[20 if value == 19 else value for value in SET])
    run_post("div", monkeypatch, tmp_path)
    out = capsys.readouterr().out
    result = figures(out)
    assert (result["mmd_ratios_1g6"], result["mmd_ratios_2g0"], result["mmd_ratios_exact"]) == (9, 8, 8)
    assert "ratio 19 missed" in out


def test_div_script_divider_stuck_at_16(tmp_path, monkeypatch, capsys):
    # every cycle lasts 16: only 16 divides as set, at both rates
    div_folder(tmp_path, fast_lengths=[16] * len(SET))
    run_post("div", monkeypatch, tmp_path)
    result = figures(capsys.readouterr().out)
    assert (result["mmd_ratios_2g0"], result["mmd_ratios_exact"]) == (1, 1)


def test_div_script_missing_file(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        run_post("div", monkeypatch, tmp_path)


def use_waves(module, monkeypatch, t, **waves):
    monkeypatch.setattr(module, "t", t)
    monkeypatch.setattr(module, "data", waves)


def test_cycles_take_the_value_from_the_cycle_before(div, monkeypatch):
    rises = CLK_PERIOD * np.array([10, 26, 42, 54, 74])
    lines = [(-1.0, 16), (rises[1] + 0.3e-9, 16), (rises[1] + 0.4e-9, 12), (rises[2] + 0.3e-9, 12),
             (rises[2] + 0.4e-9, 20), (rises[3] + 0.3e-9, 20), (rises[3] + 0.4e-9, 13), (1.0, 13)]
    stop = 60e-9
    t, wave = sample((0, stop), 20e-12, clk=clock(0.0, CLK_PERIOD, stop), fb=pulses([(r, r + 1e-9) for r in rises]),
                     lines=lines)
    use_waves(div, monkeypatch, t, **wave)
    lengths, wanted = div.cycles("clk", "fb", "lines", 1e-9)
    assert lengths == pytest.approx([16, 16, 12, 20], abs=1e-6)
    assert list(wanted) == [16, 16, 12, 20]


def test_exact_ratios(div):
    lengths = np.array([16, 12, 20, 12.0, 19.5, 13, 14])
    wanted = np.array([16, 12, 20, 13, 19, 13, 14])
    # 12 once right, 13 once wrong, 19 wrong: 12, 14, 16 and 20 hold
    assert div.exact_ratios(lengths, wanted) == {12, 14, 16, 20}


def test_edge_spread_unpaired(div, monkeypatch):
    t, wave = sample((0, 20e-9), 20e-12, one=clock(0.2e-9, CLK_PERIOD, 20e-9),
                     two=clock(0.2e-9 + CLK_PERIOD / 2, CLK_PERIOD, 20e-9))
    use_waves(div, monkeypatch, t, **wave)
    with pytest.raises(MeasureError):
        div.edge_spread("one", "two", 1e-9)


def test_period_even_count_of_periods(div, monkeypatch):
    # periods alternate 2.506 and 2.494 ns, and only an even count of them averages to 2.5 ns
    for count in (4, 5):
        stop = 0.5e-9 + count * 2.5e-9 - 0.1e-9
        t, wave = sample((0, stop + 1e-9), 20e-12, out=divided(0.5e-9, 312.5e-12, 8, stop, wobble=6e-12))
        use_waves(div, monkeypatch, t, cnt=wave["out"])
        assert div.period("cnt", 0.0) == pytest.approx(2.5e-9, abs=1e-18)


def test_period_after_start(div, monkeypatch):
    edges = [(1e-9, 1.5e-9), (2e-9, 3e-9), (4e-9, 5e-9), (6e-9, 7e-9)]
    t, wave = sample((0, 8e-9), 20e-12, out=pulses(edges))
    use_waves(div, monkeypatch, t, out=wave["out"])
    assert div.period("out", 0.0) == pytest.approx(1.5e-9, abs=1e-18)
    assert div.period("out", 1.5e-9) == pytest.approx(2e-9, abs=1e-18)


def test_ratio_and_its_inverse(div, monkeypatch):
    t, wave = sample((0, 40e-9), 20e-12, clk=clock(0.11e-9, CLK_PERIOD, 40e-9),
                     fb=divided(0.2e-9, CLK_PERIOD, 16, 40e-9))
    use_waves(div, monkeypatch, t, **wave)
    assert div.ratio("clk", "fb", 0.0) == pytest.approx(16, abs=1e-9)
    assert div.ratio("fb", "clk", 0.0) == pytest.approx(1 / 16, abs=1e-9)


@pytest.mark.parametrize("fault", ["two_edges", "flat", "nan", "empty"])
def test_period_garbled(div, monkeypatch, fault):
    t, wave = sample((0, 20e-9), 20e-12, out=divided(0.2e-9, CLK_PERIOD, 16, 20e-9))
    out = wave["out"]
    if fault == "two_edges":
        out = np.where(t < 12e-9, out, 0.0)
    elif fault == "flat":
        out = np.zeros(t.size)
    elif fault == "nan":
        out[100] = np.nan
    else:
        t, out = t[:0], out[:0]
    use_waves(div, monkeypatch, t, out=out)
    with pytest.raises(MeasureError):
        div.period("out", 0.0)


# drift: lock voltage after a temperature swing

@pytest.fixture(scope="module")
def drift():
    return load("drift")


DRIFT_VOLTS = np.array([0.2, 0.4, 0.65, 0.9, 1.15, 1.4, 1.6])


def test_lock_voltage_inside(drift):
    frequency = 3.2e9 + 2e8 * (DRIFT_VOLTS - 0.7)
    assert drift.lock_voltage(DRIFT_VOLTS, frequency) == pytest.approx(0.7, abs=1e-12)
    frequency = 3.2e9 + np.array([-300, -200, -100, -50, 20, 60, 90]) * 1e6
    assert drift.lock_voltage(DRIFT_VOLTS, frequency) == pytest.approx(0.9 + 0.25 * 50 / 70, abs=1e-12)


def test_lock_voltage_below_sweep(drift):
    # the first segment's slope, 250 MHz/V, not the second's 400 MHz/V
    frequency = np.array([3.25e9, 3.30e9, 3.40e9])
    assert drift.lock_voltage(DRIFT_VOLTS[:3], frequency) == pytest.approx(0.0, abs=1e-12)


def test_lock_voltage_above_sweep(drift):
    frequency = np.array([3.0e9, 3.1e9, 3.15e9])
    assert drift.lock_voltage(DRIFT_VOLTS[-3:], frequency) == pytest.approx(1.8, abs=1e-12)


def test_lock_voltage_refuses_falling_law(drift):
    frequency = np.array([3.30e9, 3.25e9, 3.15e9])
    with pytest.raises(MeasureError):
        drift.lock_voltage(np.array([0.4, 0.9, 1.4]), frequency)


def test_lock_voltage_nan(drift):
    with pytest.raises(MeasureError):
        drift.lock_voltage(np.array([0.4, 0.9, 1.4]), np.array([np.nan, 3.1e9, 3.15e9]))


def test_lock_voltage_flat_end(drift):
    with pytest.raises(MeasureError):
        drift.lock_voltage(np.array([0.4, 0.9, 1.4]), np.array([3.0e9, 3.1e9, 3.1e9]))


def test_lock_voltage_empty(drift):
    with pytest.raises(MeasureError):
        drift.lock_voltage(np.array([]), np.array([]))


def write_tank(path, hertz, start=7.9e-9, stop=10e-9):
    t = np.arange(start, stop, 10e-12)
    write_wrdata(path, {"time": t, "vd": triangle(t, hertz)})


def drift_law(cal, temp, volts):
    centre = {(-40, -40): (3.2e9, 0.9), (-40, 125): (3.14e9, 0.9),
              (125, 125): (3.2e9, 0.8), (125, -40): (3.24e9, 0.8)}
    hertz, middle = centre[(cal, temp)]
    return hertz + 2e8 * (volts - middle)


def drift_folder(folder):
    for cal, temp in ((-40, -40), (-40, 125), (125, 125), (125, -40)):
        for volts in DRIFT_VOLTS:
            write_tank(folder / f"drift_cal{cal}_t{temp}_v{volts:g}.txt", drift_law(cal, temp, volts))
    (folder / "vmid_t-40.txt").write_text("0.75\n")
    (folder / "vmid_t125.txt").write_text("1.05\n")


def test_sweep_sorted_by_voltage(drift, tmp_path):
    for volts in (1.15, 0.2, 0.65):
        write_tank(tmp_path / f"drift_cal-40_t125_v{volts:g}.txt", 3e9 + 1e8 * volts)
    write_tank(tmp_path / "drift_cal125_t125_v0.9.txt", 2.5e9)
    volts, frequency = drift.sweep(tmp_path, -40, 125)
    np.testing.assert_allclose(volts, [0.2, 0.65, 1.15])
    np.testing.assert_allclose(frequency, [3.02e9, 3.065e9, 3.115e9], rtol=1e-9)


def test_sweep_too_few_points(drift, tmp_path):
    for volts in (0.2, 0.65):
        write_tank(tmp_path / f"drift_cal-40_t-40_v{volts:g}.txt", 3.2e9)
    with pytest.raises(MeasureError):
        drift.sweep(tmp_path, -40, -40)


def test_sweep_flat_tank(drift, tmp_path):
    for volts in (0.2, 0.65, 1.15):
        write_tank(tmp_path / f"drift_cal-40_t-40_v{volts:g}.txt", 3.2e9)
    t = np.arange(7.9e-9, 10e-9, 10e-12)
    write_wrdata(tmp_path / "drift_cal-40_t-40_v0.65.txt", {"time": t, "vd": np.full(t.size, 0.3)})
    with pytest.raises(MeasureError):
        drift.sweep(tmp_path, -40, -40)


def test_drift_main(drift, tmp_path, monkeypatch, capsys):
    drift_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    drift.main()
    result = figures(capsys.readouterr().out)
    # the warm case is held by its high landing, the cool case by its low one
    expected = {
        "vmid_cold_v": 0.75, "vmid_hot_v": 1.05,
        "vctrl_cal_warm_v": 0.9, "vctrl_after_warm_v": 1.2, "vctrl_shift_warm_v": 0.3,
        "landing_warm_v": 0.15, "landed_margin_warm_v": 0.2, "window_margin_warm_v": 0.14,
        "vctrl_cal_cool_v": 0.8, "vctrl_after_cool_v": 0.6, "vctrl_shift_cool_v": -0.2,
        "landing_cool_v": -0.25, "landed_margin_cool_v": 0.2, "window_margin_cool_v": 0.24,
        "drift_mhz": -60.0,
    }
    assert list(result) == list(expected)
    assert result == pytest.approx(expected, abs=1e-4)


# vco: envelope, start-up and trim

VCO_PERIOD = 312.5e-12


@pytest.fixture(scope="module")
def vco():
    return load("vco")


def ringing(start, stop, amplitudes, sign=1.0):
    """Sine at 3.2 GHz, sampled 32 times a cycle, with its own amplitude in every cycle."""
    t = np.arange(round(start / VCO_PERIOD * 32), round(stop / VCO_PERIOD * 32) + 1) * VCO_PERIOD / 32
    cycle = np.clip(np.floor(t / VCO_PERIOD + 1e-9).astype(int), 0, len(amplitudes) - 1)
    return t, sign * np.asarray(amplitudes)[cycle] * np.sin(2 * np.pi * t / VCO_PERIOD)


def test_envelope_growing(vco):
    amplitudes = [0.1, 0.2, 0.4, 0.7, 1.0, 1.1, 1.2, 1.25]
    t, vd = ringing(0, 7.9 * VCO_PERIOD, amplitudes)
    times, peaks = vco.envelope(t, vd)
    np.testing.assert_allclose(peaks, amplitudes[1:-1], rtol=1e-9)
    np.testing.assert_allclose(times, (np.arange(1, 7) + 0.25) * VCO_PERIOD, rtol=1e-9)


def test_envelope_inverted(vco):
    t, vd = ringing(0, 7.9 * VCO_PERIOD, [0.7] * 8, sign=-1.0)
    times, peaks = vco.envelope(t, vd)
    np.testing.assert_allclose(peaks, 0.7, rtol=1e-9)
    np.testing.assert_allclose(np.diff(times), VCO_PERIOD, rtol=1e-6)
    assert times[0] == pytest.approx(0.75 * VCO_PERIOD, rel=1e-6)


@pytest.mark.parametrize("fault", ["three_cycles", "flat", "nan", "empty"])
def test_envelope_garbled(vco, fault):
    t, vd = ringing(0, 7.9 * VCO_PERIOD, [0.7] * 8)
    if fault == "three_cycles":
        t, vd = ringing(0, 4.5 * VCO_PERIOD, [0.7] * 5)
    elif fault == "flat":
        vd = np.full(t.size, 0.2)
    elif fault == "nan":
        vd[40] = np.nan
    else:
        t, vd = t[:0], vd[:0]
    with pytest.raises(MeasureError):
        vco.envelope(t, vd)


def vco_folder(folder, amplitudes):
    # the start-up reaches 1.2 V in cycle 16, after 0.2 V and 0.6 V, and dips once in cycle 20
    growth = [0.2] * 10 + [0.6] * 6 + [1.2] * 4 + [1.0] + [1.2] * 12
    t, vd = ringing(0, 31.9 * VCO_PERIOD, growth)
    write_wrdata(folder / "startup.txt", {"time": t, "vd": vd, "cm": np.full(t.size, 1.1), "power": 0 * t + 2e-3})
    (folder / "overhead.txt").write_text("overhead\n 4.000000e-04\n")

    # a 3 V kick before 13 ns must not count
    for code, amplitude in enumerate(amplitudes):
        t, vd = ringing(12e-9, 16e-9, [3.0] * 41 + [amplitude] * 11)
        write_wrdata(folder / f"amp_{code}.txt", {
            "time": t, "vd": vd, "cm": np.full(t.size, 1.1 + 0.01 * code),
            "power": np.full(t.size, 1.8 * (1e-3 + 0.2e-3 * code)), "supply": np.full(t.size, 1.8),
        })


def test_vco_main(vco, tmp_path, monkeypatch, capsys):
    # code 7 is the first at 1 V, and code 9 dips below it again
    amplitudes = [0.6 + 0.06 * code for code in range(16)]
    amplitudes[9] = 0.99
    vco_folder(tmp_path, amplitudes)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    vco.main()
    result = figures(capsys.readouterr().out)
    expected = {
        "amp_code8_v": 1.08, "amp_min_code_for_1v": 7, "power_mw": 4.68, "power_trim_mw": 4.32,
        "startup_ns": 16.25 * VCO_PERIOD * 1e9, "startup_amp_v": 1.2, "bias_overhead_ma": 0.4,
        "tank_cm_code8_v": 1.18, "tail_code0_ma": 0.6, "tail_code15_ma": 3.6,
    }
    for code in range(16):
        expected |= {f"amp{code}_v": amplitudes[code], f"tail{code}_ma": 0.6 + 0.2 * code,
                     f"power{code}_mw": 1.8 * (1 + 0.2 * code)}
    assert list(result) == list(expected)
    assert result == pytest.approx(expected, abs=1e-4)


def test_vco_main_missing_file(vco, tmp_path, monkeypatch):
    vco_folder(tmp_path, [1.0] * 16)
    (tmp_path / "amp_15.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        vco.main()


# bank: band table and oscillator gain

@pytest.fixture(scope="module")
def bank():
    return load("bank")


def test_tank_frequency(bank, tmp_path):
    # a slower tail before SETTLED must not count
    t = np.arange(0.0, 10e-9, 5e-12)
    vd = np.where(t < bank.SETTLED, triangle(t, 1.5e9), triangle(t, 3.1e9))
    write_wrdata(tmp_path / "tank.txt", {"time": t, "vd": vd})
    assert bank.tank_frequency(tmp_path / "tank.txt") == pytest.approx(3.1e9, rel=1e-9)


@pytest.mark.parametrize("fault", ["missing", "flat", "short"])
def test_tank_frequency_garbled(bank, tmp_path, fault):
    path = tmp_path / "tank.txt"
    t = np.arange(0.0, 10e-9, 5e-12)
    if fault == "flat":
        write_wrdata(path, {"time": t, "vd": np.full(t.size, 0.1)})
    elif fault == "short":
        write_wrdata(path, {"time": t, "vd": np.where(t < bank.SETTLED + 0.2e-9, triangle(t, 3.1e9), -0.3)})
    with pytest.raises(MeasureError):
        bank.tank_frequency(path)


def bank_folder(folder, slopes):
    # code 6 steps 40 MHz below the output range, and code 11 spans only 50 MHz inside it
    for code in range(32):
        low = 2.875e9 + 30e6 * code + (10e6 if code >= 6 else 0.0)
        high = low + (50e6 if code == 11 else 60e6)
        write_tank(folder / f"bank_c{code}_lo.txt", low)
        write_tank(folder / f"bank_c{code}_hi.txt", high)
    gain = 3.2e9 + np.concatenate([[0.0], np.cumsum(np.array(slopes) * 0.175)])
    for volts, hertz in zip((0.55, 0.725, 0.9, 1.075, 1.25), gain):
        write_tank(folder / f"kvco_{volts:g}.txt", hertz)
    return gain


@pytest.mark.parametrize("slopes", [[90e6, 60e6, 120e6, 80e6], [80e6, 120e6, 60e6, 90e6]])
def test_bank_main(bank, tmp_path, monkeypatch, capsys, slopes):
    gain = bank_folder(tmp_path, slopes)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bank.main()
    result = figures(capsys.readouterr().out)
    expected = {
        "f_low_ghz": 2.875, "f_high_ghz": 3.875, "overlap_min_mhz": 20.0, "step_max_mhz": 40.0,
        "span_min_mhz": 50.0, "kvco_min_mhz_v": 60.0, "kvco_max_mhz_v": 120.0, "overlap_margin_mhz": -18.0,
        "step_in_range_mhz": 35.0, "span_in_range_mhz": 50.0, "low_margin_mhz": 245.0, "high_margin_mhz": 595.0,
    }
    for code in range(32):
        low = 2.875 + 0.03 * code + (0.01 if code >= 6 else 0.0)
        expected |= {f"band{code}_low_ghz": low, f"band{code}_high_ghz": low + (0.05 if code == 11 else 0.06)}
    for millivolts, hertz in zip((550, 725, 900, 1075, 1250), gain):
        expected[f"gain_band_f{millivolts}mv_ghz"] = hertz / 1e9
    assert list(result) == list(expected)
    assert result == pytest.approx(expected, abs=1e-4)


def test_bank_main_falling_gain(bank, tmp_path, monkeypatch, capsys):
    bank_folder(tmp_path, [-90e6, -60e6, -120e6, -80e6])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bank.main()
    result = figures(capsys.readouterr().out)
    assert result["kvco_min_mhz_v"] == pytest.approx(-120.0, abs=1e-4)
    assert result["kvco_max_mhz_v"] == pytest.approx(-60.0, abs=1e-4)


def test_bank_main_swapped_window_ends(bank, tmp_path, monkeypatch):
    bank_folder(tmp_path, [90e6] * 4)
    low, high = tmp_path / "bank_c3_lo.txt", tmp_path / "bank_c3_hi.txt"
    text = low.read_text()
    low.write_text(high.read_text())
    high.write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bank.main()


def test_bank_main_missing_file(bank, tmp_path, monkeypatch):
    bank_folder(tmp_path, [90e6] * 4)
    (tmp_path / "kvco_1.075.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        bank.main()


# peak: detector trip and settling

@pytest.fixture(scope="module")
def peak():
    return load("peak")


def peak_folder(folder, fall_edges, rise_edges):
    # amp_ok trips at 0.45 V on the ramp and chatters there and after each amplitude step
    t = np.arange(0.0, 1400e-9 + 1e-12, 1e-9)
    amplitude = np.interp(t, [0, 50e-9, 850e-9, 900e-9, 901e-9, 1150e-9, 1151e-9],
                          [0, 0, 0.8, 0.8, 0.2, 0.2, 0.8])
    spans = [(500e-9, 520e-9), (540e-9, fall_edges[0])]
    spans += list(zip(fall_edges[1::2], fall_edges[2::2]))
    spans += [(rise_edges[0], rise_edges[1]), (rise_edges[2], 0.5)]
    ok = np.interp(t, *np.array(pulses(spans, edge=2e-9)).T)
    write_wrdata(folder / "peak_wave.txt", {"time": t, "amplitude": amplitude, "ok": ok,
                                            "hold": 0 * t, "rep": 0 * t})


@pytest.mark.parametrize("fall_edges, rise_edges, fall_ns, rise_ns",
                         [([930e-9, 935e-9, 950e-9], [1160e-9, 1166e-9, 1180e-9], 50.0, 30.0),
                          ([920e-9, 930e-9, 940e-9], [1170e-9, 1180e-9, 1210e-9], 40.0, 60.0)])
def test_peak_main(peak, tmp_path, monkeypatch, capsys, fall_edges, rise_edges, fall_ns, rise_ns):
    peak_folder(tmp_path, fall_edges, rise_edges)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    peak.main()
    result = figures(capsys.readouterr().out)
    assert result == {"trip_v": 0.45, "settle_fall_ns": fall_ns, "settle_rise_ns": rise_ns,
                      "settle_ns": max(fall_ns, rise_ns)}


def test_peak_main_never_trips(peak, tmp_path, monkeypatch):
    t = np.arange(0.0, 1400e-9 + 1e-12, 1e-9)
    write_wrdata(tmp_path / "peak_wave.txt", {"time": t, "amplitude": t * 1e6, "ok": 0 * t + 1.8,
                                              "hold": 0 * t, "rep": 0 * t})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        peak.main()


def test_peak_main_stays_high_after_fall_step(peak, tmp_path, monkeypatch):
    peak_folder(tmp_path, [930e-9, 935e-9, 950e-9], [1160e-9, 1166e-9, 1180e-9])
    path = tmp_path / "peak_wave.txt"
    lines = path.read_text().splitlines()
    for index in range(1, len(lines)):
        fields = lines[index].split()
        if 900e-9 <= float(fields[0]) <= 1150e-9:
            fields[2] = "1.8"
        lines[index] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        peak.main()

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ventankpll import noise
from ventankpll.measure import MeasureError
from ventankpll.spice import ROOT

CASES = Path(__file__).parent / "cases"
FOUR_KT = 4 * 1.380649e-23 * 300.15
BAND = 50e6 - 10e3
F_VCO = 3.2e9


def flat(level):
    return noise.PowerLaw(level)


def no_loop(f):
    return np.zeros(np.shape(f), dtype=complex)


def stiff_loop(f):
    return np.full(np.shape(f), 1e9, dtype=complex)


# synthetic oscillator: phase steps of h(theta) q at every kick, an amplitude tail and a slow drift

def true_isf(theta):
    return 6e11 * np.cos(theta - 0.4) + 1.5e11 * np.sin(2 * theta) + 2e10


def kicked_waveform(charge, kicks, f0=3.2e9, tail=0.3, decay=0.6e-9, drift=2e-4, stop=None):
    step = 1 / (f0 * 200)
    stop = stop or kicks[-1] + 3e-9
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * f0 * t * (1 + drift * (t / stop) ** 2)
    total = np.zeros_like(t)
    for kick in kicks:
        theta = np.mod(np.interp(kick, t, phase + total), 2 * np.pi)
        shift = true_isf(theta) * charge
        after = t > kick
        total[after] += shift * (1 - tail * np.exp(-(t[after] - kick) / decay))
    return t, np.sin(phase + total)


def test_isf_of_a_known_oscillator():
    kicks = noise.kick_schedule(1 / 3.2e9)
    t, v = kicked_waveform(10e-15, kicks)
    isf = noise.extract_isf(t, v, kicks, np.full(kicks.size, 10e-15))
    assert isf.h == pytest.approx(true_isf(isf.theta), abs=0.01 * 6e11)
    assert isf.rms == pytest.approx(np.sqrt(2e10 ** 2 + (6e11 ** 2 + 1.5e11 ** 2) / 2), rel=0.01)
    assert isf.dc == pytest.approx(2e10, abs=5e9)
    assert isf.period == pytest.approx(1 / 3.2e9, rel=1e-3, abs=0)


def test_isf_scales_with_the_charge_given():
    kicks = noise.kick_schedule(1 / 3.2e9)
    t, v = kicked_waveform(10e-15, kicks)
    single = noise.extract_isf(t, v, kicks, np.full(kicks.size, 10e-15))
    double = noise.extract_isf(t, v, kicks, np.full(kicks.size, 20e-15))
    assert double.rms == pytest.approx(single.rms / 2, rel=1e-9, abs=0)


def test_isf_sign_follows_the_phase_step():
    kicks = noise.kick_schedule(1 / 3.2e9)
    t, v = kicked_waveform(10e-15, kicks)
    inverted = noise.extract_isf(t, v, kicks, np.full(kicks.size, -10e-15))
    assert inverted.h == pytest.approx(-true_isf(inverted.theta), abs=0.01 * 6e11)


def test_isf_refuses_a_bad_waveform():
    kicks = noise.kick_schedule(1 / 3.2e9)
    t, v = kicked_waveform(10e-15, kicks)
    with pytest.raises(MeasureError):
        noise.extract_isf(t, np.where(t > 20e-9, np.nan, v), kicks, np.full(kicks.size, 10e-15))
    with pytest.raises(MeasureError):
        noise.extract_isf(t, np.zeros_like(t) + 0.1, kicks, np.full(kicks.size, 10e-15))
    with pytest.raises(MeasureError):
        noise.extract_isf(t[t < kicks[-1]], v[t < kicks[-1]], kicks, np.full(kicks.size, 10e-15))
    with pytest.raises(MeasureError):
        noise.extract_isf(t, v, kicks, np.zeros(kicks.size))


# integration and loop shaping

def test_flat_floor_at_the_oscillator_integrates_in_closed_form():
    sources = noise.Sources(kvco=80e6, oscillator={"osc": flat(noise.from_dbc(-120.0))})
    result = noise.jitter(sources, no_loop)
    expected = np.sqrt(2e-12 * BAND) / (2 * np.pi * F_VCO) * 1e12
    assert result.total_ps == pytest.approx(expected, rel=1e-6, abs=0)
    assert result.total_ps == pytest.approx(0.4973, abs=1e-4)


def test_oscillator_noise_is_high_passed_by_the_loop():
    sources = noise.Sources(kvco=80e6, oscillator={"osc": flat(1e-12)})
    open_loop = noise.jitter(sources, no_loop).total_ps
    assert noise.jitter(sources, lambda f: np.ones(np.shape(f), complex)).total_ps == pytest.approx(open_loop / 2)
    assert noise.jitter(sources, stiff_loop).total_ps < 1e-6 * open_loop


def test_reference_is_multiplied_by_n_in_band():
    sources = noise.Sources(kvco=80e6, reference={"ref": flat(1e-15)})
    result = noise.jitter(sources, stiff_loop)
    expected = np.sqrt(32 ** 2 * 1e-15 * BAND) / (2 * np.pi * F_VCO) * 1e12
    assert result.total_ps == pytest.approx(expected, rel=1e-6, abs=0)
    assert noise.jitter(sources, no_loop).total_ps < 1e-6


def test_edge_jitter_over_half_the_reference_rate_is_the_whole_jitter():
    sources = noise.Sources(kvco=80e6, reference={"edges": noise.timing_noise(1e-12, 100e6)})
    result = noise.jitter(sources, stiff_loop, f_low=1.0, f_high=50e6)
    assert result.total_ps == pytest.approx(1.0, rel=1e-6, abs=0)


def test_control_voltage_noise_becomes_frequency_noise():
    sources = noise.Sources(kvco=80e6, control={"v": flat(1e-16)})
    result = noise.jitter(sources, no_loop)
    variance = 80e6 ** 2 * 1e-16 * (1 / 10e3 - 1 / 50e6)
    assert result.total_ps == pytest.approx(np.sqrt(variance) / (2 * np.pi * F_VCO) * 1e12, rel=1e-3, abs=0)
    doubled = noise.Sources(kvco=160e6, control={"v": flat(1e-16)})
    assert noise.jitter(doubled, no_loop).total_ps == pytest.approx(2 * result.total_ps, rel=1e-9, abs=0)


def test_sources_add_in_power_and_the_table_has_every_source(tmp_path):
    sources = noise.Sources(kvco=80e6, oscillator={"a": flat(1e-12)}, reference={"b": flat(1e-15)})
    result = noise.jitter(sources, lambda f: np.full(np.shape(f), 1.0, complex))
    assert result.total_ps == pytest.approx(np.hypot(result.by_source["a"], result.by_source["b"]), rel=1e-9, abs=0)
    result.save(tmp_path / "phase_noise.txt")
    names = (tmp_path / "phase_noise.txt").read_text().splitlines()[1].lstrip("# ").split()
    assert names == ["f_hz", "total", "a", "b"]
    table = np.loadtxt(tmp_path / "phase_noise.txt")
    assert table[0, 2] == pytest.approx(noise.dbc(1e-12 / 4))


def test_jitter_refuses_bad_inputs():
    sources = noise.Sources(kvco=80e6, oscillator={"osc": flat(1e-12)})
    with pytest.raises(MeasureError):
        noise.jitter(sources, lambda f: np.zeros(3, complex))
    with pytest.raises(MeasureError):
        noise.jitter(sources, lambda f: np.full(np.shape(f), np.nan, complex))
    with pytest.raises(MeasureError):
        noise.jitter(noise.Sources(kvco=80e6, oscillator={"osc": flat(-1.0)}), no_loop)
    with pytest.raises(MeasureError):
        noise.jitter(noise.Sources(kvco=80e6), no_loop)
    with pytest.raises(MeasureError):
        noise.jitter(noise.Sources(kvco=80e6, oscillator={"x": flat(1.0)}, control={"x": flat(1.0)}), no_loop)


def test_reference_crystal_shape():
    reference = noise.reference_noise()
    assert noise.dbc(reference(1e3)) == pytest.approx(-125.0, abs=0.02)
    assert noise.dbc(reference(10e6)) == pytest.approx(-150.0, abs=0.01)
    assert noise.dbc(reference(10e3)) == pytest.approx(-143.8, abs=0.1)


def test_nominal_loop_crosses_unity_near_1_3_mhz():
    gain = noise.nominal_open_loop()
    f = np.geomspace(1e5, 1e7, 20001)
    crossing = f[np.argmin(np.abs(np.abs(gain(f)) - 1))]
    assert 1.0e6 < crossing < 1.6e6
    assert abs(gain(np.array([1e4])))[0] > 100


# ngspice noise files

@pytest.fixture(scope="module")
def noise_raw(tmp_path_factory):
    """The deck's .noise output, written by ngspice into a folder of the test's own."""
    folder = tmp_path_factory.mktemp("noise_devices")
    deck = folder / "noise_devices.sp"
    deck.write_text((CASES / "noise_devices.sp").read_text())
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, check=True)
    return folder / "noise_devices.raw"


def test_device_noise_of_a_known_circuit(noise_raw):
    plot, = noise.read_raw(noise_raw)
    devices = noise.device_noise(plot, 1e9)
    assert devices["r1"][0] == pytest.approx(FOUR_KT / 10e3, rel=1e-3, abs=0)
    assert devices["r1"][1] == 0
    gm = 100e-6 * 10 * 0.3
    assert devices["m1"][0] == pytest.approx(2 / 3 * FOUR_KT * gm, rel=1e-3, abs=0)
    low = noise.device_noise(plot, 1e4)
    assert low["m1"][1] == pytest.approx(devices["m1"][1] * 1e5, rel=1e-3, abs=0)


def test_device_noise_refuses_missing_and_garbled_input(noise_raw, tmp_path):
    truncated = tmp_path / "truncated.raw"
    truncated.write_text(noise_raw.read_text()[:788])
    with pytest.raises(MeasureError):
        noise.read_raw(truncated)
    with pytest.raises(MeasureError):
        noise.read_raw(tmp_path / "absent.raw")
    plot, = noise.read_raw(noise_raw)
    with pytest.raises(MeasureError):
        noise.device_noise(plot, 1e6)
    partial = {name: value for name, value in plot.items() if not name.startswith("onoise_r1")}
    with pytest.raises(MeasureError):
        noise.device_noise(partial, 1e9)
    with pytest.raises(MeasureError):
        noise.device_noise({"frequency": plot["frequency"]}, 1e9)


def test_groups_outside_the_core():
    assert noise.group_of("m.xbias.xm3.msky130_fd_pr__nfet_01v8", {}) == "tail"
    assert noise.group_of("xcoil.rs", {}) == "coil"
    assert noise.group_of("r.xlpf.xr1.x0.rbody", {}) == "filter_resistor"
    assert noise.group_of("m.xcp.xmup.msky130_fd_pr__pfet_01v8", {}) == "pump"
    assert noise.group_of("rtune", {}) == "fixture"
    assert noise.group_of("m.xdiv2.xm1.msky130_fd_pr__nfet_01v8", {}) == "loads"
    with pytest.raises(MeasureError):
        noise.group_of("m.xvco.xmn1.msky130_fd_pr__nfet_01v8", {})


# the schematic's groups by instance name, before the core was grouped by its nets
SCHEMATIC_GROUPS = [("pairs", r"^xm[np][12]l?$"), ("varactor_bias", r"^xr[gd]"), ("bank", r"^xm(s|l|h|pib|nib)\d")]


def schematic_core():
    path = ROOT / "build/netlist/vco_core.spice"
    assert path.exists(), f"{path} is missing; run make netlist"
    return path.read_text()


def schematic_group(name):
    return next((group for group, pattern in SCHEMATIC_GROUPS if re.search(pattern, name)), "tail")


def extracted_copy(text):
    """The schematic as a flat extraction: devices renumbered and doubled, wire loads dropped, parasitics added."""
    lines, renamed = ["* vco_core, extracted by Magic"], {}
    for line in text.replace("\n+", " ").splitlines():
        if line.lower().startswith("cw_"):
            continue
        if line.startswith("X"):
            name, *terminals = line.split("=")[0].split()[:-1]
            for _ in range(2):
                renamed[f"x{len(renamed)}"] = name.lower()
                lines.append(f"X{len(renamed) - 1} {' '.join(terminals)} w=1 l=0.15")
        else:
            lines.append(line)
    lines.insert(-1, "Cw0 outp vss 9.1e-14\nCw1 sb2p tail 2.2e-16\nCw2 vg0n vbl 1.4e-16")
    return "\n".join(lines) + "\n", renamed


def test_schematic_core_keeps_its_groups():
    groups = noise.core_groups(schematic_core())
    assert len(groups) > 100
    for name, group in groups.items():
        assert group == schematic_group(name), name
        assert noise.group_of(f"m.xvco.{name}.msky130_fd_pr__nfet_01v8", groups) == group
        assert noise.group_of(f"r.xvco.{name}.x0.rbody", groups) == group
    assert groups["xmn1"] == "pairs" and groups["xms3"] == "bank" and groups["xrg0p"] == "varactor_bias"
    assert groups["xmt"] == groups["xrt"] == groups["xmtb"] == "tail"


def test_extracted_core_keeps_the_schematic_groups():
    schematic = noise.core_groups(schematic_core())
    text, renamed = extracted_copy(schematic_core())
    groups = noise.core_groups(text)
    assert set(groups) == set(renamed)
    for name, group in groups.items():
        assert group == schematic[renamed[name]], (name, renamed[name])
        assert noise.group_of(f"m.xvco.{name}.msky130_fd_pr__nfet_01v8", groups) == group


def test_core_groups_need_the_core_and_its_labels():
    with pytest.raises(noise.SimulationError):
        noise.core_groups(schematic_core().replace("vco_core", "other"))
    with pytest.raises(noise.SimulationError):
        noise.core_groups(re.sub(r"\b(vg\d[pn]|vb[lms])\b", r"a_\1#", schematic_core()))


# oscillator combination

CORE_MAP = {"xmn1": "pairs", "xmt": "tail", "xmdt": "tail"}


def held_points(white, flicker, count=16):
    return [{"m.xvco.xmn1.m": (white, flicker), "m.xvco.xmt.m": (white, flicker)} for _ in range(count)]


def test_white_noise_through_a_constant_isf():
    isf = noise.Isf(theta=np.zeros(1), h=np.zeros(1), period=1 / 3.2e9,
                    coefficients=np.array([1e11, 0, 0]), residual_ps=0)
    theta = 2 * np.pi * np.arange(16) / 16
    points = np.stack([0.9 + 0.5 * np.cos(theta), 0.9 - 0.5 * np.cos(theta)], axis=1)
    f = np.array([1e6])
    spectra = noise.oscillator_noise(isf, theta, points, held_points(4e-22, 0.0), [], 80e6, f, 0.0, 0.0, CORE_MAP)
    assert spectra["oscillator_pairs"](f)[0] == pytest.approx(1e22 * 1e-22 / (2 * np.pi * 1e6) ** 2, rel=1e-9, abs=0)


def test_pair_flicker_through_the_isf_and_tail_flicker_through_pushing():
    isf = noise.Isf(theta=np.zeros(1), h=np.zeros(1), period=1 / 3.2e9,
                    coefficients=np.array([1e11, 0, 0]), residual_ps=0)
    theta = 2 * np.pi * (np.arange(16) + 0.5) / 16
    points = np.stack([0.9 + 0.5 * np.cos(theta), 0.9 - 0.5 * np.cos(theta)], axis=1)
    f = np.array([1e4, 1e5])
    spectra = noise.oscillator_noise(isf, theta, points, held_points(0.0, 4e-22), [], 80e6, f, 2e10, 1e-18, CORE_MAP)
    pairs = 1e22 * 1e-22 * (1e4 / f) / (2 * np.pi * f) ** 2
    assert spectra["oscillator_pairs"](f) == pytest.approx(pairs, rel=1e-9, abs=0)
    assert spectra["oscillator_tail"](f) == pytest.approx(4e20 * 1e-18 / f ** 2, rel=1e-9, abs=0)


def test_varactor_gates_share_the_control_gain():
    isf = noise.Isf(theta=np.zeros(1), h=np.zeros(1), period=1 / 3.2e9,
                    coefficients=np.array([1e11, 0, 0]), residual_ps=0)
    theta = 2 * np.pi * np.arange(16) / 16
    points = np.full((16, 2), 0.9)
    f = np.array([1e6])
    gates = [np.array([1e-16])] * 6
    spectra = noise.oscillator_noise(isf, theta, points, held_points(0.0, 0.0), gates, 60e6, f, 0.0, 0.0, CORE_MAP)
    assert spectra["oscillator_varactor_bias"](f)[0] == pytest.approx(6 * 1e14 * 1e-16 / 1e12, rel=1e-9, abs=0)


def stepped_waveform(f_before, f_after, step_time, stop, chirp=0.0):
    t = np.arange(0, stop, 1 / (f_before * 200))
    frequency = np.where(t < step_time, f_before, f_after) + chirp * t
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))])
    return t, np.sin(phase)


def test_pushing_of_a_known_frequency_step():
    t, v = stepped_waveform(3.2e9, 3.195e9, 20e-9, 35e-9)
    assert noise.pushing(t, v, 20e-9, 200e-6) == pytest.approx(-5e6 / 200e-6, rel=2e-3, abs=0)
    t, v = stepped_waveform(3.195e9, 3.2e9, 20e-9, 35e-9)
    assert noise.pushing(t, v, 20e-9, 200e-6) == pytest.approx(5e6 / 200e-6, rel=2e-3, abs=0)
    with pytest.raises(MeasureError):
        noise.pushing(t[t < 25e-9], v[t < 25e-9], 20e-9, 200e-6)


def settling_step(size, tau):
    t = np.arange(0, 35e-9, 1 / (3.2e9 * 200))
    frequency = 3.2e9 - np.where(t > 20e-9, size * (1 - np.exp(-(t - 20e-9) / tau)), 0.0)
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))])
    return t, np.sin(phase)


def test_pushing_refuses_a_frequency_still_moving():
    t, v = settling_step(5e6, 8e-9)
    with pytest.raises(MeasureError):
        noise.pushing(t, v, 20e-9, 200e-6)


def test_pushing_takes_a_small_step_still_settling_within_the_floor():
    # 20 kHz still moving at 10 ns is 0.1 MHz/mA of pushing, under the floor of a tail in triode
    t, v = settling_step(50e3, 8e-9)
    assert noise.pushing(t, v, 20e-9, 200e-6) == pytest.approx(-50e3 / 200e-6, rel=0.5, abs=0)


def test_pushing_removes_a_steady_drift():
    t, v = stepped_waveform(3.2e9, 3.195e9, 20e-9, 35e-9, chirp=50e6 / 1e-9 * 1e-3)
    assert noise.pushing(t, v, 20e-9, 200e-6) == pytest.approx(-5e6 / 200e-6, rel=5e-3, abs=0)


# pump weighting and edge jitter

def pump_plot(pump_white, pump_flicker, resistor):
    frequency = np.array([1e4, 1e6])
    values = {"m.xcp.xmup.m": np.sqrt(pump_white + pump_flicker),
              "m.xcp.xmup.m.1overf": np.sqrt(pump_flicker),
              "r.xlpf.xr1.r0": np.sqrt(resistor)}
    plot = {"frequency": frequency}
    plot.update({f"onoise.{name}": np.full(2, value) for name, value in values.items()})
    plot["onoise_spectrum"] = np.full(2, np.sqrt(pump_white + pump_flicker + resistor))
    return plot


def test_pump_noise_is_weighted_by_the_reset_pulse():
    f = np.array([1e4, 1e6])
    idle, on = pump_plot(1e-18, 0.0, 3e-16), pump_plot(1e-16, 4e-16, 3e-16)
    spectra = noise.pump_noise(idle, on, 0.03)
    assert spectra["pump"](f) == pytest.approx(0.03 * 1e-16 + 0.97 * 1e-18 + 0.03 ** 2 * 4e-16, rel=1e-9, abs=0)
    assert spectra["filter_resistor"](f) == pytest.approx(3e-16, rel=1e-9, abs=0)


def test_stage_jitter_is_noise_over_slope():
    frequency = np.geomspace(1e3, 1e12, 200)
    plot = {"frequency": frequency, "onoise_spectrum": np.sqrt(1e-18 / (1 + (frequency / 1e10) ** 2))}
    t = np.linspace(0, 100e-12, 1001)
    data = {"time": t, "v(edge)": np.clip((t - 20e-12) * 30e9, 0, 1.8)}
    sigma = noise.stage_jitter(plot, data, 1.8)
    variance = np.trapezoid(plot["onoise_spectrum"] ** 2, frequency)
    assert sigma == pytest.approx(np.sqrt(variance) / 30e9, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        noise.stage_jitter(plot, {"time": t, "v(edge)": 1.8 - data["v(edge)"]}, 1.8)
    with pytest.raises(MeasureError):
        noise.stage_jitter({"frequency": frequency, "onoise_spectrum": np.full(200, 1e-9)}, data, 1.8)


def test_a_device_named_like_a_part_stays_a_device():
    frequency = np.array([1e9])
    plot = {"frequency": frequency,
            "onoise_r.xcoil.rs": np.array([2e-12]),
            "onoise_r.xcoil.rs_thermal": np.array([2e-12]),
            "onoise_r.xcoil.rs_1overf": np.array([0.0]),
            "onoise.m.x1.m": np.array([1e-12]),
            "onoise.m.x1.m.rs": np.array([1e-12]),
            "onoise_spectrum": np.array([np.sqrt(5e-24)])}
    devices = noise.device_noise(plot, 1e9)
    assert devices["r.xcoil.rs"][0] == pytest.approx(4e-24, rel=1e-9, abs=0)
    assert devices["m.x1.m"][0] == pytest.approx(1e-24, rel=1e-9, abs=0)
    assert set(devices) == {"r.xcoil.rs", "m.x1.m"}


def test_device_noise_reads_each_plot_with_the_same_names():
    # the name split is shared by plots with the same vectors, the values never are
    names = ("onoise_r.x1.r1", "onoise_r.x1.r1_thermal", "onoise.m.x2.m", "onoise.m.x2.m.1overf")
    plots = []
    for scale in (1.0, 3.0):
        plot = {"frequency": np.array([1e4, 1e9])}
        plot.update({name: scale * np.array([1e-12, 2e-12]) for name in names})
        plot["onoise_spectrum"] = np.sqrt(2.0) * scale * np.array([1e-12, 2e-12])
        plots.append(plot)
    first, second = (noise.device_noise(plot, 1e9) for plot in plots)
    assert first["m.x2.m"] == pytest.approx((0.0, 4e-24), rel=1e-9, abs=0)
    assert second["m.x2.m"] == pytest.approx((0.0, 36e-24), rel=1e-9, abs=0)
    assert second["r.x1.r1"] == pytest.approx((36e-24, 0.0), rel=1e-9, abs=0)
    assert noise.device_noise(plots[0], 1e4)["r.x1.r1"][0] == pytest.approx(1e-24, rel=1e-9, abs=0)


def test_kicks_step_evenly_through_the_cycle():
    period = 1 / 3.2e9
    kicks = noise.kick_schedule(period)
    phases = np.sort(np.mod(kicks - kicks[0], period) / period)
    assert kicks.size == noise.KICKS
    assert np.diff(phases) == pytest.approx(np.full(kicks.size - 1, 1 / kicks.size), abs=1e-9)
    assert np.min(np.diff(kicks)) > 5 * period


def test_isf_fixture_drives_the_logic_lines_from_ideal_sources():
    from types import SimpleNamespace

    from ventankpll.loopdeck import Deck

    lines = Deck.preamble(SimpleNamespace(vdd=1.8, corner="tt", includes=[]), "isf", 17, 1)
    lines += ["xvco vdda 0 tankp tankn vctrl band0 band1 band2 band3 band4 amp0 amp1 amp2 amp3 ib_vco pd 0 vco_core"]
    ideal = noise.ideal_levels(lines)
    assert not any("sky130_fd_sc_hd__buf_2" in line or "_level" in line for line in ideal)
    assert "vband0 band0 0 1.8" in ideal and "vband1 band1 0 0.0" in ideal and "vpd pd 0 0.0" in ideal
    assert [line for line in ideal if line.startswith((".nodeset", "xvco"))] == \
        [line for line in lines if line.startswith((".nodeset", "xvco"))]
    assert len(ideal) == len(lines) - 11
    with pytest.raises(noise.SimulationError):
        noise.ideal_levels(ideal)


def test_measure_sources_refuses_a_bad_gain_or_pulse(tmp_path):
    with pytest.raises(MeasureError):
        noise.measure_sources(None, tmp_path, band=19, vctrl=0.9, kvco=0.0, amp=1, vctrl_load=0.9e-12)
    with pytest.raises(MeasureError):
        noise.measure_sources(None, tmp_path, band=19, vctrl=0.9, kvco=80e6, amp=1, vctrl_load=0.9e-12, pulse_width=20e-9)


CORE = """.subckt vco_core vdda vss outp outn
XMN1 outp outn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=30
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=10 nf=1
.ends
"""


def test_tail_node_is_found_only_in_vco_core():
    assert noise.has_tail_node(CORE)
    assert not noise.has_tail_node(CORE.replace(" tail ", " source "))
    assert not noise.has_tail_node(CORE.replace("vco_core", "other") + ".subckt vco_core a b\n.ends\n")
    with pytest.raises(noise.SimulationError):
        noise.has_tail_node(CORE.replace("vco_core", "other"))


def test_pump_noise_refuses_mismatched_or_empty_runs():
    idle, on = pump_plot(1e-18, 0.0, 3e-16), pump_plot(1e-16, 4e-16, 3e-16)
    shifted = dict(on, frequency=np.array([1e4, 2e6]))
    with pytest.raises(MeasureError):
        noise.pump_noise(idle, shifted, 0.03)
    silent = pump_plot(1e-18, 0.0, 0.0)
    with pytest.raises(MeasureError):
        noise.pump_noise(silent, silent, 0.03)


def cycle_plot(densities):
    """A noise plot at 1 and 10 kHz with the given device densities (V^2/Hz), one list per device."""
    plot = {"frequency": np.array([1e3, 1e4])}
    for device, values in densities.items():
        plot[f"onoise_{device}"] = np.sqrt(np.asarray(values, dtype=float))
    plot["onoise_spectrum"] = np.sqrt(sum(np.asarray(values, dtype=float) for values in densities.values()))
    return plot


def test_cycle_density_averages_each_device_in_amplitude():
    grid = np.array([1e3, 1e4])
    plots = [cycle_plot({"m.xvco.xmdt.m": [4.0, 1.0], "m.xvco.xmt.m": [1.0, 1.0], "m.xvco.xmn1.m": [9.0, 9.0]}),
             cycle_plot({"m.xvco.xmdt.m": [0.0, 1.0], "m.xvco.xmt.m": [9.0, 1.0], "m.xvco.xmn1.m": [9.0, 9.0]})]
    density = noise.cycle_group_density(plots, grid, "tail", CORE_MAP)
    # (2 + 0)/2 and (1 + 3)/2 in amplitude at 1 kHz, then in power; the pairs stay out
    assert density == pytest.approx([1.0 + 4.0, 1.0 + 1.0])
    assert noise.cycle_group_density(plots[::-1], grid, "tail", CORE_MAP) == pytest.approx(density)


def test_cycle_density_refuses_missing_or_mismatched_plots():
    grid = np.array([1e3, 1e4])
    with pytest.raises(MeasureError):
        noise.cycle_group_density([], grid, "tail", CORE_MAP)
    other = cycle_plot({"m.xvco.xmt.m": [1.0, 1.0]})
    other["frequency"] = np.array([1e3, 2e4])
    with pytest.raises(MeasureError):
        noise.cycle_group_density([cycle_plot({"m.xvco.xmt.m": [1.0, 1.0]}), other], grid, "tail", CORE_MAP)
    with pytest.raises(MeasureError):
        noise.cycle_group_density([cycle_plot({"m.xvco.xmn1.m": [1.0, 1.0]})], grid, "tail", CORE_MAP)

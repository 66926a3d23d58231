"""Phase-noise and random-jitter estimates of the loop.

ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate from simulated sensitivities and device noise:

    sources = measure_sources(deck, run_dir, log, band=17, vctrl=0.88, kvco=75e6, amp=1, vctrl_load=0.9e-12)
    result = jitter(sources, open_loop)          # open_loop(f) gives G(j 2 pi f), vectorised
    result.total_ps, result.by_source            # rms jitter from 10 kHz to 50 MHz
    result.save(run_dir / "phase_noise.txt")     # f_hz, total, then L(f) by source in dBc/Hz

deck is a loopdeck.Deck at the corner. measure_sources runs one kicked transient of the tank
with its real bias and loads (ISF and tail pushing) and three short noise decks (the tank held
at 16 points of its cycle, the pump with its filter, a kit inverter at its switching point),
about 50 s of ngspice at tt, and leaves its decks and results in run_dir. L(f) is quoted at
the 3.2 GHz oscillator; the time jitter is the same at clk_out.
"""

import functools
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ventankpll.measure import MeasureError, crossings, read_wrdata
from ventankpll.settle import subcircuit_lines
from ventankpll.spice import SimulationError, run_ngspice

F_REF = 100e6
DIVIDE = 32
F_LOW = 10e3
F_HIGH = 50e6

# isf transient; the step is set for a tank up to 3 % fast
STEPS_PER_CYCLE = 100
STEP_MARGIN = 1.03
KICKS = 20
KICK_CHARGE = 10e-15
KICK_WIDTH = 5e-12
KICK_EDGE = 1e-12
KICK_SPACING_CYCLES = 6
SETTLE = 12e-9
GUARD_CYCLES = 1
HARMONICS = 5
DRIFT_ORDER = 2

# tail pushing, a step of tail current after the kicks
PUSH_CURRENT = 200e-6
PUSH_DELAY = 6e-9
PUSH_SETTLE = 10e-9
PUSH_WINDOW = 2.5e-9
SETTLED_PERIOD = 2e-15
# a tail in triode (ss_cold at amp code 0) pushes under 1 MHz/mA and settles slowly; an unsettled part
# worth less than this much pushing moves the tail's jitter by well under 0.1 ps
PUSH_FLOOR = 0.5e9

# noise runs
BIAS_POINTS = 16
FLICKER_AT = 1e4
FIXTURE = ("vtune", "rtune", "vnin", "rnin", "vhp", "vhn", "hp", "hn", "hcm", "lhold", "vhold", "ipush", "ikick")

# reference: a typical crystal oscillator, 1/f^2 from -125 dBc/Hz at 1 kHz onto a -150 dBc/Hz floor
REFERENCE_FLOOR_DBC = -150.0
REFERENCE_CLOSE_DBC = -125.0
REFERENCE_CLOSE_AT = 1e3


# spectra

class Spectrum:
    """A one-sided density sampled at positive frequencies, interpolated log-log."""

    def __init__(self, f, density, name="spectrum"):
        f = np.asarray(f, dtype=float)
        density = np.asarray(density, dtype=float)
        if f.ndim != 1 or f.size < 1 or f.shape != density.shape:
            raise MeasureError(f"{name}: frequencies and densities must be matching 1-D arrays")
        if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
            raise MeasureError(f"{name}: nan or inf in the spectrum")
        if np.any(f <= 0) or np.any(np.diff(f) <= 0):
            raise MeasureError(f"{name}: frequencies must be positive and rising")
        if np.any(density < 0):
            raise MeasureError(f"{name}: negative density")
        self.f, self.density, self.name = f, density, name

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        if self.f.size == 1:
            return np.full_like(f, self.density[0])
        log = np.interp(np.log(f), np.log(self.f), np.log(np.maximum(self.density, 1e-300)))
        return np.exp(log)


class PowerLaw:
    """a0 + a1/f + a2/f^2 + a3/f^3, one-sided."""

    def __init__(self, *coefficients):
        self.coefficients = [float(c) for c in coefficients]

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        return sum(c / f ** k for k, c in enumerate(self.coefficients))


def dbc(phase_density):
    """L(f) in dBc/Hz from the one-sided phase density in rad^2/Hz (L = S/2)."""
    return 10 * np.log10(np.asarray(phase_density) / 2)


def from_dbc(level):
    return 2 * 10 ** (np.asarray(level, dtype=float) / 10)


def reference_noise():
    """The crystal's phase density at the detector input, rad^2/Hz."""
    close = from_dbc(REFERENCE_CLOSE_DBC) * REFERENCE_CLOSE_AT ** 2
    return PowerLaw(from_dbc(REFERENCE_FLOOR_DBC), 0.0, close)


# loop

def nominal_open_loop(icp=100e-6, r=32e3, c1=14.3e-12, c2=0.95e-12, kvco=80e6, n=DIVIDE, delay=0.35e-9):
    """G(j 2 pi f) of the plan's loop: pump, second-order filter, oscillator, divider and a delay."""
    def gain(f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        return icp * kvco * impedance / (s * n) * np.exp(-s * delay)
    return gain


# impulse sensitivity

@dataclass
class Isf:
    """Phase shift per unit charge of a differential kick, against the phase of the kick.

    theta is in radians from the rising zero crossing of v(tankp) - v(tankn); h in rad/C.
    """
    theta: np.ndarray
    h: np.ndarray
    period: float
    coefficients: np.ndarray
    residual_ps: float

    def __call__(self, theta):
        theta = np.asarray(theta, dtype=float)
        return _fourier_basis(theta, (self.coefficients.size - 1) // 2) @ self.coefficients

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(np.sqrt(self.coefficients[0] ** 2 + 0.5 * np.sum(self.coefficients[1:] ** 2)))


def _fourier_basis(theta, harmonics):
    columns = [np.ones_like(theta)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * theta), np.sin(k * theta)]
    return np.stack(columns, axis=-1)


def kick_schedule(period, count=KICKS, start=SETTLE, spacing_cycles=KICK_SPACING_CYCLES):
    """Kick centres that step through the cycle by 1/count of a period each time."""
    spacing = (spacing_cycles + 1 / count) * period
    return start + spacing * np.arange(count)


def extract_isf(t, v, kicks, charges, harmonics=HARMONICS, guard_cycles=GUARD_CYCLES, drift_order=DRIFT_ORDER):
    """ISF from the rising zero crossings of one transient with charge kicks at the given centres.

    Each kick is fitted over the crossings from the previous kick to the next one: a polynomial
    in cycle count for the bias still settling, the previous kick's dying tail, and this kick's
    step in timing, lasting and dying away as the amplitude recovers. The lasting step against
    charge is the sensitivity. A later crossing is a phase lag, so a kick that advances the
    oscillator gives a positive h. Crossings within guard_cycles after a kick are left out.
    """
    kicks = np.asarray(kicks, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if kicks.ndim != 1 or kicks.size < 4 or charges.shape != kicks.shape:
        raise MeasureError("the ISF needs at least four kicks, each with its charge")
    if np.any(np.diff(kicks) <= 0) or np.any(charges == 0) or not np.all(np.isfinite(charges)):
        raise MeasureError("kicks must be in time order and every charge non-zero")
    rises = crossings(t, v, 0.0, "rise")
    if rises.size < 8:
        raise MeasureError(f"the ISF needs an oscillating waveform, found {rises.size} rising crossings")
    periods = np.diff(rises)
    period = float(np.median(periods))
    if np.any(periods > 1.5 * period) or np.any(periods < 0.5 * period):
        raise MeasureError("the oscillation skips or doubles a cycle")

    spacing = float(np.min(np.diff(kicks)))
    if spacing < (guard_cycles + 4) * period:
        raise MeasureError("kicks are too close for the amplitude to recover between them")
    if rises[0] > kicks[0] - spacing or rises[-1] < kicks[-1] + spacing:
        raise MeasureError("the waveform does not span a kick spacing before the first kick and after the last")

    cycles = np.arange(rises.size, dtype=float)
    steps, worst = [], 0.0
    for number, kick in enumerate(kicks):
        previous = kicks[number - 1] if number else kick - spacing
        following = kicks[number + 1] if number + 1 < kicks.size else kick + spacing
        window = (rises > previous + guard_cycles * period) & (rises < following - 0.5 * period)
        window &= ~((rises > kick - 0.5 * period) & (rises < kick + guard_cycles * period))
        times, count = rises[window], cycles[window]
        after = times > kick
        if np.count_nonzero(after) < drift_order + 2 or np.count_nonzero(~after) < drift_order + 2:
            raise MeasureError(f"kick {number} has too few settled crossings around it")
        scaled = (count - count.mean()) / max(np.ptp(count), 1.0)
        best = None
        for decay in np.geomspace(0.5 * period, spacing / 2, 24):
            columns = [scaled ** k for k in range(drift_order + 1)]
            columns += [after.astype(float), np.where(after, np.exp(-(times - kick) / decay), 0.0)]
            if number:
                columns.append(np.exp(-(times - previous) / decay))
            matrix = np.stack(columns, axis=1)
            solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
            residual = float(np.sqrt(np.mean((times - matrix @ solution) ** 2)))
            if best is None or residual < best[0]:
                best = (residual, solution[drift_order + 1])
        worst = max(worst, best[0])
        steps.append(best[1])

    h = -2 * np.pi * np.asarray(steps) / period / charges
    theta = np.mod(2 * np.pi * (kicks - _last_rise(rises, kicks)) / period, 2 * np.pi)
    basis = _fourier_basis(theta, min(harmonics, (kicks.size - 1) // 2))
    coefficients, *_ = np.linalg.lstsq(basis, h, rcond=None)
    return Isf(theta=theta, h=h, period=period, coefficients=coefficients, residual_ps=worst * 1e12)


def pushing(t, v, step_time, current, settle=PUSH_SETTLE, window=PUSH_WINDOW):
    """Frequency change per ampere of a step of tail current, Hz/A.

    The bias is still drifting slowly, so the period before the step is fitted with its slope
    and carried forward to the window after the amplitude has settled, and the step is the
    difference from that.
    """
    rises = crossings(t, v, 0.0, "rise")
    cycles = np.arange(rises.size, dtype=float)
    before = (rises > step_time - window) & (rises < step_time)
    after = (rises > step_time + settle) & (rises < step_time + settle + window)
    if np.count_nonzero(before) < 5 or np.count_nonzero(after) < 4:
        raise MeasureError("too few cycles around the tail-current step")
    if current == 0:
        raise MeasureError("the tail-current step is zero")
    origin = cycles[before].mean()
    curve, slope, _ = np.polyfit(cycles[before] - origin, rises[before], 2)
    expected = slope + 2 * curve * (cycles[after].mean() - origin)
    curve_after, measured, _ = np.polyfit(cycles[after] - cycles[after].mean(), rises[after], 2)

    # the period must have stopped moving, beyond the drift, within the window
    span = np.ptp(cycles[after])
    floor = max(SETTLED_PERIOD, PUSH_FLOOR * abs(current) * expected ** 2)
    if abs(2 * (curve_after - curve) * span) > 0.05 * abs(measured - expected) + floor:
        raise MeasureError("the frequency has not settled after the tail-current step")
    return float((1 / measured - 1 / expected) / current)


def _last_rise(rises, kicks):
    """The last rising crossing before each kick."""
    position = np.searchsorted(rises, kicks) - 1
    if np.any(position < 0):
        raise MeasureError("a kick comes before the first rising crossing")
    return rises[position]


# ngspice ascii raw files

def read_raw(path):
    """Every real vector of every plot in an ascii raw file, as a list of dicts."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    plots, position = [], 0
    while position < len(lines):
        if not lines[position].startswith("Title:"):
            position += 1
            continue
        header = {}
        while position < len(lines) and lines[position] != "Variables:":
            key, _, value = lines[position].partition(":")
            header[key.strip()] = value.strip()
            position += 1
        try:
            count, points = int(header["No. Variables"]), int(header["No. Points"])
        except (KeyError, ValueError):
            raise MeasureError(f"{path} has a plot without its variable and point counts") from None
        if "complex" in header.get("Flags", ""):
            raise MeasureError(f"{path} holds a complex plot; write noise plots only")
        names = [line.split()[1] for line in lines[position + 1:position + 1 + count] if len(line.split()) >= 2]
        position += 1 + count
        if len(names) != count or position >= len(lines) or lines[position] != "Values:":
            raise MeasureError(f"{path} has a garbled variable list")
        numbers = " ".join(lines[position + 1:]).split()
        values = []
        try:
            for point in range(points):
                start = point * (count + 1)
                if int(numbers[start]) != point:
                    raise ValueError
                values.append([float(word) for word in numbers[start + 1:start + 1 + count]])
        except (ValueError, IndexError):
            raise MeasureError(f"{path} has a garbled or truncated value table") from None
        table = np.array(values, dtype=float)
        if table.shape != (points, count) or not np.all(np.isfinite(table)):
            raise MeasureError(f"{path} has missing or non-finite values")
        plots.append({name: table[:, column] for column, name in enumerate(names)})
        position += 1 + points * (count + 1)
    if not plots:
        raise MeasureError(f"{path} holds no plot")
    return plots


NOISE_PARTS = ("1overf", "id", "igs", "igd", "igb", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb",
               "rbdb", "thermal", "flicker")


@functools.lru_cache(maxsize=64)
def noise_vectors(names):
    """(vector, device, part) of every device contribution among a noise plot's vector names.

    A part is named after its device's total, so a device called rs or id stays a device. The
    split depends on the names alone, so it is made once for every plot with the same devices.
    """
    short = {}
    for name in names:
        match = re.match(r"onoise[._](.+)$", name)
        if match and name != "onoise_spectrum":
            short[match.group(1)] = name
    split = []
    for name, vector in short.items():
        device, part = name, None
        for candidate in NOISE_PARTS:
            for separator in (".", "_"):
                suffix = separator + candidate
                if name.endswith(suffix) and name[:-len(suffix)] in short:
                    device, part = name[:-len(suffix)], candidate
        split.append((vector, device, part))
    return tuple(split)


def device_noise(plot, frequency):
    """Per device, the (white, flicker) output densities squared at one frequency of a noise plot."""
    if "frequency" not in plot or "onoise_spectrum" not in plot:
        raise MeasureError("a noise plot without frequency or onoise_spectrum (pts_per_summary missing?)")
    where = np.flatnonzero(np.isclose(plot["frequency"], frequency, rtol=1e-6))
    if where.size != 1:
        raise MeasureError(f"the noise plot has no point at {frequency:g} Hz")
    point = where[0]

    totals, flicker = {}, {}
    for vector, device, part in noise_vectors(tuple(plot)):
        density = float(plot[vector][point]) ** 2
        if part is None:
            totals[device] = density
        elif part in ("1overf", "flicker"):
            flicker[device] = flicker.get(device, 0.0) + density
    if not totals:
        raise MeasureError("the noise plot lists no device contributions")
    total = sum(totals.values())
    spectrum = float(plot["onoise_spectrum"][point]) ** 2
    if not np.isclose(total, spectrum, rtol=1e-3, atol=1e-40):
        raise MeasureError(f"device contributions sum to {total:.4g}, not the output's {spectrum:.4g}")
    return {device: (max(value - flicker.get(device, 0.0), 0.0), flicker.get(device, 0.0))
            for device, value in totals.items()}


GROUPS = [
    ("fixture", r"^(r|v|h|l)?\.?(" + "|".join(FIXTURE) + r")\b"),
    ("tail", r"xbias\."),
    ("coil", r"xcoil\."),
    ("filter_resistor", r"xlpf\."),
    ("pump", r"xcp\.|xhold_(up|upb|dn|dnb|preset)"),
]

# vco_core's devices are grouped by their nets, which keep their labels through extraction
PAIR_NETS = {"outp", "outn"}
BANK_NET = re.compile(r"(sb\d+[pn]|bandb\d+)$")
BAND_GATE = re.compile(r"bandb?\d+$")
LADDER_NET = re.compile(r"(vg\d+[pn]|vbl|vbm|vbs|vdda)$")


def group_of(device, core):
    """The source group of an instance path from a noise vector's name.

    core maps every device of vco_core to its group (core_groups). ngspice names a device inside
    the instance xvco after the path through it, m.xvco.xmn1.msky130_fd_pr__nfet_01v8 or
    r.xvco.xrt.x0.rbody, so the name after xvco is the instance of vco_core's own netlist.
    """
    path = re.sub(r"^[a-z]\.", "", device.lower())
    inside = re.search(r"(?:^|\.)xvco\.([^.]+)", path)
    if inside:
        if inside.group(1) not in core:
            raise MeasureError(f"{device} is no device of the vco_core netlist")
        return core[inside.group(1)]
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    return "loads"


def core_devices(cells):
    """Name, nets and model of every device of vco_core in a cell netlist."""
    devices = []
    for line in subcircuit_lines(cells, "vco_core"):
        words = re.sub(r"'[^']*'|\{[^}]*\}", "''", line.lower()).split()
        positional = [word for word in words if "=" not in word]
        if words[0][0] in "xm" and len(positional) >= 3:
            devices.append((words[0], positional[1:-1], positional[-1]))
    return devices


def core_groups(cells):
    """Noise group of every device of vco_core, by instance name, from the nets it connects.

    pairs: a transistor with its gate and its drain or source on the tank. bank: a transistor on
    a switched-capacitor net or band line. varactor_bias: a resistor of the varactor gate ladder.
    Everything else, the tail and its bias, is tail.
    """
    groups = {}
    for name, nets, model in core_devices(cells):
        group = "tail"
        if re.search(r"[np]fet", model) and len(nets) == 4:
            drain, gate, source, _ = nets
            if gate in PAIR_NETS and (drain in PAIR_NETS or source in PAIR_NETS):
                group = "pairs"
            elif any(BANK_NET.match(net) for net in nets) or BAND_GATE.match(gate):
                group = "bank"
        elif "res_" in model and all(LADDER_NET.match(net) for net in nets[:2]):
            group = "varactor_bias"
        groups[name] = group
    missing = {"pairs", "bank", "varactor_bias"} - set(groups.values())
    if missing:
        raise SimulationError(f"vco_core has no {', '.join(sorted(missing))} devices; are its nets labelled?")
    return groups


# decks

def tank_fixture(deck, name, band, amp, vctrl):
    """The tank deck of loopdeck without its control section."""
    path = deck.write_tank(name, band=band, amp=amp, vctrl=vctrl, tstop=1e-9)
    text = path.read_text()
    if ".control" not in text:
        raise SimulationError(f"{path} has no control section to replace")
    return text[:text.index(".control")].rstrip().splitlines()


def ideal_levels(lines):
    """The fixture with each held logic line driven by its level source straight, without its kit buffer."""
    held = {}
    for line in lines:
        match = re.match(r"xhold_(\w+) (\w+)_level 0 0 vlogic vlogic (\w+) sky130_fd_sc_hd__buf_2$", line)
        if match and match.group(1) == match.group(2) == match.group(3):
            held[match.group(1)] = line
    if not held:
        raise SimulationError("the tank fixture holds no logic line through a kit buffer")
    result = []
    for line in lines:
        words = line.split()
        if line in held.values():
            continue
        if line == "* logic outputs held by kit buffers":
            line = "* logic outputs held by ideal sources"
        if len(words) == 4 and words[0][1:] in held and words[1] == f"{words[0][1:]}_level" and words[2] == "0":
            line = f"{words[0]} {words[0][1:]} 0 {words[3]}"
        result.append(line)
    return result


def push_time(kicks):
    return kicks[-1] + PUSH_DELAY


def has_tail_node(cells):
    """True when a device of vco_core connects to a node named tail."""
    return any("tail" in nets for _, nets, _ in core_devices(cells))


def write_isf_deck(deck, run_dir, name, band, amp, vctrl, kicks, charge, f_guess):
    # a name that is not in the cell would make ngspice a new, floating node
    if not has_tail_node(Path(deck.includes[1]).read_text()):
        raise SimulationError("vco_core has no node tail for the pushing step")
    step = 1 / (f_guess * STEPS_PER_CYCLE)
    push = push_time(kicks)
    stop = push + PUSH_SETTLE + PUSH_WINDOW
    current = charge / KICK_WIDTH
    points = ["0 0"]
    for kick in kicks:
        for time, level in ((-KICK_WIDTH / 2 - KICK_EDGE / 2, 0), (-KICK_WIDTH / 2 + KICK_EDGE / 2, current),
                            (KICK_WIDTH / 2 - KICK_EDGE / 2, current), (KICK_WIDTH / 2 + KICK_EDGE / 2, 0)):
            points.append(f"{kick + time:.6e} {level:.6e}")
    # the kit buffers that hold the band and amp lines are static in this run but cost a fifth of its time, so
    # ideal sources drive the lines. The tank noise deck keeps the buffers, because their noise counts among the loads.
    lines = ideal_levels(tank_fixture(deck, name, band, amp, vctrl))
    lines += [
        "",
        "* differential charge kicks, 5 ps wide",
        "ikick tankn tankp pwl(" + " ".join(points) + ")",
        "",
        "* extra tail current once the kicks are done",
        f"ipush xvco.tail 0 pwl(0 0 {push:.6e} 0 {push + 1e-10:.6e} {PUSH_CURRENT:.4e})",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(tankp) v(tankn)",
        f"tran {step:.5e} {stop:.6e} 0 {step:.5e}",
        f"wrdata {name}.txt v(tankp) v(tankn)",
        ".endc",
        ".end",
    ]
    path = Path(run_dir) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def check_noise_cells(deck):
    """Refuses cells with nfet_g5v0d10v5, whose thermal noise comes out negative when fully on."""
    if re.search(r"nfet_g5v0d10v5", Path(deck.includes[1]).read_text(), re.I):
        raise SimulationError("a cell uses nfet_g5v0d10v5, which gives negative noise in .noise")


def write_tank_noise_deck(deck, run_dir, name, band, amp, vctrl, bias_points, f_vco):
    """Noise of the tank held at each bias point of the cycle, and of the varactor gates.

    The tank nodes are held by sources, so the outputs are the short-circuit currents into
    them: sp - sn is i(tankp) - i(tankn) and sp - scm their sum, through noiseless CCVSs.
    The sum is the whole tail current, so its noise at each point gives the tail's.
    """
    check_noise_cells(deck)
    lines = tank_fixture(deck, name, band, amp, vctrl)
    lines += [
        "",
        "* bias-point holders and current sensors",
        f"vhp tankp 0 dc {bias_points[0][0]:.5f}",
        f"vhn tankn 0 dc {bias_points[0][1]:.5f}",
        "hp sp 0 vhp 1",
        "hn sn 0 vhn 1",
        "hcm scm 0 vhn -1",
        "vnin nin 0 dc 0 ac 1",
        "rnin nin 0 1k",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "* plain Newton failed at every held point at tt, so each operating point goes straight to gmin stepping",
        "option noopiter",
    ]
    for index, (positive, negative) in enumerate(bias_points):
        lines += [f"alter vhp dc={positive:.5f}", f"alter vhn dc={negative:.5f}",
                  f"noise v(sp,sn) vnin lin 2 {FLICKER_AT:.4e} {f_vco:.6e} 1", "setplot noise1",
                  f"write {name}_{index:02d}.raw", "destroy all",
                  f"noise v(sp,scm) vnin dec 4 {FLICKER_AT:.4e} 1e8 1", "setplot noise1",
                  f"write {name}_cm_{index:02d}.raw", "destroy all"]
    middle = np.mean(bias_points, axis=0).mean()
    lines += [f"alter vhp dc={middle:.5f}", f"alter vhn dc={middle:.5f}"]
    for node in VARACTOR_GATES:
        file = f"{name}_{node}.raw"
        lines += [f"noise v(xvco.{node}) vnin dec 4 {FLICKER_AT:.4e} 1e8 1", "setplot noise1",
                  f"write {file}", "destroy all"]
    lines += [".endc", ".end"]
    path = Path(run_dir) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


VARACTOR_GATES = ("vg0p", "vg0n", "vg1p", "vg1n", "vg2p", "vg2n")


# oscillator

def run_deck(path, log):
    before = child_cpu()
    run_ngspice(path, path.with_suffix(".log"))
    seconds = child_cpu() - before
    log(f"{path.name}: {seconds:.1f} s")
    return seconds


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return child_cpu() + usage.ru_utime + usage.ru_stime


def isf_run(deck, run_dir, band, amp, vctrl, charge, f_guess, log, name="isf", **schedule):
    """One transient of the tank with its kicks; returns the ISF, the waveform and the kicks."""
    kicks = kick_schedule(1 / f_guess, **schedule)
    path = write_isf_deck(deck, run_dir, name, band, amp, vctrl, kicks, charge, f_guess)
    run_deck(path, log)
    data = read_wrdata(Path(run_dir) / f"{name}.txt")
    if "v(tankp)" not in data or "v(tankn)" not in data:
        raise MeasureError(f"{name}.txt lacks the tank nodes")
    v = data["v(tankp)"] - data["v(tankn)"]
    isf = extract_isf(data["time"], v, kicks, np.full(kicks.size, charge))
    return isf, data, kicks


def bias_points(data, isf, before):
    """Tank node voltages at BIAS_POINTS phases of the last whole cycle before a time."""
    v = data["v(tankp)"] - data["v(tankn)"]
    rises = crossings(data["time"], v, 0.0, "rise")
    start = rises[rises < before - isf.period]
    if start.size == 0:
        raise MeasureError("no whole cycle before the first kick")
    theta = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    times = start[-1] + isf.period * theta / (2 * np.pi)
    points = np.stack([np.interp(times, data["time"], data["v(tankp)"]),
                       np.interp(times, data["time"], data["v(tankn)"])], axis=1)
    return theta, points


def oscillator_noise(isf, theta, points, held, gates, kvco, f_grid, tail_pushing, tail_current, core):
    """Free-running phase density of the oscillator by group, rad^2/Hz.

    Hajimiri and Lee's LTV form with h = Gamma / q_max in rad/C, for a device current i(t) = a(t) n(t):
      white:   S(f) = mean(h^2 S_white(t)) / (2 pi f)^2             (Gamma_rms)
      flicker: S(f) = mean(h a)^2 S_n(f) / (2 pi f)^2               (effective ISF dc, with the NMF)
    The held-node currents are differential (i_p - i_n), and a device's differential share is half.
    Slow noise of the tail moves the frequency through the amplitude and the tank's common mode
    as well, which the differential ISF misses, so it is taken from the measured pushing instead:
      tail:    S(f) = (tail_pushing)^2 S_tail(f) / f^2
    The varactor gates add frequency noise, S = sum (kvco/6)^2 S_gate / f^2, each gate taken as a
    sixth of the control gain.
    """
    h = isf(theta)
    white, flicker = {}, {}
    for index, devices in enumerate(held):
        for device, (white_density, flicker_density) in devices.items():
            group = group_of(device, core)
            if group == "fixture":
                continue
            white.setdefault(group, np.zeros(len(held)))[index] += white_density / 4
            if group != "tail":
                flicker.setdefault(device, (group, np.zeros(len(held))))[1][index] = np.sqrt(flicker_density / 4)

    omega = 2 * np.pi * f_grid
    spectra = {}
    for group, density in white.items():
        spectra[group] = np.mean(h ** 2 * density) / omega ** 2
    for device, (group, amplitude) in flicker.items():
        spectra[group] = spectra[group] + np.mean(h * amplitude) ** 2 * (FLICKER_AT / f_grid) / omega ** 2
    spectra["tail"] = spectra.get("tail", 0) + tail_pushing ** 2 * tail_current / f_grid ** 2
    gate_density = sum(gates) if gates else np.zeros_like(f_grid)
    spectra["varactor_bias"] = spectra.get("varactor_bias", 0) + (kvco / 6) ** 2 * gate_density / f_grid ** 2
    return {f"oscillator_{group}": Spectrum(f_grid, density, group) for group, density in spectra.items()}


def group_density(plot, f_grid, group, core):
    """Output noise density of one group of devices across a noise plot, on f_grid."""
    frequencies = plot.get("frequency")
    if frequencies is None:
        raise MeasureError("a noise plot has no frequency")
    density = np.zeros(frequencies.size)
    groups = {}
    for point, frequency in enumerate(frequencies):
        for device, (white, flicker) in device_noise(plot, frequency).items():
            if device not in groups:
                groups[device] = group_of(device, core)
            if groups[device] == group:
                density[point] += white + flicker
    if not np.any(density > 0):
        raise MeasureError(f"the noise plot shows nothing from the {group} devices")
    return Spectrum(frequencies, density, group)(f_grid)


def cycle_group_density(plots, f_grid, group, core):
    """Slow noise of one group of devices across the cycle, from a noise plot at each bias point, on f_grid.

    A device's slow noise is one source at every point of the cycle, so its amplitude at the output
    is averaged over the points before the devices are added in power. The held mid point alone
    left the tail in triode at ss_cold, with a third of its current and a quarter of its gm.
    """
    if not plots:
        raise MeasureError(f"no noise plots for the {group} devices")
    frequencies = plots[0].get("frequency")
    if frequencies is None:
        raise MeasureError("a noise plot has no frequency")
    for plot in plots[1:]:
        if plot.get("frequency") is None or plot["frequency"].shape != frequencies.shape \
                or not np.allclose(plot["frequency"], frequencies):
            raise MeasureError("the noise plots of the cycle have different frequencies")
    density = np.zeros(frequencies.size)
    groups = {}
    for point, frequency in enumerate(frequencies):
        amplitude = {}
        for plot in plots:
            for device, (white, flicker) in device_noise(plot, frequency).items():
                if device not in groups:
                    groups[device] = group_of(device, core)
                if groups[device] == group:
                    amplitude[device] = amplitude.get(device, 0.0) + np.sqrt(white + flicker) / len(plots)
        density[point] = sum(value ** 2 for value in amplitude.values())
    if not np.any(density > 0):
        raise MeasureError(f"the noise plots show nothing from the {group} devices")
    return Spectrum(frequencies, density, group)(f_grid)


# pump and filter

PUMP_LEVELS = {"idle": {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "preset": 0},
               "on": {"up": 1, "upb": 0, "dn": 1, "dnb": 0, "preset": 0}}
# in fractional mode the offset current flows at all times and only the up current switches
FRAC_PUMP_LEVELS = {"idle": PUMP_LEVELS["idle"],
                    "on": {"up": 1, "upb": 0, "dn": 0, "dnb": 1, "preset": 0}}


def write_pump_noise_deck(deck, run_dir, name, vlock, vctrl_load, frac=False):
    """Output noise of the pump and filter at the oscillator's control (vco_in) at the lock voltage, idle and with
    both currents on (the up current alone with frac), with the core's varactors on vco_in as the capacitance
    vctrl_load.

    The lock voltage is held at dc through 10 kH, which is open from the lowest offset up
    (0.2 % of C1's impedance at 10 kHz), so the noise sees the pump and filter alone. The fractional
    filter's C1 is three times larger, so it is held through 1 MH.
    """
    check_noise_cells(deck)
    vdd = deck.vdd
    states = FRAC_PUMP_LEVELS if frac else PUMP_LEVELS
    mode = "vdda" if frac else "0"
    lines = deck.preamble(name, 0, 0)
    lines += ["", "* pump state held by kit buffers"]
    for net, level in PUMP_LEVELS["idle"].items():
        lines.append(f"v{net} {net}_level 0 {vdd * level}")
        lines.append(f"xhold_{net} {net}_level 0 0 vlogic vlogic {net} sky130_fd_sc_hd__buf_2")
    lines += [
        ".nodeset " + " ".join(f"v({net})={vdd * level}" for net, level in PUMP_LEVELS["idle"].items()),
        "",
        "xbias vdda 0 pd ib_vco ib_div ib_cmp ib_cpamp icp_ref vmid bias",
        f"xcp vdda 0 up upb dn dnb icp_ref ib_cpamp vmid preset {mode} pd vctrl cp",
        f"xlpf vctrl vco_in {mode} vdda 0 lpf",
        "rib_vco ib_vco 0 8k",
        "rib_div ib_div 0 8k",
        "rib_cmp ib_cmp 0 8k",
        "cw_vctrl vctrl 0 15f",
        f"cvaractors vco_in 0 {vctrl_load:.4e}",
        "cw_vmid vmid 0 20f",
        "cw_icp_ref icp_ref 0 20f",
        "cw_ib_cpamp ib_cpamp 0 20f",
        "",
        f"vhold hold 0 dc {vlock:.5f}",
        f"lhold hold vctrl {'1e6' if frac else '1e4'}",
        "vnin nin 0 dc 0 ac 1",
        "rnin nin 0 1k",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
    ]
    for state, levels in states.items():
        lines += [f"alter v{net} dc={vdd * level}" for net, level in levels.items()]
        lines += ["noise v(vco_in) vnin dec 5 1e3 1e9 1", "setplot noise1", f"write {name}_{state}.raw",
                  "destroy all"]
    lines += [".endc", ".end"]
    path = Path(run_dir) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def pump_noise(idle, on, duty):
    """Open-loop noise voltage at vco_in of the pump and of the filter resistor, V^2/Hz.

    In lock both currents reach the filter only for the reset pulse, a fraction duty of the
    reference cycle, and are steered to the dummy node for the rest. White noise is weighted by
    the time in each state; slow (flicker) noise follows the same device in both states, so
    its amplitude is weighted instead.
    """
    frequencies = idle["frequency"]
    if on["frequency"].shape != frequencies.shape or not np.allclose(on["frequency"], frequencies):
        raise MeasureError("the two pump noise runs have different frequencies")
    pump = np.zeros(frequencies.size)
    resistor = np.zeros(frequencies.size)
    for point, frequency in enumerate(frequencies):
        quiet, active = device_noise(idle, frequency), device_noise(on, frequency)
        for device in quiet.keys() | active.keys():
            white_idle, flicker_idle = quiet.get(device, (0.0, 0.0))
            white_on, flicker_on = active.get(device, (0.0, 0.0))
            # the pump deck holds no vco_core
            group = group_of(device, {})
            if group == "filter_resistor":
                resistor[point] += white_idle + flicker_idle
            elif group in ("pump", "tail"):
                pump[point] += (duty * white_on + (1 - duty) * white_idle
                                + (duty * np.sqrt(flicker_on) + (1 - duty) * np.sqrt(flicker_idle)) ** 2)
    if not np.any(resistor > 0) or not np.any(pump > 0):
        raise MeasureError("the pump noise runs show no pump or no filter resistor")
    return {"pump": Spectrum(frequencies, pump, "pump"),
            "filter_resistor": Spectrum(frequencies, resistor, "filter_resistor")}


# detector and dividers

# kit-inverter stages that an edge crosses: detector, the ref inverter and both flip-flop
# paths (clock to q, about four, and two drivers each); dividers, cml2cmos (3), mmd from
# clk to fb (6: input inverter, clock gate, f1's two stages, the fb gate and its driver)
# and the fb buffer (2)
DETECTOR_STAGES = 13
DIVIDER_STAGES = 11


def write_edge_deck(deck, run_dir, name):
    """A kit inverter at its switching point for .noise, and the same one switching for its slope."""
    vdd = deck.vdd
    lines = deck.preamble(name, 0, 0)
    lines += [
        "",
        "* switching point: input on output, loaded by the next stage",
        "xbiased held 0 0 vddd vddd held sky130_fd_sc_hd__inv_1",
        "xbiased_load held 0 0 vddd vddd held_next sky130_fd_sc_hd__inv_1",
        "cw_held held 0 2f",
        "",
        "* the same stage switching, driven by a kit inverter from a 100 ps ramp",
        f"vramp ramp 0 pwl(0 0 0.2n 0 0.3n {vdd})",
        "xdrive ramp 0 0 vddd vddd driven sky130_fd_sc_hd__inv_1",
        "xstage driven 0 0 vddd vddd edge sky130_fd_sc_hd__inv_1",
        "xstage_load edge 0 0 vddd vddd edge_next sky130_fd_sc_hd__inv_1",
        "cw_edge edge 0 2f",
        "vnin nin 0 dc 0 ac 1",
        "rnin nin 0 1k",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "set wr_singlescale",
        "set wr_vecnames",
        "noise v(held) vnin dec 10 1e3 1e12 1",
        "setplot noise1",
        f"write {name}.raw",
        "destroy all",
        "tran 0.2p 0.7n 0 0.2p",
        f"wrdata {name}.txt v(edge)",
        ".endc",
        ".end",
    ]
    path = Path(run_dir) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def stage_jitter(plot, data, vdd):
    """Edge jitter of one stage: rms noise at its switching point over the slope there, s."""
    frequencies = plot.get("frequency")
    if frequencies is None or "onoise_spectrum" not in plot:
        raise MeasureError("the switching-point noise plot is incomplete")
    if plot["onoise_spectrum"][-1] ** 2 > 1e-3 * np.max(plot["onoise_spectrum"] ** 2):
        raise MeasureError("the switching-point noise has not rolled off by the top of its sweep")
    variance = np.trapezoid(plot["onoise_spectrum"] ** 2, frequencies)
    if "v(edge)" not in data:
        raise MeasureError("the slope run lacks v(edge)")
    t, v = data["time"], data["v(edge)"]
    rises = crossings(t, v, vdd / 2, "rise")
    if rises.size != 1:
        raise MeasureError(f"the slope run should rise once, found {rises.size}")
    slope = np.gradient(v, t)[np.searchsorted(t, rises[0])]
    if slope <= 0:
        raise MeasureError("the slope run's edge does not rise")
    return float(np.sqrt(variance) / slope)


def timing_noise(sigma, f_ref):
    """Phase density at the detector input of white edge jitter sigma (s rms) once per reference cycle."""
    return PowerLaw((2 * np.pi * f_ref) ** 2 * 2 * sigma ** 2 / f_ref)


# sources and jitter

@dataclass
class Sources:
    """Noise sources at one corner, each a density against offset frequency.

    oscillator: free-running phase density at the oscillator, rad^2/Hz
    control:    open-loop noise voltage at vco_in, V^2/Hz, turned into phase by kvco
    reference:  phase density at the detector input, rad^2/Hz
    """
    kvco: float
    oscillator: dict = field(default_factory=dict)
    control: dict = field(default_factory=dict)
    reference: dict = field(default_factory=dict)
    isf: Isf = None
    notes: dict = field(default_factory=dict)

    def free_running(self, f):
        """The oscillator's own phase density, all groups together, rad^2/Hz."""
        return sum(np.asarray(spectrum(f), dtype=float) for spectrum in self.oscillator.values())

    def names(self):
        names = [*self.oscillator, *self.control, *self.reference]
        if len(set(names)) != len(names):
            raise MeasureError(f"source names repeat: {names}")
        return names


@dataclass
class Jitter:
    """Closed-loop phase noise by source and its rms jitter over the band (an estimate)."""
    f: np.ndarray
    density: dict
    by_source: dict
    total_ps: float

    def table(self):
        """Columns f_hz, total, then every source; L(f) in dBc/Hz at the oscillator."""
        total = sum(self.density.values())
        return ["f_hz", "total", *self.density], np.column_stack(
            [self.f, dbc(total), *(dbc(np.maximum(d, 1e-300)) for d in self.density.values())])

    def save(self, path):
        names, table = self.table()
        header = ("estimate: closed-loop phase noise L(f) in dBc/Hz at the oscillator, by source\n"
                  + " ".join(names))
        np.savetxt(path, table, fmt="%.6e", header=header)

    def lines(self):
        rows = [f"{name:<26} {value:8.4f} ps rms" for name, value in
                sorted(self.by_source.items(), key=lambda item: -item[1])]
        return rows + [f"{'total (estimate)':<26} {self.total_ps:8.4f} ps rms"]


def jitter(sources, open_loop, f_ref=F_REF, n=DIVIDE, f_low=F_LOW, f_high=F_HIGH, points=2000):
    """Closed-loop phase noise of every source and its rms jitter from f_low to f_high.

    open_loop(f) is the loop gain G(j 2 pi f). The oscillator's own sources are shaped by
    1/(1+G), those at the detector input by N G/(1+G), and control-voltage noise by
    (kvco/f) / (1+G). Jitter is sqrt(integral of S) / (2 pi f_ref n).
    """
    if not (0 < f_low < f_high) or n <= 0 or f_ref <= 0:
        raise MeasureError("the band and the loop's frequencies must be positive and in order")
    f = np.geomspace(f_low, f_high, points)
    gain = np.asarray(open_loop(f), dtype=complex)
    if gain.shape != f.shape or not np.all(np.isfinite(gain)):
        raise MeasureError("open_loop(f) must give one finite complex gain per frequency")
    error = np.abs(1 / (1 + gain)) ** 2
    closed = np.abs(gain / (1 + gain)) ** 2
    sources.names()

    density = {}
    for name, spectrum in sources.oscillator.items():
        density[name] = _density(spectrum, f, name) * error
    for name, spectrum in sources.control.items():
        density[name] = _density(spectrum, f, name) * (sources.kvco / f) ** 2 * error
    for name, spectrum in sources.reference.items():
        density[name] = _density(spectrum, f, name) * n ** 2 * closed
    if not density:
        raise MeasureError("no noise sources to integrate")

    scale = 1e12 / (2 * np.pi * f_ref * n)
    by_source = {name: float(np.sqrt(np.trapezoid(d, f)) * scale) for name, d in density.items()}
    total = float(np.sqrt(np.trapezoid(sum(density.values()), f)) * scale)
    return Jitter(f=f, density=density, by_source=by_source, total_ps=total)


def _density(spectrum, f, name):
    values = np.asarray(spectrum(f), dtype=float)
    if values.shape != f.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError(f"source {name} gives a missing, negative or non-finite density")
    return values


F_GRID = np.geomspace(1e3, 1e9, 241)


def measure_sources(deck, run_dir, log=None, *, band, vctrl, kvco, amp, vctrl_load, f_ref=F_REF, n=DIVIDE,
                    pulse_width=0.3e-9, charge=KICK_CHARGE):
    """Runs the ISF transient and the .noise runs at the deck's corner; returns Sources.

    band, amp and vctrl set the tank at lock, kvco (Hz/V) is the measured gain there, vctrl_load (F) is the
    core's capacitance on vctrl there, and pulse_width is the pump's reset pulse in lock.
    """
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    log = log or (lambda message: print(message, file=sys.stderr, flush=True))
    if kvco <= 0 or not 0 < pulse_width * f_ref < 1:
        raise MeasureError("kvco must be positive and the reset pulse shorter than a reference cycle")
    core = core_groups(Path(deck.includes[1]).read_text())
    start = child_cpu()

    log(f"noise: ISF transient, {KICKS} kicks of {charge * 1e15:g} fC")
    isf, data, kicks = isf_run(deck, run_dir, band, amp, vctrl, charge, STEP_MARGIN * f_ref * n, log)
    log(f"noise: ISF rms {isf.rms:.4g} rad/C, dc {isf.dc:.4g} rad/C, fit residual {isf.residual_ps:.2g} ps")
    _, points = bias_points(data, isf, kicks[0])
    run_deck(write_tank_noise_deck(deck, run_dir, "tank_noise", band, amp, vctrl, points, 1 / isf.period), log)
    run_deck(write_pump_noise_deck(deck, run_dir, "pump_noise", vctrl, vctrl_load), log)
    run_deck(write_edge_deck(deck, run_dir, "edge_noise"), log)

    sources = sources_from_runs(run_dir, kicks, charge, kvco, deck.vdd, core, f_ref, pulse_width)
    sources.notes["cpu_s"] = child_cpu() - start
    log(f"noise: sources measured in {sources.notes['cpu_s']:.0f} s of ngspice")
    return sources


def sources_from_runs(run_dir, kicks, charge, kvco, vdd, core, f_ref=F_REF, pulse_width=0.3e-9):
    """Sources from the files that measure_sources' runs left in run_dir; core is core_groups' map."""
    run_dir = Path(run_dir)
    data = read_wrdata(run_dir / "isf.txt")
    if "v(tankp)" not in data or "v(tankn)" not in data:
        raise MeasureError("isf.txt lacks the tank nodes")
    isf = extract_isf(data["time"], data["v(tankp)"] - data["v(tankn)"], kicks, np.full(len(kicks), charge))
    theta, points = bias_points(data, isf, kicks[0])

    held = []
    for index in range(len(points)):
        plot = _only_plot(run_dir / f"tank_noise_{index:02d}.raw")
        white = device_noise(plot, plot["frequency"].max())
        flicker = device_noise(plot, FLICKER_AT)
        held.append({device: (density, flicker.get(device, (0.0, 0.0))[1]) for device, (density, _) in white.items()})
    gates = [group_density(_only_plot(run_dir / f"tank_noise_{node}.raw"), F_GRID, "varactor_bias", core)
             for node in VARACTOR_GATES]
    tail_current = cycle_group_density([_only_plot(run_dir / f"tank_noise_cm_{index:02d}.raw")
                                        for index in range(len(points))], F_GRID, "tail", core)
    tail_pushing = pushing(data["time"], data["v(tankp)"] - data["v(tankn)"], push_time(kicks),
                           PUSH_CURRENT)
    oscillator = oscillator_noise(isf, theta, points, held, gates, kvco, F_GRID, tail_pushing, tail_current,
                                  core)

    control = pump_noise(_only_plot(run_dir / "pump_noise_idle.raw"), _only_plot(run_dir / "pump_noise_on.raw"),
                         pulse_width * f_ref)

    sigma = stage_jitter(_only_plot(run_dir / "edge_noise.raw"), read_wrdata(run_dir / "edge_noise.txt"), vdd)
    reference = {"reference": reference_noise(),
                 "detector": timing_noise(sigma * np.sqrt(DETECTOR_STAGES), f_ref),
                 "dividers": timing_noise(sigma * np.sqrt(DIVIDER_STAGES), f_ref)}

    tail_spectrum = Spectrum(F_GRID, tail_current, "tail")
    notes = {"isf_rms": isf.rms, "isf_dc": isf.dc, "f_osc": 1 / isf.period, "stage_jitter_s": sigma,
             "tail_pushing": tail_pushing, "tail_noise_10khz": float(np.sqrt(tail_spectrum(1e4))),
             "tail_noise_1mhz": float(np.sqrt(tail_spectrum(1e6)))}
    return Sources(kvco=kvco, oscillator=oscillator, control=control, reference=reference, isf=isf, notes=notes)


def fractional_sources(sources, deck, run_dir, log=None, *, vctrl, kvco, vctrl_load, duty):
    """The integer mode's sources with the pump and filter measured in fractional mode at vctrl, where the up
    current flows a fraction duty of the cycle, and the oscillator's gain kvco there."""
    if not 0 < duty < 1:
        raise MeasureError("the fractional pump's duty must lie between 0 and 1")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    log = log or (lambda message: print(message, file=sys.stderr, flush=True))
    run_deck(write_pump_noise_deck(deck, run_dir, "frac_pump_noise", vctrl, vctrl_load, frac=True), log)
    control = pump_noise(_only_plot(run_dir / "frac_pump_noise_idle.raw"),
                         _only_plot(run_dir / "frac_pump_noise_on.raw"), duty)
    return Sources(kvco=kvco, oscillator=dict(sources.oscillator), control=control,
                   reference=dict(sources.reference), isf=sources.isf, notes=dict(sources.notes))


def _only_plot(path):
    plots = read_raw(path)
    if len(plots) != 1:
        raise MeasureError(f"{path} should hold one plot, not {len(plots)}")
    return plots[0]


def linearity(deck, run_dir, band, vctrl, amp, f_guess=STEP_MARGIN * F_REF * DIVIDE, log=None,
              charges=(KICK_CHARGE, KICK_CHARGE / 2)):
    """Largest difference of the ISF fits at two kick sizes, as a fraction of the ISF's rms."""
    log = log or (lambda message: print(message, file=sys.stderr, flush=True))
    fits = [isf_run(deck, Path(run_dir).resolve(), band, amp, vctrl, charge, f_guess, log,
                    name=f"isf_{charge * 1e15:g}fC")[0] for charge in charges]
    theta = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    difference = np.max(np.abs(fits[0](theta) - fits[1](theta)))
    return float(difference / fits[0].rms), fits


def main(argv=None):
    import argparse

    from ventankpll.loopdeck import Deck

    parser = argparse.ArgumentParser(description="phase-noise and jitter estimate of the loop at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--kvco", type=float, required=True, help="Hz/V at the lock voltage")
    parser.add_argument("--amp", type=int, required=True, help="amp code, as the trim lands at the corner")
    parser.add_argument("--vctrl-load-pf", type=float, default=None,
                        help="the core's capacitance on vctrl at lock, as the model bench measures it")
    parser.add_argument("--out", required=True)
    parser.add_argument("--linearity", action="store_true", help="only compare the ISF at two kick sizes")
    arguments = parser.parse_args(argv)
    if not arguments.linearity and arguments.vctrl_load_pf is None:
        parser.error("--vctrl-load-pf is needed for the noise sources")

    run_dir = Path(arguments.out).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = Deck(run_dir, (), arguments.corner)
    start = own_cpu()
    if arguments.linearity:
        spread, fits = linearity(deck, run_dir, arguments.band, arguments.vctrl, arguments.amp)
        for fit, charge in zip(fits, (KICK_CHARGE, KICK_CHARGE / 2)):
            print(f"isf_rms_{charge * 1e15:g}fC = {fit.rms:.6g}")
            print(f"isf_dc_{charge * 1e15:g}fC = {fit.dc:.6g}")
        print(f"isf_difference_fraction = {spread:.5f}")
    else:
        sources = measure_sources(deck, run_dir, band=arguments.band, vctrl=arguments.vctrl, kvco=arguments.kvco,
                                  amp=arguments.amp, vctrl_load=arguments.vctrl_load_pf * 1e-12)
        # the plan's loop with the measured gain, until the model's own loop is used
        result = jitter(sources, nominal_open_loop(kvco=arguments.kvco))
        result.save(run_dir / "phase_noise.txt")
        for line in result.lines():
            print(line, file=sys.stderr)
        print(f"oscillator_1mhz_dbc_estimate = {dbc(sources.free_running(1e6)):.2f}")
        print(f"tail_pushing_mhz_per_ma = {sources.notes['tail_pushing'] / 1e9:.3f}")
        print(f"tail_noise_10khz_pa_rthz = {sources.notes['tail_noise_10khz'] * 1e12:.1f}")
        print(f"tail_noise_1mhz_pa_rthz = {sources.notes['tail_noise_1mhz'] * 1e12:.1f}")
        for name, value in result.by_source.items():
            print(f"jitter_{name}_ps_estimate = {value:.4f}")
        print(f"jitter_ps_estimate = {result.total_ps:.4f}")
    print(f"cpu_s = {own_cpu() - start:.1f}")


if __name__ == "__main__":
    main()

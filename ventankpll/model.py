"""Edge-by-edge model of the loop, its linear approximation, and the plant that the logic's bench drives.

Between edges the pump current is held for a sub-step (at most PULSE_STEP while up or dn is high, IDLE_STEP
otherwise) and the R-C1-C2 network is advanced by the exact solution for a constant current.  The
oscillator's phase over a sub-step is the integral of the tuning law along that exact vctrl(t), taken by
three-point Gauss-Legendre quadrature, and divider edges are placed by Newton iteration on it.  The pump's
switching charges beyond its DC curves enter vctrl at once, at each reset and one recovery delay later.
"""

import bisect
import heapq
import json
import math
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

BAND_BITS = 5
BAND_TOP = (1 << BAND_BITS) - 1
PULSE_STEP = 0.2e-9
IDLE_STEP = 2.5e-9
DIVIDER_STEP = 8
PHASE_TOLERANCE = 1e-9
GAUSS = ((0.5 - math.sqrt(15) / 10, 5 / 18), (0.5, 8 / 18), (0.5 + math.sqrt(15) / 10, 5 / 18))
ARRAYS = ("vctrl_points", "up_current", "down_current", "both_current", "bit_capacitance")


class ModelError(RuntimeError):
    pass


@dataclass(kw_only=True)
class Parameters:
    # reference and division
    f_ref: float = 100e6
    n: int = 32
    vdd: float = 1.8

    # pump, currents into the filter against vctrl
    vctrl_points: np.ndarray
    up_current: np.ndarray
    down_current: np.ndarray
    both_current: np.ndarray | None = None
    leakage: float

    # filter
    r: float
    c1: float
    c2: float
    vmid: float

    # oscillator: f = scale / (2 pi sqrt(L (C_fixed + C_bank(code) + C_var(v)))), differential L and C
    inductance: float = 2e-9
    fixed_capacitance: float
    bit_capacitance: np.ndarray
    varactor_span: float
    varactor_center: float
    varactor_width: float
    frequency_scale: float = 1.0

    # detector and dividers
    reset_overlap: float
    detector_delay: float
    divider_delay: float
    wide_threshold: float = 1e-9

    # charge into the filter beyond the pulse that the pump curves give (switching and path skew): at each reset,
    # and as the pump's inner nodes recover after it
    reset_charge: float = 0.0
    recovery_charge: float = 0.0
    recovery_delay: float = 1e-9

    # amplitude
    amp_ok_code: int = 6
    amp_settle: float = 200e-9

    # fractional mode: pump as a share of the integer current, offset sink as a share of the up current,
    # filter with its third pole (R3 from vctrl into C3 at the oscillator) and the detector's threshold.
    # Filter values are the lpf cell's AC fit at tt with 0.9 pF of varactors on vco_in, C2 with 0.07 pF of
    # pump drains, and the pump shares its integer V/R reference (doc/failures/frac-third-pole-loading.md).
    frac_pump_share: float = 0.6
    frac_offset: float = 0.15
    frac_r: float = 37.1e3
    frac_c1: float = 40.1e-12
    frac_c2: float = 0.744e-12
    frac_r3: float = 24.4e3
    frac_c3: float = 1.19e-12
    frac_wide_threshold: float = 4e-9

    def __post_init__(self):
        for name in ARRAYS:
            value = getattr(self, name)
            if value is not None:
                setattr(self, name, np.asarray(value, dtype=float))
        if self.both_current is None:
            self.both_current = self.up_current - self.down_current
        points = self.vctrl_points
        if points.ndim != 1 or points.size < 2 or np.any(np.diff(points) <= 0):
            raise ModelError("vctrl_points must be at least two ascending voltages")
        for name in ("up_current", "down_current", "both_current"):
            if getattr(self, name).shape != points.shape:
                raise ModelError(f"{name} has {getattr(self, name).size} points, vctrl_points {points.size}")
        if np.any(self.up_current < 0) or np.any(self.down_current < 0):
            raise ModelError("up_current and down_current are magnitudes and must not be negative")
        if self.bit_capacitance.shape != (BAND_BITS,):
            raise ModelError(f"bit_capacitance needs {BAND_BITS} values")
        for name in ("r", "c1", "c2", "inductance", "varactor_width", "f_ref", "frequency_scale", "recovery_delay",
                     "frac_pump_share", "frac_r", "frac_c1", "frac_c2", "frac_r3", "frac_c3", "frac_wide_threshold"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive")
        if not 0 <= self.frac_offset < 1:
            raise ModelError("frac_offset is a share of the up current, from 0 to below 1")

    # oscillator

    def band_capacitance(self, band):
        if not 0 <= band <= BAND_TOP:
            raise ModelError(f"band {band} outside 0 to {BAND_TOP}")
        bank = sum(c for bit, c in enumerate(self.bit_capacitance) if not (band >> bit) & 1)
        return self.fixed_capacitance + bank

    def varactor_capacitance(self, vctrl):
        return -self.varactor_span * np.tanh((vctrl - self.varactor_center) / self.varactor_width)

    def band_frequency(self, band, vctrl):
        vctrl = np.clip(vctrl, 0.0, self.vdd)
        total = self.band_capacitance(band) + self.varactor_capacitance(vctrl)
        result = self.frequency_scale / (2 * np.pi * np.sqrt(self.inductance * total))
        return float(result) if np.ndim(result) == 0 else result

    def kvco(self, band, vctrl):
        """Slope of the band's tuning law in Hz/V."""
        total = self.band_capacitance(band) + self.varactor_capacitance(vctrl)
        slope = self.varactor_span / self.varactor_width / np.cosh((vctrl - self.varactor_center)
                                                                   / self.varactor_width) ** 2
        return float(self.band_frequency(band, vctrl) * slope / (2 * total))

    def lock_voltage(self, band, target=None):
        """vctrl at which the band gives target (n times f_ref unless given), or None when the band cannot reach
        it."""
        target = self.n * self.f_ref if target is None else target

        def error(v):
            return self.band_frequency(band, v) - target

        if error(0.0) > 0 or error(self.vdd) < 0:
            return None
        return brentq(error, 0.0, self.vdd, xtol=1e-9)

    # pump

    def pump_current(self, vctrl, up, dn):
        """Current into the filter at vctrl with the detector's outputs as given (leakage when idle)."""
        if up and dn:
            curve = self.both_current
        elif up:
            curve = self.up_current
        elif dn:
            curve = -self.down_current
        else:
            return self.leakage
        return float(np.interp(vctrl, self.vctrl_points, curve))

    def reset_time(self, phase_error):
        """Reset after the reference edge in a cycle held at phase_error (feedback minus reference)."""
        return self.detector_delay + max(phase_error, 0.0) + self.reset_overlap

    def cycle_charge(self, vctrl, phase_error):
        """Charge into the filter over one reference period held at vctrl and phase_error: one source alone for
        the offset, both for the reset overlap, then idle."""
        alone = abs(phase_error)
        single = self.pump_current(vctrl, phase_error > 0, phase_error < 0)
        idle = 1 / self.f_ref - alone - self.reset_overlap
        return (single * alone + self.pump_current(vctrl, True, True) * self.reset_overlap + self.leakage * idle
                + self.reset_charge + self.recovery_charge)

    def cycle_moment(self, vctrl, phase_error):
        """First moment of that charge about the reference edge, over the period centred on it."""
        start = self.detector_delay + min(phase_error, 0.0)
        reset = self.reset_time(phase_error)
        alone = abs(phase_error)
        single = self.pump_current(vctrl, phase_error > 0, phase_error < 0)
        both = self.pump_current(vctrl, True, True)
        return (single * alone * (start + alone / 2) + both * self.reset_overlap * (reset - self.reset_overlap / 2)
                - self.leakage * (reset - start) * (start + reset) / 2
                + self.reset_charge * reset + self.recovery_charge * (reset + self.recovery_delay))

    # storage

    @classmethod
    def nominal(cls, **changes):
        """The plan's typical values: 100 uA, 32 kOhm, 14.3 pF, 0.95 pF, 80 MHz/V near vmid, band 16 at 3.2 GHz."""
        vdd = changes.get("vdd", 1.8)
        points = np.linspace(0.0, vdd, 37)
        knee = 0.15
        icp = 100e-6
        width = 1.0
        span = 80e6 * 2 * 1.2368e-12 / 3.2e9 * width
        unit = 13.9e-15
        total = 1 / (2e-9 * (2 * np.pi * 3.2e9) ** 2)
        values = dict(
            vdd=vdd,
            vctrl_points=points,
            up_current=icp * (1 - np.exp(-(vdd - points) / knee)),
            down_current=icp * (1 - np.exp(-points / knee)),
            leakage=0.0,
            r=32e3, c1=14.3e-12, c2=0.95e-12,
            vmid=vdd / 2,
            fixed_capacitance=total - 15 * unit,
            bit_capacitance=unit * np.array([1, 2, 4, 8, 16], dtype=float),
            varactor_span=span,
            varactor_center=vdd / 2,
            varactor_width=width,
            reset_overlap=0.3e-9,
            detector_delay=0.15e-9,
            divider_delay=0.2e-9,
        )
        values.update(changes)
        if "both_current" not in changes:
            values["both_current"] = None
        return cls(**values)

    def to_dict(self):
        result = {}
        for item in fields(self):
            value = getattr(self, item.name)
            result[item.name] = value.tolist() if isinstance(value, np.ndarray) else value
        return result

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def from_dict(cls, values):
        known = {item.name for item in fields(cls)}
        unknown = set(values) - known
        if unknown:
            raise ModelError(f"unknown parameters {', '.join(sorted(unknown))}")
        return cls(**values)

    @classmethod
    def from_json(cls, path):
        try:
            values = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as failure:
            raise ModelError(f"cannot read parameters from {path}: {failure}") from failure
        if not isinstance(values, dict):
            raise ModelError(f"{path} holds no parameter table")
        try:
            return cls.from_dict(values)
        except TypeError as failure:
            raise ModelError(f"{path}: {failure}") from failure


def filter_step(r, c1, c2, c1_voltage, vctrl, current, seconds):
    """C1 and C2 (vctrl) voltages after a constant current into vctrl: the charge grows linearly and the
    difference across R relaxes to current * R * C1 / (C1 + C2) with tau = R C1 C2 / (C1 + C2)."""
    total = c1 + c2
    tau = r * c1 * c2 / total
    settled = current * r * c1 / total
    difference = settled + (vctrl - c1_voltage - settled) * math.exp(-seconds / tau)
    charge = c1 * c1_voltage + c2 * vctrl + current * seconds
    return (charge - c2 * difference) / total, (charge + c1 * difference) / total


class ThirdOrderFilter:
    """The fractional filter, R in series with C1 and C2 at vctrl, then R3 into C3 at the oscillator's input,
    kept in its modes: one mode holds the total charge and ramps with the current, and the other two relax
    with their own rates, so a constant current has an exact solution. Node order: C1, vctrl, oscillator."""

    def __init__(self, r, c1, c2, r3, c3):
        matrix = np.array([
            [-1 / (r * c1), 1 / (r * c1), 0.0],
            [1 / (r * c2), -(1 / r + 1 / r3) / c2, 1 / (r3 * c2)],
            [0.0, 1 / (r3 * c3), -1 / (r3 * c3)],
        ])
        rates, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(rates.imag)) > 0 or np.max(np.abs(vectors.imag)) > 0:
            raise ModelError("the fractional filter has complex modes")
        rates, vectors = rates.real.copy(), vectors.real.copy()
        # the charge mode is exactly zero with every node at one voltage
        held = int(np.argmin(np.abs(rates)))
        rates[held] = 0.0
        vectors[:, held] = 1.0
        inverse = np.linalg.inv(vectors)
        self.held = held
        self.rates = rates.tolist()
        self.vectors = vectors.tolist()
        self.inverse = inverse.tolist()
        self.drive = (inverse[:, 1] / c2).tolist()
        self.c1, self.c2, self.c3 = c1, c2, c3
        self.c1_tau = r * c1
        self.c3_tau = r3 * c3

    def modes(self, nodes):
        return [sum(row[k] * nodes[k] for k in range(3)) for row in self.inverse]

    def node(self, modes, index):
        row = self.vectors[index]
        return row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2]

    def nodes(self, modes):
        return [self.node(modes, index) for index in range(3)]

    def after(self, modes, current, s):
        """Modes s seconds on with current held into vctrl."""
        result = []
        for k in range(3):
            rate, gain = self.rates[k], self.drive[k] * current
            if k == self.held:
                result.append(modes[k] + gain * s)
            else:
                settled = -gain / rate
                result.append(settled + (modes[k] - settled) * math.exp(rate * s))
        return result


class _Core:
    """Detector, pump, filter, oscillator and dividers, advanced event by event."""

    def __init__(self, parameters, band, vctrl, c1_voltage, phase):
        p = self.p = parameters
        self.total = p.c1 + p.c2
        self.tau = p.r * p.c1 * p.c2 / self.total
        self.gain = p.r * p.c1 / self.total
        self.preset_tau = p.r * p.c1
        self.points = p.vctrl_points.tolist()
        self.curves = {
            (True, False): p.up_current.tolist(),
            (False, True): (-p.down_current).tolist(),
            (True, True): p.both_current.tolist(),
        }
        c1_voltage = vctrl if c1_voltage is None else c1_voltage
        self.charge = p.c1 * c1_voltage + p.c2 * vctrl
        self.difference = vctrl - c1_voltage
        self.time = 0.0
        self.phase = phase
        self.threshold = (math.floor(phase / DIVIDER_STEP) + 1) * DIVIDER_STEP
        self.running = True
        self.preset = False
        self.up = self.dn = False
        self.up_since = self.dn_since = 0.0
        self.resetting = False
        self.widest = 0.0
        self.events = []
        self.sequence = 0
        self.generation = 0
        self.outputs = []
        self.ref_edges = []
        self.fb_edges = []
        self.last_ref = None
        self.phase_error = 0.0
        self.max_step = None
        self.trace = None
        self.amp_generation = 0
        # fractional mode: third-order filter, offset pump and a divider that follows ratio
        self.fractional = False
        self.frac_filter = None
        self.frac_curves = None
        self.frac_modes = None
        self.follow_ratio = False
        self.ratio = self.ratio_next = 16
        self.quarter = 0
        self.pause_on_feedback = False
        self.paused = False
        self.set_band(band)

    # state

    @property
    def vctrl(self):
        if self.fractional:
            return self.frac_filter.node(self.frac_modes, 1)
        return (self.charge + self.p.c1 * self.difference) / self.total

    @property
    def c1_voltage(self):
        if self.fractional:
            return self.frac_filter.node(self.frac_modes, 0)
        return (self.charge - self.p.c2 * self.difference) / self.total

    @property
    def tuning(self):
        """Voltage at the oscillator's input: vctrl, or C3 behind the third pole in fractional mode."""
        if self.fractional:
            return self.frac_filter.node(self.frac_modes, 2)
        return self.vctrl

    def set_fractional(self, on):
        """Switches the pump and filter between the modes, keeping C1 and vctrl; C3 starts at vctrl."""
        if on == self.fractional:
            return
        p = self.p
        c1_voltage, vctrl = self.c1_voltage, self.vctrl
        if on:
            if self.frac_filter is None:
                self.frac_filter = ThirdOrderFilter(p.frac_r, p.frac_c1, p.frac_c2, p.frac_r3, p.frac_c3)
                scale = p.frac_pump_share
                offset = p.frac_offset * scale * p.up_current
                self.frac_curves = {
                    (False, False): (p.leakage - offset).tolist(),
                    (True, False): (scale * p.up_current - offset).tolist(),
                    (False, True): (-scale * p.down_current - offset).tolist(),
                    (True, True): (scale * p.both_current - offset).tolist(),
                }
            self.frac_modes = self.frac_filter.modes([c1_voltage, vctrl, vctrl])
        else:
            self.charge = p.c1 * c1_voltage + p.c2 * vctrl
            self.difference = vctrl - c1_voltage
        self.fractional = on

    def hold_at_vmid(self):
        """Preset: the pump's amplifier takes vctrl to vmid at once."""
        p = self.p
        if self.fractional:
            nodes = self.frac_filter.nodes(self.frac_modes)
            self.frac_modes = self.frac_filter.modes([nodes[0], p.vmid, nodes[2]])
        else:
            self.charge = p.c1 * self.c1_voltage + p.c2 * p.vmid
            self.difference = p.vmid - self.c1_voltage

    def set_band(self, band):
        p = self.p
        self.band = band
        self.band_total = p.band_capacitance(band)
        self.frequency_factor = p.frequency_scale / (2 * math.pi * math.sqrt(p.inductance))

    def frequency_at(self, v):
        p = self.p
        v = min(max(v, 0.0), p.vdd)
        total = self.band_total - p.varactor_span * math.tanh((v - p.varactor_center) / p.varactor_width)
        return self.frequency_factor / math.sqrt(total)

    @property
    def frequency(self):
        return self.frequency_at(self.tuning) if self.running else 0.0

    def current(self):
        if self.preset:
            return 0.0
        if self.fractional:
            curve = self.frac_curves[(self.up, self.dn)]
        elif not (self.up or self.dn):
            return self.p.leakage
        else:
            curve = self.curves[(self.up, self.dn)]
        points = self.points
        v = self.vctrl
        if v <= points[0]:
            return curve[0]
        if v >= points[-1]:
            return curve[-1]
        k = bisect.bisect_right(points, v) - 1
        share = (v - points[k]) / (points[k + 1] - points[k])
        return curve[k] + share * (curve[k + 1] - curve[k])

    def vctrl_after(self, current, s):
        """Oscillator input s seconds on with the current held (exact for either filter): vctrl in integer mode,
        C3 in fractional mode."""
        if self.fractional:
            return self.fractional_tuning_after(current, s)
        if self.preset:
            return self.p.vmid
        settled = current * self.gain
        difference = settled + (self.difference - settled) * math.exp(-s / self.tau)
        return (self.charge + current * s + self.p.c1 * difference) / self.total

    def fractional_tuning_after(self, current, s):
        f = self.frac_filter
        if self.preset:
            vmid = self.p.vmid
            return vmid + (f.node(self.frac_modes, 2) - vmid) * math.exp(-s / f.c3_tau)
        return f.node(f.after(self.frac_modes, current, s), 2)

    def phase_gain(self, current, s):
        total = 0.0
        for node, weight in GAUSS:
            total += weight * self.frequency_at(self.vctrl_after(current, node * s))
        return total * s

    def move(self, current, s):
        p = self.p
        if self.fractional:
            self.fractional_move(current, s)
        elif self.preset:
            c1_voltage = p.vmid + (self.c1_voltage - p.vmid) * math.exp(-s / self.preset_tau)
            self.difference = p.vmid - c1_voltage
            self.charge = p.c1 * c1_voltage + p.c2 * p.vmid
        else:
            settled = current * self.gain
            self.difference = settled + (self.difference - settled) * math.exp(-s / self.tau)
            self.charge += current * s
            v = self.vctrl
            if v > p.vdd or v < 0.0:
                rail = p.vdd if v > p.vdd else 0.0
                c1_voltage = self.c1_voltage
                self.difference = rail - c1_voltage
                self.charge = p.c1 * c1_voltage + p.c2 * rail
        self.time += s
        if self.trace is not None:
            self.trace.append((self.time, self.vctrl))

    def fractional_move(self, current, s):
        p = self.p
        f = self.frac_filter
        if self.preset:
            c1_voltage, _, tuning = f.nodes(self.frac_modes)
            c1_voltage = p.vmid + (c1_voltage - p.vmid) * math.exp(-s / f.c1_tau)
            tuning = p.vmid + (tuning - p.vmid) * math.exp(-s / f.c3_tau)
            self.frac_modes = f.modes([c1_voltage, p.vmid, tuning])
            return
        self.frac_modes = f.after(self.frac_modes, current, s)
        v = self.vctrl
        if v > p.vdd or v < 0.0:
            c1_voltage, _, tuning = f.nodes(self.frac_modes)
            self.frac_modes = f.modes([c1_voltage, p.vdd if v > p.vdd else 0.0, tuning])

    def inject(self, charge):
        """A charge into vctrl at once: C2 takes it all and C1 is left as it was."""
        if self.fractional:
            self.frac_modes = [mode + gain * charge for mode, gain in zip(self.frac_modes, self.frac_filter.drive)]
            return
        self.charge += charge
        self.difference += charge / self.p.c2

    # events

    def schedule(self, time, kind, value=None):
        self.sequence += 1
        heapq.heappush(self.events, (time, self.sequence, kind, value))

    def advance(self, stop):
        while True:
            if self.events and self.events[0][0] <= self.time:
                _, _, kind, value = heapq.heappop(self.events)
                self.handle(kind, value)
                if self.paused:
                    return
                continue
            target = min(stop, self.events[0][0]) if self.events else stop
            if target <= self.time:
                return
            self.step(target)

    def step(self, target):
        pulsing = (self.up or self.dn) and not self.preset
        limit = PULSE_STEP if pulsing else IDLE_STEP
        if self.max_step is not None:
            limit = min(limit, self.max_step)
        s = min(target - self.time, limit)
        current = self.current()
        if not self.running:
            self.move(current, s)
            return
        gain = self.phase_gain(current, s)
        if self.phase + gain < self.threshold:
            self.move(current, s)
            self.phase += gain
            return

        # divider edge inside the sub-step: Newton on the phase integral
        need = self.threshold - self.phase
        guess = min(s, need / self.frequency_at(self.tuning))
        for _ in range(8):
            miss = self.phase_gain(current, guess) - need
            if abs(miss) < PHASE_TOLERANCE:
                break
            guess = min(s, max(0.0, guess - miss / self.frequency_at(self.vctrl_after(current, guess))))
        self.move(current, guess)
        self.phase = self.threshold
        if self.follow_ratio:
            self.ratio_edge()
        else:
            self.divider_edge(self.threshold // DIVIDER_STEP)
            self.threshold += DIVIDER_STEP

    def ratio_edge(self):
        """Divider edge of a feedback period of 2 ratio oscillator cycles, in quarters at ratio // 2 and the
        rest. The ratio is loaded at the feedback's rising edge for the whole period, which makes it the value
        that the logic gave on the rising edge before."""
        quarter = self.quarter
        if quarter == 0:
            self.ratio = self.ratio_next
        half = self.ratio // 2
        self.divider_edge(quarter)
        self.threshold += half if quarter % 2 == 0 else self.ratio - half
        self.quarter = (quarter + 1) % 4

    def follow(self):
        """Lets the divider follow ratio from the next edge on, in step with the fixed division."""
        if not self.follow_ratio:
            self.quarter = int(self.threshold // DIVIDER_STEP) % 4
            self.follow_ratio = True

    def divider_edge(self, count):
        edge = self.time + self.p.divider_delay
        quarter = count % 4
        self.schedule(edge, "cnt_clk", (self.generation, 1 if count % 2 == 0 else 0))
        if quarter in (0, 2):
            self.schedule(edge, "fb_clk", (self.generation, 1 if quarter == 0 else 0))

    def handle(self, kind, value):
        p = self.p
        if kind in ("fb_clk", "cnt_clk"):
            generation, level = value
            if generation != self.generation:
                return
            self.outputs.append((self.time, kind, level))
            if kind == "fb_clk" and level:
                self.paused = self.pause_on_feedback
                self.fb_edges.append(self.time)
                self.schedule(self.time + p.detector_delay, "dn")
                if self.last_ref is not None:
                    late = self.time - self.last_ref
                    early = late - 1 / p.f_ref
                    self.phase_error = late if abs(late) <= abs(early) else early
        elif kind == "ref":
            self.ref_edges.append(self.time)
            self.last_ref = self.time
            self.schedule(self.time + p.detector_delay, "up")
        elif kind in ("up", "dn"):
            if not self.running or self.resetting:
                return
            if kind == "up" and not self.up:
                self.up, self.up_since = True, self.time
            elif kind == "dn" and not self.dn:
                self.dn, self.dn_since = True, self.time
            if self.up and self.dn:
                self.resetting = True
                self.schedule(self.time + p.reset_overlap, "reset")
        elif kind == "reset":
            self.widest = max(self.widest, self.time - self.up_since, self.time - self.dn_since)
            self.up = self.dn = self.resetting = False
            if not self.preset:
                self.inject(p.reset_charge)
                if p.recovery_charge:
                    self.schedule(self.time + p.recovery_delay, "recovery")
        elif kind == "recovery":
            if not self.preset:
                self.inject(p.recovery_charge)
        elif kind == "amp_ok":
            generation, level = value
            if generation == self.amp_generation:
                self.outputs.append((self.time, "amp_ok", level))

    def open_pulse(self):
        """Longest time up or dn has been high, counting a pulse still open."""
        widest = self.widest
        if self.up:
            widest = max(widest, self.time - self.up_since)
        if self.dn:
            widest = max(widest, self.time - self.dn_since)
        return widest

    def stop_oscillator(self):
        self.running = False
        self.generation += 1
        self.up = self.dn = self.resetting = False
        self.events = [event for event in self.events if event[2] not in ("reset", "recovery", "up", "dn")]
        heapq.heapify(self.events)

    def start_oscillator(self, phase):
        self.running = True
        self.phase = phase
        self.threshold = DIVIDER_STEP
        self.quarter = 1
        self.ratio = 16


def idle_phase(core, window):
    """Oscillator phase travelled over window from now with the pump idle, along the filter's own path."""
    steps = max(1, math.ceil(window / IDLE_STEP))
    current = core.current()
    travelled = 0.0
    for k in range(steps):
        start, stop = window * k / steps, window * (k + 1) / steps
        for node, weight in GAUSS:
            travelled += weight * core.frequency_at(core.vctrl_after(current, start + node * (stop - start))) \
                * (stop - start)
    return travelled


def nearest_errors(core, start, cycles):
    """Feedback minus reference for the reference edges from index start on, each against its nearest feedback
    edge."""
    ref = np.array(core.ref_edges[start:start + cycles])
    fb = np.array(core.fb_edges)
    if fb.size == 0:
        raise ModelError("the model gave no feedback edge")
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late, early = fb[after] - ref, fb[before] - ref
    return np.where(np.abs(early) <= np.abs(late), early, late)


class Loop:
    """edge-by-edge closed loop: detector pulse, pump charge, exact R-C1-C2 update between edges, oscillator phase

    Time 0 is midway between feedback edges: the first feedback edge reaches the detector half a reference
    period later, and the reference edges run phase_error ahead of it (feedback minus reference).
    """

    def __init__(self, parameters, band, vctrl, c1_voltage=None, phase_error=0.0):
        p = self.parameters = parameters
        period = 1 / p.f_ref
        self.core = _Core(p, band, vctrl, c1_voltage, 0.0)
        first_fb = period / 2
        first_ref = first_fb - phase_error
        if first_ref < 0:
            first_ref += period
        # phase that brings the first feedback edge to first_fb, integrated along the idle filter's path
        core = self.core
        travelled = idle_phase(core, first_fb - p.divider_delay)
        if travelled >= p.n:
            raise ModelError("the start phase would need more than one feedback cycle")
        core.phase = -travelled
        core.threshold = (math.floor(core.phase / DIVIDER_STEP) + 1) * DIVIDER_STEP
        self.next_ref = first_ref
        self.cycles = 0

    def run(self, cycles):
        """Phase error (feedback minus reference at the detector, s) of each of the next reference cycles."""
        period = 1 / self.parameters.f_ref
        core = self.core
        start = len(core.ref_edges)
        for _ in range(cycles):
            core.schedule(self.next_ref, "ref")
            self.next_ref += period
            core.advance(self.next_ref - period / 2)
        core.advance(self.next_ref)
        self.cycles += cycles
        return nearest_errors(core, start, cycles)

    @property
    def vctrl(self):
        return self.core.vctrl

    @property
    def c1_voltage(self):
        return self.core.c1_voltage

    def ripple(self, step=5e-12):
        """vctrl over the next reference period at sub-steps of at most step, from a reference edge."""
        period = 1 / self.parameters.f_ref
        core = self.core
        start = self.next_ref
        core.advance(start)
        core.trace = [(core.time, core.vctrl)]
        core.max_step = step
        core.schedule(self.next_ref, "ref")
        self.next_ref += period
        core.advance(self.next_ref)
        trace = np.array(core.trace)
        core.trace, core.max_step = None, None
        return trace[:, 0] - start, trace[:, 1]


class Plant:
    """the analog core as the logic sees it, one reference period at a time"""

    def __init__(self, parameters, seed=0):
        self.parameters = parameters
        self.random = np.random.default_rng(seed)
        self.core = _Core(parameters, 0, parameters.vmid, parameters.vmid,
                          float(self.random.uniform(0, parameters.n)))
        self.core.preset = True
        self.reference_on = True
        self.state = None
        self.wide = 0
        self.levels = {"fb_clk": 0, "cnt_clk": 0, "amp_ok": 0, "wide_pulse": 0}
        self.amp_target = 0
        # tank drift as a factor on the oscillator's frequency, for the logic's loss-of-lock cases
        self.frequency_shift = 1.0
        self.unshifted_factor = self.core.frequency_factor

    @property
    def phase_error(self):
        return self.core.phase_error

    @property
    def vctrl(self):
        return self.core.vctrl

    @property
    def frequency(self):
        return self.core.frequency

    @property
    def time(self):
        return self.core.time

    def stop_dividers(self):
        """mmd stops where it stands: no feedback edge reaches the detector from here on, and fb_clk and
        cnt_clk keep their levels."""
        core = self.core
        core.divider_edge = lambda count: None
        core.generation += 1

    def cycle(self, band, amp, preset, pd, frac=0, ratio=16):
        """advances one reference period (10 ns) with the logic's outputs held as given, and returns the
        events of that period as (seconds from the period's start, signal, level), time-sorted, for the
        signals ref_clk, fb_clk, cnt_clk, amp_ok and wide_pulse.  ref_clk rises at 0 and falls at 5 ns."""
        self.begin(band, amp, preset, pd, frac, ratio)
        events, _ = self.advance()
        return events

    def begin(self, band, amp, preset, pd, frac=0, ratio=16):
        """Sets the logic's outputs for the period that starts now; advance() then runs it."""
        p = self.parameters
        core = self.core
        start = self.period_start = core.time
        period = 1 / p.f_ref
        self.period_end = start + period
        events = self.period_events = []

        # controls
        if band != core.band:
            core.set_band(band)
        core.frequency_factor = self.unshifted_factor * self.frequency_shift
        if frac:
            core.follow()
        core.set_fractional(bool(frac))
        core.ratio_next = ratio
        if pd and core.running:
            core.stop_oscillator()
            for name in ("fb_clk", "cnt_clk"):
                if self.levels[name]:
                    core.outputs.append((start, name, 0))
        elif not pd and not core.running:
            core.start_oscillator(float(self.random.uniform(0, 1)))
        if bool(preset) != core.preset:
            if preset:
                core.hold_at_vmid()
            core.preset = bool(preset)
        target = 0 if pd else int(amp >= p.amp_ok_code)
        if (amp, pd) != self.state:
            core.amp_generation += 1
            if pd:
                core.outputs.append((start, "amp_ok", 0))
            else:
                core.schedule(start + p.amp_settle, "amp_ok", (core.amp_generation, target))
            self.state = (amp, pd)

        if self.wide != self.levels["wide_pulse"]:
            core.outputs.append((start, "wide_pulse", self.wide))
        if self.reference_on:
            events += [(0.0, "ref_clk", 1), (period / 2, "ref_clk", 0)]
            core.schedule(start, "ref")

        core.widest = 0.0

    def advance(self, pause=False):
        """Runs the period begun by begin() to its end, or with pause only until the next rising fb_clk. Returns
        the events since the last call, time-sorted as cycle() gives them, and whether the period has ended.
        The logic's next ratio can be set in core.ratio_next at a pause."""
        p = self.parameters
        core = self.core
        start = self.period_start
        core.pause_on_feedback = pause
        core.paused = False
        core.advance(self.period_end)
        ended = not core.paused
        core.pause_on_feedback = core.paused = False
        if ended:
            threshold = p.frac_wide_threshold if core.fractional else p.wide_threshold
            self.wide = int(core.open_pulse() > threshold)

        events = self.period_events
        for time, name, level in core.outputs:
            if level != self.levels[name] or name in ("fb_clk", "cnt_clk"):
                self.levels[name] = level
                events.append((max(0.0, time - start), name, level))
        core.outputs = []
        events.sort(key=lambda event: event[0])
        if ended:
            self.period_events = []
            return events, True
        # reference edges after the pause belong to the next call
        now = core.time - start
        self.period_events = [event for event in events if event[1] == "ref_clk" and event[0] > now]
        return [event for event in events if not (event[1] == "ref_clk" and event[0] > now)], False


@dataclass
class LinearLoop:
    """Linear loop at one control voltage.  The detector's sampling is an exp(-s T/2) delay, added to the
    loop delay (divider plus detector)."""

    icp: float
    kvco: float
    r: float
    c1: float
    c2: float
    n: int
    f_ref: float
    delay: float
    details: dict = field(default_factory=dict)

    @classmethod
    def at(cls, parameters, band, vctrl):
        p = parameters
        icp = 0.5 * (np.interp(vctrl, p.vctrl_points, p.up_current)
                     + np.interp(vctrl, p.vctrl_points, p.down_current))
        return cls(icp=float(icp), kvco=p.kvco(band, vctrl), r=p.r, c1=p.c1, c2=p.c2, n=p.n, f_ref=p.f_ref,
                   delay=p.divider_delay + p.detector_delay)

    def impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        total = self.c1 + self.c2
        return (1 + s * self.r * self.c1) / (s * total * (1 + s * self.r * self.c1 * self.c2 / total))

    def open_loop(self, frequency):
        """Open-loop gain at the oscillator's phase (divided by n), complex, vectorised over frequency."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        lag = np.exp(-s * (self.delay + 0.5 / self.f_ref))
        return self.icp * self.kvco * self.impedance(frequency) / (s * self.n) * lag

    def closed_loop(self, frequency):
        """Reference-to-output transfer divided by n (1 at low frequency)."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    @property
    def zero(self):
        return 1 / (2 * np.pi * self.r * self.c1)

    @property
    def pole(self):
        return (self.c1 + self.c2) / (2 * np.pi * self.r * self.c1 * self.c2)

    @property
    def crossover(self):
        def excess(log_f):
            return np.log(abs(self.open_loop(10 ** log_f)))
        grid = np.linspace(3, 8, 501)
        values = np.array([excess(x) for x in grid])
        falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
        if falls.size == 0:
            raise ModelError("the open-loop gain never crosses unity between 1 kHz and 100 MHz")
        k = falls[0]
        return 10 ** brentq(excess, grid[k], grid[k + 1], xtol=1e-10)

    @property
    def phase_margin(self):
        return 180 + float(np.degrees(np.angle(self.open_loop(self.crossover))))

    @property
    def peaking_db(self):
        grid = np.logspace(3, 8, 2001)
        return float(20 * np.log10(np.max(np.abs(self.closed_loop(grid)))))

    @property
    def bandwidth(self):
        """Highest frequency at which the closed loop is still 3 dB below its low-frequency gain."""
        def excess(log_f):
            return 20 * np.log10(abs(self.closed_loop(10 ** log_f))) + 10 * np.log10(2)
        grid = np.linspace(3, np.log10(self.f_ref / 2), 1001)
        values = np.array([excess(x) for x in grid])
        falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
        if falls.size == 0:
            raise ModelError("the closed loop never falls 3 dB below its low-frequency gain")
        k = falls[0]
        return 10 ** brentq(excess, grid[k], grid[k + 1], xtol=1e-10)


def settle(parameters, band, cycles=4000, block=200, tolerance=0.01e-12):
    """A loop started at the band's lock voltage and run until its phase error stops moving."""
    vctrl = parameters.lock_voltage(band)
    if vctrl is None:
        raise ModelError(f"band {band} cannot reach {parameters.n * parameters.f_ref / 1e9:.3f} GHz")
    loop = Loop(parameters, band, vctrl)
    done = 0
    errors = loop.run(block)
    done += block
    while done < cycles:
        errors = loop.run(block)
        done += block
        tail = errors[-50:]
        if np.ptp(tail) < tolerance:
            return loop, errors
    raise ModelError(f"the model's loop did not settle within {cycles} cycles "
                     f"(last phase errors span {np.ptp(errors[-50:]) * 1e12:.3f} ps)")


def acquisition(parameters, band, starts=16, preset_cycles=50, cycles=500, limit=100e-12):
    """Reference cycles from preset release in band to the last wide pulse, and to the phase error staying
    inside limit, for the Plant started from each of starts seeded phases. Returns two sorted lists."""
    if parameters.lock_voltage(band) is None:
        raise ModelError(f"band {band} cannot reach {parameters.n * parameters.f_ref / 1e9:.3f} GHz")
    wide_cycles = []
    settle_cycles = []
    for seed in range(starts):
        plant = Plant(parameters, seed=seed)
        for _ in range(preset_cycles):
            plant.cycle(band, parameters.amp_ok_code, True, False)
        wide = []
        errors = []
        for _ in range(cycles):
            plant.cycle(band, parameters.amp_ok_code, False, False)
            wide.append(plant.wide)
            errors.append(abs(plant.phase_error))
        outside = [index for index, error in enumerate(errors) if error > limit]
        if outside and outside[-1] >= cycles - 100:
            raise ModelError(f"start {seed} in band {band} was not inside {limit * 1e12:.0f} ps for the last 100 "
                             f"of {cycles} cycles")
        widened = [index for index, level in enumerate(wide) if level]
        wide_cycles.append(widened[-1] + 1 if widened else 0)
        settle_cycles.append(outside[-1] + 1 if outside else 0)
    return sorted(wide_cycles), sorted(settle_cycles)


def ripple_amplitude(times, vctrl, f_ref):
    """Amplitude of the f_ref component of vctrl over one period, with the end-to-end drift removed."""
    times = np.asarray(times, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if times.size < 16 or times.shape != vctrl.shape:
        raise ModelError("the ripple needs at least 16 time points matched by values")
    if np.any(np.diff(times) <= 0) or not np.all(np.isfinite(vctrl)):
        raise ModelError("the ripple's times must ascend and its values be finite")
    period = 1 / f_ref
    if abs(times[-1] - times[0] - period) > 1e-3 * period:
        raise ModelError("the ripple must span exactly one reference period")
    offset = times - times[0]
    flat = vctrl - (vctrl[-1] - vctrl[0]) * offset / period
    coefficient = 2 / period * np.trapezoid(flat * np.exp(-2j * np.pi * f_ref * offset), offset)
    return float(abs(coefficient))


def spur_dbc(parameters, band, loop=None):
    """Reference spur of the settled lock cycle, with the gain of the band at the landed voltage."""
    if loop is None:
        loop, _ = settle(parameters, band)
    times, vctrl = loop.ripple()
    amplitude = ripple_amplitude(times, vctrl, parameters.f_ref)
    kvco = parameters.kvco(band, loop.vctrl)
    if amplitude == 0:
        raise ModelError("the settled lock cycle has no ripple at the reference frequency")
    return 20 * math.log10(kvco * amplitude / (2 * parameters.f_ref)), amplitude


# fractional mode

SPECTRUM_BAND = (10e3, 50e6)


@dataclass
class FractionalLinearLoop(LinearLoop):
    """Linear loop in fractional mode: R3 from vctrl into C3 at the oscillator's input, and n = 2 R."""

    r3: float = 0.0
    c3: float = 0.0

    def impedance(self, frequency):
        """Transimpedance from the pump current to the oscillator's input."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        admittance = s * self.c2 + s * self.c1 / (1 + s * self.r * self.c1) + s * self.c3 / (1 + s * self.r3 * self.c3)
        return 1 / (admittance * (1 + s * self.r3 * self.c3))


class ChargeCurve:
    """Charge a cycle against feedback offset, interpolated between the measured offsets and carried on by the
    end slopes beyond them."""

    def __init__(self, offsets, charges):
        self.offsets = np.asarray(offsets, dtype=float)
        self.charges = np.asarray(charges, dtype=float)
        if self.offsets.ndim != 1 or self.offsets.size < 2 or self.offsets.shape != self.charges.shape:
            raise ModelError("the charge curve needs at least two offsets matched by charges")
        if np.any(np.diff(self.offsets) <= 0):
            raise ModelError("the charge curve's offsets must ascend")
        self.low_slope = (self.charges[1] - self.charges[0]) / (self.offsets[1] - self.offsets[0])
        self.high_slope = (self.charges[-1] - self.charges[-2]) / (self.offsets[-1] - self.offsets[-2])

    def __call__(self, offset):
        if offset < self.offsets[0]:
            return float(self.charges[0] + self.low_slope * (offset - self.offsets[0]))
        if offset > self.offsets[-1]:
            return float(self.charges[-1] + self.high_slope * (offset - self.offsets[-1]))
        return float(np.interp(offset, self.offsets, self.charges))

    def balance(self):
        """Offset at which the charge is zero."""
        return float(brentq(self, self.offsets[0] - 10e-9, self.offsets[-1] + 10e-9, xtol=1e-15))

    def linear(self, slope):
        """A straight curve of the given slope through this curve's balance."""
        balance = self.balance()
        return ChargeCurve([balance - 1e-9, balance + 1e-9], [-slope * 1e-9, slope * 1e-9])


def fractional_run(network, kvco, ratios, ratio, curve, f_ref=100e6, delay=0.0):
    """Detector offsets and output time errors (s) of the fractional loop, one reference cycle at a time.

    network is the ThirdOrderFilter, kvco the oscillator's gain at its lock voltage and ratios the divider's
    ratio in each feedback cycle, R being the mean. Each cycle's charge, curve(offset), enters vctrl at once at
    the pump pulse's end (delay after the later edge), so the loop is linear in the oscillator and the filter
    and takes the pump's curve as measured. The loop starts settled at the curve's balance.
    """
    ratios = np.asarray(ratios, dtype=float)
    period = 1 / f_ref
    f_osc = 2 * ratio * f_ref
    quantum = 1 / (ratio * f_ref)
    rates = np.array(network.rates)
    tuning_row = np.array(network.vectors[2])
    drive = np.array(network.drive)
    held = network.held

    # decay over s and its integral, with the held mode ramping as the identity
    def decay(s):
        factor = np.exp(rates * s)
        factor[held] = 1.0
        return factor

    def integral(s):
        with np.errstate(divide="ignore", invalid="ignore"):
            value = np.where(rates != 0, np.expm1(rates * s) / np.where(rates != 0, rates, 1.0), s)
        value[held] = s
        return value

    start = curve.balance()
    modes = np.zeros(3)
    excess = 0.0
    quantisation = 0.0
    offsets = np.empty(ratios.size)
    errors = np.empty(ratios.size)
    for cycle, taken in enumerate(ratios):
        error = -kvco * excess / f_osc
        offset = start + quantisation + error
        offsets[cycle], errors[cycle] = offset, error
        first = min(max(offset, 0.0) + delay, period)
        excess += tuning_row @ (modes * integral(first))
        modes = modes * decay(first) + drive * curve(offset)
        excess += tuning_row @ (modes * integral(period - first))
        modes = modes * decay(period - first)
        quantisation += (taken - ratio) * quantum
    return offsets, errors


def band_jitter(errors, f_ref=100e6, band=SPECTRUM_BAND):
    """Rms of a time error sampled once a reference cycle, over band, from its Hann-windowed periodogram with
    the mean and slope removed."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 64:
        raise ModelError("the time error needs at least 64 cycles")
    index = np.arange(errors.size)
    errors = errors - np.polyval(np.polyfit(index, errors, 1), index)
    window = np.hanning(errors.size)
    spectrum = np.fft.rfft(errors * window)
    frequency = np.fft.rfftfreq(errors.size, 1 / f_ref)
    density = 2 * np.abs(spectrum) ** 2 / (f_ref * np.sum(window ** 2))
    keep = (frequency >= band[0]) & (frequency <= band[1])
    return float(np.sqrt(np.sum(density[keep]) * f_ref / errors.size))


def largest_line(errors, f_osc, f_ref=100e6, band=SPECTRUM_BAND):
    """Largest line of a time error sampled once a reference cycle as a sideband of the oscillator, dBc, and its
    offset. The amplitude of each bin is read through a Blackman-Harris window, so a bin that holds only noise
    counts as a line and the figure is an upper bound."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 64:
        raise ModelError("the time error needs at least 64 cycles")
    index = np.arange(errors.size)
    errors = errors - np.polyval(np.polyfit(index, errors, 1), index)
    phase = np.linspace(0, 2 * np.pi, errors.size, endpoint=False)
    window = 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)
    amplitude = 2 * np.abs(np.fft.rfft(errors * window)) / np.sum(window)
    frequency = np.fft.rfftfreq(errors.size, 1 / f_ref)
    keep = np.flatnonzero((frequency >= band[0]) & (frequency <= band[1]))
    peak = keep[np.argmax(amplitude[keep])]
    return 20 * math.log10(max(np.pi * f_osc * amplitude[peak], 1e-300)), float(frequency[peak])


def offset_spur_dbc(offset_current, up_current, transimpedance, kvco, f_ref=100e6):
    """Reference spur of the fractional pump in lock: the up pulse carries the charge that the offset current
    takes over a cycle, and its component at f_ref reaches the oscillator through the filter's transimpedance
    there (ohms, to the oscillator's input)."""
    if not 0 < offset_current < up_current:
        raise ModelError("the offset current must be positive and below the up current")
    width = offset_current / (up_current * f_ref)
    fundamental = 2 * offset_current * abs(np.sinc(f_ref * width))
    return 20 * math.log10(kvco * abs(transimpedance) * fundamental / (2 * f_ref))

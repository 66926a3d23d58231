"""Settling deck of the loop bench, and the measurements of its two runs."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ventankpll import measure
from ventankpll.loopdeck import F_REF, F_TARGET, T_REF, reference_lines, supply_lines
from ventankpll.spice import ROOT, SimulationError

KEEP = ("xbias", "xrefinv", "xpfd", "xcp", "xlpf", "xfbbuf", "xout")
SUPPLIES = ("vdda", "vddd", "vss")
PORTS = ("vdda", "vddd", "vss", "ref_in", "clk_out", "fb_clk", "wide_pulse", "preset", "bypass", "pd", "frac")
STAND_IN = "xosc vdda vddd vss vco_in ib_vco ib_div ib_cmp pd fb clk1g6 osc_dividers"
STAND_IN_PATH = ROOT / "behavioural/osc_dividers.spice"
DIVISION = 32


def subcircuit_lines(text, name):
    """The body of one subcircuit, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"no subcircuit {name}")
    lines = []
    for line in match.group(0).splitlines()[1:-1]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def settling_core(core_text, instance_parameters="", stand_in=STAND_IN, ports=PORTS):
    """pll_core with the oscillator, coil, peak detector and dividers replaced by the behavioural stand-in.

    The detector, pump, filter, bias, reference inverter, feedback buffer and output buffer keep their
    instance lines, and every wire load on a net that they touch is kept. The output buffer stays because its
    bypass input loads the reference; the integer stand-in holds its clock input low. A stand-in net that no
    kept cell reaches must be one of ports.
    """
    lines = subcircuit_lines(core_text, "pll_core")
    kept, nets = [], set()
    for name in KEEP:
        found = [line for line in lines if line.split()[0].lower() == name]
        if len(found) != 1:
            raise SimulationError(f"pll_core has {len(found)} instances named {name}")
        kept.append(found[0])
        nets.update(word.lower() for word in found[0].split()[1:-1] if "=" not in word)
    stand_in_nets = stand_in.split()[1:-1]
    missing = sorted(set(stand_in_nets) - nets - set(SUPPLIES) - set(ports))
    if missing:
        raise SimulationError(f"the kept cells of pll_core do not reach {', '.join(missing)}")
    loads = [line for line in lines if line.split()[0].lower().startswith("cw_") and line.split()[1].lower() in nets]
    body = kept + [f"{stand_in} {instance_parameters}".rstrip()] + loads
    return "\n".join([f".subckt pll_settle {' '.join(ports)}", *body, ".ends pll_settle"]) + "\n"


@dataclass
class Law:
    """Tuning law of one band around its lock voltage, as the stand-in takes it."""
    band: int
    v_lock: float
    kvco: float
    curvature: float
    target: float = F_TARGET

    def frequency(self, vctrl):
        offset = np.asarray(vctrl, dtype=float) - self.v_lock
        return self.target + self.kvco * offset + self.curvature * offset ** 2


def fit_law(band, points, target=F_TARGET):
    """Quadratic (linear from two points) through (vctrl, frequency) points of one band, and the voltage
    where it gives the target frequency."""
    try:
        volts = np.array([float(v) for v, _ in points])
        freqs = np.array([float(f) for _, f in points])
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"tuning points are not (vctrl, frequency) pairs: {error}") from None
    if volts.size < 2 or not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise measure.MeasureError("the tuning law needs two or more finite points")
    if np.unique(volts.round(6)).size != volts.size:
        raise measure.MeasureError("two tuning points share a control voltage")
    if np.any(freqs <= 0):
        raise measure.MeasureError("tuning frequencies must be positive")
    centre = float(np.mean(volts))
    order = min(2, volts.size - 1)
    coefficients = np.polyfit(volts - centre, freqs - target, order)
    if order == 1:
        coefficients = np.concatenate([[0.0], coefficients])
    c, b, a = coefficients

    # root nearest the points, on a rising side of the law
    if abs(c) < 1e-9 * abs(b):
        roots = [-a / b]
    else:
        discriminant = b * b - 4 * a * c
        if discriminant < 0:
            raise measure.MeasureError("the band never reaches the target frequency")
        roots = [(-b + sign * np.sqrt(discriminant)) / (2 * c) for sign in (1, -1)]
    roots = [root for root in roots if b + 2 * c * root > 0]
    if not roots:
        raise measure.MeasureError("the tuning law falls with vctrl")
    offset = min(roots, key=abs)
    return Law(band=band, v_lock=centre + float(offset), kvco=float(b + 2 * c * offset), curvature=float(c),
               target=target)


def stand_in_parameters(law, divider_delay, edge, vctrl_load):
    """Parameters of the stand-in instance: the law, the divider delay, the 10-90 % time of the edge and the
    varactors' capacitance on vctrl."""
    if not 0 <= divider_delay < T_REF or not 0 < edge < T_REF / 4:
        raise measure.MeasureError(f"divider delay {divider_delay} s or edge {edge} s is out of range")
    if not 0 < vctrl_load < 10e-12:
        raise measure.MeasureError(f"vctrl load {vctrl_load} F is out of range")
    sharpness = 2 * np.arctanh(0.8) / (2 * np.pi * F_REF * edge)
    return (f"f_lock={F_TARGET:.6e} v_lock={law.v_lock:.6f} kvco={law.kvco:.6e} curvature={law.curvature:.6e} "
            f"delay={divider_delay:.4e} sharpness={sharpness:.4f} load={vctrl_load:.4e}")


def write_settling_deck(deck, name, law, divider_delay, edge, vctrl_load, tstop, ref_pwl, preset_release,
                        filter_start, saves, marks, max_step):
    """The settling run: the pll_settle cells with the stand-in fitted to the tank, started as the lock run is."""
    vdd = deck.vdd
    core = deck.run_dir / "pll_settle.spice"
    core.write_text(settling_core((ROOT / "cells/pll_core.spice").read_text(),
                                  stand_in_parameters(law, divider_delay, edge, vctrl_load)))
    includes = [path for path in deck.includes if Path(path).name != "pll_core.spice"]
    lines = [f"ventankpll settling run {name} at {deck.corner}"]
    lines += [f".include {path}" for path in includes + [STAND_IN_PATH, core]]
    lines += supply_lines(vdd) + [""] + reference_lines(ref_pwl) + [""]
    lines += [
        "* logic outputs held by kit buffers",
        "vpd pd_level 0 0",
        "xhold_pd pd_level 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2",
        "vbypass bypass_level 0 0",
        "xhold_bypass bypass_level 0 0 vlogic vlogic bypass sky130_fd_sc_hd__buf_2",
    ]
    if preset_release is None:
        lines.append(f"vpreset preset_level 0 {vdd}")
    else:
        lines.append(f"vpreset preset_level 0 pwl(0 {vdd} {preset_release:.6e} {vdd} {preset_release + 100e-12:.6e} 0)")
    lines += [
        "xhold_preset preset_level 0 0 vlogic vlogic preset sky130_fd_sc_hd__buf_2",
        f".nodeset v(preset)={vdd} v(pd)=0 v(bypass)=0 v(xpll.vctrl)={vdd / 2} v(xpll.vmid)={vdd / 2}",
        "",
        "* integer mode",
        "xpll vdda vddd 0 ref_in clk_out fb_clk wide_pulse preset bypass pd 0 pll_settle",
        "cload clk_out 0 250f",
        "xfb_load fb_clk 0 0 vlogic vlogic fb_sink sky130_fd_sc_hd__inv_1",
        "",
        f".ic v(xpll.xlpf.{deck.filter_node})={filter_start:.5f} v(xpll.vctrl)={vdd / 2}",
        "",
    ]
    lines += deck.control(name, tstop, saves, marks, max_step=max_step)
    path = deck.run_dir / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_until_whole_phase(deck, name, node, level, after, least, points, high=None, fall_first=False,
                            **settings):
    """A deck of the whole core that stops once node has stayed above level for high (least unless given) and a
    tenth more, after a rise later than `after` that it had stayed below level for least before, or at tstop
    otherwise. With fall_first, a rise counts only once node has fallen since the start.

    The check is made every few hundred time points. A pause counted in points adds no break point, so the
    run keeps the time points of an uninterrupted one.
    """
    high = least if high is None else high
    path = deck.write(name, **settings)
    lines = path.read_text().splitlines()
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    if len(runs) != 1 or any(line.startswith("stop ") for line in lines):
        raise SimulationError(f"{path.name} has no single plain transient to stop early")
    tstop = float(lines[runs[0]].split()[2])
    script = [
        f"stop after {points}",
        lines[runs[0]],
        "repeat 10000",
        "  let now = time[length(time) - 1]",
        f"  let low_end = vecmax(time * ({node} lt {level:.4f}))",
        f"  let high_end = vecmax(time * ({node} ge {level:.4f}) * (time lt low_end))",
        f"  if now - low_end ge {1.1 * high:.6e} and low_end - high_end ge {least:.6e} and low_end gt {after:.6e}"
        + (" and high_end gt 0" if fall_first else ""),
        "    break",
        "  end",
        f"  if now ge {tstop * (1 - 1e-9):.6e}",
        "    break",
        "  end",
        f"  let count = length(time) + {points}",
        "  delete all",
        "  stop after $&count",
        "  resume",
        "end",
    ]
    lines[runs[0]:runs[0] + 1] = script
    path.write_text("\n".join(lines) + "\n")
    return path


# measurements of the two runs

def filter_charge(t, c1_node, vctrl, c1, c2, times, width):
    """Charge held by C1 and C2 at each of times, averaged over width around it."""
    t, c1_node = measure._waveform(t, c1_node, "t", "c1_node")
    _, vctrl = measure._waveform(t, vctrl, "t", "vctrl")
    times = measure._vector(times, "times")
    if not (c1 > 0 and c2 > 0 and width > 0):
        raise measure.MeasureError("capacitances and width must be positive")
    if times[0] - width / 2 < t[0] or times[-1] + width / 2 > t[-1]:
        raise measure.MeasureError("a sample window lies outside the waveform")
    charge = c1 * c1_node + c2 * vctrl
    result = []
    for centre in times:
        grid = np.linspace(centre - width / 2, centre + width / 2, 65)
        result.append(float(np.mean(np.interp(grid, t, charge))))
    return np.array(result)


def correction_fit(errors, charges):
    """Straight line through the charge each cycle delivers against that cycle's phase error: its slope is
    positive when the pump corrects in the right direction (feedback late, charge into the filter), and it
    crosses zero at the error where the pump is balanced."""
    errors = measure._vector(errors, "errors", minimum=3)
    charges = measure._vector(charges, "charges", minimum=3)
    if errors.size != charges.size:
        raise measure.MeasureError(f"{errors.size} errors against {charges.size} charges")
    spread = errors - np.mean(errors)
    if np.ptp(errors) < 1e-12:
        raise measure.MeasureError("the phase error moved by less than 1 ps, so no correction shows")
    slope = float(np.sum(spread * (charges - np.mean(charges))) / np.sum(spread ** 2))
    if slope == 0:
        raise measure.MeasureError("the charge does not follow the phase error")
    return slope, float(np.mean(errors) - np.mean(charges) / slope)


def cycles_between(edges, oscillator_rises):
    """Oscillator cycles between consecutive feedback edges, counted as rising zero crossings."""
    edges = measure._ascending(measure._vector(edges, "edges", minimum=2), "edges")
    rises = measure._ascending(measure._vector(oscillator_rises, "oscillator_rises"), "oscillator_rises")
    if rises[0] > edges[0] or rises[-1] < edges[-1]:
        raise measure.MeasureError("the oscillator record does not cover the feedback edges")
    counts = np.searchsorted(rises, edges[1:]) - np.searchsorted(rises, edges[:-1])
    return counts.astype(int)


def settling_figures(errors, last=10):
    """Largest error over the last cycles, and how far the error still moved over them."""
    errors = measure._vector(errors, "errors", minimum=last)
    tail = errors[-last:]
    return float(np.max(np.abs(tail))), float(tail[-1] - tail[0])


def rise_time(t, v, low, high):
    """Mean time from low to high over the rising edges that cross both inside the record."""
    if not low < high:
        raise measure.MeasureError(f"low {low} must lie below high {high}")
    starts = measure.crossings(t, v, low, "rise")
    ends = measure.crossings(t, v, high, "rise")
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size and (starts[starts > start].size == 0 or later[0] < starts[starts > start][0]):
            times.append(later[0] - start)
    if not times:
        raise measure.MeasureError("no rising edge crosses both levels")
    return float(np.mean(times))


def whole_period_edge(rises, falls, after, stop, least, high=None, fall_first=False):
    """The first feedback rise after `after` that opens a whole period of the divider: low for at least `least`
    before it (since the record began when no fall came first) and high for at least `high` after it (`least`
    unless given). With fall_first, a rise with no fall before it in the record is passed over.

    A divider started from its operating point can give a short pulse first. Returns the edge, or None when
    the record, which ends at stop, is too short to show the high phase of the first rise that was low long
    enough before it; the caller then runs longer."""
    rises = measure._ascending(measure._vector(rises, "rises", minimum=0), "rises")
    falls = measure._ascending(measure._vector(falls, "falls", minimum=0), "falls")
    high = least if high is None else high
    if not (least > 0 and high > 0):
        raise measure.MeasureError("least and high must be positive")
    for rise in rises[rises > after]:
        before = falls[falls < rise]
        if fall_first and before.size == 0:
            continue
        low = rise - (before[-1] if before.size else 0.0)
        later = falls[falls > rise]
        if low < least:
            continue
        if later.size == 0:
            return None if stop - rise < high else float(rise)
        if later[0] - rise >= high:
            return float(rise)
    return None


def known_edge(rises, falls, after, expected, tolerance, least):
    """The feedback rise within tolerance of an edge that an earlier run showed to open a whole period, for a run
    stopped shortly after it: low for at least `least` before it, and no fall after it. Returns None otherwise."""
    rises = measure._ascending(measure._vector(rises, "rises", minimum=0), "rises")
    falls = measure._ascending(measure._vector(falls, "falls", minimum=0), "falls")
    if not (least > 0 and tolerance > 0):
        raise measure.MeasureError("least and tolerance must be positive")
    near = rises[(rises > after) & (np.abs(rises - expected) <= tolerance)]
    if near.size != 1:
        return None
    rise = float(near[0])
    before = falls[falls < rise]
    if rise - (before[-1] if before.size else 0.0) < least or np.any(falls > rise):
        return None
    return rise


def start_offsets(r, c1, c2, c1_offset, vctrl_offset, time):
    """Offsets of the C1 and vctrl start voltages that move the filter by c1_offset and vctrl_offset at time,
    with the pump idle: the charge is kept and the difference across R decays with R C1 C2 / (C1 + C2)."""
    for name, value in (("r", r), ("c1", c1), ("c2", c2)):
        if not measure._scalar(value, name) > 0:
            raise measure.MeasureError(f"{name} must be positive")
    time = measure._scalar(time, "time")
    if time < 0:
        raise measure.MeasureError("time must not be negative")
    total = c1 + c2
    tau = r * c1 * c2 / total
    charge = c1 * measure._scalar(c1_offset, "c1_offset") + c2 * measure._scalar(vctrl_offset, "vctrl_offset")
    difference = (vctrl_offset - c1_offset) * np.exp(time / tau)
    start_c1 = (charge - c2 * difference) / total
    return float(start_c1), float(start_c1 + difference)


def nearest_of_two_edges(candidates, c1_tolerance, vctrl_tolerance, spread=0.5e-9, least=2):
    """The tried start nearest the settled state once the counted edges of the pre-runs fall at two times, each
    at least least times; None while they do not, or when no start is within the tolerances."""
    times = sorted(candidate["first"] for candidate in candidates)
    groups = [[times[0]]] if times else []
    for time in times[1:]:
        if time - groups[-1][-1] > spread:
            groups.append([time])
        else:
            groups[-1].append(time)
    if len(groups) < 2 or sum(len(group) >= least for group in groups) < 2:
        return None
    near = [candidate for candidate in candidates if abs(candidate["c1_error"]) < c1_tolerance
            and abs(candidate["vctrl_error"]) < vctrl_tolerance]
    return min(near, key=lambda candidate: abs(candidate["vctrl_error"]), default=None)

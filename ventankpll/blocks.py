"""Block measurements at one corner, and the loop model's parameters fitted to them.

Every deck is written from an existing loopdeck.Deck, so the model and loop benches share this code and
the corner's models, never each other's results.
"""

import importlib.util
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ventankpll import measure, trim
from ventankpll.loopdeck import (BAND_BITS, BAND_TOP, F_TARGET, T_REF, VCTRL_LOAD, Tank, absolute_preamble, child_cpu,
                                 reference_pwl, tank_frequency)
from ventankpll.loopdeck import TANK_STOP as LOOP_TANK_STOP, TANK_WINDOW as LOOP_TANK_WINDOW
from ventankpll.model import Parameters
from ventankpll.spice import ROOT, Session, SimulationError, run_ngspice, session_commands

INDUCTANCE = 2e-9
BANK_CODES = (0, 1, 2, 4, 8, 16, 31)
VARACTOR_OFFSETS = (-0.45, 0.2, 0.45)
DETECTOR_CYCLES = 5
DETECTOR_FIRST_EDGE = 2e-9
OFFSET_CYCLES = 2
FEEDBACK_OFFSET = 30e-12
CHARGE_START = DETECTOR_FIRST_EDGE + 15e-9
PUMP_COPIES = {"up": (1, 0), "down": (0, 1), "both": (1, 1), "idle": (0, 0)}
FIT_LIMIT_MHZ = 5.0
DIVIDER_NODES = ("v(d2p)", "v(d2n)", "v(clk1g6)", "v(fb)")

# pump sweep: fine steps where the sources leave saturation near either rail
KNEE = 0.3
FINE_STEP = 0.025
COARSE_STEP = 0.1
# seconds for each ramp and each hold of the swept source; with 1 ms a hold still ends on 2 pA of charge current
SWEEP_DWELL = 1.0

# tank runs: every frequency over the same window, so the slow drift after start-up is common to all points
TANK_STOP = 16e-9
FREQUENCY_START = 10e-9
AMPLITUDE_WINDOW = 6e-9
DIVIDER_STOP = 22e-9
# the loop's crossover lies near 2 MHz and its third pole near 10 MHz
LOAD_BAND = (1e6, 10e6)
TUNE_RESISTANCE = 1e3


class BlockError(RuntimeError):
    pass


def bench_lines(deck, title):
    """Title, the deck's includes and the supplies."""
    lines = [f"ventankpll blocks {title} at {deck.corner}"]
    lines += [f".include {Path(path).resolve()}" for path in deck.includes]
    lines += [
        f".param vdd={deck.vdd}",
        ".options method=trap",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "",
    ]
    return lines


# pump, filter and detector decks

def sweep_segments(vdd, knee=KNEE, fine=FINE_STEP, coarse=COARSE_STEP):
    """(start, stop, step) of the dc sweeps that cover 0 to vdd, fine within knee of either rail."""
    middle = vdd - 2 * knee
    count = max(1, round(middle / coarse))
    step = middle / count
    segments = [(0.0, knee, fine)]
    if count > 1:
        segments.append((knee + step, vdd - knee - step, step))
    segments.append((vdd - knee, vdd, fine))
    return segments


def sweep_points(vdd):
    """Every vctrl of the pump sweep in order, from 0 to vdd, each segment stepped from its start as written
    to six decimals."""
    tables = []
    for start, stop, step in sweep_segments(vdd):
        count = round((stop - start) / step) + 1
        tables.append({"v-sweep": round(start, 6) + round(step, 6) * np.arange(count)})
    return join_sweeps(tables, vdd)["v-sweep"]


def sweep_source(vdd, points, dwell=SWEEP_DWELL):
    """PWL of the swept source from vdd/2 at zero: a ramp to each point, then a hold there of the same length.
    The end of each hold is at 2 (k + 1) dwell."""
    corners = [(0.0, vdd / 2)]
    for number, value in enumerate(points):
        corners += [((2 * number + 1) * dwell, value), ((2 * number + 2) * dwell, value)]
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in corners)


def write_pump_deck(deck, directory):
    """Four pumps on their own bias cells with the detector's outputs held (up alone, down alone, both,
    idle), swept against vctrl."""
    vdd = deck.vdd
    points = sweep_points(vdd)
    lines = bench_lines(deck, "pump")
    high = {0: "0", 1: "vdda"}
    low = {0: "vdda", 1: "0"}
    for name, (up, dn) in PUMP_COPIES.items():
        lines += [
            f"* pump {name}",
            f"xbias_{name} vdda 0 0 ibv_{name} ibd_{name} ibc_{name} iba_{name} icp_{name} vmid_{name} bias",
            f"rload_v_{name} ibv_{name} 0 4k",
            f"rload_d_{name} ibd_{name} 0 4k",
            f"rload_c_{name} ibc_{name} 0 8k",
            f"xcp_{name} vdda 0 {high[up]} {low[up]} {high[dn]} {low[dn]} icp_{name} iba_{name} vmid_{name} 0 0 0 "
            f"out_{name} cp",
            f"vm_{name} out_{name} hold 0",
            f"cw_icp_{name} icp_{name} 0 20f",
            f"cw_iba_{name} iba_{name} 0 20f",
            "",
        ]

    # under ngbehavior=hsa a dc sweep solves every point from a cold start, and this deck reaches one only by
    # gmin stepping. The slow transient solves each point from the one before instead.
    stop = 2 * len(points) * SWEEP_DWELL
    lines += [
        f"vhold hold 0 pwl({sweep_source(vdd, points)})",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {SWEEP_DWELL:.4e} {stop:.6e} 0 {SWEEP_DWELL:.4e}",
        "wrdata pump_sweep.txt v(hold) " + " ".join(f"v(vmid_{name})" for name in PUMP_COPIES) + " "
        + " ".join(f"i(vm_{name})" for name in PUMP_COPIES),
        ".endc",
        ".end",
    ]
    path = directory / "pump.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# the transient vectors that the detector decks write; a deck's save line keeps these alone, which leaves the
# solution as it is and saves a tenth to a third of the CPU that storing every node took
DETECTOR_VECTORS = "v(ref) v(fb) v(up) v(dn) i(vctrl_det)"


def write_detector_deck(deck, directory, vctrl):
    """The lpf cell driven for AC, and the detector driving a pump held at vctrl, on aligned 100 MHz edges and
    then with the feedback FEEDBACK_OFFSET late."""
    vdd = deck.vdd
    lines = bench_lines(deck, "filter and detector")
    lines += [
        "* filter for AC",
        f"vlpf lpfin 0 dc {vdd / 2:.4f} ac 1",
        "xlpf_ac lpfin lpfin_vco 0 vdda 0 lpf",
        "",
        "* detector with its pump held, clocks from 50 ohm through kit inverters",
        "xbias_det vdda 0 0 ibv_det ibd_det ibc_det iba_det icp_det vmid_det bias",
        "rload_v_det ibv_det 0 4k",
        "rload_d_det ibd_det 0 4k",
        "rload_c_det ibc_det 0 8k",
    ]
    first = DETECTOR_FIRST_EDGE
    stop = first + (DETECTOR_CYCLES + OFFSET_CYCLES - 0.5) * T_REF + 1e-9
    feedback = [first + k * T_REF + (FEEDBACK_OFFSET if k >= DETECTOR_CYCLES else 0.0)
                for k in range(DETECTOR_CYCLES + OFFSET_CYCLES)]
    lines += [
        f"vrefsrc refsrc 0 pulse({vdd} 0 {first - 50e-12:.4e} 100p 100p 4.9n 10n)",
        f"vfbsrc fbsrc 0 pwl({reference_pwl(vdd, feedback, stop)})",
    ]
    for source in ("ref", "fb"):
        lines += [
            f"r{source}src {source}src {source}in 50",
            f"x{source}inv {source}in 0 0 vddd vddd {source} sky130_fd_sc_hd__inv_2",
        ]
    lines += [
        "xpfd vddd 0 ref fb up upb dn dnb wide_pulse 0 0 0 pfd",
        "xcp_det vdda 0 up upb dn dnb icp_det iba_det vmid_det 0 0 0 vctrl_det cp",
        f"vctrl_det vctrl_det 0 {vctrl:.4f}",
        "xwide_load wide_pulse 0 0 vddd vddd wide_sink sky130_fd_sc_hd__inv_1",
        "cw_ref ref 0 20f",
        "cw_fb fb 0 20f",
        "cw_up up 0 3f",
        "cw_upb upb 0 3f",
        "cw_dn dn 0 3f",
        "cw_dnb dnb 0 3f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save i(vlpf) {DETECTOR_VECTORS}",
        "ac dec 10 10k 1g",
        "let yr = real(-i(vlpf))",
        "let yi = imag(-i(vlpf))",
        "wrdata detector_ac.txt yr yi",
        f"tran 5p {stop:.4e} 0 20p",
        f"wrdata detector_tran.txt {DETECTOR_VECTORS}",
        ".endc",
        ".end",
    ]
    path = directory / "detector.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def join_sweeps(tables, vdd):
    """One sweep from the dc segments, in order, each point once."""
    names = list(tables[0])
    if any(list(table) != names for table in tables):
        raise BlockError("the pump sweep segments hold different vectors")
    joined = {name: np.concatenate([table[name] for table in tables]) for name in names}
    sweep = joined[names[0]]
    if np.any(np.diff(sweep) <= 0):
        raise BlockError("the pump sweep segments overlap or are out of order")
    if abs(sweep[0]) > 1e-6 or abs(sweep[-1] - vdd) > 1e-6:
        raise BlockError(f"the pump sweep runs from {sweep[0]:.4f} to {sweep[-1]:.4f} V, not 0 to {vdd} V")
    gaps = np.diff(sweep)
    if np.max(gaps) > 1.5 * COARSE_STEP:
        raise BlockError(f"the pump sweep has a gap of {np.max(gaps) * 1e3:.0f} mV")
    return joined


def pump_curves(vctrl, into_up, into_down, into_both, into_idle):
    """Currents into the filter from the sweep: up and down as magnitudes, both and idle with sign."""
    vctrl = measure._ascending(measure._vector(vctrl, "vctrl", minimum=3), "vctrl")
    curves = [measure._vector(values, name, minimum=3) for values, name in
              ((into_up, "up"), (into_down, "down"), (into_both, "both"), (into_idle, "idle"))]
    if any(curve.size != vctrl.size for curve in curves):
        raise BlockError("the pump curves and the vctrl sweep differ in length")
    up, down, both, idle = curves
    middle = np.abs(vctrl - vctrl[-1] / 2) < 0.2 * vctrl[-1]
    if not np.all(up[middle] > 0):
        raise BlockError("the up current does not flow into the filter in the middle of the range")
    if not np.all(down[middle] < 0):
        raise BlockError("the down current does not flow out of the filter in the middle of the range")
    return vctrl, np.maximum(up, 0.0), np.maximum(-down, 0.0), both, idle


def fit_filter(frequency, admittance):
    """R, C1 and C2 from the lpf's admittance Y = s C2 + s C1 / (1 + s R C1), fitted over the sweep."""
    frequency = measure._vector(frequency, "frequency", minimum=6)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != frequency.shape or not np.all(np.isfinite(admittance)):
        raise BlockError("the admittance does not match the frequency sweep")
    s = 2j * np.pi * frequency
    if np.any(admittance.imag <= 0):
        raise BlockError("the filter's admittance is not capacitive over the sweep")

    # start from the ends of the sweep: all capacitance at the bottom, C2 alone at the top
    total = admittance[0].imag / (2 * np.pi * frequency[0])
    c2 = admittance[-1].imag / (2 * np.pi * frequency[-1])
    c1 = max(total - c2, 0.1 * total)
    branch = (1 / (admittance - s * c2)).real
    r = float(np.median(branch[branch > 0])) if np.any(branch > 0) else 1e4

    def residual(x):
        r, c1, c2 = np.exp(x)
        model = s * c2 + s * c1 / (1 + s * r * c1)
        return np.concatenate([np.log(np.abs(model) / np.abs(admittance)),
                               np.angle(model / admittance)])

    result = least_squares(residual, np.log([r, c1, c2]), xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise BlockError(f"the filter fit failed: {result.message}")
    r, c1, c2 = np.exp(result.x)
    error = float(np.max(np.abs(result.fun)))
    return float(r), float(c1), float(c2), error


def detector_timing(t, ref, fb, up, dn, level, start):
    """Detector delay (input edge to up or dn rising) and reset overlap (later rising to the pulses'
    end), averaged over the cycles after start."""
    edges = {}
    for name, wave in (("ref", ref), ("fb", fb), ("up", up), ("dn", dn)):
        edges[name] = {edge: measure.crossings(t, wave, level, edge) for edge in ("rise", "fall")}
    delays, overlaps = [], []
    for ref_edge in edges["ref"]["rise"][edges["ref"]["rise"] > start]:
        fb_edge = _nearest(edges["fb"]["rise"], ref_edge)
        up_rise = _first_after(edges["up"]["rise"], ref_edge)
        dn_rise = _first_after(edges["dn"]["rise"], fb_edge)
        later = max(up_rise, dn_rise)
        up_fall = _first_after(edges["up"]["fall"], later)
        dn_fall = _first_after(edges["dn"]["fall"], later)
        delays += [up_rise - ref_edge, dn_rise - fb_edge]
        overlaps.append(0.5 * (up_fall + dn_fall) - later)
    if len(overlaps) < 2:
        raise BlockError("fewer than two detector cycles after the start")
    delay, overlap = float(np.mean(delays)), float(np.mean(overlaps))
    if not 0 < delay < 2e-9 or not 0 < overlap < 3e-9:
        raise BlockError(f"detector delay {delay * 1e12:.0f} ps or overlap {overlap * 1e12:.0f} ps is implausible")
    return delay, overlap


def _first_after(edges, time):
    later = edges[edges >= time]
    if later.size == 0:
        raise BlockError(f"no edge after {time * 1e9:.3f} ns")
    return float(later[0])


def _last_before(edges, time):
    earlier = edges[edges <= time]
    if earlier.size == 0:
        raise BlockError(f"no edge before {time * 1e9:.3f} ns")
    return float(earlier[-1])


def _nearest(edges, time):
    if edges.size == 0:
        raise BlockError("a clock has no edge")
    return float(edges[np.argmin(np.abs(edges - time))])


def cycle_charges(t, current, ref, fb, level, start, period=T_REF):
    """Charge into the filter over the period centred on each reference edge after start, its first moment about
    that edge, and the feedback's offset (fb minus ref) there, for every period that the run covers."""
    t, current = measure._waveform(t, current, "time", "current")
    ref_edges = measure.crossings(t, ref, level, "rise")
    fb_edges = measure.crossings(t, fb, level, "rise")
    offsets, charges, moments = [], [], []
    for edge in ref_edges[ref_edges > start]:
        begin, end = edge - period / 2, edge + period / 2
        if begin < t[0] or end > t[-1]:
            continue
        inside = (t > begin) & (t < end)
        times = np.concatenate([[begin], t[inside], [end]])
        values = np.interp(times, t, current)
        charges.append(np.trapezoid(values, times))
        moments.append(np.trapezoid(values * (times - edge), times))
        offsets.append(_nearest(fb_edges, edge) - edge)
    return np.array(offsets), np.array(charges), np.array(moments)


def pump_balance(offsets, charges, moments, spread=1e-12):
    """Charge a cycle at zero offset, its slope against offset, the offset where it is zero, and its first moment
    there, from straight lines through the cycles."""
    offsets = measure._vector(offsets, "offsets", minimum=2)
    charges = measure._vector(charges, "charges", minimum=2)
    moments = measure._vector(moments, "moments", minimum=2)
    if not offsets.size == charges.size == moments.size:
        raise BlockError("the offsets, charges and moments differ in length")
    if np.ptp(offsets) < spread:
        raise BlockError("the detector run holds a single feedback offset, so the charge has no slope")
    slope, zero = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise BlockError(f"the pump's charge falls as the feedback comes later ({slope * 1e6:.1f} uA)")
    balance = -zero / slope
    moment = np.polyval(np.polyfit(offsets, moments, 1), balance)
    return float(zero), float(slope), float(balance), float(moment)


def switching_charges(parameters, vctrl, balance, moment):
    """Charges at reset and after the recovery delay that give the model's pump the measured balance and the
    charge's first moment there."""
    bare = replace(parameters, reset_charge=0.0, recovery_charge=0.0)
    missing = -bare.cycle_charge(vctrl, balance)
    reset = bare.reset_time(balance)
    recovery = (moment - bare.cycle_moment(vctrl, balance) - missing * reset) / bare.recovery_delay
    return missing - recovery, recovery


def hold_ends(table, points, dwell=SWEEP_DWELL):
    """The rows of the sweep transient at the end of every hold, checked against the points."""
    time = measure._vector(table["time"], "time", minimum=2)
    rows = []
    for number in range(len(points)):
        end = 2 * (number + 1) * dwell
        found = np.flatnonzero(np.abs(time - end) < 1e-6 * dwell)
        if found.size == 0:
            raise BlockError(f"the pump sweep has no time point at the end of its hold at {points[number]:.4f} V")
        rows.append(found[-1])
    picked = {name: np.asarray(values)[rows] for name, values in table.items()}
    if np.max(np.abs(picked["v(hold)"] - points)) > 1e-6:
        raise BlockError("the pump sweep's held vctrl differs from the planned points")
    return picked


def measure_pump(deck, directory):
    pump = write_pump_deck(deck, directory)
    run_ngspice(pump, directory / "pump.log")
    table = measure.read_wrdata(directory / "pump_sweep.txt")

    # vmid from the transient's operating point, with vctrl at vdd/2
    vmid = float(table["v(vmid_idle)"][0])
    if not 0 < vmid < deck.vdd:
        raise BlockError(f"vmid is {vmid:.4f} V, outside the supply")
    points = sweep_points(deck.vdd)
    held = hold_ends(table, points)
    points, up, down, both, idle = pump_curves(points, *(held[f"i(vm_{name})"] for name in PUMP_COPIES))
    return dict(vmid=vmid, vctrl_points=points, up_current=up, down_current=down, both_current=both,
                idle_current=idle)


def measure_filter_detector(deck, directory, vctrl):
    detector = write_detector_deck(deck, directory, vctrl)
    run_ngspice(detector, directory / "detector.log")
    ac = measure.read_wrdata(directory / "detector_ac.txt")
    tran = measure.read_wrdata(directory / "detector_tran.txt")
    r, c1, c2, filter_error = fit_filter(ac["frequency"], ac["yr"] + 1j * ac["yi"])

    # timing from the aligned cycles alone
    t = tran["time"]
    aligned = t <= DETECTOR_FIRST_EDGE + DETECTOR_CYCLES * T_REF
    delay, overlap = detector_timing(t[aligned], *(tran[f"v({name})"][aligned] for name in ("ref", "fb", "up", "dn")),
                                     deck.vdd / 2, DETECTOR_FIRST_EDGE + 5e-9)

    # charge a cycle against offset; the first cycle after the step is left out, because the pump's charge takes
    # a cycle to settle to the new offset
    waves = [tran[name] for name in ("i(vctrl_det)", "v(ref)", "v(fb)")]
    aligned_cycles = cycle_charges(t[aligned], *(wave[aligned] for wave in waves), deck.vdd / 2, CHARGE_START)
    late_cycles = cycle_charges(t, *waves, deck.vdd / 2, DETECTOR_FIRST_EDGE + (DETECTOR_CYCLES + 0.5) * T_REF)
    zero_charge, slope, balance, moment = pump_balance(*(np.concatenate(pair)
                                                         for pair in zip(aligned_cycles, late_cycles)))
    return dict(r=r, c1=c1, c2=c2, filter_error=filter_error, detector_delay=delay, reset_overlap=overlap,
                zero_charge=zero_charge, charge_slope=slope, balance=balance, moment=moment)


# fractional mode: the lpf cell with frac high and the core's load on vco_in, and the detector and pump with frac
# high swept over +-2.5 ns of feedback offset at the detector's vctrl

FRAC_LAGS = (0.0, 0.0, -2.5e-9, -2.0e-9, -1.5e-9, -1.0e-9, -0.5e-9, 0.0, 0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9, 2.5e-9,
             0.0)
# the first cycle's period starts before the run and only settles the pump; of the cycles measured, the last
# repeats the first one's offset to show the pump's memory of the sweep
FRAC_SWEEP = slice(1, -1)
FRAC_CLEAR = 1e-9
FRAC_STATIC_TIME = 1.5e-9
# the up and down currents are fitted where a single source switches, clear of the overlap
FRAC_SINGLE = 0.4e-9
FRAC_FIT_BAND = (1e4, 1e8)


def write_fractional_deck(deck, directory, vctrl, vco_load, name="fractional", header=None):
    """The lpf cell in fractional mode driven for AC with vco_load on vco_in, and the detector and its pump in
    fractional mode with the feedback FRAC_LAGS late, the detector held clear until FRAC_CLEAR. With header (a
    mismatch sample's models in place of the deck's own) the deck holds the detector and pump alone."""
    vdd = deck.vdd
    lines = bench_lines(deck, "fractional filter and pump")
    # KLU takes the same time points as the default solver here at well under half its CPU
    lines.insert(-1, ".options klu")
    if header is not None:
        lines[1] = f".include {Path(header).resolve()}"
    else:
        lines += [
            "* filter for AC",
            f"vlpf lpfin 0 dc {vdd / 2:.4f} ac 1",
            "xlpf_ac lpfin lpfin_vco vdda vdda 0 lpf",
            f"cvco lpfin_vco 0 {vco_load:.4e}",
            "",
        ]
    lines += [
        "* detector with its pump held",
        "xbias_det vdda 0 0 ibv_det ibd_det ibc_det iba_det icp_det vmid_det bias",
        "rload_v_det ibv_det 0 4k",
        "rload_d_det ibd_det 0 4k",
        "rload_c_det ibc_det 0 8k",
    ]
    first = DETECTOR_FIRST_EDGE
    stop = first + (len(FRAC_LAGS) - 0.5) * T_REF + 0.5e-9
    feedback = [first + k * T_REF + lag for k, lag in enumerate(FRAC_LAGS)]
    lines += [
        f"vrefsrc refsrc 0 pulse({vdd} 0 {first - 50e-12:.4e} 100p 100p 4.9n 10n)",
        f"vfbsrc fbsrc 0 pwl({reference_pwl(vdd, feedback, stop)})",
        f"vpdpfd pdpfd 0 pwl(0 {vdd} {FRAC_CLEAR - 0.1e-9:.4e} {vdd} {FRAC_CLEAR:.4e} 0)",
    ]
    for source in ("ref", "fb"):
        lines += [
            f"r{source}src {source}src {source}in 50",
            f"x{source}inv {source}in 0 0 vddd vddd {source} sky130_fd_sc_hd__inv_2",
        ]

    # clk rests low, because only the charges are read here and they do not depend on the counted threshold
    lines += [
        "xpfd vddd 0 ref fb up upb dn dnb wide_pulse vddd pdpfd 0 pfd",
        "xcp_det vdda 0 up upb dn dnb icp_det iba_det vmid_det 0 vdda 0 vctrl_det cp",
        f"vctrl_det vctrl_det 0 {vctrl:.4f}",
        "xwide_load wide_pulse 0 0 vddd vddd wide_sink sky130_fd_sc_hd__inv_1",
        "cw_ref ref 0 20f",
        "cw_fb fb 0 20f",
        "cw_up up 0 3f",
        "cw_upb upb 0 3f",
        "cw_dn dn 0 3f",
        "cw_dnb dnb 0 3f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    lines.append(f"save {DETECTOR_VECTORS}" if header is not None else f"save i(vlpf) v(lpfin_vco) {DETECTOR_VECTORS}")
    if header is None:
        lines += [
            "ac dec 20 1k 1g",
            "let yr = real(-i(vlpf))",
            "let yi = imag(-i(vlpf))",
            "let hr = real(v(lpfin_vco))",
            "let hi = imag(v(lpfin_vco))",
            f"wrdata {name}_ac.txt yr yi hr hi",
        ]
    lines += [
        f"tran 5p {stop:.4e} 0 20p",
        f"wrdata {name}_tran.txt {DETECTOR_VECTORS}",
        ".endc",
        ".end",
    ]
    path = directory / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def third_order_network(s, r, c1, c2, r3, c3):
    """Admittance at vctrl and transfer from vctrl to vco_in of the fractional filter."""
    third = 1 / (r3 + 1 / (s * c3))
    return s * c2 + s * c1 / (1 + s * r * c1) + third, 1 / (1 + s * r3 * c3)


def fit_third_order(frequency, admittance, transfer, start, band=FRAC_FIT_BAND):
    """R, C1, C2, R3 and C3 of the fractional filter from its admittance at vctrl and its transfer to vco_in,
    and the largest residual (log magnitude or radians) over band."""
    frequency = measure._vector(frequency, "frequency", minimum=6)
    admittance = np.asarray(admittance, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    if admittance.shape != frequency.shape or transfer.shape != frequency.shape:
        raise BlockError("the admittance and transfer do not match the frequency sweep")
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(keep) < 6:
        raise BlockError("fewer than six frequencies in the fractional filter's fit band")
    s = 2j * np.pi * frequency[keep]

    def residual(x):
        model_y, model_h = third_order_network(s, *np.exp(x))
        return np.concatenate([np.log(np.abs(model_y / admittance[keep])), np.angle(model_y / admittance[keep]),
                               np.log(np.abs(model_h / transfer[keep])), np.angle(model_h / transfer[keep])])

    result = least_squares(residual, np.log(start), xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise BlockError(f"the fractional filter fit failed: {result.message}")
    return [float(value) for value in np.exp(result.x)], float(np.max(np.abs(result.fun)))


def fractional_pump(offsets, charges, single=FRAC_SINGLE):
    """Balance (offset of zero charge), up and down currents (slopes where one source switches) and the charge
    curve sorted by offset, from the sweep's cycles."""
    offsets = measure._vector(offsets, "offsets", minimum=4)
    charges = measure._vector(charges, "charges", minimum=4)
    if offsets.size != charges.size:
        raise BlockError("the offsets and charges differ in length")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise BlockError("two cycles of the fractional sweep share one offset")
    if np.any(np.diff(charges) <= 0):
        raise BlockError("the fractional charge does not rise with every later feedback")
    late, early = offsets >= single, offsets <= -single
    if np.count_nonzero(late) < 2 or np.count_nonzero(early) < 2:
        raise BlockError("the fractional sweep needs two offsets on each side beyond the overlap")
    up = np.polyfit(offsets[late], charges[late], 1)[0]
    down = np.polyfit(offsets[early], charges[early], 1)[0]
    if not charges[0] < 0 < charges[-1]:
        raise BlockError("the fractional charge does not change sign over the sweep")
    balance = float(measure.zero_crossing(offsets, charges))
    return dict(balance=balance, up_current=float(up), down_current=float(down), offsets=offsets, charges=charges)


def sample_header(text, seed):
    """A model header with the kit's mismatch switched on and the given seed."""
    text, count = re.subn(r"\bMC_MM_SWITCH\s*=\s*0\b", "MC_MM_SWITCH=1", text)
    if count != 1:
        raise BlockError("the model header does not set MC_MM_SWITCH=0 exactly once")
    text = re.sub(r"^\s*\.option\s+seed\s*=.*$\n?", "", text, flags=re.M | re.I)
    return text.rstrip("\n") + f"\n.option seed={seed}\n"


def fractional_charges(tran, vdd):
    """Offset current and the fractional pump's fit from the sweep's transient."""
    t = tran["time"]
    offset_current = -float(np.interp(FRAC_STATIC_TIME, t, tran["i(vctrl_det)"]))
    offsets, charges, _ = cycle_charges(t, tran["i(vctrl_det)"], tran["v(ref)"], tran["v(fb)"], vdd / 2,
                                        DETECTOR_FIRST_EDGE - 1e-9)
    if offsets.size != len(FRAC_LAGS) - 1:
        raise BlockError(f"the fractional run gave {offsets.size} whole cycles, not {len(FRAC_LAGS) - 1}")
    pump = fractional_pump(offsets[FRAC_SWEEP], charges[FRAC_SWEEP])
    repeat = (charges[-1] - charges[0]) / pump["up_current"]
    return dict(offset_current=offset_current, repeat=float(repeat), **pump)


def measure_fractional_samples(deck, directory, vctrl, seeds):
    """The fractional pump's charge against feedback offset at vctrl for each mismatch seed."""
    header = Path(deck.includes[0]).read_text()
    samples = {}
    for seed in seeds:
        name = f"fractional_sample_{seed}"
        sample = directory / f"{name}_header.spice"
        sample.write_text(sample_header(header, seed))
        path = write_fractional_deck(deck, directory, vctrl, 0.0, name=name, header=sample)
        run_ngspice(path, directory / f"{name}.log")
        samples[seed] = fractional_charges(measure.read_wrdata(directory / f"{name}_tran.txt"), deck.vdd)
    return samples


def measure_fractional(deck, directory, vctrl, vco_load, integer_r):
    """Fractional filter values and the pump's charge against feedback offset at vctrl."""
    path = write_fractional_deck(deck, directory, vctrl, vco_load)
    run_ngspice(path, directory / "fractional.log")
    ac = measure.read_wrdata(directory / "fractional_ac.txt")
    tran = measure.read_wrdata(directory / "fractional_tran.txt")
    start = [integer_r, 40e-12, 0.7e-12, 25e3, vco_load + 0.3e-12]
    (r, c1, c2, r3, c3), error = fit_third_order(ac["frequency"], ac["yr"] + 1j * ac["yi"],
                                                   ac["hr"] + 1j * ac["hi"], start)
    return dict(r=r, c1=c1, c2=c2, r3=r3, c3=c3, filter_error=error, **fractional_charges(tran, deck.vdd))


# oscillator

def write_tank_deck(deck, directory, name, band, amp, vctrl, saves, stop=TANK_STOP, dividers=False,
                    control_block=True):
    """The tank with its real bias, peak detector and div2, tuned from a fixture source through 1 kOhm into
    the lpf cell, so that vctrl is loaded as in the core. Without control_block, the deck ends before its control
    block, for a session.

    With dividers, cml2cmos drives outbuf, mmd at ratio 16 and the detector's clock gate (frac low) with their
    loads as in the core. Without, a kit inverter stands in for them, which moved the tank's frequency by 3 kHz at tt.
    """
    lines = absolute_preamble(deck, name, band, amp)
    lines += [
        "",
        f"vtune tune 0 {vctrl:.5f}",
        f"rtune tune vctrl {TUNE_RESISTANCE:g}",
        *VCTRL_LOAD,
        "xbias vdda 0 pd ib_vco ib_div ib_cmp ib_cpamp icp_ref vmid bias",
        "xvco vdda 0 tankp tankn vco_in band0 band1 band2 band3 band4 amp0 amp1 amp2 amp3 ib_vco pd 0 vco_core",
        "xcoil tankp tankn 0 coil",
        "xpeak vdda 0 tankp tankn ib_cmp pd amp_ok peakdet",
        "xdiv2 vdda 0 tankp tankn d2p d2n ib_div pd div2",
        "xconv vdda 0 d2p d2n clk1g6 pd cml2cmos",
    ]
    if dividers:
        lines += [
            "xout vddd 0 clk1g6 0 bypass pd clk_out outbuf",
            "xmmd vddd 0 clk1g6 0 0 0 0 vddd pd fb cnt mmd",
            "xfbbuf fb 0 0 vddd vddd fb_clk sky130_fd_sc_hd__buf_2",
            "xcntbuf cnt 0 0 vddd vddd cnt_clk sky130_fd_sc_hd__buf_2",
            "xfb_detector fb 0 0 vddd vddd fb_sink sky130_fd_sc_hd__inv_2",
            "xfb_load fb_clk 0 0 vddd vddd fb_clk_sink sky130_fd_sc_hd__inv_1",
            "xcnt_load cnt_clk 0 0 vddd vddd cnt_sink sky130_fd_sc_hd__inv_1",
            "xpfd_clock clk1g6 0 vddd 0 0 vddd vddd pfd_clock sky130_fd_sc_hd__nand3_1",
            "cload clk_out 0 250f",
            "cw_fb fb 0 12f",
            "cw_cnt cnt 0 12f",
            "cw_clk_out clk_out 0 10f",
        ]
    else:
        lines.append("xclk_load clk1g6 0 0 vddd vddd clk_sink sky130_fd_sc_hd__inv_2")
    lines += [
        "xamp_load amp_ok 0 0 vddd vddd amp_sink sky130_fd_sc_hd__inv_1",
        "ricp icp_ref 0 8k",
        "ramp ib_cpamp 0 40k",
        "cw_tankp tankp 0 6f",
        "cw_tankn tankn 0 6f",
        "cw_d2p d2p 0 3f",
        "cw_d2n d2n 0 3f",
        "cw_clk1g6 clk1g6 0 15f",
        ".ic v(tankp)=1.0 v(tankn)=0.8",
        *deck.divider_kick(""),
        "",
    ]
    lines += deck.control(name, stop, list(saves)) if control_block else [".end"]
    path = directory / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_load_deck(deck, directory, band, amp, vctrl):
    """The tank deck at its operating point with the lpf cell taken off vctrl, driven for AC through the fixture's
    1 kOhm, so that the admittance at vctrl is the core's own."""
    path = write_tank_deck(deck, directory, "vctrl_load", band, amp, vctrl, ["v(vctrl)"])
    body = path.read_text().split(".control")[0].splitlines()
    source = f"vtune tune 0 {vctrl:.5f}"
    if source not in body:
        raise BlockError("the tank deck has no tuning source to drive for AC")
    body = [f"vtune tune 0 dc {vctrl:.5f} ac 1" if line == source else line for line in body
            if line not in VCTRL_LOAD and not line.startswith(".ic")]

    # with the filter gone the varactors go straight onto vctrl
    body = [line.replace(" vco_in ", " vctrl ") if line.startswith("xvco ") else line for line in body]
    body += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac dec 5 {LOAD_BAND[0]:.3e} {LOAD_BAND[1]:.3e}",
        "let vr = real(v(vctrl))",
        "let vi = imag(v(vctrl))",
        "wrdata vctrl_load.txt vr vi",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(body) + "\n")
    return path


def load_capacitance(frequency, vctrl):
    """Mean capacitance of the node behind the 1 kOhm fixture resistor, from its complex voltage."""
    frequency = measure._vector(frequency, "frequency", minimum=2)
    vctrl = np.asarray(vctrl, dtype=complex)
    admittance = (1 - vctrl) / (TUNE_RESISTANCE * vctrl)
    capacitance = admittance.imag / (2 * np.pi * frequency)
    if not np.all(capacitance > 0):
        raise BlockError("the core's load on vctrl is not capacitive over the loop's band")
    return float(np.mean(capacitance))


def measure_vctrl_load(deck, directory, band, amp, vctrl):
    """The varactors' capacitance on vctrl at the operating point of the landed band, which adds to the lpf
    cell's C2."""
    path = write_load_deck(deck, directory, band, amp, vctrl)
    run_ngspice(path, directory / "vctrl_load.log")
    data = np.loadtxt(directory / "vctrl_load.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 2:
        raise BlockError("the vctrl load run wrote no usable table")
    return load_capacitance(data[:, 0], data[:, 1] + 1j * data[:, 2])


def tank_figures(data, vdd):
    """Frequency from FREQUENCY_START to TANK_STOP, differential peak amplitude over the last
    AMPLITUDE_WINDOW of the run, and amp_ok at its end."""
    t = data["time"]
    if t[-1] < TANK_STOP * (1 - 1e-6):
        raise BlockError(f"the tank run ends at {t[-1] * 1e9:.2f} ns, before {TANK_STOP * 1e9:.0f} ns")
    difference = data["v(tankp)"] - data["v(tankn)"]
    inside = t <= TANK_STOP * (1 + 1e-6)
    frequency = measure.frequency(t[inside], difference[inside], 0.0, start=FREQUENCY_START)
    window = difference[t >= t[-1] - AMPLITUDE_WINDOW]
    amplitude = float(0.5 * (window.max() - window.min()))
    amp_ok = float(data["v(amp_ok)"][-1]) > vdd / 2
    return frequency, amplitude, amp_ok


def divider_delay(t, tank, halves, clock, fb, level):
    """Tank zero crossing to fb rising, as the sum of the three stages' delays, each taken from the latest
    edge of its input before its output edge (each stage is faster than its input's period)."""
    tank_edges = np.sort(np.concatenate([measure.crossings(t, tank, 0.0, "rise"),
                                         measure.crossings(t, tank, 0.0, "fall")]))
    half_edges = np.sort(np.concatenate([measure.crossings(t, halves, 0.0, "rise"),
                                         measure.crossings(t, halves, 0.0, "fall")]))
    clock_edges = measure.crossings(t, clock, level, "rise")
    fb_edges = measure.crossings(t, fb, level, "rise")
    fb_edges = fb_edges[fb_edges > t[-1] / 3]
    if fb_edges.size == 0:
        raise BlockError("the divider gave no feedback edge in the tank run")
    delays = []
    for edge in fb_edges:
        clock_edge = _last_before(clock_edges, edge)
        half_edge = _last_before(half_edges, clock_edge)
        tank_edge = _last_before(tank_edges, half_edge)
        delays.append(edge - tank_edge)
    return float(np.mean(delays))


def fit_tuning(points, vdd, inductance=INDUCTANCE):
    """The bank and varactor law fitted to (band, vctrl, frequency) points; returns the law's fields and the
    largest error in Hz."""
    points = [(int(band), float(v), float(f)) for band, v, f in points]
    if len(points) < BAND_BITS + 4:
        raise BlockError(f"the tuning fit needs at least {BAND_BITS + 4} points, got {len(points)}")
    bands = np.array([band for band, _, _ in points])
    volts = np.array([v for _, v, _ in points])
    freqs = np.array([f for _, _, f in points])
    if len(set(volts.round(4))) < 4:
        raise BlockError("the tuning fit needs at least four control voltages")
    if np.any(freqs <= 0) or not np.all(np.isfinite(freqs)):
        raise BlockError("tuning frequencies must be positive")
    off = np.array([[0.0 if (band >> bit) & 1 else 1.0 for bit in range(BAND_BITS)] for band in bands])
    capacitance = 1 / (inductance * (2 * np.pi * freqs) ** 2)
    scale = 1e-15

    def linear(center, width):
        matrix = np.column_stack([np.ones(len(points)), off, -np.tanh((volts - center) / width)])
        solution, *_ = np.linalg.lstsq(matrix, capacitance / scale, rcond=None)
        return solution

    def law(x):
        fixed, *rest = x
        bits, span, center, width = rest[:BAND_BITS], rest[BAND_BITS], rest[BAND_BITS + 1], rest[BAND_BITS + 2]
        total = (fixed + off @ np.array(bits) - span * np.tanh((volts - center) / width)) * scale
        return 1 / (2 * np.pi * np.sqrt(inductance * np.maximum(total, 1e-18)))

    start = np.concatenate([linear(vdd / 2, 1.0), [vdd / 2, 1.0]])
    lower = [0.0] + [0.0] * BAND_BITS + [0.0, -vdd, 0.05]
    upper = [np.inf] * (BAND_BITS + 2) + [2 * vdd, 10.0]
    start = np.clip(start, np.array(lower) + 1e-9, np.array(upper) - 1e-9)
    result = least_squares(lambda x: (law(x) - freqs) / 1e6, start, bounds=(lower, upper),
                           xtol=1e-14, ftol=1e-14, gtol=1e-14)
    fixed, *rest = result.x
    fields = dict(inductance=inductance, fixed_capacitance=fixed * scale,
                  bit_capacitance=np.array(rest[:BAND_BITS]) * scale, varactor_span=rest[BAND_BITS] * scale,
                  varactor_center=rest[BAND_BITS + 1], varactor_width=rest[BAND_BITS + 2])
    error = float(np.max(np.abs(law(result.x) - freqs)))
    return fields, error


def nearest_at_vmid(points):
    """Code nearest the target at vmid on the bank fitted to the vmid points alone, with the bits adding in
    capacitance. It only places the varactor points of the tuning fit; the band search is the RTL's."""
    measured = {int(band): float(f) for band, _, f in points}
    if len(measured) < BAND_BITS + 1:
        raise BlockError(f"the bank needs at least {BAND_BITS + 1} codes at vmid, got {len(measured)}")
    codes = np.array(sorted(measured))
    off = np.array([[0.0 if (code >> bit) & 1 else 1.0 for bit in range(BAND_BITS)] for code in codes])
    matrix = np.column_stack([np.ones(codes.size), off])
    if np.linalg.matrix_rank(matrix) < BAND_BITS + 1:
        raise BlockError("the codes at vmid do not tell every bit of the bank apart")
    inverse = np.array([1 / measured[code] ** 2 for code in codes])
    solution, *_ = np.linalg.lstsq(matrix, inverse, rcond=None)
    every = np.array([[1.0] + [0.0 if (code >> bit) & 1 else 1.0 for bit in range(BAND_BITS)]
                      for code in range(BAND_TOP + 1)]) @ solution
    if np.any(every <= 0):
        raise BlockError("the bank's steps add up to more than its capacitance")
    return int(np.argmin(np.abs(1 / np.sqrt(every) - F_TARGET)))


def rtl_search(parameters, directory):
    """Band code where pll_ctrl's search lands against the model of the parameters, from the logic bench's
    search action. Under preset only the bands at vmid move the count, so the law, vmid and the divider delay
    are the parameters that matter."""
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    logic = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(logic)
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / "search_parameters.json"
    parameters.to_json(path)
    return logic.search(path, directory)


def tank_alters(deck, band, vctrl):
    """Commands that set the band and tuning sources of a tank deck to the values that write_tank_deck writes."""
    lines = [f"alter vband{bit} = {deck.vdd * ((band >> bit) & 1)}" for bit in range(BAND_BITS)]
    return lines + [f"alter vtune = {vctrl:.5f}"]


class Tuning:
    """Tank runs at held control voltages, in one ngspice session with the dividers and one without."""

    def __init__(self, deck, directory, amp, log):
        self.deck, self.directory, self.amp, self.log = deck, directory, amp, log
        self.runs = {}
        self.measured = {}
        self.sessions = {}

    def session(self, band, vctrl, saves, stop, dividers):
        if dividers not in self.sessions:
            name = "tank_div_session" if dividers else "tank_session"
            path = write_tank_deck(self.deck, self.directory, name, band, self.amp, vctrl, saves, stop, dividers,
                                   control_block=False)
            settings, _ = session_commands(self.deck.control(name, stop, list(saves)))
            self.sessions[dividers] = Session(path, self.directory / f"{name}.log", settings)
        return self.sessions[dividers]

    def run(self, band, vctrl, dividers=False):
        key = (band, round(vctrl, 4), dividers)
        if key not in self.runs:
            name = f"tank_b{band}_v{int(round(vctrl * 1000))}" + ("_div" if dividers else "")
            saves = ["v(tankp)", "v(tankn)", "v(amp_ok)"]
            if dividers:
                saves += DIVIDER_NODES
            stop = DIVIDER_STOP if dividers else TANK_STOP
            session = self.session(band, vctrl, saves, stop, dividers)
            _, commands = session_commands(self.deck.control(name, stop, saves))
            session.run(name, tank_alters(self.deck, band, vctrl) + commands, self.directory / f"{name}.log")
            data = measure.read_wrdata(self.directory / f"{name}.txt")
            frequency, amplitude, amp_ok = tank_figures(data, self.deck.vdd)
            self.runs[key] = dict(band=band, vctrl=vctrl, frequency=frequency, amplitude=amplitude, amp_ok=amp_ok,
                                  data=data)
            self.measured.setdefault(key[:2], (band, vctrl, frequency))
            self.log(f"band {band} at {vctrl:.3f} V{' with dividers' if dividers else ''}: "
                     f"{frequency / 1e9:.4f} GHz, {amplitude:.3f} V ({session.seconds():.0f} s)")
        return self.runs[key]

    def points(self):
        """(band, vctrl, frequency) once for every band and voltage measured."""
        return list(self.measured.values())

    def close(self, dividers=None):
        """Ends the session with or without the dividers, or both."""
        for key in [key for key in self.sessions if dividers is None or key == dividers]:
            self.sessions.pop(key).close()


class SessionTank(Tank):
    """The loop bench's tank runs at held control voltages, with every band in one ngspice session."""

    def __init__(self, deck, amp, log):
        super().__init__(deck, amp, log)
        self.sessions = {}

    def frequency(self, code, vctrl):
        key = (code, round(vctrl, 4))
        if key not in self.frequencies:
            name = f"tank_b{code}_v{int(round(vctrl * 1000))}"
            saves = ["v(tankp)", "v(tankn)"]
            if code not in self.sessions:
                circuit = f"tank_b{code}_session"
                path = self.deck.write_tank(circuit, code, self.amp, vctrl, LOOP_TANK_STOP, saves, loop_filter=True)
                path.write_text(path.read_text().split("\n.control\n")[0] + "\n.end\n")
                settings, _ = session_commands(self.deck.control(circuit, LOOP_TANK_STOP, saves))
                self.sessions[code] = Session(path, path.with_suffix(".log"), settings)
            session = self.sessions[code]
            _, commands = session_commands(self.deck.control(name, LOOP_TANK_STOP, saves))
            session.run(name, [f"alter vtune = {vctrl:.5f}"] + commands, self.deck.run_dir / f"{name}.log")
            data = measure.read_wrdata(self.deck.run_dir / f"{name}.txt")
            self.frequencies[key] = tank_frequency(data, start=LOOP_TANK_STOP - LOOP_TANK_WINDOW)
            self.log(f"band {code} at {vctrl:.3f} V: {self.frequencies[key] / 1e9:.4f} GHz "
                     f"({session.seconds():.0f} s)")
        return self.frequencies[key]

    def close(self):
        for session in self.sessions.values():
            session.close()
        self.sessions.clear()


def measure_blocks(deck, directory, log=None):
    """Parameters of the model at the deck's corner, and a table of what was measured, all at the amp code on
    which the trim lands there."""
    log = log or (lambda text: None)
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    vdd = deck.vdd

    log("pump")
    before = child_cpu()
    pump = measure_pump(deck, directory)
    vmid = pump["vmid"]
    log(f"vmid {vmid:.4f} V ({child_cpu() - before:.0f} s)")

    # every tank run below is at the code of the logic's own trim
    trimmed = trim.landed_code(deck, directory / "trim", log)
    amp = trimmed.code

    # bank at vmid, and the varactor on the code nearest the target there
    tuning = Tuning(deck, directory, amp, log)
    try:
        for code in BANK_CODES:
            tuning.run(code, vmid)
        near = nearest_at_vmid(tuning.points())
        log(f"varactor points on band {near}")
        nearby = tuning.run(near, vmid, dividers=True)
        for offset in VARACTOR_OFFSETS:
            tuning.run(near, vmid + offset)
        law, error = fit_tuning(tuning.points(), vdd)
        log(f"tuning law fits {len(tuning.points())} points within {error / 1e6:.2f} MHz")
        if error > FIT_LIMIT_MHZ * 1e6:
            raise BlockError(f"the tuning law misses a measured point by {error / 1e6:.2f} MHz")
        tuning.close(dividers=False)

        # the RTL's search on the law, with the divider delay and amp code of the varactor band. The law is not
        # refitted after the landing, so the model bench's start-up sees the same bands at vmid as this search.
        before = child_cpu()
        preliminary = Parameters.nominal(vdd=vdd, vmid=vmid, **law, divider_delay=tank_divider_delay(nearby, vdd),
                                         amp_ok_code=amp)
        search = rtl_search(preliminary, directory / "search")
        band = int(search["band_code"])
        if search["cal_fail"]:
            raise BlockError(f"the band search ends in cal_fail at band {band}")
        log(f"search lands in band {band} after {search['end_us']:.2f} us ({child_cpu() - before:.0f} s)")
        landed = tuning.run(band, vmid, dividers=True)
        miss = abs(preliminary.band_frequency(band, vmid) - landed["frequency"])
        log(f"tuning law misses band {band} at vmid by {miss / 1e6:.2f} MHz")
        if miss > FIT_LIMIT_MHZ * 1e6:
            raise BlockError(f"the tuning law misses the landed band {band} at vmid by {miss / 1e6:.2f} MHz")
    finally:
        tuning.close()

    # filter and detector, with the detector's pump held at the landed band's lock voltage
    lock = preliminary.lock_voltage(band)
    at = vmid if lock is None else lock
    before = child_cpu()
    blocks = measure_filter_detector(deck, directory, at)
    balance = blocks["balance"]
    log(f"filter and detector at {at:.4f} V: R {blocks['r'] / 1e3:.2f} kOhm, C1 {blocks['c1'] * 1e12:.3f} pF, "
        f"C2 {blocks['c2'] * 1e12:.3f} pF, detector delay {blocks['detector_delay'] * 1e12:.0f} ps, "
        f"overlap {blocks['reset_overlap'] * 1e12:.0f} ps, {blocks['zero_charge'] * 1e15:.3f} fC a cycle at zero "
        f"offset, {blocks['charge_slope'] * 1e6:.1f} fC/ns, balance at {balance * 1e12:.1f} ps with a first moment "
        f"of {blocks['moment'] * 1e24:.3f} fC ns ({child_cpu() - before:.0f} s)")

    delay = tank_divider_delay(landed, vdd)

    # the varactors sit on vctrl beside the lpf cell's C2
    before = child_cpu()
    vctrl_load = measure_vctrl_load(deck, directory, band, amp, at)
    log(f"vctrl load of the core in band {band} at {at:.4f} V: {vctrl_load * 1e12:.3f} pF, C2 with it "
        f"{(blocks['c2'] + vctrl_load) * 1e12:.3f} pF ({child_cpu() - before:.0f} s)")

    parameters = Parameters(
        vdd=vdd, vctrl_points=pump["vctrl_points"], up_current=pump["up_current"],
        down_current=pump["down_current"], both_current=pump["both_current"],
        leakage=float(np.interp(at, pump["vctrl_points"], pump["idle_current"])),
        r=blocks["r"], c1=blocks["c1"], c2=blocks["c2"] + vctrl_load, vmid=vmid, **law,
        reset_overlap=blocks["reset_overlap"], detector_delay=blocks["detector_delay"], divider_delay=delay,
        amp_ok_code=amp)

    # charges that move the model's balance to the transistors' and give its pulse their first moment
    parameters.reset_charge, parameters.recovery_charge = switching_charges(parameters, at, balance,
                                                                            blocks["moment"])
    log(f"reset charge {parameters.reset_charge * 1e15:.3f} fC, recovery charge "
        f"{parameters.recovery_charge * 1e15:.3f} fC")

    table = dict(corner=deck.corner, vmid_v=vmid, r_ohm=blocks["r"], c1_f=blocks["c1"], c2_f=blocks["c2"],
                 vctrl_load_f=vctrl_load,
                 filter_fit_error=blocks["filter_error"], detector_delay_s=blocks["detector_delay"],
                 reset_overlap_s=blocks["reset_overlap"], divider_delay_s=delay, leakage_a=parameters.leakage,
                 detector_vctrl_v=at, zero_charge_c=blocks["zero_charge"], charge_slope_a=blocks["charge_slope"],
                 balance_s=balance, moment_cs=blocks["moment"], reset_charge_c=parameters.reset_charge,
                 recovery_charge_c=parameters.recovery_charge,
                 varactor_band=near, search_band=band, search_end_us=search["end_us"],
                 search_divider_delay_s=preliminary.divider_delay, search_amp_ok_code=preliminary.amp_ok_code,
                 tuning_fit_error_hz=error, landed_law_error_hz=miss, amplitude_v=landed["amplitude"],
                 amp_ok_at_amp=landed["amp_ok"], amp=amp, amp_ok_code=amp, trim_steps=trimmed.steps,
                 tank_points=[dict(band=number, vctrl=v, frequency=f) for number, v, f in tuning.points()])
    return parameters, table


def tank_divider_delay(run, vdd):
    data = run["data"]
    return divider_delay(data["time"], data["v(tankp)"] - data["v(tankn)"], data["v(d2p)"] - data["v(d2n)"],
                         data["v(clk1g6)"], data["v(fb)"], vdd / 2)

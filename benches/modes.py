#!/usr/bin/env python3
"""Modes and start-up of the whole pll_core on transistors with pll_ctrl acting through d_cosim."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import blocks, cosim, loopdeck, measure, model, settle  # noqa: E402
from ventankpll.loopdeck import EDGE, T_REF, TMAX, Deck, Tank, child_cpu, own_cpu, reference_pwl  # noqa: E402
from ventankpll.spice import ROOT, SimulationError, corner_from_environment, run_ngspice  # noqa: E402

FIRST_FALL = 5e-9
POWER_DOWN_WRITE = 0
POWER_DOWN_CYCLES = 5
BYPASS_WRITE = 1
BYPASS_CYCLES = 10
# half of the reference's 100 ps edge, the fastest in the bypass run
BYPASS_STEP = 50e-12
RESET_CYCLES = 2
STARTUP_CYCLES = 290
SEARCH_CYCLES = 300
LOCK_CYCLES = 160
# the sequencer's amp code from reset until the trim
RESET_AMP = 8
LAW_SPAN = 0.05
ALIGN_RUNS = 8
ALIGN_TOLERANCE = 20e-12
WHOLE_PHASE = T_REF / 4
# mmd holds fb high for two clk periods (1.25 ns at 1.6 GHz), and a pulse that it gives from its operating
# point can be one period long
FB_HIGH = 1e-9
INVERTER_GUESS = 40e-12
# the vco bench starts its core from the same route imbalance
IMBALANCE = "cimbalance xpll.tankp 0 2f"
SAVES = ["v(ref_in)", "v(clk_out)", "v(pd)", "v(preset)", "v(bypass)", "v(amp_ok)", "v(fb_clk)",
         "v(cnt_clk)", "v(wide_pulse)", "v(lock_level)", "i(vdda)", "i(vddd)"]


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", choices=("modes", "startup", "search", "lock"), default="modes",
                        help="modes: the power-down and bypass writes; startup: from reset through the amplitude "
                             "trim into the band search; search: the band search's first two steps; lock: TRACK "
                             "until lock")
    parser.add_argument("--corner", default="tt", help="corner of a plain run (ignored under signoff)")
    parser.add_argument("--amp", type=int, default=None,
                        help="amp code of the search or lock run in place of the trim's landed code")
    parser.add_argument("--cycles", type=int, default=None,
                        help="reference cycles of the startup, search or lock run in place of the bench's own")
    parser.add_argument("--run-dir", default=None)
    return parser.parse_args()


class Progress(loopdeck.Progress):
    def __init__(self, path):
        super().__init__(path, "a")

    def cycles(self, name, total, every):
        reported = [-1]

        def watch(time):
            cycle = min(int(time / T_REF), total)
            if cycle // every > reported[0]:
                reported[0] = cycle // every
                self(f"{name}: cycle {cycle} of {total}")
        return watch


def free_reference(vdd, cycles, tstop):
    """Falls of a free 100 MHz reference; the logic's ref_clk rises half a period after each."""
    return reference_pwl(vdd, [FIRST_FALL + k * T_REF for k in range(cycles) if FIRST_FALL + k * T_REF < tstop],
                         tstop)


def filter_start(deck, voltage):
    # vco_in starts with vctrl, because the operating point with the logic's buffers on frac and ratio
    # otherwise fails gmin stepping at the varactors behind the filter's third pole
    return [f".ic v(xpll.xlpf.{deck.filter_node})={voltage:.5f} v(xpll.vctrl)={voltage:.5f} "
            f"v(xpll.vco_in)={voltage:.5f}",
            f".nodeset v(xpll.vmid)={deck.vdd / 2:.4f}"]


def run_logic_deck(deck, name, compiled, start_levels, arguments, ref_pwl, tstop, initial, watch=None,
                   saves=SAVES, marks=(), max_step=TMAX):
    def writer(deck, name, **_):
        return cosim.write_deck(deck, name, compiled, start_levels, arguments, ref_pwl, tstop, saves,
                                initial=initial, marks=marks, max_step=max_step)
    data, seconds = deck.run(name, writer=writer, watch=watch)
    events = cosim.read_events((deck.run_dir / f"{name}.log").read_text(errors="replace"))
    return data, events, seconds


def supply_current(data):
    return -(data["i(vdda)"] + data["i(vddd)"])


def window_mean(t, value, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no samples from {start:.4e} to {stop:.4e} s")
    return float(np.trapezoid(value[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def edge_after(t, v, level, edge, after, name):
    edges = measure.crossings(t, v, level, edge)
    edges = edges[edges > after]
    if edges.size == 0:
        raise SimulationError(f"{name} never {edge}s after {after * 1e9:.1f} ns")
    return float(edges[0])


# power-down and bypass


def power_down_run(deck, compiled, log):
    """The core from the operating point of BIAS with the logic deposited there, then CTRL mode 3."""
    vdd = deck.vdd
    tstop = (POWER_DOWN_CYCLES + 0.5) * T_REF
    start = cosim.levels(16, 8, preset=1)
    initial = [".ic v(xpll.tankp)=1.0 v(xpll.tankn)=0.8", *deck.divider_kick("xpll."), *filter_start(deck, vdd / 2)]
    arguments = cosim.plusargs("bias", band=16, amp=RESET_AMP, write=(POWER_DOWN_WRITE, cosim.CTRL, cosim.POWER_DOWN))
    data, events, seconds = run_logic_deck(deck, "power_down", compiled, start, arguments,
                                           free_reference(vdd, POWER_DOWN_CYCLES + 1, tstop), tstop, initial)
    log(f"power-down run {seconds:.0f} s")
    figures = power_down_figures(data, events, vdd)

    # the tail's gate line and the filters discharge for tens of microseconds after pd, so the leakage is
    # the operating point of the core held at the levels that the logic left
    held = cosim.driven_levels(events)
    if not held["pd"]:
        raise SimulationError("the logic left pd low")
    path = cosim.write_leakage_deck(deck, "leakage", held, reference_level=1)
    text = run_ngspice(path, deck.run_dir / "leakage.log")
    figures["pd_leakage_ua"] = cosim.read_supply_current(text) * 1e6
    return figures


def power_down_figures(data, events, vdd):
    """Current and clk_out before and after the core's pd rises; clk_out is judged from one reference cycle
    after pd to the end."""
    half = vdd / 2
    t = data["time"]
    written = cosim.first_time(events, "write", addr=cosim.CTRL, data=cosim.POWER_DOWN)
    if written is None:
        raise SimulationError("the logic did not take the mode 3 write")
    if cosim.first_time(events, "outputs", pd=1) is None:
        raise SimulationError("the logic never asserted pd after the write")
    pd_rise = edge_after(t, data["v(pd)"], half, "rise", written, "pd")
    current = supply_current(data)
    clock = data["v(clk_out)"]
    before = measure.crossings(t, clock, half, "rise")
    before = before[before < pd_rise]
    if before.size < 4:
        raise SimulationError(f"clk_out rose {before.size} times before pd, not at least four")
    settled = pd_rise + T_REF
    if float(t[-1]) < settled + T_REF / 2:
        raise SimulationError("the run ends too soon after pd to judge the power-down")
    return {
        "run_current_ma": window_mean(t, current, pd_rise - T_REF, pd_rise - EDGE) * 1e3,
        "run_clk_out_rises": int(before.size),
        "pd_clk_out_v": float(np.max(clock[t >= settled])),
        "pd_current_ua": window_mean(t, current, float(t[-1]) - T_REF / 2, float(t[-1])) * 1e6,
        "pd_after_write_ns": (pd_rise - written) * 1e9,
    }


def bypass_run(deck, compiled, log):
    """The logic from reset with the core powered down, then CTRL mode 2; nothing runs faster than the
    reference, so the step limit is the reference's."""
    vdd = deck.vdd
    tstop = (BYPASS_CYCLES + 0.5) * T_REF
    initial = filter_start(deck, vdd / 2)
    arguments = cosim.plusargs("reset", reset_cycles=0, write=(BYPASS_WRITE, cosim.CTRL, cosim.BYPASS))
    data, events, seconds = run_logic_deck(deck, "bypass", compiled, cosim.RESET_LEVELS, arguments,
                                           free_reference(vdd, BYPASS_CYCLES + 1, tstop), tstop, initial,
                                           max_step=BYPASS_STEP)
    log(f"bypass run {seconds:.0f} s")
    return bypass_figures(data, events, vdd)


def bypass_figures(data, events, vdd):
    """Frequency and swing of clk_out from the first rise a reference cycle after bypass reached the core."""
    half = vdd / 2
    t = data["time"]
    written = cosim.first_time(events, "write", addr=cosim.CTRL, data=cosim.BYPASS)
    if written is None:
        raise SimulationError("the logic did not take the mode 2 write")
    bypass_rise = edge_after(t, data["v(bypass)"], half, "rise", written, "bypass")
    if np.min(data["v(pd)"][t >= bypass_rise]) < half:
        raise SimulationError("pd fell while bypass was asserted")
    clock = data["v(clk_out)"]
    rises = measure.crossings(t, clock, half, "rise")
    rises = rises[rises > bypass_rise + T_REF]
    if rises.size < 4:
        raise SimulationError(f"clk_out rose {rises.size} times in bypass, not at least four")
    inside = (t >= rises[0]) & (t <= rises[-1])
    return {
        "bypass_freq_mhz": (rises.size - 1) / (rises[-1] - rises[0]) / 1e6,
        "bypass_swing_v": float(np.max(clock[inside]) - np.min(clock[inside])),
        "bypass_cycles": int(rises.size - 1),
        "bypass_after_write_ns": (bypass_rise - written) * 1e9,
    }


def modes(deck, compiled, log):
    figures = {}
    figures.update(power_down_run(deck, compiled, log))
    figures.update(bypass_run(deck, compiled, log))
    return figures


# start-up from reset


def startup_run(deck, compiled, log, cycles=STARTUP_CYCLES):
    """From reset through OFF, BIAS and AMP into the band search, with the core off at the operating point."""
    tstop = (cycles + 0.5) * T_REF
    data, events, seconds = run_logic_deck(
        deck, "startup", compiled, cosim.RESET_LEVELS, cosim.plusargs("reset", reset_cycles=RESET_CYCLES),
        free_reference(deck.vdd, cycles + 1, tstop), tstop, [IMBALANCE, *filter_start(deck, deck.vdd / 2)],
        watch=log.cycles("startup", cycles, 10), marks=[k * 10 * T_REF for k in range(1, cycles // 10)])
    log(f"start-up run {seconds:.0f} s")
    figures = startup_figures(data, events, deck.vdd)
    figures["startup_run_cpu_s"] = seconds
    return figures


def startup_figures(data, events, vdd):
    half = vdd / 2
    t = data["time"]
    released = cosim.first_time(events, "reset")
    if released is None:
        raise SimulationError("the logic was never released from reset")
    pd_fall = edge_after(t, data["v(pd)"], half, "fall", released, "pd")
    amp_ok_rises = measure.crossings(t, data["v(amp_ok)"], half, "rise")
    amp_ok_rises = amp_ok_rises[amp_ok_rises > pd_fall]
    amp_results = [value for _, value in cosim.reads(events, cosim.AMP_RESULT)]
    names = [name for _, name in cosim.states(events)]
    if "BAND" not in names:
        raise SimulationError(f"the logic did not reach BAND; states read {names}")
    if not amp_results:
        raise SimulationError("AMP_RESULT was never read")
    if not amp_ok_rises.size:
        raise SimulationError("amp_ok never rose after pd fell")
    return {
        "reset_release_ns": released * 1e9,
        "bias_start_ns": pd_fall * 1e9,
        "amp_ok_rise_ns": (amp_ok_rises[0] - pd_fall) * 1e9,
        "amp_code": amp_results[-1],
        "amp_codes_driven": [event.values["amp"] for event in events if event.kind == "outputs"],
        "states": names,
    }


def search_run(deck, compiled, amp, log, cycles=SEARCH_CYCLES):
    """The band search's first two steps, the logic deposited at the start of BAND and the core at the
    operating point of that state, with the tank and divider kicked."""
    tstop = (cycles + 0.5) * T_REF
    initial = [".ic v(xpll.tankp)=1.0 v(xpll.tankn)=0.8", *deck.divider_kick("xpll."),
               *filter_start(deck, deck.vdd / 2)]
    data, events, seconds = run_logic_deck(
        deck, "search", compiled, cosim.levels(16, amp, preset=1), cosim.plusargs("band", band=16, amp=amp),
        free_reference(deck.vdd, cycles + 1, tstop), tstop, initial,
        watch=log.cycles("search", cycles, 10), marks=[k * 10 * T_REF for k in range(1, cycles // 10)])
    log(f"search run {seconds:.0f} s")
    windows = [(event.time, event.values["band"], event.values["count"]) for event in events
               if event.kind == "window"]
    if not windows:
        raise SimulationError("the band search counted no window")
    counts = [value for _, value in cosim.reads(events, cosim.COUNT)]
    figures = {"amp_code": amp, "search_run_cpu_s": seconds}
    for number, (time, band, count) in enumerate(windows):
        figures[f"window{number}_band"] = band
        figures[f"window{number}_count"] = count
        figures[f"window{number}_end_us"] = time * 1e6
    figures["count_reads"] = counts
    figures["bands_driven"] = [event.values["band"] for event in events if event.kind == "outputs"]
    return figures


# lock from TRACK


def lock_state(deck, amp, log):
    """Band, amp code, lock voltage and static phase error as the hold bench finds them, at the trim's own code
    unless amp is given."""
    parameters, table = blocks.measure_blocks(deck, deck.run_dir / "blocks", log)
    band = table["search_band"]
    amp = int(table["amp"]) if amp is None else amp
    centre = parameters.lock_voltage(band)
    centre = parameters.vmid if centre is None else min(max(centre, LAW_SPAN), deck.vdd - LAW_SPAN)
    tank = Tank(deck, amp, log)
    for offset in (-LAW_SPAN, 0.0, LAW_SPAN):
        tank.frequency(band, centre + offset)
    law = settle.fit_law(band, [(v, f) for (code, v), f in tank.frequencies.items() if code == band])
    if abs(law.v_lock - centre) > LAW_SPAN:
        tank.frequency(band, law.v_lock)
        law = settle.fit_law(band, [(v, f) for (code, v), f in tank.frequencies.items() if code == band])
    _, errors = model.settle(parameters, band)
    log(f"band {band}, amp {amp}, lock voltage {law.v_lock:.4f} V, kvco {law.kvco / 1e6:.1f} MHz/V, "
        f"static phase error {errors[-1] * 1e12:.1f} ps")
    return band, amp, law, float(errors[-1])


def lock_initial(deck, v_lock):
    return [".ic v(xpll.tankp)=1.0 v(xpll.tankn)=0.8", *deck.divider_kick("xpll."), *deck.detector_clear("xpll."),
            f".ic v(xpll.xlpf.{deck.filter_node})={v_lock:.5f} v(xpll.vctrl)={v_lock:.5f} v(xpll.vco_in)={v_lock:.5f}",
            f".nodeset v(xpll.vmid)={deck.vdd / 2:.4f}"]


def meeting_falls(edges, error, inverter_delay):
    """Reference source falls that put the detector's reference edge error before each feedback edge."""
    return [float(edge) - error - inverter_delay for edge in edges]


def align(deck, compiled, arguments, start_levels, initial, error, log):
    """Reference falls that meet every feedback edge up to and including the first whole period's, found by
    short runs of the same deck: each run shows the feedback edges up to the first that no reference edge meets
    yet, which the next run meets. Returns the feedback edges, the counted one last, and the inverter's delay."""
    vdd = deck.vdd
    half = vdd / 2
    met = []
    inverter_delay = INVERTER_GUESS
    stop = 14e-9
    for attempt in range(ALIGN_RUNS):
        falls = meeting_falls(met, error, inverter_delay)
        source = reference_pwl(vdd, falls, stop) if falls else f"0 {vdd} {stop + 1e-9:.6e} {vdd}"
        data, _, seconds = run_logic_deck(deck, "align", compiled, start_levels, arguments, source, stop, initial,
                                          saves=["v(ref_in)", "v(xpll.ref)", "v(xpll.fb)"])
        t = data["time"]
        rises = measure.crossings(t, data["v(xpll.fb)"], half, "rise")
        falls_fb = measure.crossings(t, data["v(xpll.fb)"], half, "fall")
        if falls:
            source_falls = measure.crossings(t, data["v(ref_in)"], half, "fall")
            detector = measure.crossings(t, data["v(xpll.ref)"], half, "rise")
            inverter_delay = float(np.median(measure.phase_errors(source_falls, detector)))
        counted = settle.whole_period_edge(rises, falls_fb, 0.0, float(t[-1]), WHOLE_PHASE, FB_HIGH)
        found = [float(edge) for edge in rises if counted is None or edge <= counted]
        log(f"alignment run {attempt + 1} ({seconds:.0f} s): feedback rises at "
            f"{', '.join(f'{edge * 1e9:.3f}' for edge in found)} ns, inverter {inverter_delay * 1e12:.0f} ps")
        agreed = len(found) >= len(met) and all(abs(a - b) < ALIGN_TOLERANCE for a, b in zip(found, met))
        if counted is not None and agreed and len(found) == len(met):
            return met, inverter_delay
        met = found if counted is not None else found[:len(met) + 1]
        stop = max(stop, (met[-1] if met else 0.0) + WHOLE_PHASE + 6e-9)
    raise SimulationError(f"the reference did not meet the feedback's first whole period in {ALIGN_RUNS} runs")


def lock_run(deck, compiled, amp, log, cycles=LOCK_CYCLES):
    vdd = deck.vdd
    half = vdd / 2
    band, amp, law, error = lock_state(deck, amp, log)
    start_levels = cosim.levels(band, amp)
    arguments = cosim.plusargs("track", band=band, amp=amp)
    initial = lock_initial(deck, law.v_lock)
    met, inverter_delay = align(deck, compiled, arguments, start_levels, initial, error, log)
    counted = met[-1]
    detector = [counted + k * T_REF for k in range(1, cycles + 1)]
    tstop = detector[-1] + T_REF / 2
    falls = meeting_falls(met + detector, error, inverter_delay)
    saves = SAVES + ["v(xpll.ref)", "v(xpll.fb)", "v(xpll.vctrl)"]
    data, events, seconds = run_logic_deck(deck, "lock", compiled, start_levels, arguments,
                                           reference_pwl(vdd, falls, tstop), tstop, initial,
                                           watch=log.cycles("lock", cycles, 10), saves=saves,
                                           marks=[k * 10 * T_REF for k in range(1, cycles // 10 + 1)])
    log(f"lock run {seconds:.0f} s")
    figures = lock_figures(data, events, vdd, counted)
    figures.update(band_code=band, amp_code=amp, lock_voltage_v=law.v_lock, start_error_ps=error * 1e12,
                   lock_run_cpu_s=seconds)
    return figures


def lock_figures(data, events, vdd, counted):
    half = vdd / 2
    t = data["time"]
    ref = measure.crossings(t, data["v(xpll.ref)"], half, "rise")
    fb = measure.crossings(t, data["v(xpll.fb)"], half, "rise")
    ref = ref[ref >= counted - T_REF / 2]
    errors = measure.phase_errors(ref, fb)
    logic_clock = measure.crossings(t, data["v(ref_in)"], half, "rise")
    lock_rise = measure.crossings(t, data["v(lock_level)"], half, "rise")
    wide = measure.crossings(t, data["v(wide_pulse)"], half, "rise")
    names = [name for _, name in cosim.states(events)]
    last = t >= t[-1] - 10 * T_REF
    if not lock_rise.size:
        raise SimulationError(f"lock did not rise; states read {names}, {wide.size} wide pulses")
    figures = {
        "wide_pulses": int(wide.size),
        "last_wide_pulse_cycle": int(np.searchsorted(logic_clock, wide[-1])) if wide.size else 0,
        "lock_cycle": int(np.searchsorted(logic_clock, lock_rise[0])),
        "lock_us": float(lock_rise[0]) * 1e6,
        "phase_error_max_ps": float(np.max(np.abs(errors))) * 1e12,
        "phase_error_last10_ps": float(np.max(np.abs(errors[-10:]))) * 1e12,
        "final_phase_error_ps": float(errors[-1]) * 1e12,
        "states": names,
        "clk_out_ghz": measure.frequency(t[last], data["v(clk_out)"][last], half) / 1e9,
        "vctrl_end_v": float(data["v(xpll.vctrl)"][-1]),
        "power_mw": measure.mean_power(t[last], vdd * supply_current(data)[last]) * 1e3,
    }
    return figures


def main():
    corner = corner_from_environment()
    if corner is not None:
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        run_dir = Path(args.run_dir or ROOT / "build/modes" / f"{args.run}_{args.corner}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    log = Progress(run_dir / "modes_progress.txt")
    deck = Deck(run_dir, [], args.corner)
    compiled = cosim.compile_logic(run_dir)

    if args.run == "modes":
        figures = modes(deck, compiled, log)
    elif args.run == "startup":
        figures = startup_run(deck, compiled, log, args.cycles or STARTUP_CYCLES)
    elif args.run == "search":
        amp = args.amp
        if amp is None:
            _, table = blocks.measure_blocks(deck, run_dir / "blocks", log)
            amp = int(table["amp"])
        figures = search_run(deck, compiled, amp, log, args.cycles or SEARCH_CYCLES)
    else:
        figures = lock_run(deck, compiled, args.amp, log, args.cycles or LOCK_CYCLES)

    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4f}")
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            log(f"{name}: {value}")
    print(f"cpu_s = {child_cpu() + own_cpu():.0f}")


if __name__ == "__main__":
    args = arguments()
    try:
        main()
    except (RuntimeError, measure.MeasureError) as failure:
        print(f"modes bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

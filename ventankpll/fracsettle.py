"""Fractional settling run of the loop bench at R = 15.625: the pll_settle cells with frac high, the oscillator
and both dividers behavioural, and the feedback divider taking pll_sdm's ratio sequence."""

from pathlib import Path

import numpy as np

from ventankpll import measure, model, sdm, settle
from ventankpll.loopdeck import F_REF, T_REF, reference_lines, supply_lines
from ventankpll.spice import ROOT

RATIO = 15.625
F_LOCK = 2 * RATIO * F_REF
CLOCK_PERIOD = T_REF / RATIO
HELD_RATIO = sdm.HELD_RATIO
STAND_IN = "xosc vdda vddd vss vco_in ib_vco ib_div ib_cmp pd fb clk1g6 count cycle osc_mmd"
STAND_IN_PATH = ROOT / "behavioural/osc_mmd.spice"
PORTS = settle.PORTS + ("count", "cycle")
LAST = 20


def modulator_ratios(cycles, ratio=RATIO, dither=True):
    """pll_sdm's ratio in each of the first cycles feedback periods after it starts."""
    code = round(ratio * sdm.MODULUS)
    return sdm.ratio_sequence(code >> sdm.BITS, code % sdm.MODULUS, dither, cycles)


def accumulated_phase(ratios, ratio=RATIO, clock_period=None):
    """The modulator's own phase at each feedback edge (s), from zero at the first: the clock cycles taken
    beyond ratio per period, summed over the periods before the edge. One value more than ratios."""
    clock_period = T_REF / ratio if clock_period is None else clock_period
    ratios = measure._vector(ratios, "ratios")
    return np.concatenate([[0.0], np.cumsum(ratios - ratio)]) * clock_period


def cycle_table(ratios, first_count, start_count):
    """The pwl pairs of the feedback phase in reference cycles against the clock count: integer k at the
    divider's kth edge, each ratios[k] cycles after the one before from first_count on, and linear in between,
    so that the phase never steps. The count at time 0 (start_count) maps to three quarters of a period before
    the first edge, where the feedback is high."""
    ratios = np.asarray(ratios, dtype=float)
    if not start_count < first_count:
        raise measure.MeasureError(f"the first edge's count {first_count} does not follow the start's {start_count}")
    counts = np.concatenate([[start_count - HELD_RATIO, start_count],
                             first_count + np.concatenate([[0.0], np.cumsum(ratios)])])
    phases = np.concatenate([[-1.75, -0.75], np.arange(ratios.size + 1)])
    return ", ".join(f"{count:.6f}, {phase:g}" for count, phase in zip(counts, phases))


def stand_in_parameters(law, divider_delay, edge, clock_edge, vctrl_load, clock=False):
    """Parameters of the fractional stand-in: the law at F_LOCK, the divider delay, the 10-90 % times of the
    feedback and clock edges and the varactors' capacitance on vctrl. The clock runs only with clock."""
    settle.stand_in_parameters(law, divider_delay, edge, vctrl_load)
    if not 0 < clock_edge < CLOCK_PERIOD / 4:
        raise measure.MeasureError(f"clock edge {clock_edge} s is out of range")
    if abs(law.target - F_LOCK) > 1:
        raise measure.MeasureError(f"the law is fitted to {law.target / 1e9:.4f} GHz, not {F_LOCK / 1e9:.4f}")
    sharpness = 2 * np.arctanh(0.8) / (2 * np.pi * F_REF * edge)
    clock_sharpness = 2 * np.arctanh(0.8) / (2 * np.pi * F_LOCK / 2 * clock_edge)
    return (f"f_lock={F_LOCK:.6e} v_lock={law.v_lock:.6f} kvco={law.kvco:.6e} curvature={law.curvature:.6e} "
            f"delay={divider_delay:.4e} sharpness={sharpness:.4f} clock_sharpness={clock_sharpness:.4f} "
            f"clock={int(clock)} load={vctrl_load:.4e}")


def write_fractional_deck(deck, name, law, divider_delay, edge, clock_edge, vctrl_load, tstop, ref_pwl, ratios,
                          first_edge, filter_start, vctrl_start, tuning_start, saves, marks, max_step):
    """The fractional settling run: pll_settle with frac high and preset low, C1, vctrl and vco_in started at
    the given voltages and the detector's flops cleared, and the divider's first counted edge at first_edge,
    taking ratios from there on."""
    vdd = deck.vdd
    start_count = -F_LOCK / 2 * divider_delay
    first_count = F_LOCK / 2 * (first_edge - divider_delay)
    core = deck.run_dir / "pll_settle_frac.spice"
    # the 1.6 GHz clock rests low: the run reads no wide_pulse, and the clock through the detector's counter and
    # the output buffer tripled the time points
    core.write_text(settle.settling_core((ROOT / "cells/pll_core.spice").read_text(),
                                         stand_in_parameters(law, divider_delay, edge, clock_edge, vctrl_load),
                                         stand_in=STAND_IN, ports=PORTS))
    includes = [path for path in deck.includes if Path(path).name != "pll_core.spice"]
    lines = [f"ventankpll fractional settling run {name} at {deck.corner}"]
    lines += [f".include {path}" for path in includes + [STAND_IN_PATH, core]]
    lines += supply_lines(vdd) + [""] + reference_lines(ref_pwl) + [""]
    lines += ["* logic outputs held by kit buffers"]
    for net, level in (("pd", 0), ("bypass", 0), ("preset", 0), ("frac", vdd)):
        lines += [f"v{net} {net}_level 0 {level}",
                  f"xhold_{net} {net}_level 0 0 vlogic vlogic {net} sky130_fd_sc_hd__buf_2"]
    lines += [
        f".nodeset v(preset)=0 v(pd)=0 v(bypass)=0 v(frac)={vdd} v(xpll.vctrl)={vctrl_start:.5f} "
        f"v(xpll.vmid)={vdd / 2}",
        "",
        "* feedback phase in reference cycles against the divider's clock count",
        f"bcycle cycle 0 v = pwl(v(count), {cycle_table(ratios, first_count, start_count)})",
        "",
        "xpll vdda vddd 0 ref_in clk_out fb_clk wide_pulse preset bypass pd frac count cycle pll_settle",
        "cload clk_out 0 250f",
        "xfb_load fb_clk 0 0 vlogic vlogic fb_sink sky130_fd_sc_hd__inv_1",
        "xwide_load wide_pulse 0 0 vlogic vlogic wide_sink sky130_fd_sc_hd__inv_1",
        "",
        *deck.detector_clear("xpll."),
        f".ic v(xpll.xlpf.{deck.filter_node})={filter_start:.5f} v(xpll.vctrl)={vctrl_start:.5f} "
        f"v(xpll.vco_in)={tuning_start:.5f}",
        "",
    ]
    lines += deck.control(name, tstop, saves, marks, max_step=max_step)
    path = deck.run_dir / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def lock_figures(errors, accumulated, last=LAST):
    """Detector errors less the modulator's accumulated phase, the largest of them in size over the last
    cycles, and their mean and largest departure from it there."""
    errors = measure._vector(errors, "errors", minimum=last)
    accumulated = measure._vector(accumulated, "accumulated", minimum=last)
    if errors.size != accumulated.size:
        raise measure.MeasureError(f"{errors.size} errors against {accumulated.size} accumulated phases")
    residual = errors - accumulated
    tail = residual[-last:]
    mean = float(np.mean(tail))
    return residual, float(np.max(np.abs(tail))), mean, float(np.max(np.abs(tail - mean)))


class FractionalLoop:
    """The model's core in fractional mode, started half a reference period before its first feedback edge at
    C1, vctrl and vco_in as given, with the divider taking ratios from that edge on."""

    def __init__(self, parameters, band, c1_voltage, vctrl, tuning, phase_error, ratios):
        p = self.parameters = parameters
        period = 1 / p.f_ref
        core = self.core = model._Core(p, band, vctrl, c1_voltage, 0.0)
        core.set_fractional(True)
        core.frac_modes = core.frac_filter.modes([c1_voltage, vctrl, tuning])
        self.ratios = [int(value) for value in ratios]
        self.edges = 0

        # phase that brings the first divider edge to half a period, along the idle filter's path
        core.phase = -model.idle_phase(core, period / 2 - p.divider_delay)
        core.threshold = 0.0
        core.follow_ratio = True
        core.quarter = 0
        core.ratio_next = self.ratios[0]
        first_ref = period / 2 - phase_error
        self.next_ref = first_ref + period if first_ref < 0 else first_ref

    def advance(self, stop):
        core = self.core
        while True:
            core.pause_on_feedback = True
            core.paused = False
            core.advance(stop)
            if not core.paused:
                break
            self.edges += 1
            core.ratio_next = self.ratios[self.edges] if self.edges < len(self.ratios) else HELD_RATIO
        core.pause_on_feedback = core.paused = False

    def state(self, lead):
        """C1, vctrl and vco_in lead seconds before the next reference edge, which is at most half a period."""
        core = self.core
        self.advance(self.next_ref - lead)
        return core.c1_voltage, core.vctrl, core.tuning

    def run(self, cycles):
        """Phase error (feedback minus reference at the detector, s) of each of the next reference cycles, each
        read half a period after its reference edge."""
        period = 1 / self.parameters.f_ref
        core = self.core
        start = len(core.ref_edges)
        for _ in range(cycles):
            core.schedule(self.next_ref, "ref")
            self.next_ref += period
            self.advance(self.next_ref - period / 2)
        return model.nearest_errors(core, start, cycles)

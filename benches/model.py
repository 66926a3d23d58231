#!/usr/bin/env python3
"""Loop figures of the edge-by-edge model fitted to the block benches at one corner."""

import argparse
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ventankpll import blocks, corners, measure, model, noise, sdm  # noqa: E402
from ventankpll.loopdeck import Deck, child_cpu, own_cpu  # noqa: E402
from ventankpll.spice import ROOT, SimulationError, corner_from_environment  # noqa: E402

import logic  # noqa: E402

# fractional mode: the ratio of the jitter and lock time, the ends of the range, and the fine step whose
# fractional tone falls inside the bandwidth
FRAC_RATIO = 15.625
FRAC_ENDS = (15.6, 16.4)
FRAC_FINE = 16 + 1 / 128
FRAC_CYCLES = 10_000
FRAC_SETTLE_CYCLES = 2_000
# the fractional pump's own mismatch samples, as many as the pump bench's rows take
FRAC_SAMPLE_SEEDS = tuple(range(1, 11))


def log(text):
    print(text, file=sys.stderr, flush=True)


def ratio_label(ratio):
    return f"r{ratio:g}".replace(".", "p")


def fractional_parameters(parameters, frac, vctrl):
    """The model's parameters with the fractional pump and filter measured by the block runs."""
    up = frac["up_current"]
    return replace(parameters, frac_r=frac["r"], frac_c1=frac["c1"], frac_c2=frac["c2"], frac_r3=frac["r3"],
                   frac_c3=frac["c3"], frac_pump_share=up / parameters.pump_current(vctrl, True, False),
                   frac_offset=frac["offset_current"] / up)


def fractional_loop(parameters, frac, band, ratio):
    """Linear fractional loop at the voltage where band gives 2 R f_ref, and that voltage."""
    vctrl = parameters.lock_voltage(band, 2 * ratio * parameters.f_ref)
    if vctrl is None:
        raise model.ModelError(f"band {band} cannot reach R = {ratio:g}")
    loop = model.FractionalLinearLoop(
        icp=frac["up_current"], kvco=parameters.kvco(band, vctrl), r=frac["r"], c1=frac["c1"], c2=frac["c2"],
        n=2 * ratio, f_ref=parameters.f_ref,
        delay=parameters.divider_delay + parameters.detector_delay + frac["balance"], r3=frac["r3"], c3=frac["c3"])
    return loop, vctrl


def modulator_errors(parameters, ratio, loop, curve):
    """Output time errors of the loop driven by pll_sdm's sequence with dither on, after its settling cycles."""
    code = round(ratio * sdm.MODULUS)
    ratios = sdm.ratio_sequence(code >> sdm.BITS, code % sdm.MODULUS, True, FRAC_SETTLE_CYCLES + FRAC_CYCLES)
    network = model.ThirdOrderFilter(loop.r, loop.c1, loop.c2, loop.r3, loop.c3)
    _, errors = model.fractional_run(network, loop.kvco, ratios, ratio, curve, parameters.f_ref,
                                     delay=parameters.detector_delay + parameters.reset_overlap)
    return errors[FRAC_SETTLE_CYCLES:]


def curve_figures(parameters, loops, pump):
    """Modulator noise through one charge curve and through a straight one of its up current, their difference
    as folding, and the largest line of each ratio's run and the offset current's ripple at f_ref."""
    curve = model.ChargeCurve(pump["offsets"], pump["charges"])
    loop = loops[FRAC_RATIO][0]
    through_curve = model.band_jitter(modulator_errors(parameters, FRAC_RATIO, loop, curve), parameters.f_ref) * 1e12
    straight = curve.linear(pump["up_current"])
    modulator = model.band_jitter(modulator_errors(parameters, FRAC_RATIO, loop, straight), parameters.f_ref) * 1e12
    lines, ripple = {}, {}
    for ratio in (FRAC_RATIO, FRAC_FINE):
        ratio_loop = loops[ratio][0]
        errors = modulator_errors(parameters, ratio, ratio_loop, curve)
        lines[ratio] = model.largest_line(errors, 2 * ratio * parameters.f_ref, parameters.f_ref)
        ripple[ratio] = model.offset_spur_dbc(pump["offset_current"], pump["up_current"],
                                              ratio_loop.impedance(parameters.f_ref), ratio_loop.kvco,
                                              parameters.f_ref)
    candidates = [(level, offset, ratio) for ratio, (level, offset) in lines.items()]
    candidates += [(level, parameters.f_ref, ratio) for ratio, level in ripple.items()]
    return dict(through_curve=through_curve, modulator=modulator,
                folding=math.sqrt(max(through_curve ** 2 - modulator ** 2, 0.0)), lines=lines, ripple=ripple,
                spur=max(candidates))


def print_pump_rows(frac):
    print(f"frac_r_kohm = {frac['r'] / 1e3:.3f}")
    print(f"frac_c1_pf = {frac['c1'] * 1e12:.3f}")
    print(f"frac_c2_pf = {frac['c2'] * 1e12:.4f}")
    print(f"frac_r3_kohm = {frac['r3'] / 1e3:.3f}")
    print(f"frac_c3_pf = {frac['c3'] * 1e12:.4f}")
    print(f"frac_third_pole_mhz = {1 / (2 * np.pi * frac['r3'] * frac['c3']) / 1e6:.3f}")
    print(f"frac_filter_fit_error = {frac['filter_error']:.4f}")
    print(f"frac_up_ua = {frac['up_current'] * 1e6:.3f}")
    print(f"frac_down_ua = {frac['down_current'] * 1e6:.3f}")
    print(f"frac_offset_ua = {frac['offset_current'] * 1e6:.3f}")
    print(f"frac_offset_share = {frac['offset_current'] / frac['up_current']:.4f}")
    print(f"frac_balance_ns = {frac['balance'] * 1e9:.3f}")
    print(f"frac_repeat_ps = {frac['repeat'] * 1e12:.1f}")
    for lag, charge in zip(blocks.FRAC_LAGS[1:][blocks.FRAC_SWEEP], frac["charges"]):
        name = f"{'m' if lag < 0 else 'p'}{abs(lag) * 1e9:.1f}".replace(".", "p")
        print(f"frac_q_{name}_fc = {charge * 1e15:.3f}")


def fractional_startups(run_dir, parameters_file, table):
    """Outcomes of the start-ups that held lock at the blocks' amp code, each ratio's flag printed."""
    outcomes = {}
    for ratio in (FRAC_RATIO, *FRAC_ENDS, FRAC_FINE):
        before = child_cpu()
        outcome = logic.frac_startup(parameters_file, ratio, run_dir / f"frac_startup_{ratio_label(ratio)}")
        print(f"frac_{ratio_label(ratio)}_locked = {int(bool(outcome['locked']))}")
        if not outcome["locked"]:
            log(f"the fractional start-up at R = {ratio:g} did not hold lock (band {outcome['band_code']}, amp "
                f"{outcome['amp_code']}), so the rows at that ratio are left out")
        elif int(outcome["amp_code"]) != int(table["amp"]):
            log(f"the fractional start-up at R = {ratio:g} trimmed to amp code {outcome['amp_code']}, not the "
                f"blocks' {table['amp']}, so the rows at that ratio are left out")
        else:
            outcomes[ratio] = outcome
            log(f"fractional start-up at R = {ratio:g}: band {outcome['band_code']}, lock "
                f"{outcome['lock_time_us']:.2f} us, held for {outcome['held_periods']} reference cycles "
                f"({child_cpu() - before:.0f} s)")
    return outcomes


def fractional(deck, run_dir, parameters, table, sources, delivered):
    """Fractional figures from the block runs, the RTL's start-ups with its modulator, the linear loop and
    pll_sdm's sequence through the measured charge curve. Rows that a lost lock leaves without a loop are not
    printed."""
    vctrl = table["detector_vctrl_v"]
    before = child_cpu()
    frac = blocks.measure_fractional(deck, run_dir / "blocks", vctrl, table["vctrl_load_f"], parameters.r)
    log(f"fractional filter: R {frac['r'] / 1e3:.2f} kOhm, C1 {frac['c1'] * 1e12:.2f} pF, C2 {frac['c2'] * 1e12:.3f} "
        f"pF, R3 {frac['r3'] / 1e3:.2f} kOhm, C3 {frac['c3'] * 1e12:.3f} pF (fit within {frac['filter_error']:.3f}); "
        f"pump at {vctrl:.4f} V: up {frac['up_current'] * 1e6:.2f} uA, down {frac['down_current'] * 1e6:.2f} uA, "
        f"offset {frac['offset_current'] * 1e6:.2f} uA, balance {frac['balance'] * 1e9:.3f} ns "
        f"({child_cpu() - before:.0f} s)")
    print_pump_rows(frac)
    fractional_table = fractional_parameters(parameters, frac, vctrl)
    # kept out of the parameters_*.json names, which the delivered tables' comparison takes as one per corner
    parameters_file = run_dir / "frac_parameters.json"
    fractional_table.to_json(parameters_file)

    # the delivered table gains the fractional pump and filter as measured; they leave its integer settling
    # figures as they are
    measured = {name: value for name, value in fractional_table.to_dict().items() if name.startswith("frac_")}
    delivered["parameters"].update(corners.round_significant(measured))

    # start-ups of the RTL with its modulator against the model, each landing where the logic's search lands
    outcomes = fractional_startups(run_dir, parameters_file, table)

    # linear loop at both ends of the range and at R = 15.625
    loops = {}
    for ratio, outcome in outcomes.items():
        try:
            loops[ratio] = fractional_loop(fractional_table, frac, int(outcome["band_code"]), ratio)
        except model.ModelError as failure:
            log(f"{failure}, so the rows at R = {ratio:g} are left out")
    for ratio in (FRAC_RATIO, *FRAC_ENDS, FRAC_FINE):
        if ratio not in loops:
            continue
        ratio_loop, voltage = loops[ratio]
        label = ratio_label(ratio)
        print(f"frac_{label}_band_code = {outcomes[ratio]['band_code']}")
        print(f"frac_{label}_lock_voltage_v = {voltage:.4f}")
        print(f"frac_{label}_kvco_mhz_v = {ratio_loop.kvco / 1e6:.2f}")
        print(f"frac_{label}_crossover_mhz = {ratio_loop.crossover / 1e6:.4f}")
        print(f"frac_{label}_bandwidth_mhz = {ratio_loop.bandwidth / 1e6:.4f}")
        print(f"frac_{label}_phase_margin_deg = {ratio_loop.phase_margin:.2f}")
    if all(ratio in loops for ratio in FRAC_ENDS):
        print(f"frac_phase_margin_deg = {min(loops[ratio][0].phase_margin for ratio in FRAC_ENDS):.2f}")
        print(f"frac_bandwidth_low_mhz = {min(loops[ratio][0].bandwidth for ratio in FRAC_ENDS) / 1e6:.4f}")
        print(f"frac_bandwidth_high_mhz = {max(loops[ratio][0].bandwidth for ratio in FRAC_ENDS) / 1e6:.4f}")
    if FRAC_RATIO in loops:
        print(f"frac_bandwidth_mhz = {loops[FRAC_RATIO][0].bandwidth / 1e6:.4f}")
        print(f"frac_lock_time_us = {outcomes[FRAC_RATIO]['lock_time_us']:.3f}")
        print(f"frac_lock_rise_us = {outcomes[FRAC_RATIO]['lock_rise_us']:.3f}")
    missing = [f"{ratio:g}" for ratio in (FRAC_RATIO, FRAC_FINE) if ratio not in loops]
    if missing:
        log(f"no loop at R = {' and '.join(missing)}, so the mismatch samples are not run and the fractional "
            f"jitter and spur rows are left out")
        return

    # modulator through the nominal charge curve and through every mismatch sample's
    loop, landed = loops[FRAC_RATIO]
    nominal = curve_figures(parameters, loops, frac)
    before = child_cpu()
    samples = blocks.measure_fractional_samples(deck, run_dir / "blocks", vctrl, FRAC_SAMPLE_SEEDS)
    log(f"{len(samples)} fractional mismatch samples ({child_cpu() - before:.0f} s)")
    sampled = {seed: curve_figures(parameters, loops, pump) for seed, pump in samples.items()}
    worst_jitter = max(sampled, key=lambda seed: sampled[seed]["through_curve"])
    worst_spur = max(sampled, key=lambda seed: sampled[seed]["spur"][0])
    for seed, figures in sampled.items():
        log(f"fractional mismatch sample {seed}: up {samples[seed]['up_current'] * 1e6:.2f} uA, down "
            f"{samples[seed]['down_current'] * 1e6:.2f} uA, offset {samples[seed]['offset_current'] * 1e6:.2f} uA, "
            f"balance {samples[seed]['balance'] * 1e9:.3f} ns, through the curve {figures['through_curve']:.4f} ps, "
            f"largest spur {figures['spur'][0]:.2f} dBc at {figures['spur'][1] / 1e6:.4f} MHz")

    # the other sources, with the pump and filter measured in fractional mode and the oscillator's own noise
    # taken from the integer band
    duty = (frac["balance"] + parameters.reset_overlap) * parameters.f_ref
    before = child_cpu()
    frac_sources = noise.fractional_sources(sources, deck, run_dir / "noise", log, vctrl=landed, kvco=loop.kvco,
                                            vctrl_load=table["vctrl_load_f"], duty=duty)
    log(f"fractional noise sources ({child_cpu() - before:.0f} s)")
    result = noise.jitter(frac_sources, loop.open_loop, n=loop.n)
    result.save(run_dir / "frac_phase_noise.txt")
    through_curve = max(nominal["through_curve"], sampled[worst_jitter]["through_curve"])
    total = math.sqrt(result.total_ps ** 2 + through_curve ** 2)
    spur, spur_offset, spur_ratio = max(nominal["spur"], sampled[worst_spur]["spur"])

    print(f"frac_jitter_modulator_ps_estimate = {nominal['modulator']:.4f}")
    print(f"frac_jitter_folding_ps_estimate = {nominal['folding']:.4f}")
    print(f"frac_jitter_through_curve_ps_estimate = {nominal['through_curve']:.4f}")
    print(f"frac_worst_jitter_sample = {worst_jitter}")
    print(f"frac_jitter_folding_worst_sample_ps_estimate = {sampled[worst_jitter]['folding']:.4f}")
    print(f"frac_jitter_through_curve_worst_sample_ps_estimate = {sampled[worst_jitter]['through_curve']:.4f}")
    groups = {"pump": ["pump"], "filter": ["filter_resistor"], "oscillator": list(frac_sources.oscillator),
              "reference": list(frac_sources.reference)}
    for group, names in groups.items():
        value = math.sqrt(sum(result.by_source[name] ** 2 for name in names))
        print(f"frac_jitter_{group}_ps_estimate = {value:.4f}")
    for name, value in result.by_source.items():
        print(f"frac_jitter_source_{name}_ps_estimate = {value:.4f}")
    print(f"frac_jitter_nominal_ps_estimate = {math.hypot(result.total_ps, nominal['through_curve']):.4f}")
    print(f"frac_jitter_ps = {total:.4f}")
    for ratio in (FRAC_RATIO, FRAC_FINE):
        label = ratio_label(ratio)
        level, offset = nominal["lines"][ratio]
        print(f"frac_{label}_line_dbc = {level:.2f}")
        print(f"frac_{label}_line_offset_mhz = {offset / 1e6:.4f}")
        print(f"frac_{label}_ripple_spur_dbc = {nominal['ripple'][ratio]:.2f}")
        level, offset = sampled[worst_spur]["lines"][ratio]
        print(f"frac_{label}_line_worst_sample_dbc = {level:.2f}")
        print(f"frac_{label}_line_worst_sample_offset_mhz = {offset / 1e6:.4f}")
        print(f"frac_{label}_ripple_worst_sample_spur_dbc = {sampled[worst_spur]['ripple'][ratio]:.2f}")
    print(f"frac_worst_spur_sample = {worst_spur}")
    print(f"frac_spur_nominal_dbc = {nominal['spur'][0]:.2f}")
    print(f"frac_spur_dbc = {spur:.2f}")
    print(f"frac_spur_offset_mhz = {spur_offset / 1e6:.4f}")
    print(f"frac_spur_ratio = {spur_ratio:.7f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", help="corner of a plain run (ignored under signoff)")
    parser.add_argument("--run-dir", default=None)
    args = parser.parse_args()

    if corner_from_environment() is not None:
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        run_dir = Path(args.run_dir or ROOT / "build/model" / args.corner).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = Deck(run_dir, (), args.corner)

    # block measurements and the fitted parameters
    parameters, table = blocks.measure_blocks(deck, run_dir / "blocks", log)
    parameters_file = run_dir / "parameters.json"
    parameters.to_json(parameters_file)

    # start-up of the real logic against the model
    log("start-up: pll_ctrl in Icarus against the model")
    outcome = logic.startup(parameters_file, run_dir / "startup")
    if not outcome["locked"]:
        raise model.ModelError(f"the start-up did not lock: band {outcome['band_code']}, amp {outcome['amp_code']}")
    band = int(outcome["band_code"])
    landed = float(outcome["landed_vctrl_v"])
    log(f"start-up locked in band {band} at {landed:.4f} V after {outcome['lock_time_us']:.2f} us")

    # the blocks were measured at the trim's code and on the search's band, so a start-up in another band makes every figure unsound
    searched = int(table["search_band"])
    if int(outcome["amp_code"]) != int(table["amp"]):
        raise model.ModelError(f"the start-up trimmed to amp code {outcome['amp_code']}, but the blocks were "
                               f"measured at the trim's code {table['amp']}")
    if band != searched:
        raise model.ModelError(f"the start-up locked in band {band}, but the band search before the block "
                               f"measurements landed in band {searched}")

    # delivered table of the corner
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    delivered = corners.delivered_table(parameters, band, corner)
    corners.write_table(run_dir / f"parameters_{corner}.json", delivered)
    settling = delivered["behavioural"]

    # linear loop at the landed lock voltage
    linear = model.LinearLoop.at(parameters, band, landed)
    kvco = parameters.kvco(band, landed)

    # up and down match over the control window, from the pump sweep
    mismatch = max(abs(parameters.pump_current(v, True, True)) / parameters.pump_current(v, True, False)
                   for v in np.linspace(0.4, 1.4, 21))

    # reference spur of the settled lock cycle
    spur, ripple = model.spur_dbc(parameters, band)

    # jitter estimate from the oscillator's ISF and the in-band sources
    sources = noise.measure_sources(deck, run_dir / "noise", log, band=band, vctrl=landed, kvco=kvco,
                                    amp=table["amp"], vctrl_load=table["vctrl_load_f"],
                                    pulse_width=parameters.reset_overlap)
    result = noise.jitter(sources, linear.open_loop)
    result.save(run_dir / "phase_noise.txt")
    for line in result.lines():
        log(line)

    print(f"vmid_v = {parameters.vmid:.4f}")
    print(f"band_code = {band}")
    print(f"search_band_code = {searched}")
    print(f"detector_vctrl_v = {table['detector_vctrl_v']:.4f}")
    print(f"amp_code = {outcome['amp_code']}")
    print(f"lock_voltage_v = {landed:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"icp_ua = {linear.icp * 1e6:.2f}")
    print(f"pump_mismatch_pct = {mismatch * 100:.3f}")
    print(f"r_kohm = {parameters.r / 1e3:.3f}")
    print(f"c1_pf = {parameters.c1 * 1e12:.3f}")
    print(f"c2_pf = {parameters.c2 * 1e12:.4f}")
    print(f"lpf_c2_pf = {table['c2_f'] * 1e12:.4f}")
    print(f"vctrl_load_pf = {table['vctrl_load_f'] * 1e12:.4f}")
    print(f"tuning_fit_error_mhz = {table['tuning_fit_error_hz'] / 1e6:.3f}")
    print(f"crossover_mhz = {linear.crossover / 1e6:.4f}")
    print(f"bandwidth_mhz = {linear.bandwidth / 1e6:.4f}")
    print(f"phase_margin_deg = {linear.phase_margin:.2f}")
    print(f"peaking_db = {linear.peaking_db:.3f}")
    print(f"ripple_100mhz_uv = {ripple * 1e6:.4f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"lock_time_us = {outcome['lock_time_us']:.3f}")
    print(f"wide_cycles = {settling['wide_cycles']}")
    print(f"settle_cycles = {settling['settle_cycles']}")
    print(f"lock_phase_error_ps = {settling['lock_phase_error'] * 1e12:.2f}")
    print(f"tail_pushing_mhz_per_ma = {sources.notes['tail_pushing'] / 1e9:.3f}")
    print(f"tail_noise_10khz_pa_rthz = {sources.notes['tail_noise_10khz'] * 1e12:.1f}")
    print(f"tail_noise_1mhz_pa_rthz = {sources.notes['tail_noise_1mhz'] * 1e12:.1f}")
    for name, value in result.by_source.items():
        print(f"jitter_{name}_ps_estimate = {value:.4f}")
    print(f"jitter_ps = {result.total_ps:.4f}")

    sys.stdout.flush()

    # a fractional figure that cannot be computed must never hide the integer rows above, so a measurement or
    # model failure here only leaves out the rows that follow; a failed simulation still stops the bench
    log("fractional mode from the same block measurements")
    try:
        fractional(deck, run_dir, parameters, table, sources, delivered)
    except (model.ModelError, blocks.BlockError, ValueError) as failure:
        log(f"the fractional mode stopped ({failure}), so its remaining rows are left out")
    corners.write_table(run_dir / f"parameters_{corner}.json", delivered)
    print(f"cpu_s = {child_cpu() + own_cpu():.0f}")

if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, measure.MeasureError, SimulationError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

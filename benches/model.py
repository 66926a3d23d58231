#!/usr/bin/env python3
"""Loop figures of the edge-by-edge model fitted to the block benches at one corner."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ventankpll import blocks, corners, measure, model, noise  # noqa: E402
from ventankpll.loopdeck import Deck, child_cpu, own_cpu  # noqa: E402
from ventankpll.spice import ROOT, SimulationError, corner_from_environment  # noqa: E402

import logic  # noqa: E402


def log(text):
    print(text, file=sys.stderr, flush=True)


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
    print(f"cpu_s = {child_cpu() + own_cpu():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, measure.MeasureError, SimulationError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""The loop bench's fractional settling run alone, on the block measurements of a model bench's parameters file.
The file's fractional fields are dropped, so the model keeps its own, as in the loop bench."""

import argparse
import dataclasses
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
from ventankpll import model  # noqa: E402
from ventankpll.loopdeck import Deck, child_cpu, own_cpu  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="parameters_CORNER.json of a model bench run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vctrl-load-pf", type=float, required=True, help="the loop bench's vctrl load of the core")
    parser.add_argument("--inverter-delay-ps", type=float, required=True,
                        help="the loop bench's reference inverter delay from its settling pre-run")
    parser.add_argument("--cycles", type=int, default=loop.FRAC_CYCLES)
    parser.add_argument("--kick-ps", type=float, default=loop.FRAC_KICK_PS)
    parser.add_argument("--run-dir", required=True)
    args = parser.parse_args()

    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    values = json.loads(Path(args.parameters).read_text())["parameters"]
    for name in [item.name for item in dataclasses.fields(model.Parameters) if item.name.startswith("frac_")]:
        values.pop(name, None)
    parameters = model.Parameters.from_dict(values)
    log = loop.Progress(run_dir / "loop_progress.txt")
    deck = Deck(run_dir, [], args.corner)
    result = loop.fractional_settling(deck, log, parameters, parameters.amp_ok_code, args.vctrl_load_pf * 1e-12,
                                      args.inverter_delay_ps * 1e-12, run_dir, args.cycles, args.kick_ps * 1e-12)
    loop.print_fractional(result)
    print(f"cpu_s = {child_cpu() + own_cpu():.0f}")


if __name__ == "__main__":
    main()

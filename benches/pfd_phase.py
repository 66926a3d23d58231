#!/usr/bin/env python3
"""The detector's fractional wide-pulse threshold at each phase of the 1.6 GHz clock against a 6 ns up pulse."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll.spice import ROOT, plain_header, run_ngspice, stdcell_library, used_stdcells  # noqa: E402

PERIOD = 0.64e-9
STEPS = 16


def write_deck(folder, corner):
    header, values = plain_header(corner)
    vdd = values["vdd"]
    netlist = (ROOT / "build/netlist/pfd.spice").read_text()
    cells = used_stdcells(netlist) | {"sky130_fd_sc_hd__inv_2"}
    lines = [
        f"pfd clock phase at {corner}",
        header,
        netlist,
        stdcell_library(cells),
        f"vdd vdd 0 {vdd}",
        f"vfrac frac 0 {vdd}",
        f"vpd pd 0 pwl(0 {vdd} 0.9n {vdd} 1n 0)",

        # ref at 2 ns, fb 6 ns later, clock edges of 60 ps, each through a kit inverter as in the pump bench
        f"vrefin refin 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)",
        f"vfbin fbin 0 pulse({vdd} 0 8n 100p 100p 4.9n 10n)",
        ".param phase=0",
        f"vclkin clkin 0 pulse(0 {vdd} {{phase}} 60p 60p 260p {PERIOD:.4e})",
        "xrefinv refin 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2",
        "xfbinv fbin 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2",
        "xclkinv clkin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2",
        "xpfd vdd 0 ref fb up upb dn dnb wide_pulse frac pd clk pfd",
        "cw_ref ref 0 20f",
        "cw_fb fb 0 20f",
        "cw_clk clk 0 15f",
        "cw_wide_pulse wide_pulse 0 10f",

        ".control",
        "set num_threads=1",
        f"let phases = vector({STEPS}) * {PERIOD / STEPS:.4e}",
        "let k = 0",
        f"while k < {STEPS}",
        "  let now = phases[k]",
        "  alterparam phase = $&now",
        "  reset",
        "  tran 5p 11n",
        f"  meas tran start when v(xpfd.any_b)={vdd / 2} fall=1",
        f"  meas tran full when v(xpfd.wide_long)={vdd / 2} rise=1",
        "  meas tran flag find v(wide_pulse) at=10.5n",
        "  let threshold = full - start",
        "  echo row $&now $&threshold $&flag",
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    path = folder / f"pfd_phase_{corner}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, vdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--out", type=Path, default=ROOT / "build/pfd_phase")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    path, vdd = write_deck(args.out, args.corner)
    text = run_ngspice(path, args.out / f"pfd_phase_{args.corner}.log")
    rows = np.array([[float(value) for value in line.split()[1:]] for line in text.splitlines()
                     if line.startswith("row ")])
    if len(rows) != STEPS:
        sys.exit(f"{len(rows)} of {STEPS} phases measured")
    print(f"frac_wide_threshold_min_ns = {rows[:, 1].min() * 1e9:.3f}")
    print(f"frac_wide_threshold_max_ns = {rows[:, 1].max() * 1e9:.3f}")
    print(f"frac_wide_flagged = {int(np.all(rows[:, 2] > vdd / 2))}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Setup time of mmd's ratio latch: the ratio pins moved closer and closer to the latch's closing edge."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure  # noqa: E402
from ventankpll.spice import ROOT, plain_header, run_ngspice, schematic_cells, stdcell_library  # noqa: E402

T_CLK = 625e-12
T_RELEASE = 3.84e-9

# 12 and 19 differ in every bit, so each cycle moves all five pins, rising and falling in turn
LENGTHS = [16, 16, 12] + [19, 12] * 6

# time from the middle of each pin change to the latch's closing edge of the first run, one per cycle
# from the third on, largest first so that the first miss bounds the setup time
OFFSETS_PS = [800, 500, 400, 300, 260, 230, 210, 190, 170, 150, 130, 110]

CIRCUIT = """\
.param tclk = 625p
.param trelease = 3.84n
vdut vddd 0 {vdd}
vfix vfix 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} {trelease} {vdd} '{trelease}+100p' 0)
xpdbuf pdsrc 0 0 vfix vfix pd sky130_fd_sc_hd__buf_2
xhigh vfix 0 0 vfix vfix high sky130_fd_sc_hd__buf_2

* clock driver and outbuf input nand of the div bench
vclk clksrc 0 pulse(0 {vdd} 0 100p 100p '{tclk}/2-100p' {tclk})
xclk1 clksrc 0 0 vfix vfix clkmid sky130_fd_sc_hd__inv_2
xclk2 clkmid 0 0 vfix vfix clk sky130_fd_sc_hd__inv_6
cw_clk clk 0 15f
xnandp1 nin clk vfix vfix sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnandp2 nin high vfix vfix sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnandn1 nin clk nins 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnandn2 nins high 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
cnin nin 0 9f

xdut vddd 0 clk r0 r1 r2 r3 r4 pd fb cnt mmd
xfbflop fb 0 vfix 0 0 vfix vfix fbq sky130_fd_sc_hd__dfrtp_1
xfbbuf fb 0 0 vfix vfix fblogic sky130_fd_sc_hd__buf_2
xcntbuf cnt 0 0 vfix vfix cntlogic sky130_fd_sc_hd__buf_2
cw_fb fb 0 5f
cw_cnt cnt 0 5f
"""


def ratio_sources(changes, vdd):
    """Ratio pins driven through kit buffers from 100 ps ramps centred on each change."""
    lines = []
    for bit in range(5):
        level = (16 >> bit) & 1
        points = f"0 {level * vdd}"
        for when, value in changes:
            new = (value >> bit) & 1
            if new != level:
                points += f" {when - 50e-12:.6e} {level * vdd} {when + 50e-12:.6e} {new * vdd}"
                level = new
        lines.append(f"vs{bit} s{bit} 0 pwl({points})")
        lines.append(f"xr{bit} s{bit} 0 0 vfix vfix r{bit} sky130_fd_sc_hd__buf_2")
    return lines


def write_deck(path, header, cells, changes, vdd):
    stop = T_RELEASE + (sum(LENGTHS) + 20) * T_CLK
    lines = [
        "mmd ratio latch setup", header, cells, CIRCUIT, *ratio_sources(changes, vdd),
        ".control", "set wr_singlescale", "set wr_vecnames", "option method=trap",
        f"tran 10p {stop:.4e} 0 10p",
        f"wrdata {path.stem}.txt clk pd fb r0 r1 r2 r3 r4 xdut.g", ".endc", ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def edges(path, vdd):
    data = measure.read_wrdata(path)
    t, half = data["time"], vdd / 2
    release = measure.crossings(t, data["pd"], half, "fall")[0]
    rises = measure.crossings(t, data["fb"], half, "rise")
    rises = rises[rises > release]
    closes = measure.crossings(t, data["xdut.g"], half, "fall")
    pins = np.sort(np.concatenate([measure.crossings(t, data[f"r{bit}"], half, kind)
                                   for bit in range(5) for kind in ("rise", "fall")]))
    clock = np.median(np.diff(measure.crossings(t, data["clk"], half, "rise")))
    return rises, closes, pins, np.diff(rises) / clock


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build/latch_setup")
    parser.add_argument("--offsets-ps", type=float, nargs="+", default=OFFSETS_PS)
    args = parser.parse_args()
    out = (args.out / args.corner).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header, corner = plain_header(args.corner)
    vdd = corner["vdd"]
    cells = schematic_cells(["mmd"])
    cells += "\n" + stdcell_library({"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2",
                                     "sky130_fd_sc_hd__inv_6", "sky130_fd_sc_hd__dfrtp_1"})

    # first run: each change in the middle of its cycle, from rises guessed from the release
    guess = np.cumsum([T_RELEASE + 2 * T_CLK] + [length * T_CLK for length in LENGTHS])
    early = [(0.5 * (guess[k] + guess[k + 1]), LENGTHS[k + 1]) for k in range(1, len(LENGTHS) - 1)]
    write_deck(out / "early.sp", header, cells, early, vdd)
    run_ngspice(out / "early.sp", out / "early.log")
    rises, closes, _, lengths = edges(out / "early.txt", vdd)
    if not np.allclose(lengths[:len(LENGTHS)], LENGTHS, atol=0.25):
        raise SystemExit(f"the first run divided by {np.round(lengths, 2).tolist()}")

    # second run: the same cycles, each change nearer the close that ends it
    late = [(0.5 * (rises[1] + rises[2]), LENGTHS[2])]
    for k, offset in zip(range(2, len(LENGTHS) - 1), args.offsets_ps):
        close = closes[(closes > rises[k]) & (closes < rises[k + 1])][-1]
        late.append((close - offset * 1e-12, LENGTHS[k + 1]))
    write_deck(out / "late.sp", header, cells, late, vdd)
    run_ngspice(out / "late.sp", out / "late.log")
    rises, closes, pins, lengths = edges(out / "late.txt", vdd)

    print(f"{'cycle':>5} {'length':>6} {'pins ns':>8} {'close ns':>8} {'setup ps':>8} {'next':>5} {'wanted':>6}")
    for k in range(2, min(len(LENGTHS) - 1, lengths.size - 1)):
        close = closes[(closes > rises[k]) & (closes < rises[k + 1])][-1]
        moved = pins[(pins > rises[k] + 1e-9) & (pins < close + 0.2e-9)]
        if moved.size == 0:
            break
        print(f"{k:5d} {lengths[k]:6.2f} {1e9 * (moved[-1] - rises[k]):8.3f} {1e9 * (close - rises[k]):8.3f} "
              f"{1e12 * (close - moved[-1]):8.0f} {lengths[k + 1]:5.2f} {LENGTHS[k + 1]:6d}")
        if abs(lengths[k + 1] - LENGTHS[k + 1]) > 0.25:
            break


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Draws the block diagram of the datasheet, doc/img/block_diagram.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyBboxPatch

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 0.9
HEIGHT = 0.5

# centres of the blocks
BLOCKS = {
    "inv": (1.3, 4.0),
    "pfd": (2.9, 4.0),
    "cp": (4.5, 4.0),
    "lpf": (6.1, 4.0),
    "vco_core": (7.7, 4.0),
    "coil": (7.7, 5.05),
    "div2": (9.3, 4.0),
    "cml2cmos": (10.9, 4.0),
    "outbuf": (12.5, 4.0),
    "mmd": (10.9, 2.8),
    "peakdet": (9.3, 2.8),
    "bias": (4.1, 2.8),
}
CONTROL = (7.7, 1.0)
CONTROL_WIDTH = 10.8
TOP = CONTROL[1] + 0.3


def box(axes, name, centre, width=WIDTH, height=HEIGHT, shade="#e8eef7"):
    x, y = centre
    axes.add_patch(FancyBboxPatch((x - width / 2, y - height / 2), width, height, boxstyle="round,pad=0.02",
                                  facecolor=shade, edgecolor="black", linewidth=0.8))
    axes.text(x, y, name, ha="center", va="center", fontsize=7.5, family="monospace")


def arrow(axes, points, text=None, at=None, align="center", double=False):
    if len(points) > 2:
        xs, ys = zip(*points[:-1])
        axes.plot(xs, ys, color="black", linewidth=0.8)
    axes.annotate("", xy=points[-1], xytext=points[-2],
                  arrowprops=dict(arrowstyle="<|-|>" if double else "-|>", color="black", linewidth=0.8,
                                  shrinkA=0, shrinkB=0, mutation_scale=8))
    if text:
        axes.text(*at, text, fontsize=7, ha=align, va="center", family="monospace")


def edge(name, side):
    x, y = BLOCKS[name]
    return {"left": (x - WIDTH / 2, y), "right": (x + WIDTH / 2, y),
            "top": (x, y + HEIGHT / 2), "bottom": (x, y - HEIGHT / 2)}[side]


def draw(out):
    figure, axes = plt.subplots(figsize=(12, 4.6), dpi=100)
    axes.set_xlim(-0.2, 15.2)
    axes.set_ylim(0.3, 5.5)
    axes.axis("off")

    # pll_core outline
    axes.add_patch(FancyBboxPatch((0.65, 2.35), 12.45, 3.0, boxstyle="round,pad=0.02", facecolor="none",
                                  edgecolor="0.5", linewidth=0.8, linestyle="--"))
    axes.text(0.75, 5.2, "pll_core", fontsize=8, family="monospace", color="0.3")
    for name, centre in BLOCKS.items():
        box(axes, name, centre, shade="#f4f4f4" if name == "coil" else "#e8eef7")
    box(axes, "pll_ctrl", CONTROL, width=CONTROL_WIDTH, height=0.6, shade="#f7efe2")
    left = CONTROL[0] - CONTROL_WIDTH / 2
    right = CONTROL[0] + CONTROL_WIDTH / 2

    # signal path
    arrow(axes, [(0.0, 4.0), edge("inv", "left")], "ref_in", (0.0, 4.15), "left")
    arrow(axes, [edge("inv", "right"), edge("pfd", "left")])
    arrow(axes, [edge("pfd", "right"), edge("cp", "left")], "up, dn", (3.7, 4.15))
    arrow(axes, [edge("cp", "right"), edge("lpf", "left")])
    arrow(axes, [edge("lpf", "right"), edge("vco_core", "left")], "vctrl", (6.9, 4.15))
    arrow(axes, [edge("vco_core", "top"), edge("coil", "bottom")], double=True)
    arrow(axes, [edge("vco_core", "right"), edge("div2", "left")], "3.2 GHz", (8.5, 4.15))
    arrow(axes, [edge("div2", "right"), edge("cml2cmos", "left")])
    arrow(axes, [edge("cml2cmos", "right"), edge("outbuf", "left")], "1.6 GHz", (11.7, 4.15))
    arrow(axes, [edge("outbuf", "right"), (14.6, 4.0)], "clk_out", (13.3, 4.15), "left")

    # bypass path, feedback, amplitude and bias
    arrow(axes, [(1.3, 4.25), (1.3, 4.55), (12.5, 4.55), edge("outbuf", "top")], "ref (bypass)", (11.0, 4.68))
    arrow(axes, [edge("cml2cmos", "bottom"), edge("mmd", "top")])
    arrow(axes, [edge("mmd", "left"), (10.1, 2.8), (10.1, 3.3), (3.1, 3.3), (3.1, 3.75)], "fb 100 MHz",
          (6.9, 3.42))
    arrow(axes, [(7.95, 3.75), (7.95, 2.8), edge("peakdet", "left")])
    arrow(axes, [(4.2, 3.05), (4.2, 3.75)], "icp_ref, vmid", (4.1, 3.17), "right")

    # links to the logic
    arrow(axes, [(2.7, 3.75), (2.7, TOP)], "wide_pulse", (2.6, 2.0), "right")
    arrow(axes, [edge("mmd", "bottom"), (10.9, TOP)], "fb_clk, cnt_clk", (11.0, 2.0), "left")
    arrow(axes, [edge("peakdet", "bottom"), (9.3, TOP)], "amp_ok", (9.4, 2.0), "left")
    arrow(axes, [(7.5, TOP), (7.5, 3.75)], "band, amp", (7.4, 2.0), "right")
    arrow(axes, [(4.75, TOP), (4.75, 3.75)], "preset", (4.85, 2.0), "left")
    arrow(axes, [(12.7, TOP), (12.7, 3.75)], "bypass", (12.8, 2.0), "left")
    axes.text(12.8, 1.75, "pd to every block", fontsize=7, family="monospace", va="center")

    # pins of the logic
    arrow(axes, [(0.0, CONTROL[1] + 0.15), (left, CONTROL[1] + 0.15)], "ref_clk, rst_n", (0.0, CONTROL[1] + 0.3),
          "left")
    arrow(axes, [(0.0, CONTROL[1] - 0.15), (left, CONTROL[1] - 0.15)], "reg_addr, reg_wdata, reg_we",
          (0.0, CONTROL[1] - 0.3), "left")
    arrow(axes, [(right, CONTROL[1]), (14.6, CONTROL[1])], "lock, lost, cal_fail", (right + 0.1, CONTROL[1] + 0.15),
          "left")
    axes.text(right + 0.1, CONTROL[1] - 0.15, "reg_rdata", fontsize=7, family="monospace", va="center")
    axes.text(CONTROL[0], CONTROL[1] - 0.5, "doc/diagram.py", fontsize=6, color="0.5", ha="center")

    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit("usage: diagram.py [IMAGE.png]")
    draw(Path(sys.argv[1]) if len(sys.argv) == 2 else ROOT / "doc/img/block_diagram.png")

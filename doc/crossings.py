#!/usr/bin/env python3
"""Writes doc/crossings.md from a signoff sim run of the block benches at the crossing corners."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "ventankpll"],
                           cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SystemExit("git cannot name the revision of this run")
    return head.stdout.strip() + (" with uncommitted changes to cells or benches" if dirty.stdout.strip() else "")


def main(out, command):
    table = out / "spec/table.md"
    if not table.exists():
        raise SystemExit(f"{table} is missing; the signoff sim run did not finish")
    text = [
        "# Block benches at the crossings",
        "",
        "The specification's crossings are slow transistors with cold junctions and low passives (ss_cold, "
        "1.71 V, -40 °C) and fast transistors with hot junctions, low supply and high passives (ff_hot, "
        "1.71 V, 125 °C). Every block bench was run once at both, with the mismatch samples of its rows, "
        "on the schematic netlists. The table is the run's own, unedited.",
        "",
        f"Run: `{command}` on revision {revision()}.",
        "",
        table.read_text().rstrip(),
        "",
    ]
    sys.stdout.write("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: crossings.py OUT_FOLDER 'COMMAND'")
    main(Path(sys.argv[1]), sys.argv[2])

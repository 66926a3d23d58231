#!/usr/bin/env python3
"""Start-up of the oscillator from rest as the logic starts it: the tank's small-signal conductance at every amp
code, and a transient at the reset code.

Both run the tank deck of the trim (band 16, preset holding vctrl at vmid, the tail's gate filter bypassed, the
peak detector, div2 and its converter on the tank) with no initial condition on the tank. pd falls 1 us before the
trim's first step, and the bias settles within 0.42 us, so a tank that has not started sits at its biased operating
point when a step begins. The transient starts there, seeded only by the 2 fF route imbalance and a 20 fC
differential charge, and its amplitude at the end of the trim's 300 ns step is compared with that of the same deck
started from the trim's kicked state.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure, trim  # noqa: E402
from ventankpll.loopdeck import Deck, Progress, child_cpu, own_cpu  # noqa: E402
from ventankpll.spice import ROOT, corner_from_environment, run_ngspice  # noqa: E402

CODES = range(16)
RESET_CODE = 8
AC_START = 2.4e9
AC_STOP = 4.2e9
AC_POINTS = 361

IMBALANCE = "cimbalance tankp 0 2f"
SEED_CHARGE = 20e-15
SEED_WIDTH = 100e-12
SEED_AT = 1e-9
STEP = 300e-9
MAX_STEP = 6.25e-12

# a run ends early once its amplitude has settled, because a settled tank holds it to the end of the step;
# a tank that has not grown past LIVE goes on to the end of the step
CHECK_EVERY = 20e-9
WINDOW = 5e-9
LIVE = 0.3
SETTLED = 2e-3


class StartError(RuntimeError):
    pass


def tank_lines(deck, directory, name, code, kicked):
    """The trim's tank deck without its control block, from rest or from the trim's kicked state."""
    path = trim.write_tank(deck, directory, name, code, None, control_block=False, kicked=kicked)
    return [line for line in path.read_text().splitlines() if line != ".end"], path


def ac_control(deck):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        lines += trim.amp_alters(deck, code)
        lines += [
            "op",
            f"ac lin {AC_POINTS} {AC_START:.4e} {AC_STOP:.4e}",
            "let zr = real(v(tankp) - v(tankn))",
            "let zi = imag(v(tankp) - v(tankn))",
            f"wrdata ac_{code}.txt zr zi",
            "destroy all",
        ]
    return lines + [".endc", ".end"]


def conductance(data):
    """Net differential conductance across the tank at resonance, where the admittance turns capacitive nearest
    the impedance peak, and that frequency."""
    f = np.asarray(data["frequency"], dtype=float)
    z = np.asarray(data["zr"], dtype=float) + 1j * np.asarray(data["zi"], dtype=float)
    if f.size < 3 or not np.all(np.isfinite(z)) or np.any(z == 0):
        raise StartError("the tank's ac run gave no usable impedance")
    y = 1 / z
    turns = np.flatnonzero((y.imag[:-1] < 0) & (y.imag[1:] >= 0))
    if not turns.size:
        raise StartError("the tank shows no resonance in the ac sweep")
    peak = int(np.argmax(np.abs(z)))
    k = turns[np.argmin(np.abs(turns - peak))]
    share = -y.imag[k] / (y.imag[k + 1] - y.imag[k])
    g = y.real[k] + share * (y.real[k + 1] - y.real[k])
    return float(g), float(f[k] + share * (f[k + 1] - f[k]))


def transient_control(name, stop):
    """The transient, paused every CHECK_EVERY to see whether the amplitude has settled."""
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(tankp) v(tankn)",
        f"stop when time > {CHECK_EVERY:.6e}",
        f"tran {MAX_STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e}",
        "let running = 1",
        "while running = 1",
        "  let now = time[length(time) - 1]",
        f"  let early = now - {2 * WINDOW:.4e}",
        f"  let late = now - {WINDOW:.4e}",
        "  let vd = v(tankp) - v(tankn)",
        "  meas tran before pp vd from=$&early to=$&late",
        "  meas tran after pp vd from=$&late to=$&now",
        "  let change = abs(after - before)",
        f"  if now > {stop * (1 - 1e-6):.6e}",
        "    let running = 0",
        f"  end",
        f"  if after > {2 * LIVE:.4e}",
        f"    if change < {SETTLED:.4e} * after",
        "      let running = 0",
        "    end",
        "  end",
        "  if running = 1",
        f"    let next = now + {CHECK_EVERY:.4e}",
        "    delete all",
        "    stop when time > $&next",
        "    resume",
        "  end",
        "end",
        f"wrdata {name}.txt v(tankp) v(tankn)",
        ".endc",
        ".end",
    ]


def envelope(t, vd):
    """Differential peak of each whole cycle, at the time of that peak."""
    rises = measure.crossings(t, vd, 0.0, "rise")
    times, peaks = [], []
    for first, last in zip(rises[:-1], rises[1:]):
        inside = (t >= first) & (t <= last)
        if inside.sum() < 3:
            continue
        cycle = vd[inside]
        times.append(t[inside][np.argmax(cycle)])
        peaks.append(0.5 * (cycle.max() - cycle.min()))
    return np.array(times), np.array(peaks)


def end_amplitude(data):
    t = data["time"]
    vd = data["v(tankp)"] - data["v(tankn)"]
    last = t >= t[-1] - WINDOW
    return float(0.5 * (vd[last].max() - vd[last].min())), float(t[-1]), t, vd


def run_transient(deck, directory, name, code, kicked, log):
    lines, path = tank_lines(deck, directory, name, code, kicked=kicked)
    if not kicked:
        current = SEED_CHARGE / SEED_WIDTH
        lines += [
            "* route imbalance and a noise-sized differential seed",
            IMBALANCE,
            f"iseed tankn tankp pulse(0 {current:.4e} {SEED_AT:.4e} 10p 10p {SEED_WIDTH - 10e-12:.4e} 1)",
        ]
    path.write_text("\n".join(lines + transient_control(name, STEP)) + "\n")
    before = child_cpu()
    run_ngspice(path, directory / f"{name}.log")
    amplitude, end, t, vd = end_amplitude(measure.read_wrdata(directory / f"{name}.txt"))
    log(f"{name}: {amplitude:.4f} V at {end * 1e9:.1f} ns ({child_cpu() - before:.0f} s)")
    return amplitude, end, t, vd


def arguments():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", help="corner of a plain run (ignored under signoff)")
    parser.add_argument("--run-dir", default=None)
    return parser.parse_args()


def main(args):
    if corner_from_environment() is not None:
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        run_dir = Path(args.run_dir or ROOT / "build/start" / args.corner).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    log = Progress(run_dir / "start_progress.txt")
    deck = Deck(run_dir, (), args.corner, log=log)
    # the sequencer's start state, not a trim's landing: the start rows judge the tank before any code is trimmed
    figures = {"band_code": trim.TRIM_BAND, "amp_code": RESET_CODE}

    # small signal at the preset operating point
    lines, path = tank_lines(deck, run_dir, "start_ac", RESET_CODE, kicked=False)
    lines += ["iac tankn tankp dc 0 ac 1"]
    path.write_text("\n".join(lines + ac_control(deck)) + "\n")
    before = child_cpu()
    run_ngspice(path, run_dir / "start_ac.log")
    negative = {}
    for code in CODES:
        g, f = conductance(measure.read_wrdata(run_dir / f"ac_{code}.txt"))
        negative[code] = -g
        figures[f"conductance{code}_ms"] = -g * 1e3
        figures[f"resonance{code}_ghz"] = f / 1e9
    weakest = min(negative, key=negative.get)
    log(f"conductance at every code: least {negative[weakest] * 1e3:.3f} mS at code {weakest} "
        f"({child_cpu() - before:.0f} s)")

    # the reset code from the fall of pd, against the trim's kicked start
    rest, rest_end, t, vd = run_transient(deck, run_dir, "start_rest", RESET_CODE, kicked=False, log=log)
    kicked, _, _, _ = run_transient(deck, run_dir, "start_kicked", RESET_CODE, kicked=True, log=log)
    figures.update({
        "conductance_ms": negative[weakest] * 1e3,
        "conductance_code": weakest,
        "reset_amplitude_v": rest,
        "reset_kicked_v": kicked,
        "reset_ratio": rest / kicked,
        "reset_end_ns": rest_end * 1e9,
    })
    times, peaks = envelope(t, vd)
    grown = np.flatnonzero(peaks >= 0.9 * rest) if rest > LIVE else np.array([], dtype=int)
    if grown.size:
        figures["reset_rise_ns"] = (times[grown[0]] - SEED_AT) * 1e9

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {child_cpu() + own_cpu():.1f}")


if __name__ == "__main__":
    try:
        main(arguments())
    except (RuntimeError, measure.MeasureError) as failure:
        print(f"start bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Runs an oscillator bench deck at the amp code on which the logic's trim lands at the corner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure, trim  # noqa: E402
from ventankpll.loopdeck import Deck, Progress, child_cpu, own_cpu  # noqa: E402
from ventankpll.spice import ROOT, SimulationError, corner_from_environment, defined_subcircuits, run_ngspice  # noqa: E402

BENCHES = ROOT / "benches"

# the amp codes of each deck, by parameter, and the temperature of the trim that finds each (None: the corner's)
CODES = {
    "bank": {"acode": ("amp_code", None)},
    "core": {"acode": ("amp_code", None)},
    "drift": {"acode_cold": ("amp_code_cold", -40), "acode_hot": ("amp_code_hot", 125)},
}
MAY_FAIL = {"bank": ("ta", "tb"), "drift": ("ta", "tb"), "core": ()}

# the trim's tank needs these beside the core, so a configuration of the core alone takes them from schematics
TRIM_CELLS = ("bias", "peakdet", "div2", "cml2cmos", "lpf")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])")


class BenchError(RuntimeError):
    pass


def set_parameters(line, values, found):
    """A .param line with the named values replaced; found collects the names replaced."""
    words = line.split()
    for index, word in enumerate(words[1:], start=1):
        name, equals, _ = word.partition("=")
        if equals and name in values:
            if name in found:
                raise BenchError(f"parameter {name} is set twice in the deck")
            words[index] = f"{name}={values[name]}"
            found.add(name)
    return " ".join(words)


def trimmed_deck(source, source_dir, includes, defined, values):
    """The deck's text with the run's includes after its title line, and the named parameters set.

    The deck's own includes are dropped where the run's includes already define every subcircuit that they
    hold (the coil), and kept with an absolute path otherwise."""
    lines = source.splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")) or not lines[0].strip():
        raise BenchError("the deck has no title line")
    body = [f".include {Path(path).resolve()}" for path in includes]
    found = set()
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = (source_dir / words[1].strip("'\"")).resolve()
            if not path.exists():
                raise BenchError(f"the deck includes {path}, which is missing")
            own = defined_subcircuits(path.read_text())
            if not own or not own <= defined:
                body.append(f".include {path}")
            continue
        if words and words[0].lower() == ".param":
            line = set_parameters(line, values, found)
        body.append(line)
    missing = sorted(set(values) - found)
    if missing:
        raise BenchError(f"the deck has no parameter {', '.join(missing)}")
    return "\n".join([lines[0]] + body) + "\n"


def figures(text):
    """Every figure printed as NAME = NUMBER, in order, repeated names included."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), match.group(2)))
    return found


def arguments():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(CODES))
    parser.add_argument("--corner", default="tt", help="corner of a plain run (ignored under signoff)")
    parser.add_argument("--run-dir", default=None)
    return parser.parse_args()


def main(args):
    if corner_from_environment() is not None:
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        run_dir = Path(args.run_dir or ROOT / "build/trimmed" / args.bench / args.corner).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    log = Progress(run_dir / f"{args.bench}_progress.txt")
    deck = Deck(run_dir, (), args.corner, schematic_fallback=TRIM_CELLS, log=log)

    # the trim at each temperature that the deck needs
    values, printed = {}, []
    for parameter, (name, temperature) in CODES[args.bench].items():
        landed = trim.landed_code(deck, run_dir / "trim", log, temperature=temperature)
        values[parameter] = landed.code
        printed.append((name, str(landed.code)))

    # the deck at those codes
    known = set()
    for path in deck.includes:
        known |= defined_subcircuits(Path(path).read_text())
    source = BENCHES / f"{args.bench}.sp"
    path = run_dir / f"{args.bench}.sp"
    path.write_text(trimmed_deck(source.read_text(), source.parent, deck.includes, known, values))
    log(f"{args.bench} deck at {', '.join(f'{name} = {code}' for name, code in values.items())}")
    before = child_cpu()
    text = run_ngspice(path, run_dir / f"{args.bench}.log", may_fail=MAY_FAIL[args.bench])
    log(f"{args.bench} deck done ({child_cpu() - before:.0f} s)")
    printed += figures(text)

    # the bench's own post script on what the deck wrote
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    post = subprocess.run([sys.executable, str(BENCHES / f"post_{args.bench}.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    sys.stderr.write(post.stderr)
    if post.returncode != 0:
        raise BenchError(f"post_{args.bench}.py exited {post.returncode}")
    printed += figures(post.stdout)

    for name, value in printed:
        print(f"{name} = {value}")
    print(f"cpu_s = {child_cpu() + own_cpu():.1f}")


if __name__ == "__main__":
    try:
        main(arguments())
    except (RuntimeError, measure.MeasureError) as failure:
        print(f"trimmed bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

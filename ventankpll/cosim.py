"""pll_core on transistors with pll_ctrl acting through XSPICE d_cosim and Icarus."""

import re
import subprocess
from dataclasses import dataclass, field

from ventankpll.loopdeck import TMAX, reference_lines, supply_lines
from ventankpll.spice import ROOT, SimulationError

WRAPPER = ROOT / "benches/modes/pll_ctrl_cosim.sv"
LOGIC_NAME = "pll_ctrl_cosim"

# vector bits, most significant first, as the shim maps them
SENSED = ("ref_in", "fb_clk", "cnt_clk", "amp_ok", "wide_pulse")
DRIVEN = ("band4", "band3", "band2", "band1", "band0", "amp3", "amp2", "amp1", "amp0",
          "preset", "bypass", "pd", "lock", "frac", "ratio4", "ratio3", "ratio2", "ratio1", "ratio0")
CORE_INPUTS = tuple(name for name in DRIVEN if name != "lock")

# a kit inverter's delay at the logic's inputs, and edges as fast as a kit flop's output, so that the
# bridges add no more than the gates that they stand for. The shim's delay is the kit flop's clock to Q.
SENSE_DELAY = 30e-12
DRIVE_EDGE = 50e-12
LOGIC_DELAY = 350e-12

CTRL, BAND, AMP, STATUS, BAND_RESULT, AMP_RESULT, COUNT = range(7)
RUN, HOLD, BYPASS, POWER_DOWN = range(4)
# the wrapper's start codes are numbers, because ngspice takes a word after = in sim_args for a parameter
STARTS = ("reset", "bias", "track", "band")
STATES = ("OFF", "BIAS", "AMP", "BAND", "TRACK", "LOCKED", "FAIL")


LOADS = (
    "* adc clock load and the logic's input pins",
    "cload clk_out 0 250f",
    "xfb_load fb_clk 0 0 vlogic vlogic fb_sink sky130_fd_sc_hd__inv_1",
    "xcnt_load cnt_clk 0 0 vlogic vlogic cnt_sink sky130_fd_sc_hd__inv_1",
    "xamp_load amp_ok 0 0 vlogic vlogic amp_sink sky130_fd_sc_hd__inv_1",
    "xwide_load wide_pulse 0 0 vlogic vlogic wide_sink sky130_fd_sc_hd__inv_1",
)


def levels(band, amp, preset=0, bypass=0, pd=0, lock=0, frac=0, ratio=16):
    """Level of every driven bit, by name."""
    if not 0 <= band < 32 or not 0 <= amp < 16 or not 0 <= ratio < 32:
        raise SimulationError(f"band {band}, amp {amp} or ratio {ratio} out of range")
    values = {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
    values.update({f"amp{bit}": (amp >> bit) & 1 for bit in range(4)})
    values.update({f"ratio{bit}": (ratio >> bit) & 1 for bit in range(5)})
    values.update({"preset": preset, "bypass": bypass, "pd": pd, "lock": lock, "frac": frac})
    for name, value in values.items():
        if value not in (0, 1):
            raise SimulationError(f"{name} level {value!r} is not 0 or 1")
    return values


RESET_LEVELS = levels(16, 8, pd=1)


def start_mask(start_levels):
    """The wrapper's +start_levels: one bit a driven net, most significant first, in decimal."""
    missing = set(DRIVEN) - set(start_levels)
    if missing:
        raise SimulationError(f"no start level for {', '.join(sorted(missing))}")
    value = 0
    for name in DRIVEN:
        value = (value << 1) | start_levels[name]
    return str(value)


def compile_logic(run_dir):
    """The wrapper and the RTL compiled for vvp in run_dir, and the compiled file's path."""
    target = run_dir / LOGIC_NAME
    sources = [WRAPPER, *sorted((ROOT / "rtl").glob("*.sv"))]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, sources)],
                            capture_output=True, text=True)
    (run_dir / f"{LOGIC_NAME}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise SimulationError(f"iverilog failed: {(result.stdout + result.stderr).strip()[:500]}")
    return target


def plusargs(start="reset", band=None, amp=None, reset_cycles=None, write=None):
    """Arguments of the wrapper, with write given as (cycle, address, data)."""
    if start not in STARTS:
        raise SimulationError(f"unknown start {start!r}")
    words = [f"+start={STARTS.index(start)}"]
    if band is not None:
        words.append(f"+band={band}")
    if amp is not None:
        words.append(f"+amp={amp}")
    if reset_cycles is not None:
        words.append(f"+reset_cycles={reset_cycles}")
    if write is not None:
        cycle, address, data = write
        words += [f"+write_cycle={cycle}", f"+write_addr={address}", f"+write_data={data}"]
    return words


def logic_lines(vdd, compiled, start_levels, arguments):
    """Bridges, the d_cosim instance and the kit buffers that drive the core's logic inputs."""
    half = vdd / 2
    inverted = [("~" if start_levels[name] else "") + f"{name}_d" for name in DRIVEN]
    sim_args = " ".join(f'"{word}"' for word in [str(compiled), f"+start_levels={start_mask(start_levels)}",
                                                  *arguments])
    lines = [
        "* pll_ctrl in Icarus. d_cosim starts every output at zero, so the bits that start high are inverted",
        "* here and inverted back in the wrapper",
        f"asense [{' '.join(SENSED)}] [{' '.join(f'{name}_d' for name in SENSED)}] sense",
        f".model sense adc_bridge in_low={half:.4f} in_high={half:.4f} rise_delay={SENSE_DELAY:.3e} "
        f"fall_delay={SENSE_DELAY:.3e}",
        f"alogic [{' '.join(f'{name}_d' for name in SENSED)}] [{' '.join(inverted)}] logic",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[{sim_args}] delay={LOGIC_DELAY:.3e}",
        f"adrive [{' '.join(f'{name}_d' for name in DRIVEN)}] [{' '.join(f'{name}_level' for name in DRIVEN)}] drive",
        f".model drive dac_bridge out_low=0 out_high={vdd:.4f} out_undef={half:.4f} t_rise={DRIVE_EDGE:.3e} "
        f"t_fall={DRIVE_EDGE:.3e}",
        "",
        "* logic outputs through kit buffers, as the synthesised logic drives them",
    ]
    for name in CORE_INPUTS:
        lines.append(f"xdrive_{name} {name}_level 0 0 vlogic vlogic {name} sky130_fd_sc_hd__buf_2")
    lines.append(".nodeset " + " ".join(f"v({name})={vdd * start_levels[name]:.4f}" for name in CORE_INPUTS))
    return lines


def write_deck(deck, name, compiled, start_levels, arguments, ref_pwl, tstop, saves, initial=(), marks=(),
               max_step=TMAX):
    """The whole core with the logic closing its loops, and the bench's .ic lines in initial."""
    vdd = deck.vdd
    lines = [f"ventankpll modes {name} at {deck.corner}"]
    lines += [f".include {path}" for path in deck.includes]
    lines += supply_lines(vdd) + [""] + reference_lines(ref_pwl) + [""]
    lines += [
        *logic_lines(vdd, compiled, start_levels, arguments),
        "",
        "xpll vdda vddd 0 ref_in clk_out fb_clk cnt_clk amp_ok wide_pulse band4 band3 band2 band1 band0",
        "+ amp3 amp2 amp1 amp0 preset bypass pd ratio4 ratio3 ratio2 ratio1 ratio0 frac pll_core",
        "",
        *LOADS,
        "",
        *initial,
        "",
    ]
    lines += deck.control(name, tstop, list(saves), marks, max_step=max_step)
    path = deck.run_dir / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_leakage_deck(deck, name, held_levels, reference_level):
    """The whole core at its operating point with every logic input held by a kit buffer from a fixed level,
    which gives the static supply current that a transient run cannot wait for."""
    vdd = deck.vdd
    lines = [f"ventankpll modes {name} at {deck.corner}"]
    lines += [f".include {path}" for path in deck.includes]
    lines += [
        f".param vdd={vdd}",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vlogic vlogic 0 {vdd}",
        f"vref ref_in 0 {vdd * reference_level:.4f}",
        "",
        "* logic outputs held by kit buffers",
    ]
    for net in CORE_INPUTS:
        lines.append(f"v{net} {net}_level 0 {vdd * held_levels[net]:.4f}")
        lines.append(f"xhold_{net} {net}_level 0 0 vlogic vlogic {net} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "xpll vdda vddd 0 ref_in clk_out fb_clk cnt_clk amp_ok wide_pulse band4 band3 band2 band1 band0",
        "+ amp3 amp2 amp1 amp0 preset bypass pd ratio4 ratio3 ratio2 ratio1 ratio0 frac pll_core",
        *LOADS,
        ".nodeset " + " ".join(f"v({net})={vdd * held_levels[net]:.4f}" for net in CORE_INPUTS)
        + f" v(xpll.vctrl)={vdd / 2:.4f} v(xpll.vmid)={vdd / 2:.4f}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "print -i(vdda) -i(vddd)",
        ".endc",
        ".end",
    ]
    path = deck.run_dir / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


SUPPLY_LINE = re.compile(r"^-i\(vdda\) -i\(vddd\) = ([-+0-9.eE]+)\s*$", re.M)


def read_supply_current(text):
    """The operating point's current into vdda and vddd, from the leakage deck's print."""
    found = SUPPLY_LINE.findall(text)
    if len(found) != 1:
        raise SimulationError(f"the log holds {len(found)} supply current lines, not one")
    return float(found[0])


def driven_levels(events):
    """Levels of the core's inputs as the logic last drove them."""
    outputs = [event for event in events if event.kind == "outputs"]
    if not outputs:
        raise SimulationError("the logic drove no outputs")
    last = outputs[-1].values
    return levels(last["band"], last["amp"], last["preset"], last["bypass"], last["pd"], last["lock"], last["frac"],
                  last["ratio"])


LINE = re.compile(r"^cosim t=(?P<time>[-0-9.]+) ns cycle=(?P<cycle>-?\d+) (?P<kind>\w+)(?P<rest>.*)$")
FIELD = re.compile(r"(\w+)=(\S+)")
KINDS = {
    "outputs": ("band", "amp", "preset", "bypass", "pd", "lock", "frac", "ratio"),
    "read": ("addr", "data"),
    "write": ("addr", "data"),
    "window": ("band", "count"),
    "deposit": ("band", "amp"),
    "reset": (),
    "amp_ok": ("level",),
}


@dataclass
class Event:
    time: float
    cycle: int
    kind: str
    values: dict = field(default_factory=dict)


def read_events(text):
    """The wrapper's lines in an ngspice log, in order. Any other line that starts with cosim is refused,
    as is a log without the wrapper's start line."""
    events = []
    started = False
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("cosim"):
            continue
        if line.startswith("cosim start "):
            started = True
            continue
        match = LINE.match(line)
        if not match or match.group("kind") not in KINDS:
            raise SimulationError(f"unreadable logic line '{line}'")
        words = dict(FIELD.findall(match.group("rest")))
        expected = KINDS[match.group("kind")]
        if set(expected) - set(words):
            raise SimulationError(f"logic line '{line}' lacks {', '.join(sorted(set(expected) - set(words)))}")
        try:
            values = {key: int(words[key]) for key in expected}
        except ValueError:
            raise SimulationError(f"logic line '{line}' holds a value that is not a number") from None
        events.append(Event(float(match.group("time")) * 1e-9, int(match.group("cycle")), match.group("kind"),
                            values))
    if not started:
        raise SimulationError("the log has no line from the logic, so d_cosim did not start it")
    return events


def reads(events, address):
    """(time, data) of every changed read of one register."""
    return [(event.time, event.values["data"]) for event in events
            if event.kind == "read" and event.values["addr"] == address]


def states(events):
    """(time, state name) from every changed read of STATUS."""
    return [(time, STATES[(data >> 4) & 7] if (data >> 4) & 7 < len(STATES) else f"state {(data >> 4) & 7}")
            for time, data in reads(events, STATUS)]


def first_time(events, kind, **values):
    """Time of the first event of a kind whose values include those given, or None."""
    for event in events:
        if event.kind == kind and all(event.values.get(key) == value for key, value in values.items()):
            return event.time
    return None

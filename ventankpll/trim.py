"""The amplitude code that pll_amp_trim lands on at a corner, found on the transistor tank and peak detector.

The trim runs under preset at the sequencer's reset band, with vctrl held at vmid and the tail's gate filter
bypassed. Each step of the binary search takes the settled amplitude of the whole tank at the trial code, and
the peak detector's verdict on a tone of that amplitude, frequency and common mode. The detector answers a step
in 6 to 50 ns and can take the logic's whole step close to the trip, so judging it on the oscillating tank itself
would make every step a run of up to 300 ns of the whole tank. A detector run ends once amp_ok has risen and
held. A code whose held peak has settled clearly below the detector's replica after 60 ns is judged low there,
and any other code is run over the logic's whole step. The held peak ripples by about 1 mV at the tone, so
settling is judged on its mean over successive windows, and a remaining drift is carried on to the end of
the step before the deficit is read.
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ventankpll import measure
from ventankpll.loopdeck import VCTRL_LOAD, absolute_preamble, child_cpu
from ventankpll.spice import Session, SimulationError, session_commands

TRIM_BAND = 16
START_CODE = 7
TOP_CODE = 15
TANK_STOP = 12e-9
AMPLITUDE_WINDOW = 2e-9
# the logic reads amp_ok after 30 reference cycles, and close to the trip the comparator takes most of them
STEP_STOP = 300e-9
DETECTOR_QUIET = 10e-9
# the held peak settles against the replica within about 50 ns; a clear, settled deficit there is a low verdict.
# Every code that tripped in the runs of 35e5af7 led the replica by 2 mV or more as amp_ok rose, and every low
# code stayed 7 mV or more behind it over the whole step
SETTLE_STOP = 60e-9
SETTLE_WINDOW = 10e-9
LOW_MARGIN = 5e-3
SETTLED_DRIFT = 0.2e-3
QUIET_OUTPUT = 0.05
DETECTOR_NODES = ("v(amp_ok)", "v(xpeak.hold)", "v(xpeak.rep)")
TANK_NODES = ("v(tankp)", "v(tankn)", "v(vctrl)")


class TrimError(RuntimeError):
    pass


def binary_search(trips, start=START_CODE, top=TOP_CODE):
    """Codes that pll_amp_trim tries for a verdict trips(code), and the code it lands on (None on a fail).

    Code 15 is tried only after every lower code has failed, and a miss there fails the trim."""
    low, high, high_tried, last_step = 0, top, False, False
    code = start
    tried = []
    while True:
        ok = bool(trips(code))
        tried.append((code, ok))
        if last_step:
            return (code if ok else None), tried
        next_low = low if ok else code + 1
        next_high = code if ok else high
        if next_low == next_high and (ok or high_tried):
            return next_high, tried
        if next_low == next_high:
            code, last_step = next_high, True
            continue
        low, high, high_tried = next_low, next_high, high_tried or ok
        code = (next_low + next_high) >> 1


@dataclass
class Trim:
    """Where the trim landed, with the amplitude and verdict of every code it tried."""
    code: int
    corner: str
    temperature: float = None
    steps: list = field(default_factory=list)

    def lines(self):
        at = "" if self.temperature is None else f" at {self.temperature:g} C"
        tried = ", ".join(f"{step['code']} ({step['amplitude']:.3f} V, {'trips' if step['trips'] else 'low'})"
                          for step in self.steps)
        return [f"amp trim{at}: lands on code {self.code} after {tried}"]


def control(name, stop, saves, temperature, rise=None, max_step=6.25e-12):
    """The transient with its outputs written; with rise, the run ends DETECTOR_QUIET after amp_ok first passes
    that level."""
    lines = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
    ]
    if temperature is not None:
        lines.append(f"option temp={temperature:g}")
    if rise is not None:
        lines.append(f"stop when v(amp_ok) > {rise:.4f}")
    lines.append(f"tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e}")
    if rise is not None:
        lines += [
            "let now = time[length(time) - 1]",
            f"if now < {stop * (1 - 1e-6):.6e}",
            "  delete all",
            f"  let quiet = now + {DETECTOR_QUIET:.4e}",
            "  stop when time > $&quiet",
            "  resume",
            "end",
        ]
    lines += [
        f"wrdata {name}.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return lines


def write_tank(deck, directory, name, code, temperature, control_block=True, kicked=True):
    """The tank with its bias, peak detector and div2 as in the core, under preset at the trim band. Without
    control_block, the deck ends before its control block, for a session. Without kicked, the tank and divider
    start from their operating point."""
    lines = absolute_preamble(deck, name, TRIM_BAND, code)
    lines += [
        "",
        "* preset holds vctrl at vmid through the pump's switch",
        "evmid preset_drive 0 vmid 0 1",
        "rpreset preset_drive vctrl 1k",
        *VCTRL_LOAD,
        "xbias vdda 0 pd ib_vco ib_div ib_cmp ib_cpamp icp_ref vmid bias",
        "xvco vdda 0 tankp tankn vco_in band0 band1 band2 band3 band4 amp0 amp1 amp2 amp3 ib_vco pd vdda vco_core",
        "xcoil tankp tankn 0 coil",
        "xpeak vdda 0 tankp tankn ib_cmp pd amp_ok peakdet",
        "xdiv2 vdda 0 tankp tankn d2p d2n ib_div pd div2",
        "xconv vdda 0 d2p d2n clk1g6 pd cml2cmos",
        "xclk_load clk1g6 0 0 vddd vddd clk_sink sky130_fd_sc_hd__inv_2",
        "xamp_load amp_ok 0 0 vddd vddd amp_sink sky130_fd_sc_hd__inv_1",
        "ricp icp_ref 0 8k",
        "ramp ib_cpamp 0 40k",
        "cw_tankp tankp 0 6f",
        "cw_tankn tankn 0 6f",
        "cw_d2p d2p 0 3f",
        "cw_d2n d2n 0 3f",
        "cw_clk1g6 clk1g6 0 15f",
        *([".ic v(tankp)=1.0 v(tankn)=0.8", *deck.divider_kick("")] if kicked else []),
        "",
    ]
    lines += control(name, TANK_STOP, list(TANK_NODES), temperature) if control_block else [".end"]
    path = Path(directory) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def tone_values(amplitude, frequency, common):
    """Values of the tone's sources, as written in the detector deck and altered between its runs."""
    return {"vtone_common": f"{common:.5f}", "vtone_half": f"{amplitude / 2:.5f}",
            "vtone_omega": f"{2 * np.pi * frequency:.6e}"}


def amp_alters(deck, code):
    return [f"alter vamp{bit} = {deck.vdd * ((code >> bit) & 1)}" for bit in range(4)]


def write_detector(deck, directory, name, amplitude, frequency, common, temperature, stop, control_block=True):
    """The peak detector alone, biased by the bias cell, on a tone with the tank's amplitude and common mode.

    The tone takes its common mode, half amplitude and angular frequency from sources, so that a session can
    alter them. Against the tone written out as numbers, this moved the detector's waveforms by 2e-10 V."""
    lines = absolute_preamble(deck, name, TRIM_BAND, 0)
    lines += [""]
    lines += [f"{source} {source[1:]} 0 {value}" for source, value in tone_values(amplitude, frequency, common).items()]
    lines += [
        "xbias vdda 0 pd ib_vco ib_div ib_cmp ib_cpamp icp_ref vmid bias",
        "btone_p tankp 0 v = v(tone_common) + v(tone_half) * sin(v(tone_omega) * time)",
        "btone_n tankn 0 v = v(tone_common) - v(tone_half) * sin(v(tone_omega) * time)",
        "xpeak vdda 0 tankp tankn ib_cmp pd amp_ok peakdet",
        "xamp_load amp_ok 0 0 vddd vddd amp_sink sky130_fd_sc_hd__inv_1",
        "rvco_load ib_vco 0 9k",
        "rdiv_load ib_div 0 9k",
        "ricp icp_ref 0 8k",
        "ramp ib_cpamp 0 40k",
        "",
    ]
    lines += control(name, stop, list(DETECTOR_NODES), temperature, rise=deck.vdd / 2) if control_block else [".end"]
    path = Path(directory) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def tank_step(deck, directory, code, temperature, tag, sessions):
    name = f"trim{tag}_tank_a{code}"
    lines = control(name, TANK_STOP, list(TANK_NODES), temperature)
    settings, commands = session_commands(lines)
    if "tank" not in sessions:
        circuit = f"trim{tag}_tank_session"
        path = write_tank(deck, directory, circuit, code, temperature, control_block=False)
        sessions["tank"] = Session(path, directory / f"{circuit}.log", settings)
    sessions["tank"].run(name, amp_alters(deck, code) + commands, directory / f"{name}.log")
    data = measure.read_wrdata(directory / f"{name}.txt")
    t = data["time"]
    if t[-1] < TANK_STOP * (1 - 1e-6):
        raise TrimError(f"the trim's tank run at code {code} ends at {t[-1] * 1e9:.2f} ns")
    window = t >= t[-1] - AMPLITUDE_WINDOW
    difference = (data["v(tankp)"] - data["v(tankn)"])[window]
    amplitude = float(0.5 * (difference.max() - difference.min()))
    common = float(np.mean((data["v(tankp)"] + data["v(tankn)"])[window]) / 2)
    frequency = measure.frequency(t[window], (data["v(tankp)"] - data["v(tankn)"])[window], 0.0)
    return amplitude, frequency, common


def detector_verdict(data, level, stop, code):
    """True or False once decided, None when the run leaves it open."""
    t, ok = data["time"], data["v(amp_ok)"]
    rises = measure.crossings(t, ok, level, "rise")
    if rises.size:
        if t[-1] < rises[0] + DETECTOR_QUIET * (1 - 1e-3) and stop < STEP_STOP * (1 - 1e-6):
            return None
        if t[-1] < rises[0] + DETECTOR_QUIET * (1 - 1e-3) or ok[t >= rises[0] + DETECTOR_QUIET / 2].min() < level:
            raise TrimError(f"amp_ok at code {code} does not hold after it rises at {rises[0] * 1e9:.1f} ns")
        return True
    if t[-1] < stop * (1 - 1e-6):
        raise TrimError(f"the trim's detector run at code {code} ends at {t[-1] * 1e9:.2f} ns with amp_ok low")
    if stop >= STEP_STOP * (1 - 1e-6):
        return False
    margin = data["v(xpeak.hold)"] - data["v(xpeak.rep)"]
    last = t > t[-1] - SETTLE_WINDOW
    before = (t > t[-1] - 2 * SETTLE_WINDOW) & ~last
    if not before.any() or not last.any():
        return None
    mean = float(np.mean(margin[last]))
    drift = mean - float(np.mean(margin[before]))
    reached = mean + max(drift, 0.0) * (STEP_STOP - t[-1]) / SETTLE_WINDOW
    supply = 2 * level
    if abs(drift) < SETTLED_DRIFT and reached < -LOW_MARGIN and ok[last].max() < QUIET_OUTPUT * supply:
        return False
    return None


def detector_step(deck, directory, code, amplitude, frequency, common, temperature, tag, sessions):
    tone = tone_values(amplitude, frequency, common)
    for stop in (SETTLE_STOP, STEP_STOP):
        name = f"trim{tag}_detector_a{code}_{stop * 1e9:.0f}ns"
        lines = control(name, stop, list(DETECTOR_NODES), temperature, rise=deck.vdd / 2)
        settings, commands = session_commands(lines)
        if "detector" not in sessions:
            circuit = f"trim{tag}_detector_session"
            path = write_detector(deck, directory, circuit, amplitude, frequency, common, temperature, stop,
                                  control_block=False)
            sessions["detector"] = Session(path, directory / f"{circuit}.log", settings)
        alters = [f"alter {source} = {value}" for source, value in tone.items()]
        sessions["detector"].run(name, alters + commands, directory / f"{name}.log")
        verdict = detector_verdict(measure.read_wrdata(directory / f"{name}.txt"), deck.vdd / 2, stop, code)
        if verdict is not None:
            return verdict
    raise TrimError(f"the detector run at code {code} left amp_ok undecided")


def landed_code(deck, directory, log=None, temperature=None):
    """The code on which pll_amp_trim lands at the deck's corner (or at temperature, in C)."""
    log = log or (lambda text: None)
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    tag = "" if temperature is None else f"_t{temperature:g}"
    steps = []
    sessions = {}
    before = child_cpu()

    def trips(code):
        amplitude, frequency, common = tank_step(deck, directory, code, temperature, tag, sessions)
        verdict = detector_step(deck, directory, code, amplitude, frequency, common, temperature, tag, sessions)
        steps.append(dict(code=code, amplitude=amplitude, frequency=frequency, common=common, trips=verdict))
        return verdict

    try:
        code, _ = binary_search(trips)
    except (measure.MeasureError, SimulationError) as failure:
        raise TrimError(f"the amplitude trim could not run: {failure}") from failure
    finally:
        for session in sessions.values():
            session.close()
    if code is None:
        raise TrimError("no amp code trips the peak detector, so the trim ends in cal_fail")
    trim = Trim(code=code, corner=deck.corner, temperature=temperature, steps=steps)
    for line in trim.lines():
        log(f"{line} ({child_cpu() - before:.0f} s)")
    return trim

"""Decks of the whole pll_core and of its tank, shared by the loop and model benches."""

import os
import re
import resource
import sys
import threading
from pathlib import Path

import numpy as np

from ventankpll import measure
from ventankpll.spice import (ROOT, SimulationError, cell_sources, corner_from_environment,
                              defined_subcircuits, plain_header, run_ngspice, schematic_cells, stdcell_library,
                              used_stdcells)

F_REF = 100e6
F_TARGET = 3.2e9
T_REF = 1 / F_REF
TMAX = 6.25e-12
EDGE = 100e-12
TANK_STOP = 40e-9
TANK_WINDOW = 15e-9
VMID_STOP = 5e-9
VMID_DRIFT = 2e-3
KVCO_STEP = 0.1
DIVIDER_LATCH = "mp"
# pll_core's ratio pins, msb first, and frac, held at ratio 16 and low for the integer mode
INTEGER_MODE = "vddd 0 0 0 0 0"
# slave latch of the kit dfrtp: a_1283_21# drives Q through an inverter, a_1108_47# is its complement
FLOP_CELL = "sky130_fd_sc_hd__dfrtp_1"
FLOP_SLAVE = "a_1283_21#"
FLOP_SLAVE_BAR = "a_1108_47#"
BAND_BITS = 5
BAND_TOP = (1 << BAND_BITS) - 1
TONE_POINTS = 20000
# vctrl's load in pll_core beyond the varactors, for tank decks that must tune as the core does
VCTRL_LOAD = ("xlpf vctrl vco_in 0 vdda 0 lpf", "cw_vctrl vctrl 0 15f")


def supply_lines(vdd):
    return [f".param vdd={vdd}", ".options method=trap", "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}",
            "vlogic vlogic 0 {vdd}"]


def reference_lines(ref_pwl):
    return ["* reference from 50 ohm with 100 ps edges", f"vref ref_source 0 pwl({ref_pwl})",
            "rref ref_source ref_in 50"]


def absolute_preamble(deck, name, band, amp):
    """The deck's preamble with every include as an absolute path, for decks written in other folders."""
    lines = deck.preamble(name, band, amp)
    return [f".include {Path(line.split(None, 1)[1]).resolve()}" if line.startswith(".include ") else line
            for line in lines]


class Progress:
    """Progress lines to the run folder's file and to stderr; stdout carries the figures alone."""

    def __init__(self, path, mode="w"):
        self.file = open(path, mode)

    def __call__(self, text):
        for stream in (self.file, sys.stderr):
            stream.write(text + "\n")
            stream.flush()


class Deck:
    """Writes decks of the whole core around one set of model and cell files."""

    def __init__(self, run_dir, behavioural, corner_name, schematic_fallback=(), log=None):
        self.run_dir = run_dir
        corner = corner_from_environment()
        if corner is not None:
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            cells = netlist.read_text()
            self.vdd = corner["vdd"]
            self.corner = corner["name"]
            includes = [header, netlist, ROOT / "cells/coil.spice"]
            if behavioural:
                raise SimulationError("behavioural stand-ins are for plain runs only")

            # a configuration that lists fewer leaves gets the others from their schematics, where asked
            missing = [cell for cell in schematic_fallback if cell.lower() not in defined_subcircuits(cells)]
            if missing:
                fallback = run_dir / "fallback_cells.spice"
                fallback.write_text(schematic_cells(missing))
                includes.append(fallback)
                cells += "\n" + fallback.read_text()
                if log:
                    log(f"{', '.join(missing)} not in {netlist}; taken from their schematics in build/netlist/")
        else:
            text, corner = plain_header(corner_name)
            header = run_dir / "header.spice"
            header.write_text(text)
            cells = cell_sources(behavioural)
            netlist = run_dir / "cells.spice"
            netlist.write_text(cells)
            self.vdd = corner["vdd"]
            self.corner = corner_name
            includes = [header, netlist]
        core = ROOT / "cells/pll_core.spice"
        includes.append(core)

        # kit cells that the core and bench use beyond those in the cell netlists
        known = cells
        needed = (used_stdcells(known + core.read_text())
                  | {"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"}) \
            - defined_subcircuits(known)
        if needed:
            extra = run_dir / "stdcells.spice"
            extra.write_text(stdcell_library(needed))
            includes.append(extra)
        self.includes = includes
        self.filter_node = integrating_node(cells)
        self.kick_divider = divider_has_latch(cells)
        self.detector_flops = detector_flops(cells)

    def detector_clear(self, prefix):
        """Every flop of the detector starts with its slave latch reset, so neither up nor dn is set at the
        operating point, which would otherwise pick either state from one netlist change to the next."""
        if not self.detector_flops:
            raise SimulationError(f"pfd has no {FLOP_CELL} to start cleared")
        vdd = self.vdd
        return [f".ic v({prefix}xpfd.{flop}.{FLOP_SLAVE})={vdd} v({prefix}xpfd.{flop}.{FLOP_SLAVE_BAR})=0"
                for flop in self.detector_flops]

    def divider_kick(self, prefix):
        """A noiseless divider can sit balanced for ever, so its master latch starts unbalanced."""
        if not self.kick_divider:
            return []
        return [f".ic v({prefix}xdiv2.{DIVIDER_LATCH})={self.vdd}"]

    def preamble(self, name, band, amp):
        vdd = self.vdd
        levels = {f"band{bit}": (band >> bit) & 1 for bit in range(BAND_BITS)}
        levels.update({f"amp{bit}": (amp >> bit) & 1 for bit in range(4)})
        levels.update({"bypass": 0, "pd": 0})
        lines = [f"ventankpll loop {name} at {self.corner}"]
        lines += [f".include {path}" for path in self.includes]
        lines += supply_lines(vdd) + ["", "* logic outputs held by kit buffers"]
        for net, level in levels.items():
            lines.append(f"v{net} {net}_level 0 {vdd * level}")
            lines.append(f"xhold_{net} {net}_level 0 0 vlogic vlogic {net} sky130_fd_sc_hd__buf_2")

        # without these, and vctrl held in the operating point, gmin stepping overflows the varactor model
        lines.append(".nodeset " + " ".join(f"v({net})={vdd * level}" for net, level in levels.items()))
        return lines

    def control(self, name, tstop, saves, marks=(), max_step=TMAX):
        """The transient, paused at each mark to append the simulated time to NAME.progress.

        Batch ngspice shows no progress of its own, and its stdout is flushed only at the end.
        """
        lines = [
            ".control",
            "set num_threads=1",
            "set norefvalue",
            "set wr_singlescale",
            "set wr_vecnames",
            "save " + " ".join(saves),
        ]
        marks = [mark for mark in sorted(marks) if 0 < mark < tstop]
        if marks:
            lines.append(f"stop when time > {marks[0]:.6e}")
        lines.append(f"tran {max_step:.4e} {tstop:.6e} 0 {max_step:.4e}")
        for following in (marks[1:] + [None]) if marks else []:
            lines += [
                "let now = time[length(time) - 1]",
                f'echo "{PROGRESS_TEXT} $&now s" >> {name}.progress',
                "delete all",
            ]
            if following is not None:
                lines.append(f"stop when time > {following:.6e}")
            lines.append("resume")
        lines += [
            f"wrdata {name}.txt " + " ".join(saves),
            ".endc",
            ".end",
        ]
        return lines

    def write_tank(self, name, band, amp, vctrl, tstop, saves=("v(tankp)", "v(tankn)"), loop_filter=False):
        """The tank with its real bias and loads, tuned from a fixture source through 1 kOhm. With loop_filter,
        vctrl also carries the lpf cell and its wire, as in pll_core."""
        lines = self.preamble(name, band, amp)
        control = "vco_in" if loop_filter else "vctrl"
        lines += [
            "",
            f"vtune tune 0 {vctrl:.5f}",
            "rtune tune vctrl 1k",
        ]
        if loop_filter:
            # without the filter's load on vctrl the tank ran 1.7 MHz above the whole core at ff_cold, which
            # the transistor run showed as phase drift
            lines += list(VCTRL_LOAD)
        lines += [
            "xbias vdda 0 pd ib_vco ib_div ib_cmp ib_cpamp icp_ref vmid bias",
            f"xvco vdda 0 tankp tankn {control} band0 band1 band2 band3 band4 amp0 amp1 amp2 amp3 ib_vco pd 0 vco_core",
            "xcoil tankp tankn 0 coil",
            "xpeak vdda 0 tankp tankn ib_cmp pd amp_ok peakdet",
            "xdiv2 vdda 0 tankp tankn d2p d2n ib_div pd div2",
            "xconv vdda 0 d2p d2n clk1g6 pd cml2cmos",
            "xclk_load clk1g6 0 0 vddd vddd clk_sink sky130_fd_sc_hd__inv_2",
            "ricp icp_ref 0 8k",
            "ramp ib_cpamp 0 40k",
            "cw_tankp tankp 0 6f",
            "cw_tankn tankn 0 6f",
            ".ic v(tankp)=1.0 v(tankn)=0.8",
            *self.divider_kick(""),
            "",
        ]
        lines += self.control(name, tstop, list(saves))
        path = self.run_dir / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def write(self, name, band, amp, tstop, ref_pwl, preset_release, saves, filter_start, marks=(),
              vctrl_start=None, preset=True, clear_detector=False):
        """The whole core; preset is held until preset_release (for ever when None), or never when preset is
        False, in which case vctrl starts at vctrl_start."""
        vdd = self.vdd
        held = vdd / 2 if vctrl_start is None else vctrl_start
        lines = self.preamble(name, band, amp)
        lines += [""] + reference_lines(ref_pwl)
        if not preset:
            lines.append("vpreset preset_level 0 0")
        elif preset_release is None:
            lines.append(f"vpreset preset_level 0 {vdd}")
        else:
            lines.append(f"vpreset preset_level 0 pwl(0 {vdd} {preset_release:.6e} {vdd} "
                         f"{preset_release + EDGE:.6e} 0)")
        lines += [
            "xhold_preset preset_level 0 0 vlogic vlogic preset sky130_fd_sc_hd__buf_2",
            f".nodeset v(preset)={vdd if preset else 0} v(xpll.vctrl)={held} v(xpll.vmid)={vdd / 2}",
            "",
            "xpll vdda vddd 0 ref_in clk_out fb_clk cnt_clk amp_ok wide_pulse band4 band3 band2 band1 band0",
            f"+ amp3 amp2 amp1 amp0 preset bypass pd {INTEGER_MODE} pll_core",
            "",
            "* adc clock load and logic inputs",
            "cload clk_out 0 250f",
            "xfb_load fb_clk 0 0 vlogic vlogic fb_sink sky130_fd_sc_hd__inv_1",
            "xcnt_load cnt_clk 0 0 vlogic vlogic cnt_sink sky130_fd_sc_hd__inv_1",
            "xamp_load amp_ok 0 0 vlogic vlogic amp_sink sky130_fd_sc_hd__inv_1",
            "",
            "* tank and divider kicks, and the filter's integrating capacitor preset",
            ".ic v(xpll.tankp)=1.0 v(xpll.tankn)=0.8",
            *self.divider_kick("xpll."),
            *(self.detector_clear("xpll.") if clear_detector else []),
            f".ic v(xpll.xlpf.{self.filter_node})={filter_start:.5f} v(xpll.vctrl)={held:.5f}",
            "",
        ]
        lines += self.control(name, tstop, saves, marks)
        path = self.run_dir / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def run(self, name, tank=False, watch=None, writer=None, **settings):
        """Runs one deck, written by writer(deck, name, ...) when given; watch, if given, is called with the
        simulated time as the run goes on."""
        if writer is not None:
            path = writer(self, name, **settings)
        else:
            path = (self.write_tank if tank else self.write)(name, **settings)
        log_path = self.run_dir / f"{name}.log"
        progress = self.run_dir / f"{name}.progress"
        progress.unlink(missing_ok=True)
        before = child_cpu()
        if watch is None:
            run_ngspice(path, log_path)
        else:
            watched(lambda: run_ngspice(path, log_path), progress, watch)
        data = measure.read_wrdata(self.run_dir / f"{name}.txt")
        return data, child_cpu() - before

    def vmid(self, amp):
        """The bias cell's preset voltage at this corner, from the tank deck's operating point."""
        data, _ = self.run("vmid", tank=True, band=0, amp=amp, vctrl=self.vdd / 2, tstop=VMID_STOP,
                           saves=["v(vmid)"])
        vmid = data["v(vmid)"]
        if abs(vmid[-1] - vmid[0]) > VMID_DRIFT:
            raise SimulationError(f"vmid moved from {vmid[0]:.4f} V to {vmid[-1]:.4f} V in the vmid run")
        if not 0 < vmid[-1] < self.vdd:
            raise SimulationError(f"vmid is {vmid[-1]:.4f} V, outside the supply")
        return float(vmid[-1])


def integrating_node(cells):
    """The lpf node between R and C1: the terminal, other than vctrl, of a capacitor whose other end is vss.
    The capacitors that the fractional mode switches in have a switch between them and vss, so they are passed
    over."""
    match = re.search(r"^\.subckt\s+lpf\s.*?^\.ends", cells, re.M | re.S | re.I)
    if not match:
        raise SimulationError("the cell netlist has no lpf")
    nodes = set()
    for line in match.group(0).splitlines():
        words = line.split()
        capacitor = words and (words[0][0] in "cC" or (words[0][0] in "xX" and any("cap_mim" in w for w in words)))
        if capacitor and "vss" in (word.lower() for word in words[1:3]):
            nodes.update(word for word in words[1:3] if word.lower() not in ("vctrl", "vss"))
    if len(nodes) != 1:
        raise SimulationError(f"cannot tell the integrating node of lpf from {sorted(nodes)}")
    return nodes.pop()


def detector_flops(cells):
    """Instance names of the kit flip-flops inside pfd."""
    match = re.search(r"^\.subckt\s+pfd\s.*?^\.ends", cells, re.M | re.S | re.I)
    if not match:
        return []
    return [line.split()[0] for line in match.group(0).splitlines()
            if line.split() and line.split()[0][0] in "xX" and line.split()[-1] == FLOP_CELL]


def divider_has_latch(cells):
    match = re.search(r"^\.subckt\s+div2\s.*?^\.ends", cells, re.M | re.S | re.I)
    if not match:
        raise SimulationError("the cell netlist has no div2")
    if re.search(r"^\s*a", match.group(0), re.M | re.I):
        return False
    if not re.search(rf"\s{DIVIDER_LATCH}\s", match.group(0)):
        raise SimulationError(f"div2 has no node {DIVIDER_LATCH} to start its latch from")
    return True


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


PROGRESS_TEXT = "simulated to"
PROGRESS = re.compile(PROGRESS_TEXT.encode() + rb" ([-+0-9.eE]+) s")


def last_progress_time(text):
    """The latest simulated time in a chunk of a progress file, or None."""
    values = PROGRESS.findall(text)
    return float(values[-1]) if values else None


def watched(job, progress_path, watch, poll=5.0):
    """Runs job in a thread and passes each new simulated time found in its progress file to watch."""
    failure = []

    def target():
        try:
            job()
        except BaseException as error:
            failure.append(error)

    thread = threading.Thread(target=target)
    thread.start()
    offset = 0
    running = True
    while running:
        thread.join(poll)
        running = thread.is_alive()
        try:
            with open(progress_path, "rb") as progress:
                progress.seek(offset)
                chunk = progress.read()
        except OSError:
            continue
        # keep the last partial line for the next read
        cut = chunk.rfind(b"\n") + 1
        offset += cut
        time = last_progress_time(chunk[:cut])
        if time is not None:
            watch(time)
    if failure:
        raise failure[0]


def reference_pwl(vdd, falling_midpoints, tstop):
    """A 100 MHz reference whose falling edges (rising at the detector, after the kit inverter) sit at the given
    midpoints. It stays low for half a period, or for half the time to the next fall when that comes sooner."""
    points = [(0.0, vdd)]
    following = list(falling_midpoints[1:]) + [None]
    for mid, next_mid in zip(falling_midpoints, following):
        low = T_REF / 2 if next_mid is None else min(T_REF / 2, (next_mid - mid) / 2)
        if low < 2 * EDGE:
            raise SimulationError(f"reference falls at {mid:.4e} and {next_mid:.4e} s are too close")
        fall = mid - EDGE / 2
        rise = mid + low - EDGE / 2
        points += [(fall, vdd), (fall + EDGE, 0.0), (rise, 0.0), (rise + EDGE, vdd)]
    points.append((tstop + 1e-9, vdd))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def tank_frequency(data, start):
    return measure.frequency(data["time"], data["v(tankp)"] - data["v(tankn)"], 0.0, start=start)


class Tank:
    """Short runs of the tank at a held control voltage, cached by code and voltage."""

    def __init__(self, deck, amp, log):
        self.deck, self.amp, self.log = deck, amp, log
        self.frequencies = {}

    def frequency(self, code, vctrl):
        key = (code, round(vctrl, 4))
        if key not in self.frequencies:
            name = f"tank_b{code}_v{int(round(vctrl * 1000))}"
            data, seconds = self.deck.run(name, tank=True, band=code, amp=self.amp, vctrl=vctrl, tstop=TANK_STOP,
                                          loop_filter=True)
            self.frequencies[key] = tank_frequency(data, start=TANK_STOP - TANK_WINDOW)
            self.log(f"band {code} at {vctrl:.3f} V: {self.frequencies[key] / 1e9:.4f} GHz ({seconds:.0f} s)")
        return self.frequencies[key]

    def lock_voltage(self, code, vmid):
        """Control voltage for 3.2 GHz in the band, from the slope on the side where it lies."""
        at_mid = self.frequency(code, vmid)
        side = KVCO_STEP if at_mid < F_TARGET else -KVCO_STEP
        slope = (self.frequency(code, vmid + side) - at_mid) / side
        if slope <= 0:
            raise SimulationError(f"the tank's frequency does not rise with vctrl in band {code}")
        return vmid + (F_TARGET - at_mid) / slope, slope


def tone_amplitude(t, v, frequency, start, stop):
    """Amplitude of the component of v at frequency, over start to stop, a whole number of its periods."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise measure.MeasureError("time and value must be vectors of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise measure.MeasureError("the waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("time does not rise")
    if frequency <= 0 or not start < stop or start < t[0] or stop > t[-1]:
        raise measure.MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the waveform")
    periods = (stop - start) * frequency
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-6:
        raise measure.MeasureError(f"the window holds {periods:.4f} periods, not a whole number")

    # the waveform is taken as linear between the simulator's points and resampled finely, because steps of
    # hundreds of picoseconds on a constant level would otherwise leak into the tone through the trapezoids
    count = int(np.ceil((stop - start) * frequency * TONE_POINTS)) + 1
    time = np.linspace(start, stop, count)
    value = np.interp(time, t, v)
    value = value - (value[-1] - value[0]) * (time - start) / (stop - start)
    value = value - np.mean(value)
    phasor = np.trapezoid(value * np.exp(-2j * np.pi * frequency * time), time)
    return float(2 * abs(phasor) / (stop - start))


def spur_dbc(kvco, ripple, f_ref=F_REF):
    """Reference sideband of a tone of ripple volts on vctrl, by narrowband FM."""
    if kvco <= 0 or ripple <= 0:
        raise measure.MeasureError(f"spur needs positive gain and ripple, got {kvco} and {ripple}")
    return float(20 * np.log10(kvco * ripple / (2 * f_ref)))


def model_error_pct(transistor, model, step):
    """Largest difference between two phase-error responses, in percent of the step."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.size == 0 or transistor.shape != model.shape:
        raise measure.MeasureError(f"responses of {transistor.shape} and {model.shape} cycles cannot be compared")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise measure.MeasureError("a response holds nan or inf")
    if not np.isfinite(step) or step == 0:
        raise measure.MeasureError(f"the step is {step}")
    return float(100 * np.max(np.abs(model - transistor)) / abs(step))

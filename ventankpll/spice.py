"""Deck assembly and ngspice runs for the project's command benches."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined"
STDCELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

LEAVES = ["bias", "vco_core", "div2", "cml2cmos", "outbuf", "mmd", "pfd", "cp", "lpf", "peakdet"]

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "typical", "cap": "typical"},
    "ss_hot": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"},
    "ff_cold": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low"},
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "low", "cap": "low"},
    "ff_hot": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"},
}


FATAL = [r"^\s*(Error|Fatal)\b(?!\s*=)", r"\berror:", r"singular matrix", r"timestep too small",
         r"simulation\(s\) aborted", r"interrupted due to error", r"no such command", r"unable to open"]


class SimulationError(RuntimeError):
    pass


def corner_from_environment():
    """The corner that signoff set, or None outside a signoff run."""
    if "SIGNOFF_CORNER" not in os.environ:
        return None
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def plain_header(corner_name):
    """Model includes for a run outside signoff, in the same form as signoff's own header."""
    corner = CORNERS[corner_name]
    nominal = {"typical": "nom", "high": "high", "low": "low"}
    rescap = f"res_{corner['res']}__cap_{corner['cap']}"
    lines = [
        f"* {corner_name}, plain run",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{corner['process']}.spice",
        f".include {COMBINED}/continuous/parameters_res_{nominal[corner['res']]}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{nominal[corner['cap']]}.spice",
    ]
    for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{corner['process']}.spice",
        f".include {COMBINED}/corners/{corner['process']}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n", corner


def defined_subcircuits(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def used_stdcells(text):
    return {name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", text, re.I)}


def stdcell_library(needed):
    """The kit's subcircuits for the standard cells named, taken from its SPICE views."""
    source = STDCELLS.read_text()
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", source, re.M | re.S | re.I):
        blocks[match.group(1).lower()] = match.group(0)
    missing = sorted(set(needed) - set(blocks))
    if missing:
        raise SimulationError(f"the kit has no standard cell {', '.join(missing)}")
    return "\n".join(blocks[name] for name in sorted(needed)) + "\n"


def drawn(cell):
    """The extracted netlist that signoff simulates for a drawn cell, or None for a schematic one.

    A cell with a layout key is drawn; its netlist is the one named by an extracted key, else
    the one that `signoff extract` writes.
    """
    with open(ROOT / "signoff/ventankpll.toml", "rb") as file:
        config = tomllib.load(file)
    library = config.get("library", {})
    layout, extracted = library.get("layout", ""), library.get("extracted", "")
    for entry in config.get("cell", []):
        if entry.get("name") == cell:
            layout = entry.get("layout", layout)
            extracted = entry.get("extracted", extracted)
    if not layout:
        return None
    return ROOT / (extracted or "build/extracted/{cell}.spice").format(cell=cell)


def cell_sources(behavioural=()):
    """Netlist text of every leaf: the extraction of a drawn leaf, the schematic's netlist of the others,
    or the behavioural stand-in where named."""
    unknown = set(behavioural) - set(LEAVES) - {"coil"}
    if unknown:
        raise SimulationError(f"no behavioural stand-in for {', '.join(sorted(unknown))}")
    parts = []
    for leaf in LEAVES:
        path, make = ROOT / "build/netlist" / f"{leaf}.spice", "make netlist"
        extraction = None if leaf in behavioural else drawn(leaf)
        if leaf in behavioural:
            path = ROOT / "behavioural" / f"{leaf}.spice"
        elif extraction:
            path, make = extraction, "make layout"
        if not path.exists():
            raise SimulationError(f"{path.relative_to(ROOT)} is missing; run {make}")
        parts.append(path.read_text())
    coil = ROOT / ("behavioural" if "coil" in behavioural or "vco_core" in behavioural else "cells") / "coil.spice"
    parts.append(coil.read_text())
    return "\n".join(parts)


def schematic_cells(cells):
    """Netlist text of the named leaves from their schematics, for runs whose own netlist lacks them."""
    parts = []
    for cell in cells:
        path = ROOT / "build/netlist" / f"{cell}.spice"
        if not path.exists():
            raise SimulationError(f"{path.relative_to(ROOT)} is missing; run make netlist")
        parts.append(path.read_text())
    return "\n".join(parts)


SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def failed_measures(text, names):
    """The log with the failure reports of the named measures taken out, for searches that expect them."""
    if not names:
        return text
    pattern = "|".join(re.escape(name) for name in names)
    kept = [line for line in text.splitlines()
            if not re.match(rf"\s*Error: measure\s+({pattern})\s", line, re.I)
            and not re.match(rf"\s*meas\s+\w+\s+({pattern})\s.*\bfailed!\s*$", line, re.I)]
    return "\n".join(kept)


def ngspice_environment(deck_path):
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        # the kit's models need hsa behaviour; signoff sets the same for its own runs
        (deck_path.parent / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(deck_path.parent)
    return environment


def check_log(text, log_path, may_fail=()):
    """Raises on the first fatal message in an ngspice log, except the failures of the measures named."""
    checked = failed_measures(text, may_fail)
    for pattern in FATAL:
        hit = re.search(pattern, checked, re.M | re.I)
        if hit:
            line = checked[checked.rfind("\n", 0, hit.start()) + 1:checked.find("\n", hit.end())]
            raise SimulationError(f"ngspice reported '{line.strip()}'; see {log_path}")


def run_ngspice(deck_path, log_path, may_fail=()):
    """Runs one batch ngspice job and fails on any error that ngspice reports, except the failures of the
    measures named in may_fail."""
    environment = ngspice_environment(deck_path)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}; see {log_path}")
    check_log(text, log_path, may_fail)
    return text


SESSION_MARK = "ventankpll session mark"


def session_commands(lines):
    """A control block's commands split into the settings, sent once to a session, and the run, which starts
    at its save line and clears the saves and stops of the run before."""
    body = [line for line in lines if line not in (".control", ".endc", ".end")]
    first = next((index for index, line in enumerate(body) if line.startswith("save ")), None)
    if first is None:
        raise SimulationError("a session's control block needs a save line")
    return body[:first], ["delete all", *body[first:], "destroy all"]


class Session:
    """One ngspice process in pipe mode on a deck without a control block, for runs of the same circuit that
    differ in altered sources.

    Each run gets its own log, which holds the commands as ngspice echoes them. The deck's .nodeset lines keep
    the values it was written with, so a run at other logic levels starts its operating point from a stale
    guess. Against fresh processes on the altered decks, the model bench's tank and trim runs at tt and ss_cold
    moved by 1e-10 V at most, the last of the ten digits that wrdata writes.
    """

    def __init__(self, deck_path, log_path, commands=()):
        self.deck_path = Path(deck_path)
        self.marks = 0
        self.charged = self.total = 0.0
        self.process = subprocess.Popen(["ngspice", "-p", str(self.deck_path)], cwd=self.deck_path.parent,
                                        env=ngspice_environment(self.deck_path), stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        errors="replace", bufsize=1)
        self.run(f"loading {self.deck_path.name}", ["set noaskquit", *commands], log_path)

    def run(self, name, commands, log_path, may_fail=()):
        """Sends the commands, waits for ngspice to finish them and checks the run's own log."""
        self.marks += 1
        mark = f"{SESSION_MARK} {self.marks}"
        lines = [f"* {name}, in the ngspice session on {self.deck_path.name}\n"]
        finished = False
        if self.process.poll() is None:
            try:
                self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            for line in self.process.stdout:
                if line.strip() == mark:
                    finished = True
                    break
                lines.append(line)
        text = "".join(lines)
        Path(log_path).write_text(text)
        if not finished:
            self.close()
            raise SimulationError(f"ngspice ended during {name} with status {self.process.returncode}; "
                                  f"see {log_path}")
        try:
            check_log(text, log_path, may_fail)
        except SimulationError as failure:
            self.close()
            raise SimulationError(f"{name}: {failure}") from failure
        return text

    def seconds(self):
        """CPU seconds of the process since the last call. A running child is missing from RUSAGE_CHILDREN until
        it is reaped, so this reads its own counters while it runs."""
        if self.process.poll() is None:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
            self.total = (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        spent, self.charged = self.total - self.charged, self.total
        return spent

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        if not self.process.stdin.closed:
            self.process.stdin.close()
        self.process.stdout.close()

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        self.close()

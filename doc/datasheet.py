#!/usr/bin/env python3
"""Writes doc/datasheet.md from doc/datasheet.in.md and the folders of the last sign-off runs."""

import argparse
import csv
import json
import math
import re
import statistics
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ventankpll import noise

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("configured", "schematic", "layout")
PROVENANCE_KEYS = ("command", "commit", "tree")
STATUS = re.compile(r"(met|missed|not measured)(?: on the schematic)?( \(stretch\))?")
WHERE = re.compile(r"(\w+)(?: sample (\d+))?")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
PLACEHOLDER = re.compile(r"\{\{(\w+)(?: (\w+))?\}\}")
IMAGE = re.compile(r"!\[[^\]]*\]\(([^)]+)\)")
UNITS = {"us": "µs", "deg": "°", "ps rms": "ps rms"}

# benches without cells, whose figures come from the logic
LOGIC_SOURCES = {"logic": "RTL", "flow": "routed netlist"}

# rows of the fractional mode besides the frac_ ones; a run may lack them all
FRACTIONAL_ROWS = ("mmd_ratios",)

LABELS = {
    "range_low": "Tuning range, low end",
    "range_high": "Tuning range, high end",
    "band_overlap": "Overlap of adjacent bands",
    "overlap_target": "Band overlap less half a step and 18 MHz",
    "core_top": "Top band at vctrl = 1.4 V, core alone",
    "ref_spur": "Reference spur",
    "static_phase_error": "Static phase error before trim",
    "jitter": "Integrated jitter, 10 kHz to 50 MHz (estimate)",
    "bandwidth": "Closed-loop bandwidth",
    "phase_margin": "Phase margin",
    "lock_time": "Lock time from reset release",
    "duty_cycle": "Output duty cycle at 1.6 GHz",
    "duty_cycle_tight": "Output duty cycle, stretch limit",
    "power": "Power from both supplies in lock",
    "lock_start": "Phase error at the start of the settling run",
    "lock_typical": "Phase error in lock at tt, last ten transistor cycles",
    "lock": "Phase error in lock, last ten transistor cycles",
    "model_agreement": "Model against transistors on the start step",
    "drift_warm": "Window margin after warming with the band held",
    "drift_cool": "Window margin after cooling with the band held",
    "bypass_clock": "clk_out frequency in reference bypass",
    "bypass_swing": "clk_out swing in reference bypass",
    "power_down_low": "clk_out level in power-down",
    "rail_recovery_top": "vctrl recovery from vdda",
    "rail_recovery_bottom": "vctrl recovery from 0 V",
    "detector_pulses": "Up and down pulses at every phase offset",
    "feedback_ratio": "mmd ratio to fb at 16",
    "counter_ratio": "mmd ratio to cnt at 16",
    "feedback_margin": "mmd at 16 and 2.0 GHz",
    "divider_margin": "div2 at 2.8 and 3.6 GHz",
    "amplitude_reach": "Least amp code reaching 1.0 V differential peak",
    "amplitude_trip": "amp_ok trip amplitude, differential peak",
    "bias_settling": "Bias settling after the supply ramp",
    "lock_frequency": "clk_out frequency in lock",
    "lock_frequency_crossings": "clk_out frequency in lock, run started in lock",
    "mmd_ratios": "Ratios from 12 to 20 that mmd divides exactly",
    "frac_jitter": "Integrated jitter at R = 15.625, 10 kHz to 50 MHz (estimate)",
    "frac_spur": "Largest spur at R = 15.625 and at R = 16 + 1/128",
    "frac_phase_margin": "Phase margin, lower of R = 15.6 and R = 16.4",
    "frac_lock_time": "Lock time from reset release at R = 15.625",
    "frac_lock": "Phase error in lock at R = 15.625, last twenty transistor cycles",
}

GROUPS = {
    "Frequency synthesis": ["range_low", "range_high", "band_overlap", "overlap_target", "lock_frequency",
                            "lock_frequency_crossings", "feedback_ratio", "counter_ratio", "feedback_margin",
                            "divider_margin"],
    "Loop dynamics": ["bandwidth", "phase_margin", "lock_time", "lock_start", "lock_typical", "lock",
                      "model_agreement", "drift_warm", "drift_cool", "rail_recovery_top", "rail_recovery_bottom"],
    "Noise, spur and phase error": ["jitter", "ref_spur", "static_phase_error", "detector_pulses"],
    "Output clock": ["duty_cycle", "duty_cycle_tight", "bypass_clock", "bypass_swing", "power_down_low"],
    "Supply, bias and amplitude": ["power", "bias_settling", "amplitude_reach", "amplitude_trip"],
}

LOOP_FIGURES = [
    ("band_code", "Band landed by the logic", ""),
    ("amp_code", "Amp code landed by the logic", ""),
    ("lock_voltage_v", "Lock voltage", "V"),
    ("kvco_mhz_v", "Oscillator gain at lock", "MHz/V"),
    ("icp_ua", "Pump current", "µA"),
    ("pump_mismatch_pct", "Up and down current mismatch", "%"),
    ("r_kohm", "Filter R", "kΩ"),
    ("c1_pf", "Filter C1", "pF"),
    ("lpf_c2_pf", "Filter C2 of the lpf cell", "pF"),
    ("vctrl_load_pf", "Varactor load on vctrl", "pF"),
    ("c2_pf", "Filter C2 with the varactor load", "pF"),
    ("crossover_mhz", "Open-loop crossover", "MHz"),
    ("bandwidth_mhz", "Closed-loop bandwidth (−3 dB)", "MHz"),
    ("peaking_db", "Closed-loop peaking", "dB"),
    ("phase_margin_deg", "Phase margin", "°"),
    ("lock_time_us", "Lock time from reset release", "µs"),
]

# figures that the model bench prints beside its rows
MODEL_CHECKS = {"jitter_ps": "jitter", "spur_dbc": "ref_spur", "bandwidth_mhz": "bandwidth",
                "phase_margin_deg": "phase_margin", "lock_time_us": "lock_time"}

RTL_PARAMETERS = {
    "pll_sequencer.sv": ["OFF_CYCLES", "BIAS_CYCLES", "PRESET_CYCLES", "TRACK_CYCLES"],
    "pll_amp_trim.sv": ["STEP_CYCLES"],
    "pll_band_search.sv": ["SETTLE_CYCLES", "SHORT_CYCLES", "LONG_CYCLES"],
    "pll_lock_detect.sv": ["WINDOW_CYCLES", "WINDOWS", "QUIET_CYCLES"],
    "pll_watchdog.sv": ["LIMIT"],
    "pll_ctrl.sv": ["FRAC_LONG_CYCLES"],
}

# the model bench's fractional figures, printed after its integer ones
FRAC_LOOP_FIGURES = [
    ("frac_r15p625_band_code", "Band landed at R = 15.625", ""),
    ("frac_r15p6_band_code", "Band landed at R = 15.6", ""),
    ("frac_r16p4_band_code", "Band landed at R = 16.4", ""),
    ("frac_r15p625_lock_voltage_v", "Lock voltage at R = 15.625", "V"),
    ("frac_r15p625_kvco_mhz_v", "Oscillator gain at R = 15.625", "MHz/V"),
    ("frac_up_ua", "Pump up current", "µA"),
    ("frac_down_ua", "Pump down current", "µA"),
    ("frac_offset_ua", "Offset current", "µA"),
    ("frac_balance_ns", "Feedback offset of zero charge, the mean pulse in lock", "ns"),
    ("frac_r_kohm", "Filter R", "kΩ"),
    ("frac_c1_pf", "Filter C1", "pF"),
    ("frac_c2_pf", "Filter C2", "pF"),
    ("frac_r3_kohm", "Filter R3", "kΩ"),
    ("frac_c3_pf", "Filter C3 with the varactor load", "pF"),
    ("frac_third_pole_mhz", "Third pole", "MHz"),
    ("frac_r15p625_crossover_mhz", "Open-loop crossover at R = 15.625", "MHz"),
    ("frac_r15p6_bandwidth_mhz", "Closed-loop bandwidth at R = 15.6", "MHz"),
    ("frac_r16p4_bandwidth_mhz", "Closed-loop bandwidth at R = 16.4", "MHz"),
    ("frac_r15p6_phase_margin_deg", "Phase margin at R = 15.6", "°"),
    ("frac_r15p625_phase_margin_deg", "Phase margin at R = 15.625", "°"),
    ("frac_r16p0078_phase_margin_deg", "Phase margin at R = 16 + 1/128", "°"),
    ("frac_r16p4_phase_margin_deg", "Phase margin at R = 16.4", "°"),
]
FRAC_BANDWIDTH = ("frac_bandwidth_mhz", "Closed-loop bandwidth at R = 15.625", "MHz")
FRAC_JITTER_PARTS = [
    ("frac_jitter_modulator_ps_estimate", "Modulator through a straight charge curve, nominal pump"),
    ("frac_jitter_folding_ps_estimate", "Mismatch folding by the nominal charge curve"),
    ("frac_jitter_through_curve_ps_estimate", "Modulator through the nominal charge curve"),
    ("frac_jitter_folding_worst_sample_ps_estimate", "Mismatch folding by the worst sample's curve"),
    ("frac_jitter_through_curve_worst_sample_ps_estimate", "Modulator through the worst sample's curve"),
]
FRAC_JITTER_GROUPS = ("pump", "filter", "oscillator", "reference")
FRAC_SPUR_RATIOS = [("r15p625", "R = 15.625"), ("r16p0078", "R = 16 + 1/128")]

RATIO_ONE = 65536
RATIO_RANGE = (15.6, 16.4)
# the ratios that the model bench runs, with R = 15.625 the second ADC rate
EXAMPLE_RATIOS = (15.625, 16 + 1 / 128)

REFERENCE_HZ = 100e6
RESET_SYNC_CYCLES = 2
AMP_BITS = 4
BAND_BITS = 5


class DatasheetError(Exception):
    pass


@dataclass
class TableRow:
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: float | None
    greatest: float | None
    status: str
    met: bool
    measured: bool


@dataclass
class Value:
    corner: str
    sample: int | None
    text: str
    value: float
    unit: str
    netlist: str


@dataclass
class Spec:
    name: str
    bench: str
    about: str
    stretch: bool
    own: bool
    unit: str = ""
    least: float | None = None
    greatest: float | None = None


@dataclass
class Row:
    spec: Spec
    table: TableRow
    values: list
    source: str
    pending: str = ""


@dataclass
class Run:
    name: str
    folder: Path
    command: str
    commit: str
    tree: str
    finished: str
    verdict: str
    rows: list
    report: dict


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from error


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def parse_status(text, where):
    match = STATUS.fullmatch(text)
    if match is None:
        raise DatasheetError(f"{where}: unknown status '{text}'")
    return match.group(1) == "met", match.group(1) != "not measured"


def table_cells(line, where):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{where}: not a table line: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    lines = read_text(path).splitlines()
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no rows")
    if table_cells(lines[0], f"{path}:1") != TABLE_HEADER:
        raise DatasheetError(f"{path}:1: header is not {' | '.join(TABLE_HEADER)}")
    rule = table_cells(lines[1], f"{path}:2")
    if len(rule) != len(TABLE_HEADER) or not all(re.fullmatch(r":?-{3,}:?", cell) for cell in rule):
        raise DatasheetError(f"{path}:2: no rule under the header")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        cells = table_cells(line, where)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{where}: {len(cells)} cells for {len(TABLE_HEADER)} columns")
        about, limit, worst, unit, place, least, greatest, status = cells
        met, measured = parse_status(status, where)
        figures = (worst, place, least, greatest)
        if measured:
            if not all(figures):
                raise DatasheetError(f"{where}: a measured row without its figures")
            parse_number(worst, where)
            least, greatest = parse_number(least, where), parse_number(greatest, where)
        elif any(figures):
            raise DatasheetError(f"{where}: a row that was not measured has figures")
        else:
            least = greatest = None
        if not about or not limit:
            raise DatasheetError(f"{where}: a row without its description or limit")
        rows.append(TableRow(about, limit, worst, unit, place, least, greatest, status, met, measured))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def parse_where(text, where, corners):
    match = WHERE.fullmatch(text)
    if match is None or match.group(1) not in corners:
        raise DatasheetError(f"{where}: '{text}' names no corner of {', '.join(corners)}")
    return match.group(1), int(match.group(2)) if match.group(2) else None


def read_values(path, corners=CORNERS):
    records = list(csv.reader(read_text(path).splitlines()))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")

    values = {}
    units = {}
    for number, record in enumerate(records[1:], start=2):
        where = f"{path}:{number}"
        if not record:
            continue
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(record)} fields for {len(VALUES_HEADER)}")
        name, place, text, unit, netlist = record
        if not re.fullmatch(r"\w+", name):
            raise DatasheetError(f"{where}: '{name}' is not a row name")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: unknown netlist '{netlist}'")
        if units.setdefault(name, unit) != unit:
            raise DatasheetError(f"{where}: row {name} changes its unit from '{units[name]}' to '{unit}'")
        corner, sample = parse_where(place, where, corners)
        value = Value(corner, sample, text, parse_number(text, where), unit, netlist)
        if any(old.corner == corner and old.sample == sample for old in values.get(name, [])):
            raise DatasheetError(f"{where}: row {name} has {place} twice")
        values.setdefault(name, []).append(value)
    return values


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def read_config(path, root=ROOT, merged=None):
    """The configuration with its includes first, as [[spec]], [[bench]], [[corner]], [[cell]] and [library].

    Rows of the file itself are the project's own, and rows of the files it includes are the specification's.
    """
    top = merged is None
    if top:
        merged = {"spec": [], "bench": [], "corner": [], "cell": [], "library": {}, "own": set()}
    data = read_toml(path)
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        read_config(root / name, root, merged)
    for key in ("spec", "bench", "corner", "cell"):
        merged[key].extend(data.get(key, []))
    if top:
        merged["own"] = {entry["name"] for entry in data.get("spec", [])}
    merged["library"].update(data.get("library", {}))
    return merged


def specs(config):
    rows = []
    for entry in config["spec"]:
        bench = entry["figure"].split(".")[0]
        rows.append(Spec(entry["name"], bench, entry.get("about", entry["name"]), bool(entry.get("stretch")),
                         entry["name"] in config["own"], entry.get("unit", ""), entry.get("min"), entry.get("max")))
    return rows


def fractional(name):
    return name.startswith("frac_") or name in FRACTIONAL_ROWS


def config_limit(spec):
    """The limit as the run's table words it."""
    parts = []
    if spec.least is not None:
        parts.append(f"at least {spec.least:g}")
    if spec.greatest is not None:
        parts.append(f"at most {spec.greatest:g}")
    return ", ".join(parts)


def unmeasured(spec):
    return TableRow(spec.about, config_limit(spec), "", spec.unit, "", None, None, "not measured", False, False)


def deck_cells(deck, library):
    cells = set()
    for line in read_text(deck).splitlines():
        if line[:1].lower() != "x":
            continue
        names = [token for token in line.split()[1:] if "=" not in token]
        if names and names[-1] in library:
            cells.add(names[-1])
    return cells


def bench_cells(config, root=ROOT):
    library = set(config["library"].get("cells", []))
    cells = {}
    for bench in config["bench"]:
        if "deck" in bench:
            cells[bench["name"]] = deck_cells(root / bench["deck"], library)
        else:
            listed = bench.get("cell", [])
            cells[bench["name"]] = {listed} if isinstance(listed, str) else set(listed)
    return cells


def drawn_cells(config):
    if config["library"].get("layout"):
        return set(config["library"].get("cells", []))
    return {cell["name"] for cell in config["cell"] if cell.get("layout")}


def source(bench, cells, drawn, netlists):
    """Model, schematic or extracted layout, checked against the run's netlist column."""
    if bench == "model":
        return "model"
    if not cells:
        if bench not in LOGIC_SOURCES:
            raise DatasheetError(f"bench {bench} has no cells and no stated source")
        return LOGIC_SOURCES[bench]
    extracted = sorted(cells & drawn)
    if not extracted:
        label, expected = "schematic", {"schematic"}
    elif cells <= drawn:
        label, expected = "extracted layout", {"configured", "layout"}
    else:
        label, expected = f"schematic, extracted {', '.join(extracted)}", {"schematic"}
    if not netlists <= expected:
        raise DatasheetError(f"bench {bench} is read as {label}, but the run gives netlist {', '.join(sorted(netlists))}")
    return label


def join(table, values, config, root=ROOT):
    """Pairs the table's rows with the configuration's, in order, and each with its values.

    A fractional row that the table lacks, as in a run made before the fractional mode, is taken as not measured.
    """
    expected = specs(config)
    unknown = set(values) - {spec.name for spec in expected}
    if unknown:
        raise DatasheetError(f"values of rows that the configuration does not hold: {', '.join(sorted(unknown))}")
    cells = bench_cells(config, root)
    drawn = drawn_cells(config)

    rows = []
    index = 0
    for spec in expected:
        line = table[index] if index < len(table) else None
        if line is not None and spec.about == line.about:
            index += 1
        elif fractional(spec.name):
            line = unmeasured(spec)
        elif line is None:
            raise DatasheetError(f"the table has {len(table)} rows and lacks {spec.name} of the configuration")
        else:
            raise DatasheetError(f"table row '{line.about}' stands where the configuration has {spec.name}")
        found = values.get(spec.name, [])
        if line.measured != bool(found):
            state = "measured" if line.measured else "not measured"
            raise DatasheetError(f"row {spec.name} is {state} in the table and has {len(found)} values")
        if spec.bench not in cells:
            raise DatasheetError(f"row {spec.name} reads bench {spec.bench}, which the configuration lacks")
        netlists = {value.netlist for value in found}
        rows.append(Row(spec, line, found, source(spec.bench, cells[spec.bench], drawn, netlists)))
    if index < len(table):
        raise DatasheetError(f"the table has {len(table) - index} rows beyond the configuration's, "
                             f"from '{table[index].about}'")
    return rows


def read_provenance(folder, commit="", command=""):
    """The run's own record if it has one, else the commit and command given. A clash is an error."""
    path = Path(folder) / "provenance.txt"
    given = {"commit": commit, "command": command}
    if not path.exists():
        missing = [key for key, value in given.items() if not value]
        if missing:
            raise DatasheetError(f"{folder} has no provenance.txt, and its {' and '.join(missing)} are not given")
        return {"commit": commit, "command": command, "tree": "", "finished": ""}

    record = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        key, equals, value = line.partition(" = ")
        if not equals or not re.fullmatch(r"\w+", key) or not value.strip():
            raise DatasheetError(f"{path}:{number}: not a 'key = value' line")
        if key in record:
            raise DatasheetError(f"{path}:{number}: {key} twice")
        record[key] = value.strip()
    for key in PROVENANCE_KEYS:
        if key not in record:
            raise DatasheetError(f"{path}: no {key}")
    if record["tree"] not in ("clean", "modified"):
        raise DatasheetError(f"{path}: tree is '{record['tree']}', not clean or modified")
    for key, value in given.items():
        if value and not (record[key] == value or (key == "commit" and record[key].startswith(value))):
            raise DatasheetError(f"{path} gives {key} '{record[key]}', and '{value}' was given")
    record.setdefault("finished", "")
    return record


def read_figures(path):
    """The 'name = number' lines of a bench's log, among the lines of its progress."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        match = FIGURE_LINE.fullmatch(line.strip())
        if match is None:
            continue
        name, text = match.groups()
        if name in figures:
            raise DatasheetError(f"{path}:{number}: {name} printed twice")
        figures[name] = (text, parse_number(text, f"{path}:{number}"))
    return figures


def need(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    return report


def load_run(name, folder, config_path, commit="", command="", root=ROOT):
    folder = Path(folder)
    config = read_config(config_path, root)
    corners = tuple(corner["name"] for corner in config["corner"])
    table = read_table(folder / "spec/table.md")
    values = read_values(folder / "spec/values.csv", corners)
    rows = join(table, values, config, root)
    record = read_provenance(folder, commit, command)
    report = read_report(folder)
    return Run(name, folder, record["command"], record["commit"], record["tree"], record["finished"],
               report["verdict"], rows, report)


def rtl_parameters(folder):
    found = {}
    for name, expected in RTL_PARAMETERS.items():
        text = read_text(Path(folder) / name)
        defaults = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text))
        for parameter in expected:
            if parameter not in defaults:
                raise DatasheetError(f"{name} has no default for {parameter}")
            found[parameter] = int(defaults[parameter])
    return found


def spice_ports(path, subckt):
    text = re.sub(r"\n\+", " ", read_text(path))
    match = re.search(rf"^\.subckt\s+{subckt}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise DatasheetError(f"{path} has no subcircuit {subckt}")
    return {re.sub(r"\d+$", "", port) for port in match.group(1).split() if "=" not in port}


def verilog_ports(path, module):
    text = read_text(path)
    match = re.search(rf"\bmodule\s+{module}\s*(?:#\s*\([^()]*\)\s*)?\((.*?)\);", text, re.DOTALL)
    if match is None:
        raise DatasheetError(f"{path} has no module {module}")
    ports = re.findall(r"\b(?:input|output|inout)\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", match.group(1))
    if not ports:
        raise DatasheetError(f"{path}: module {module} has no ports")
    return set(ports)


# tables of the document

def unit_text(unit):
    return UNITS.get(unit, unit)


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def decimals(text):
    return len(text.split(".")[1]) if "." in text else 0


def shown(text):
    """A figure as the run printed it, less the '.0' of a whole number."""
    return text[:-2] if re.fullmatch(r"-?\d+\.0", text) else text


def typical(values):
    at_tt = [value for value in values if value.corner == "tt"]
    if not at_tt:
        return ""
    if len(at_tt) == 1:
        return shown(at_tt[0].text)
    mean = statistics.fmean(value.value for value in at_tt)
    return f"{mean:.{max(decimals(value.text) for value in at_tt)}f}"


def spread(values):
    """Least, typical and greatest, as the run printed them."""
    least = min(values, key=lambda value: value.value)
    greatest = max(values, key=lambda value: value.value)
    return shown(least.text), typical(values), shown(greatest.text)


def corner_list(values):
    present = [corner for corner in CORNERS if any(value.corner == corner for value in values)]
    text = "all five" if len(present) == len(CORNERS) else ", ".join(present)
    samples = max(sum(value.corner == corner for value in values) for corner in present)
    return text + (f", {samples} samples each" if samples > 1 else "")


def status_text(row):
    """The run's status, except that a row standing in signoff/pending is open even where the run met it."""
    if not row.table.measured:
        text = "not measured"
    elif row.pending:
        text = "open" if row.table.met else "**not met**, open"
    else:
        text = "met" if row.table.met else "**not met**"
    return text + " (stretch)" if row.spec.stretch else text


def label(spec):
    return LABELS.get(spec.name, spec.about)


def limit_text(row):
    return row.table.limit + (" (project)" if row.spec.own else "")


def characteristic_line(row):
    least, typ, greatest = spread(row.values)
    return [label(row.spec), row.spec.name, least, typ, greatest, unit_text(row.values[0].unit), limit_text(row),
            corner_list(row.values), row.source, status_text(row)]


def characteristics(run):
    rows = {row.spec.name: row for row in run.rows
            if row.spec.bench not in LOGIC_SOURCES and not fractional(row.spec.name)}
    parts = []
    header = ["Parameter", "Row", "Min", "Typ", "Max", "Unit", "Limit", "Corners", "Source", "Status"]
    groups = dict(GROUPS)
    groups["Other rows"] = [name for name in rows if not any(name in names for names in GROUPS.values())]
    for title, names in groups.items():
        lines = []
        for name in names:
            row = rows.get(name)
            if row is None:
                continue
            if row.values:
                lines.append(characteristic_line(row))
            else:
                lines.append([label(row.spec), name, "", "", "", unit_text(row.table.unit),
                              limit_text(row), "", row.source, status_text(row)])
        if lines:
            parts += [f"### {title}", "", markdown_table(header, lines), ""]
    return "\n".join(parts).rstrip()


def logic_table(run):
    lines = []
    for row in run.rows:
        if row.spec.bench not in LOGIC_SOURCES:
            continue
        figure = ", ".join(shown(value.text) for value in row.values) if row.values else ""
        lines.append([row.table.about, row.spec.name, figure, unit_text(row.table.unit), limit_text(row),
                      row.source, status_text(row)])
    if not lines:
        raise DatasheetError(f"the run of {run.name} has no rows of the logic")
    return markdown_table(["Description", "Row", "Figure", "Unit", "Limit", "Source", "Status"], lines)


def corner_table(config):
    lines = []
    for corner in config["corner"]:
        passives = corner.get("res", "nominal")
        if corner.get("cap", passives) != passives:
            passives = f"R {corner['res']}, C {corner['cap']}"
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']}", passives])
    return markdown_table(["Corner", "Transistors", "Supply (V)", "Temperature (°C)", "Resistors and capacitors"],
                          lines)


def model_figures(run, corners=CORNERS):
    """The model bench's printed figures at each corner."""
    figures = {}
    for corner in corners:
        path = run.folder / "spec/model" / corner / "command.log"
        found = read_figures(path)
        need(found, [name for name, _, _ in LOOP_FIGURES] + ["ripple_100mhz_uv"]
             + list(MODEL_CHECKS), path)
        figures[corner] = found
    return figures


def loop_table(figures):
    lines = [[text, *(figures[corner][name][0] for corner in CORNERS), unit]
             for name, text, unit in LOOP_FIGURES]
    return markdown_table(["Figure", *CORNERS, "Unit"], lines)


def jitter_table(figures):
    pattern = re.compile(r"jitter_(\w+)_ps_estimate")
    sources = {corner: {pattern.fullmatch(name).group(1): value for name, value in found.items()
                        if pattern.fullmatch(name)} for corner, found in figures.items()}
    names = set(sources["tt"])
    if not names:
        raise DatasheetError("the model bench printed no jitter by source")
    for corner, found in sources.items():
        if set(found) != names:
            raise DatasheetError(f"the model bench gives other jitter sources at {corner} than at tt")
        total = math.sqrt(sum(value[1] ** 2 for value in found.values()))
        if not math.isclose(total, figures[corner]["jitter_ps"][1], rel_tol=2e-3, abs_tol=2e-4):
            raise DatasheetError(f"the jitter sources at {corner} add to {total:.4f} ps, not to jitter_ps")
    order = sorted(names, key=lambda name: -sources["tt"][name][1])
    lines = [[name.replace("_", " "), *(sources[corner][name][0] for corner in CORNERS)] for name in order]
    lines.append(["**total**", *(f"**{figures[corner]['jitter_ps'][0]}**" for corner in CORNERS)])
    return markdown_table(["Source (ps rms)", *CORNERS], lines)


def bench_logs(run, bench, corners):
    logs = {}
    for corner in corners:
        path = run.folder / "spec" / bench / corner / "command.log"
        logs[corner] = (path, read_figures(path))
    return logs


def transistor_logs(run):
    """The loop bench where the settling run stands, the hold bench at the other corners."""
    rows = {row.spec.name: row for row in run.rows}
    settling = [corner for corner in CORNERS if any(value.corner == corner for value in rows["lock_start"].values)]
    held = [corner for corner in CORNERS if corner not in settling]
    logs = bench_logs(run, "loop", settling)
    logs.update(bench_logs(run, "hold", held))
    for corner, (path, found) in logs.items():
        need(found, ["power_mw", "clk_out_ghz", "lock_error_ps"], path)
    return settling, logs


def spur_table(run, figures, settling, logs):
    rows = {row.spec.name: row for row in run.rows}
    model = {value.corner: value.text for value in rows["ref_spur"].values}
    lines = [["Spur at 100 MHz offset, model (dBc)", *(model[corner] for corner in CORNERS)],
             ["Control-voltage ripple at 100 MHz, model (µV)",
              *(figures[corner]["ripple_100mhz_uv"][0] for corner in CORNERS)],
             ["Up and down current mismatch, model bench (%)",
              *(figures[corner]["pump_mismatch_pct"][0] for corner in CORNERS)]]
    transistor = []
    for corner in CORNERS:
        if corner in settling:
            path, found = logs[corner]
            need(found, ["spur_dbc_transistor"], path)
            transistor.append(found["spur_dbc_transistor"][0])
        else:
            transistor.append("not run")
    lines.append(["Spur over the last ten settling cycles, schematic pump and detector with a fitted oscillator "
                  "stand-in (dBc)", *transistor])
    return markdown_table(["Figure", *CORNERS], lines)


def power_table(logs):
    lines = [["Power from both supplies (mW)", *(logs[corner][1]["power_mw"][0] for corner in CORNERS)],
             ["clk_out frequency (GHz)", *(logs[corner][1]["clk_out_ghz"][0] for corner in CORNERS)],
             ["Largest phase error, last ten cycles (ps)",
              *(logs[corner][1]["lock_error_ps"][0] for corner in CORNERS)]]
    return markdown_table(["Figure", *CORNERS], lines)


def startup_table(parameters):
    cycles = {
        "reset": RESET_SYNC_CYCLES,
        "off": parameters["OFF_CYCLES"],
        "bias": parameters["BIAS_CYCLES"],
        "amp": AMP_BITS * parameters["STEP_CYCLES"],
        "band": BAND_BITS * (parameters["SETTLE_CYCLES"] + parameters["SHORT_CYCLES"] + 1)
                + 2 * (parameters["SETTLE_CYCLES"] + parameters["LONG_CYCLES"] + 1),
        "track": parameters["WINDOWS"] * parameters["WINDOW_CYCLES"],
    }
    quiet = parameters["QUIET_CYCLES"]
    steps = [
        ("reset release", "pd", "reset synchroniser", cycles["reset"]),
        ("OFF (0)", "pd", "registers kept, analog blocks off", cycles["off"]),
        ("BIAS (1)", "preset", "bias and oscillator start at the AMP register's start code", cycles["bias"]),
        ("AMP (2)", "preset", f"binary search of amp[3:0] on amp_ok, {parameters['STEP_CYCLES']} cycles a step",
         cycles["amp"]),
        ("BAND (3)", "preset", f"binary search of band[4:0], {parameters['SETTLE_CYCLES']} cycles to settle and "
         f"{parameters['SHORT_CYCLES']} to count each bit on cnt_clk, then the two codes that bracket the target "
         f"counted over {parameters['LONG_CYCLES']} cycles", cycles["band"]),
        ("TRACK (4)", "", f"loop closed, lock after {parameters['WINDOWS']} windows of "
         f"{parameters['WINDOW_CYCLES']} cycles with no slip and {quiet} cycles with wide_pulse low",
         max(cycles["track"], quiet)),
    ]
    lines = []
    elapsed = 0
    for state, outputs, action, count in steps:
        elapsed += count
        lines.append([state, outputs, action, str(count), f"{count / REFERENCE_HZ * 1e6:.2f}",
                      f"{elapsed / REFERENCE_HZ * 1e6:.2f}"])
    lines.append(["LOCKED (5)", "", "lock asserted", "", "", ""])
    return markdown_table(["State", "Asserted", "Action", "Cycles", "Time (µs)", "From release (µs)"], lines), elapsed


def timing_table(parameters):
    lines = [
        ["Preset before TRACK in band hold, and after a timeout in band hold", parameters["PRESET_CYCLES"]],
        ["TRACK timeout, from its entry or from the end of its preset", parameters["TRACK_CYCLES"]],
        ["Reference watchdog, in feedback cycles with no reference edge", parameters["LIMIT"]],
    ]
    return markdown_table(["Timer", "Cycles", "Time (µs)"],
                          [[text, str(count), f"{count / REFERENCE_HZ * 1e6:.2f}"] for text, count in lines])


def lock_time_line(run, elapsed):
    rows = {row.spec.name: row for row in run.rows}
    least, _, greatest = spread(rows["lock_time"].values)
    return (f"The steps add up to {elapsed / REFERENCE_HZ * 1e6:.2f} µs when the loop settles within the "
            f"qualification time of TRACK. With the RTL driving the model from reset release, the model bench "
            f"locks in {least} to {greatest} µs over the five corners (row lock_time).")


def reference_line():
    return (f"The reference is taken as a typical crystal oscillator, with {noise.REFERENCE_CLOSE_DBC:.0f} dBc/Hz "
            f"at {noise.REFERENCE_CLOSE_AT / 1e3:.0f} kHz falling as 1/f² onto a floor of "
            f"{noise.REFERENCE_FLOOR_DBC:.0f} dBc/Hz.").replace("-", "−")


# the fractional mode

def has_fractional(found):
    return any(name.startswith("frac_") for name in found)


def corner_cell(spec, values):
    if not values:
        return ""
    least = min(values, key=lambda value: value.value)
    greatest = max(values, key=lambda value: value.value)
    text = shown(least.text) if least is greatest else f"{shown(least.text)} to {shown(greatest.text)}"
    outside = ((spec.least is not None and least.value < spec.least)
               or (spec.greatest is not None and greatest.value > spec.greatest))
    return f"**{text}**" if outside else text


def fractional_rows(run, figures):
    rows = [row for row in run.rows if fractional(row.spec.name)]
    if not rows:
        raise DatasheetError(f"the configuration of {run.name} has no rows of the fractional mode")
    lines = []
    for row in rows:
        cells = [corner_cell(row.spec, [value for value in row.values if value.corner == corner])
                 for corner in CORNERS]
        lines.append([label(row.spec), row.spec.name, *cells, unit_text(row.table.unit), limit_text(row),
                      row.source, status_text(row)])
    name, text, unit = FRAC_BANDWIDTH
    cells = [figures[corner][name][0] if name in figures[corner] else "" for corner in CORNERS]
    lines.append([text, "", *cells, unit, "none", "model", "" if any(cells) else "not measured"])
    table = markdown_table(["Parameter", "Row", *CORNERS, "Unit", "Limit", "Source", "Status"], lines)

    missing = [[f"{label(row.spec)} (`{row.spec.name}`)", row.pending or "not in signoff/pending"]
               for row in rows if not row.values]
    if missing:
        table += "\n\nThe rows below have no figure in this run.\n\n" + markdown_table(["Row", "Reason"], missing)
    return table


def frac_corners(figures):
    present = [corner for corner in CORNERS if has_fractional(figures[corner])]
    return present, [corner for corner in CORNERS if corner not in present]


def absent_line(absent):
    if not absent:
        return ""
    return f"\n\nThe model bench printed no fractional figures at {', '.join(absent)}."


def frac_loop_table(figures, path_of):
    present, absent = frac_corners(figures)
    if not present:
        return "The model bench printed no fractional figures in this run."
    for corner in present:
        need(figures[corner], [name for name, _, _ in FRAC_LOOP_FIGURES], path_of(corner))
    lines = [[text, *(figures[corner][name][0] if corner in present else "not measured" for corner in CORNERS),
              unit] for name, text, unit in FRAC_LOOP_FIGURES]
    return markdown_table(["Figure", *CORNERS, "Unit"], lines) + absent_line(absent)


def frac_jitter_groups(found, corner):
    """The pump, filter, oscillator and reference groups, each checked against the sources it holds."""
    pattern = re.compile(r"frac_jitter_source_(\w+)_ps_estimate")
    sources = {pattern.fullmatch(name).group(1): value[1] for name, value in found.items()
               if pattern.fullmatch(name)}
    members = {"pump": ["pump"], "filter": ["filter_resistor"],
               "oscillator": [name for name in sources if name.startswith("oscillator_")]}
    members["reference"] = [name for name in sources if not any(name in names for names in members.values())]
    for group, names in members.items():
        if not names or not set(names) <= set(sources):
            raise DatasheetError(f"the model bench printed no fractional {group} sources at {corner}")
        total = math.sqrt(sum(sources[name] ** 2 for name in names))
        if not math.isclose(total, found[f"frac_jitter_{group}_ps_estimate"][1], rel_tol=2e-3, abs_tol=2e-4):
            raise DatasheetError(f"the fractional {group} sources at {corner} add to {total:.4f} ps, "
                                 f"not to frac_jitter_{group}_ps_estimate")
    return members


def frac_jitter_table(figures, path_of):
    present, absent = frac_corners(figures)
    if not present:
        return "The model bench printed no fractional figures in this run."
    names = [name for name, _ in FRAC_JITTER_PARTS]
    names += [f"frac_jitter_{group}_ps_estimate" for group in FRAC_JITTER_GROUPS]
    names += ["frac_worst_jitter_sample", "frac_jitter_ps"]
    members = {}
    for corner in present:
        found = figures[corner]
        need(found, names, path_of(corner))
        members = frac_jitter_groups(found, corner)
        through = max(found["frac_jitter_through_curve_ps_estimate"][1],
                      found["frac_jitter_through_curve_worst_sample_ps_estimate"][1])
        total = math.sqrt(through ** 2 + sum(found[f"frac_jitter_{group}_ps_estimate"][1] ** 2
                                             for group in FRAC_JITTER_GROUPS))
        if not math.isclose(total, found["frac_jitter_ps"][1], rel_tol=2e-3, abs_tol=2e-4):
            raise DatasheetError(f"the fractional jitter parts at {corner} add to {total:.4f} ps, "
                                 f"not to frac_jitter_ps")

    def cells(name, strong=False):
        return [(f"**{figures[corner][name][0]}**" if strong else figures[corner][name][0])
                if corner in present else "not measured" for corner in CORNERS]

    lines = [[text, *cells(name)] for name, text in FRAC_JITTER_PARTS]
    lines.append(["Worst mismatch sample for the modulator, by its number", *cells("frac_worst_jitter_sample")])
    reference = [name.replace("_", " ") for name in members["reference"]]
    if len(reference) > 1:
        reference = [", ".join(reference[:-1]) + " and " + reference[-1]]
    labels = {"pump": "Pump", "filter": "Filter resistor", "oscillator": "Oscillator",
              "reference": reference[0].capitalize()}
    lines += [[labels[group], *cells(f"frac_jitter_{group}_ps_estimate")] for group in FRAC_JITTER_GROUPS]
    lines.append(["**total**", *cells("frac_jitter_ps", strong=True)])
    return markdown_table(["Part (ps rms)", *CORNERS], lines) + absent_line(absent)


def spur_cells(found, ratio):
    """Nominal and worst-sample lines of one ratio, and the offset current's ripple at 100 MHz."""
    def line(kind):
        level, offset = found[f"frac_{ratio}_line{kind}_dbc"][0], found[f"frac_{ratio}_line{kind}_offset_mhz"][0]
        return f"{level} at {offset} MHz"

    return [line(""), line("_worst_sample"),
            f"{found[f'frac_{ratio}_ripple_spur_dbc'][0]}, {found[f'frac_{ratio}_ripple_worst_sample_spur_dbc'][0]}"]


def frac_spur_table(figures, path_of):
    present, absent = frac_corners(figures)
    if not present:
        return "The model bench printed no fractional figures in this run."
    names = ["frac_spur_dbc", "frac_spur_offset_mhz", "frac_spur_ratio", "frac_worst_spur_sample"]
    for ratio, _ in FRAC_SPUR_RATIOS:
        names += [f"frac_{ratio}_{name}" for name in ("line_dbc", "line_offset_mhz", "ripple_spur_dbc",
                                                      "line_worst_sample_dbc", "line_worst_sample_offset_mhz",
                                                      "ripple_worst_sample_spur_dbc")]
    cells = {}
    for corner in present:
        found = figures[corner]
        need(found, names, path_of(corner))
        levels = [found[name][1] for name in names if name.endswith("_dbc") and name != "frac_spur_dbc"]
        if not math.isclose(max(levels), found["frac_spur_dbc"][1], abs_tol=0.006):
            raise DatasheetError(f"frac_spur_dbc at {corner} is not the largest of the lines and ripples")
        column = [cell for ratio, _ in FRAC_SPUR_RATIOS for cell in spur_cells(found, ratio)]
        column.append(found["frac_worst_spur_sample"][0])
        column.append(f"**{found['frac_spur_dbc'][0]}** at {found['frac_spur_offset_mhz'][0]} MHz, "
                      f"R = {ratio_name(found['frac_spur_ratio'][1])}")
        cells[corner] = column

    texts = []
    for _, ratio in FRAC_SPUR_RATIOS:
        texts += [f"Largest line at {ratio}, nominal pump (dBc)",
                  f"Largest line at {ratio}, worst mismatch sample (dBc)",
                  f"Offset current's ripple at 100 MHz at {ratio}, nominal and worst sample (dBc)"]
    texts += ["Worst mismatch sample for the spur, by its number", "**Largest spur** (dBc)"]
    lines = [[text, *(cells[corner][index] if corner in present else "not measured" for corner in CORNERS)]
             for index, text in enumerate(texts)]
    return markdown_table(["Figure", *CORNERS], lines) + absent_line(absent)


def ratio_name(ratio):
    return "16 + 1/128" if math.isclose(ratio, 16 + 1 / 128, abs_tol=1e-7) else f"{ratio:.7g}"


def frac_search_line(parameters):
    return (f"The band search compares its count over W cycles with R·W/8, with W = {parameters['SHORT_CYCLES']} "
            f"for each bit and W = {parameters['FRAC_LONG_CYCLES']} for the final pair of codes "
            f"({parameters['LONG_CYCLES']} in the integer mode, shortened because the fractional loop settles "
            f"more slowly), so it lands in the band of the fractional target.")


def ratio_limits(path):
    found = dict(re.findall(r"RATIO_(LOWEST|HIGHEST)\s*=\s*21'd(\d+)", read_text(path)))
    if set(found) != {"LOWEST", "HIGHEST"}:
        raise DatasheetError(f"{path} has no RATIO_LOWEST and RATIO_HIGHEST")
    lowest, highest = int(found["LOWEST"]), int(found["HIGHEST"])
    if (lowest, highest) != (math.ceil(RATIO_RANGE[0] * RATIO_ONE), math.floor(RATIO_RANGE[1] * RATIO_ONE)):
        raise DatasheetError(f"{path} checks R from {lowest / RATIO_ONE} to {highest / RATIO_ONE}, not "
                             f"{RATIO_RANGE[0]} to {RATIO_RANGE[1]}")
    return lowest, highest


def ratio_table(path):
    lowest, highest = ratio_limits(path)
    codes = sorted({lowest, highest, *(round(ratio * RATIO_ONE) for ratio in EXAMPLE_RATIOS)})
    lines = []
    for code in codes:
        note = {lowest: "lowest accepted", highest: "highest accepted"}.get(code, "")
        lines.append([f"{code / RATIO_ONE:.7f}", str(code), f"0x{code >> 16:02X}", f"0x{code >> 8 & 0xFF:02X}",
                      f"0x{code & 0xFF:02X}", f"{code / RATIO_ONE * REFERENCE_HZ / 1e6:.4f}", note])
    return markdown_table(["R", "Code (R·65536)", "RATIO_INT", "RATIO_FRAC_HI", "RATIO_FRAC_LO", "clk_out (MHz)",
                           "Note"], lines)


def phase_noise_line(run):
    if (run.folder / "spec/model/tt/frac_phase_noise.txt").exists():
        return ("The dashed curve is the fractional mode's total at R = 15.625 and tt, with the oscillator at "
                "3.125 GHz. It leaves out the modulator's own noise, which the model bench takes from the "
                "modulator's sequence and adds to the jitter alone.")
    return "The run has no fractional phase-noise table at tt, so the plot shows the integer mode alone."


def item_reasons(report):
    reasons = {}
    for check, entry in report["checks"].items():
        for item in entry.get("items", []):
            if item.get("status") != "pass":
                reasons[(check, item["name"])] = (item.get("text", ""), item.get("pending", ""))
    return reasons


def read_pending(path):
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}:{number}: a row without its reason")
        rows.append((key, reason.strip()))
    return rows


def pending_reason(run, check, item, pending):
    """The reason that the run's report gives, or else the one of signoff/pending in the tree."""
    _, reason = item_reasons(run.report).get((check, item), ("", ""))
    return reason or dict(pending).get(f"{run.name}:{check}:{item}", "")


def mark_pending(runs, pending):
    for run in runs:
        for row in run.rows:
            row.pending = pending_reason(run, "spec", row.spec.name, pending)


def open_items(runs, pending):
    lines = []
    for run in runs:
        for row in run.rows:
            if (row.table.met and not row.pending) or row.spec.stretch:
                continue
            if row.values:
                figure = " ".join(filter(None, [shown(row.table.worst), unit_text(row.table.unit)]))
                figure += f" at {row.table.where}"
                if len(row.values) > 1:
                    figure += f", {row.table.least:g} to {row.table.greatest:g} over the run"
            else:
                figure = "not measured"
            lines.append([f"{label(row.spec)} (`{run.name}:spec:{row.spec.name}`)", limit_text(row), figure,
                          row.pending or "not in signoff/pending"])
        for (check, item), (text, _) in item_reasons(run.report).items():
            if check != "spec":
                reason = pending_reason(run, check, item, pending)
                lines.append([f"`{run.name}:{check}:{item}`", "", text, reason or "not in signoff/pending"])
    for key, reason in pending:
        if ":" not in key:
            lines.append([f"`{key}`", "", "not judged by the run", reason])
    if not lines:
        return "Every row was met, and nothing stands in signoff/pending."
    return markdown_table(["Row or part", "Limit", "Figure in the run", "Reason"], lines)


def layout_table(core):
    figures = core.report["figures"]
    checks = core.report["checks"]
    need(figures, ["vco_core.area_um2", "vco_core.wiring_fF"], core.folder / "report.json")
    for check in ("drc", "lvs", "pex"):
        if check not in checks:
            raise DatasheetError(f"{core.folder}/report.json has no {check} check")
    top = next((row for row in core.rows if row.spec.name == "core_top"), None)
    if top is None or not top.values:
        raise DatasheetError(f"the run of {core.name} has no figures of row core_top")
    least, typ, greatest = spread(top.values)
    lines = [
        ["Area of vco_core", f"{figures['vco_core.area_um2']:.0f} µm²"],
        ["Wiring capacitance extracted", f"{figures['vco_core.wiring_fF']:.0f} fF"],
        ["Layout against schematic (lvs)", checks["lvs"]["status"]],
        ["Design rules (drc)", checks["drc"]["status"] + ("" if checks["drc"]["status"] == "pass"
                                                          else ", see the open items")],
        ["Top band at vctrl = 1.4 V (core_top), min, typ, max",
         f"{least}, {typ}, {greatest} {unit_text(top.values[0].unit)} ({top.source}, {status_text(top)})"],
    ]
    return markdown_table(["Figure", "Value"], lines)


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def layout_picture_line(path):
    relative = Path(path).resolve().relative_to(ROOT)
    if not Path(path).exists():
        raise DatasheetError(f"{relative} is missing, and make layout_image draws it")
    if git("status", "--porcelain", "--", str(relative)):
        made = "in the working tree, not yet committed"
    else:
        commit = git("log", "-1", "--format=%h of %ad", "--date=short", "--", str(relative))
        if not commit:
            raise DatasheetError(f"{relative} is in no commit")
        made = f"as committed in {commit}"
    return (f"The picture is made by `make layout_image` (KLayout, from the GDS that `make layout` draws), "
            f"{made}, not by the runs above.")


def provenance(runs):
    lines = []
    for run in runs:
        commit = run.commit
        if run.tree == "modified":
            commit = f"working tree of {run.finished or 'an unrecorded date'} on {run.commit}"
        elif run.finished:
            commit += f", finished {run.finished}"
        lines.append([run.name, f"`{run.command}`", commit, run.verdict])
    text = ("This file is made by `make datasheet` (`doc/datasheet.py` on `doc/datasheet.in.md`), which remakes "
            "the plots with `make plots` and reads every figure from the sign-off runs below. "
            "Edit the template or the generator, never this file.")
    return text + "\n\n" + markdown_table(["Run", "Command", "Commit", "Verdict"], lines)


def check_table(lines, start, names, where):
    """The table after a directive must list exactly the given names in its first column."""
    found = set()
    index = start
    while index < len(lines) and not lines[index].startswith("|"):
        index += 1
    rows = 0
    while index < len(lines) and lines[index].startswith("|"):
        first = table_cells(lines[index], where)[0]
        if rows >= 2:
            found |= {re.sub(r"\[.*\]$", "", name) for name in re.findall(r"`([^`]+)`", first)}
        rows += 1
        index += 1
    if found != names:
        raise DatasheetError(f"{where}: the table lists {', '.join(sorted(found - names)) or 'nothing more'} "
                             f"beyond the ports and lacks {', '.join(sorted(names - found)) or 'nothing'}")


def register_names(path):
    found = re.findall(r"ADDR_(\w+)\s*=\s*4'd(\d+)", read_text(path))
    if not found:
        raise DatasheetError(f"{path} has no register addresses")
    return {f"{int(address)} {name}" for name, address in found}


def check_registers(lines, start, registers, where):
    index = start
    while index < len(lines) and not lines[index].startswith("|"):
        index += 1
    found = set()
    rows = 0
    while index < len(lines) and lines[index].startswith("|"):
        cells = table_cells(lines[index], where)
        if rows >= 2:
            found.add(f"{cells[0]} {cells[1].strip('`')}")
        rows += 1
        index += 1
    if found != registers:
        raise DatasheetError(f"{where}: the register table differs from the RTL's addresses")


def fill(template, sections, checks, out_folder):
    """Replaces each placeholder line. A placeholder left unknown, unused or unfilled is an error."""
    lines = template.splitlines()
    output = []
    used = set()
    for number, line in enumerate(lines, start=1):
        match = PLACEHOLDER.fullmatch(line.strip())
        if match is None:
            if "{{" in line:
                raise DatasheetError(f"template line {number}: a placeholder that is not alone on its line")
            for image in IMAGE.findall(line):
                if not (out_folder / image).exists():
                    raise DatasheetError(f"template line {number}: {image} is missing")
            output.append(line)
            continue
        name, argument = match.groups()
        if name in checks:
            checks[name](lines, number, argument, f"template line {number}")
            used.add(name)
            continue
        if name not in sections or argument:
            raise DatasheetError(f"template line {number}: unknown placeholder {line.strip()}")
        used.add(name)
        output.append(sections[name])
    unused = set(sections) - used
    if unused:
        raise DatasheetError(f"the template has no place for {', '.join(sorted(unused))}")
    return "\n".join(output) + "\n"


def build(arguments):
    run = load_run("ventankpll", arguments.run, ROOT / "signoff/ventankpll.toml", arguments.commit, arguments.command)
    core = load_run("vco_core", arguments.core_run, ROOT / "signoff/vco_core.toml", arguments.core_commit,
                    arguments.core_command)
    config = read_config(ROOT / "signoff/ventankpll.toml")
    figures = model_figures(run)
    settling, logs = transistor_logs(run)
    parameters = rtl_parameters(ROOT / "rtl")
    startup, elapsed = startup_table(parameters)
    ports = {"pll_core": spice_ports(ROOT / "cells/pll_core.spice", "pll_core"),
             "pll_ctrl": verilog_ports(ROOT / "rtl/pll_ctrl.sv", "pll_ctrl")}
    registers = register_names(ROOT / "rtl/pll_regs.sv")
    pending = read_pending(ROOT / "signoff/pending")
    mark_pending([run, core], pending)

    def model_log(corner):
        return run.folder / "spec/model" / corner / "command.log"

    sections = {
        "provenance": provenance([run, core]),
        "corners": corner_table(config),
        "startup": startup,
        "timers": timing_table(parameters),
        "lock_time": lock_time_line(run, elapsed),
        "characteristics": characteristics(run),
        "loop": loop_table(figures),
        "power": power_table(logs),
        "reference": reference_line(),
        "jitter": jitter_table(figures),
        "spur": spur_table(run, figures, settling, logs),
        "phase_noise": phase_noise_line(run),
        "frac_search": frac_search_line(parameters),
        "frac_ratios": ratio_table(ROOT / "rtl/pll_regs.sv"),
        "frac_rows": fractional_rows(run, figures),
        "frac_loop": frac_loop_table(figures, model_log),
        "frac_jitter": frac_jitter_table(figures, model_log),
        "frac_spur": frac_spur_table(figures, model_log),
        "layout": layout_table(core),
        "layout_picture": layout_picture_line(arguments.out.parent / "img/vco_core_layout.png"),
        "logic": logic_table(run),
        "open": open_items([run, core], pending),
    }

    def check_ports(lines, number, part, where):
        if part not in ports:
            raise DatasheetError(f"{where}: no ports of {part}")
        check_table(lines, number, ports[part], where)

    def check_register_table(lines, number, argument, where):
        check_registers(lines, number, registers, where)

    checks = {"ports": check_ports, "registers": check_register_table}
    return fill(read_text(arguments.template), sections, checks, arguments.out.parent)


def main():
    parser = argparse.ArgumentParser(description="the datasheet from the last sign-off runs")
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/ventankpll")
    parser.add_argument("--core-run", type=Path, default=ROOT / "build/signoff/vco_core")
    parser.add_argument("--commit", default="", help="commit of the run, where it has no provenance.txt")
    parser.add_argument("--command", default="", help="command of the run, where it has no provenance.txt")
    parser.add_argument("--core-commit", default="")
    parser.add_argument("--core-command", default="")
    parser.add_argument("--template", type=Path, default=ROOT / "doc/datasheet.in.md")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.md")
    arguments = parser.parse_args()
    try:
        text = build(arguments)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}") from None
    arguments.out.write_text(text)


if __name__ == "__main__":
    main()

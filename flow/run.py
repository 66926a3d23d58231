#!/usr/bin/env python3
"""Stock OpenROAD flow of pll_ctrl on sky130hd, and timing of the routed block at the slow and fast corners.

Run by signoff in $SIGNOFF_DIR, or by hand in build/flow.
"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "pll_ctrl" / "config.mk"
SDC = ROOT / "flow" / "pll_ctrl" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
CORNERS = ("slow", "fast")
CORES = 2
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations", "max_capacitance_violations",
                  "cells", "area_um2", "core_area_um2")


class FlowError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# report parsing

def route_violations(log_text):
    """Violations left by the detailed router: the last count that it logged."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    return int(counts[-1])


def drc_report_violations(report_text):
    """Entries of the detailed router's DRC report (empty when clean)."""
    lines = [line for line in report_text.splitlines() if line.strip()]
    entries = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and not entries:
        raise FlowError("the routing DRC report holds no entry that can be read")
    return entries


def antenna_violations(log_text):
    """Pin and net violations of the last antenna check in the routing log."""
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log_text)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text)
    if not pins or not nets:
        raise FlowError("the routing log gives no antenna check")
    return int(pins[-1]), int(nets[-1])


def klayout_violations(lyrdb_text):
    """Markers in KLayout's DRC database, which must list the deck's rules."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC database can't be read: {error}") from error
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError("the KLayout DRC database has no item list")
    if not root.findall("categories/category"):
        raise FlowError("the KLayout DRC database lists no rule, so the deck did not run")
    return len(root.findall("items/item"))


def derate_percent(sdc_text):
    """Least early and late derate, in percent, over cell and net delays of clock and data paths, from
    the constraints as written back by the timer. A kind with no derate counts as 0."""
    least = {(edge, kind, path): 0.0
             for edge in ("early", "late") for kind in ("cell", "net") for path in ("clock", "data")}
    found = {key: [] for key in least}
    for line in sdc_text.replace("\\\n", " ").splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if "[" in line:
            continue  # on named cells or nets only
        edges = [edge for edge in ("early", "late") if f"-{edge}" in words]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(edges) != 1 or len(values) != 1:
            raise FlowError(f"derate line not understood: {line.strip()}")
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words]
        if not kinds:
            if "-cell_check" in words:
                continue
            kinds = ["cell", "net"]
        paths = [path for path in ("clock", "data") if f"-{path}" in words] or ["clock", "data"]
        factor = float(values[0])
        percent = (1 - factor) * 100 if edges[0] == "early" else (factor - 1) * 100
        for kind in kinds:
            for path in paths:
                found[(edges[0], kind, path)].append(percent)
    for key, percents in found.items():
        if percents:
            least[key] = min(percents)
    return round(min(least.values()), 3)


def timing_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in TIMING_FIGURES:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise FlowError(f"timing figure not understood: {line.strip()}") from error
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"timing figure without a path behind it: {line.strip()}")
            figures[match.group(1)] = value
    missing = [name for name in TIMING_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"the timing run printed no {', '.join(missing)}")
    return figures


# flow

def make(work, *targets, log_name):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]
    log = work / log_name
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{' '.join(targets)} failed, see {log}:\n{tail}")
    return log


def flow_variables(work, names):
    command = ["make", "-s", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *[f"print-{name}" for name in names]]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.MULTILINE))
    missing = [name for name in names if not values.get(name, "").strip()]
    if result.returncode != 0 or missing:
        raise FlowError(f"the flow did not give {', '.join(missing) or 'its variables'}:\n{result.stderr}")
    return {name: values[name].strip() for name in names}


def time_corner(work, corner, liberty, results):
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_LIBERTY=liberty, FLOW_SDC=str(SDC),
                       FLOW_APPLIED_SDC=str(work / f"applied_{corner}.sdc"),
                       FLOW_REPORT=str(work / f"timing_{corner}.rpt"))
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    command = ["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)]
    result = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
    (work / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\[?ERROR", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"timing at the {corner} corner failed, see {work / f'timing_{corner}.log'}")
    figures = timing_figures(result.stdout)
    figures["derate_pct"] = derate_percent(read_report(work / f"applied_{corner}.sdc"))
    return figures


def run(work):
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    os.environ.setdefault("FLOW_HOME", "/opt/orfs/flow")
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")

    make(work, "finish", log_name="flow.log")
    make(work, "drc", log_name="drc.log")

    names = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", *(f"{corner.upper()}_LIB_FILES" for corner in CORNERS))
    variables = flow_variables(work, names)
    results, reports, logs = (Path(variables[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
    if not (results / "6_final.gds").is_file():
        raise FlowError("the flow left no 6_final.gds")

    # violations after routing
    route_log = read_report(logs / "5_2_route.log")
    route = route_violations(route_log)
    if drc_report_violations(read_report(reports / "5_route_drc.rpt")) != route:
        raise FlowError("the routing DRC report and the routing log disagree")
    read_report(reports / "drt_antennas.log")
    antenna_pins, antenna_nets = antenna_violations(route_log)
    klayout = klayout_violations(read_report(reports / "6_drc.lyrdb"))

    # timing, one corner a session
    corners = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"expected one {corner} Liberty file, got {libraries}")
        corners[corner] = time_corner(work, corner, libraries[0], results)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {corners[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {corners[corner]['hold_slack_ns']:.4f}")
    print(f"derate_pct = {min(figures['derate_pct'] for figures in corners.values()):g}")
    print(f"route_drc = {route}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"klayout_drc = {klayout}")
    print(f"violations = {route + antenna_pins + klayout}")
    for corner in CORNERS:
        print(f"max_slew_violations_{corner} = {corners[corner]['max_slew_violations']:g}")
        print(f"max_capacitance_violations_{corner} = {corners[corner]['max_capacitance_violations']:g}")
    print(f"cells = {corners['slow']['cells']:g}")
    print(f"area_um2 = {corners['slow']['area_um2']:.1f}")
    print(f"core_area_um2 = {corners['slow']['core_area_um2']:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", help="run folder")
    args = parser.parse_args()
    work = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run(work)
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:  # a crash is reported and fails the bench
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)

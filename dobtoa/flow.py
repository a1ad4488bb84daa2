"""Wake-up sequencer through the stock OpenROAD flow."""

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
TOOLS = ["make", "yosys", "openroad", "klayout"]
LEAST_DERATE = (0.95, 1.05)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PROGRESS = re.compile(r"^Running (\S+), stage (\S+)|^\S*synth\.sh \S*?(\w+)\.tcl")

STA_SCRIPT = """\
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_spef $::env(FLOW_SPEF)

# constraints against the built tree
set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
read_sdc $::env(FLOW_SDC)

# The SDC's loads come after the first SPEF, which times them wrongly until
# the SPEF is read again.
read_spef $::env(FLOW_SPEF)
write_sdc -no_timestamp $::env(FLOW_SDC_OUT)

puts "corner $::env(FLOW_CORNER)"
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 1 -digits 4
report_checks -path_delay min -group_path_count 1 -digits 4
puts "end of report"
"""

ROUTE_SCRIPT = """\
read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

# count signal nets with pins and no wire
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted nets $unrouted"

# die and cells, without fill and taps
set box [$block getDieArea]
set micron [expr {double([$block getDbUnitsPerMicron])}]
puts [format "die %.3f x %.3f um" [expr {[$box dx] / $micron}] [expr {[$box dy] / $micron}]]
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}
puts "cells $cells"
puts "end of report"
"""


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text(errors="replace")


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: '{text}' is not a number")
    return float(text)


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what}: '{text}' is not a count")
    return int(text)


def last_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"{what}: not found")
    return found[-1]


# Reports of the flow

def read_route_log(text):
    """Detailed-route DRC and antenna violations from the flow's route log."""
    drc = count(last_match(r"Number of violations = (\S+?)\.?$", text, "detailed route violations"),
                "detailed route violations")
    if "Complete detail routing" not in text:
        raise FlowError("detailed route: no completion line")
    antenna = count(last_match(r"Found (\S+) net violations", text, "antenna check"), "antenna check")
    return drc, antenna


def read_drc_report(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def read_klayout_drc(text):
    """Items in a KLayout report database."""
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC report: {error}") from None
    items = tree.find("items")
    if tree.tag != "report-database" or items is None:
        raise FlowError("KLayout DRC report: no items section")
    return len(items.findall("item"))


def read_route_check(text):
    """Unrouted nets, die size and cell count from the route check run."""
    if "end of report" not in text:
        raise FlowError("route check: report is cut short")
    unrouted = count(last_match(r"^unrouted nets (\S+)$", text, "unrouted nets"), "unrouted nets")
    width, height = last_match(r"^die (\S+) x (\S+) um$", text, "die size")
    cells = count(last_match(r"^cells (\S+)$", text, "cell count"), "cell count")
    return {"unrouted": unrouted, "width_um": number(width, "die width"),
            "height_um": number(height, "die height"), "cells": cells}


def read_derate(text):
    """Early and late derates in an SDC that write_sdc wrote."""
    derates = {}
    for side, value in re.findall(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$", text, re.MULTILINE):
        derates[side] = number(value, f"{side} derate")
    if set(derates) != {"early", "late"}:
        raise FlowError("derate: the SDC sets no early and late derate on cells and nets")
    return derates["early"], derates["late"]


# Timing reports

def split_paths(text):
    """(group, type, slack) for each path of report_checks."""
    paths = []
    for block in re.split(r"^Startpoint:", text, flags=re.MULTILINE)[1:]:
        group = re.search(r"^Path Group: (\S+)", block, re.MULTILINE)
        kind = re.search(r"^Path Type: (\S+)", block, re.MULTILINE)
        slack = re.search(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)", block, re.MULTILINE)
        if not (group and kind and slack) or kind.group(1) not in ("max", "min"):
            raise FlowError("timing report: a path without group, type or slack")
        paths.append((group.group(1), kind.group(1), number(slack.group(1), "path slack")))
    return paths


def read_corner(text, corner):
    """Setup and hold slack of one corner, recovery and removal included."""
    if "end of report" not in text:
        raise FlowError(f"{corner}: timing report is cut short")
    named = last_match(r"^corner (\S+)$", text, f"{corner}: corner name")
    if named != corner:
        raise FlowError(f"{corner}: the report is of corner {named}")

    # check_setup prints nothing on a clean design
    setup_check = re.search(r"^check_setup begin$(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not setup_check:
        raise FlowError(f"{corner}: no check_setup section")
    complaints = [line.strip() for line in setup_check.group(1).splitlines() if line.strip()]
    if complaints:
        raise FlowError(f"{corner}: check_setup: {complaints[0]}")

    worst = {}
    for side in ("max", "min"):
        worst[side] = number(last_match(rf"^worst slack {side} (\S+)$", text, f"{corner}: worst {side} slack"),
                             f"{corner}: worst {side} slack")
    paths = split_paths(text)
    slacks = {"setup": [worst["max"]], "hold": [worst["min"]], "recovery": [], "removal": []}
    for group, kind, slack in paths:
        slacks["setup" if kind == "max" else "hold"].append(slack)
        if group == "asynchronous":
            slacks["recovery" if kind == "max" else "removal"].append(slack)
    for kind in ("max", "min"):
        if not any(path[1] == kind for path in paths):
            raise FlowError(f"{corner}: no {kind} path reported")
    return {name: min(values) if values else None for name, values in slacks.items()}


def worst_of(corners):
    """Worst setup and hold slack over {corner: read_corner(...)}."""
    if not corners:
        raise FlowError("no corner was timed")
    setup = min(corners.values(), key=lambda slacks: slacks["setup"])["setup"]
    hold = min(corners.values(), key=lambda slacks: slacks["hold"])["hold"]
    return setup, hold


# Figures

def route_figures(route_log, drc_report, klayout_report, route_check):
    """Violations after routing, from the texts of the four reports."""
    drc, antenna = read_route_log(route_log)
    listed = read_drc_report(drc_report)
    if listed != drc:
        raise FlowError(f"detailed route: the log ends with {drc} violations and the report lists {listed}")
    figures = dict(read_route_check(route_check), drc=drc, antenna=antenna, klayout=read_klayout_drc(klayout_report))
    figures["violations"] = drc + antenna + figures["unrouted"] + figures["klayout"]
    return figures


def slack_figures(timing):
    """Worst setup and hold slack over {corner: (timing report, SDC as read)}."""
    timed = {}
    for corner, (report, sdc) in timing.items():
        early, late = read_derate(sdc)
        if early > LEAST_DERATE[0] or late < LEAST_DERATE[1]:
            raise FlowError(f"{corner}: derate of {early} early and {late} late is under 5 %")
        timed[corner] = read_corner(report, corner)
        for check in ("recovery", "removal"):
            if timed[corner][check] is None:
                raise FlowError(f"{corner}: no {check} check of the reset was reported")
    setup, hold = worst_of(timed)
    return setup, hold, timed


# Running the flow

def run_logged(command, log, env, progress=None):
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=WORK, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            out.write(line)
            match = progress.search(line) if progress else None
            if match:
                print(f"flow: {match.group(2) or 'yosys ' + match.group(3)}", flush=True)
        code = process.wait()
    if code != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{' '.join(map(str, command[:2]))} ... failed ({code}), see {log}:\n" + "\n".join(tail))


def flow_variables(make, names, env):
    output = subprocess.run(make + [f"print-{name}" for name in names], cwd=WORK, env=env,
                            capture_output=True, text=True)
    if output.returncode != 0:
        raise FlowError(f"make could not read {CONFIG}:\n{output.stderr[-2000:]}")
    values = {}
    for name in names:
        value = last_match(rf"^{name}: (.*)$", output.stdout, f"flow variable {name}").strip()
        if not value:
            raise FlowError(f"flow variable {name} is empty")
        values[name] = value
    return values


def openroad(script, log, env, **variables):
    script_path = log.with_suffix(".tcl")
    script_path.write_text(script)
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script_path)],
               log, dict(env, **{key: str(value) for key, value in variables.items()}))
    return read_text(log)


def main():
    missing = [tool for tool in TOOLS if not shutil.which(tool)]
    if missing:
        raise FlowError(f"missing tools: {' '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"${name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")

    # start afresh under build/flow
    WORK.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results", "sta"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    (WORK / "sta").mkdir()
    env = dict(os.environ, NUM_CORES="2", OPENROAD_EXE=shutil.which("openroad"), YOSYS_EXE=shutil.which("yosys"))
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]
    names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    variables = flow_variables(make, names, env)
    corners = variables["CORNERS"].split()
    if not {"slow", "fast"} <= set(corners):
        raise FlowError(f"the flow's corners are {corners}, without slow and fast")
    libraries = flow_variables(make, [f"{corner.upper()}_LIB_FILES" for corner in corners], env)
    results, reports, logs = (Path(variables[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # run the flow and its DRC
    print(f"flow: {CONFIG.relative_to(ROOT)} in {WORK.relative_to(ROOT)}, corners {' '.join(corners)}", flush=True)
    wall = time.monotonic()
    before = os.times()
    run_logged(make, WORK / "make.log", env, PROGRESS)
    print("flow: KLayout DRC", flush=True)
    run_logged(make + ["drc"], WORK / "drc.log", env)
    after = os.times()
    wall = time.monotonic() - wall
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    print(f"flow: done in {wall / 60:.1f} min wall, {cpu / 60:.1f} min CPU", flush=True)

    # routing
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"no result {results / name}")
    print("flow: route check on 6_final.odb", flush=True)
    route_check = openroad(ROUTE_SCRIPT, WORK / "sta" / "route.log", env, FLOW_ODB=results / "6_final.odb")
    route = route_figures(read_text(logs / "5_2_route.log"), read_text(reports / "5_route_drc.rpt"),
                          read_text(reports / "6_drc.lyrdb"), route_check)
    print(f"flow: die {route['width_um']:.2f} x {route['height_um']:.2f} um, {route['cells']} cells "
          f"without fill and taps", flush=True)
    print(f"flow: {route['drc']} detailed route, {route['antenna']} antenna, {route['unrouted']} unrouted, "
          f"{route['klayout']} KLayout DRC", flush=True)

    # time each corner alone
    timing = {}
    for corner in corners:
        print(f"flow: OpenSTA at {corner}", flush=True)
        files = libraries[f"{corner.upper()}_LIB_FILES"].split()
        if len(files) != 1:
            raise FlowError(f"{corner}: expected one Liberty file, got {len(files)}")
        log = WORK / "sta" / f"{corner}.log"
        text = openroad(STA_SCRIPT, log, env, FLOW_ODB=results / "6_final.odb", FLOW_LIB=files[0],
                        FLOW_SPEF=results / "6_final.spef", FLOW_SDC=SDC, FLOW_CORNER=corner,
                        FLOW_SDC_OUT=log.with_suffix(".sdc"))
        timing[corner] = (text, read_text(log.with_suffix(".sdc")))
    setup, hold, timed = slack_figures(timing)
    for corner, slacks in timed.items():
        print(f"flow: {corner} " + ", ".join(f"{check} {slacks[check]:.4f} ns" for check in
                                             ("setup", "hold", "recovery", "removal")), flush=True)

    # keep the logs with the run
    if os.environ.get("SIGNOFF_DIR"):
        target = Path(os.environ["SIGNOFF_DIR"])
        for log in [WORK / "make.log", WORK / "drc.log", *sorted((WORK / "sta").glob("*.log"))]:
            shutil.copy(log, target / f"flow_{log.name}")

    print(f"route_violations = {route['violations']}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")

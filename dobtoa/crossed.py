"""Crossed-corner runs."""

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass

CONFIG = pathlib.Path("benches/crossed.toml")
REFERENCE = pathlib.Path("signoff/channel.toml")
LIMITS = pathlib.Path("signoff/channel.limits.toml")
OUT = pathlib.Path("build/crossed")
REPORT = pathlib.Path("doc/crossed_corners.md")
LONG_BENCHES = ("trim", "tot", "wakeup", "model")
MAX_JOBS = 4
TIMEOUT_S = 1800
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


@dataclass
class Limit:
    name: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    stretch: bool = False
    corners: tuple = ()

    @property
    def binding(self):
        return not self.stretch and not self.corners and self.bounded

    @property
    def bounded(self):
        return self.minimum is not None or self.maximum is not None

    def text(self):
        if self.minimum is not None and self.maximum is not None:
            bound = f"{self.minimum:g}" if self.minimum == self.maximum else f"{self.minimum:g} to {self.maximum:g}"
        elif self.minimum is not None:
            bound = f"at least {self.minimum:g}"
        elif self.maximum is not None:
            bound = f"at most {self.maximum:g}"
        else:
            return "printed"
        notes = []
        if self.stretch:
            notes.append("stretch")
        if self.corners:
            notes.append(", ".join(self.corners) + " only")
        suffix = f" ({', '.join(notes)})" if notes else ""
        return f"{bound} {self.unit}".rstrip() + suffix


@dataclass
class Line:
    bench: str
    corner: str
    figure: str
    value: str
    limit: str
    result: str
    binding: bool = True

    @property
    def missed(self):
        return self.result.startswith("missed")


@dataclass
class Run:
    bench: str
    corner: str
    folder: pathlib.Path
    returncode: int | None
    log: str
    seconds: float


def read_limits(*paths):
    """Every [[spec]] row of the given TOML files, in file order."""
    limits = []
    for path in paths:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
        for row in rows:
            limits.append(Limit(
                name=row["name"],
                figure=row["figure"],
                minimum=row.get("min"),
                maximum=row.get("max"),
                unit=row.get("unit", ""),
                stretch=bool(row.get("stretch", False)),
                corners=tuple(row.get("corners", ())),
            ))
    return limits


def limits_at_crossings(limits, figure):
    """Rows that hold a figure at every corner, else those that name their corners."""
    named = [limit for limit in limits if limit.figure == figure]
    everywhere = [limit for limit in named if not limit.corners]
    return everywhere or named


def read_values(path):
    """Values per row from spec/values.csv; a file in any other shape raises ValueError."""
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"{path}:{number}: {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: value {fields[2]!r} is no number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: value {fields[2]}")
        values.setdefault(fields[0], []).append(value)
    return values


def figure_values(values, row_figures):
    """Values per figure, through the figure that each printed row names."""
    figures = {}
    for row, found in values.items():
        if row not in row_figures:
            raise ValueError(f"row {row} is not in the configuration")
        figures.setdefault(row_figures[row], []).extend(found)
    return figures


def margin(limit, value):
    sides = []
    if limit.minimum is not None:
        sides.append(value - limit.minimum)
    if limit.maximum is not None:
        sides.append(limit.maximum - value)
    return min(sides)


def judge(limit, values):
    """Result and worst value of one row: met only when every value lies inside the bounds."""
    if not values:
        return "missed: no value printed", None
    if not limit.bounded:
        return "printed", max(values, key=abs)
    worst = min(values, key=lambda value: margin(limit, value))
    return ("met" if margin(limit, worst) >= 0 else "missed"), worst


def show(value, values):
    if value is None:
        return "none"
    if len(values) > 1:
        return f"{value:.4g} ({min(values):.4g} to {max(values):.4g})"
    return f"{value:.4g}"


def failure_reason(log):
    """The line of a signoff log that says why a run gave nothing."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    errors = [line for line in lines if line.startswith("SIGNOFF ERROR")]
    return (errors or lines or ["no output"])[-1]


def unmeasured_reasons(log):
    """Reasons that signoff gives per printed row, from its 'row NAME, not measured: ...' lines."""
    reasons = {}
    for line in log.splitlines():
        if line.startswith("row ") and ", not measured: " in line:
            head, reason = line.split(", not measured: ", 1)
            reasons[head[4:]] = reason.strip()
    return reasons


def judge_run(run, limits, row_figures):
    """Table lines of one run: a failed run or an unreadable values file is one missed line."""
    figures = [figure for figure in dict.fromkeys(limit.figure for limit in limits)
               if figure.split(".")[0] == run.bench]
    if run.returncode != 0:
        reason = "timed out" if run.returncode is None else failure_reason(run.log)
        return [Line(run.bench, run.corner, "(run)", "none", "", f"missed: {reason}")]
    try:
        found = figure_values(read_values(run.folder / "spec" / "values.csv"), row_figures)
    except (OSError, ValueError) as error:
        return [Line(run.bench, run.corner, "(run)", "none", "", f"missed: {error}")]
    if not figures:
        return [Line(run.bench, run.corner, "(run)", "none", "", "missed: no row names a figure of this bench")]

    reasons = unmeasured_reasons(run.log)
    rows_of = {figure: [row for row, named in row_figures.items() if named == figure] for figure in figures}
    lines = []
    for figure in figures:
        values = found.get(figure, [])
        for limit in limits_at_crossings(limits, figure):
            result, worst = judge(limit, values)
            if not values:
                why = [reasons[row] for row in rows_of[figure] if row in reasons]
                if not rows_of[figure]:
                    why = [f"no printed row in {CONFIG}"]
                result = f"missed: {why[0] if why else 'no value printed'}"
            lines.append(Line(run.bench, run.corner, figure, show(worst, values), limit.text(), result,
                              limit.binding or not values))
    return lines


def configuration_problems(crossed, reference):
    """Where the crossed configuration lists other cells or benches than the signed-off one."""
    problems = []
    if crossed.get("library") != reference.get("library"):
        problems.append(("(library)", f"[library] differs from {REFERENCE}"))
    cells = {cell["name"]: cell for cell in crossed.get("cell", [])}
    for cell in reference.get("cell", []):
        if cells.pop(cell["name"], None) != cell:
            problems.append(("(cells)", f"cell {cell['name']} differs from {REFERENCE}"))
    for name in cells:
        problems.append(("(cells)", f"cell {name} is not in {REFERENCE}"))

    benches = {bench["name"]: bench for bench in crossed.get("bench", [])}
    for bench in reference.get("bench", []):
        if bench["name"] in LONG_BENCHES or "no_corners" in bench:
            continue
        mine = benches.pop(bench["name"], None)
        if mine is None:
            problems.append((bench["name"], f"bench {bench['name']} of {REFERENCE} is not run"))
        elif mine != bench:
            problems.append((bench["name"], f"bench {bench['name']} differs from {REFERENCE}"))
    for name in benches:
        problems.append((name, f"bench {name} is not in {REFERENCE}"))
    return problems


def run_one(bench, corner, config=CONFIG, out=OUT):
    folder = out / f"{bench}_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder)]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, env=environment)
        returncode, log = done.returncode, done.stdout + done.stderr
    except subprocess.TimeoutExpired as error:
        returncode, log = None, f"timed out after {TIMEOUT_S} s\n{error.stdout or ''}"
    seconds = time.monotonic() - start
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{bench}_{corner}.log").write_text(log)
    return Run(bench, corner, folder, returncode, log, seconds)


def minutes(seconds):
    return f"{int(seconds // 60)} min {int(round(seconds % 60))} s"


def write_report(path, corners, lines, runs, jobs, wall, layouts):
    binding = [line for line in lines if line.binding]
    missed = [line for line in binding if line.missed]
    other = [line for line in lines if not line.binding and line.missed]
    text = [
        "# Crossed corners",
        "",
        "The locked corners pair slow transistors with 1.71 V and -20 C and fast ones with 1.89 V and 70 C. "
        "The runs below take each short bench once to the other ends of the supply and temperature ranges, "
        "and set the resistors and capacitors against the transistors. The trim, tot, wakeup and model benches "
        f"are left out for their run time, and the logic and flow benches have no corners. You can renew this page with `make crossed`, which runs {CONFIG}.",
        "",
        "| Corner | Process | VDDA (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} "
                    f"| {corner.get('res', 'typical')} |")
    text += [
        "",
        "## Results",
        "",
        "A row is met only when every value of its figure lies inside its bounds. A run that fails, or "
        "prints no value for a figure, is a miss. Stretch rows and rows that the specification holds at "
        "named corners only are shown against their bounds but gate nothing.",
        "",
        "| Bench | Corner | Figure | Value | Limit | Result |",
        "|---|---|---|---|---|---|",
    ]
    for line in lines:
        text.append(f"| {line.bench} | {line.corner} | {line.figure} | {line.value} | {line.limit} | {line.result} |")
    netlists = (f"{' and '.join(layouts)} from their extracted layouts (C only) and the other blocks from "
                "the schematic") if layouts else "every block from the schematic"
    text += [
        "",
        f"Of {len(binding)} binding results, {len(binding) - len(missed)} are met and {len(missed)} missed. "
        f"Another {len(other)} stretch or named-corner results missed.",
        "",
        f"These figures come from `python3 -m dobtoa.crossed`, which ran `signoff sim {CONFIG}` "
        f"{len(runs)} times ({len({run.bench for run in runs})} benches at {len(corners)} corners, {jobs} at a time, "
        f"one ngspice thread each) with {netlists}. The runs took {minutes(wall)} of wall time and "
        f"{minutes(sum(run.seconds for run in runs))} added up. Each run's folder is build/crossed/BENCH_CORNER, "
        "and its log is build/crossed/BENCH_CORNER.log.",
        "",
    ]
    path.write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the short benches at the crossed corners.")
    parser.add_argument("--bench", action="append", help="run this bench only (repeatable)")
    parser.add_argument("--corner", action="append", help="run this corner only (repeatable)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    parser.add_argument("--report", type=pathlib.Path, default=REPORT)
    options = parser.parse_args(argv)

    # read both configurations and the rows
    with open(CONFIG, "rb") as handle:
        crossed = tomllib.load(handle)
    with open(REFERENCE, "rb") as handle:
        reference = tomllib.load(handle)
    limits = read_limits(LIMITS, REFERENCE)
    row_figures = {row["name"]: row["figure"] for row in crossed.get("spec", [])}
    corners = [corner for corner in crossed["corner"] if not options.corner or corner["name"] in options.corner]
    benches = [bench["name"] for bench in crossed["bench"] if not options.bench or bench["name"] in options.bench]
    layouts = [cell["name"] for cell in crossed.get("cell", []) if cell.get("layout")]
    unknown = sorted(set(options.bench or []) - set(benches)) + sorted(set(options.corner or []) -
                                                                       {corner["name"] for corner in corners})
    if unknown:
        parser.error(f"{', '.join(unknown)}: not in {CONFIG}")

    # check that the benches and cells match the signed-off ones
    lines = []
    for bench, problem in configuration_problems(crossed, reference):
        print(f"crossed: {problem}")
        lines.append(Line(bench, "every", "(configuration)", "none", "", f"missed: {problem}"))

    # run every bench at every corner
    jobs = [(bench, corner["name"]) for bench in benches for corner in corners]
    print(f"crossed: {len(jobs)} runs, {options.jobs} at a time")
    start = time.monotonic()
    judged = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(run_one, bench, corner) for bench, corner in jobs]
        for future in concurrent.futures.as_completed(futures):
            run = future.result()
            judged[(run.bench, run.corner)] = run, judge_run(run, limits, row_figures)
            state = "failed" if run.returncode != 0 else "done"
            missed = [line for line in judged[(run.bench, run.corner)][1] if line.missed]
            binding = sum(line.binding for line in missed)
            print(f"crossed: [{len(judged):2d}/{len(jobs)}] {run.bench} at {run.corner}, {state}, "
                  f"{binding} binding and {len(missed) - binding} other misses, {run.seconds:.0f} s", flush=True)
    wall = time.monotonic() - start

    # list the lines in bench and corner order, and write the table
    runs = [judged[job][0] for job in jobs]
    for job in jobs:
        lines += judged[job][1]
    write_report(options.report, corners, lines, runs, options.jobs, wall, layouts)
    missed = [line for line in lines if line.binding and line.missed]
    for line in missed:
        print(f"crossed: missed {line.bench} at {line.corner}: {line.figure} {line.value} against {line.limit}, "
              f"{line.result}")
    print(f"crossed: {len(missed)} binding results missed, {minutes(wall)}, table in {options.report}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Crossed corners through signoff sim, with signoff's own row verdicts."""

import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass

CONFIG = pathlib.Path("benches/crossed.toml")
OUT = pathlib.Path("build/crossed")
REPORT = pathlib.Path("doc/crossed_corners.md")
BENCHES = ("channel", "frontend", "loop", "replica", "dac", "trim", "spread", "tot", "injector", "wakeup",
           "power", "supply", "ground", "model")
SAMPLES = {"trim": 4, "spread": 8}
MAX_JOBS = 4
TIMEOUT_S = 3600
ROW = re.compile(r"^row (?P<name>[A-Za-z0-9_]+), (?P<verdict>met|missed|failed)\b.*$")


@dataclass
class Run:
    bench: str
    corner: str
    folder: pathlib.Path
    returncode: int | None
    log: str
    seconds: float


def run_one(bench, corner, config=CONFIG, out=OUT, samples=None):
    """One signoff sim of one bench at one corner, in its own folder."""
    folder = out / f"{bench}_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder)]
    if samples:
        command += ["--samples", str(samples)]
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


def row_lines(log, bench):
    """signoff's row verdicts in a sim log, as (row, verdict, line).

    A bench whose rows hold at named corners only gets no verdict at a crossing, so its figure
    line is kept as printed. A log with neither is an error.
    """
    rows, figures = [], []
    for line in log.splitlines():
        line = line.strip()
        match = ROW.match(line)
        if match:
            rows.append((match["name"], match["verdict"], line))
        elif line.startswith(f"{bench} ") and ": " in line:
            figures.append((bench, "printed", line))
    if not rows and not figures:
        raise ValueError("the log holds no row verdict and no figure")
    return rows or figures


def verdicts(run):
    """Row verdicts of one run; a run that failed or printed none is one miss."""
    if run.returncode != 0:
        last = next((line for line in reversed(run.log.splitlines()) if line.strip()), "no output")
        return [(f"{run.bench} run", "missed", f"the run failed: {last}")]
    try:
        return row_lines(run.log, run.bench)
    except ValueError as error:
        return [(f"{run.bench} run", "missed", str(error))]


def corner_names(config):
    return [corner["name"] for corner in tomllib.loads(config.read_text()).get("corner", [])]


def write_report(path, corners, runs, wall, benches=BENCHES):
    results = [(run, *row) for run in runs for row in verdicts(run)]
    skipped = [bench for bench in BENCHES if bench not in benches]
    missed = [result for result in results if result[2] not in ("met", "printed")]
    judged = [result for result in results if result[2] != "printed"]
    text = [
        "# Crossed corners",
        "",
        "The locked corners pair slow transistors with 1.71 V and -20 C and fast ones with 1.89 V and 70 C, "
        "each with the resistors and capacitors at one extreme. The runs below take every bench of "
        "`signoff/channel.toml` to the six crossings of supply, temperature and passives. Each line is signoff's "
        "own verdict from `signoff sim benches/crossed.toml BENCH --corner CORNER`, on the channel with the drawn "
        f"cells extracted. The trim and spread benches run {SAMPLES['trim']} and {SAMPLES['spread']} mismatch "
        "samples here, and their rows, like every row that the specification holds at named corners, are not "
        "judged at the crossings, so their figures are printed. The logic and flow benches have no corners. "
        "`make crossed` renews this page.",
        "",
        f"{len(judged) - len(missed)} of {len(judged)} row results are met, from {len(runs)} runs in "
        f"{int(wall // 60)} min of wall time.",
        "",
    ]
    if skipped:
        text += [f"This run left out the {', '.join(skipped)} bench{'es' if len(skipped) > 1 else ''}, which were "
                 "not run at the crossings for this page.", ""]
    if missed:
        text += ["## Misses", ""] + [f"- {run.corner}, {run.bench}: {line}" for run, _, _, line in missed] + [""]
    text += ["## Verdicts", ""]
    for corner in corners:
        text += [f"### {corner}", ""]
        text += [f"- {run.bench}: {line}" for run, _, _, line in results if run.corner == corner]
        text.append("")
    path.write_text("\n".join(text))


def main(argv=None):
    benches = tuple(argv if argv is not None else sys.argv[1:]) or BENCHES
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        sys.exit(f"crossed: no bench {' '.join(unknown)}; the benches are {' '.join(BENCHES)}")
    corners = corner_names(CONFIG)
    if not corners:
        sys.exit(f"crossed: {CONFIG} names no corner")
    jobs = [(bench, corner) for corner in corners for bench in benches]
    print(f"crossed: {len(jobs)} runs over {len(corners)} corners, {MAX_JOBS} at a time", flush=True)
    start = time.monotonic()
    runs = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        futures = [pool.submit(run_one, bench, corner, samples=SAMPLES.get(bench)) for bench, corner in jobs]
        for future in concurrent.futures.as_completed(futures):
            run = future.result()
            runs.append(run)
            print(f"crossed: {run.bench} at {run.corner} done in {run.seconds:.0f} s", flush=True)
    runs.sort(key=lambda run: jobs.index((run.bench, run.corner)))
    write_report(REPORT, corners, runs, time.monotonic() - start, benches)
    print(f"crossed: wrote {REPORT}", flush=True)


if __name__ == "__main__":
    main()

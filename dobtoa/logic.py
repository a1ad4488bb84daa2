"""Sequencer bench and reset test."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import threading
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
TIMEOUT_S = 900
ECHO = "vvp| "


@dataclass(frozen=True)
class Part:
    name: str
    top: str
    sources: tuple
    figure: str
    count: str
    count_figure: str
    group: re.Pattern


PARTS = {
    "bench": Part(
        name="bench",
        top="wake_sequencer_tb",
        sources=("rtl/wake_sequencer_tb.sv", "rtl/wake_sequencer.sv"),
        figure="failures",
        count="checks",
        count_figure="checks",
        group=re.compile(r"^bench:\s+(\d+) checks, (\d+) failures$"),
    ),
    "reset": Part(
        name="reset",
        top="reset_test",
        sources=("rtl/reset_test.sv", "rtl/wake_sequencer.sv"),
        figure="reset_unknowns",
        count="samples",
        count_figure="reset_samples",
        group=re.compile(r"^reset: .*, (\d+) samples, (\d+) unknown or wrong$"),
    ),
}


class RunError(RuntimeError):
    pass


def figure_line(lines, name):
    """The value of the one line 'name = N'. Any other line that starts with the name is garbled."""
    found = [line for line in lines if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not found:
        raise ValueError(f"no '{name} = N' line")
    if len(found) > 1:
        raise ValueError(f"{len(found)} lines for {name}: " + " | ".join(found))
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0].strip())
    if not match:
        raise ValueError(f"garbled line: {found[0]!r}")
    return int(match.group(1))


def parse(text, part):
    """Return (figure, count) from a vvp log of one part."""
    lines = text.splitlines()

    # refuse errors and unfinished runs
    for line in lines:
        if re.match(r"\s*(ERROR|FATAL):", line):
            raise ValueError(f"simulator error: {line.strip()}")
        if "$stop called" in line:
            raise ValueError(f"run stopped: {line.strip()}")
    if not any("$finish called" in line for line in lines):
        raise ValueError("the run did not reach $finish")

    figure = figure_line(lines, part.figure)
    count = figure_line(lines, part.count)
    if count == 0:
        raise ValueError(f"{part.count} = 0, nothing was checked")

    # check the groups against the totals
    groups = [part.group.match(line.strip()) for line in lines]
    groups = [match for match in groups if match]
    if not groups:
        raise ValueError(f"no {part.name} group lines")
    group_count = sum(int(match.group(1)) for match in groups)
    group_figure = sum(int(match.group(2)) for match in groups)
    if (group_count, group_figure) != (count, figure):
        raise ValueError(
            f"groups add up to {group_count} {part.count} and {group_figure}, "
            f"the totals say {count} and {figure}"
        )
    if part.name == "bench" and figure == 0 and any(line.startswith("FAIL") for line in lines):
        raise ValueError("FAIL lines with failures = 0")
    return figure, count


def build_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(folder) if folder else ROOT / "build" / "logic"


def simulate(part, folder):
    """Compile and run one part, echoing its output, and return that output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{part.top}.vvp"
    sources = [str(ROOT / source) for source in part.sources]

    # compile
    print(f"logic: compiling {part.top}", flush=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", part.top, *sources],
        capture_output=True, text=True, timeout=TIMEOUT_S,
    )
    for line in (compiled.stdout + compiled.stderr).splitlines():
        print(f"iverilog| {line}", flush=True)
    if compiled.returncode != 0:
        raise RunError(f"iverilog exited with {compiled.returncode}")

    # run, echoing as it goes
    # The prefix keeps the simulator's own figure lines apart from the ones
    # printed here after the log has been checked.
    print(f"logic: running {part.top}", flush=True)
    process = subprocess.Popen(
        ["vvp", "-n", str(image)], cwd=folder, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    expired = threading.Event()

    def expire():
        expired.set()
        process.kill()

    timer = threading.Timer(TIMEOUT_S, expire)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            print(ECHO + line, end="", flush=True)
        returncode = process.wait()
    finally:
        timer.cancel()
    if expired.is_set():
        raise RunError(f"vvp killed after {TIMEOUT_S} s")
    if returncode != 0:
        raise RunError(f"vvp exited with {returncode}")
    return "".join(lines)


def measure(part, folder):
    figure, count = parse(simulate(part, folder), part)
    print(f"{part.count_figure} = {count}", flush=True)
    print(f"{part.figure} = {figure}", flush=True)
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", nargs="?", choices=sorted(PARTS), help="one part, both by default")
    args = parser.parse_args(argv)
    names = [args.part] if args.part else ["bench", "reset"]
    folder = build_folder()

    broken = []
    for name in names:
        try:
            measure(PARTS[name], folder)
        except (RunError, ValueError, OSError, subprocess.TimeoutExpired) as error:
            print(f"logic: {name} failed to run: {error}", file=sys.stderr, flush=True)
            broken.append(name)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())

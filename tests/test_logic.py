"""Sequencer bench and reset test runner."""

import os
import pathlib
import subprocess
import sys

import pytest

from dobtoa import logic

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parent.parent


def case(name):
    return (CASES / name).read_text()


def figures(text):
    """Figure lines of the runner's own output, in order."""
    found = []
    for line in text.splitlines():
        if " = " in line and not line.startswith(("vvp|", "iverilog|")):
            name, value = line.split(" = ")
            found.append((name, int(value)))
    return found


def test_bench_log_gives_its_failures_and_checks():
    print("parse: good bench log")
    assert logic.parse(case("logic_bench_good.log"), logic.PARTS["bench"]) == (3, 63920)


def test_reset_log_gives_its_unknowns_and_samples():
    print("parse: good reset log")
    assert logic.parse(case("logic_reset_good.log"), logic.PARTS["reset"]) == (2, 29940)


@pytest.mark.parametrize("name", [
    "logic_bench_no_figure.log",
    "logic_bench_garbled.log",
    "logic_bench_two_figures.log",
    "logic_bench_error.log",
    "logic_bench_unfinished.log",
])
def test_bench_log_is_refused(name):
    print(f"parse: {name} must fail")
    with pytest.raises(ValueError):
        logic.parse(case(name), logic.PARTS["bench"])


@pytest.mark.parametrize("old, new", [
    ("failures = 3\n", "failures = 6\n"),
    ("failures = 3\n", "failures = 0\n"),
    ("checks = 63920\n", "checks = 31960\n"),
    ("failures = 3\n", "failures=3\n"),
    ("failures = 3\n", "failures = -3\n"),
    ("failures = 3\n", "failures = 3.0\n"),
    ("checks = 63920\n", "checks = 0\n"),
    ("$finish called", "$stop called"),
])
def test_bench_log_with_a_bad_total_is_refused(old, new):
    text = case("logic_bench_good.log")
    assert old in text
    print(f"parse: {old.strip()!r} replaced by {new.strip()!r} must fail")
    with pytest.raises(ValueError):
        logic.parse(text.replace(old, new), logic.PARTS["bench"])


def test_reset_log_whose_cases_disagree_is_refused():
    print("parse: reset total against its cases")
    with pytest.raises(ValueError):
        logic.parse(case("logic_reset_sums.log"), logic.PARTS["reset"])


def test_reset_figure_is_not_read_from_a_bench_log():
    with pytest.raises(ValueError):
        logic.parse(case("logic_bench_good.log"), logic.PARTS["reset"])


def test_both_parts_print_both_figures(monkeypatch, capsys):
    logs = {"bench": case("logic_bench_good.log"), "reset": case("logic_reset_good.log")}
    monkeypatch.setattr(logic, "simulate", lambda part, folder: logs[part.name])
    assert logic.main([]) == 0
    assert figures(capsys.readouterr().out) == [
        ("checks", 63920), ("failures", 3), ("reset_samples", 29940), ("reset_unknowns", 2),
    ]


def test_a_part_that_fails_to_run_fails_the_command(monkeypatch, capsys):
    def simulate(part, folder):
        if part.name == "bench":
            raise logic.RunError("vvp exited with 1")
        return case("logic_reset_good.log")

    monkeypatch.setattr(logic, "simulate", simulate)
    assert logic.main([]) == 1
    assert [name for name, _ in figures(capsys.readouterr().out)] == ["reset_samples", "reset_unknowns"]


def run_logic(part, tmp_path, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    if path is not None:
        env["PATH"] = path
    print(f"run: python3 -m dobtoa.logic {part}", flush=True)
    return subprocess.run(
        [sys.executable, "-m", "dobtoa.logic", part], cwd=ROOT, env=env,
        capture_output=True, text=True, timeout=1200,
    )


def test_missing_simulator_fails(tmp_path):
    result = run_logic("reset", tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_bench_passes_on_the_sequencer(tmp_path):
    result = run_logic("bench", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found[-1] == ("failures", 0)
    assert dict(found)["checks"] > 100000


def test_reset_test_passes_on_the_sequencer(tmp_path):
    result = run_logic("reset", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found[-1] == ("reset_unknowns", 0)
    assert dict(found)["reset_samples"] == 20 * 4 * 2495

"""Values files and judging of the crossed-corner runs."""

import pathlib

import pytest

from dobtoa import crossed

HEADER = "row,where,value,unit,netlist\n"
ROW_FIGURES = {"injector_q_max": "injector.q_max_fc", "injector_rise": "injector.rise_ns"}
LIMITS = [
    crossed.Limit("injector_range", "injector.q_max_fc", minimum=100, unit="fC"),
    crossed.Limit("injector_rise", "injector.rise_ns", minimum=0.5, maximum=1.5, unit="ns"),
]


def write_run(folder, text, returncode=0, log=""):
    """A finished run of the injector bench whose values file holds text."""
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(text)
    return crossed.Run("injector", "slow_cold_1v71_rc_low", folder, returncode, log, 1.0)


def results(lines):
    return {line.figure: line.result for line in lines}


def test_reads_a_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "injector_rise,c,0.9,ns,schematic\ninjector_rise,c,1.1,ns,schematic\n")
    print("reading two values of one row")
    assert crossed.read_values(path) == {"injector_rise": [0.9, 1.1]}


@pytest.mark.parametrize("text", [
    "",
    "row;where;value\ninjector_rise;c;0.9\n",
    HEADER + "injector_rise,c,0.9,ns\n",
    HEADER + "injector_rise,c,fast,ns,schematic\n",
    HEADER + "injector_rise,c,nan,ns,schematic\n",
])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    print(f"reading garbled file {text[:30]!r}")
    with pytest.raises(ValueError):
        crossed.read_values(path)


@pytest.mark.parametrize("values", [[96.0, 108.0], [108.0, 96.0]])
def test_one_miss_among_values_misses_in_either_order(values):
    print(f"judging injector_range on {values}")
    result, worst = crossed.judge(LIMITS[0], values)
    assert result == "missed"
    assert worst == 96.0


@pytest.mark.parametrize("rows", [
    "injector_q_max,c,96,fC,schematic\ninjector_rise,c,0.9,ns,schematic\n",
    "injector_rise,c,0.9,ns,schematic\ninjector_q_max,c,96,fC,schematic\n",
])
def test_miss_and_pass_in_either_order(tmp_path, rows):
    print("judging a run with one missed and one met row")
    lines = crossed.judge_run(write_run(tmp_path, HEADER + rows), LIMITS, ROW_FIGURES)
    assert results(lines) == {"injector.q_max_fc": "missed", "injector.rise_ns": "met"}


def test_both_bounds_and_the_worst_value():
    print("judging injector_rise on both sides of its window")
    assert crossed.judge(LIMITS[1], [0.8, 1.3]) == ("met", 1.3)
    assert crossed.judge(LIMITS[1], [0.4, 1.0]) == ("missed", 0.4)
    assert crossed.judge(LIMITS[1], [1.0, 1.6]) == ("missed", 1.6)


def test_missing_figure_is_a_miss_with_its_reason(tmp_path):
    log = "row injector_q_max, not measured: 1 of 1 runs gave no value: at c, measure q_high_end failed\n"
    run = write_run(tmp_path, HEADER + "injector_rise,c,0.9,ns,schematic\n", log=log)
    print("judging a run that printed no charge")
    lines = crossed.judge_run(run, LIMITS, ROW_FIGURES)
    missing = [line for line in lines if line.figure == "injector.q_max_fc"]
    assert len(missing) == 1
    assert missing[0].missed and missing[0].binding
    assert "measure q_high_end failed" in missing[0].result
    assert missing[0].value == "none"


def test_figure_without_printed_row_is_a_miss(tmp_path):
    limits = LIMITS + [crossed.Limit("injector_low", "injector.q_1fc_fc", minimum=0.8, maximum=1.2)]
    run = write_run(tmp_path, HEADER + "injector_rise,c,0.9,ns,schematic\ninjector_q_max,c,108,fC,schematic\n")
    print("judging a figure that the configuration does not print")
    lines = crossed.judge_run(run, limits, ROW_FIGURES)
    assert results(lines)["injector.q_1fc_fc"].startswith("missed: no printed row")


def test_garbled_run_is_one_miss(tmp_path):
    run = write_run(tmp_path, "q_max_fc = 108\n")
    print("judging a run whose values file is garbled")
    lines = crossed.judge_run(run, LIMITS, ROW_FIGURES)
    assert len(lines) == 1 and lines[0].missed and lines[0].binding


def test_failed_run_is_a_miss_even_with_old_values(tmp_path):
    log = "SIGNOFF ERROR: deck of bench injector: there is no file benches/injector.sp\n"
    run = write_run(tmp_path, HEADER + "injector_q_max,c,108,fC,schematic\n", returncode=2, log=log)
    print("judging a run that signoff refused")
    lines = crossed.judge_run(run, LIMITS, ROW_FIGURES)
    assert len(lines) == 1
    assert lines[0].missed and "there is no file" in lines[0].result


def test_rows_that_hold_everywhere_come_first():
    limits = [
        crossed.Limit("trim_step", "dac.step_fc", maximum=0.2, corners=("typical",)),
        crossed.Limit("trim_step_corners", "dac.step_fc", maximum=0.2, stretch=True),
        crossed.Limit("power_typical", "power.power_mw", maximum=7.0, corners=("typical",)),
    ]
    print("choosing the rows that apply at a crossed corner")
    assert [limit.name for limit in crossed.limits_at_crossings(limits, "dac.step_fc")] == ["trim_step_corners"]
    chosen = crossed.limits_at_crossings(limits, "power.power_mw")
    assert [limit.name for limit in chosen] == ["power_typical"]
    assert not chosen[0].binding
    assert chosen[0].text() == "at most 7 (typical only)"


def test_configurations_agree():
    root = pathlib.Path(__file__).resolve().parent.parent
    print("comparing benches/crossed.toml with signoff/channel.toml")
    with open(root / crossed.CONFIG, "rb") as handle:
        mine = crossed.tomllib.load(handle)
    with open(root / crossed.REFERENCE, "rb") as handle:
        reference = crossed.tomllib.load(handle)
    assert crossed.configuration_problems(mine, reference) == []


def test_every_row_of_a_crossed_bench_is_printed():
    root = pathlib.Path(__file__).resolve().parent.parent
    print("looking for a printed row behind every judged figure")
    with open(root / crossed.CONFIG, "rb") as handle:
        mine = crossed.tomllib.load(handle)
    benches = {bench["name"] for bench in mine["bench"]}
    printed = {row["figure"] for row in mine["spec"]}
    limits = crossed.read_limits(root / crossed.LIMITS, root / crossed.REFERENCE)
    judged = {limit.figure for limit in limits if limit.figure.split(".")[0] in benches}
    assert judged - printed == set()


def test_failure_reason_takes_the_error_line():
    print("reading the reason of a refused run")
    log = "loading\nSIGNOFF ERROR: there is no bench nosuch\nmore text\n"
    assert crossed.failure_reason(log) == "SIGNOFF ERROR: there is no bench nosuch"
    assert crossed.failure_reason("Traceback\n  File x\nValueError: bad\n") == "ValueError: bad"
    assert crossed.failure_reason("") == "no output"

"""Reading signoff's verdicts from the crossed-corner runs."""

import pathlib

import pytest

from dobtoa import crossed

LOG = """tot fast_hot_1v71_rc_high: tot_4fc_ns=2.0166, tot_100fc_ns=20.631, monotonic=1
row tot_100fc, missed on the schematic: 20.6306 ns (at most 20) at fast_hot_1v71_rc_high
row tot_monotonic, met on the schematic: 1 1 if rising (at least 1) at fast_hot_1v71_rc_high
Not a sign-off. Schematic of bias, injector; runs in build/int-tot/spec
"""


def run(log, returncode=0, bench="tot"):
    return crossed.Run(bench, "fast_hot_1v71_rc_high", pathlib.Path("build"), returncode, log, 1.0)


def test_reads_each_row_verdict():
    print("reading two row lines, one missed and one met")
    rows = crossed.row_lines(LOG, "tot")
    assert [(name, verdict) for name, verdict, _ in rows] == [("tot_100fc", "missed"), ("tot_monotonic", "met")]
    assert rows[0][2].endswith("at fast_hot_1v71_rc_high")


def test_verdict_order_follows_the_log():
    lines = LOG.splitlines()
    swapped = "\n".join([lines[0], lines[2], lines[1], lines[3]])
    print("reading the same rows in the other order")
    rows = crossed.row_lines(swapped, "tot")
    assert [verdict for _, verdict, _ in rows] == ["met", "missed"]


def test_figures_stand_where_no_row_is_judged():
    log = "spread fast_hot_1v71_rc_high mismatch: threshold_fc=1.2..2.9(sigma 0.61)\nNot a sign-off.\n"
    print("reading a bench whose rows hold at named corners only")
    assert crossed.row_lines(log, "spread") == [
        ("spread", "printed", "spread fast_hot_1v71_rc_high mismatch: threshold_fc=1.2..2.9(sigma 0.61)")]


@pytest.mark.parametrize("log", ["", "Not a sign-off.\n", "rows tot_100fc met\n", "row tot_100fc: 20 ns\n"])
def test_log_without_verdict_fails(log):
    print(f"reading garbled log {log[:20]!r}")
    with pytest.raises(ValueError):
        crossed.row_lines(log, "tot")


def test_failed_run_is_one_miss_even_with_rows():
    print("a run that exited 1 after printing a met row")
    result = crossed.verdicts(run(LOG + "Traceback\nngspice ended\n", returncode=1))
    assert len(result) == 1 and result[0][1] == "missed" and "ngspice ended" in result[0][2]


def test_garbled_run_is_one_miss():
    print("a run that printed nothing readable")
    result = crossed.verdicts(run("ngspice: nothing\n"))
    assert result[0][1] == "missed"


def test_report_counts_misses(tmp_path):
    print("writing a report of one run with one miss")
    path = tmp_path / "crossed.md"
    crossed.write_report(path, ["fast_hot_1v71_rc_high"], [run(LOG)], 125.0)
    text = path.read_text()
    assert "1 of 2 row results are met" in text
    assert "- fast_hot_1v71_rc_high, tot: row tot_100fc, missed" in text


def test_configuration_adds_six_crossings():
    names = crossed.corner_names(crossed.CONFIG)
    print(f"crossed corners: {names}")
    assert len(names) == 6 and len(set(names)) == 6
    assert "include = \"signoff/channel.toml\"" in crossed.CONFIG.read_text()


def test_report_names_the_benches_left_out(tmp_path):
    print("writing a report of the tot bench alone")
    path = tmp_path / "crossed.md"
    crossed.write_report(path, ["fast_hot_1v71_rc_high"], [run(LOG)], 60.0, benches=("tot",))
    text = path.read_text()
    assert "left out the channel, frontend" in text and ", tot," not in text


def test_unknown_bench_is_refused():
    print("asking for a bench that does not exist")
    with pytest.raises(SystemExit):
        crossed.main(["nobench"])

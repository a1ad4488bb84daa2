"""Figures of the channel and wakeup posts on synthetic HIT waveforms."""

import numpy as np
import pytest

from dobtoa import posts

VDD = 1.8


def write_hit(folder, edges, stop_ns, start_high=False, name="hit.txt"):
    """HIT as wrdata columns, 100 ps edges at the given (rise, fall) times in ns."""
    t = [0.0]
    v = [VDD if start_high else 0.0]
    for rise, fall in edges:
        if rise > 0.0:
            t += [rise - 0.05, rise + 0.05]
            v += [0.0, VDD]
        if fall is not None:
            t += [fall - 0.05, fall + 0.05]
            v += [VDD, 0.0]
    t.append(stop_ns)
    v.append(v[-1])
    table = np.column_stack([np.array(t) * 1e-9, v])
    np.savetxt(folder / name, table)


def run(bench, folder, capsys):
    posts.__dict__[bench](folder, VDD)
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        if " = " in line and not line.startswith("post:"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def test_channel_counts_two_hits_and_times_them(tmp_path, capsys):
    write_hit(tmp_path, [(52.0, 58.5), (153.5, 157.0)], 250.0)
    figures = run("channel", tmp_path, capsys)
    assert figures["hits"] == 2
    assert figures["toa_10fc_ns"] == pytest.approx(2.0, abs=1e-6)
    assert figures["tot_10fc_ns"] == pytest.approx(6.5, abs=1e-6)
    assert figures["toa_4fc_ns"] == pytest.approx(3.5, abs=1e-6)
    assert figures["tot_4fc_ns"] == pytest.approx(3.5, abs=1e-6)


def test_channel_does_not_count_a_hit_stuck_high(tmp_path, capsys):
    write_hit(tmp_path, [(0.0, 172.8), (174.8, None)], 250.0, start_high=True)
    figures = run("channel", tmp_path, capsys)
    assert figures["hits"] == 1
    assert "toa_10fc_ns" not in figures


def test_channel_fails_on_a_missing_waveform(tmp_path):
    with pytest.raises(ValueError):
        posts.channel(tmp_path, VDD)


def wake_train(first_good, arrival=2.0, width=4.0, extra=()):
    """Hits behind the 100 ns injections from first_good on, plus extra (rise, fall) pairs."""
    edges = [(inj + arrival, inj + arrival + width)
             for inj in np.arange(posts.WAKE_FIRST_CAL_NS, 2480.0, posts.WAKE_PERIOD_NS)
             if inj >= first_good]
    return sorted(edges + list(extra))


def write_wake(folder, edges, armed_ns=1156.0):
    write_hit(folder, edges, 2500.0)
    table = np.array([[0.0, 0.0], [armed_ns * 1e-9, 0.0], [(armed_ns + 0.1) * 1e-9, VDD], [2.5e-6, VDD]])
    np.savetxt(folder / "hit_en.txt", table)


def test_wakeup_clean_train(tmp_path, capsys):
    write_wake(tmp_path, wake_train(1250.0))
    figures = run("wakeup", tmp_path, capsys)
    assert figures["spurious_hits"] == 0
    assert figures["armed_us"] == pytest.approx(1.0561, abs=1e-4)
    assert figures["first_hit_us"] == pytest.approx((1252.0 - 100.0) * 1e-3, abs=1e-6)


def test_wakeup_counts_early_hits_that_arrive_late(tmp_path, capsys):
    # hits 200 ps late from 1150 to 1350 ns, each with an injection behind it
    early = [(inj + 2.2, inj + 6.2) for inj in (1150.0, 1250.0, 1350.0)]
    write_wake(tmp_path, wake_train(1450.0, extra=early))
    figures = run("wakeup", tmp_path, capsys)
    assert figures["spurious_hits"] == 3
    assert figures["first_hit_us"] == pytest.approx((1452.0 - 100.0) * 1e-3, abs=1e-6)


def test_wakeup_counts_a_second_edge_and_a_hit_with_no_injection(tmp_path, capsys):
    extra = [(1560.0, 1561.0), (1700.0, 1701.0)]
    write_wake(tmp_path, wake_train(1250.0, extra=extra))
    figures = run("wakeup", tmp_path, capsys)
    assert figures["spurious_hits"] == 2


def test_wakeup_fails_without_settled_hits(tmp_path):
    write_wake(tmp_path, [(1252.0, 1256.0)])
    with pytest.raises(ValueError):
        posts.wakeup(tmp_path, VDD)


def test_wakeup_fails_when_hit_en_never_rises(tmp_path):
    write_hit(tmp_path, wake_train(1250.0), 2500.0)
    np.savetxt(tmp_path / "hit_en.txt", np.array([[0.0, 0.0], [2.5e-6, 0.0]]))
    with pytest.raises(ValueError):
        posts.wakeup(tmp_path, VDD)


def write_tot(folder, widths, extra=None):
    """One HIT pulse per charge at 21 ns with the given widths; extra replaces one charge's edges."""
    for charge, width in zip(posts.TOT_CHARGES_FC, widths):
        edges = [(21.0, 21.0 + width)]
        if extra and charge in extra:
            edges = extra[charge]
        write_hit(folder, edges, 60.0, name=f"tot_{charge}.txt")


def test_tot_reads_widths_and_finds_them_rising(tmp_path, capsys):
    widths = [2.5, 4.5, 6.0, 8.5, 9.8, 11.6, 12.7, 14.0]
    write_tot(tmp_path, widths)
    figures = run("tot", tmp_path, capsys)
    assert figures["tot_100fc_ns"] == pytest.approx(14.0, abs=1e-6)
    assert figures["tot_4fc_ns"] == pytest.approx(2.5, abs=1e-6)
    assert figures["monotonic"] == 1


def test_tot_catches_a_step_that_falls(tmp_path, capsys):
    write_tot(tmp_path, [2.5, 4.5, 6.0, 8.5, 9.8, 11.6, 11.5, 14.0])
    assert run("tot", tmp_path, capsys)["monotonic"] == 0


def test_tot_gives_no_width_for_a_chattering_or_stuck_hit(tmp_path, capsys):
    widths = [2.5, 4.5, 6.0, 8.5, 9.8, 11.6, 12.7, 14.0]
    write_tot(tmp_path, widths, extra={10: [(21.0, 23.0), (23.5, 27.0)], 100: [(21.0, None)]})
    figures = run("tot", tmp_path, capsys)
    assert "tot_10fc_ns" not in figures and "tot_100fc_ns" not in figures
    assert figures["monotonic"] == 0


def test_tot_fails_on_a_missing_charge(tmp_path):
    write_tot(tmp_path, [2.5, 4.5, 6.0, 8.5, 9.8, 11.6, 12.7, 14.0])
    (tmp_path / "tot_50.txt").unlink()
    with pytest.raises(ValueError):
        posts.tot(tmp_path, VDD)

"""Tests of the double-injection loop gain and the replica bench's netlist edit."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dobtoa.loopgain import double_injection, phase_margin  # noqa: E402
from dobtoa.replica import open_loop, read_injection  # noqa: E402

CASES = ROOT / "tests" / "cases"


def two_pole_loop(freq, gain, first, second):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def loaded_injection(freq, gain, pole, source_ohm, load_ohm, load_farad):
    """Tv and Ti of a driver (gain, pole, output resistance) into an RC load, and the true T."""
    s = 2j * np.pi * freq
    amplifier = gain / (1 + s / (2 * np.pi * pole))
    load = 1 / (1 / load_ohm + s * load_farad)
    tv = amplifier + source_ohm / load
    ti = (1 + amplifier) * load / source_ohm
    return tv, ti, amplifier * load / (load + source_ohm)


# phase margin of known loops
def test_two_pole_margin():
    freq = np.logspace(3, 11, 4001)
    loop = two_pole_loop(freq, 100.0, 1e4, 1e7)
    margin, unity = phase_margin(freq, loop)

    # |T| = 1 where (f/1e4) sqrt(1 + (f/1e7)^2) = 100 for f >> 1e4
    expected_unity = np.sqrt((-1 + np.sqrt(1 + 4 * (1e6 / 1e7) ** 2)) / 2) * 1e7
    expected_margin = 180 - np.degrees(np.arctan(expected_unity / 1e4) + np.arctan(expected_unity / 1e7))
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)


def test_margin_tells_the_second_pole():
    freq = np.logspace(3, 11, 4001)
    far, _ = phase_margin(freq, two_pole_loop(freq, 100.0, 1e4, 1e8))
    near, _ = phase_margin(freq, two_pole_loop(freq, 100.0, 1e4, 1e6))
    assert far > 80 > 60 > near


def test_margin_phase_sign():
    # a loop whose phase leads is no negative-feedback loop with margin under 90 degrees
    freq = np.logspace(3, 11, 2001)
    lagging, _ = phase_margin(freq, two_pole_loop(freq, 100.0, 1e4, 1e6))
    leading, _ = phase_margin(freq, np.conj(two_pole_loop(freq, 100.0, 1e4, 1e6)))
    assert lagging < 90 < leading


def test_margin_needs_a_crossing():
    freq = np.logspace(3, 6, 101)
    with pytest.raises(ValueError):
        phase_margin(freq, two_pole_loop(freq, 100.0, 1e9, 1e10))
    with pytest.raises(ValueError):
        phase_margin(freq, two_pole_loop(freq, 0.5, 1e4, 1e7))


def test_margin_garbled_input():
    freq = np.logspace(3, 9, 11)
    loop = two_pole_loop(freq, 100.0, 1e4, 1e7)
    with pytest.raises(ValueError):
        phase_margin(freq[::-1], loop)
    with pytest.raises(ValueError):
        phase_margin(freq[:-1], loop)
    loop[3] = np.nan
    with pytest.raises(ValueError):
        phase_margin(freq, loop)


# double injection against a loaded loop with a known answer
def test_double_injection_recovers_loaded_loop():
    freq = np.logspace(3, 11, 801)
    tv, ti, true_loop = loaded_injection(freq, 100.0, 1e5, 2e3, 3e3, 100e-15)
    assert np.allclose(double_injection(tv, ti), true_loop, rtol=1e-9, atol=0)

    # the voltage ratio alone overstates the margin when the source is not stiff
    true_margin, _ = phase_margin(freq, true_loop)
    voltage_margin, _ = phase_margin(freq, tv)
    assert voltage_margin > true_margin + 20


def test_double_injection_order_matters():
    freq = np.logspace(3, 11, 201)
    tv, ti, true_loop = loaded_injection(freq, 100.0, 1e5, 2e3, 3e3, 100e-15)
    swapped = double_injection(ti, tv)
    assert np.allclose(swapped, true_loop)  # the formula is symmetric in Tv and Ti
    assert not np.allclose(double_injection(-tv, ti), true_loop)


def test_double_injection_garbled_input():
    with pytest.raises(ValueError):
        double_injection(np.ones(3), np.ones(4))
    with pytest.raises(ValueError):
        double_injection(np.array([1.0, np.inf]), np.ones(2))


# netlist edit of the replica bench
NETLIST = """* cells
.subckt preamp IN PA_OUT VSSA
XMin X IN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=150 L=0.15
.ends
.subckt trim_dac VREF VBASE_PORT VSSA
XMrep XR VBASE VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=18.75 L=0.15
XMrsf VDDA RD VBASE VBASE sky130_fd_pr__nfet_01v8_lvt W=10 L=1
.ends trim_dac
"""


def test_open_loop_moves_only_the_replica_gate():
    opened = open_loop(NETLIST)
    assert "XMrep XR VGATE VSSA VSSA" in opened
    assert "XMrsf VDDA RD VBASE VBASE" in opened
    assert "XMin X IN VSSA VSSA" in opened
    assert opened.count("VGATE") == 1


def test_open_loop_refuses_a_netlist_it_cannot_open():
    with pytest.raises(ValueError):
        open_loop(NETLIST.replace(".subckt trim_dac", ".subckt other_dac"))
    with pytest.raises(ValueError):
        open_loop(NETLIST.replace("XMrep XR VBASE", "XMrep XR VB"))
    with pytest.raises(ValueError):
        open_loop(NETLIST.replace(".ends trim_dac\n", ""))


def test_open_loop_moves_every_extracted_finger():
    extracted = NETLIST.replace(
        "XMrep XR VBASE VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=18.75 L=0.15\n",
        "X3 XR VBASE VSSA VSSA sky130_fd_pr__nfet_01v8_lvt ad=1.5 w=9.38 l=0.15\n"
        "X4 VSSA VBASE XR VSSA sky130_fd_pr__nfet_01v8_lvt ad=1.5 w=9.38 l=0.15\n"
        "X5 VBASE RD VDDA sky130_fd_pr__res_high_po_0p35 l=3\n")
    opened = open_loop(extracted)
    print(opened)
    assert "X3 XR VGATE VSSA VSSA" in opened and "X4 VSSA VGATE XR VSSA" in opened
    assert "X5 VBASE RD VDDA" in opened and "XMrsf VDDA RD VBASE VBASE" in opened


def test_read_injection(tmp_path):
    path = tmp_path / "injection.txt"
    rows = [f"{f:e} 2.0 {f:e} -1.0 {f:e} 3.0 {f:e} 0.5" for f in (1e3, 1e4, 1e5)]
    path.write_text("\n".join(rows) + "\n")
    freq, tv, ti = read_injection(path)
    assert list(freq) == [1e3, 1e4, 1e5]
    assert tv[0] == 2 - 1j and ti[0] == 3 + 0.5j


def test_read_injection_fails_on_bad_files(tmp_path):
    with pytest.raises(ValueError):
        read_injection(tmp_path / "missing.txt")
    with pytest.raises(ValueError):
        read_injection(CASES / "wrdata_two_vectors.txt")
    with pytest.raises(ValueError):
        read_injection(CASES / "wrdata_text_field.txt")
    with pytest.raises(ValueError):
        read_injection(CASES / "wrdata_empty.txt")

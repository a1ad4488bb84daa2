"""Net capacitances read from extracted netlists of known content."""

from pathlib import Path

import pytest

from dobtoa import capacitance
from dobtoa.capacitance import NetlistError

CASES = Path(__file__).resolve().parent / "cases"

# totals of caps_disc_front.spice, by hand
KNOWN_FF = {"xp_ff": 8.0, "xn_ff": 8.625, "inp_ff": 10.0, "inn_ff": 10.5}


def case(name):
    return (CASES / name).read_text()


# figures of a known netlist

def test_known_netlist_gives_each_total():
    figures = capacitance.pair_figures(case("caps_disc_front.spice"))
    assert figures.keys() == KNOWN_FF.keys()
    for name, value in KNOWN_FF.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


def test_coupling_counts_on_both_nets_once():
    totals = capacitance.net_capacitances(case("caps_disc_front.spice"), "disc_front")
    assert totals["tail"] * 1e15 == pytest.approx(13.5, abs=1e-9)
    assert totals["outp"] * 1e15 == pytest.approx(1.25, abs=1e-9)


def test_other_cells_are_left_out():
    totals = capacitance.net_capacitances(case("caps_disc_front.spice"), "preamp")
    assert totals["xp"] * 1e15 == pytest.approx(9.0, abs=1e-9)
    assert "xn" not in totals


def test_names_are_matched_in_any_case():
    text = case("caps_disc_front.spice").replace(" xp ", " XP ").replace("INP", "inp")
    figures = capacitance.pair_figures(text)
    assert figures == pytest.approx(KNOWN_FF, abs=1e-9)


@pytest.mark.parametrize("text, farads", [
    ("8.0879e-16", 8.0879e-16),
    ("6f", 6e-15),
    ("1.5fF", 1.5e-15),
    ("2p", 2e-12),
    (".5n", 0.5e-9),
    ("3meg", 3e6),
])
def test_spice_values(text, farads):
    assert capacitance.spice_value(text) == pytest.approx(farads, rel=1e-12)


def test_value_given_as_parameter():
    text = case("caps_disc_front.spice").replace("Cw6 INP tail 6f", "Cw6 INP tail c=6f")
    assert capacitance.pair_figures(text)["inp_ff"] == pytest.approx(10.0, abs=1e-9)


# inputs that must fail

def test_garbled_value_fails():
    with pytest.raises(NetlistError, match="not a capacitance"):
        capacitance.pair_figures(case("caps_garbled.spice"))


def test_schematic_netlist_fails():
    with pytest.raises(NetlistError, match="carries no capacitance"):
        capacitance.pair_figures(case("caps_schematic.spice"))


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        capacitance.pair_figures(case("caps_disc_front.spice"), "disc_back")


def test_cut_netlist_fails():
    text = case("caps_disc_front.spice")
    with pytest.raises(NetlistError, match="no .ends"):
        capacitance.pair_figures(text[:text.index("Cw8")])


def test_capacitor_without_value_fails():
    text = case("caps_disc_front.spice").replace("Cw6 INP tail 6f", "Cw6 INP tail")
    with pytest.raises(NetlistError, match="no value"):
        capacitance.pair_figures(text)


def test_negative_capacitance_fails():
    text = case("caps_disc_front.spice").replace("Cw6 INP tail 6f", "Cw6 INP tail -6f")
    with pytest.raises(NetlistError, match="negative"):
        capacitance.pair_figures(text)


# the bench command

def test_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(case("caps_disc_front.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr("sys.argv", ["capacitance", "disc_front"])
    capacitance.main()
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert figures == pytest.approx(KNOWN_FF, abs=1e-4)


@pytest.mark.parametrize("content", [None, "", "* nothing here\n"])
def test_command_fails_without_a_netlist(tmp_path, monkeypatch, content):
    netlist = tmp_path / "cells.spice"
    if content is not None:
        netlist.write_text(content)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr("sys.argv", ["capacitance", "disc_front"])
    with pytest.raises(SystemExit) as exit_info:
        capacitance.main()
    assert exit_info.value.code not in (0, None)


def test_command_fails_without_its_variable(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        capacitance.main()
    assert exit_info.value.code not in (0, None)

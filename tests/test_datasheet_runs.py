"""Parsing and arithmetic of the datasheet runs."""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

SOURCE = pathlib.Path(__file__).resolve().parents[1] / "doc" / "datasheet_runs.py"
spec = importlib.util.spec_from_file_location("datasheet_runs", SOURCE)
runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runs)

MIN = "m.xch.xpa.xmin.msky130_fd_pr__nfet_01v8_lvt"
LOAD = "m.xch.xpa.xmload.msky130_fd_pr__pfet_01v8"
RF = "r.xch.xpa.xrf.rbody"


def noise_print(input_uv=300.0, load_uv=400.0, rf_uv=120.0, total_uv=None, extra=""):
    """A 'print all' of a noise2 plot with three devices and their noise sources."""
    if total_uv is None:
        total_uv = math.sqrt(input_uv ** 2 + load_uv ** 2 + rf_uv ** 2)
    return "\n".join([
        "inoise_total = 3.1e-05",
        f"onoise_total = {total_uv * 1e-6:.10e}",
        f"onoise_total.{MIN} = {input_uv * 1e-6:.10e}",
        f"onoise_total.{MIN}.id = {input_uv * 0.99e-6:.10e}",
        f"onoise_total.{MIN}.1overf = 1.0e-06",
        f"onoise_total.{LOAD} = {load_uv * 1e-6:.10e}",
        f"onoise_total.{LOAD}.rs = 2.0e-06",
        f"onoise_total_{RF} = {rf_uv * 1e-6:.10e}",
        f"onoise_total_{RF}_thermal = {rf_uv * 1e-6:.10e}",
        f"onoise_total_{RF}_1overf = 0.0000000000e+00",
        extra,
    ]) + "\n"


def test_reads_device_totals():
    print("reading three devices and their noise sources")
    total, devices = runs.noise_totals(noise_print())
    assert total == pytest.approx(math.sqrt(300 ** 2 + 400 ** 2 + 120 ** 2) * 1e-6)
    assert devices == pytest.approx({MIN: 300e-6, LOAD: 400e-6, RF: 120e-6})


@pytest.mark.parametrize("text", [
    noise_print(total_uv=1000.0),
    noise_print().replace("onoise_total = ", "onoise_totl = "),
    noise_print(extra="onoise_total.m.xch.xpa.xmsf.msky130_fd_pr__nfet_01v8_lvt = fast"),
    noise_print(extra="onoise_total_r.xch.xpa.xrf.rhead = nan"),
    "",
])
def test_garbled_or_incomplete_noise_print_fails(text):
    print(f"reading a broken print of {len(text)} characters")
    with pytest.raises(ValueError):
        runs.noise_totals(text)


def test_a_lost_device_line_fails():
    text = "\n".join(line for line in noise_print().splitlines() if not line.endswith(f"{LOAD} = 4.0000000000e-04"))
    print("reading a print without the load's total")
    with pytest.raises(ValueError):
        runs.noise_totals(text)


@pytest.mark.parametrize("device, path", [
    (MIN, "xch.xpa.xmin"),
    (RF, "xch.xpa.xrf"),
    ("m.xpr1.msky130_fd_pr__pfet_01v8", "xpr1"),
    ("rcal_en", "rcal_en"),
])
def test_instance_paths(device, path):
    print(f"{device} is placed at {path}")
    assert runs.instance_path(device) == path


def test_groups_add_in_power():
    devices = {
        "m.xch.xpa.xmsf.msky130_fd_pr__nfet_01v8_lvt": 3e-6,
        "m.xch.xpa.xmsink.msky130_fd_pr__nfet_01v8": 4e-6,
        MIN: 10e-6,
        "m.xch.xpa.xminor.msky130_fd_pr__nfet_01v8": 1e-6,
        "m.xch.xdf.xa1.msky130_fd_pr__pfet_01v8_lvt": 2e-6,
        "rt0": 1e-6,
    }
    groups = (("input device", ("xch.xpa.xmin",)), ("follower", ("xch.xpa.xmsf", "xch.xpa.xmsink")),
              ("other", ("xch.xpa.xminor",)))
    print("grouping the follower and its sink, the input device and the rest")
    power = runs.group_noise(devices, groups=groups, apart=("xch.xdf",), rest="rest")
    assert power["follower"] == pytest.approx(25e-12)
    assert power["input device"] == pytest.approx(100e-12)
    assert power["other"] == pytest.approx(1e-12)
    assert power["rest"] == pytest.approx(5e-12)


def test_a_channel_device_outside_every_group_fails():
    print("grouping a channel device that no group names")
    with pytest.raises(ValueError):
        runs.group_noise({"m.xch.xnew.xm1.msky130_fd_pr__nfet_01v8": 1e-6})


def test_silent_poly_resistor_is_named():
    devices = {RF: 0.0, "r.xch.xdac.xrth.rbody": 4e-5, "r.xch.xdac.xrth.rhead": 0.0}
    print("finding a poly resistor body without noise")
    assert runs.resistors_silent(devices) == [RF]


def spectrum(en, capacitance, parallel, start=1e6, stop=5e9):
    frequency = np.logspace(math.log10(start), math.log10(stop), 80)
    return frequency, np.sqrt(parallel ** 2 + (2 * math.pi * frequency * capacitance * en) ** 2)


@pytest.mark.parametrize("en", [1.5e-9, 3.0e-9])
def test_series_density_of_a_known_spectrum(en):
    frequency, noise = spectrum(en, 4.3e-12, 1.3e-12)
    print(f"fitting a spectrum of {en * 1e9:.1f} nV/rtHz in series and 1.3 pA/rtHz in parallel")
    fitted, parallel = runs.series_density(frequency, noise, 4.3e-12)
    assert fitted == pytest.approx(en, rel=1e-3)
    assert parallel == pytest.approx(1.3e-12, rel=1e-2)


def test_series_density_scales_with_capacitance():
    frequency, noise = spectrum(2e-9, 4e-12, 1e-12)
    print("fitting with half the capacitance doubles e_n")
    assert runs.series_density(frequency, noise, 2e-12)[0] == pytest.approx(4e-9, rel=1e-3)


@pytest.mark.parametrize("change", ["band", "nan", "capacitance", "flat"])
def test_series_density_refuses_bad_input(change):
    frequency, noise = spectrum(2e-9, 4e-12, 1e-12)
    capacitance = 4e-12
    if change == "band":
        frequency = frequency / 1e4
    elif change == "nan":
        noise[40] = float("nan")
    elif change == "capacitance":
        capacitance = 0.0
    else:
        noise = np.full_like(noise, 1e-12) * (1 - 1e-3 * np.log(frequency))
    print(f"fitting a spectrum with a bad {change}")
    with pytest.raises(ValueError):
        runs.series_density(frequency, noise, capacitance)


def test_jitter_formula_known_values():
    print("formula at 1 nV/rtHz, 4 pF, 10 fC, tr 1 ns")
    assert runs.jitter_formula(1e-9, 4e-12, 10e-15, 1e-9, 0.0) == pytest.approx(4e-7 * math.sqrt(5e-10))
    assert runs.jitter_formula(1e-9, 4e-12, 10e-15, 1e-9, 1e-9) == pytest.approx(4e-7 * math.sqrt(1e-9))
    assert runs.jitter_formula(1e-9, 4e-12, 4e-15, 1e-9, 1e-9) == pytest.approx(1e-6 * math.sqrt(1e-9))


def test_jitter_formula_tells_rise_from_drift():
    print("swapping tr and td changes the result")
    slow_drift = runs.jitter_formula(1e-9, 4e-12, 10e-15, 0.5e-9, 1e-9)
    slow_rise = runs.jitter_formula(1e-9, 4e-12, 10e-15, 1e-9, 0.5e-9)
    assert slow_drift == pytest.approx(4e-7 * math.sqrt(1.25e-9))
    assert slow_rise == pytest.approx(4e-7 * math.sqrt(6.25e-10))


@pytest.mark.parametrize("args", [(0.0, 4e-12, 1e-14, 1e-9, 0.5e-9), (1e-9, 4e-12, 1e-14, 0.0, 0.5e-9),
                                  (1e-9, 4e-12, 1e-14, 1e-9, -1e-9)])
def test_jitter_formula_refuses_bad_input(args):
    print(f"formula with {args}")
    with pytest.raises(ValueError):
        runs.jitter_formula(*args)


NETLIST = """* test channel
.subckt channel IN OUT VDDA VSSA
Xa IN MID VDDA VSSA amp
Xb MID OUT
+ VDDA VSSA amp2
Cw MID VDDA 5f
.ends channel
"""


def test_split_supply_gives_each_block_its_source():
    print("splitting the supply of two blocks, one written over two lines")
    text = runs.split_supply(NETLIST, blocks=("amp", "amp2"))
    lines = text.splitlines()
    assert "Xa IN MID VDDA_amp VSSA amp" in lines
    assert "Xb MID OUT VDDA_amp2 VSSA amp2" in lines
    assert "Vsup_amp VDDA VDDA_amp 0" in lines
    assert "Vsup_amp2 VDDA VDDA_amp2 0" in lines
    assert "Cw MID VDDA 5f" in lines
    assert lines.index("Vsup_amp2 VDDA VDDA_amp2 0") < lines.index(".ends channel")


@pytest.mark.parametrize("text, blocks", [
    (NETLIST, ("amp", "amp2", "amp3")),
    (NETLIST.replace("Xa IN MID VDDA VSSA amp", "Xa IN MID VSSA amp"), ("amp", "amp2")),
    (NETLIST.replace("Xa IN MID VDDA VSSA amp", "Xa IN MID VDDA VDDA amp"), ("amp", "amp2")),
    (NETLIST.replace(".subckt channel", ".subckt other"), ("amp",)),
])
def test_split_supply_refuses_a_missing_block_or_pin(text, blocks):
    print(f"splitting {blocks}")
    with pytest.raises(ValueError):
        runs.split_supply(text, blocks=blocks)


def hit_wave(edges, stop=30e-9, vdd=1.8):
    t = np.linspace(0, stop, 3001)
    hit = np.zeros_like(t)
    for rise, fall in edges:
        hit[(t >= rise) & (t < fall)] = vdd
    return t, hit


def test_tot_width_of_one_pulse():
    t, hit = hit_wave([(11e-9, 18.5e-9)])
    print("one HIT pulse of 7.5 ns")
    assert runs.tot_width(t, hit, 1.8) == pytest.approx(7.5, abs=0.02)


@pytest.mark.parametrize("edges", [[], [(11e-9, 13e-9), (14e-9, 18e-9)], [(11e-9, 40e-9)], [(0.0, 5e-9)]])
def test_tot_width_refuses_no_clean_pulse(edges):
    t, hit = hit_wave(edges)
    print(f"HIT with edges {edges}")
    with pytest.raises(ValueError):
        runs.tot_width(t, hit, 1.8)


def ramp(charge, gain=6e-3, base=0.64, start=2e-9, rise=1e-9):
    """PA_OUT rising linearly by gain x charge over rise, then flat."""
    t = np.arange(0, 8e-9, 2e-12)
    return t, base + gain * charge * np.clip((t - start) / rise, 0, 1)


def test_slope_jitter_of_linear_edges():
    waves = {10.0: ramp(10.0), 4.0: ramp(4.0), 40.0: ramp(40.0)}
    print("linear edges of 4, 10 and 40 fC with 1 mV of noise")
    gain, jitter = runs.slope_jitter(waves, 1e-3)
    assert gain == pytest.approx(6e-3, rel=1e-6)
    assert jitter[10.0] == pytest.approx(1e-3 / (60e-3 / 1e-9), rel=1e-3)
    assert jitter[4.0] == pytest.approx(1e-3 / (24e-3 / 1e-9), rel=1e-3)
    assert jitter[40.0] == pytest.approx(1e-3 / (240e-3 / 1e-9), rel=1e-3)


@pytest.mark.parametrize("waves", [{4.0: ramp(4.0)}, {10.0: ramp(10.0), 1.0: ramp(1.0)},
                                   {10.0: ramp(10.0, gain=-6e-3)}])
def test_slope_jitter_refuses_bad_runs(waves):
    print(f"jitter from runs at {sorted(waves)} fC")
    with pytest.raises(ValueError):
        runs.slope_jitter(waves, 1e-3)


def test_trim_thresholds_from_a_sample_log():
    text = "trim: code 16 threshold 2.206 fC\ntrim_code = 15\ntrimmed_fc = 1.9905\nuntrimmed_fc = 2.2062\n"
    print("reading one trim sample")
    assert runs.trim_thresholds(text) == (2.2062, 1.9905)


@pytest.mark.parametrize("text", ["trimmed_fc = 1.99\n", "trimmed_fc = 1.99\nuntrimmed_fc = high\n",
                                  "trimmed_fc = nan\nuntrimmed_fc = 2.2\n"])
def test_trim_thresholds_refuse_a_broken_log(text):
    print(f"reading {text!r}")
    with pytest.raises(ValueError):
        runs.trim_thresholds(text)


def test_power_table_sums_the_blocks(tmp_path):
    results = {"power": {"blocks_ma": {"preamp": 0.9, "disc_front": 0.4, "injector": 1e-8},
                         "total_ma": 1.3, "supply_v": 1.8, "bench_ma": 1.31, "bench_mw": 2.36}}
    path = tmp_path / "power.md"
    print("writing a power table of three blocks")
    runs.write_power(results, path)
    text = path.read_text()
    assert text.startswith("<!-- generated by doc/datasheet_runs.py")
    assert "| preamp | 900.0 | 1.620 | 69.2 |" in text
    assert "| injector | below 0.1 | 0.000 | 0.0 |" in text
    assert "| sum of the blocks | 1300.0 | 2.340 | 100.0 |" in text

"""Model bench: block runs, fit, and the model against the whole channel."""

import dataclasses
import json
import os
import pathlib
import sys

import numpy as np

from dobtoa import model
from dobtoa.measure import crossing, read_table, slope_at
from dobtoa.ngspice import SimulationError, Simulator, pad_deck, parse_values
from dobtoa.trim import WINDOW_NS

CHARGES_FC = (4.0, 10.0, 50.0)
WALK_GRID_FC = np.geomspace(4.0, 50.0, 25)
LARGE_FC = 100.0
PAD_START = 2e-9
OVERDRIVES = (0.3, 0.6, 1.2, 2.5, 5.0, 10.0, 24.0)
PULSE_PERIOD = 25e-9
SEARCH_WINDOW = WINDOW_NS * 1e-9
ACCURACY = ".option reltol=1e-4"

DISC_DECK = """dobtoa model: discriminator alone, driven with preamp pulses
.include {header}
.include {netlist}
.include {root}/circuits/bias.spice
.include {root}/circuits/trim_dac.spice
.include {root}/circuits/disc_front.spice
.include {root}/circuits/disc_back.spice

.include {root}/benches/supplies.spice

.include {root}/benches/pins.spice

* bias and threshold as in the channel
Xbias iref en_bias en_pa en_disc vbp_pa vbpb_pa vbn_pa vcas vbp_disc vdda 0 bias
Xdac trim4 trim3 trim2 trim1 trim0 vref vbp_pa vbpb_pa vbn_pa vcas vdda 0 trim_dac

* discriminator with the channel's wire loads
Xdf pa_out vref df_p df_n vbp_disc vdda 0 disc_front
Xdb df_p df_n hit en_disc hit_en vbp_disc vdda 0 disc_back
Cw_ref vref 0 25f
Cw_dfp df_p 0 5f
Cw_dfn df_n 0 5f
Cw_hit hit 0 20f

* preamp pulses from the model
* The pulses already carry the discriminator's load on PA_OUT, so the source
* is stiff to avoid filtering them twice.
Vin src 0 dc {base} ac 1 pwl({points})
Rin src pa_out 10

.end
"""

DEVICE_DECK = """dobtoa model: replica device figures on the schematics
.include {header}
.include {root}/circuits/preamp.spice
.include {root}/circuits/bias.spice
.include {root}/circuits/trim_dac.spice
.include {root}/circuits/injector.spice
.include {root}/circuits/disc_front.spice
.include {root}/circuits/disc_back.spice
.include {root}/circuits/channel.spice

.include {root}/benches/supplies.spice

.include {root}/benches/harness.spice

Cpad in 0 4p

.end
"""

REPLICA_DEVICES = {
    "input": "m.xch.xdac.xmrep.msky130_fd_pr__nfet_01v8_lvt",
    "load": "m.xch.xdac.xmrload.msky130_fd_pr__pfet_01v8",
    "bleed": "m.xch.xdac.xmrbleed.msky130_fd_pr__pfet_01v8",
    "unit": "m.xch.xdac.xmup0.msky130_fd_pr__pfet_01v8",
}


def log(text):
    print(f"model: {text}", flush=True)


def largest_gap(modelled, simulated):
    """Largest |model - transistors| over charges that both give, either sign."""
    if not modelled or set(modelled) != set(simulated):
        raise ValueError("model and transistor runs cover different charges")
    gaps = [abs(modelled[charge] - simulated[charge]) for charge in modelled]
    if not all(np.isfinite(gaps)):
        raise ValueError("non-finite time of arrival")
    return max(gaps)


def pad_charges(threshold, peak_per_charge):
    """Charges whose peaks lie at the chosen overdrives above the threshold."""
    return [threshold * (1 + ratio) / peak_per_charge for ratio in OVERDRIVES]


def pwl_points(pulses, base, period, first):
    """PWL text of the pulses one period apart, fine on the edge and coarse on the tail."""
    points = [(0.0, base)]
    for index, (t, v) in enumerate(pulses):
        offset = first + index * period - t[0]
        fine = t < t[0] + 8e-9
        keep = np.zeros(len(t), dtype=bool)
        keep[fine] = (np.arange(len(t))[fine] % 10) == 0
        keep[::100] = True
        keep &= t < t[0] + period - 1e-9
        points += [(time + offset, base + value) for time, value in zip(t[keep], v[keep])]
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def device_figures(workdir, header, root):
    """gm and drain current of the replica's devices, from an operating point of the schematics.

    The drawn cells are extracted finger by finger under other names, so the figures that
    refer the replica's current errors to its gate come from the schematic channel.
    """
    deck = workdir / "devices.sp"
    deck.write_text(DEVICE_DECK.format(header=header, root=root))
    names = [f"{kind}_{name}" for name in REPLICA_DEVICES for kind in ("gm", "id")]
    with Simulator(str(deck), cwd=workdir) as simulator:
        text = simulator.command(
            "op",
            *[f"let gm_{name} = @{device}[gm]" for name, device in REPLICA_DEVICES.items()],
            *[f"let id_{name} = abs(@{device}[id])" for name, device in REPLICA_DEVICES.items()],
            "print " + " ".join(names))
    return parse_values(text, names)


def simulate_preamp(simulator, workdir, vdd):
    """Operating point, AC, noise and a large pulse of the preamp in the channel."""
    values = {}
    text = simulator.command("op", "let base = v(xch.pa_out)", "let vref = v(xch.vref)", "print base vref")
    values.update(parse_values(text, ["base", "vref"]))

    # one trim code up, for the step
    text = simulator.command(f"alter vt0 dc = {vdd:.4f}", "op", "let vref_up = v(xch.vref)", "print vref_up",
                             "alter vt0 dc = 0")
    values["lsb"] = parse_values(text, ["vref_up"])["vref_up"] - values["vref"]

    log("AC response at PA_OUT")
    simulator.command("ac dec 40 100k 5g", "wrdata ac.txt v(xch.pa_out)", "destroy all")
    table = np.loadtxt(workdir / "ac.txt")
    if table.ndim != 2 or table.shape[1] != 3:
        raise ValueError("ac.txt: expected frequency, real and imaginary columns")

    log(".noise at PA_OUT - VREF, 1 kHz to 10 GHz")
    text = simulator.command(
        "noise v(xch.pa_out, xch.vref) ipad dec 20 1k 10G",
        "setplot noise2", "let noise_rms = onoise_total", "print noise_rms", "destroy all")
    values.update(parse_values(text, ["noise_rms"]))

    log(f"{LARGE_FC:g} fC pulse for the swing limit")
    simulator.command(
        ".option method=gear", ACCURACY,
        f"alterparam qpad={LARGE_FC}f", "reset", "save xch.pa_out",
        "tran 10p 30n", "wrdata large.txt v(xch.pa_out)", "destroy all")
    t, wave = read_table(workdir / "large.txt", ["pa_out"])
    values["swing"] = float(wave["pa_out"].max() - values["base"])
    return values, table[:, 0], table[:, 1] + 1j * table[:, 2]


def simulate_channel(simulator, workdir, vdd, threshold, charges):
    """Time of arrival and PA_OUT slope at the threshold of the whole channel."""
    results = {}
    for charge in charges:
        log(f"whole channel at {charge:g} fC")
        simulator.command(
            ACCURACY, f"alterparam qpad={charge}f", "reset", "save xch.pa_out hit",
            f"tran 5p {PAD_START + 5e-9:g}", "wrdata channel.txt v(xch.pa_out) v(hit)", "destroy all")
        t, waves = read_table(workdir / "channel.txt", ["pa_out", "hit"])
        base = waves["pa_out"][t < PAD_START].mean()
        arrival = crossing(t, waves["hit"], 0.5 * vdd, "rise") - PAD_START
        slope = slope_at(t, waves["pa_out"] - base, threshold, "rise")
        results[charge] = (arrival, slope)
    return results


def simulate_discriminator(workdir, header, netlist, root, base, vref, vdd, pulses):
    """Front gain and delays from VREF crossings of the discriminator alone.

    The discriminator's own systematic offset stays inside its delays, and
    its random offset is in the threshold spread.
    """
    deck = workdir / "disc.sp"
    first = 10e-9
    deck.write_text(DISC_DECK.format(header=header, netlist=netlist, root=root, base=base,
                                     points=pwl_points(pulses, base, PULSE_PERIOD, first)))
    with Simulator(str(deck), cwd=workdir, timeout=1200) as simulator:
        log("discriminator front gain, AC at 1 MHz")
        text = simulator.command("ac lin 1 1meg 1meg",
                                 "let front_gain = mag(v(df_p) - v(df_n))", "print front_gain",
                                 "destroy all")
        front_gain = parse_values(text, ["front_gain"])["front_gain"]

        log(f"discriminator with {len(pulses)} pulses")
        simulator.command("save pa_out hit vref",
                          f"tran 10p {first + len(pulses) * PULSE_PERIOD:g}",
                          "wrdata disc.txt v(pa_out) v(hit) v(vref)", "destroy all")
        (workdir / "disc.log").write_text("".join(simulator.log))
    t, waves = read_table(workdir / "disc.txt", ["pa_out", "hit", "vref"])
    vref = float(np.mean(waves["vref"][t < first]))

    # time HIT's edges on each pulse's own time axis
    rises, falls = [], []
    for index, (pulse_t, _) in enumerate(pulses):
        start = first + index * PULSE_PERIOD
        window = (t > start) & (t < start + PULSE_PERIOD - 1e-9)
        shift = start - pulse_t[0]
        rises.append(crossing(t[window], waves["hit"][window], 0.5 * vdd, "rise") - shift)
        falls.append(crossing(t[window], waves["hit"][window], 0.5 * vdd, "fall") - shift)
    return front_gain, vref, np.array(rises), np.array(falls)


def spread_terms(values, front_gain):
    """Offset terms at PA_OUT from the kit's mismatch figures and the drawn device areas."""
    gm_in = values["gm_input"]
    pair = model.pair_offset
    return {
        # preamp input against its 3/8 replica
        "input_vs_replica": np.hypot(model.PELGROM["nfet_01v8_lvt"] / np.sqrt(150 * 0.15),
                                     model.PELGROM["nfet_01v8_lvt"] / np.sqrt(56.25 * 0.15)),
        "load_currents": values["gm_load"] / gm_in * np.hypot(
            model.PELGROM["pfet_01v8"] / np.sqrt(140 * 0.25),
            model.PELGROM["pfet_01v8"] / np.sqrt(52.5 * 0.25)),
        "bleed_currents": values["gm_bleed"] / gm_in * np.hypot(
            model.PELGROM["pfet_01v8"] / np.sqrt(80 * 0.5),
            model.PELGROM["pfet_01v8"] / np.sqrt(30 * 0.5)),
        # disc_front: two 57.2 x 0.35 lvt fingers a side, sinks taken at a gm ratio of one
        "disc_pair": pair("pfet_01v8_lvt", 57.2, 0.35, count=2),
        "disc_sinks": pair("nfet_01v8", 48, 1),
        "stage2": pair("nfet_01v8", 4, 0.15) / front_gain,
        # ten and a half 1 x 4 units through Rth at code 16
        "dac_units": (values["vref"] - values["base"]) * values["gm_unit"] / values["id_unit"]
        * model.PELGROM["pfet_01v8"] / np.sqrt(4) / np.sqrt(10.5),
    }


def channel_from_record(record):
    """The model of one corner from the model.json of its bench run."""
    preamp = model.Transimpedance(np.array(record["num"]), np.array(record["den"]))
    return model.Channel(preamp, record["threshold"], model.DelayLaw(*record["rise_law"]),
                         model.FallLaw(*record["fall_law"]), record["noise"],
                         model.Saturation(record["swing"], record["feedback"]))


def bench(workdir, header, netlist, root, vdd):
    deck = workdir / "preamp.sp"
    deck.write_text(pad_deck("dobtoa model: preamp in its place in the channel", header, netlist, root,
                             start_ns=PAD_START * 1e9, options=".option sparse", ac=True))

    # preamp block runs
    with Simulator(str(deck), cwd=workdir, timeout=1200) as simulator:
        values, freq, response = simulate_preamp(simulator, workdir, vdd)
        preamp_log = list(simulator.log)
    values.update(device_figures(workdir, header, root))
    preamp = model.fit_transimpedance(freq, response)
    log(f"transimpedance fit within {100 * model.fit_error(preamp, freq, response):.1f} % to 5 GHz")
    saturation = model.Saturation(values["swing"], preamp.dc)
    threshold = values["vref"] - values["base"]

    # discriminator block runs on the model's pulses
    rough = model.Channel(preamp, threshold, None, None, values["noise_rms"], saturation)
    _, unit = rough.pulse(1e-15)
    peak_per_charge = unit.max() / 1e-15
    pulses = []
    for charge in pad_charges(threshold, peak_per_charge):
        t, v = rough.pulse(charge)
        window = t >= PAD_START - 0.5e-9
        pulses.append((t[window], v[window]))
    front_gain, disc_vref, rises, falls = simulate_discriminator(
        workdir, header, netlist, root, values["base"], values["vref"], vdd, pulses)
    log(f"VREF {values['vref']:.5f} V in the channel, {disc_vref:.5f} V beside the discriminator alone")

    # fit both edges of the discriminator
    overdrive = np.array([v.max() for _, v in pulses]) - threshold
    rise_delays = rises - np.array([crossing(t, v, threshold, "rise") for t, v in pulses])
    rise_law = model.fit_delay_law(overdrive, rise_delays)
    law_error = np.max(np.abs(rise_law(overdrive) - rise_delays))
    log(f"delay law t_inf {rise_law.t_inf * 1e12:.1f} ps, a {rise_law.a:.3g}, p {rise_law.p:.3f}, "
        f"within {law_error * 1e12:.1f} ps of the block points")
    fall_law = model.fit_fall_law(pulses, threshold, falls)
    fall_error = np.max(np.abs([fall_law.time(t, v, threshold) - fall
                                for (t, v), fall in zip(pulses, falls)]))
    log(f"hysteresis {fall_law.hysteresis * 1e3:.2f} mV, fall delay {fall_law.delay * 1e12:.0f} ps "
        f"and {fall_law.recovery * 1e12:.0f} ps per e-fold of overdrive, "
        f"within {fall_error * 1e12:.0f} ps of the block points")
    channel = model.Channel(preamp, threshold, rise_law, fall_law, values["noise_rms"], saturation)

    # whole channel at the compared charges
    with Simulator(str(deck), cwd=workdir, timeout=1200) as simulator:
        transistors = simulate_channel(simulator, workdir, vdd, threshold, CHARGES_FC)
        (workdir / "ngspice.log").write_text("".join(preamp_log + simulator.log))

    # model against transistors
    modelled = {}
    for charge in CHARGES_FC:
        arrival, width, slope = channel.hit(charge * 1e-15)
        measured, measured_slope = transistors[charge]
        modelled[charge] = arrival
        tag = f"{charge:g}fc"
        print(f"model_arrival_{tag}_ns = {arrival * 1e9:.4f}")
        print(f"channel_arrival_{tag}_ns = {measured * 1e9:.4f}")
        print(f"model_tot_{tag}_ns = {width * 1e9:.3f}")
        if charge <= 10:
            print(f"model_jitter_{tag}_ps = {values['noise_rms'] / slope * 1e12:.2f}")
            print(f"channel_jitter_{tag}_ps = {values['noise_rms'] / measured_slope * 1e12:.2f}")

    # walk and its correction from time over threshold
    grid = [channel.hit(charge * 1e-15) for charge in WALK_GRID_FC]
    arrivals = np.array([arrival for arrival, _, _ in grid])
    widths = np.array([width for _, width, _ in grid])
    coefficients, residual = model.walk_correction(widths, arrivals)

    # threshold and step as the discriminator applies them, and the spread at that gain
    effective = channel.effective_threshold(SEARCH_WINDOW)
    step = dataclasses.replace(channel, threshold=threshold + values["lsb"]).effective_threshold(SEARCH_WINDOW) - effective
    effective_gain = values["lsb"] / step
    terms = spread_terms(values, front_gain)
    spread = model.threshold_spread(terms, effective_gain)

    (workdir / "model.json").write_text(json.dumps({
        "num": list(preamp.num), "den": list(preamp.den), "threshold": threshold,
        "rise_law": [rise_law.t_inf, rise_law.a, rise_law.p],
        "fall_law": [fall_law.hysteresis, fall_law.delay, fall_law.recovery],
        "noise": values["noise_rms"], "swing": values["swing"], "feedback": preamp.dc,
        "gain": peak_per_charge, "spread_terms": terms, "correction": list(coefficients),
        "channel_arrival": {str(charge): transistors[charge][0] for charge in CHARGES_FC}}, indent=1))

    print(f"gain_mv_fc = {peak_per_charge * 1e-12:.3f}")
    print(f"threshold_fc = {threshold / peak_per_charge * 1e15:.3f}")
    print(f"threshold_16_fc = {effective * 1e15:.3f}")
    print(f"step_fc = {step * 1e15:.4f}")
    print(f"effective_gain_mv_fc = {effective_gain * 1e-12:.3f}")
    print(f"swing_v = {values['swing']:.3f}")
    print(f"walk_ps = {(arrivals.max() - arrivals.min()) * 1e12:.1f}")
    print(f"threshold_spread_fc = {spread * 1e15:.3f}")
    print(f"walk_residual_ps = {residual * 1e12:.2f}")
    gap = largest_gap(modelled, {charge: transistors[charge][0] for charge in CHARGES_FC})
    print(f"crossing_error_ps = {gap * 1e12:.2f}")


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"model: missing {' '.join(missing)}")
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}")
    try:
        bench(pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
              os.environ["SIGNOFF_NETLIST"], pathlib.Path.cwd(), float(os.environ["SIGNOFF_VDD"]))
    except (SimulationError, ValueError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()

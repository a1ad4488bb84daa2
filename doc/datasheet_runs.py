"""Datasheet runs: noise contributors, jitter trade, power by block and the sweeps behind the plots."""

import argparse
import hashlib
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from dobtoa.measure import read_table  # noqa: E402
from dobtoa.ngspice import SimulationError, parse_values  # noqa: E402
from dobtoa.posts import clean_width  # noqa: E402

OUT = pathlib.Path("build/datasheet")
SWEEP_CONFIG = pathlib.Path("benches/sweep.toml")
CHANNEL_CONFIG = pathlib.Path("signoff/channel.toml")
EXTRACTED_CONFIG = OUT / "extracted.toml"
SPLIT_CHANNEL = OUT / "channel_blocks.spice"
RESULTS = OUT / "results.json"
CORNERS = ("typical", "slow_cold", "fast_hot")
BLOCKS = ("preamp", "disc_front", "disc_back", "trim_dac", "bias", "injector")
SHARED_INPUTS = ("circuits/*.spice", "benches/*.spice", "layout/*.tcl", "dobtoa/trim.py", "dobtoa/ngspice.py")
TIMEOUT_S = 3600
JOBS = 2
TRIM_SAMPLES = 16

TOT_CHARGES_FC = (3, 4, 6, 10, 20, 35, 50, 70)
TOT_LARGE_FC = (100,)
SLOPE_CHARGES_FC = (10, 3, 4, 5, 7, 15, 20, 30, 50)
THRESHOLD_FC = 2.0
REFERENCE_FC = 10.0
DRIFT_NS = 0.5
FIT_BAND_HZ = (20e6, 500e6)

# noise groups by instance path, first match wins
NOISE_GROUPS = (
    ("input device", ("xch.xpa.xmin",)),
    ("cascode", ("xch.xpa.xmcas",)),
    ("bleed source", ("xch.xpa.xmbleed",)),
    ("PMOS load", ("xch.xpa.xmload",)),
    ("feedback resistor Rf", ("xch.xpa.xrf",)),
    ("discharge diode", ("xch.xpa.xmdis",)),
    ("follower and its sink", ("xch.xpa.xmsf", "xch.xpa.xmsink")),
    ("bias lines", ("xch.xbias", "xpr1", "xpr2")),
    ("DAC and VREF", ("xch.xdac",)),
    ("injector", ("xch.xinj",)),
)
DISCRIMINATOR = ("xch.xdf", "xch.xdb")
REST = "rest (bench pins, discriminator kick-back)"
MOS_SOURCES = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")
RESISTOR_SOURCES = ("1overf", "thermal")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

TOT_DECK = """dobtoa tot sweep: HIT width against pad charge, {label}
.include $ROOT/circuits/channel.spice
{options}
.param qfc=10 tpad=10n

.include $ROOT/benches/supplies.spice

.include $ROOT/benches/harness.spice

* pad: 4 pF and a 500 ps drift current of area qfc leaving IN
Cpad in 0 4p
Ipad in 0 pwl(0 0 {{tpad}} 0 {{tpad+50p}} {{2*qfc*1e-15/550p}} {{tpad+550p}} 0)

* HIT drives one kit inverter
XLn hit_load hit 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp hit_load hit vsup vsup sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(hit)

* one pulse per transient
foreach q {charges}
  alterparam qfc = $q
  reset
  tran 20p 35n
  wrdata tot_{{$q}}.txt v(hit)
end
.endc
.end
"""

SLOPE_DECK = """dobtoa jitter sweep: .noise rms over the PA_OUT slope at the 2 fC level
.include $ROOT/circuits/channel.spice

* KLU gives wrong .noise results, so the sparse solver is named here
.option sparse

.param qfc=10 tpad=2n

.include $ROOT/benches/supplies.spice

.include $ROOT/benches/harness.spice

* pad: 4 pF and a 500 ps drift current of area qfc leaving IN
Cpad in 0 4p
Ipad in 0 dc 0 ac 1 pwl(0 0 {{tpad}} 0 {{tpad+10p}} {{2*qfc*1e-15/500p}} {{tpad+500p}} 0)

.control
set num_threads=1

* output noise between PA_OUT and VREF
noise v(xch.pa_out, xch.vref) ipad dec 20 1k 10G 1
setplot noise2
let noise_uv = onoise_total*1e6
echo "noise_uv = $&noise_uv"

* one pulse per transient, PA_OUT written for doc/datasheet_runs.py
save xch.pa_out
foreach q {charges}
  alterparam qfc = $q
  reset
  tran 2p 8n
  wrdata pa_{{$q}}.txt v(xch.pa_out)
end
.endc
.end
"""

EXTRA_BENCHES = """
# datasheet sweeps, written by doc/datasheet_runs.py
[[bench]]
name = "tot_sweep"
deck = "{out}/tot_sweep.sp"

[[bench]]
name = "tot_large"
deck = "{out}/tot_large.sp"

[[bench]]
name = "slope_sweep"
deck = "{out}/slope_sweep.sp"
"""


# parsing of ngspice and signoff output

def figures(text, names):
    """{name: float} from 'name = number' lines; the last one counts, and every name must be there."""
    try:
        found = parse_values(text, names)
    except SimulationError as error:
        raise ValueError(str(error)) from None
    for name, value in found.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value}")
    return found


def noise_totals(text):
    """Integrated output noise of every device in a 'print all' of an ngspice noise2 plot.

    Returns (total, {device: rms}) in volts. A device is an entry that names no
    single noise source of a device, and the devices must add up in power to
    the total within 1 %, so a misread name or a lost line fails.
    """
    entries = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith("onoise_total"):
            continue
        match = re.fullmatch(rf"onoise_total(\S*)\s*=\s*({NUMBER})", line)
        if not match:
            raise ValueError(f"line {number}: cannot read {line[:60]!r}")
        value = float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"line {number}: noise {value}")
        entries[match.group(1)] = value
    if "" not in entries:
        raise ValueError("no onoise_total")
    total = entries.pop("")

    devices = {}
    for name, value in entries.items():
        if name.startswith(".") and name.rsplit(".", 1)[-1] in MOS_SOURCES and name.count(".") > 2:
            continue
        if name.startswith("_") and name.rsplit("_", 1)[-1] in RESISTOR_SOURCES and "_" in name[1:]:
            continue
        devices[name[1:]] = value
    if not devices:
        raise ValueError("no device entries")
    added = math.sqrt(sum(value ** 2 for value in devices.values()))
    if total <= 0 or abs(added - total) > 0.01 * total:
        raise ValueError(f"devices add up to {added:.4g} V, the total is {total:.4g} V")
    return total, devices


def instance_path(device):
    """Instance path of a device entry: 'm.xch.xpa.xmin.msky130_x' gives 'xch.xpa.xmin', 'rcal' gives 'rcal'."""
    parts = device.split(".")
    if len(parts) == 1:
        return device
    if parts[0] == "m":
        return ".".join(parts[1:-1])
    return ".".join(parts[1:-1]) if len(parts) > 2 else parts[1]


def inside(path, prefixes):
    return any(path == prefix or path.startswith(prefix + ".") for prefix in prefixes)


def group_noise(devices, groups=NOISE_GROUPS, apart=DISCRIMINATOR, rest=REST):
    """Noise power (V2) per group, in the order of groups, then the rest."""
    power = {label: 0.0 for label, _ in groups}
    power[rest] = 0.0
    for device, value in devices.items():
        path = instance_path(device)
        label = next((label for label, prefixes in groups if inside(path, prefixes)), rest)
        if label == rest and apart and not inside(path, apart) and path.startswith("xch."):
            raise ValueError(f"{device} of the channel belongs to no group")
        power[label] += value ** 2
    return power


def apart_power(devices, prefixes=DISCRIMINATOR):
    return sum(value ** 2 for device, value in devices.items() if inside(instance_path(device), prefixes))


def resistors_silent(devices):
    """Names of poly resistor bodies of the channel whose noise is zero."""
    return sorted(device for device, value in devices.items()
                  if device.startswith("r.xch.") and device.endswith(".rbody") and value <= 0)


def series_density(frequency, input_noise, capacitance, band=FIT_BAND_HZ):
    """Series noise density from an input-referred current spectrum.

    Fits i_n^2 = i_p^2 + (2 pi f C e_n)^2 over the band, each point weighted
    by its own size, and returns (e_n in V/sqrt(Hz), i_p in A/sqrt(Hz)).
    """
    frequency = np.asarray(frequency, dtype=float)
    input_noise = np.asarray(input_noise, dtype=float)
    if frequency.shape != input_noise.shape or frequency.ndim != 1:
        raise ValueError("frequency and noise differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(input_noise))):
        raise ValueError("non-finite spectrum")
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if chosen.sum() < 4:
        raise ValueError(f"fewer than four points between {band[0]:g} and {band[1]:g} Hz")
    power = input_noise[chosen] ** 2
    omega = 2 * math.pi * frequency[chosen]
    design = np.column_stack([np.ones_like(omega), omega ** 2]) / power[:, None]

    # scale both columns to unit length first, because they differ by some 40 decades
    scale = np.linalg.norm(design, axis=0)
    (white, series), *_ = np.linalg.lstsq(design / scale, np.ones_like(power), rcond=None)
    white, series = white / scale[0], series / scale[1]
    if series <= 0:
        raise ValueError("no series noise in the band")
    return math.sqrt(series) / capacitance, math.sqrt(max(white, 0.0))


def jitter_formula(en, cin, charge, rise, drift):
    """sigma_t = (e_n Cin / Q) sqrt((tr^2 + td^2) / (2 tr)), SI units."""
    if min(en, cin, charge, rise) <= 0 or drift < 0:
        raise ValueError("e_n, Cin, Q and tr must be positive, td not negative")
    return en * cin / charge * math.sqrt((rise ** 2 + drift ** 2) / (2 * rise))


def split_supply(text, blocks=BLOCKS, subckt="channel", supply="VDDA"):
    """Channel netlist in which every block instance takes its supply through its own 0 V source.

    Each source is Vsup_BLOCK from the supply to SUPPLY_BLOCK, so i(v.xch.vsup_BLOCK)
    is the current that the block draws.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    out, found, within = [], [], False
    for line in lines:
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == subckt:
            within = True
        elif head == ".ends" and within:
            for block in found:
                out.append(f"Vsup_{block} {supply} {supply}_{block} 0")
            within = False
        elif within and head.startswith("x"):
            block = fields[-1]
            if block in blocks:
                nodes = fields[1:-1]
                if sum(node.upper() == supply.upper() for node in nodes) != 1:
                    raise ValueError(f"{fields[0]} has no single {supply} pin")
                fields = [fields[0]] + [f"{supply}_{block}" if node.upper() == supply.upper() else node
                                        for node in nodes] + [block]
                if block in found:
                    raise ValueError(f"block {block} is placed twice")
                found.append(block)
                line = " ".join(fields)
        out.append(line)
    missing = [block for block in blocks if block not in found]
    if missing:
        raise ValueError(f"no instance of {', '.join(missing)} in subcircuit {subckt}")
    return "\n".join(out) + "\n"


def tot_width(t, hit, vdd):
    """Width in ns of the one clean HIT pulse of a run, else ValueError."""
    width, count = clean_width(np.asarray(t), np.asarray(hit), vdd)
    if width is None:
        raise ValueError(f"{count} HIT pulses, no clean width")
    return width


def slope_jitter(runs, noise_v, reference=REFERENCE_FC, threshold=THRESHOLD_FC,
                 baseline_ns=(1.0, 1.9)):
    """Jitter estimate per charge from PA_OUT waveforms: noise over the slope at the threshold level.

    runs maps the charge in fC to (t in s, PA_OUT in V). The level sits
    threshold/reference of the way up the reference pulse, as the frontend
    bench sets it. Returns (gain in V/fC, {charge: jitter in s}).
    """
    if reference not in runs:
        raise ValueError(f"no {reference:g} fC run")
    if noise_v <= 0:
        raise ValueError("noise must be positive")

    def baseline(t, v):
        window = (t >= baseline_ns[0] * 1e-9) & (t <= baseline_ns[1] * 1e-9)
        if not window.any():
            raise ValueError("no samples in the baseline window")
        return float(v[window].mean())

    t, v = runs[reference]
    gain = (float(v.max()) - baseline(t, v)) / reference
    if gain <= 0:
        raise ValueError("PA_OUT does not rise")
    jitter = {}
    for charge, (t, v) in sorted(runs.items()):
        level = baseline(t, v) + threshold * gain
        above = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
        if len(above) == 0:
            raise ValueError(f"{charge:g} fC never reaches the {threshold:g} fC level")
        k = above[0]
        slope = (v[k + 1] - v[k]) / (t[k + 1] - t[k])
        jitter[charge] = noise_v / slope
    return gain, jitter


def trim_thresholds(text):
    """(untrimmed, trimmed) threshold in fC from one trim sample's log."""
    values = figures(text, ["untrimmed_fc", "trimmed_fc"])
    return values["untrimmed_fc"], values["trimmed_fc"]


# runs through signoff

def inputs_digest(config, bench):
    """Digest of the netlists, layout scripts, shared bench files and the bench's own deck."""
    with open(ROOT / config, "rb") as handle:
        benches = {entry["name"]: entry for entry in tomllib.load(handle).get("bench", [])}
    if bench not in benches:
        raise ValueError(f"no bench {bench} in {config}")
    paths = [path for pattern in SHARED_INPUTS for path in sorted(ROOT.glob(pattern))]
    if "deck" in benches[bench]:
        paths.append(ROOT / benches[bench]["deck"])
    digest = hashlib.sha256()
    for path in paths:
        digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


class Runs:
    def __init__(self, force, jobs=JOBS):
        self.force = force
        self.jobs = jobs
        self.cpu = {}

    def sim(self, name, config, bench, corner, extra=()):
        """One signoff sim call into OUT/name, skipped when a finished run of the same command and inputs is cached."""
        folder = OUT / name
        command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder), *extra]
        digest = inputs_digest(config, bench)
        stamp = OUT / f"{name}.json"
        if not self.force and stamp.is_file() and folder.is_dir():
            record = json.loads(stamp.read_text())
            if (record.get("command") == command and record.get("inputs") == digest
                    and record.get("returncode") == 0):
                print(f"datasheet: {name} cached ({record['cpu_s']:.0f} CPU s)", flush=True)
                self.cpu[name] = record["cpu_s"]
                return folder
        print(f"datasheet: running {' '.join(command)}", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        try:
            done = subprocess.run(command + ["-j", str(self.jobs)], cwd=ROOT, capture_output=True, text=True,
                                  timeout=TIMEOUT_S, env=dict(os.environ, OMP_NUM_THREADS="1"))
            returncode, log = done.returncode, done.stdout + done.stderr
        except subprocess.TimeoutExpired:
            returncode, log = None, f"timed out after {TIMEOUT_S} s"
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        record = {"command": command, "inputs": digest, "returncode": returncode, "cpu_s": round(cpu, 1),
                  "wall_s": round(time.monotonic() - start, 1)}
        OUT.mkdir(parents=True, exist_ok=True)
        stamp.write_text(json.dumps(record, indent=1) + "\n")
        (OUT / f"{name}.log").write_text(log)
        self.cpu[name] = record["cpu_s"]
        print(f"datasheet: {name} {'done' if returncode == 0 else 'FAILED'}, {cpu:.0f} CPU s", flush=True)
        if returncode != 0:
            raise RuntimeError(f"{name}: signoff sim failed, see {OUT / (name + '.log')}")
        return folder


def run_folder(folder, bench, corner):
    """The one run folder of a bench at a corner under a signoff sim output."""
    found = sorted((folder / "spec" / bench).glob(f"{corner}*"))
    if len(found) != 1:
        raise ValueError(f"{folder}: {len(found)} run folders of {bench} at {corner}")
    return found[0]


def corner_setting(corner, key):
    with open(ROOT / SWEEP_CONFIG, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    return corners[corner][key]


# steps

def noise_step(runs, results):
    data = {}
    for corner in CORNERS:
        folder = runs.sim(f"noise_{corner}", SWEEP_CONFIG, "noise_contributors", corner, ["--schematic"])
        run = run_folder(folder, "noise_contributors", corner)
        log = (run / "run.log").read_text()
        values = figures(log, ["gain_mv_fc", "noise_pa_uv", "noise_fc", "disc_gain", "cin_pad_ff", "cin_wire_ff",
                               "cin_injector_ff", "cin_device_ff", "cf_ff", "gm_in_ms"])
        total_pa, devices_pa = noise_totals((run / "contributors_pa.txt").read_text())
        total_df, devices_df = noise_totals((run / "contributors_df.txt").read_text())
        silent = resistors_silent(devices_pa)
        if silent:
            raise ValueError(f"{corner}: poly resistors without noise: {', '.join(silent)}")
        frequency, spectrum = read_table(run / "spectrum.txt", ["inoise", "onoise"])
        cin = 1e-15 * sum(values[name] for name in ("cin_pad_ff", "cin_wire_ff", "cin_injector_ff",
                                                      "cin_device_ff", "cf_ff"))
        en, ip = series_density(frequency, spectrum["inoise"], cin)
        groups = group_noise(devices_pa)
        disc = math.sqrt(apart_power(devices_df)) / values["disc_gain"]
        data[corner] = {
            "gain_v_fc": values["gain_mv_fc"] * 1e-3, "total_v": total_pa, "groups_v2": groups,
            "discriminator_v": disc, "cin_f": cin, "en": en, "ip": ip, "values": values,
            "resistors": sum(device.startswith("r.xch.") and device.endswith(".rbody") for device in devices_pa),
        }
        print(f"datasheet: {corner} noise {total_pa * 1e6:.0f} uV, e_n {en * 1e9:.2f} nV/rtHz, "
              f"Cin {cin * 1e12:.3f} pF", flush=True)
    results["noise"] = data


def frontend_step(runs, results):
    data = {}
    for corner in CORNERS:
        temp = corner_setting(corner, "temp")
        folder = runs.sim(f"frontend_{corner}", CHANNEL_CONFIG, "frontend", corner, ["--at", f"temp={temp}"])
        log = (run_folder(folder, "frontend", corner) / "run.log").read_text()
        data[corner] = figures(log, ["rise_ns", "jitter_10fc_ps", "jitter_4fc_ps", "noise_fc", "gain_mv_fc"])
        data[corner]["temp"] = temp
    results["frontend"] = data


def power_step(runs, results):
    OUT.mkdir(parents=True, exist_ok=True)
    SPLIT_CHANNEL.write_text("* written by doc/datasheet_runs.py from circuits/channel.spice\n"
                             + split_supply((ROOT / "circuits/channel.spice").read_text()))
    folder = runs.sim("power_blocks", SWEEP_CONFIG, "power_blocks", "typical", ["--schematic"])
    log = (run_folder(folder, "power_blocks", "typical") / "run.log").read_text()
    names = [f"{block}_ma" for block in BLOCKS] + ["total_ma", "supply_v"]
    values = figures(log, names)
    added = sum(values[f"{block}_ma"] for block in BLOCKS)
    if abs(added - values["total_ma"]) > 0.01 * values["total_ma"]:
        raise ValueError(f"blocks draw {added:.4f} mA, VDDA {values['total_ma']:.4f} mA")
    reference = runs.sim("power_extracted", CHANNEL_CONFIG, "power", "typical")
    bench = figures((run_folder(reference, "power", "typical") / "run.log").read_text(),
                    ["current_ma", "power_mw"])
    results["power"] = {"blocks_ma": {block: values[f"{block}_ma"] for block in BLOCKS},
                        "total_ma": values["total_ma"], "supply_v": values["supply_v"],
                        "bench_ma": bench["current_ma"], "bench_mw": bench["power_mw"]}


def write_extracted_config():
    OUT.mkdir(parents=True, exist_ok=True)
    charges = " ".join(str(charge) for charge in TOT_CHARGES_FC)
    (OUT / "tot_sweep.sp").write_text(TOT_DECK.format(label=f"{charges} fC", options="", charges=charges))
    large = " ".join(str(charge) for charge in TOT_LARGE_FC)
    options = ("\n* trapezoidal integration can stop after a large pulse, so gear is used here\n"
               ".option method=gear reltol=1e-4\n")
    (OUT / "tot_large.sp").write_text(TOT_DECK.format(label=f"{large} fC", options=options, charges=large))
    (OUT / "slope_sweep.sp").write_text(SLOPE_DECK.format(charges=" ".join(str(q) for q in SLOPE_CHARGES_FC)))
    text = (ROOT / CHANNEL_CONFIG).read_text()
    EXTRACTED_CONFIG.write_text(f"# copy of {CHANNEL_CONFIG} with the datasheet sweeps, written by "
                                f"doc/datasheet_runs.py\n" + text + EXTRA_BENCHES.format(out=OUT))


def tot_step(runs, results):
    write_extracted_config()
    data = {}
    for corner in CORNERS:
        widths = {}
        for bench, charges in (("tot_sweep", TOT_CHARGES_FC), ("tot_large", TOT_LARGE_FC)):
            folder = runs.sim(f"{bench}_{corner}", EXTRACTED_CONFIG, bench, corner)
            run = run_folder(folder, bench, corner)
            for charge in charges:
                t, vectors = read_table(run / f"tot_{charge}.txt", ["hit"])
                widths[charge] = tot_width(t, vectors["hit"], float(corner_setting(corner, "vdd")))
        data[corner] = widths
        print(f"datasheet: {corner} TOT " + ", ".join(f"{q} fC {w:.2f} ns" for q, w in widths.items()), flush=True)
    results["tot"] = data


def slope_step(runs, results):
    write_extracted_config()
    data = {}
    for corner in CORNERS:
        folder = runs.sim(f"slope_sweep_{corner}", EXTRACTED_CONFIG, "slope_sweep", corner)
        run = run_folder(folder, "slope_sweep", corner)
        noise = figures((run / "run.log").read_text(), ["noise_uv"])["noise_uv"] * 1e-6
        waves = {}
        for charge in SLOPE_CHARGES_FC:
            t, vectors = read_table(run / f"pa_{charge}.txt", ["pa_out"])
            waves[float(charge)] = (t, vectors["pa_out"])
        gain, jitter = slope_jitter(waves, noise)
        data[corner] = {"noise_v": noise, "gain_v_fc": gain, "jitter_s": {q: s for q, s in jitter.items()}}
        print(f"datasheet: {corner} jitter at 10 fC {jitter[10.0] * 1e12:.1f} ps", flush=True)
    results["slope"] = data


def trim_step(runs, results, corners):
    data = {}
    for corner in corners:
        folder = runs.sim(f"trim_{corner}", CHANNEL_CONFIG, "trim", corner, ["--samples", str(TRIM_SAMPLES)])
        samples = sorted((folder / "spec" / "trim").glob(f"{corner}_sample_*"),
                         key=lambda path: int(path.name.rsplit("_", 1)[-1]))
        if len(samples) != TRIM_SAMPLES:
            raise ValueError(f"{corner}: {len(samples)} trim samples, expected {TRIM_SAMPLES}")
        pairs = [trim_thresholds((sample / "command.log").read_text()) for sample in samples]
        data[corner] = {"untrimmed_fc": [pair[0] for pair in pairs], "trimmed_fc": [pair[1] for pair in pairs]}
    results["trim"] = data


# documents

def header(by):
    return f"<!-- generated by {by}; do not edit -->\n"


def noise_table(noise):
    typical = noise["typical"]
    gain = typical["gain_v_fc"]
    groups = dict(typical["groups_v2"])
    groups["discriminator input (referred to PA_OUT - VREF)"] = typical["discriminator_v"] ** 2
    everything = sum(groups.values())
    lines = [
        "| Group | rms at PA_OUT - VREF (uV) | Share of noise power (%) | Input-referred (fC) |",
        "|---|---|---|---|",
    ]
    for label, power in groups.items():
        lines.append(f"| {label} | {math.sqrt(power) * 1e6:.0f} | {100 * power / everything:.1f} "
                     f"| {math.sqrt(power) / gain:.3f} |")
    lines.append(f"| total at PA_OUT - VREF | {typical['total_v'] * 1e6:.0f} "
                 f"| {100 * typical['total_v'] ** 2 / everything:.1f} | {typical['total_v'] / gain:.3f} |")
    lines.append(f"| total with the discriminator | {math.sqrt(everything) * 1e6:.0f} | 100.0 "
                 f"| {math.sqrt(everything) / gain:.3f} |")
    return lines


def write_noise(results, path):
    typical = results["noise"]["typical"]
    text = [
        header("doc/datasheet_runs.py from the noise_contributors bench of benches/sweep.toml"),
        "# Noise contributors",
        "",
        "The table splits the output noise of the channel at the typical corner (tt, 1.80 V, 27 C) by block "
        "and device. It comes from ngspice .noise between PA_OUT and VREF over 1 kHz to 10 GHz on the "
        "schematic, with the 4 pF pad on IN, and each figure in charge is divided by the gain of "
        f"{typical['gain_v_fc'] * 1e3:.2f} mV/fC that the same run measures with a 10 fC pulse. The "
        "discriminator row is the noise of disc_front and disc_back at DF_P - DF_N, divided by the "
        f"first stage's gain of {typical['values']['disc_gain']:.2f} at 10 MHz. Shares add up to 100 % "
        "with the discriminator row included.",
        "",
        *noise_table(results["noise"]),
        "",
        f"All {typical['resistors']} poly resistor bodies of the channel make noise in this run. You can "
        "renew the table with `make datasheet-data`.",
        "",
    ]
    path.write_text("\n".join(text))


def trade_rows(results):
    rows = []
    for corner in CORNERS:
        noise, front = results["noise"][corner], results["frontend"][corner]
        rise = front["rise_ns"] * 1e-9
        rows.append({
            "corner": corner, "temp": front["temp"], "en": noise["en"], "cin": noise["cin_f"], "rise": rise,
            "formula_10": jitter_formula(noise["en"], noise["cin_f"], 10e-15, rise, DRIFT_NS * 1e-9),
            "formula_4": jitter_formula(noise["en"], noise["cin_f"], 4e-15, rise, DRIFT_NS * 1e-9),
            "run_10": front["jitter_10fc_ps"] * 1e-12, "run_4": front["jitter_4fc_ps"] * 1e-12,
        })
    return rows


def write_trade(results, path):
    lines = [
        "| Corner | Temperature (C) | e_n (nV/sqrt(Hz)) | Cin (pF) | tr (ns) | 10 fC formula (ps) "
        "| 10 fC run (ps) | 4 fC formula (ps) | 4 fC run (ps) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in trade_rows(results):
        lines.append(f"| {row['corner']} | {row['temp']} | {row['en'] * 1e9:.2f} | {row['cin'] * 1e12:.2f} "
                     f"| {row['rise'] * 1e9:.3f} | {row['formula_10'] * 1e12:.1f} | {row['run_10'] * 1e12:.1f} "
                     f"| {row['formula_4'] * 1e12:.1f} | {row['run_4'] * 1e12:.1f} |")
    text = [
        header("doc/datasheet_runs.py from the noise_contributors bench of benches/sweep.toml and the "
               "frontend bench of signoff/channel.toml"),
        "# Jitter and rise time",
        "",
        "The formula sigma_t = (e_n Cin / Q) sqrt((tr^2 + td^2) / (2 tr)) is set against the frontend "
        f"bench at each corner's own temperature, with td = {DRIFT_NS:g} ns. The series noise density e_n "
        "is fitted to the input-referred noise spectrum of the schematic between "
        f"{FIT_BAND_HZ[0] / 1e6:.0f} and {FIT_BAND_HZ[1] / 1e6:.0f} MHz, where it rises as 2 pi f Cin e_n. "
        "Cin adds the pad, the wire estimate, the injector capacitor, the input device's gate capacitance "
        "and Cf at the operating point of the schematic. The rise time tr and the jitter estimates of "
        "the runs come from the frontend bench on the extracted core (.noise rms over the slope at the "
        "2 fC level).",
        "",
        *lines,
        "",
        "You can renew the table with `make datasheet-data`.",
        "",
    ]
    path.write_text("\n".join(text))


def microamps(milliamps):
    return f"{milliamps * 1e3:.1f}" if milliamps >= 0.05e-3 else "below 0.1"


def write_power(results, path):
    power = results["power"]
    supply = power["supply_v"]
    lines = ["| Block | Current (uA) | Power (mW) | Share (%) |", "|---|---|---|---|"]
    added = sum(power["blocks_ma"].values())
    for block, current in power["blocks_ma"].items():
        lines.append(f"| {block} | {microamps(current)} | {current * supply:.3f} | {100 * current / added:.1f} |")
    lines.append(f"| sum of the blocks | {microamps(added)} | {added * supply:.3f} | 100.0 |")
    lines.append(f"| VDDA of the same run | {microamps(power['total_ma'])} | {power['total_ma'] * supply:.3f} | |")
    lines.append(f"| power bench, extracted core | {microamps(power['bench_ma'])} | {power['bench_mw']:.3f} | |")
    text = [
        header("doc/datasheet_runs.py from the power_blocks bench of benches/sweep.toml and the power "
               "bench of signoff/channel.toml"),
        "# Power by block",
        "",
        "Each block draws its VDDA current through a 0 V source of its own in a copy of the channel "
        "netlist, so the figures below are the average currents of an idle, enabled channel at the "
        f"typical corner ({supply:.2f} V, 27 C) on the schematic. They are averaged from 0.5 to 1 us of "
        "a transient, after the nodes have settled, at trim code 16 with the injector idle. The "
        "reference current of 10 uA comes from its own supply and is not counted.",
        "",
        *lines,
        "",
        "You can renew the table with `make datasheet-data`.",
        "",
    ]
    path.write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the datasheet sweeps and write their tables.")
    steps = ("noise", "frontend", "power", "tot", "slope", "trim")
    parser.add_argument("--only", action="append", choices=steps, help="run this step only (repeatable)")
    parser.add_argument("--trim-corners", default=",".join(CORNERS), help="corners of the trim step")
    parser.add_argument("--force", action="store_true", help="run again what is cached")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1), help="cores per run")
    options = parser.parse_args(argv)
    os.chdir(ROOT)
    chosen = options.only or steps
    trim_corners = [corner for corner in options.trim_corners.split(",") if corner]
    unknown = [corner for corner in trim_corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corners {', '.join(unknown)}")

    results = {}
    runs = Runs(options.force, options.jobs)
    failed = []
    for step in chosen:
        print(f"datasheet: step {step}", flush=True)
        try:
            if step == "trim":
                trim_step(runs, results, trim_corners)
            else:
                globals()[f"{step}_step"](runs, results)
        except (OSError, ValueError, RuntimeError) as error:
            print(f"datasheet: step {step} failed: {error}", flush=True)
            failed.append(step)

    # merge into the results of earlier calls, which may have run other steps
    merged = json.loads(RESULTS.read_text()) if RESULTS.is_file() else {}
    for step, data in results.items():
        merged[step] = {**merged.get(step, {}), **data}
    merged["cpu_s"] = {**merged.get("cpu_s", {}), **runs.cpu}
    RESULTS.write_text(json.dumps(merged, indent=1) + "\n")
    results = json.loads(RESULTS.read_text())

    for name, seconds in sorted(results["cpu_s"].items()):
        print(f"datasheet: {name:24s} {seconds:7.0f} CPU s")
    if failed:
        sys.exit(f"datasheet: failed steps: {', '.join(failed)}, no table written")

    # tables from every step that has results
    if "noise" in results:
        write_noise(results, ROOT / "doc/noise_contributors.md")
    if "noise" in results and "frontend" in results:
        write_trade(results, ROOT / "doc/jitter_trade.md")
    if "power" in results:
        write_power(results, ROOT / "doc/power_blocks.md")


if __name__ == "__main__":
    main()

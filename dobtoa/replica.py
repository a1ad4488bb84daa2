"""Replica loop bench: phase margin of the trim DAC's diode loop."""

import os
import pathlib
import re
import subprocess
import sys

from dobtoa.loopgain import double_injection, phase_margin
from dobtoa.measure import read_table

# a MOS whose gate is VBASE: the replica input, one line in the schematic and one a finger extracted
GATE_LINE = re.compile(r"^(X\S*\s+\S+\s+)VBASE(\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet\S*.*)$",
                       re.IGNORECASE | re.MULTILINE)

DECK = """dobtoa replica: loop gain of the trim DAC replica, broken at the replica gate
.include {header}
.include {netlist}
.include {root}/circuits/channel.spice

.include {root}/benches/supplies.spice

.include {root}/benches/harness.spice

Cpad in 0 4p

* injection at the replica gate, voltage in series and current into the gate
Vinj xch.xdac.vgate xch.xdac.vbase dc 0 ac 1
Iinj 0 xch.xdac.vgate dc 0 ac 0

.control
set num_threads=1
echo "replica: voltage injection"
ac dec 40 10k 100G
let tv = -v(xch.xdac.vbase)/v(xch.xdac.vgate)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
echo "replica: current injection"
ac dec 40 10k 100G
let ti = i(vinj)/(1 - i(vinj))
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata injection.txt tv_re tv_im ti_re ti_im
.endc
.end
"""

def open_loop(netlist):
    """Move every replica gate off VBASE onto its own net VGATE inside trim_dac."""
    start = re.search(r"^\.subckt\s+trim_dac\b", netlist, re.IGNORECASE | re.MULTILINE)
    if not start:
        raise ValueError("no trim_dac subcircuit in the netlist")
    end = re.search(r"^\.ends\b", netlist[start.end():], re.IGNORECASE | re.MULTILINE)
    if not end:
        raise ValueError("trim_dac subcircuit has no .ends")
    body = netlist[start.start():start.end() + end.start()]
    opened, count = GATE_LINE.subn(r"\1VGATE\2", body)
    if count < 1:
        raise ValueError("no replica gate on VBASE in trim_dac")
    return netlist.replace(body, opened)

def read_injection(path):
    """Frequency and the complex Tv and Ti from the wrdata file."""
    freq, vectors = read_table(path, ["tv_re", "tv_im", "ti_re", "ti_im"])
    return freq, vectors["tv_re"] + 1j * vectors["tv_im"], vectors["ti_re"] + 1j * vectors["ti_im"]


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"replica: missing {' '.join(missing)}")
    root = pathlib.Path.cwd()
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # open the loop in a copy of the netlist
    try:
        opened = open_loop(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"replica: {error}")
    (workdir / "opened.spice").write_text(opened)
    deck = workdir / "replica.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=workdir / "opened.spice", root=root))

    # simulate both injections
    print(f"replica: AC runs at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True, timeout=1200)
    (workdir / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error|error:", run.stdout + run.stderr, re.MULTILINE):
        sys.exit("replica: ngspice failed, see ngspice.log")

    try:
        freq, tv, ti = read_injection(workdir / "injection.txt")
        loop = double_injection(tv, ti)
        margin, unity = phase_margin(freq, loop)
    except ValueError as error:
        sys.exit(f"replica: {error}")
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"unity_mhz = {unity / 1e6:.3f}")
    print(f"dc_loop_gain = {abs(loop[0]):.3f}")

if __name__ == "__main__":
    main()

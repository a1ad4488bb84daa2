"""Interactive ngspice process over a pipe."""

import re
import subprocess
import threading

SENTINEL = "@@dobtoa-done@@"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


PAD_DECK = """{title}
.include {header}
.include {netlist}
.include {root}/circuits/channel.spice
{options}
.param qpad={charge}

.include {root}/benches/supplies.spice

.include {root}/benches/harness.spice

* pad: 4 pF and a 500 ps drift current leaving IN at {start}
Cpad in 0 4p
Ipad in 0 {ac}pwl(0 0 {start} 0 {rise_end} {{2*qpad/550p}} {fall_end} 0)
{extra}
.end
"""


class SimulationError(RuntimeError):
    pass


def pad_deck(title, header, netlist, root, start_ns, charge="1f", options="", ac=False, extra=""):
    """Deck text of the idle channel with the 4 pF pad, for the netlist a command bench is given."""
    return PAD_DECK.format(title=title, header=header, netlist=netlist, root=root, options=options, extra=extra,
                           charge=charge, ac="dc 0 ac 1 " if ac else "", start=f"{start_ns:g}n",
                           rise_end=f"{start_ns + 0.05:g}n", fall_end=f"{start_ns + 0.55:g}n")


def parse_values(text, names):
    """Return {name: float} for each 'name = number' line; every name must appear once or more."""
    values = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if not matches:
            raise SimulationError(f"no value for {name} in ngspice output")
        values[name] = float(matches[-1])
    return values


class Simulator:
    """One ngspice process, so a mismatch sample keeps its draw across alterparam and reset."""

    def __init__(self, deck_path, cwd, timeout=600):
        self.timeout = timeout
        self.proc = subprocess.Popen(
            ["ngspice", "-p", deck_path], cwd=cwd, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.log = []
        self.command("set num_threads=1")

    def command(self, *lines):
        """Send commands and return what ngspice printed for them."""
        for line in lines + (f"echo {SENTINEL}",):
            self.proc.stdin.write(line + "\n")
        self.proc.stdin.flush()
        out = []

        # kill a hung simulation, so a time-out fails instead of blocking
        watchdog = threading.Timer(self.timeout, self.proc.kill)
        watchdog.start()
        try:
            while True:
                line = self.proc.stdout.readline()
                if not line:
                    raise SimulationError("ngspice ended or timed out:\n" + "".join(out[-20:]))
                if line.strip().endswith(SENTINEL) and "echo" not in line:
                    break
                out.append(line)
        finally:
            watchdog.cancel()
        text = "".join(out)
        self.log.append(text)
        for bad in ("Error", "error:", "singular matrix", "Timestep too small", "simulation(s) aborted"):
            if bad in text:
                raise SimulationError(f"ngspice reported '{bad}':\n{text[-2000:]}")
        return text

    def close(self):
        if self.proc.poll() is None:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            try:
                self.proc.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.proc.kill()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

"""The ngspice runner of the command benches.

A command bench runs under `signoff`, which sets SIGNOFF_HEADER (models, corner, temperature,
vdd), SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_DIR (this run's folder). Each deck here
includes both, plus the hand-written levels above the leaf cells from spice/. ngspice runs in
batch mode with one thread; vectors come back through `wrdata` files. Any ngspice error, a
missing file or an unparsable line raises RunError, and the bench exits non-zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"unable to open|could not find|undefined parameter|too (few|many) parameters", re.I | re.M)


class RunError(Exception):
    """A simulation that failed, or whose output can't be read."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set: run this bench through signoff (signoff sim CONFIG BENCH)")
    return value


class Session:
    """One corner's run folder, with the header and netlist that signoff wrote for it."""

    def __init__(self):
        self.folder = Path(env("SIGNOFF_DIR"))
        self.header = Path(env("SIGNOFF_HEADER"))
        self.netlist = Path(env("SIGNOFF_NETLIST"))
        self.vdd = float(env("SIGNOFF_VDD"))
        self.corner = env("SIGNOFF_CORNER")
        self.cpu_s = 0.0
        self.sim_ns = 0.0
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RunError(f"{path} is missing")

    def run(self, name, body, vectors, tstop_ns):
        """Run a deck body; return {vector: (t, v)} from its wrdata file. Every vector must be there.

        A run that stops on 'timestep too small' is run once more with gear integration and
        reltol = 1e-4 (the kit's known cure), starting from all nodes at 0 V (uic) in place of an
        operating point that does not converge (met at slow_cold: an inner node of a cold
        standard cell); every bench starts in sleep, so the first nanosecond settles it. It says
        so on stderr.
        """
        try:
            return self._run(name, body, vectors, tstop_ns)
        except RunError as error:
            if "timestep too small" not in str(error).lower():
                raise
            # no ngspice message is echoed here: signoff reads a command's output for them
            print(f"{name}: no operating point; run again with gear integration from 0 V (uic)", file=sys.stderr)
            retry = re.sub(r"(?m)^(\.tran .*)$", r"\1 uic", body.replace("method=trap", "method=gear reltol=1e-4"))
            return self._run(name + "_gear", retry, vectors, tstop_ns)

    def _run(self, name, body, vectors, tstop_ns):
        data = self.folder / f"{name}.dat"
        data.unlink(missing_ok=True)
        deck = self.folder / f"{name}.sp"
        includes = "\n".join(f'.include "{ROOT / "spice" / part}"' for part in includes_of(body))
        deck.write_text(
            f"* gamutphase bench {name}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n{includes}\n"
            f"{strip_includes(body)}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"save {' '.join(vectors)}\nrun\nrusage all\nwrdata {data} {' '.join(vectors)}\n.endc\n.end\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
        text = log.read_text(errors="replace")
        bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
        if done.returncode != 0 or bad:
            raise RunError(f"ngspice failed in {deck.name} (exit {done.returncode}): {'; '.join(bad[:3])}; see {log}")
        cpu = re.findall(r"^Total analysis time \(seconds\) = (\S+)", text, re.M)
        if not cpu:
            raise RunError(f"{log} has no 'Total analysis time': ngspice's rusage did not report")
        self.cpu_s += float(cpu[-1])
        self.sim_ns += tstop_ns
        return read_wrdata(data, vectors)

    def cost(self, cpu_before=0.0, ns_before=0.0):
        """CPU seconds of analysis per simulated nanosecond since the given totals."""
        if self.sim_ns <= ns_before:
            raise RunError("no simulation has run to cost")
        return (self.cpu_s - cpu_before) / (self.sim_ns - ns_before)


def includes_of(body):
    """The spice/ files named by `.include spice/NAME` lines of a deck body."""
    return re.findall(r"(?im)^\.include\s+\"?spice/([\w.]+)\"?\s*$", body)


def strip_includes(body):
    return re.sub(r"(?im)^\.include\s+\"?spice/[\w.]+\"?\s*$", "", body)


def read_wrdata(path, vectors):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} was not written")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise RunError(f"{path} holds no data")
    names = lines[0].split()
    if len(names) != len(vectors) + 1:
        raise RunError(f"{path}: header names {len(names)} columns, expected {len(vectors) + 1}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RunError(f"{path}: unparsable line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise RunError(f"{path}: ragged or non-finite table")
    t = table[:, 0]
    return {vector: (t, table[:, i + 1]) for i, vector in enumerate(vectors)}

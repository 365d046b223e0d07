"""The ngspice runner of the command benches: one ngspice session a corner or mismatch sample.

A command bench runs under `signoff`, which sets SIGNOFF_HEADER (models, corner, temperature, vdd,
the sample's seed), SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_DIR (this run's folder). The deck
includes both, plus the hand-written levels above the leaf cells from spice/. ngspice runs in pipe
mode (`ngspice -p`) with one thread, so a bench can stop the transient at a time, change a logic
pin (`alter` of its source) as the calibration logic would, and resume: the kit's models are
loaded once and the mismatch sample is the same chip from the first trial to the last locked run.
Any ngspice error, a missing file or an unparsable line raises RunError, and the bench exits
non-zero. Vectors come back through `wrdata` files.
"""

import itertools
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"unable to open|could not find|undefined parameter|too (few|many) parameters|"
                   r"unknown (command|parameter)|not found", re.I | re.M)


class RunError(Exception):
    """A simulation that failed, or whose output can't be read."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set: run this bench through signoff (signoff sim CONFIG BENCH)")
    return value


class Session:
    """One corner's (or sample's) run folder, with the header and netlist that signoff wrote for it."""

    def __init__(self):
        self.folder = Path(env("SIGNOFF_DIR"))
        self.header = Path(env("SIGNOFF_HEADER"))
        self.netlist = Path(env("SIGNOFF_NETLIST"))
        self.vdd = float(env("SIGNOFF_VDD"))
        self.corner = env("SIGNOFF_CORNER")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RunError(f"{path} is missing")


class Spice:
    """One ngspice process in pipe mode on one deck, its transient advanced by `run_to`.

    body: the deck's elements (no analysis); `.include spice/NAME` lines pull in the levels above
    the leaf cells. The transient starts from 0 V on every node (uic): no operating point is needed
    (it does not converge at slow_cold), and every bench starts in sleep, which defines each node.
    """

    def __init__(self, session, name, body, vectors, step_ps, tstop_s):
        self.session, self.name, self.vectors = session, name, list(vectors)
        self.step_ps, self.tstop_s = step_ps, tstop_s
        self.now, self.started, self.marks = 0.0, False, itertools.count()
        folder = session.folder
        deck = folder / f"{name}.sp"
        includes = "\n".join(f'.include "{ROOT / "spice" / part}"' for part in includes_of(body))
        deck.write_text(f"* gamutphase bench {name}\n.include \"{session.header}\"\n.include \"{session.netlist}\"\n"
                        f"{includes}\n{strip_includes(body)}\n.option method=trap\n.end\n")
        self.log = open(folder / f"{name}.log", "w")
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.cmd("set num_threads=1")
        self.cmd(f"source {deck}")
        self.cmd(f"save {' '.join(self.vectors)}")

    def cmd(self, line):
        """Send one command and return what ngspice printed for it; RunError on any error line."""
        if self.proc.poll() is not None:
            raise RunError(f"ngspice ({self.name}) exited (code {self.proc.returncode}); see {self.log.name}")
        mark = f"@@done{next(self.marks)}"
        self.proc.stdin.write(f"{line}\necho {mark}\n")
        self.proc.stdin.flush()
        out = []
        for text in self.proc.stdout:
            self.log.write(text)
            if text.strip() == mark:
                break
            out.append(text)
        else:
            raise RunError(f"ngspice ({self.name}) stopped during '{line}'; see {self.log.name}")
        self.log.flush()
        bad = [text.strip() for text in out if ERROR.search(text) and mark not in text]
        if bad:
            raise RunError(f"ngspice ({self.name}) failed at '{line}': {'; '.join(bad[:3])}; see {self.log.name}")
        return "".join(out)

    def run_to(self, t_s):
        """Advance the transient to time t_s (seconds) and pause there."""
        if not self.now < t_s <= self.tstop_s:
            raise RunError(f"{self.name}: cannot run from {self.now:.4e} s to {t_s:.4e} s (end {self.tstop_s:.4e} s)")
        self.cmd(f"stop when time = {t_s:.9e}")
        if self.started:
            out = self.cmd("resume")
        else:
            out = self.cmd(f"tran {self.step_ps}p {self.tstop_s:.9e} uic")
            self.started = True
        reached = self.time()
        if abs(reached - t_s) > 1e-13:
            raise RunError(f"{self.name}: asked to pause at {t_s:.6e} s, paused at {reached:.6e} s: {out.strip()[-200:]}")
        self.now = t_s

    def time(self):
        text = self.cmd("print time[length(time)-1]")
        found = re.search(r"=\s*([-+0-9.eE]+)", text)
        if not found:
            raise RunError(f"{self.name}: no time printed ({text.strip()[:120]})")
        return float(found.group(1))

    def alter(self, source, value):
        self.cmd(f"alter {source} dc = {value:.6g}")

    def data(self, vectors=None):
        """{vector: (t, v)} from 0 to now, through a wrdata file."""
        vectors = list(vectors or self.vectors)
        path = self.session.folder / f"{self.name}.dat"
        path.unlink(missing_ok=True)
        self.cmd("set wr_singlescale")
        self.cmd("set wr_vecnames")
        self.cmd(f"wrdata {path} {' '.join(vectors)}")
        return read_wrdata(path, vectors)

    def close(self):
        """End ngspice; return its CPU seconds (the whole process: parsing, models, every analysis)."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.stdin.close()
        except BrokenPipeError:
            pass
        for text in self.proc.stdout:
            self.log.write(text)
        code = self.proc.wait()
        self.log.close()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        if code != 0:
            raise RunError(f"ngspice ({self.name}) exited with code {code}; see {self.log.name}")
        return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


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

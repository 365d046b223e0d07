"""Tests of the runner's reading of ngspice wrdata files (tests/cases/wrdata_*.dat)."""

from pathlib import Path

import numpy as np
import pytest

from gamutphase import runner

CASES = Path(__file__).resolve().parent / "cases"


def test_a_good_file_reads():
    data = runner.read_wrdata(CASES / "wrdata_good.dat", ["v(a)", "v(b)"])
    t, b = data["v(b)"]
    assert list(t) == [0.0, 1e-12, 2e-12]
    assert list(b) == [1.2, 1.1, 1.0]


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_missing_column.dat", "no_such_file.dat"])
def test_a_garbled_or_missing_file_fails(name):
    with pytest.raises(runner.RunError):
        runner.read_wrdata(CASES / name, ["v(a)", "v(b)"])


def test_outside_signoff_the_runner_refuses(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(runner.RunError):
        runner.Session()


class FakeSession:
    """The parts of runner.Session that Spice reads, with an empty header and netlist."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.header = self.folder / "header.spice"
        self.netlist = self.folder / "cells.spice"
        self.header.write_text("* no models\n")
        self.netlist.write_text("* no cells\n")
        self.vdd = 1.2


RC = "vsrc a 0 dc 0\nr1 a b 1k\nc1 b 0 1p\n"


def test_a_pipe_session_pauses_alters_and_resumes(tmp_path):
    spice = runner.Spice(FakeSession(tmp_path), "rc", RC, ["v(a)", "v(b)"], 10, 20e-9)
    spice.run_to(5e-9)
    spice.alter("vsrc", 1.0)
    spice.run_to(15e-9)
    data = spice.data()
    spice.close()
    t, a = data["v(a)"]
    assert a[t < 4.99e-9].max() == 0.0
    assert a[t > 5.01e-9].min() == pytest.approx(1.0)
    t, b = data["v(b)"]
    # one RC time constant (1 ns) after the step: 1 - 1/e of the step
    assert float(np.interp(6e-9, t, b)) == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_a_pipe_session_refuses_to_run_backwards(tmp_path):
    spice = runner.Spice(FakeSession(tmp_path), "rc", RC, ["v(b)"], 10, 20e-9)
    spice.run_to(5e-9)
    with pytest.raises(runner.RunError):
        spice.run_to(4e-9)
    spice.close()


def test_an_ngspice_error_fails_the_session(tmp_path):
    spice = runner.Spice(FakeSession(tmp_path), "rc", RC, ["v(b)"], 10, 20e-9)
    with pytest.raises(runner.RunError):
        spice.alter("vnothere", 1.0)
    spice.close()

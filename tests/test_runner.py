"""Tests of the runner's reading of ngspice wrdata files (tests/cases/wrdata_*.dat)."""

from pathlib import Path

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

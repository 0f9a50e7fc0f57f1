"""Lane bench command line"""

import importlib.util
from pathlib import Path

import pytest

from zss import ngspice

SPEC = importlib.util.spec_from_file_location("lane", Path(__file__).resolve().parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)


def test_mode_is_required(capsys):
    print("no mode, an unknown mode and two modes are refused")
    for argv in (["lane.py"], ["lane.py", "both"], ["lane.py", "model", "lane"], ["lane.py", "Lane"]):
        assert lane.main(argv) == 2
    assert "usage" in capsys.readouterr().err


def test_mode_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        lane.main(["lane.py", "model"])

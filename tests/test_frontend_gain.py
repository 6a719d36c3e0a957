"""Front-end gain bench figures from block-run results."""

import importlib.util
import math
from pathlib import Path

import pytest

from sutel.frontend_runs import FigureError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "frontend_gain.py"
spec = importlib.util.spec_from_file_location("frontend_gain", SCRIPT)
frontend_gain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(frontend_gain)


def results(gain=4.0, output_at_zero_v=0.899, vref_v=0.9):
    return {"gain": gain, "output_at_zero_v": output_at_zero_v, "vref_v": vref_v,
            "bandwidth_hz": 1.8e6}


def test_nominal_gain():
    figures = frontend_gain.gain_figures(results(gain=4.0))
    print(f"figures at gain 4: {figures}")
    assert figures["gain"] == 4.0
    assert figures["gain_error_pct"] == 0.0
    assert figures["output_at_zero_mv"] == pytest.approx(899.0)
    assert figures["offset_at_zero_mv"] == pytest.approx(-1.0)


def test_gain_of_five_reads_25_percent():
    figures = frontend_gain.gain_figures(results(gain=5.0))
    assert figures["gain_error_pct"] == pytest.approx(25.0)


def test_missing_result_fails():
    partial = results()
    del partial["vref_v"]
    with pytest.raises(FigureError, match="vref_v"):
        frontend_gain.gain_figures(partial)


def test_value_that_is_not_finite_fails():
    with pytest.raises(FigureError, match="gain"):
        frontend_gain.gain_figures(results(gain=math.nan))


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert frontend_gain.main() == 1
    assert "not run by signoff" in capsys.readouterr().err

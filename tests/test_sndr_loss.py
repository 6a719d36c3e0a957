"""SNDR loss breakdown from a recorded sndr run."""

import copy
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sweeps" / "sndr_loss.py"
BENCH = ROOT / "benches" / "sndr.py"
CASE = ROOT / "tests" / "cases" / "sndr_loss" / "ss_hot_sample_1.json"

# a quarter of the bench's record, still coherent, for the cases that need no bench figure
SHORT = {"cycles": 461, "samples": 1024}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sndr_loss = load("sndr_loss", SCRIPT)
sndr_bench = load("sndr_bench", BENCH)


def ideal_blocks(noise_rms=0.0):
    taps = [0.9 + 0.025 * k for k in range(1, 16)]
    return {
        "front_end": {"gain": 4.0, "output_at_zero_v": 0.9, "vref_v": 0.9, "amplitude_db": 0.0,
                      "delay_s": 1e-12, "slew_rise_v_per_s": 1e12, "slew_fall_v_per_s": 1e12,
                      "taps_v": taps},
        "thresholds": {"offsets_v": [0.0] * 15, "eval_start_s": 1e-9, "eval_end_s": 6e-9,
                       "select_fall_s": 0.7e-9},
        "timing": {"sample_low_s": 0.1e-9, "sample_high_s": 0.1e-9, "isolation_delay_s": 1e-15,
                   "decide_overdrives_v": [1e-3, 1e-4, 1e-5],
                   "decide_times_s": [0.4e-9, 0.6e-9, 0.8e-9],
                   "decide_tb_times_s": [0.1e-9, 0.3e-9, 0.5e-9]},
        "noise": {"noise_rms_v": noise_rms},
    }


def record_of(blocks, seed=1):
    """A short record as the bench would write it, with the figure of the present model."""
    value, _ = sndr_loss.convert(blocks, 1000 + seed, **SHORT)
    return {"corner": "tt", "seed": seed, "noise_seed": 1000 + seed, "sndr_db": value,
            "blocks": blocks, "path": "test"}


def error(blocks, start):
    found = [item for item in sndr_loss.errors(blocks) if item.label.startswith(start)]
    assert len(found) == 1, start
    return found[0]


def run_script(path, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), str(output)],
                          capture_output=True, text=True)


def test_ideal_channel_known_answer():
    # exact blocks give the ideal quantizer on the bench's own sine
    blocks = ideal_blocks()
    baseline, record = sndr_loss.convert(blocks, 1001)
    ideal = sndr_loss.quantized_sine_db()
    print(f"ideal channel {baseline:.3f} dB, quantized sine {ideal:.3f} dB")
    assert baseline == pytest.approx(ideal, abs=0.01)
    assert baseline == pytest.approx(25.84, abs=0.3)
    assert ideal == pytest.approx(25.59, abs=0.01)
    assert record.late == 0 and record.undecided == 0


@pytest.fixture(scope="module")
def ideal_short_db():
    value, _ = sndr_loss.convert(ideal_blocks(), 1001, **SHORT)
    return value


@pytest.mark.parametrize("start", ["every comparator offset", "front end's offset",
                                   "front end's bandwidth and slew", "all removed"])
def test_ideal_channel_has_nothing_to_remove(ideal_short_db, start):
    blocks = ideal_blocks()
    value, _ = sndr_loss.convert(blocks, 1001, error(blocks, start), **SHORT)
    assert value == pytest.approx(ideal_short_db, abs=0.01)


def test_noise_alone_is_removed():
    blocks = ideal_blocks(noise_rms=5e-3)
    noisy, _ = sndr_loss.convert(blocks, 1001, **SHORT)
    quiet, _ = sndr_loss.convert(blocks, 1001, error(blocks, "comparator noise"), **SHORT)
    print(f"5 mV rms noise {noisy:.3f} dB, removed {quiet:.3f} dB")
    assert noisy < quiet - 0.5
    assert quiet == pytest.approx(sndr_loss.quantized_sine_db(**SHORT), abs=0.01)


def test_slow_front_end_is_removed():
    # a loop 0.5 dB down at 450 kHz shrinks the sine, and its row brings back the ideal
    blocks = ideal_blocks()
    blocks["front_end"].update(amplitude_db=-0.5, delay_s=150e-9)
    slow, _ = sndr_loss.convert(blocks, 1001, **SHORT)
    fast, _ = sndr_loss.convert(blocks, 1001, error(blocks, "front end's bandwidth ("), **SHORT)
    print(f"loop 0.5 dB down {slow:.3f} dB, removed {fast:.3f} dB")
    assert abs(slow - fast) > 0.1
    assert fast == pytest.approx(sndr_loss.quantized_sine_db(**SHORT), abs=0.01)


def test_edits_touch_only_their_error():
    blocks = json.loads(CASE.read_text())["blocks"]
    before = copy.deepcopy(blocks)
    edited = copy.deepcopy(blocks)
    sndr_loss.comparator_offsets(3, 15)(edited)
    changed = [k for k in range(15)
               if edited["thresholds"]["offsets_v"][k] != before["thresholds"]["offsets_v"][k]]
    assert changed == [2, 14]
    assert edited["thresholds"]["offsets_v"][14] == 0.0
    assert edited["front_end"] == before["front_end"]

    sndr_loss.front_end_offset(edited)
    assert edited["front_end"]["output_at_zero_v"] == before["front_end"]["vref_v"]
    assert edited["front_end"]["gain"] == before["front_end"]["gain"]
    assert blocks == before


def test_bench_record_round_trip(tmp_path, monkeypatch, capsys):
    # the bench writes its record, and removing nothing gives the bench's own figure
    # Only two rows are converted, because each costs a whole model run.
    case = json.loads(CASE.read_text())
    channel = sndr_loss.build(case["blocks"])
    monkeypatch.setattr(sndr_bench, "measure_channel", lambda corner: (channel, case["blocks"]))
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    sndr_bench.main()
    printed = capsys.readouterr().out
    bench_db = float(next(line.split("=")[1] for line in printed.splitlines()
                          if line.startswith("sndr_db =")))

    written = json.loads((tmp_path / "blocks.json").read_text())
    assert (written["corner"], written["seed"], written["noise_seed"]) == ("ss_hot", 1, 1001)
    assert written["blocks"] == case["blocks"]

    labels = [item.label for item in sndr_loss.errors(case["blocks"])]
    assert len(labels) == 28
    assert labels[-1] == "all removed"
    assert "comparator 15 offset (+3.281 mV)" in labels
    everything = sndr_loss.errors(case["blocks"])
    monkeypatch.setattr(sndr_loss, "errors", lambda blocks: [everything[0], everything[-1]])

    output = tmp_path / "loss.md"
    result = sndr_loss.main(str(tmp_path), str(output))
    print(capsys.readouterr().out)
    assert result["baseline_db"] == pytest.approx(written["sndr_db"], abs=1e-9)
    assert result["baseline_db"] == pytest.approx(bench_db, abs=5e-4)
    rows = {row["label"]: row for row in result["rows"]}
    assert rows["all removed"]["sndr_db"] == pytest.approx(result["ideal_db"], abs=0.02)

    text = output.read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by sweeps/sndr_loss.py")
    assert f"The bench gave {bench_db:.3f} dB and the rebuilt model {bench_db:.3f} dB" in text
    assert "| front end's offset (output at zero -8.113 mV from VREF) |" in text


def test_changed_model_fails():
    record = record_of(ideal_blocks(noise_rms=1e-3))
    record["sndr_db"] += 0.01
    with pytest.raises(sndr_loss.LossError, match="model has changed"):
        sndr_loss.breakdown(record, **SHORT)


def test_error_left_in_fails(monkeypatch):
    # an "all removed" that keeps the noise must be caught against the ideal quantizer
    record = record_of(ideal_blocks(noise_rms=5e-3))
    partial = sndr_loss.Error("all removed", blocks=(sndr_loss.gain_error,))
    monkeypatch.setattr(sndr_loss, "errors", lambda blocks: [partial])
    with pytest.raises(sndr_loss.LossError, match="does not remove"):
        sndr_loss.breakdown(record, **SHORT)


def damaged(change):
    record = json.loads(CASE.read_text())
    change(record)
    return json.dumps(record)


GARBLED = {
    "not_json": lambda: CASE.read_text().replace('"corner":', "corner:"),
    "truncated": lambda: CASE.read_text()[:1000],
    "empty": lambda: "",
    "list": lambda: "[1, 2]",
    "no_blocks": lambda: damaged(lambda record: record.pop("blocks")),
    "no_thresholds": lambda: damaged(lambda record: record["blocks"].pop("thresholds")),
    "short_offsets": lambda: damaged(
        lambda record: record["blocks"]["thresholds"]["offsets_v"].pop()),
    "nan_offset": lambda: damaged(
        lambda record: record["blocks"]["thresholds"]["offsets_v"].__setitem__(4, float("nan"))),
    "text_gain": lambda: damaged(lambda record: record["blocks"]["front_end"].update(gain="4x")),
    "no_vref": lambda: damaged(lambda record: record["blocks"]["front_end"].pop("vref_v")),
    "text_seed": lambda: damaged(lambda record: record.update(noise_seed="1001")),
    "null_figure": lambda: damaged(lambda record: record.update(sndr_db=None)),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_record_fails(tmp_path, name):
    (tmp_path / "blocks.json").write_text(GARBLED[name]())
    output = tmp_path / "loss.md"
    with pytest.raises(sndr_loss.LossError) as caught:
        sndr_loss.main(str(tmp_path), str(output))
    print(caught.value)
    assert not output.exists()


def test_garbled_record_exits_non_zero(tmp_path):
    (tmp_path / "blocks.json").write_text(GARBLED["truncated"]())
    output = tmp_path / "loss.md"
    result = run_script(tmp_path, output)
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
    assert not output.exists()


def test_missing_record_fails(tmp_path):
    output = tmp_path / "loss.md"
    (tmp_path / "ss_hot_sample_15").mkdir()
    result = run_script(tmp_path / "ss_hot_sample_15", output)
    assert result.returncode != 0
    assert "ss_hot_sample_15/blocks.json is missing" in result.stderr
    assert not output.exists()


def test_usage_without_output_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASE)], capture_output=True,
                            text=True)
    assert result.returncode != 0


def test_case_record_reads_as_written():
    record = sndr_loss.read_record(str(CASE))
    assert record["corner"] == "ss_hot"
    assert np.isclose(record["sndr_db"], 24.5377129994)

"""Margin-mode record tests."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load():
    spec = importlib.util.spec_from_file_location("margin_record", ROOT / "benches" / "margin_record.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


record = load()


def write_offset(folder, corner, sample, text):
    path = folder / "spec" / "offset_margin" / f"{corner}_sample_{sample}" / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def write_delay(folder, corner, text):
    path = folder / "spec" / "delay_margin" / corner / "post.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    (path.parent / "run.log").write_text("Circuit: glasense sense delay, margin mode\n")


DELAY_LOG = ("read 1: expect 1, delay 1.6354 ns\n"
             "sense_delay_ns = 1.63540\nsplit_at_lat_mv = 209.8700\ngain_at_lat = 6.9956\nresidual_mv = 0.2059\n")


# known answer

def test_sigma_of_the_samples(tmp_path):
    for sample, (on, bypassed) in enumerate([(1.0, -8.0), (3.0, 12.0), (2.0, 2.0)], start=1):
        write_offset(tmp_path, "tt", sample, f"cal = 3.2e-02\noffset_mv = {on}\nbypass_offset_mv = {bypassed}\n")
    values, problems = record.offset_record(tmp_path, "tt", 3)
    assert problems == []
    assert values == {"offset_mv": [1.0, 3.0, 2.0], "bypass_offset_mv": [-8.0, 12.0, 2.0]}
    assert record.sigma_text(values["offset_mv"], 3) == "1.000"
    assert record.sigma_text(values["bypass_offset_mv"], 3) == "10.000"


def test_delay_figures(tmp_path):
    write_delay(tmp_path, "ss", DELAY_LOG)
    values, problems = record.delay_record(tmp_path, "ss")
    assert problems == []
    assert values == {"sense_delay_ns": 1.6354, "split_at_lat_mv": 209.87, "gain_at_lat": 6.9956,
                      "residual_mv": 0.2059}


# missing and failed runs

def test_error_and_missing_samples_are_reported(tmp_path):
    write_offset(tmp_path, "ff", 1, "offset_mv = 1.5\nbypass_offset_mv = 4.0\n")
    write_offset(tmp_path, "ff", 2, "error: the offset_mv search ended at the edge of its span, +-40.0 mV\n"
                                    "bypass_offset_mv = -6.0\n")
    write_offset(tmp_path, "ff", 3, "offset_mv = garbled\nbypass_offset_mv = 1.0\n")
    values, problems = record.offset_record(tmp_path, "ff", 4)
    assert values == {"offset_mv": [1.5], "bypass_offset_mv": [4.0, -6.0, 1.0]}
    assert any("ff_sample_2: error: the offset_mv search" in problem for problem in problems)
    assert any("unreadable figure" in problem for problem in problems)
    assert any("ff_sample_4" in problem and "missing" in problem for problem in problems)
    assert record.sigma_text(values["offset_mv"], 4) == "1.500, the only sample"
    assert record.sigma_text(values["bypass_offset_mv"], 4).endswith("(3 of 4)")
    assert record.sigma_text([], 4) == "-"


def test_failed_measurement_is_reported(tmp_path):
    write_delay(tmp_path, "tt", "measure: error: read 1: swapped edge\n")
    values, problems = record.delay_record(tmp_path, "tt")
    assert values == {}
    assert any("swapped edge" in problem for problem in problems)
    assert any("no sense_delay_ns" in problem for problem in problems)


# whole record

def test_record_file_and_exit_code(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(record, "simulate", lambda *args: None)
    output = tmp_path / "margin-record.md"
    for sample, on in enumerate([1.0, 3.0], start=1):
        write_offset(tmp_path / "margin" / "offset-tt", "tt", sample, f"offset_mv = {on}\nbypass_offset_mv = 5\n")
    write_delay(tmp_path / "margin" / "delay-tt", "tt", DELAY_LOG)
    assert record.main(["--corners", "tt", "--samples", "2", "--output", str(output)]) == 0
    text = output.read_text()
    assert "| tt | 1.414 | 0.000 | 1.635 | 209.9 | 6.996 | 0.2059 |" in text
    assert text in capsys.readouterr().out

    # a corner with no runs makes the record fail
    assert record.main(["--corners", "tt", "ss", "--samples", "2", "--output", str(output)]) == 1
    assert "| ss | - | - | - | - | - | - |" in output.read_text()


def test_dry_run_starts_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(record.subprocess, "run", lambda *args, **kwargs: pytest.fail("a command was run"))
    output = tmp_path / "margin-record.md"
    assert record.main(["--corners", "ff", "--samples", "30", "--output", str(output), "--dry-run"]) == 0
    out = capsys.readouterr().out
    assert "signoff sim signoff/glasense.toml offset_margin --corner ff" in out and "--samples 30" in out
    assert "signoff sim signoff/glasense.toml delay_margin --corner ff" in out
    assert not output.exists()


def test_one_sample_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        record.main(["--samples", "1", "--output", str(tmp_path / "record.md"), "--dry-run"])

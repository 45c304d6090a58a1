from collections import Counter
from pathlib import Path

import pytest

from tools.antenna import AntennaError, main, parse

CASES = Path(__file__).parent / "cases" / "antenna"


def read(name):
    return (CASES / name).read_text()


def test_violations_are_counted_exactly():
    assert parse(read("violations.log")) == Counter({"metal1": 2})


def test_clean_log_has_none():
    assert parse(read("clean.log")) == Counter()


@pytest.mark.parametrize("name", ["truncated.log", "garbled.log"])
def test_broken_logs_fail(name):
    with pytest.raises(AntennaError):
        parse(read(name))


@pytest.mark.parametrize("old, new", [
    ("antenna devices 102", "antenna devices 0"),
    ("antenna devices 102\n", ""),
    ("antenna check done", ""),
    ("antenna feedback 0", "antenna feedback 3"),
    ("antennacheck finished.", "Segmentation fault"),
])
def test_incomplete_clean_log_fails(old, new):
    text = read("clean.log")
    assert old in text
    with pytest.raises(AntennaError):
        parse(text.replace(old, new))


def test_violations_without_feedback_fail():
    with pytest.raises(AntennaError):
        parse(read("violations.log").replace("antenna feedback 14", "antenna feedback 0"))


def fake_magic(directory, monkeypatch, body):
    magic = directory / "magic"
    magic.write_text("#!/bin/sh\n" + body)
    magic.chmod(0o755)
    rules = directory / "sky130A" / "libs.tech" / "magic"
    rules.mkdir(parents=True)
    (rules / "sky130A.magicrc").write_text("")
    monkeypatch.setenv("PATH", f"{directory}:/usr/bin:/bin")
    monkeypatch.setenv("PDK_ROOT", str(directory))
    monkeypatch.setenv("PDK", "sky130A")
    gds = directory / "cell.gds"
    gds.write_bytes(b"")
    return [str(gds), "cell", str(directory / "antenna" / "cell.log")]


@pytest.mark.parametrize("body, timeout, reason", [
    (f"sed -n '1,36p' {CASES / 'violations.log'}\nexit 139\n", 30, "exited with status 139"),
    (f"cat {CASES / 'clean.log'}\nexit 1\n", 30, "exited with status 1"),
    ("exec sleep 5\n", 0.5, "timed out"),
    (f"sed -n '1,30p' {CASES / 'clean.log'}\n", 30, "did not complete"),
])
def test_crash_or_time_out_fails(tmp_path, monkeypatch, capsys, body, timeout, reason):
    arguments = fake_magic(tmp_path, monkeypatch, body)
    assert main(arguments + ["--timeout", str(timeout)]) == 1
    assert reason in capsys.readouterr().out


def test_clean_run_passes_and_missing_inputs_fail(tmp_path, monkeypatch, capsys):
    arguments = fake_magic(tmp_path, monkeypatch, f"cat {CASES / 'clean.log'}\n")
    assert main(arguments) == 0
    assert "cell: 0 violations, 102 devices" in capsys.readouterr().out
    assert main([str(tmp_path / "missing.gds")] + arguments[1:]) == 1
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "missing"))
    assert main(arguments) == 1
    assert "no Magic rules" in capsys.readouterr().out


def test_violations_fail_the_run(tmp_path, monkeypatch, capsys):
    arguments = fake_magic(tmp_path, monkeypatch, f"cat {CASES / 'violations.log'}\n")
    assert main(arguments) == 1
    assert "cell: 2 violations (metal1 2)" in capsys.readouterr().out

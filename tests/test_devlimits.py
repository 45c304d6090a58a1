import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import devlimits  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "devlimits"


def write_raw(path, waves, binary=False):
    names = list(waves)
    points = len(waves["time"])
    header = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        label = name if name == "time" else f"v({name})"
        header.append(f"\t{index}\t{label}\t{kind}")
    table = np.column_stack([np.asarray(waves[name], dtype=float) for name in names])
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        body = []
        for index, row in enumerate(table):
            body.append(f" {index}\t{row[0]:.15e}")
            body.extend(f"\t{value:.15e}" for value in row[1:])
        path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(body) + "\n")
    return path


def pair_waves():
    # NMOS: gate 'in' peaks at 5.0 V; PMOS: source vh 10 V, gate x1.pg down to 5.3 V (4.7 V);
    # shared drain 'out' swings 0 to 10 V, so the NMOS sees 10 V drain-source.
    time = np.linspace(0, 10e-9, 11)
    gate_n = np.array([0, 1, 5.0, 5.0, 0, 0, 0, 0, 0, 0, 0])
    gate_p = np.array([10, 10, 10, 10, 10, 5.3, 5.3, 10, 10, 10, 10])
    drain = np.array([10, 10, 0, 0, 0, 10, 10, 10, 10, 10, 10.0])
    return {"time": time, "in": gate_n, "out": drain, "vh": np.full(11, 10.0), "x1.pg": gate_p}


def run(tmp_path, waves, deck="deck.sp", binary=False):
    raw = write_raw(tmp_path / "limits.raw", waves, binary)
    return devlimits.main(["--deck", str(CASES / deck), "--raw", str(raw), "--root", str(CASES)])


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


@pytest.mark.parametrize("binary", [False, True])
def test_known_answer(tmp_path, capsys, binary):
    assert run(tmp_path, pair_waves(), binary=binary) == 0
    out = capsys.readouterr().out
    values = figures(out)
    assert values["vgs_max_v"] == pytest.approx(5.0, abs=1e-6)
    assert values["vds_max_v"] == pytest.approx(10.0, abs=1e-6)
    assert "worst vgs is x1.xmn at 2.00 ns" in out


def test_pmos_gate_measured_from_its_source(tmp_path, capsys):
    waves = pair_waves()
    waves["in"] = np.zeros(11)
    assert run(tmp_path, waves) == 0
    out = capsys.readouterr().out
    # 10 V less 5.3 V; a swapped gate and source would read 5.3 V or 0, a halved one 2.35 V
    assert figures(out)["vgs_max_v"] == pytest.approx(4.7, abs=1e-6)
    assert "worst vgs is x1.xmp" in out


def test_off_nmos_with_high_drain_has_no_gate_stress(tmp_path, capsys):
    waves = pair_waves()
    waves["in"] = np.zeros(11)
    waves["x1.pg"] = np.full(11, 10.0)
    assert run(tmp_path, waves) == 0
    # gate 0 V, source 0 V, drain 10 V: 0 V gate-source; reading the drain as source would give 10 V
    assert figures(capsys.readouterr().out)["vgs_max_v"] == pytest.approx(0.0, abs=1e-6)


def test_source_is_the_lower_diffusion_of_an_nmos(tmp_path, capsys):
    waves = pair_waves()
    # the drain dips to -1 V below the wired source: the gate's 4.5 V counts from -1 V
    waves["in"] = np.full(11, 4.5)
    waves["out"] = np.full(11, -1.0)
    waves["x1.pg"] = np.full(11, 10.0)
    assert run(tmp_path, waves) == 0
    assert figures(capsys.readouterr().out)["vgs_max_v"] == pytest.approx(5.5, abs=1e-6)


def test_gate_below_both_diffusions_counts(tmp_path, capsys):
    waves = pair_waves()
    waves["in"] = np.full(11, -10.0)
    waves["out"] = np.zeros(11)
    waves["x1.pg"] = np.full(11, 10.0)
    assert run(tmp_path, waves) == 0
    assert figures(capsys.readouterr().out)["vgs_max_v"] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("deck", ["deck.sp", "deck_swapped.sp"])
@pytest.mark.parametrize("larger", ["n", "p"])
def test_worst_in_either_order(tmp_path, capsys, deck, larger):
    waves = pair_waves()
    waves["out"] = np.full(11, 5.0)
    if larger == "n":
        waves["in"] = np.full(11, 5.2)
        waves["x1.pg"] = np.full(11, 6.0)
    else:
        waves["in"] = np.full(11, 4.0)
        waves["x1.pg"] = np.full(11, 4.9)
    assert run(tmp_path, waves, deck=deck) == 0
    out = capsys.readouterr().out
    expected = 5.2 if larger == "n" else 5.1
    assert figures(out)["vgs_max_v"] == pytest.approx(expected, abs=1e-6)
    assert f"worst vgs is x1.xm{larger}" in out


def test_missing_raw_fails(tmp_path, capsys):
    code = devlimits.main(["--deck", str(CASES / "deck.sp"), "--raw", str(tmp_path / "none.raw")])
    assert code == 1
    assert "vgs_max_v" not in capsys.readouterr().out


def test_missing_deck_fails(tmp_path, capsys):
    raw = write_raw(tmp_path / "limits.raw", pair_waves())
    assert devlimits.main(["--deck", str(tmp_path / "none.sp"), "--raw", str(raw)]) == 1


def test_truncated_binary_fails(tmp_path, capsys):
    raw = write_raw(tmp_path / "limits.raw", pair_waves(), binary=True)
    raw.write_bytes(raw.read_bytes()[:-40])
    assert devlimits.main(["--deck", str(CASES / "deck.sp"), "--raw", str(raw), "--root", str(CASES)]) == 1
    assert "vgs_max_v" not in capsys.readouterr().out


def test_garbled_values_fail(tmp_path, capsys):
    raw = write_raw(tmp_path / "limits.raw", pair_waves())
    raw.write_text(raw.read_text().replace("5.000000000000000e+00", "five", 1))
    assert devlimits.main(["--deck", str(CASES / "deck.sp"), "--raw", str(raw), "--root", str(CASES)]) == 1


def test_node_missing_from_raw_fails(tmp_path, capsys):
    waves = pair_waves()
    del waves["x1.pg"]
    assert run(tmp_path, waves) == 1
    assert "x1.pg" in capsys.readouterr().err


def test_undefined_subcircuit_fails(tmp_path, capsys):
    assert run(tmp_path, pair_waves(), deck="undefined.sp") == 1
    assert "nothere" in capsys.readouterr().err


def test_delete_removes_the_raw_file(tmp_path, capsys):
    raw = write_raw(tmp_path / "limits.raw", pair_waves(), binary=True)
    code = devlimits.main(["--deck", str(CASES / "deck.sp"), "--raw", str(raw), "--root", str(CASES), "--delete"])
    assert code == 0
    assert not raw.exists()
    assert figures(capsys.readouterr().out)["vds_max_v"] == pytest.approx(10.0, abs=1e-6)

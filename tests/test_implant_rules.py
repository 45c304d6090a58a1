import importlib.util
from pathlib import Path

import pytest

import klayout.db as db

from tools.implant_rules import RuleError, check_file, describe, main

CASES_FILE = Path(__file__).parent / "cases" / "implant_rules" / "cases.py"
_spec = importlib.util.spec_from_file_location("implant_cases", CASES_FILE)
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def draw(folder, names):
    """Writes the named cases into one GDS, a top cell each, and returns its path."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name in names:
        cell = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in cases.CASES[name]:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = folder / ("_".join(names) + ".gds")
    layout.write(str(path))
    return path


def findings(folder, name):
    return check_file(draw(folder, [name]))[name]


def counts(found):
    return {rule: len(misses) for rule, misses in found.items() if misses}


@pytest.mark.parametrize("name", ["clean", "outside_hvi"])
def test_clean_cases_have_none(tmp_path, name):
    assert counts(findings(tmp_path, name)) == {}


@pytest.mark.parametrize("name, edge", [("hvi_bottom", (1.5, 0.9375)), ("hvi_left", (0.9375, 1.5))])
def test_short_hvi_is_one_miss_on_its_edge(tmp_path, name, edge):
    found = findings(tmp_path, name)
    assert counts(found) == {"diff/tap.22": 1}
    enclosure, where = found["diff/tap.22"][0]
    assert enclosure == pytest.approx(0.125, abs=1e-6)
    assert where == pytest.approx(edge, abs=0.001)   # the centre of the pair, to one database unit


def test_half_the_rule_reads_half(tmp_path):
    found = findings(tmp_path, "hvi_half")
    assert counts(found) == {"diff/tap.22": 1}
    assert found["diff/tap.22"][0][0] == pytest.approx(0.09, abs=1e-6)


def test_tap_across_hvi_edge_is_enclosed_by_zero(tmp_path):
    found = findings(tmp_path, "hvi_crossed")
    assert set(counts(found)) == {"diff/tap.22"}
    assert found["diff/tap.22"][0][0] == 0.0


@pytest.mark.parametrize("name, rule", [
    ("psdm_diff", "psd.5a"), ("psdm_tap", "psd.5b"), ("nsdm_diff", "nsd.5a"), ("nsdm_tap", "nsd.5b"),
])
def test_short_implant_is_its_own_rule(tmp_path, name, rule):
    found = findings(tmp_path, name)
    assert counts(found) == {rule: 1}
    enclosure, where = found[rule][0]
    assert enclosure == pytest.approx(0.1, abs=1e-6)
    assert where == pytest.approx((2.05, 1.5), abs=0.001)


@pytest.mark.parametrize("name", ["two_worse_first", "two_worse_last"])
def test_least_enclosure_comes_first_in_either_order(tmp_path, name):
    found = findings(tmp_path, name)
    assert counts(found) == {"diff/tap.22": 2}
    assert [round(enclosure, 6) for enclosure, _ in found["diff/tap.22"]] == [0.10, 0.15]
    assert "least 0.100 um" in describe(name, found)


def test_every_top_cell_is_checked(tmp_path):
    results = check_file(draw(tmp_path, ["clean", "psdm_tap"]))
    assert {cell: counts(found) for cell, found in results.items()} == {"clean": {}, "psdm_tap": {"psd.5b": 1}}


def test_no_diffusion_fails(tmp_path):
    with pytest.raises(RuleError, match="nothing to check"):
        findings(tmp_path, "no_active")


def test_missing_garbled_and_unnamed_inputs_fail(tmp_path):
    with pytest.raises(RuleError, match="no GDS"):
        check_file(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(RuleError, match="does not read"):
        check_file(garbled)
    with pytest.raises(RuleError, match="no cell nokit"):
        check_file(draw(tmp_path, ["clean"]), ["nokit"])


def test_exit_status(tmp_path, capsys):
    assert main([str(draw(tmp_path, ["clean"]))]) == 0
    assert main([str(draw(tmp_path, ["hvi_bottom"]))]) == 1
    assert main([str(tmp_path / "absent.gds")]) == 1
    output = capsys.readouterr().out
    assert "implants clean: clean" in output
    assert "implants hvi_bottom: 1 violations; diff/tap.22: 1, least 0.125 um" in output
    assert "FAIL, no GDS" in output

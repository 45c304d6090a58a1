from pathlib import Path

from tools.sweep_table import main

CASES = Path(__file__).parent / "cases" / "sweep_table"


def run(capsys, *argv):
    status = main([str(argv[0]), *argv[1:]])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def test_rows_keep_verdicts_values_and_order(capsys):
    status, lines, _ = run(capsys, CASES / "crossings.log", "--rows")
    assert status == 0
    assert lines[2:] == [
        "| ff_hot_low | logic_rail_max | 4.21454 V | at most 5.2 | yes |",
        "| ss_cold_split | logic_rail_burst | 3.71 V | at least 3.8 | no |",
    ]


def test_figures_in_the_order_asked(capsys):
    status, lines, _ = run(capsys, CASES / "powerup.log", "--figures", "ivh_ua", "out_max_v")
    assert status == 1
    status, lines, _ = run(capsys, CASES / "powerup_only.log", "--figures", "ivh_ua", "out_max_v")
    assert status == 0
    assert lines[2:] == ["| tt | order=1.0 | 4.0 | 0.019 |", "| tt | order=2.0 | 5.3 | 0.018 |"]
    status, lines, _ = run(capsys, CASES / "powerup_only.log", "--figures", "out_max_v", "ivh_ua")
    assert lines[2:] == ["| tt | order=1.0 | 0.019 | 4.0 |", "| tt | order=2.0 | 0.018 | 5.3 |"]


def test_figures_of_a_run_without_case(capsys):
    status, lines, _ = run(capsys, CASES / "crossings.log", "--figures", "v5_light_v")
    assert status == 0
    assert lines[2:] == ["| ff_hot_low | - | 4.2145 |"]


def test_garbled_verdict_fails(capsys):
    status, _, error = run(capsys, CASES / "garbled.log", "--rows")
    assert status == 1 and "does not parse" in error


def test_missing_figure_fails(capsys):
    status, _, error = run(capsys, CASES / "missing_figure.log", "--figures", "ivh_ua")
    assert status == 1 and "printed no ivh_ua" in error


def test_missing_log_fails(capsys):
    status, _, error = run(capsys, CASES / "absent.log", "--rows")
    assert status == 1 and "not found" in error

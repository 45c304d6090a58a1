import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import pulser as model  # noqa: E402

# hand.json: C = 41 pF, R = 5 kOhm, MP 0.1 A and MN 0.2 A whatever the output level
RC = 5e3 * 41e-12 * 1e9


def rc_ns(amps_times_r, v_from, v_to, sign):
    return RC * math.log((amps_times_r + sign * v_from) / (amps_times_r + sign * v_to))


OUT_RISE = rc_ns(500, 0, 5, -1)
RISE = rc_ns(500, 1, 9, -1)
FALL = rc_ns(1000, 9, 1, 1)
OUT_FALL = rc_ns(1000, 10, 5, 1)


@pytest.fixture
def hand():
    return model.load(CASES / "hand.json")


def test_closed_forms_are_as_written():
    assert OUT_RISE == pytest.approx(2.0604, abs=1e-4)
    assert RISE == pytest.approx(3.3132, abs=1e-4)
    assert FALL == pytest.approx(1.6319, abs=1e-4)


def test_delay_is_the_rising_terms_and_the_output(hand):
    figures = model.figures(hand)
    assert figures["delay_ns"] == pytest.approx(4.0 + OUT_RISE, rel=1e-3)


def test_rise_and_fall_follow_their_own_device(hand):
    figures = model.figures(hand)
    assert figures["rise_ns"] == pytest.approx(RISE, rel=1e-3)
    assert figures["fall_ns"] == pytest.approx(FALL, rel=1e-3)


def test_width_distortion(hand):
    expected = (7.0 + OUT_FALL) - (4.0 + OUT_RISE)
    assert model.width_distortion_ns(hand, hand.point) == pytest.approx(expected, rel=1e-3)


def test_terms_scale_with_supply_and_absolute_temperature(hand):
    at = model.operating_point(10, 5.5, 1.8, 75)
    dead = 2.5 * 5 / 5.5
    predriver = 0.75 * (75 + 273.15) / (25 + 273.15)
    assert model.delay_ns(hand, at) == pytest.approx(0.5 + dead + 0.25 + predriver + OUT_RISE, rel=1e-3)


def test_output_delay_grows_with_vh(hand):
    at = model.operating_point(9, 5, 1.8, 25)
    assert model.out_rise_ns(hand, at) == pytest.approx(rc_ns(500, 0, 4.5, -1), rel=1e-3)


def test_mismatch_spread_adds_in_quadrature(hand):
    assert model.delay_sigma_ns(hand) == pytest.approx(0.05, rel=1e-6)


def test_round_trip(hand, tmp_path):
    model.save(hand, tmp_path / "copy.json")
    assert model.figures(model.load(tmp_path / "copy.json")) == model.figures(hand)


@pytest.mark.parametrize("case", ["absent.json", "truncated.json", "no_term.json", "word_current.json"])
def test_bad_parameter_files_fail(case):
    with pytest.raises(model.ModelError):
        model.load(CASES / case)


def test_output_that_stalls_fails():
    weak = model.load(CASES / "weak_mp.json")
    with pytest.raises(model.ModelError):
        model.delay_ns(weak, weak.point)


def test_spread_needs_its_fit(hand):
    hand.sigma = {}
    with pytest.raises(model.ModelError):
        model.delay_sigma_ns(hand)


# the bench's measurement code

def test_figures_are_read_from_the_log():
    figures = bench.parse_figures((CASES / "block_log.txt").read_text(), ("shift_rise_ns", "shift_fall_ns"), "log")
    assert figures == {"shift_rise_ns": 0.545571, "shift_fall_ns": 1.08558}


def test_a_failed_measure_fails():
    with pytest.raises(bench.SimulationError):
        bench.parse_figures((CASES / "failed_log.txt").read_text(), ("shift_rise_ns",), "log")


def test_a_missing_figure_fails():
    with pytest.raises(bench.SimulationError):
        bench.parse_figures((CASES / "block_log.txt").read_text(), ("dead_rise_ns",), "log")


def test_steps_go_toward_the_other_end():
    point = model.operating_point(10, 4.5, 1.8, 70)
    assert bench.step(point, "vh")["vh"] == 9.5
    assert bench.step(point, "vdd5")["vdd5"] == 5.0
    assert bench.step(point, "vdd")["vdd"] == pytest.approx(1.98)
    assert bench.step(point, "temp")["temp"] == 35


def test_exponent_of_a_known_law():
    assert bench.exponent(2.0, 1.0, 4.0, 2.0, "x") == pytest.approx(1.0)
    assert bench.exponent(1.0, 2.0, 4.0, 2.0, "x") == pytest.approx(-1.0)
    with pytest.raises(bench.SimulationError):
        bench.exponent(-0.1, 0.2, 4.0, 2.0, "x")


def test_pair_table_in_drain_source_voltage():
    vds, amps = bench.pair_table(CASES, "mp", 10.0, reverse=True)
    assert vds[0] == 0.0 and vds[-1] == 10.0
    assert amps[0] == pytest.approx(0.0) and amps[-1] == pytest.approx(0.3)
    assert amps[3] == pytest.approx(0.09)


def test_pair_table_missing_fails():
    with pytest.raises(bench.SimulationError):
        bench.pair_table(CASES, "mn", 10.0, reverse=False)

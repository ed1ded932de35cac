"""Trim search parsing and arithmetic"""

import os

import pytest

from crestcolumn.levels import MeasurementError
from crestcolumn.trim import (best_code, figures, is_covered, offsets_mv, parse_held, parse_midpoint,
                              parse_search, parse_trip)

CASES = os.path.join(os.path.dirname(__file__), "cases")
VREFP = 1.3
VREFN = 0.3


def case(name):
    with open(os.path.join(CASES, name)) as log:
        return log.read()


def test_known_answer():
    # Trip points of a 2.5 mV step with +3.0 mV of comparator offset
    print("reading a synthetic search with +3.0 mV of offset")
    result = figures(case("trim_known.log"), VREFP, VREFN)
    assert result["offset_untrimmed_mv"] == pytest.approx(3.0, abs=1e-6)
    assert result["trim_code"] == 14
    assert result["offset_trimmed_mv"] == pytest.approx(0.75, abs=1e-6)
    assert result["covered"] == 1


def test_simulator_log():
    # A nominal search as ngspice prints it, with the reset and option lines between records
    print("reading an ngspice log of the nominal search")
    result = figures(case("trim_ngspice.log"), VREFP, VREFN)
    assert result["offset_untrimmed_mv"] == pytest.approx(-0.84, abs=1e-6)
    assert result["trim_code"] == 16
    assert result["offset_trimmed_mv"] == pytest.approx(0.41, abs=1e-6)
    assert result["covered"] == 1
    offsets = offsets_mv(parse_search(case("trim_ngspice.log")).trips, VREFP, VREFN)
    assert offsets[0] == pytest.approx(-39.94, abs=1e-6)
    assert offsets[31] == pytest.approx(38.26, abs=1e-6)


def test_offsets_from_midpoint():
    offsets = offsets_mv({0: 0.76425, 31: 0.84175}, VREFP, VREFN)
    assert offsets[0] == pytest.approx(-35.75)
    assert offsets[31] == pytest.approx(41.75)

    # Other rails move the midpoint
    assert offsets_mv({0: 0.76425}, 1.2, 0.3)[0] == pytest.approx(14.25)


def test_nearest_code_in_either_order():
    print("choosing between unequal neighbours")
    assert best_code({13: -3.1, 14: -0.6, 15: 0.5, 16: 2.9}) == 15
    assert best_code({13: -2.9, 14: -0.5, 15: 0.6, 16: 3.1}) == 14

    # The best code must have both neighbours measured, except at the ends
    with pytest.raises(MeasurementError):
        best_code({14: -0.6, 15: 0.5})
    assert best_code({0: 0.4, 1: 2.9}) == 0


def test_uncovered_range():
    print("reading a search whose offset exceeds the trim range")
    result = figures(case("trim_uncovered.log"), VREFP, VREFN)
    assert result["covered"] == 0
    assert result["trim_code"] == 0
    assert result["offset_untrimmed_mv"] == pytest.approx(45.0, abs=1e-6)
    assert result["offset_trimmed_mv"] == pytest.approx(6.25, abs=1e-6)
    assert is_covered({0: 1.0, 31: -2.0})
    assert not is_covered({0: -3.0, 31: -2.0})


def test_trip_outside_window():
    with pytest.raises(MeasurementError, match="below"):
        parse_trip("trip 15 0.74755 0.84995 0.74755 0.74765")
    with pytest.raises(MeasurementError, match="above"):
        parse_trip("trip 15 0.74755 0.84995 0.84985 0.84995")
    with pytest.raises(MeasurementError):
        parse_trip("trip 15 0.74755 0.84995 0.8017 0.8019")
    with pytest.raises(MeasurementError):
        parse_trip("trip 32 0.74755 0.84995 0.8017 0.8018")
    assert parse_trip("trip 15 0.74755 0.84995 0.8017 0.8018") == (15, pytest.approx(0.80175))


@pytest.mark.parametrize("name", ["trim_garbled.log", "trim_missing.log", "trim_failed.log",
                                  "trim_unfinished.log"])
def test_bad_logs_fail(name):
    print(f"reading {name}")
    with pytest.raises(MeasurementError):
        figures(case(name), VREFP, VREFN)


def test_counts_must_be_zero():
    text = case("trim_known.log").replace("undecided 0", "undecided 2")
    with pytest.raises(MeasurementError):
        parse_search(text)
    with pytest.raises(MeasurementError):
        parse_search(text.replace("undecided 2\n", ""))


def test_held_code_and_midpoint_decisions():
    # The same +3.0 mV of offset, with the ends decided at the midpoint and code 14 held
    print("reading a search with the ends decided at the midpoint and the code held")
    result = figures(case("trim_held.log"), VREFP, VREFN)
    assert result["offset_untrimmed_mv"] == pytest.approx(3.0, abs=1e-6)
    assert result["trim_code"] == 14
    assert result["offset_trimmed_mv"] == pytest.approx(0.75, abs=1e-6)
    assert result["covered"] == 1
    assert result["offset_trimmed_cold_mv"] == pytest.approx(1.25, abs=1e-6)
    assert result["offset_trimmed_hot_mv"] == pytest.approx(0.45, abs=1e-6)
    assert parse_search(case("trim_held.log")).sides == {0: -1, 31: 1}


def test_held_figures_only_where_measured():
    text = "\n".join(line for line in case("trim_held.log").splitlines() if not line.startswith("held"))
    result = figures(text, VREFP, VREFN)
    assert "offset_trimmed_cold_mv" not in result
    assert "offset_trimmed_hot_mv" not in result
    assert result["trim_code"] == 14


def test_uncovered_at_the_midpoint():
    print("reading a search whose two ends lie on the same side of the midpoint")
    text = case("trim_held.log").replace("midpoint 31 -1", "midpoint 31 1")
    assert figures(text, VREFP, VREFN)["covered"] == 0
    assert not is_covered({0: -1, 31: -1})
    assert is_covered({0: -1, 31: 1})


def test_midpoint_and_held_records():
    assert parse_midpoint("midpoint 31 -1") == (31, 1)
    assert parse_midpoint("midpoint 0 1") == (0, -1)
    with pytest.raises(MeasurementError, match="undecided"):
        parse_midpoint("midpoint 0 0")
    with pytest.raises(MeasurementError):
        parse_midpoint("midpoint 32 1")
    assert parse_held("held -20 14 0.79605 0.80245 0.7987 0.7988") == (-20.0, 14, pytest.approx(0.79875))
    with pytest.raises(MeasurementError, match="below"):
        parse_held("held -20 14 0.79605 0.80245 0.79605 0.79615")
    with pytest.raises(MeasurementError, match="above"):
        parse_held("held 85 14 0.79605 0.80245 0.80235 0.80245")
    with pytest.raises(MeasurementError, match="too wide"):
        parse_held("held 85 14 0.79605 0.80245 0.7990 0.7996")


@pytest.mark.parametrize("old, new", [
    ("midpoint 31 -1", ""),
    ("midpoint 0 1", "midpoint 0 0"),
    ("midpoint 0 1", "midpoint 0 1\nmidpoint 0 1"),
    ("held -20 14", "held -20 13"),
    ("held -20 14 0.79605 0.80245 0.7987 0.7988", "held -20 14 0.79605 0.80245 0.7987 0.79x88"),
    ("held 85 14", "held 27 14"),
    ("held 85 14 0.79605 0.80245 0.7995 0.7996", "held -20 14 0.79605 0.80245 0.7995 0.7996"),
    ("trip 13 0.79515 0.79835 0.7967 0.7968", "trip 13 0.79515 0.79835 0.79515 0.79525"),
])
def test_bad_held_searches_fail(old, new):
    # A missing or undecided end, a repeat, a held code other than the trim code, a garbled or
    # unnamed temperature, and a neighbour at its window edge
    print(f"reading trim_held.log with '{old}' replaced")
    text = case("trim_held.log")
    assert old in text
    with pytest.raises(MeasurementError):
        figures(text.replace(old, new), VREFP, VREFN)

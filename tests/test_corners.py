import io

import pytest

from jeweller.corners import Corner, corners_from, extrapolates, extrapolation_notes, format_name, parse_name, parse_list, warn_extrapolation


@pytest.mark.parametrize("name", ["tt_n40C_1v30", "tt_025C_1v80", "tt_100C_1v80", "ss_n40C_1v28", "ff_n40C_1v95",
                                  "tt_125C_1v30", "tt_085C_1v30"])
def test_round_trip(name):
    assert format_name(parse_name(name)) == name


def test_parse_values():
    assert parse_name("tt_n40C_1v30") == Corner("tt", -40.0, 1.3)
    assert parse_name("ss_100C_1v60") == Corner("ss", 100.0, 1.6)


@pytest.mark.parametrize("name", ["tt_25C_1v80", "tt_n040C_1v30", "tt_025C_1v8", "tt_025_1v80", "nokit", "",
                                  "TT_025C_1v80", "tt_025C_1.80"])
def test_garbled_names_fail(name):
    with pytest.raises(ValueError):
        parse_name(name)


def test_format_refuses_fractions():
    with pytest.raises(ValueError):
        format_name(Corner("tt", 25.5, 1.8))
    with pytest.raises(ValueError):
        format_name(Corner("tt", 25.0, 1.805))


@pytest.mark.parametrize("temp, outside", [(-40, False), (125, False), (-40.1, True), (125.1, True), (25, False)])
def test_extrapolation_bounds(temp, outside):
    assert extrapolates(temp) is outside


def test_extrapolation_is_reported():
    stream = io.StringIO()
    assert len(warn_extrapolation(Corner("tt", 150.0, 1.3), stream=stream)) == 1
    assert "extrapolated" in stream.getvalue()
    quiet = io.StringIO()
    assert warn_extrapolation(Corner("tt", 125.0, 1.3), stream=quiet) == []
    assert quiet.getvalue() == ""


@pytest.mark.parametrize("vdd, outside", [(1.27, True), (1.28, False), (1.95, False), (1.96, True), (1.3, False)])
def test_supply_extrapolation_bounds(vdd, outside):
    notes = extrapolation_notes(Corner("tt", 25.0, vdd), (1.28, 1.95))
    assert len(notes) == int(outside)
    if outside:
        assert "outside the kit's shipped corners, 1.28 to 1.95 V" in notes[0]


def test_supply_and_temperature_both_reported():
    stream = io.StringIO()
    assert len(warn_extrapolation(Corner("tt", -41.0, 2.0), (1.28, 1.95), stream)) == 2
    assert stream.getvalue().count("\n") == 2


@pytest.mark.parametrize("vdd", [0, -1, -0.01])
def test_supply_must_be_positive(vdd):
    with pytest.raises(ValueError, match="is not positive"):
        corners_from([vdd], [25], [])


def test_corner_name_with_no_supply_fails():
    with pytest.raises(ValueError, match="is not positive"):
        parse_name("tt_025C_0v00")


def test_smallest_named_supply_passes():
    assert corners_from([0.01], [25], [])[0].name == "tt_025C_0v01"


def test_corners_from_lists_and_names():
    found = corners_from([1.8, 1.3], [25, -40], ["tt_025C_1v80"])
    assert [corner.name for corner in found] == ["tt_025C_1v80", "tt_n40C_1v80", "tt_025C_1v30", "tt_n40C_1v30"]


def test_parse_list_garbled():
    assert parse_list("1.3, 1.8", "supply") == [1.3, 1.8]
    with pytest.raises(ValueError):
        parse_list("1.3,x", "supply")

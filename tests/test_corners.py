import io

import pytest

from jeweller.corners import Corner, corners_from, extrapolates, format_name, parse_name, parse_list, warn_extrapolation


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
    assert warn_extrapolation(Corner("tt", 150.0, 1.3), stream) is not None
    assert "extrapolated" in stream.getvalue()
    quiet = io.StringIO()
    assert warn_extrapolation(Corner("tt", 125.0, 1.3), quiet) is None
    assert quiet.getvalue() == ""


def test_corners_from_lists_and_names():
    found = corners_from([1.8, 1.3], [25, -40], ["tt_025C_1v80"])
    assert [corner.name for corner in found] == ["tt_025C_1v80", "tt_n40C_1v80", "tt_025C_1v30", "tt_n40C_1v30"]


def test_parse_list_garbled():
    assert parse_list("1.3, 1.8", "supply") == [1.3, 1.8]
    with pytest.raises(ValueError):
        parse_list("1.3,x", "supply")

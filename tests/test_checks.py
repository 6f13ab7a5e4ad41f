import pytest

from jeweller.checks import CheckFailed, reporting_failure
from jeweller.kit import KitError


@pytest.mark.parametrize("error", [CheckFailed("no table"), KitError("no table")])
def test_a_failure_writes_the_lines_so_far_and_raises(tmp_path, error):
    report = tmp_path / "check" / "slope.txt"
    lines = []
    with pytest.raises(CheckFailed, match="no table"):
        with reporting_failure("slope", report, lines):
            lines.append("tt 1.30 V: -40 C against 125 C")
            raise error
    assert report.read_text() == "tt 1.30 V: -40 C against 125 C\ncheck slope failed: no table\n"


def test_another_error_is_not_taken_for_a_failed_check(tmp_path):
    with pytest.raises(ZeroDivisionError):
        with reporting_failure("slope", tmp_path / "slope.txt", []):
            raise ZeroDivisionError
    assert not (tmp_path / "slope.txt").exists()


def test_a_body_that_ends_writes_no_report(tmp_path):
    with reporting_failure("slope", tmp_path / "slope.txt", ["line"]):
        pass
    assert not (tmp_path / "slope.txt").exists()

import shutil
from pathlib import Path

import pytest

from jeweller.cli import main
from jeweller.misses import MissError, compare, read_misses, wanted_rows

CASE = Path(__file__).parent / "cases" / "misses_corner"
KEY = "arc:sky130_fd_sc_hd__inv_made_up/tt_n40C_1v30/A-Y/negative_unate/combinational"


def corner(tmp_path, text=None):
    folder = tmp_path / "tt_n40C_1v30"
    shutil.copytree(CASE, folder)
    if text is not None:
        (folder / "misses.csv").write_text(text)
    return folder


def test_one_row_per_arc_with_its_largest_error(tmp_path):
    rows = wanted_rows([corner(tmp_path)])
    assert list(rows) == [KEY]
    assert "cell_fall lies 6.40 % from its direct run, past the bound," in rows[KEY]


def test_largest_error_in_either_order(tmp_path):
    lines = (CASE / "misses.csv").read_text().splitlines()
    swapped = "\n".join([lines[0], lines[2], lines[1]]) + "\n"
    assert "6.40 %" in wanted_rows([corner(tmp_path, swapped)])[KEY]


def test_missing_row_and_stale_row(tmp_path):
    folder = corner(tmp_path)
    missing, stale = compare([folder], "# nothing listed\n")
    assert len(missing) == 1 and missing[0].startswith(KEY)
    assert stale == []

    missing, stale = compare([folder], f"{KEY}    left out\n")
    assert (missing, stale) == ([], [])

    empty = corner(tmp_path / "clean", "cell,arc,kind,corner,slew,load,table,simulated,error_pct\n")
    missing, stale = compare([empty], f"{KEY}    left out\n")
    assert (missing, stale) == ([], [KEY])


def test_row_of_a_cell_not_built_here_is_not_stale(tmp_path):
    empty = corner(tmp_path, "cell,arc,kind,corner,slew,load,table,simulated,error_pct\n")
    other = "arc:sky130_fd_sc_hd__other_1/tt_n40C_1v30/A-Y/negative_unate/combinational    left out\n"
    assert compare([empty], other) == ([], [])


def test_missing_file_fails(tmp_path):
    folder = corner(tmp_path)
    (folder / "misses.csv").unlink()
    with pytest.raises(MissError, match="does not exist"):
        wanted_rows([folder])


@pytest.mark.parametrize("text", [
    "cell,arc,kind\n",
    "cell,arc,kind,corner,slew,load,table,simulated,error_pct\nsky130_fd_sc_hd__inv_made_up,A-Y,cell_rise,"
    "tt_n40C_1v30,0.2,0.01,0.105,0.1,\n",
    "cell,arc,kind,corner,slew,load,table,simulated,error_pct\nsky130_fd_sc_hd__inv_made_up,A-Y,cell_rise,"
    "tt_n40C_1v30,0.2,0.01,0.105,0.1,lots\n",
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(MissError):
        read_misses(corner(tmp_path, text) / "misses.csv")


def test_command_exit_status(tmp_path, capsys):
    folder = corner(tmp_path)
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    assert main(["misses", str(folder), "--pending", str(pending)]) == 1
    assert KEY in capsys.readouterr().out

    pending.write_text(f"{KEY}    left out\n")
    assert main(["misses", str(folder), "--pending", str(pending)]) == 0

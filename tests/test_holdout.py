import csv
import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from jeweller import char, holdout
from jeweller.arcs import Arc
from jeweller.cli import main
from jeweller.holdout import (FIELDS, Entry, HoldoutError, LeftOut, Row, Summary, compare, compare_cell,
                              compare_power, compare_sums, format_histograms, histogram, median, state_key, summarise,
                              write_errors)
from jeweller.liberty.read import PowerValues, read_power, read_values
from kit_tree import empty_kit

CASES = Path(__file__).parent / "cases"
KIT_LIBRARY = CASES / "holdout_kit.lib"
PROJECT_LIBRARY = CASES / "holdout_project.lib"
CELL = "sky130_fd_sc_hd__made_up_1"
CORNER = "tt_025C_1v80"
UNSHIPPED = "tt_n40C_1v30"
A_ARC = ("Y", "A", "combinational", "negative_unate")
B_ARC = ("Y", "B", "combinational", "negative_unate")


def case_values(path):
    return read_values(path, CELL)


def case_power(path):
    return read_power(path, CELL)


def power_rows(missed=frozenset({B_ARC})):
    return compare_power(CELL, case_power(PROJECT_LIBRARY), case_power(KIT_LIBRARY), set(missed),
                         case_values(KIT_LIBRARY))


def entry_at(entries, slew, load):
    found = [entry for entry in entries if (entry.slew, entry.load) == (slew, load)]
    assert len(found) == 1, entries
    return found[0]


# the entry recomputed by hand (the holdout check)

def test_error_of_one_entry_recomputed_by_hand():
    kit = case_values(KIT_LIBRARY)[(*A_ARC, "cell_rise")]
    project = case_values(PROJECT_LIBRARY)[(*A_ARC, "cell_rise")]

    # slew 0.1 and load 0.01 are the kit's second and second points, and the project's third and third
    assert (kit[0][1], kit[1][1]) == (0.1, 0.01)
    assert (project[0][2], project[1][2]) == (0.1, 0.01)
    kit_value = kit[2][1][1]
    project_value = project[2][2][2]
    assert (kit_value, project_value) == (0.05, 0.046)
    by_hand = 100 * (0.046 - 0.05) / 0.05
    assert by_hand == pytest.approx(-8.0)

    rows, _ = compare_cell(CELL, case_values(PROJECT_LIBRARY), case_values(KIT_LIBRARY), {B_ARC})
    found = [row.entry for row in rows if row.table == "cell_rise" and row.related_pin == "A"
             and (row.entry.slew, row.entry.load) == (0.1, 0.01)]
    assert len(found) == 1
    assert (found[0].project, found[0].kit) == (project_value, kit_value)
    assert found[0].error_pct == by_hand


# comparison

def test_refined_points_are_left_out():
    kit = case_values(KIT_LIBRARY)[(*A_ARC, "cell_rise")]
    project = case_values(PROJECT_LIBRARY)[(*A_ARC, "cell_rise")]
    entries = compare(project, kit)
    assert [(entry.slew, entry.load) for entry in entries] == [
        (0.01, 0.001), (0.01, 0.01), (0.01, 0.1), (0.1, 0.001), (0.1, 0.01), (0.1, 0.1)]
    assert all(entry.project != 9 for entry in entries)


def test_kit_index_is_matched_by_value_not_position():
    project = ([0.01, 0.02, 0.1], [0.001, 0.01], [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]])
    kit = ([0.02, 0.1], [0.01], [[5.0], [8.0]])
    entries = compare(project, kit)
    assert [(entry.slew, entry.load, entry.project, entry.kit) for entry in entries] == [
        (0.02, 0.01, 4.0, 5.0), (0.1, 0.01, 6.0, 8.0)]
    assert [entry.error_pct for entry in entries] == [100 * (4.0 - 5.0) / 5.0, 100 * (6.0 - 8.0) / 8.0]


def test_index_printed_to_seven_digits_is_matched():
    project = ([0.0230506, 0.122474], [0.00187299, 0.0262825], [[1.0, 2.0], [3.0, 4.0]])
    kit = ([0.0230506000, 0.1224740000], [0.0018729910, 0.0262825100], [[1.0, 2.0], [3.0, 4.0]])
    assert [entry.error_pct for entry in compare(project, kit)] == [0.0, 0.0, 0.0, 0.0]


def test_project_point_just_within_the_match_is_taken():
    project = ([0.1 * (1 + 0.9e-6)], [0.01], [[2.0]])
    assert compare(project, ([0.1], [0.01], [[1.0]]))[0].project == 2.0


@pytest.mark.parametrize("axis", [0, 1])
def test_kit_point_missing_from_the_project_fails(axis):
    project = [[0.1], [0.01], [[2.0]]]
    project[axis] = [project[axis][0] * (1 + 1.1e-6)]
    with pytest.raises(HoldoutError, match=f"index_{axis + 1} has no point at the kit's"):
        compare(tuple(project), ([0.1], [0.01], [[1.0]]))


@pytest.mark.parametrize("values, problem", [
    ([[1.0, 2.0]], "not 2 rows of 2"),
    ([[1.0, 2.0], [3.0]], "not 2 rows of 2"),
    ([[1.0, 2.0], [3.0, 4.0, 5.0]], "not 2 rows of 2"),
])
def test_garbled_table_fails(values, problem):
    good = ([0.01, 0.1], [0.001, 0.01], [[1.0, 2.0], [3.0, 4.0]])
    with pytest.raises(HoldoutError, match=f"kit table's values are {problem}"):
        compare(good, ([0.01, 0.1], [0.001, 0.01], values))
    with pytest.raises(HoldoutError, match=f"project table's values are {problem}"):
        compare(([0.01, 0.1], [0.001, 0.01], values), good)


def test_empty_or_falling_index_fails():
    good = ([0.01, 0.1], [0.001, 0.01], [[1.0, 2.0], [3.0, 4.0]])
    with pytest.raises(HoldoutError, match="empty index"):
        compare(good, ([], [0.001, 0.01], []))
    with pytest.raises(HoldoutError, match="index_1 does not rise"):
        compare(good, ([0.1, 0.01], [0.001, 0.01], [[1.0, 2.0], [3.0, 4.0]]))


def test_zero_kit_entry_fails():
    with pytest.raises(HoldoutError, match="is 0, so it has no relative error"):
        compare(([0.1], [0.01], [[2.0]]), ([0.1], [0.01], [[0.0]]))


def test_cell_rows_and_arcs_left_out_by_char():
    rows, left_out = compare_cell(CELL, case_values(PROJECT_LIBRARY), case_values(KIT_LIBRARY), {B_ARC})
    assert len(rows) == 4 * 6
    assert {row.related_pin for row in rows} == {"A"}
    assert sorted(arc.table for arc in left_out) == sorted(["cell_rise", "cell_fall", "rise_transition",
                                                            "fall_transition"])
    assert {(arc.output, arc.related_pin, arc.timing_type, arc.timing_sense) for arc in left_out} == {B_ARC}

    errors = {table: [row.entry.error_pct for row in rows if row.table == table]
              for table in ("cell_fall", "rise_transition", "fall_transition")}
    assert errors["cell_fall"] == [0.0] * 6
    assert errors["rise_transition"] == pytest.approx([20.0] * 6)
    assert errors["fall_transition"] == pytest.approx([-50.0] * 6)


def test_arc_absent_and_not_missed_fails():
    with pytest.raises(HoldoutError, match="no cell_fall for combinational negative_unate B to Y, and char did not"):
        compare_cell(CELL, case_values(PROJECT_LIBRARY), case_values(KIT_LIBRARY), set())


def test_table_the_kit_lacks_fails():
    kit = case_values(KIT_LIBRARY)
    del kit[(*A_ARC, "fall_transition")]
    with pytest.raises(HoldoutError, match="the kit has no fall_transition for combinational negative_unate A to Y"):
        compare_cell(CELL, case_values(PROJECT_LIBRARY), kit, {B_ARC})


# histograms and median

def test_histogram_edges():
    assert histogram([-10.0, -9.999, -5.0001, 4.9999, 5.0], 5.0) == [
        (-10.0, -5.0, 3), (-5.0, 0.0, 0), (0.0, 5.0, 1), (5.0, 10.0, 1)]


def test_histogram_in_either_order():
    errors = [12.5, -3.0, 0.0, 7.5, -3.0]
    assert histogram(errors) == histogram(list(reversed(errors)))
    assert histogram(errors) == [(-5.0, 0.0, 2), (0.0, 5.0, 1), (5.0, 10.0, 1), (10.0, 15.0, 1)]


def test_histogram_open_bins_past_the_range():
    bins = histogram([-100.001, -100.0, 99.999, 100.0], 5.0, 100.0)
    assert len(bins) == 2 + 40
    assert bins[:2] == [(-math.inf, -100.0, 1), (-100.0, -95.0, 1)]
    assert bins[-2:] == [(95.0, 100.0, 1), (100.0, math.inf, 1)]


def test_histogram_of_nothing_or_not_a_number_fails():
    with pytest.raises(HoldoutError, match="no error to bin"):
        histogram([])
    with pytest.raises(HoldoutError, match="not a finite number"):
        histogram([1.0, math.nan])


@pytest.mark.parametrize("errors, middle", [
    ([-3.0, 1.0, 2.0], 1.0),
    ([2.0, 1.0, -3.0], 1.0),
    ([-4.0, 1.0, 3.0, 2.0], 1.5),
    ([2.0, 3.0, 1.0, -4.0], 1.5),
])
def test_median(errors, middle):
    assert median(errors) == middle


def row_of(cell, table, error):
    return Row(cell, "A", "Y", "combinational", "negative_unate", table, Entry(0.1, 0.01, 1.0, 1.0, error))


def test_cell_medians_by_hand():
    rows = [row_of("sky130_fd_sc_hd__first_1", "cell_rise", error) for error in (-12.0, 3.0, 5.0)]
    rows += [row_of("sky130_fd_sc_hd__second_1", "fall_transition", error) for error in (2.0, -4.0)]

    # first: |errors| 12, 3, 5 give 5 and the signed ones 3; second: 2 and 4 give 3, signed -1; all five: |errors|
    # 2, 3, 4, 5, 12 give 4, signed -12, -4, 2, 3, 5 give 2
    assert holdout.cell_medians(rows) == [("sky130_fd_sc_hd__first_1", 3, 5.0, 3.0),
                                          ("sky130_fd_sc_hd__second_1", 2, 3.0, -1.0), ("all cells", 5, 4.0, 2.0)]
    text = holdout.format_cell_medians(rows)
    assert "first_1" in text and "all cells" in text


def test_cell_medians_take_delays_and_transitions_alone():
    rows = [row_of("sky130_fd_sc_hd__first_1", "cell_rise", 10.0), row_of("sky130_fd_sc_hd__first_1", "energy", 90.0)]
    assert holdout.cell_medians(rows)[0] == ("sky130_fd_sc_hd__first_1", 1, 10.0, 10.0)


def test_cell_medians_of_nothing_fail():
    with pytest.raises(HoldoutError):
        holdout.cell_medians([])


def test_median_of_nothing_fails():
    with pytest.raises(HoldoutError, match="no error"):
        median([])


def test_text_histograms_give_count_median_and_arcs_left_out():
    rows, left_out = compare_cell(CELL, case_values(PROJECT_LIBRARY), case_values(KIT_LIBRARY), {B_ARC})
    summaries = summarise(rows, left_out)
    assert [summary.name for summary in summaries] == [
        "combinational cell_rise", "combinational cell_fall", "combinational rise_transition",
        "combinational fall_transition"]

    # cell_rise errors are -9, -9, -4, -11, -8 and -4, so the middle two are -9 and -8
    assert summaries[0].median == pytest.approx(-8.5)
    text = format_histograms(summaries)
    assert "combinational cell_rise: 6 entries, median -8.50 %" in text
    assert "    -15.0 to   -10.0 %       1  " + "#" * 17 + "\n" in text
    assert "    -10.0 to    -5.0 %       3  " + "#" * holdout.BAR_WIDTH + "\n" in text
    assert "     -5.0 to     0.0 %       2  " + "#" * 33 + "\n" in text
    assert text.count(f"{CELL} B to Y negative_unate was left out by char as a miss and has no entries") == 4


def test_class_with_every_arc_left_out_has_no_entries():
    arc = LeftOut(CELL, "B", "Y", "combinational", "negative_unate", "cell_rise")
    summaries = summarise([], [arc])
    assert summaries[0].median is None
    assert format_histograms(summaries).splitlines()[:2] == [
        "combinational cell_rise: no entries",
        f"  {CELL} B to Y negative_unate was left out by char as a miss and has no entries"]


def test_plot_is_a_png(tmp_path):
    summaries = [Summary("combinational", "cell_rise", [-10.0, -8.0, -250.0]),
                 Summary("combinational", "cell_fall", [], [LeftOut(CELL, "B", "Y", "combinational",
                                                                    "negative_unate", "cell_fall")])]
    path = tmp_path / "histograms.png"
    holdout.plot_histograms(summaries, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# errors.csv

def test_errors_csv(tmp_path):
    entry = Entry(0.1, 0.01, 0.046, 0.05, 100 * (0.046 - 0.05) / 0.05)
    rows = [Row(CELL, "A", "Y", "combinational", "negative_unate", "cell_rise", entry)]
    path = tmp_path / "errors.csv"
    write_errors(path, rows)
    with open(path, newline="") as handle:
        read_back = list(csv.DictReader(handle))
    assert tuple(read_back[0]) == FIELDS
    assert read_back == [{"cell": CELL, "related_pin": "A", "output": "Y", "timing_type": "combinational",
                          "timing_sense": "negative_unate", "when": "", "table": "cell_rise", "slew": "0.1",
                          "load": "0.01", "project": "0.046", "kit": "0.05", "error_pct": "-8.0000"}]


def test_errors_csv_of_a_leakage_state_has_no_slew_or_load(tmp_path):
    entry = Entry(None, None, 0.021, 0.02, 5.0)
    path = tmp_path / "errors.csv"
    write_errors(path, [Row(CELL, "", "", "leakage", "", "state", entry, "!A&!B")])
    with open(path, newline="") as handle:
        read_back = list(csv.DictReader(handle))
    assert read_back == [{"cell": CELL, "related_pin": "", "output": "", "timing_type": "leakage", "timing_sense": "",
                          "when": "!A&!B", "table": "state", "slew": "", "load": "", "project": "0.021",
                          "kit": "0.02", "error_pct": "5.0000"}]


# the command, with char replaced by a copy of the case library

@pytest.fixture
def made_up_kit(tmp_path):
    root = tmp_path / "kit"
    liberty_dir = empty_kit(root)
    shutil.copy(KIT_LIBRARY, liberty_dir / f"sky130_fd_sc_hd__{CORNER}.lib")
    netlist = root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    netlist.write_text(f".subckt {CELL} A B VGND VNB VPB VPWR Y\n.ends\n")
    return root


@pytest.fixture
def stand_in(monkeypatch):
    """Stands in for char: writes the case library as the project's and marks the B arc a miss."""
    state = SimpleNamespace(calls=[], library=PROJECT_LIBRARY.read_text(), misses={1: ["a miss"]})

    def run_char(plan, out, pdk=None, template=None, jobs=None, build="build", command="", progress=None,
                 refine=False, shared_index=True, index_root=None, netlist=None):
        state.calls.append(SimpleNamespace(plan=plan, out=Path(out), template=template, shared_index=shared_index,
                                           netlist=netlist))
        (corner, _), = plan
        folder = Path(out) / corner.name
        folder.mkdir(parents=True)
        if state.library is not None:
            (folder / f"{CELL}.lib").write_text(state.library)
        arcs = [Arc(CELL, "A", "Y", "negative_unate", "combinational", ()),
                Arc(CELL, "B", "Y", "negative_unate", "combinational", ())]
        return [SimpleNamespace(view=SimpleNamespace(name=CELL), arcs=arcs, misses=state.misses,
                                power_misses={}, own={}, built_on=0.0)], 90.0

    monkeypatch.setattr(char, "run_char", run_char)
    return state


@pytest.fixture
def cells_file(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text(f"{CELL}\n")
    return path


def holdout_main(tmp_path, cells_file, corner, pdk):
    return main(["holdout", "--corner", corner, "--pdk", str(pdk), "--cells", str(cells_file),
                 "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build"), "--jobs", "1"])


def test_command_writes_errors_and_histograms(made_up_kit, stand_in, cells_file, tmp_path, capsys):
    assert holdout_main(tmp_path, cells_file, CORNER, made_up_kit) == 0

    folder = tmp_path / "out" / CORNER
    assert len(stand_in.calls) == 1
    assert stand_in.calls[0].template == CORNER
    assert stand_in.calls[0].shared_index is False
    assert stand_in.calls[0].out == tmp_path / "out" / f".{CORNER}.partial" / "lib"
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == [CORNER]
    assert [(corner.name, cells) for corner, cells in stand_in.calls[0].plan] == [(CORNER, [CELL])]
    assert (folder / "lib" / CORNER / f"{CELL}.lib").is_file()

    with open(folder / "errors.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    timed = [row for row in rows if row["timing_type"] == "combinational"]
    assert len(timed) == 4 * 6
    assert {row["related_pin"] for row in timed} == {"A"}

    # 4 leakage states, 2 slews of 2 edges on each of 2 inputs, and the 6 kit points of the one output group kept
    counts = {}
    for row in rows:
        counts[(row["timing_type"], row["table"])] = counts.get((row["timing_type"], row["table"]), 0) + 1
    assert {key: count for key, count in counts.items() if key[0] != "combinational"} == {
        ("leakage", "state"): 4, ("input energy", "rise_power"): 4, ("input energy", "fall_power"): 4,
        ("output energy", "rise+fall"): 6}
    assert [row["when"] for row in rows if row["timing_type"] == "leakage"] == ["!A&!B", "!A&B", "A&!B", "A&B"]

    text = (folder / "histograms.txt").read_text()
    assert "combinational cell_rise: 6 entries, median -8.50 %" in text
    assert "leakage state: 4 entries, median 2.50 %" in text
    assert "output energy rise+fall: 6 entries, median 4.64 %" in text
    assert f"{CELL} B to Y negative_unate was left out by char as a miss and has no entries" in text
    assert f"{CELL} B to Y negative_unate was left out by char as a miss" in text
    assert "medians per cell over its delay and transition entries" in text
    assert stand_in.calls[0].netlist is None
    assert (folder / "histograms.png").read_bytes()[:4] == b"\x89PNG"

    out = capsys.readouterr().out.splitlines()
    assert out[0].split() == ["class", "entries", "median_pct"]
    assert out[1].split() == ["combinational", "cell_rise", "6", "-8.50"]
    assert [line.split() for line in out[5:9]] == [
        ["leakage", "state", "4", "2.50"], ["input", "energy", "rise_power", "4", "2.50"],
        ["input", "energy", "fall_power", "4", "5.00"], ["output", "energy", "rise+fall", "6", "4.64"]]

    # the per-cell medians stay over the 24 delay and transition entries
    assert out[-1].split()[:3] == ["all", "cells", "24"]


def test_the_netlist_source_reaches_char(made_up_kit, stand_in, cells_file, tmp_path):
    assert main(["holdout", "--corner", CORNER, "--pdk", str(made_up_kit), "--cells", str(cells_file), "--out",
                 str(tmp_path / "out"), "--build", str(tmp_path / "build"), "--jobs", "1", "--netlist", "plain"]) == 0
    assert stand_in.calls[0].netlist == "plain"


def test_nokit_fails_before_char(stand_in, cells_file, tmp_path, capsys):
    assert holdout_main(tmp_path, cells_file, CORNER, "nokit") == 1
    assert "nokit is not a kit" in capsys.readouterr().err
    assert stand_in.calls == []


def test_corner_the_kit_does_not_ship_fails_before_char(stand_in, cells_file, tmp_path, capsys, pdk):
    assert holdout_main(tmp_path, cells_file, UNSHIPPED, pdk) == 1
    error = capsys.readouterr().err
    assert f"ships no sky130_fd_sc_hd Liberty at {UNSHIPPED}" in error
    assert "tt_025C_1v80" in error
    assert stand_in.calls == []


def test_garbled_corner_name_fails_before_char(stand_in, cells_file, tmp_path, capsys, pdk):
    assert holdout_main(tmp_path, cells_file, "tt_25C_1v8", pdk) == 1
    assert "is not of the kit's form" in capsys.readouterr().err
    assert stand_in.calls == []


def test_missing_project_library_fails(made_up_kit, stand_in, cells_file, tmp_path, capsys):
    stand_in.library = None
    assert holdout_main(tmp_path, cells_file, CORNER, made_up_kit) == 1
    assert f"{CELL}.lib" in capsys.readouterr().err
    assert not (tmp_path / "out" / CORNER / "errors.csv").exists()


def test_garbled_project_library_fails(made_up_kit, stand_in, cells_file, tmp_path, capsys):
    stand_in.library = PROJECT_LIBRARY.read_text().replace('"0.0182, 9, 0.0364, 0.192"', '"0.0182, 9, 0.0x64"')
    assert holdout_main(tmp_path, cells_file, CORNER, made_up_kit) == 1
    assert "0.0x64" in capsys.readouterr().err
    assert not (tmp_path / "out" / CORNER / "errors.csv").exists()


def test_every_arc_left_out_fails(made_up_kit, stand_in, cells_file, tmp_path, capsys):
    text = PROJECT_LIBRARY.read_text()
    start = text.index("            timing () {")
    end = text.index("\n        }\n    }\n}")
    stand_in.library = text[:start] + text[end + 1:]
    stand_in.misses = {0: ["a miss"], 1: ["a miss"]}
    assert holdout_main(tmp_path, cells_file, CORNER, made_up_kit) == 1
    assert "no entry was compared" in capsys.readouterr().err


# the default cell list does not hang on the working folder

def test_default_cells_from_another_folder(tmp_path, monkeypatch, capsys):
    taken = {}

    def run_holdout(name, cells, *rest):
        taken["cells"] = cells
        raise holdout.HoldoutError("stopped after the cells were read")

    monkeypatch.setattr(holdout, "run_holdout", run_holdout)
    monkeypatch.chdir(tmp_path)

    assert main(["holdout", "--corner", "tt_025C_1v80"]) == 1
    cells = Path(__file__).resolve().parents[1] / "cells"
    listed = (cells / "hd6.txt").read_text().split() + (cells / "mapping.txt").read_text().split()
    assert taken["cells"] == listed and len(listed) == 8
    assert "stopped after the cells were read" in capsys.readouterr().err


def test_missing_cell_list_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["holdout", "--corner", "tt_025C_1v80", "--cells", "absent.txt"]) == 1
    assert "absent.txt" in capsys.readouterr().err


def test_a_scalar_kit_table_is_named_and_not_compared():
    key = ("Z", "TE_B", "three_state_disable", "positive_unate", "rise_transition")
    delay = ("Z", "TE_B", "three_state_disable", "positive_unate", "cell_rise")
    kit_values = {key: ([], [], [[0.0]]), delay: ([0.1, 0.2], [0.01, 0.02], [[1.0, 2.0], [3.0, 4.0]])}
    project_values = {key: ([0.1, 0.2], [0.01, 0.02], [[0.03, 0.04], [0.05, 0.06]]),
                      delay: ([0.1, 0.2], [0.01, 0.02], [[1.1, 2.0], [3.0, 4.0]])}
    rows, left_out = compare_cell("ebufn", project_values, kit_values, set())
    assert len(rows) == 4 and {row.table for row in rows} == {"cell_rise"}
    assert [(arc.table, arc.reason) for arc in left_out] == [("rise_transition", "is a scalar table in the kit")]
    text = format_histograms(summarise(rows, left_out))
    assert "ebufn TE_B to Z positive_unate is a scalar table in the kit and has no entries" in text


# power: leakage per state, input energy per edge and output energy as rise plus fall

def test_leakage_median_recomputed_by_hand():
    rows, _ = power_rows()
    leakage = [row for row in rows if row.arc_class == ("leakage", "state")]

    # the kit's states hold 0.02, 0.05, 0.04 and 0.08 nW and the project's 0.021, 0.045, 0.048 and 0.08, so the
    # errors are +5, -10, +20 and 0 % and the middle two of -10, 0, 5, 20 give 2.5 %
    assert [(row.when, row.entry.project, row.entry.kit) for row in leakage] == [
        ("!A&!B", 0.021, 0.02), ("!A&B", 0.045, 0.05), ("A&!B", 0.048, 0.04), ("A&B", 0.08, 0.08)]
    assert [row.entry.error_pct for row in leakage] == pytest.approx([5.0, -10.0, 20.0, 0.0])
    assert summarise(leakage, [])[0].median == pytest.approx(2.5)


def test_output_energy_is_rise_plus_fall_recomputed_by_hand():
    rows, _ = power_rows()
    found = [row for row in rows if row.arc_class == ("output energy", "rise+fall")
             and (row.entry.slew, row.entry.load) == (0.1, 0.01)]
    assert len(found) == 1

    # at slew 0.1 and load 0.01 the kit holds 0.013 rising and -0.001 falling, and the project 0.0138 and -0.0012 at
    # its third row and third column; alone they would be +6.2 % and +20 %, the sums 0.0126 against 0.012 are +5 %
    assert found[0].entry.kit == pytest.approx(0.013 - 0.001)
    assert found[0].entry.project == pytest.approx(0.0138 - 0.0012)
    assert found[0].entry.error_pct == pytest.approx(100 * (0.0126 - 0.012) / 0.012)
    assert found[0].entry.error_pct == pytest.approx(5.0)


def test_energy_entries_lie_at_the_kits_points_only():
    rows, _ = power_rows()
    inputs = [row for row in rows if row.timing_type == "input energy"]
    assert {row.entry.slew for row in inputs} == {0.01, 0.1}
    assert all(row.entry.load is None and row.entry.project != 9 for row in inputs)
    outputs = [row for row in rows if row.timing_type == "output energy"]
    assert len(outputs) == 6 and all(abs(row.entry.project) < 1 for row in outputs)


def test_a_missed_arc_leaves_its_output_group_out_by_name():
    _, left_out = power_rows()
    assert [(arc.related_pin, arc.output, arc.arc_class) for arc in left_out] == [
        ("B", "Y", ("output energy", "rise+fall"))]
    assert f"{CELL} B to Y negative_unate was left out by char as a miss" in format_histograms(summarise([], left_out))


def test_an_energy_miss_leaves_the_power_out_and_keeps_the_timing():
    arcs = [Arc(CELL, "A", "Y", "negative_unate", "combinational", ()),
            Arc(CELL, "B", "Y", "negative_unate", "combinational", ())]
    job = SimpleNamespace(arcs=arcs, misses={}, power_misses={1: ["fall_power"]})
    assert holdout.missed_arcs(job, job.misses) == set()
    assert holdout.missed_arcs(job, job.misses, job.power_misses) == {B_ARC}
    timing = SimpleNamespace(arcs=arcs, misses={0: ["cell_rise"]}, power_misses={1: ["fall_power"]})
    assert holdout.missed_arcs(timing, timing.misses) == {A_ARC}
    assert holdout.missed_arcs(timing, timing.power_misses, timing.misses) == {A_ARC, B_ARC}


def test_a_kit_group_without_a_project_group_fails_where_char_wrote_power():
    with pytest.raises(HoldoutError, match="no internal_power from B to Y, and char did not leave an arc"):
        power_rows(missed=set())


def test_a_project_library_without_power_fails():
    with pytest.raises(HoldoutError, match="has no leakage_power or internal_power group, where the kit has"):
        compare_power(CELL, PowerValues(), case_power(KIT_LIBRARY), {B_ARC})


@pytest.mark.parametrize("part, message", [
    ("leakage", "no leakage_power when A&B"),
    ("inputs", "no internal_power on input B"),
    ("outputs", "no internal_power from A to Y"),
])
def test_a_missing_power_group_fails(part, message):
    project = case_power(PROJECT_LIBRARY)
    held = getattr(project, part)
    for key in [key for key in held if key == "A&B" or "B" == key[0] or key[:2] == ("Y", "A")]:
        del held[key]
    with pytest.raises(HoldoutError, match=message):
        compare_power(CELL, project, case_power(KIT_LIBRARY), {B_ARC}, case_values(KIT_LIBRARY))


def test_a_group_with_one_edge_fails():
    project = case_power(PROJECT_LIBRARY)
    del project.outputs[("Y", "A", None, "fall_power")]
    with pytest.raises(HoldoutError, match="internal_power from A to Y: the project's group has no fall_power"):
        compare_power(CELL, project, case_power(KIT_LIBRARY), {B_ARC}, case_values(KIT_LIBRARY))


@pytest.mark.parametrize("part, key, message", [
    ("leakage", "!A", "the kit has no leakage_power when !A"),
    ("inputs", ("Y", None, None, "rise_power"), "the kit has no internal_power on input Y"),
    ("outputs", ("Y", "C", None, "rise_power"), "the kit has no internal_power from C to Y"),
])
def test_a_power_group_the_kit_lacks_fails(part, key, message):
    project = case_power(PROJECT_LIBRARY)
    getattr(project, part)[key] = 0.03 if part == "leakage" else ([0.01, 0.1], [], [[1.0, 2.0]])
    with pytest.raises(HoldoutError, match=message):
        compare_power(CELL, project, case_power(KIT_LIBRARY), {B_ARC}, case_values(KIT_LIBRARY))


def test_a_zero_kit_leakage_fails():
    kit = case_power(KIT_LIBRARY)
    kit.leakage["A&B"] = 0.0
    with pytest.raises(HoldoutError, match="leakage when A&B is 0, so it has no relative error"):
        compare_power(CELL, case_power(PROJECT_LIBRARY), kit, {B_ARC}, case_values(KIT_LIBRARY))


def test_a_zero_kit_sum_fails():
    kit = {"rise_power": ([0.1], [0.01], [[0.002]]), "fall_power": ([0.1], [0.01], [[-0.002]])}
    with pytest.raises(HoldoutError, match="rise plus fall at slew 0.1, load 0.01 is 0, so it has no relative error"):
        compare_sums(kit, kit)


def test_sums_are_taken_where_the_two_tables_lie_on_different_indices():
    project = {"rise_power": ([0.01, 0.1], [0.01], [[1.0], [2.0]]), "fall_power": ([0.1], [0.001, 0.01], [[5.0, 3.0]])}
    kit = {"rise_power": ([0.1], [0.01], [[4.0]]), "fall_power": ([0.1, 1.0], [0.01], [[1.0], [7.0]])}
    entries = compare_sums(project, kit)
    assert [(entry.slew, entry.load, entry.project, entry.kit) for entry in entries] == [(0.1, 0.01, 5.0, 5.0)]


def test_a_power_point_printed_to_fewer_digits_is_matched():
    # the kit prints nand2_1's power load 0.001316547 and its delay load 0.00131655, on which char writes energy
    project = {kind: ([0.01], [0.00131655], [[1.0]]) for kind in ("rise_power", "fall_power")}
    kit = {kind: ([0.01], [0.001316547], [[1.0]]) for kind in ("rise_power", "fall_power")}
    assert compare_sums(project, kit)[0].error_pct == 0.0
    project = {kind: ([0.01], [0.0013166], [[1.0]]) for kind in ("rise_power", "fall_power")}
    with pytest.raises(HoldoutError, match="index_2 has no point at the kit's 0.00131655"):
        compare_sums(project, kit)


def test_garbled_power_table_fails():
    project = case_power(PROJECT_LIBRARY)
    project.inputs[("A", None, None, "rise_power")] = ([0.01, 0.055, 0.1], [], [[0.0042, 9.0]])
    with pytest.raises(HoldoutError, match="input A rise_power: the project table is not one row of 3 values"):
        compare_power(CELL, project, case_power(KIT_LIBRARY), {B_ARC}, case_values(KIT_LIBRARY))


@pytest.mark.parametrize("first, second", [
    ("!A&B", "B&!A"),
    ("(A&!B)|(!A&B)", "(B&!A)|(A&!B)"),
    ("A", " A "),
])
def test_when_states_match_in_any_order(first, second):
    assert state_key(first) == state_key(second)
    assert state_key(first) != state_key("A&B")


def test_a_kit_group_without_when_stands_for_each_state_group():
    # fa_1's SUM: the kit writes one group from A, char one group per sense, each with its states
    table = ([0.01, 0.1], [0.001, 0.01], [[1.0, 2.0], [3.0, 4.0]])
    doubled = ([0.01, 0.1], [0.001, 0.01], [[2.0, 4.0], [6.0, 8.0]])
    kit = PowerValues(outputs={("SUM", "A", None, kind): table for kind in ("rise_power", "fall_power")})
    project = PowerValues(outputs={("SUM", "A", when, kind): values for when, values in (("B&CIN", table),
                                                                                          ("!B&CIN", doubled))
                                   for kind in ("rise_power", "fall_power")})
    rows, left_out = compare_power("fa_1", project, kit, set())
    assert left_out == []
    assert {row.when: [] for row in rows} == {"B&CIN": [], "!B&CIN": []}
    assert sorted({row.entry.error_pct for row in rows if row.when == "!B&CIN"}) == [100.0]
    assert {row.entry.error_pct for row in rows if row.when == "B&CIN"} == {0.0}


def test_a_kit_group_off_its_own_delay_index_is_named_and_left_out():
    # the kit writes ebufn_2's energy on loads from 0.5 fF where its delays start at 3.25 fF
    delay = ([0.01, 0.1], [0.0032537, 0.0106732], [[1.0, 2.0], [3.0, 4.0]])
    energy = ([0.01, 0.1], [0.0005, 0.0079195], [[1.0, 2.0], [3.0, 4.0]])
    kit_values = {("Z", "A", "combinational", "positive_unate", "cell_rise"): delay}
    kit = PowerValues(outputs={("Z", "A", None, kind): energy for kind in ("rise_power", "fall_power")})
    project = PowerValues(outputs={("Z", "A", None, kind): delay for kind in ("rise_power", "fall_power")})
    rows, left_out = compare_power("ebufn_2", project, kit, set(), kit_values)
    assert rows == []
    text = format_histograms(summarise(rows, left_out))
    assert "ebufn_2 A to Z lies off the kit's own delay index, on which char writes energy, and has no entries" in text

    # on its delay index, a kit point that the project lacks fails
    kit = PowerValues(outputs={("Z", "A", None, kind): delay for kind in ("rise_power", "fall_power")})
    project = PowerValues(outputs={("Z", "A", None, kind): energy for kind in ("rise_power", "fall_power")})
    with pytest.raises(HoldoutError, match="index_2 has no point at the kit's 0.0032537"):
        compare_power("ebufn_2", project, kit, set(), kit_values)


def test_missing_project_power_fails_the_command(made_up_kit, stand_in, cells_file, tmp_path, capsys):
    text = PROJECT_LIBRARY.read_text()
    start = text.index("        leakage_power () {")
    end = text.index("        cell_leakage_power")
    stand_in.library = text[:start] + text[end:]
    assert holdout_main(tmp_path, cells_file, CORNER, made_up_kit) == 1
    assert "the project library has no leakage_power when !A&!B" in capsys.readouterr().err
    assert not (tmp_path / "out" / CORNER / "errors.csv").exists()


def test_garbled_project_power_fails_the_command(made_up_kit, stand_in, cells_file, tmp_path, capsys):
    stand_in.library = PROJECT_LIBRARY.read_text().replace('"0.0021, 9, -0.0022, -0.02"', '"0.0021, 9, -0.00x2"')
    assert holdout_main(tmp_path, cells_file, CORNER, made_up_kit) == 1
    assert "-0.00x2" in capsys.readouterr().err
    assert not (tmp_path / "out" / CORNER / "errors.csv").exists()

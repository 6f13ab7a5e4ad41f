import io
import re
import shutil
from pathlib import Path

import pytest

from jeweller.checks import CheckFailed
from jeweller.checks import mapping as check
from jeweller.cli import main

CASES = Path(__file__).parent / "cases"
COMMITTED = Path(__file__).parents[1] / "libs" / "tt_025C_1v80"
CORNER = "tt_025C_1v80"
PREFIX = "sky130_fd_sc_hd__"

# cell, area, inputs, and each output with its function
CELLS = {
    "buf_1": (4, ["A"], {"X": "A"}),
    "nand2_1": (4, ["A", "B"], {"Y": "!(A&B)"}),
    "clkinv_8": (16, ["A"], {"Y": "!A"}),
    "a221oi_1": (9, ["A1", "A2", "B1", "B2", "C1"],
                 {"Y": "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"}),
    "mux2i_2": (14, ["A0", "A1", "S"], {"Y": "(!A0&!S) | (!A1&S)"}),
    "o2bb2a_1": (10, ["A1_N", "A2_N", "B1", "B2"], {"X": "(!A1_N&B1) | (!A2_N&B1) | (!A1_N&B2) | (!A2_N&B2)"}),
    "fa_1": (20, ["A", "B", "CIN"], {"COUT": "(A&B) | (A&CIN) | (B&CIN)",
                                     "SUM": "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"}),
    "ebufn_2": (11, ["A", "TE_B"], {"Z": "A"}),
}
THREE_STATE = {"ebufn_2": "TE_B"}


def hand_made(cell, slews="0.01, 1", voltage="1.8", template="del_1_2_2", source="plain"):
    """A written library of one cell in the writer's form, with round numbers that are not results. A source of None
    leaves out the netlist line."""
    area, inputs, outputs = CELLS[cell]
    lines = [
        "/* hand-made written library for the mapping check tests; the values are round numbers, not results */",
        *([f"/* netlist: {source} */"] if source is not None else []),
        f'library ("jeweller_hd__{CORNER}__{PREFIX}{cell}") {{',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    capacitive_load_unit (1, "pf");',
        "    input_threshold_pct_rise : 50;",
        "    input_threshold_pct_fall : 50;",
        "    output_threshold_pct_rise : 50;",
        "    output_threshold_pct_fall : 50;",
        "    slew_lower_threshold_pct_rise : 20;",
        "    slew_lower_threshold_pct_fall : 20;",
        "    slew_upper_threshold_pct_rise : 80;",
        "    slew_upper_threshold_pct_fall : 80;",
        f'    operating_conditions ("{CORNER}") {{',
        "        process : 1;",
        f"        voltage : {voltage};",
        "        temperature : 25;",
        "    }",
        f'    default_operating_conditions : "{CORNER}";',
        f'    lu_table_template ("{template}") {{',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1 ("1, 2");',
        '        index_2 ("1, 2");',
        "    }",
        f'    cell ("{PREFIX}{cell}") {{',
        f"        area : {area};",
    ]
    for pin in inputs:
        lines += [f'        pin ("{pin}") {{', '            direction : "input";', "            capacitance : 0.002;",
                  "        }"]
    rows = ", ".join('"' + ", ".join(["0.1"] * len(slews.split(","))) + '"' for _ in slews.split(","))
    for pin, function in outputs.items():
        lines += [f'        pin ("{pin}") {{', '            direction : "output";',
                  f'            function : "{function}";']
        if cell in THREE_STATE:
            lines.append(f'            three_state : "{THREE_STATE[cell]}";')
        for related in inputs:
            lines += ["            timing () {", f'                related_pin : "{related}";',
                      '                timing_sense : "non_unate";']
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                lines += [f'                {table} ("{template}") {{', f'                    index_1 ("{slews}");',
                          f'                    index_2 ("0.001, 0.1");',
                          f"                    values ({rows});", "                }"]
            lines.append("            }")
        lines.append("        }")
    lines += ["    }", "}", ""]
    return "\n".join(lines)


def write_cells(folder, cells=tuple(CELLS), **changes):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{PREFIX}{cell}.lib").write_text(hand_made(cell, **changes.get(cell, {})))
    return folder


def corner_of(folder):
    corners = check.read_corners([str(folder)])
    assert list(corners) == [CORNER]
    return corners[CORNER]


def require_tools():
    for tool in (check.YOSYS, check.STA):
        assert shutil.which(tool) is not None, f"{tool} is not on PATH"


# log scanning

def test_clean_log_passes():
    assert check.scan_log((CASES / "mapping_clean_log.txt").read_text()) == []


def test_warning_line_fails():
    assert check.scan_log((CASES / "mapping_warning_log.txt").read_text()) == [
        r"Warning: Wire mapping.\y is used but has no driver."]


def test_error_lines_fail():
    assert check.scan_log((CASES / "mapping_error_log.txt").read_text()) == [
        "ERROR: ABC failed with status 6"]
    assert check.scan_log("Error: cannot read file mapped.v.\n") == ["Error: cannot read file mapped.v."]


def test_opensta_warning_fails():
    [line] = check.scan_log((CASES / "mapping_sta_warning_log.txt").read_text())
    assert line.startswith("Warning 198:")


# mapped netlist

def test_netlist_with_the_adder_and_two_single_output_cells_passes(tmp_path):
    corner = corner_of(write_cells(tmp_path))
    counts = check.netlist_cells((CASES / "mapping_two_single.v").read_text())
    assert counts == {f"{PREFIX}a221oi_1": 1, f"{PREFIX}mux2i_2": 1, f"{PREFIX}fa_1": 1}
    assert check.judge_netlist(counts, corner) == counts


def test_netlist_with_one_single_output_cell_fails(tmp_path):
    corner = corner_of(write_cells(tmp_path))
    counts = check.netlist_cells((CASES / "mapping_one_single.v").read_text())
    assert counts[f"{PREFIX}a221oi_1"] == 2
    with pytest.raises(CheckFailed, match="1 single-output written cells .*fewer than 2"):
        check.judge_netlist(counts, corner)


def test_netlist_with_a_cell_outside_the_libraries_fails(tmp_path):
    corner = corner_of(write_cells(tmp_path))
    counts = check.netlist_cells((CASES / "mapping_foreign.v").read_text())
    with pytest.raises(CheckFailed, match="uses sky130_fd_sc_hd__nand2_4, which no written library"):
        check.judge_netlist(counts, corner)


def test_netlist_with_an_unmapped_yosys_cell_fails(tmp_path):
    corner = corner_of(write_cells(tmp_path))
    counts = check.netlist_cells((CASES / "mapping_unmapped.v").read_text())
    with pytest.raises(CheckFailed, match=r"uses \$_AND_"):
        check.judge_netlist(counts, corner)


def test_netlist_without_the_adder_fails(tmp_path):
    corner = corner_of(write_cells(tmp_path))
    counts = check.netlist_cells((CASES / "mapping_no_adder.v").read_text())
    with pytest.raises(CheckFailed, match="does not instantiate sky130_fd_sc_hd__fa_1"):
        check.judge_netlist(counts, corner)


def test_text_without_a_module_fails():
    with pytest.raises(CheckFailed, match="no module"):
        check.netlist_cells("")


# OpenSTA report

def test_path_is_read_from_the_report():
    path = check.sta_path((CASES / "mapping_sta_log.txt").read_text())
    assert (path.start, path.end, path.delay) == ("b", "sum", pytest.approx(0.327302))


def test_report_cut_short_or_missing_fails():
    text = (CASES / "mapping_sta_log.txt").read_text()
    with pytest.raises(CheckFailed, match="stopped inside"):
        check.sta_path(text.replace("jeweller mapping done", ""))
    with pytest.raises(CheckFailed, match="did not reach"):
        check.sta_path("")
    with pytest.raises(CheckFailed, match="no path"):
        check.sta_path(text.replace("data arrival time", "data required time"))


# written libraries

def test_cell_is_read_with_its_corner_and_outputs(tmp_path):
    corner = corner_of(write_cells(tmp_path, ("fa_1", "clkinv_8")))
    assert corner.cells[f"{PREFIX}fa_1"].outputs == 2
    assert corner.cells[f"{PREFIX}clkinv_8"].outputs == 1


def test_missing_folder_fails_the_check(tmp_path):
    with pytest.raises(CheckFailed, match="mapping failed: .* is neither a library folder nor a library"):
        check.check([str(tmp_path / "none" / CORNER)], tmp_path / "build", io.StringIO())


def test_garbled_library_fails():
    with pytest.raises(CheckFailed, match="does not parse"):
        check.read_cell(CASES / "mapping_garbled.lib")


def test_folders_of_one_corner_are_merged_by_cell_the_first_winning(tmp_path):
    fresh = write_cells(tmp_path / "build" / CORNER, ("clkinv_8",))
    committed = write_cells(tmp_path / "libs" / CORNER, ("clkinv_8", "fa_1"))
    corner = check.read_corners([str(fresh), str(committed)])[CORNER]
    assert corner.cells[f"{PREFIX}clkinv_8"].path.parent == fresh
    assert corner.cells[f"{PREFIX}fa_1"].path.parent == committed
    assert [cell.path.parent for cell in corner.shadowed] == [committed]
    corner = check.read_corners([str(committed), str(fresh)])[CORNER]
    assert corner.cells[f"{PREFIX}clkinv_8"].path.parent == committed


def test_merged_library_holds_every_cell_once(tmp_path):
    corner = corner_of(write_cells(tmp_path))
    text = check.merge(corner)
    assert text.count("cell (") == len(CELLS)
    assert text.count('lu_table_template ("del_1_2_2")') == 1
    assert f'library ("jeweller_hd__{CORNER}")' in text


def test_files_with_another_header_are_not_merged(tmp_path):
    corner = corner_of(write_cells(tmp_path, ("clkinv_8", "fa_1"), fa_1={"voltage": "1.3"}))
    with pytest.raises(CheckFailed, match="differ outside their cells"):
        check.merge(corner)


def test_template_of_one_name_and_two_forms_is_not_merged(tmp_path):
    folder = write_cells(tmp_path, ("clkinv_8", "fa_1"))
    path = folder / f"{PREFIX}fa_1.lib"
    path.write_text(path.read_text().replace('        index_2 ("1, 2");\n    }', '        index_2 ("1, 3");\n    }'))
    with pytest.raises(CheckFailed, match="defines template del_1_2_2 unlike"):
        check.merge(corner_of(folder))


def test_a_library_that_names_no_netlist_source_fails(tmp_path):
    folder = write_cells(tmp_path / "lib" / CORNER, fa_1={"source": None})
    with pytest.raises(CheckFailed, match=f"{re.escape(str(folder / f'{PREFIX}fa_1.lib'))} names no netlist source"):
        check.map_corner(corner_of(folder), tmp_path / "build")


def test_a_corner_of_two_netlist_sources_fails(tmp_path):
    folder = write_cells(tmp_path / "lib" / CORNER, fa_1={"source": "extracted"})
    with pytest.raises(CheckFailed, match=f"the libraries of {CORNER} name different netlist sources, extracted in "
                       f"{re.escape(str(folder / f'{PREFIX}fa_1.lib'))} and plain in "):
        check.map_corner(corner_of(folder), tmp_path / "build")
    with pytest.raises(CheckFailed, match=f"mapping failed at {CORNER}: the libraries of {CORNER} name different"):
        check.check([str(folder)], tmp_path / "build", io.StringIO())


# what abc needs

def test_table_of_another_size_than_its_template_is_named(tmp_path):
    corner = corner_of(write_cells(tmp_path, ("clkinv_8", "fa_1", "ebufn_2"), clkinv_8={"slews": "0.01, 0.1, 1"}))
    [(path, count, first)] = check.template_faults(corner)
    assert (path.name, count) == (f"{PREFIX}clkinv_8.lib", 4)
    assert first.startswith("cell_rise of Y from A has 3 by 2 points where its template del_1_2_2 has 2 by 2")
    with pytest.raises(CheckFailed, match="4 tables in 1 files have another number of index points"):
        check.map_corner(corner, tmp_path / "build")


def test_tables_of_the_template_size_pass(tmp_path):
    assert check.template_faults(corner_of(write_cells(tmp_path))) == []


@pytest.mark.parametrize("left_out, missing", [
    ("buf_1", ["no buffer"]),
    ("nand2_1", ["no two-input AND, NAND, OR or NOR"]),
])
def test_buffer_and_two_input_gate_are_needed(tmp_path, left_out, missing):
    cells = [cell for cell in CELLS if cell != left_out]
    assert check.base_faults(corner_of(write_cells(tmp_path, cells))) == missing


def test_full_set_has_what_abc_needs(tmp_path):
    assert check.base_faults(corner_of(write_cells(tmp_path))) == []


def test_truth_tables():
    assert check.truth_table("!(A&B)", ["A", "B"]) == (1, 1, 1, 0)
    assert check.truth_table("A+B", ["A", "B"]) == (0, 1, 1, 1)
    assert check.truth_table("A", ["A"]) == (0, 1)
    with pytest.raises(CheckFailed, match="operator"):
        check.truth_table("A'", ["A"])
    with pytest.raises(CheckFailed, match="does not evaluate"):
        check.truth_table("A&C", ["A", "B"])


# tools

def test_missing_yosys_fails(tmp_path, monkeypatch):
    folder = write_cells(tmp_path / "lib" / CORNER)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CheckFailed, match="mapping failed at tt_025C_1v80: yosys is not on PATH"):
        check.check([str(folder)], tmp_path / "build", io.StringIO())


def test_missing_sta_fails(tmp_path, monkeypatch):
    require_tools()
    folder = write_cells(tmp_path / "lib" / CORNER)
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / check.YOSYS).symlink_to(shutil.which(check.YOSYS))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(CheckFailed, match="mapping failed at tt_025C_1v80: sta is not on PATH"):
        check.check([str(folder)], tmp_path / "build", io.StringIO())


def test_tool_past_its_time_limit_fails(tmp_path):
    with pytest.raises(CheckFailed, match="did not finish within 0.2 s"):
        check.run_tool("sleep", ["5"], tmp_path, "sleep.log", timeout=0.2)


def test_tool_with_a_non_zero_status_and_no_message_fails(tmp_path):
    with pytest.raises(CheckFailed, match="false ended with status 1"):
        check.run_tool("false", [], tmp_path, "false.log")


def test_missing_script_fails(tmp_path):
    corner = corner_of(write_cells(tmp_path / "lib"))
    with pytest.raises(CheckFailed, match="does not exist"):
        check.synthesise(corner, tmp_path, script=tmp_path / "none.ys")


# real runs

def test_hand_made_cells_map_and_time(tmp_path):
    require_tools()
    folder = write_cells(tmp_path / "lib" / CORNER)
    stream = io.StringIO()
    [result] = check.check([str(folder)], tmp_path / "build", stream)
    assert result.counts[f"{PREFIX}fa_1"] == 1
    assert result.counts[f"{PREFIX}ebufn_2"] == 1
    assert sum(1 for name in result.counts if len(CELLS[name.removeprefix(PREFIX)][2]) == 1) >= 2
    assert result.path.delay > 0
    text = stream.getvalue()
    assert "longest path" in text and "check mapping: 1 corners mapped and timed" in text
    assert (tmp_path / "build" / "check" / "mapping" / CORNER / "mapped.v").is_file()
    assert (tmp_path / "build" / "check" / "mapping" / "report.txt").read_text() == text


def test_committed_libraries_map_and_time(tmp_path):
    require_tools()
    [result] = check.check([str(COMMITTED)], tmp_path, io.StringIO())
    assert result.counts[f"{PREFIX}fa_1"] == 1
    assert result.counts[f"{PREFIX}ebufn_2"] == 1


def test_command_fails_with_a_non_zero_exit(tmp_path, capsys, monkeypatch):
    folder = write_cells(tmp_path / "lib" / CORNER)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert main(["check", "mapping", "--lib", str(folder), "--build", str(tmp_path / "build")]) == 1
    assert "mapping failed" in capsys.readouterr().err


def test_named_cells_of_the_design():
    assert check.named_cells(check.DESIGN.read_text()) == [f"{PREFIX}fa_1", f"{PREFIX}ebufn_2"]
    assert check.named_cells("module m (a);\n  assign a = 1;\nendmodule\n") == []


@pytest.mark.parametrize("named", [(f"{PREFIX}fa_1", f"{PREFIX}ebufn_2"), (f"{PREFIX}ebufn_2", f"{PREFIX}fa_1")])
def test_netlist_without_a_named_cell_fails(tmp_path, named):
    corner = corner_of(write_cells(tmp_path))
    counts = check.netlist_cells((CASES / "mapping_two_single.v").read_text())
    with pytest.raises(CheckFailed, match=f"does not instantiate {PREFIX}ebufn_2$"):
        check.judge_netlist(counts, corner, named)

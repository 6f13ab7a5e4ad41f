import io
from pathlib import Path

import pytest

from jeweller import power
from jeweller.checks import CheckFailed
from jeweller.checks import mapping as check
from jeweller.cli import main
from jeweller.power import Totals, judge_totals, parse_report
from test_mapping_check import CORNER, PREFIX, corner_of, require_tools, write_cells

CASES = Path(__file__).parent / "cases"

# captured from OpenSTA on synth/mapping.v mapped onto buf_1, clkinv_8, nand2_1, fa_1 and ebufn_2 and linked against
# the kit's sky130_fd_sc_hd__tt_025C_1v80.lib with sta/power.tcl
SAMPLE = CASES / "power_report_kit.txt"
TOTAL_ROW = "Total                 2.046e-06  1.871e-06  9.175e-11  3.918e-06 100.0%"


def kit_liberty(pdk, corner=CORNER):
    return pdk / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"


# the report

def test_sample_report_is_read():
    groups, totals = parse_report(SAMPLE.read_text())
    assert totals == Totals(2.046e-06, 1.871e-06, 9.175e-11, 3.918e-06)
    assert list(groups) == ["Sequential", "Combinational", "Clock", "Macro", "Pad"]
    assert groups["Combinational"] == totals
    assert groups["Clock"] == Totals(0.0, 0.0, 0.0, 0.0)


@pytest.mark.parametrize("old, new, message", [
    (TOTAL_ROW, TOTAL_ROW.replace("2.046e-06", "2.04x-06"), "a line this parser does not read: 'Total"),
    (TOTAL_ROW + "\n", "", "no Total row after its groups"),
    ("-" * 64 + "\nTotal", "Total", "gives Total twice or above the rule before its Total row"),
    ("Group ", "Groups ", "no heading of internal, switching, leakage and total power"),
    ("                          52.2%      47.8%       0.0%\n", "", "where its shares line belongs"),
    ("Pad ", "Warning: no pads\nPad ", "a line this parser does not read: 'Warning: no pads'"),
    (TOTAL_ROW, TOTAL_ROW.replace("2.046e-06", "3.046e-06"), "the total internal power as 3.046e-06, where its parts"),
    ("Combinational ", "Combinatorial ", "no Combinational group"),
    ("jeweller power report\n", "", "OpenSTA did not reach its power report"),
    ("jeweller power done", "", "OpenSTA stopped inside its power report"),
])
def test_garbled_or_cut_report_fails(old, new, message):
    text = SAMPLE.read_text()
    assert old in text
    with pytest.raises(CheckFailed, match=message):
        parse_report(text.replace(old, new, 1))


@pytest.mark.parametrize("kind", ["internal", "switching", "leakage"])
def test_a_total_of_zero_fails(kind):
    values = {"internal": 2e-6, "switching": 1e-6, "leakage": 1e-10, "total": 3e-6, kind: 0.0}
    with pytest.raises(CheckFailed, match=f"total {kind} power of 0 W"):
        judge_totals(Totals(**values), CORNER)


# the tools

def fake_tool(folder, lines):
    folder.mkdir(exist_ok=True)
    tool = folder / "sta"
    tool.write_text("#!/bin/sh\n/bin/cat <<'EOF'\n" + "\n".join(lines) + "\nEOF\n")
    tool.chmod(0o755)
    return folder


def test_a_warning_beside_the_report_fails(tmp_path, monkeypatch):
    tools = fake_tool(tmp_path / "tools", ["Warning: mapped.v line 3, module nand2 not found.",
                                           SAMPLE.read_text()])
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(CheckFailed, match="sta printed 1 warning or error lines.*module nand2 not found"):
        power.measure(tmp_path / "mapped.v", [tmp_path / "a.lib"], tmp_path)


def test_the_report_of_a_tool_is_read(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_tool(tmp_path / "tools", [SAMPLE.read_text()])))
    _, totals = power.measure(tmp_path / "mapped.v", [tmp_path / "a.lib"], tmp_path)
    assert totals.total == 3.918e-06
    driver = (tmp_path / "power.tcl").read_text()
    assert f"set top {check.TOP}" in driver and str(power.STA_SCRIPT) in driver


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CheckFailed, match="sta is not on PATH"):
        power.measure(tmp_path / "mapped.v", [tmp_path / "a.lib"], tmp_path)


def test_missing_yosys_fails_the_command(tmp_path, capsys, monkeypatch, pdk):
    folder = write_cells(tmp_path / "lib" / CORNER)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert main(["power", "--lib", str(folder), "--build", str(tmp_path / "build"), "--liberty",
                 str(kit_liberty(pdk))]) == 1
    assert "power failed at tt_025C_1v80: yosys is not on PATH" in capsys.readouterr().err


def test_missing_script_fails(tmp_path):
    with pytest.raises(CheckFailed, match="does not exist"):
        power.measure(tmp_path / "mapped.v", [tmp_path / "a.lib"], tmp_path, script=tmp_path / "none.tcl")


# the libraries

def test_written_files_without_power_fail_before_yosys(tmp_path, monkeypatch):
    corner = corner_of(write_cells(tmp_path / "lib"))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CheckFailed, match="carry no power to report: 8 of 8 files have no leakage_power"):
        power.power_corner(corner, tmp_path / "build")


def with_power(folder, bare=()):
    """Adds a leakage_power group to every cell and an internal_power group to every output but the bare ones, each
    (cell, pin)."""
    for path in Path(folder).glob("*.lib"):
        cell = path.stem.removeprefix(PREFIX)
        lines = []
        pin = None
        for line in path.read_text().splitlines():
            if line.startswith("        area :"):
                lines += ["        leakage_power () {", "            value : 1;", '            when : "A";',
                          "        }"]
            if line.startswith('        pin ("'):
                pin = line.split('"')[1]
            lines.append(line)
            if line.startswith("            function :") and (cell, pin) not in bare:
                lines += ["            internal_power () {", '                related_pin : "A";', "            }"]
        path.write_text("\n".join(lines) + "\n")
    return folder


MISSES_HEADER = "cell,arc,kind,corner,slew,load,table,simulated,error_pct\n"


def test_written_files_with_power_pass(tmp_path):
    corner = corner_of(with_power(write_cells(tmp_path / "lib")))
    assert power.power_faults(corner, power.missed_arcs(corner)) == []


def test_an_output_without_power_fails_unless_its_arcs_were_missed(tmp_path):
    folder = with_power(write_cells(tmp_path / "lib"), bare={("fa_1", "COUT")})
    corner = corner_of(folder)
    assert power.power_faults(corner, power.missed_arcs(corner)) == [
        f"1 of 8 files have an output without internal_power ({PREFIX}fa_1.lib)"]

    (folder / "misses.csv").write_text(MISSES_HEADER + f"{PREFIX}fa_1,A-COUT/positive_unate/combinational,fall_power,"
                                       f"{CORNER},0.37,0.0026,0.028,0.03,18.71\n")
    missed = power.missed_arcs(corner)
    assert missed == [(f"{PREFIX}fa_1", "A-COUT/positive_unate/combinational")]
    assert power.power_faults(corner, missed) == []


def test_a_garbled_misses_file_fails(tmp_path):
    folder = with_power(write_cells(tmp_path / "lib"))
    (folder / "misses.csv").write_text("cell,arc\n")
    with pytest.raises(CheckFailed, match="misses.csv: the header is"):
        power.missed_arcs(corner_of(folder))


def test_a_liberty_of_another_corner_fails(pdk):
    assert power.check_liberty(kit_liberty(pdk), CORNER) == kit_liberty(pdk)
    with pytest.raises(CheckFailed, match="lies at 1.8 V and 25 C, not at tt_100C_1v80"):
        power.check_liberty(kit_liberty(pdk), "tt_100C_1v80")


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(CheckFailed, match="none.lib does not exist"):
        power.check_liberty(tmp_path / "none.lib", CORNER)


def test_missing_folder_fails_the_command(tmp_path, capsys):
    assert main(["power", "--lib", str(tmp_path / "none"), "--build", str(tmp_path / "build")]) == 1
    assert "is neither a library folder nor a library" in capsys.readouterr().err


# a real run

def test_hand_made_cells_mapped_and_read_with_the_kits_liberty(tmp_path, pdk):
    require_tools()
    folder = write_cells(tmp_path / "lib" / CORNER)
    stream = io.StringIO()
    [result] = power.run_power([str(folder)], tmp_path / "build", kit_liberty(pdk), stream)
    assert result.liberty == f"sky130_fd_sc_hd__{CORNER}.lib"
    assert result.totals.internal > 0 and result.totals.switching > 0 and result.totals.leakage > 0
    text = stream.getvalue()
    assert "internal_uW  switching_uW  leakage_nW  total_uW" in text
    assert "power: 1 corners mapped and reported" in text
    assert (tmp_path / "build" / "power" / "report.txt").read_text() == text

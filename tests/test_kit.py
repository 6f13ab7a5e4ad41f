from pathlib import Path

import pytest

from jeweller.corners import Corner
from jeweller.kit import (KitError, ShippedCorner, absent_cells, choose_template, find_kit, format_corner_table,
                          netlist_subckt, pick_template, shipped_corners, supply_range)
from kit_tree import empty_kit

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def kit(pdk):
    return find_kit(pdk)


def fake_kit(root, voltage="1.8000000000", temperature="25.000000000"):
    liberty_dir = empty_kit(root)
    header = (CASES / "kit_header.lib").read_text()
    header = header.replace("VOLTAGE", voltage).replace("TEMPERATURE", temperature)
    (liberty_dir / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(header)

    # a noise file that would not parse, so reading it would fail the test
    (liberty_dir / "sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib").write_text("not liberty {\n")
    return find_kit(root)


def row(name, process, voltage, temperature):
    return ShippedCorner(name, process, voltage, temperature, Path(name + ".lib"))


# kit paths

def test_find_kit_paths(kit):
    assert kit.liberty_dir.name == "lib"
    assert kit.netlist.name == "sky130_fd_sc_hd.spice"
    assert kit.models.name == "sky130.lib.spice"


def test_find_kit_from_pdk_root(monkeypatch, pdk):
    monkeypatch.setenv("PDK_ROOT", str(pdk.parent))
    assert find_kit(None).root == pdk


def test_nokit_fails(pdk):
    with pytest.raises(KitError, match="nokit"):
        find_kit(pdk.parent / "nokit")


def test_missing_path_fails(tmp_path):
    with pytest.raises(KitError, match="absent"):
        find_kit(tmp_path / "absent")


def test_kit_without_files_fails(tmp_path):
    with pytest.raises(KitError, match=str(tmp_path)):
        find_kit(tmp_path)


# corner table

def test_corner_table_of_the_kit(kit):
    rows = {entry.name: entry for entry in shipped_corners(kit)}
    assert rows["tt_025C_1v80"][1:4] == ("tt", 1.8, 25.0)
    assert rows["ss_n40C_1v28"][1:4] == ("ss", 1.28, -40.0)
    assert not any("ccsnoise" in name or "ccsnoise" in entry.path.name for name, entry in rows.items())
    assert list(rows) == sorted(rows)

    table = format_corner_table(shipped_corners(kit)).splitlines()
    assert table[0].split() == ["corner", "process", "vdd_V", "temp_C"]
    assert "ss_n40C_1v28  ss        1.28     -40" in table
    assert len(table) == len(rows) + 1


@pytest.mark.parametrize("voltage, temperature", [("1.8040000000", "25.0"), ("1.7960000000", "25.4")])
def test_operating_conditions_within_the_name(tmp_path, voltage, temperature):
    rows = shipped_corners(fake_kit(tmp_path, voltage, temperature))
    assert [entry.name for entry in rows] == ["tt_025C_1v80"]


@pytest.mark.parametrize("voltage, temperature", [("1.8060000000", "25.0"), ("1.7940000000", "25.0"),
                                                  ("1.8000000000", "25.6"), ("1.8000000000", "24.4")])
def test_operating_conditions_past_the_name_fail(tmp_path, voltage, temperature):
    with pytest.raises(KitError, match="operating_conditions"):
        shipped_corners(fake_kit(tmp_path, voltage, temperature))


def test_garbled_kit_header_fails(tmp_path):
    kit = fake_kit(tmp_path)
    path = kit.liberty_dir / "sky130_fd_sc_hd__tt_025C_1v80.lib"

    # a file cut short ends inside operating_conditions
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:12]))
    with pytest.raises(KitError, match="tt_025C_1v80"):
        shipped_corners(kit)


# template choice

@pytest.mark.parametrize("temperature", [-40.0, 125.0])
def test_template_for_1v30(kit, temperature):
    assert choose_template(kit, Corner("tt", temperature, 1.3)).name == "ss_n40C_1v28"


def test_template_for_1v80(kit):
    assert choose_template(kit, Corner("tt", 25.0, 1.8)).name == "tt_025C_1v80"
    assert choose_template(kit, Corner("tt", -40.0, 1.8)).name == "tt_025C_1v80"
    assert choose_template(kit, Corner("tt", 100.0, 1.8)).name == "tt_100C_1v80"
    assert choose_template(kit, "tt_100C_1v80").name == "tt_100C_1v80"


def test_template_override(kit):
    assert choose_template(kit, Corner("tt", -40.0, 1.3), override="tt_025C_1v80").name == "tt_025C_1v80"
    with pytest.raises(KitError, match="tt_050C_1v30"):
        choose_template(kit, Corner("tt", -40.0, 1.3), override="tt_050C_1v30")


def test_template_for_nokit():
    with pytest.raises(KitError):
        choose_template(find_kit("nokit"), Corner("tt", 25.0, 1.3))


@pytest.mark.parametrize("order", [1, -1])
def test_template_nearest_supply_first(order):
    rows = [row("ss_n40C_1v28", "ss", 1.28, -40.0), row("tt_025C_1v35", "tt", 1.35, 25.0)][::order]
    assert pick_template(rows, Corner("tt", 25.0, 1.30)).name == "ss_n40C_1v28"
    assert pick_template(rows, Corner("tt", 25.0, 1.32)).name == "tt_025C_1v35"


@pytest.mark.parametrize("order", [1, -1])
def test_template_then_nearest_to_25(order):
    rows = [row("tt_100C_1v80", "tt", 1.8, 100.0), row("ss_n20C_1v80", "ss", 1.8, -20.0)][::order]
    assert pick_template(rows, Corner("tt", -40.0, 1.8)).name == "ss_n20C_1v80"


@pytest.mark.parametrize("order", [1, -1])
def test_template_tie_goes_to_the_slower_process(order):
    rows = [row("ss_n40C_1v76", "ss", 1.76, -40.0), row("ff_n40C_1v76", "ff", 1.76, -40.0),
            row("tt_n40C_1v76", "tt", 1.76, -40.0)][::order]
    assert pick_template(rows, Corner("tt", 25.0, 1.75)).name == "ss_n40C_1v76"
    rows = [row("ff_n40C_1v76", "ff", 1.76, -40.0), row("tt_n40C_1v76", "tt", 1.76, -40.0)][::order]
    assert pick_template(rows, Corner("tt", 25.0, 1.75)).name == "tt_n40C_1v76"


@pytest.mark.parametrize("order", [1, -1])
def test_template_tie_goes_to_the_lower_supply(order):
    rows = [row("ff_n40C_1v56", "ff", 1.56, -40.0), row("ss_n40C_1v44", "ss", 1.44, -40.0)][::order]
    assert pick_template(rows, Corner("tt", 25.0, 1.50)).name == "ss_n40C_1v44"
    rows = [row("ss_n40C_1v56", "ss", 1.56, -40.0), row("ff_n40C_1v44", "ff", 1.44, -40.0)][::order]
    assert pick_template(rows, Corner("tt", 25.0, 1.50)).name == "ff_n40C_1v44"


@pytest.mark.parametrize("vdd, template", [(1.50, "ss_n40C_1v44"), (1.75, "ss_n40C_1v76")])
def test_template_ties_in_the_kit(kit, vdd, template):
    assert choose_template(kit, Corner("tt", 25.0, vdd)).name == template


def test_supply_range_of_the_kit(kit):
    assert supply_range(shipped_corners(kit)) == (1.28, 1.95)


@pytest.mark.parametrize("order", [1, -1])
def test_supply_range_takes_least_and_greatest(order):
    rows = [row("ss_n40C_1v28", "ss", 1.28, -40.0), row("ff_n40C_1v95", "ff", 1.95, -40.0),
            row("tt_025C_1v80", "tt", 1.8, 25.0)][::order]
    assert supply_range(rows) == (1.28, 1.95)


def test_absent_cells(kit):
    assert absent_cells(kit, ["sky130_fd_sc_hd__clkinv_8", "a221oi_1", "sky130_fd_sc_hd__nocell_1"]) == [
        "sky130_fd_sc_hd__nocell_1"]


def test_template_of_a_shipped_corner_is_itself():
    rows = [row("tt_025C_1v80", "tt", 1.8, 25.0), row("ss_100C_1v80", "ss", 1.8, 100.0)]
    assert pick_template(rows, Corner("ss", 100.0, 1.8)).name == "ss_100C_1v80"


# netlist

def test_netlist_subckt(kit):
    text, ports = netlist_subckt(kit, "a221oi_1")
    assert ports == ["A1", "A2", "B1", "B2", "C1", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert text.startswith(".subckt sky130_fd_sc_hd__a221oi_1 ")
    assert text.rstrip().endswith(".ends")
    assert text.count(".subckt") == 1
    assert netlist_subckt(kit, "sky130_fd_sc_hd__a221oi_1") == (text, ports)


def test_netlist_subckt_continued_ports(kit):
    _, ports = netlist_subckt(kit, "lpflow_isobufsrckapwr_16")
    assert ports[-1] == "X"


def test_netlist_subckt_missing_cell(kit):
    with pytest.raises(KitError, match="a221oi_9"):
        netlist_subckt(kit, "a221oi_9")

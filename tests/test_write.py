import re

import pytest
from liberty.parser import parse_liberty

from jeweller.arcs import Arc
from jeweller.corners import Corner
from jeweller.kit import SOURCES
from jeweller.liberty.read import CellView, DriverWaveform, Header, Pin, Table, Timing, netlist_source, read, read_values
from jeweller.liberty.write import WriteError, library, sized_template
from jeweller.tables import KINDS, ArcTables, Entry

SLEWS = [0.01, 0.5, 1.5]
LOADS = [0.0005, 0.01, 0.05]
TEMPLATE = "del_1_3_3"
CORNER = Corner("tt", -40.0, 1.3)

THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
}

HEADER = Header(
    library="made_up", time_unit="1ns", voltage_unit="1V", current_unit="1mA", leakage_power_unit="1nW",
    pulling_resistance_unit="1kohm", capacitive_load_unit=(1.0, "pf"), thresholds=THRESHOLDS,
    slew_derate_from_library=1.0, default_max_transition=1.5,
    driver_waveform=DriverWaveform("ramp", [0.01, 1.5], [0.0, 0.5, 1.0],
                                   [[0.0, 0.008333333, 0.01666667], [0.0, 1.25, 2.5]]),
    templates={
        TEMPLATE: ("input_net_transition", "total_output_net_capacitance", [0.01, 0.2, 1.0], [0.001, 0.01, 0.1]),
        "driver_waveform_template": ("input_net_transition", "normalized_voltage", [0.01, 1.5], [0.0, 1.0]),
    },
    voltage=1.3, temperature=-40.0, process=1.0)

INVERTER = CellView(
    name="inv_made_up",
    area=3.75,
    pg_pins={"VGND": ("primary_ground", "VGND"), "VNB": ("pwell", "VNB"),
             "VPB": ("nwell", "VPB"), "VPWR": ("primary_power", "VPWR")},
    pins={
        "A": Pin("A", "input", related_power_pin="VPWR", related_ground_pin="VGND"),
        "Y": Pin("Y", "output", function="(!A)", related_power_pin="VPWR", related_ground_pin="VGND",
                 timings=[Timing("A", "negative_unate", "combinational",
                                 {kind: Table(TEMPLATE, [0.01, 0.2, 1.0], [0.001, 0.01, 0.1]) for kind in KINDS})]),
    },
)
ARC = Arc("inv_made_up", "A", "Y", "negative_unate", "combinational", ((),))
CAPACITANCES = {"A": (0.0021234567, 0.0019876543)}

# the worst transition over slews is 0.3, 0.5 and 2.5, so max_transition 1.5 is reached window way to 0.05
VALUES = {
    "cell_rise": [[0.0312345678, 0.1234567, 0.9876543],
                  [0.1098765, 0.2345678, 1.1234567],
                  [0.2987654, 0.4567891, 1.4321098]],
    "cell_fall": [[0.0254321, 0.0987654, 0.7654321],
                  [0.0876543, 0.1987654, 0.9012345],
                  [0.2345678, 0.3876543, 1.2109876]],
    "rise_transition": [[0.0213579, 0.2345678, 2.1357913],
                        [0.1521521, 0.3612361, 2.2468024],
                        [0.3, 0.5, 2.5]],
    "fall_transition": [[0.0187654, 0.1876543, 1.6543219],
                        [0.1234567, 0.2987654, 1.8765432],
                        [0.2468024, 0.4321098, 2.0123456]],
}


def arc_tables(index_1=SLEWS, index_2=LOADS):
    entries = {kind: {(slew, load): Entry(value, ())
                      for slew, row in zip(index_1, rows) for load, value in zip(index_2, row)}
               for kind, rows in VALUES.items()}
    return ArcTables(list(index_1), list(index_2), entries)


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "inv_made_up.lib"
    path.write_text(library(HEADER, CORNER, INVERTER, [(ARC, arc_tables())], CAPACITANCES, "jeweller char test",
                            "plain"))
    return path


def close(read_back, wrote):
    return read_back == pytest.approx(wrote, rel=1e-4)


def test_read_back_by_jeweller(written):
    header, views = read(written, ["inv_made_up"])
    assert header.library == "jeweller_hd__tt_n40C_1v30__inv_made_up"
    assert (header.voltage, header.temperature) == (1.3, -40.0)
    assert header.thresholds == THRESHOLDS
    assert header.default_max_transition == 1.5

    pin_a = views["inv_made_up"].pins["A"]
    assert close(pin_a.rise_capacitance, 0.0021234567)
    assert close(pin_a.fall_capacitance, 0.0019876543)
    assert close(pin_a.capacitance, (0.0021234567 + 0.0019876543) / 2)
    assert close(views["inv_made_up"].pins["Y"].max_capacitance, 0.01 + 0.5 * 0.04)

    values = read_values(written, "inv_made_up")
    for kind, rows in VALUES.items():
        index_1, index_2, read_rows = values[("Y", "A", "combinational", "negative_unate", kind)]
        assert close(index_1, SLEWS)
        assert close(index_2, LOADS)
        for read_row, row in zip(read_rows, rows, strict=True):
            assert close(read_row, row)


def test_read_back_by_liberty_parser(written):
    parsed = parse_liberty(written.read_text())
    [cell] = parsed.get_groups("cell")
    [pin] = [group for group in cell.get_groups("pin") if group.args[0] == "Y"]
    assert close(float(pin["max_capacitance"]), 0.03)
    [timing] = pin.get_groups("timing")
    for kind, rows in VALUES.items():
        [table] = timing.get_groups(kind)
        assert close(table.get_array("index_1")[0].tolist(), SLEWS)
        assert close(table.get_array("index_2")[0].tolist(), LOADS)
        read_rows = table.get_array("values").tolist()
        assert len(read_rows) == len(rows)
        for read_row, row in zip(read_rows, rows):
            assert close(read_row, row)


def test_transition_past_last_slew_fails():
    # the same values with the last slew index at 1.4, below the 1.5 reached at max_capacitance
    tables = arc_tables(index_1=[0.01, 0.5, 1.4])
    with pytest.raises(WriteError, match="last slew index"):
        library(HEADER, CORNER, INVERTER, [(ARC, tables)], CAPACITANCES, "jeweller char test", "plain")


def test_transition_at_last_slew_passes():
    text = library(HEADER, CORNER, INVERTER, [(ARC, arc_tables())], CAPACITANCES, "jeweller char test", "plain")
    assert "max_capacitance : 0.03;" in text


def test_input_without_capacitance_fails():
    with pytest.raises(WriteError, match="input A"):
        library(HEADER, CORNER, INVERTER, [(ARC, arc_tables())], {}, "jeweller char test", "plain")


def test_a_table_of_another_size_names_a_template_of_its_own():
    template = ("input_net_transition", "total_output_net_capacitance", [1, 2, 3], [1, 2])
    assert sized_template("del_1_3_2", template, [0.1, 0.2, 0.3], [0.01, 0.02]) == ("del_1_3_2", template)

    name, grown = sized_template("del_1_3_2", template, [0.1, 0.15, 0.2, 0.3], [0.01, 0.02])
    assert re.fullmatch(r"del_1_4_2_[0-9a-f]{8}", name)
    assert grown == ("input_net_transition", "total_output_net_capacitance", [0.1, 0.15, 0.2, 0.3], [0.01, 0.02])
    assert sized_template("del_1_3_2", template, [0.1, 0.15, 0.2, 0.3], [0.01, 0.02])[0] == name

    assert re.fullmatch(r"delay_2_2_[0-9a-f]{8}", sized_template("delay", template, [0.1, 0.2], [0.01, 0.02])[0])


def test_tables_of_one_size_at_other_points_name_other_templates():
    template = ("input_net_transition", "total_output_net_capacitance", [1, 2, 3], [1, 2])
    first = sized_template("del_1_3_2", template, [0.1, 0.15, 0.2, 0.3], [0.01, 0.02])[0]
    second = sized_template("del_1_3_2", template, [0.1, 0.2, 0.25, 0.3], [0.01, 0.02])[0]
    third = sized_template("del_1_3_2", template, [0.1, 0.15, 0.2, 0.3], [0.01, 0.025])[0]
    assert len({first, second, third}) == 3
    assert {name[:len("del_1_4_2")] for name in (first, second, third)} == {"del_1_4_2"}


# three-state output

def three_state_view(three_state="(TE_B)"):
    table = {kind: Table(TEMPLATE, [0.01, 0.2, 1.0], [0.001, 0.01, 0.1]) for kind in KINDS}
    return CellView(
        name="ebufn_made_up",
        area=11.26,
        pg_pins=INVERTER.pg_pins,
        pins={
            "A": Pin("A", "input", related_power_pin="VPWR", related_ground_pin="VGND"),
            "TE_B": Pin("TE_B", "input", related_power_pin="VPWR", related_ground_pin="VGND"),
            "Z": Pin("Z", "output", function="(A)", three_state=three_state, related_power_pin="VPWR",
                     related_ground_pin="VGND",
                     timings=[Timing("A", "positive_unate", "combinational", table),
                              Timing("TE_B", "negative_unate", "three_state_enable", table),
                              Timing("TE_B", "positive_unate", "three_state_disable", table)]),
        },
    )


PAIR = ((("A", 0),), (("A", 1),))
THREE_STATE_ARCS = [Arc("ebufn_made_up", "A", "Z", "positive_unate", "combinational", ((("TE_B", 0),),)),
                    Arc("ebufn_made_up", "TE_B", "Z", "positive_unate", "three_state_disable", (PAIR,)),
                    Arc("ebufn_made_up", "TE_B", "Z", "negative_unate", "three_state_enable", (PAIR,))]
THREE_STATE_CAPACITANCES = {"A": (0.0018, 0.0017), "TE_B": (0.0032, 0.0031), "Z": (0.0029, 0.0028)}


def three_state_tables():
    return [(arc, arc_tables()) for arc in THREE_STATE_ARCS]


def test_three_state_output_reads_back(tmp_path):
    path = tmp_path / "ebufn_made_up.lib"
    path.write_text(library(HEADER, CORNER, three_state_view(), three_state_tables(), THREE_STATE_CAPACITANCES,
                            "jeweller char test", "plain"))
    _, views = read(path, ["ebufn_made_up"])
    pin = views["ebufn_made_up"].pins["Z"]
    assert pin.three_state == "TE_B"
    assert close(pin.rise_capacitance, 0.0029)
    assert close(pin.fall_capacitance, 0.0028)
    assert close(pin.capacitance, 0.00285)
    assert [(t.related_pin, t.timing_sense, t.timing_type, sorted(t.tables)) for t in pin.timings] == [
        ("A", "positive_unate", "combinational", sorted(KINDS)),
        ("TE_B", "positive_unate", "three_state_disable", sorted(KINDS)),
        ("TE_B", "negative_unate", "three_state_enable", sorted(KINDS))]


def test_active_high_enable_is_written_inverted():
    text = library(HEADER, CORNER, three_state_view("(!TE_B)"), three_state_tables(), THREE_STATE_CAPACITANCES,
                   "jeweller char test", "plain")
    assert 'three_state : "!TE_B";' in text


def test_enable_of_two_pins_fails():
    with pytest.raises(WriteError, match="not a single enable pin"):
        library(HEADER, CORNER, three_state_view("(TE_B|A)"), three_state_tables(), THREE_STATE_CAPACITANCES,
                "jeweller char test", "plain")


def test_three_state_output_without_capacitance_fails():
    capacitances = {pin: value for pin, value in THREE_STATE_CAPACITANCES.items() if pin != "Z"}
    with pytest.raises(WriteError, match="three-state output Z has no measured capacitance"):
        library(HEADER, CORNER, three_state_view(), three_state_tables(), capacitances, "jeweller char test",
                "plain")


# the netlist source in the header comment

@pytest.mark.parametrize("source", ["extracted", "plain"])
def test_the_library_names_its_netlist_source(tmp_path, source):
    path = tmp_path / "cell.lib"
    path.write_text(library(HEADER, CORNER, INVERTER, [(ARC, arc_tables())], CAPACITANCES, "jeweller char test",
                            source))
    assert f"/* netlist: {source} */" in path.read_text().splitlines()[:3]
    assert netlist_source(path, SOURCES) == source


def test_a_library_of_another_source_is_refused():
    with pytest.raises(WriteError, match="netlist source 'layout'"):
        library(HEADER, CORNER, INVERTER, [(ARC, arc_tables())], CAPACITANCES, "jeweller char test", "layout")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("/* netlist: plain */\n", ""),
    lambda text: text.replace("/* netlist: plain */", "/* netlist: plain */\n/* netlist: extracted */"),
    lambda text: text.replace("/* netlist: plain */", "/* netlist: layout */"),
])
def test_a_library_naming_no_source_or_two_fails(tmp_path, change):
    path = tmp_path / "cell.lib"
    path.write_text(change(library(HEADER, CORNER, INVERTER, [(ARC, arc_tables())], CAPACITANCES,
                                   "jeweller char test", "plain")))
    with pytest.raises(ValueError, match="netlist source in its header comment"):
        netlist_source(path, SOURCES)

import time
from pathlib import Path

import pytest

from jeweller.liberty.read import THRESHOLDS, read, read_header, read_values

CASES = Path(__file__).parent / "cases"
LIBERTY = Path("libs.ref") / "sky130_fd_sc_hd" / "lib"


@pytest.fixture(scope="module")
def tt(pdk):
    return pdk / LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def ss(pdk):
    return pdk / LIBERTY / "sky130_fd_sc_hd__ss_n40C_1v28.lib"


@pytest.fixture(scope="module")
def tt_cells(tt):
    return read(tt, ["clkinv_8", "a221oi_1", "ebufn_2"])


# header

def test_header_of_ss_n40C_1v28(ss):
    header, cells = read(ss, [])
    assert cells == {}
    assert header.library == "sky130_fd_sc_hd__ss_n40C_1v28"
    assert (header.time_unit, header.voltage_unit, header.current_unit) == ("1ns", "1V", "1mA")
    assert (header.leakage_power_unit, header.pulling_resistance_unit) == ("1nW", "1kohm")
    assert header.capacitive_load_unit == (1.0, "pf")
    assert set(header.thresholds) == set(THRESHOLDS)
    assert header.thresholds["input_threshold_pct_rise"] == 50.0
    assert header.thresholds["slew_lower_threshold_pct_fall"] == 20.0
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.default_max_transition == 5.0
    assert (header.voltage, header.temperature, header.process) == (1.28, -40.0, 1.0)
    assert header.templates["del_1_7_7"][:2] == ("input_net_transition", "total_output_net_capacitance")
    assert header.templates["power_inputs_1"][1] is None
    assert read_header(ss) == header


def test_driver_waveform_of_ss_n40C_1v28(ss):
    waveform = read_header(ss).driver_waveform
    assert waveform.name == "ramp"
    assert waveform.slews[-1] == 5.0
    assert waveform.voltages == [0.0, 0.5, 1.0]
    assert len(waveform.times) == len(waveform.slews)

    # a straight ramp over the full swing takes the slew divided by the 20 to 80 % span
    for slew, times in zip(waveform.slews, waveform.times):
        full = times[-1]
        assert full == pytest.approx(slew / 0.6, rel=1e-6)
        for voltage, time_point in zip(waveform.voltages, times):
            assert time_point == pytest.approx(full * voltage, rel=1e-6, abs=1e-12)


def complete_case():
    text = (CASES / "read_no_threshold.lib").read_text()
    line = "    slew_upper_threshold_pct_rise : 80.000000000;\n"
    return text.replace(line, line + line.replace("rise", "fall"))


def test_missing_threshold_fails(tmp_path):
    with pytest.raises(ValueError, match="slew_upper_threshold_pct_fall") as error:
        read(CASES / "read_no_threshold.lib", ["inv_1"])
    assert "read_no_threshold.lib" in str(error.value)

    # the same file with the threshold put back reads
    fixed = tmp_path / "fixed.lib"
    fixed.write_text(complete_case())
    header, cells = read(fixed, ["inv_1"])
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 80.0
    assert cells["inv_1"].pins["Y"].function == "(!A)"


@pytest.mark.parametrize("attribute", ["time_unit", "capacitive_load_unit", "slew_derate_from_library"])
def test_missing_header_attribute_fails(tmp_path, attribute):
    lines = complete_case().splitlines(keepends=True)
    lines = [line for line in lines if not line.strip().startswith(attribute)]
    path = tmp_path / "missing.lib"
    path.write_text("".join(lines))
    with pytest.raises(ValueError, match=attribute):
        read(path, ["inv_1"])


def test_garbled_header_fails():
    with pytest.raises(ValueError, match="read_garbled.lib"):
        read(CASES / "read_garbled.lib", ["inv_1"])
    with pytest.raises(ValueError, match="read_garbled.lib"):
        read_header(CASES / "read_garbled.lib")


def test_garbled_cell_fails(tmp_path):
    pin_a = '            direction : "input";\n        }\n'
    path = tmp_path / "unclosed.lib"
    path.write_text(complete_case().replace(pin_a, pin_a[:pin_a.index("        }")]))
    with pytest.raises(ValueError, match="read__inv_1"):
        read(path, ["inv_1"])


# cells

def test_read_is_quick(tt):
    start = time.perf_counter()
    read(tt, ["clkinv_8", "a221oi_1"])
    assert time.perf_counter() - start < 3.0


def test_clkinv_8(tt_cells):
    _, cells = tt_cells
    cell = cells["clkinv_8"]
    assert cell.name == "sky130_fd_sc_hd__clkinv_8"
    assert cell.pg_pins["VPWR"] == ("primary_power", "VPWR")
    assert cell.pg_pins["VGND"] == ("primary_ground", "VGND")
    assert list(cell.pins) == ["A", "Y"]
    assert cell.pins["A"].direction == "input"
    assert cell.pins["Y"].direction == "output"
    assert cell.pins["Y"].function == "(!A)"
    assert cell.pins["Y"].related_power_pin == "VPWR"

    [timing] = cell.pins["Y"].timings
    assert (timing.related_pin, timing.timing_sense, timing.timing_type) == ("A", "negative_unate", "combinational")
    assert set(timing.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    table = timing.tables["cell_rise"]
    assert table.template == "del_1_7_7"
    assert len(table.index_1) == 7 and len(table.index_2) == 7
    assert table.index_1[0] == 0.01 and table.index_1[-1] == 1.5
    assert table.index_2[0] == 0.0005 and table.index_2[-1] == 1.38154
    assert not hasattr(table, "values")


def test_a221oi_1(tt_cells):
    _, cells = tt_cells
    cell = cells["a221oi_1"]
    assert list(cell.pins) == ["A1", "A2", "B1", "B2", "C1", "Y"]
    assert all(cell.pins[name].direction == "input" for name in ["A1", "A2", "B1", "B2", "C1"])
    assert cell.pins["Y"].function == "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"
    assert [timing.related_pin for timing in cell.pins["Y"].timings] == ["A1", "A2", "B1", "B2", "C1"]
    assert cell.pins["A1"].capacitance is not None
    assert cell.pins["A1"].rise_capacitance is not None and cell.pins["A1"].fall_capacitance is not None
    assert cell.pins["Y"].max_capacitance is not None
    table = cell.pins["Y"].timings[0].tables["fall_transition"]
    assert table.index_2[-1] == pytest.approx(0.0549416, rel=1e-6)


def test_ebufn_2_three_state(tt_cells):
    _, cells = tt_cells
    pins = cells["ebufn_2"].pins
    assert pins["Z"].function == "(A)"
    assert pins["Z"].three_state == "(TE_B)"
    assert pins["A"].three_state is None
    kinds = [(timing.related_pin, timing.timing_type, timing.timing_sense) for timing in pins["Z"].timings]
    assert kinds == [("A", "combinational", "positive_unate"),
                     ("TE_B", "three_state_enable", "negative_unate"),
                     ("TE_B", "three_state_disable", "positive_unate")]
    scalar = pins["Z"].timings[2].tables["rise_transition"]
    assert (scalar.template, scalar.index_1, scalar.index_2) == ("scalar", [], [])


def test_missing_cell_fails(tt):
    with pytest.raises(ValueError, match="nand9_1"):
        read(tt, ["clkinv_8", "nand9_1"])


# values for comparison

def test_read_values(tt):
    values = read_values(tt, "clkinv_8")
    index_1, index_2, rows = values[("Y", "A", "combinational", "negative_unate", "cell_rise")]
    assert len(values) == 4
    assert len(rows) == len(index_1) == 7
    assert all(len(row) == len(index_2) for row in rows)


def test_read_values_missing_cell_fails(tt):
    with pytest.raises(ValueError, match="nand9_1"):
        read_values(tt, "nand9_1")

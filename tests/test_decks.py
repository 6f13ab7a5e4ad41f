from dataclasses import replace
from pathlib import Path

import pytest

from jeweller.arcs import Arc
from jeweller.corners import Corner
from jeweller.decks import (DISABLE_MEASURES, ENABLE_MEASURES, FLOAT_OHMS, HOLD_OHMS, MEASURES, OFF_TAIL, RELEASE_STEP_FLOOR,
                             RELEASE_TAIL, Point, capacitance_scale, expected_span, model_transistor, ramp, render,
                             render_arcs, stage_currents, time_scale)
from jeweller.liberty.read import CellView, DriverWaveform, Header, Pin, Table, Timing


@pytest.fixture(scope="module")
def models(pdk):
    return str(pdk / "libs.tech" / "combined" / "sky130.lib.spice")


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
    slew_derate_from_library=1.0, default_max_transition=1.5, driver_waveform=None, templates={},
    voltage=1.3, temperature=-40.0, process=1.0)

# rows that a straight ramp would make proportional to the slew, made uneven on purpose
WAVEFORM = DriverWaveform(
    name="uneven",
    slews=[0.1, 0.5, 2.0],
    voltages=[0.0, 0.3, 0.7, 1.0],
    times=[[0.0, 0.05, 0.12, 0.2],
           [0.0, 0.2, 0.5, 0.9],
           [0.0, 0.6, 1.9, 3.0]],
)


def times_of(points):
    return [time for time, _ in points]


# driver edge

def test_ramp_from_driver_waveform():
    header = replace(HEADER, driver_waveform=WAVEFORM)
    for rising in (True, False):
        assert [voltage for _, voltage in ramp(header, 0.3, rising)] == WAVEFORM.voltages

        # on the grid the row itself
        assert times_of(ramp(header, 0.5, rising)) == pytest.approx(WAVEFORM.times[1])

        # 0.3 is window way from 0.1 to 0.5
        assert times_of(ramp(header, 0.3, rising)) == pytest.approx([0.0, 0.125, 0.31, 0.55])

        # 1.25 is window way from 0.5 to 2.0
        assert times_of(ramp(header, 1.25, rising)) == pytest.approx([0.0, 0.4, 1.2, 1.95])

        # 2.6 extends the last interval by a share of (2.6 - 0.5) / 1.5 = 1.4
        assert times_of(ramp(header, 2.6, rising)) == pytest.approx([0.0, 0.76, 2.46, 3.84])


def test_ramp_without_driver_waveform():
    thresholds = dict(THRESHOLDS, slew_lower_threshold_pct_fall=10.0, slew_upper_threshold_pct_fall=90.0)
    header = replace(HEADER, thresholds=thresholds, slew_derate_from_library=0.5)

    # 1.2 times 0.5 over 0.6 for the rise, over 0.8 for the fall
    assert ramp(header, 1.2, True) == [(0.0, 0.0), (pytest.approx(1.0), 1.0)]
    assert ramp(header, 1.2, False) == [(0.0, 0.0), (pytest.approx(0.75), 1.0)]

    # the kit's ramp at derate 1.0 spans slew / 0.6
    assert ramp(HEADER, 0.5, True) == [(0.0, 0.0), (pytest.approx(0.5 / 0.6), 1.0)]


def test_ramp_waveform_of_one_slew_fails():
    single = DriverWaveform("single", [0.5], [0.0, 1.0], [[0.0, 0.8]])
    with pytest.raises(ValueError):
        ramp(replace(HEADER, driver_waveform=single), 0.5, True)


# units

def test_time_scale():
    assert time_scale(HEADER) == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert time_scale(replace(HEADER, time_unit="1ps")) == pytest.approx(1e-12, rel=1e-6, abs=0)


def test_capacitance_scale():
    assert capacitance_scale(HEADER) == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert capacitance_scale(replace(HEADER, capacitive_load_unit=(1.0, "ff"))) == pytest.approx(1e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("unit", ["1 nsec", "ns", "1kns", "1nF", ""])
def test_garbled_time_unit_fails(unit):
    with pytest.raises(ValueError):
        time_scale(replace(HEADER, time_unit=unit))


@pytest.mark.parametrize("unit", ["nf", "farad", ""])
def test_garbled_capacitance_unit_fails(unit):
    with pytest.raises(ValueError):
        capacitance_scale(replace(HEADER, capacitive_load_unit=(1.0, unit)))


# rendered deck

INDEX = Table("made_up_3x3", [0.01, 0.5, 1.5], [0.001, 0.01, 0.1])
INVERTER = CellView(
    name="inv_made_up",
    area=3.75,
    pg_pins={"VGND": ("primary_ground", "VGND"), "VNB": ("pwell", "VNB"),
             "VPB": ("nwell", "VPB"), "VPWR": ("primary_power", "VPWR")},
    pins={"A": Pin("A", "input"),
          "Y": Pin("Y", "output", function="(!A)",
                   timings=[Timing("A", "negative_unate", "combinational", {"cell_rise": INDEX})])},
)
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
SUBCKT = """.subckt inv_made_up A VGND VNB VPB VPWR Y
m1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
m2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""
ARC = Arc("inv_made_up", "A", "Y", "negative_unate", "combinational", ((),))


@pytest.fixture(scope="module")
def deck(models):
    corner = Corner("tt", -40.0, 1.3)
    point = Point(arc=0, state=(), slew=0.5, load=0.01, window=2e-9)
    return render_arcs("inv_made_up.test", INVERTER, PORTS, SUBCKT, [ARC], [point], HEADER, corner, models)


def test_deck_corner(deck, models):
    lines = deck.text.splitlines()
    assert f".lib {models} tt" in lines
    assert ".temp -40" in lines
    assert "v_vpwr vpwr 0 1.3" in lines
    assert "v_vpb vpb 0 1.3" in lines
    assert "v_vgnd vgnd 0 0" in lines
    assert "x_dut a vgnd vnb vpb vpwr y inv_made_up" in lines


def test_the_step_follows_the_template_index_and_the_supply(models):
    corner = Corner("tt", -40.0, 1.3)
    point = Point(arc=0, state=(), slew=0.1, load=0.01, window=2e-9)

    # the last slew of 1.5 ns reached at the last load of 0.1 pF, 1.5 times over, a tenth of it at 0.01 pF, and
    # 50 ps slowed by (1.8 / 1.3) cubed: 225 + 132.7 ps, a 25th of it as the step
    assert expected_span(INVERTER, ARC, HEADER, corner, 0.01) == pytest.approx(357.7e-12, rel=1e-3, abs=0)
    text = render_arcs("inv", INVERTER, PORTS, SUBCKT, [ARC], [point], HEADER, corner, models).text
    assert {line.split()[1] for line in text.splitlines() if line.startswith("tran ")} == {"1.431e-11"}

    # a template at 1.8 V slows the load's part by (1.8 / 1.3) cubed at 1.3 V and leaves the intrinsic part alone
    faster = replace(HEADER, voltage=1.8)
    assert expected_span(INVERTER, ARC, faster, corner, 0.01) == pytest.approx(225e-12 * (1.8 / 1.3) ** 3 + 132.7e-12,
                                                                            rel=1e-3, abs=0)


def test_a_point_without_a_template_index_fails(models):
    bare = replace(INVERTER, pins={"A": Pin("A", "input"), "Y": Pin("Y", "output", function="(!A)")})
    point = Point(arc=0, state=(), slew=0.1, load=0.01, window=2e-9)
    with pytest.raises(ValueError, match="has no combinational timing group"):
        render_arcs("inv", bare, PORTS, SUBCKT, [ARC], [point], HEADER, Corner("tt", -40.0, 1.3), models)


def test_deck_thresholds(deck):
    measures = {line.split()[2]: line for line in deck.text.splitlines() if line.startswith("meas tran ")}

    # input and output at 50 % of 1.3 V, output slew from 80 % down to 20 % for the falling first edge
    assert "trig v(a) val=0.65 rise=1 targ v(y) val=0.65 fall=1" in measures["delay_first"]
    assert measures["delay_second"].endswith("trig v(a) val=0.65 fall=1 targ v(y) val=0.65 rise=1")
    assert "trig v(y) val=1.04 fall=1 targ v(y) val=0.26 fall=1" in measures["transition_first"]
    assert "trig v(y) val=0.26 rise=1 " in measures["transition_second"]


def test_deck_stimulus_and_load(deck):
    lines = deck.text.splitlines()

    # 0.01 pf
    assert "alter c_y = 1e-14" in lines

    # a 0.5 ns slew is a full swing of 0.5 / 0.6 ns starting at 20 ps, rising from 0 V in the first transient and
    # falling from 1.3 V in the second, each from its own operating point
    rising, falling = [line for line in lines if line.startswith("alter @v_a[pwl]")]
    assert rising.startswith("alter @v_a[pwl] = [ 0 0 2e-11 0 8.53333e-10 1.3 ")
    assert falling.startswith("alter @v_a[pwl] = [ 0 1.3 2e-11 1.3 8.53333e-10 0 ")
    assert [line.split()[:1] for line in lines].count(["tran"]) == 2
    assert deck.points == {0: MEASURES}


# three-state decks

BUFFER = CellView(
    name="ebufn_made_up",
    area=11.26,
    pg_pins=INVERTER.pg_pins,
    pins={"A": Pin("A", "input"), "TE_B": Pin("TE_B", "input"),
          "Z": Pin("Z", "output", function="(A)", three_state="(TE_B)",
                   timings=[Timing("TE_B", sense, kind, {"cell_rise": INDEX}) for sense, kind in
                            (("positive_unate", "three_state_disable"), ("negative_unate", "three_state_enable"))])},
)
BUFFER_PORTS = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
BUFFER_SUBCKT = """.subckt ebufn_made_up A TE_B VGND VNB VPB VPWR Z
m1 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""
PAIR = ((("A", 0),), (("A", 1),))
DISABLE = Arc("ebufn_made_up", "TE_B", "Z", "positive_unate", "three_state_disable", (PAIR,))
ENABLE = Arc("ebufn_made_up", "TE_B", "Z", "negative_unate", "three_state_enable", (PAIR,))
CORNER = Corner("tt", -40.0, 1.3)


def three_state_deck(arc, models):
    point = Point(arc=0, state=PAIR, slew=0.5, load=0.01, window=2e-8)
    return render(f"ebufn_made_up.{arc.timing_type}", BUFFER, BUFFER_PORTS, BUFFER_SUBCKT, [arc], [point], HEADER,
                  CORNER, models)


def measure_lines(deck):
    return [line for line in deck.text.splitlines() if line.startswith("meas tran ")]


def test_enable_deck_starts_each_output_at_the_other_rail(models):
    deck = three_state_deck(ENABLE, models)
    lines = deck.text.splitlines()

    # one instance per output edge, each from the operating point with its load node held by an initial condition
    assert "x_rise rise_a rise_te_b vgnd vnb vpb vpwr rise_z ebufn_made_up" in lines
    assert "x_fall fall_a fall_te_b vgnd vnb vpb vpwr fall_z ebufn_made_up" in lines
    assert ".ic v(rise_z)=0" in lines and ".ic v(fall_z)=1.3" in lines
    assert not any(line.startswith("r") for line in lines)
    assert [line.split()[:1] for line in lines].count(["tran"]) == 2

    # the first edge of a negative_unate enable is Z falling with A = 0, TE_B falling to its active level
    first = lines.index("alter @v_fall_a[pwl] = [ 0 0 4.004e-08 0 ]")
    assert lines[first + 1] == "alter @v_rise_te_b[pwl] = [ 0 1.3 4.004e-08 1.3 ]"
    assert lines[first + 2].startswith("alter @v_fall_te_b[pwl] = [ 0 1.3 2e-11 1.3 ")
    assert "alter @v_rise_a[pwl] = [ 0 1.3 4.004e-08 1.3 ]" in lines
    measures = measure_lines(deck)
    assert ("meas tran delay_first trig v(fall_te_b) val=0.65 fall=1 targ v(fall_z) val=0.65 fall=1"
            in measures)
    assert ("meas tran transition_second trig v(rise_z) val=0.26 rise=1 targ v(rise_z) val=1.04 rise=1"
            in measures)
    assert deck.points == {0: ENABLE_MEASURES} and deck.transients == 2


def disable_deck(models, slew=0.5, window=None):
    window = slew * 1e-9 / 0.6 + RELEASE_TAIL if window is None else window
    point = Point(arc=0, state=PAIR, slew=slew, load=0.01, window=window)
    return render("ebufn_made_up.disable", BUFFER, BUFFER_PORTS, BUFFER_SUBCKT, [DISABLE], [point], HEADER, CORNER,
                  models)


def test_disable_deck_holds_the_output_near_its_driven_rail(models):
    deck = disable_deck(models)
    lines = deck.text.splitlines()
    assert f"r_hold_z z hold_z {HOLD_OHMS:g}" in lines
    assert [line.split()[:1] for line in lines].count(["tran"]) == 8

    # the held transients see no load, and only the floating ones the point's own
    floating = lines.index(f"alter r_hold_z = {FLOAT_OHMS:g}")
    assert [line for line in lines[:floating] if line.startswith("alter c_z")] == ["alter c_z = 1e-18"]
    assert [line for line in lines[floating:] if line.startswith("alter c_z")] == ["alter c_z = 1e-14"] * 2

    # 0 to Z: Z driven low by A = 0 and held at 10 % of 1.3 V, so the pull-down conducts until it lets go
    first = lines.index("alter @v_a[pwl] = [ 0 0 2.70667e-09 0 ]")
    assert lines[first + 1] == "alter @v_hold_z[pwl] = [ 0 0.13 2.70667e-09 0.13 ]"
    assert lines[first + 2].startswith("alter @v_te_b[pwl] = [ 0 0 2e-11 0 ")
    second = lines.index("alter @v_a[pwl] = [ 0 1.3 2.70667e-09 1.3 ]")
    assert lines[second + 1] == "alter @v_hold_z[pwl] = [ 0 1.17 2.70667e-09 1.17 ]"
    assert deck.points == {0: DISABLE_MEASURES} and deck.transients == 8


def test_the_floating_transients_leave_the_output_at_its_driven_rail(models):
    lines = disable_deck(models).text.splitlines()
    floating = lines.index(f"alter r_hold_z = {FLOAT_OHMS:g}")
    holds = [line for line in lines[floating:] if line.startswith("alter @v_hold_z[pwl]")]
    assert holds == ["alter @v_hold_z[pwl] = [ 0 0 2.70667e-09 0 ]", "alter @v_hold_z[pwl] = [ 0 1.3 2.70667e-09 1.3 ]"]
    measures = measure_lines_of(lines[floating:])
    stop = 2e-11 + 0.5e-9 / 0.6 + RELEASE_TAIL
    assert f"meas tran energy_first integ drawn from=0 to={stop:.6g}" in measures
    assert "meas tran static_second find drawn at=0" in measures
    assert "let drawn = -(i(v_vpwr) + i(v_vpb)) * 1.3" in lines[floating:]


def test_disable_delay_runs_to_the_last_fall_of_the_stage_current_through_the_lower_threshold(models):
    lines = disable_deck(models).text.splitlines()
    assert "save all @m.x_dut.m1[id]" in lines
    assert "let stage = abs(@m.x_dut.m1[id])" in lines and "let share = stage / stage[0]" in lines
    measures = measure_lines(disable_deck(models))
    assert "meas tran delay_first trig v(te_b) val=0.65 rise=1 targ share val=0.2 fall=last" in measures
    assert "meas tran delay_second trig v(te_b) val=0.65 rise=1 targ share val=0.2 fall=last" in measures
    assert "meas tran transition_first trig share val=0.8 fall=last targ share val=0.2 fall=last" in measures
    assert "meas tran transition_second trig share val=0.8 fall=last targ share val=0.2 fall=last" in measures

    # each release ends RELEASE_TAIL after a ramp of 0.5 / 0.6 ns, in steps of a 400th of the ramp
    stop = 2e-11 + 0.5e-9 / 0.6 + RELEASE_TAIL
    step = 0.5e-9 / 0.6 / 400
    assert [line for line in lines if line.startswith("tran ")][:2] == [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"] * 2
    assert f"meas tran released_second find share at={stop - step:.6g}" in measures
    assert f"meas tran charge_first integ i(v_te_b) from=0 to={stop:.6g}" in measures


def test_the_disable_window_sets_the_release_stop_and_not_its_step(models):
    short, long = (disable_deck(models, 0.01, window) for window in (0.6e-9, 1.2e-9))

    # a ramp of 16.7 ps would take steps of 0.04 ps, so the floor applies
    assert f"tran {RELEASE_STEP_FLOOR:.4g} {2e-11 + 0.6e-9:.6g} 0 {RELEASE_STEP_FLOOR:.4g}" in short.text
    assert f"tran {RELEASE_STEP_FLOOR:.4g} {2e-11 + 1.2e-9:.6g} 0 {RELEASE_STEP_FLOOR:.4g}" in long.text


KIT_SUBCKT = """.subckt ebufn_made_up A TE_B VGND VNB VPB VPWR Z
X0 VGND TE_B a_214_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_392_47# a_27_47# Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Z a_27_47# a_320_309# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def test_output_stage_currents_are_read_inside_the_kit_device_subcircuits(models):
    assert stage_currents(KIT_SUBCKT, "Z", models, "tt") == [
        "@m.x_dut.x1.msky130_fd_pr__nfet_01v8[id]", "@m.x_dut.x4.msky130_fd_pr__pfet_01v8_hvt[id]"]


def test_output_stage_currents_follow_the_model_library():
    made_up = Path(__file__).parent / "cases" / "char_models.spice"
    assert model_transistor(made_up, "tt", "sky130_fd_pr__nfet_01v8") == "m0"
    assert stage_currents(KIT_SUBCKT, "Z", made_up, "tt") == ["@m.x_dut.x1.m0[id]", "@m.x_dut.x4.m0[id]"]


def test_a_device_the_model_library_lacks_fails():
    made_up = Path(__file__).parent / "cases" / "char_models.spice"
    with pytest.raises(ValueError, match="no subcircuit sky130_fd_pr__nfet_nokit"):
        model_transistor(made_up, "tt", "sky130_fd_pr__nfet_nokit")


def test_an_output_without_a_transistor_on_it_fails(models):
    with pytest.raises(ValueError, match="no transistor of the netlist has its drain or source on A"):
        stage_currents(BUFFER_SUBCKT, "A", models, "tt")


def test_disable_deck_measures_driver_off_charge_through_the_hold_source(models):
    lines = disable_deck(models).text.splitlines()
    off = lines.index("alter @v_te_b[pwl] = [ 0 1.3 3.70667e-09 1.3 ]")
    assert off > max(number for number, line in enumerate(lines) if line.startswith("meas tran released_"))
    floating = lines.index(f"alter r_hold_z = {FLOAT_OHMS:g}")
    ramps = [line for line in lines[off:floating] if line.startswith("alter @v_hold_z[pwl]")]
    assert [ramp.split()[5] for ramp in ramps] == ["0", "1.3", "0", "1.3"]
    measures = measure_lines_of(lines[off:floating])
    assert [line.split()[2] for line in measures] == [
        "off_rise_first", "off_fall_first", "off_rise_second", "off_fall_second"]

    # the window ends OFF_TAIL after a ramp of 0.5 / 0.6 ns that starts at 20 ps
    assert all(line.endswith(f"to={2e-11 + 0.5e-9 / 0.6 + OFF_TAIL:.6g}") for line in measures)


def measure_lines_of(lines):
    return [line for line in lines if line.startswith("meas tran ")]


def test_a_deck_of_two_kinds_fails(models):
    points = [Point(0, PAIR, 0.5, 0.01, 2e-8), Point(1, PAIR, 0.5, 0.01, 2e-8)]
    with pytest.raises(ValueError, match="mixes"):
        render("mixed", BUFFER, BUFFER_PORTS, BUFFER_SUBCKT, [DISABLE, ENABLE], points, HEADER, CORNER, models)


def test_disable_points_at_other_loads_share_their_transients(models):
    points = [Point(arc=0, state=PAIR, slew=0.5, load=load, window=1e-9) for load in (0.001, 0.01, 0.1)]
    points.append(Point(arc=0, state=PAIR, slew=0.1, load=0.01, window=1e-9))
    deck = render("ebufn_made_up.disable", BUFFER, BUFFER_PORTS, BUFFER_SUBCKT, [DISABLE], points, HEADER, CORNER,
                  models)
    lines = deck.text.splitlines()

    # two slews, six held transients each, and two floating transients a point, and every point answers
    assert [line.split()[:1] for line in lines].count(["tran"]) == 20 and deck.transients == 20
    echoes = [line for line in lines if line.startswith("echo \"jeweller point ")]
    assert sorted({int(line.split()[3]) for line in echoes}) == [0, 1, 2, 3]
    assert sum(line.split()[3] == "1" for line in echoes) == 8
    assert sorted(deck.points) == [0, 1, 2, 3]


def test_enable_points_at_other_loads_keep_their_own_transients(models):
    points = [Point(arc=0, state=PAIR, slew=0.5, load=load, window=2e-8) for load in (0.001, 0.01)]
    deck = render("ebufn_made_up.enable", BUFFER, BUFFER_PORTS, BUFFER_SUBCKT, [ENABLE], points, HEADER, CORNER,
                  models)
    assert deck.transients == 4
    assert [line.split()[:1] for line in deck.text.splitlines()].count(["tran"]) == 4


# a three-state output's own capacitance

DATA = Arc("ebufn_made_up", "A", "Z", "positive_unate", "combinational", ((("TE_B", 0),),))
OWN = {"Z": (0.004, 0.0035)}
DATA_BUFFER = CellView(
    name="ebufn_made_up",
    area=11.26,
    pg_pins=INVERTER.pg_pins,
    pins={"A": Pin("A", "input"), "TE_B": Pin("TE_B", "input"),
          "Z": Pin("Z", "output", function="(A)", three_state="(TE_B)",
                   timings=[Timing("A", "positive_unate", "combinational", {"cell_rise": INDEX})])},
)


def test_each_edge_of_a_data_arc_takes_the_index_less_its_own_capacitance(models):
    point = Point(arc=0, state=(("TE_B", 0),), slew=0.5, load=0.01, window=2e-9)
    lines = render("ebufn_made_up.data", DATA_BUFFER, BUFFER_PORTS, BUFFER_SUBCKT, [DATA], [point], HEADER, CORNER,
                   models, OWN).text.splitlines()

    # the rising output takes 10 less 4 fF before its transient, the falling one 10 less 3.5 fF
    transients = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    alters = [(number, line) for number, line in enumerate(lines) if line.startswith("alter c_z")]
    assert [line for _, line in alters][-2:] == ["alter c_z = 6e-15", "alter c_z = 6.5e-15"]
    assert alters[-2][0] < transients[0] < alters[-1][0] < transients[1]


def test_each_enable_instance_takes_the_index_less_its_own_edge_capacitance(models):
    point = Point(arc=0, state=PAIR, slew=0.5, load=0.01, window=2e-9)
    lines = render("ebufn_made_up.enable", BUFFER, BUFFER_PORTS, BUFFER_SUBCKT, [ENABLE], [point], HEADER, CORNER,
                   models, OWN).text.splitlines()
    assert "alter c_rise_z = 6e-15" in lines and "alter c_fall_z = 6.5e-15" in lines


def test_the_floating_disable_transients_take_the_index_less_their_own_edge_capacitance(models):
    point = Point(arc=0, state=PAIR, slew=0.5, load=0.01, window=2e-9)
    lines = render("ebufn_made_up.disable", BUFFER, BUFFER_PORTS, BUFFER_SUBCKT, [DISABLE], [point], HEADER, CORNER,
                   models, OWN).text.splitlines()
    floating = lines.index(f"alter r_hold_z = {FLOAT_OHMS:g}")
    assert [line for line in lines[floating:] if line.startswith("alter c_z")] == ["alter c_z = 6e-15",
                                                                                    "alter c_z = 6.5e-15"]


@pytest.mark.parametrize("load", [0.004, 0.0039])
def test_a_load_at_or_below_the_own_capacitance_fails(models, load):
    point = Point(arc=0, state=(("TE_B", 0),), slew=0.5, load=load, window=2e-9)
    with pytest.raises(ValueError, match="at or below Z's own rise capacitance of 0.004"):
        render("ebufn_made_up.data", DATA_BUFFER, BUFFER_PORTS, BUFFER_SUBCKT, [DATA], [point], HEADER, CORNER,
               models, OWN)


def test_an_output_without_an_own_capacitance_takes_the_whole_index(models):
    point = Point(arc=0, state=(("TE_B", 0),), slew=0.5, load=0.01, window=2e-9)
    with_own = render("d", DATA_BUFFER, BUFFER_PORTS, BUFFER_SUBCKT, [DATA], [point], HEADER, CORNER, models,
                      {}).text
    plain = render("d", DATA_BUFFER, BUFFER_PORTS, BUFFER_SUBCKT, [DATA], [point], HEADER, CORNER, models).text
    assert with_own == plain
    assert [line for line in plain.splitlines() if line.startswith("alter c_z")][-1] == "alter c_z = 1e-14"

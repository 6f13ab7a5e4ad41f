import io
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from jeweller import char, decks, tables
from jeweller import kit as kits
from jeweller.arcs import Arc, arcs_for
from jeweller.checks import CheckFailed, netlist_source
from jeweller.checks import energy as check
from jeweller.cli import main
from jeweller.corners import Corner
from jeweller.liberty.read import CellView, Header, Pin, Power, Table, Timing
from jeweller.liberty.write import library
from jeweller.tables import ArcTables, Entry

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__nand2_1"
CORNER = Corner("tt", 25.0, 1.8)
PICO = 1e-12
FEMTO = 1e-3

SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.003, 0.02, 0.13]
HALF_CV2 = [0.5 * 1.8 ** 2 * load for load in LOADS]

# internal energies in pJ, every entry different, so that the rows of rise and fall are told apart
INTERNAL = {"rise_power": [[0.0041, 0.0043, 0.0046], [0.0039, 0.0042, 0.0045], [0.0052, 0.0054, 0.0057]],
            "fall_power": [[0.0021, 0.0022, 0.0024], [0.0018, 0.0020, 0.0023], [0.0035, 0.0036, 0.0039]]}
DELAYS = {"cell_rise": [[0.02, 0.05, 0.3], [0.03, 0.06, 0.31], [0.1, 0.12, 0.4]],
          "cell_fall": [[0.015, 0.04, 0.25], [0.025, 0.05, 0.26], [0.09, 0.11, 0.35]],
          "rise_transition": [[0.02, 0.07, 0.4], [0.025, 0.075, 0.41], [0.06, 0.1, 0.45]],
          "fall_transition": [[0.015, 0.05, 0.3], [0.02, 0.055, 0.31], [0.05, 0.08, 0.35]]}

THRESHOLDS = {f"{kind}_threshold_pct_{edge}": value for kind, value in
              (("input", 50.0), ("output", 50.0), ("slew_lower", 20.0), ("slew_upper", 80.0))
              for edge in ("rise", "fall")}
HEADER = Header(
    library="made_up", time_unit="1ns", voltage_unit="1V", current_unit="1mA", leakage_power_unit="1nW",
    pulling_resistance_unit="1kohm", capacitive_load_unit=(1.0, "pf"), thresholds=THRESHOLDS,
    slew_derate_from_library=1.0, default_max_transition=1.5, driver_waveform=None,
    templates={"del_1_3_3": ("input_net_transition", "total_output_net_capacitance", SLEWS, LOADS),
               "power_outputs_1": ("input_transition_time", "total_output_net_capacitance", SLEWS, LOADS),
               "power_inputs_1": ("input_transition_time", None, SLEWS, [])},
    voltage=1.8, temperature=25.0, process=1.0)
STATES = [(("A", 0), ("B", 0)), (("A", 0), ("B", 1)), (("A", 1), ("B", 0)), (("A", 1), ("B", 1))]
ARCS = [Arc(CELL, "A", "Y", "negative_unate", "combinational", ((("B", 1),),)),
        Arc(CELL, "B", "Y", "negative_unate", "combinational", ((("A", 1),),))]


def nand_view():
    delay = {kind: Table("del_1_3_3", SLEWS, LOADS) for kind in tables.KINDS}
    output_power = {kind: Table("power_outputs_1", SLEWS, LOADS) for kind in tables.ENERGY_KINDS}
    input_power = [Power(None, None, {kind: Table("power_inputs_1", SLEWS, []) for kind in tables.ENERGY_KINDS})]
    return CellView(CELL, 3.75, {"VGND": ("primary_ground", "VGND"), "VPWR": ("primary_power", "VPWR")}, {
        "A": Pin("A", "input", powers=input_power), "B": Pin("B", "input", powers=input_power),
        "Y": Pin("Y", "output", function="(!A) | (!B)",
                 timings=[Timing(pin, "negative_unate", "combinational", delay) for pin in ("A", "B")],
                 powers=[Power(pin, None, output_power) for pin in ("A", "B")])})


def load_share(rows, sign, factor=1.0):
    return [[value + sign * factor * share for value, share in zip(row, HALF_CV2)] for row in rows]


def energies(factor=1.0, swapped=False):
    """Net energies as char writes them: a rise carries half of the load's C V squared and a fall gives it back.
    factor scales the load's share; swapped exchanges the rise and fall tables."""
    rise = load_share(INTERNAL["rise_power"], 1, 2 - factor)
    fall = load_share(INTERNAL["fall_power"], -1, factor)
    return {"rise_power": fall, "fall_power": rise} if swapped else {"rise_power": rise, "fall_power": fall}


def arc_tables(values):
    return ArcTables(SLEWS, LOADS, {kind: {(slew, load): Entry(value, (), abs(value) + 0.01)
                                           for slew, row in zip(SLEWS, rows) for load, value in zip(LOADS, row)}
                                    for kind, rows in values.items()})


def input_tables():
    return {pin: (SLEWS, {"rise_power": [Entry(value, (), value) for value in (-0.0035, -0.0034, -0.0033)],
                          "fall_power": [Entry(value, (), value) for value in (0.0043, 0.0044, 0.0045)]})
            for pin in ("A", "B")}


def written_library(folder, values=None, power=True, inputs=None, source="extracted"):
    values = energies() if values is None else values
    written = [(arc, arc_tables({**DELAYS, **values})) for arc in ARCS]
    leakage = {state: 1e-12 * (number + 1) for number, state in enumerate(STATES)} if power else None
    inputs = (input_tables() if inputs is None else inputs) if power else None
    path = Path(folder) / f"{CELL}.lib"
    path.write_text(library(HEADER, CORNER, nand_view(), written, {"A": (0.0024, 0.0024), "B": (0.0024, 0.0024)},
                            "test", source, leakage, inputs, 1e-9))
    return path


def figure(written, direct, supply):
    return check.Figure(CORNER.name, CELL, "A-Y", "rise_power", 0.05, 0.01, written, direct, supply, PICO)


def step(written, expected, bound):
    return check.Step(CORNER.name, CELL, "A-Y", "rise_power", 0.01, LOADS[-2], LOADS[-1], written, expected, bound,
                      PICO)


# bound

@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_five_percent_of_the_supply_fails_and_just_inside_passes(sign):
    # 5 % of a supply energy of 100 fJ is 5 fJ, whatever the net
    direct, supply = 40 * FEMTO, 100 * FEMTO
    assert figure(direct + sign * 4.99 * FEMTO, direct, supply).met
    assert not figure(direct + sign * 5.01 * FEMTO, direct, supply).met


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_one_femtojoule_fails_and_just_inside_passes(sign):
    # 5 % of a supply energy of -3 fJ is 0.15 fJ, so the 1 fJ floor applies
    direct, supply = -3 * FEMTO, -3 * FEMTO
    assert figure(direct + sign * 0.999 * FEMTO, direct, supply).met
    assert not figure(direct + sign * 1.001 * FEMTO, direct, supply).met


def test_judge_prints_every_figure_and_fails_on_a_miss(tmp_path):
    good, bad = figure(41 * FEMTO, 40 * FEMTO, 100 * FEMTO), figure(46 * FEMTO, 40 * FEMTO, 100 * FEMTO)
    stream = io.StringIO()
    assert check.judge([good], [], stream) == [good]
    assert "check energy: 1 energies within the bound" in stream.getvalue()

    for found in ([good, bad], [bad, good]):
        stream = io.StringIO()
        report = tmp_path / "energy.txt"
        with pytest.raises(CheckFailed, match="out of tolerance"):
            check.judge(found, [], stream, report)
        rows = [line for line in stream.getvalue().splitlines() if line.startswith(CORNER.name)]
        assert [row.endswith("out of tolerance") for row in rows] == [entry is bad for entry in found]
        assert "+6.0000 fJ against 5.0000 fJ" in report.read_text()


def test_no_figure_fails():
    with pytest.raises(CheckFailed, match="no energy table was compared"):
        check.judge([], [], io.StringIO())


# worst over side states

def job_of(arc, samples, window=2e-9):
    return SimpleNamespace(arcs=[arc], samples={0: samples}, header=HEADER, corner=CORNER,
                           view=SimpleNamespace(name=CELL),
                           windows={(0, *where): window for where in samples})


@pytest.mark.parametrize("order", [0, 1])
def test_the_direct_value_is_the_worst_net_over_the_states_in_either_order(order):
    states = [(("B", 1), ("C", 0)), (("B", 1), ("C", 1))]
    arc = Arc(CELL, "A", "Y", "negative_unate", "combinational", tuple(states))

    # the larger supply energy leaks more, so the other state has the larger net
    found = [{"energy_first": 30e-15, "static_first": 1e-6}, {"energy_first": 29e-15, "static_first": 0.1e-6}]
    pairs = list(zip(states, found)) if order == 0 else list(reversed(list(zip(states, found))))
    samples = {(0.1, 0.02, state): sample for state, sample in pairs}
    job = job_of(arc, samples)
    direct = check.direct_energy(job, check.Match(0, "first", [state for state, _ in pairs]), 0.1, 0.02)
    window = 2e-9 + decks.START
    assert direct.state == states[1]
    assert direct.value == pytest.approx((29e-15 - 0.1e-6 * window - 0.5 * 0.02e-12 * 1.8 ** 2) / PICO)
    assert direct.supply == pytest.approx(0.029)
    assert direct.value == char.edge_energy(job, 0, "first", 0.1, 0.02, states[1])[0]


@pytest.mark.parametrize("order", [0, 1])
def test_an_input_pin_takes_the_worst_without_a_load_in_either_order(order):
    states = [(("B", 0),), (("B", 1),)]
    arc = Arc(CELL, "A", "", "positive_unate", "input_power", tuple(states))
    found = [{"energy_second": 4e-15, "static_second": 0.0}, {"energy_second": 5e-15, "static_second": 0.0}]
    pairs = list(zip(states, found)) if order == 0 else list(reversed(list(zip(states, found))))
    job = job_of(arc, {(0.1, 0.0, state): sample for state, sample in pairs})
    direct = check.direct_energy(job, check.Match(0, "second", [state for state, _ in pairs]), 0.1, 0.0)
    assert (direct.value, direct.state) == (pytest.approx(0.005), states[1])


def test_a_missing_direct_run_fails():
    job = job_of(ARCS[0], {})
    with pytest.raises(CheckFailed, match="no direct run"):
        check.direct_energy(job, check.Match(0, "first", list(ARCS[0].side_states)), 0.1, 0.02)


# the arc of a table

def ebufn_view():
    return CellView("ebufn_made_up", 11.26, {}, {
        "A": Pin("A", "input"), "TE_B": Pin("TE_B", "input"),
        "Z": Pin("Z", "output", function="(A)", three_state="(TE_B)")})


def table_of(kind, pin, related, when=None):
    return check.Written(Path("made_up.lib"), CORNER, "made_up", pin, related, when, kind, SLEWS,
                         [] if related is None else LOADS, [], PICO, PICO)


@pytest.mark.parametrize("kind, when, timing_type, order", [
    ("rise_power", "A", "three_state_enable", "second"), ("fall_power", "!A", "three_state_enable", "first"),
    ("rise_power", "!A", "three_state_disable", "first"), ("fall_power", "A", "three_state_disable", "second")])
def test_an_enable_pin_table_simulates_the_data_state_of_its_when_alone(kind, when, timing_type, order):
    arcs = arcs_for(ebufn_view())
    found = check.match(table_of(kind, "Z", "TE_B", when), arcs)
    arc = arcs[found.number]
    assert (arc.timing_type, found.order) == (timing_type, order)
    position = ("first", "second").index(order)
    assert [pair[position] for pair in found.states] == [(("A", int(when == "A")),)]


def test_an_enable_pin_table_without_a_when_fits_two_arcs_and_fails():
    with pytest.raises(CheckFailed, match="fits 2 arcs"):
        check.match(table_of("rise_power", "Z", "TE_B"), arcs_for(ebufn_view()))


def test_a_when_of_a_pin_the_arc_does_not_hold_fails():
    with pytest.raises(CheckFailed, match="does not fit"):
        check.match(table_of("rise_power", "Z", "TE_B", "C"), arcs_for(ebufn_view()))


def test_the_states_of_a_when_are_taken_each_once():
    # an enable edge to 1 needs A and B high, so that state stands beside each of the three states that drive 0
    view = CellView("made_up", 1.0, {}, {"A": Pin("A", "input"), "B": Pin("B", "input"), "E": Pin("E", "input"),
                                         "Z": Pin("Z", "output", function="(A&B)", three_state="(E)")})
    enable = [arc for arc in arcs_for(view) if arc.timing_type == "three_state_enable"][0]
    assert len(enable.side_states) == 3
    rising = check.states_at(enable, "second", "A&B", Path("made_up.lib"))
    assert [pair[1] for pair in rising] == [(("A", 1), ("B", 1))]
    falling = check.states_at(enable, "first", None, Path("made_up.lib"))
    assert [pair[0] for pair in falling] == [(("A", 0), ("B", 0)), (("A", 0), ("B", 1)), (("A", 1), ("B", 0))]
    assert check.states_at(enable, "first", "A&!B", Path("made_up.lib")) == [enable.side_states[2]]


def test_a_combinational_table_with_a_when_picks_its_arc():
    view = CellView("made_up", 1.0, {}, {"A": Pin("A", "input"), "B": Pin("B", "input"),
                                         "X": Pin("X", "output", function="(A^B)")})
    arcs = arcs_for(view)
    found = check.match(table_of("rise_power", "X", "A", "B"), arcs)
    assert arcs[found.number].timing_sense == "negative_unate" and found.states == [(("B", 1),)]
    with pytest.raises(CheckFailed, match="fits 2 arcs"):
        check.match(table_of("rise_power", "X", "A"), arcs)


# written libraries

def test_written_tables_are_read_in_library_units(tmp_path):
    found, _, view = check.read_tables(written_library(tmp_path))
    assert view.name == CELL
    assert sorted((table.label, table.kind) for table in found) == sorted(
        (label, kind) for label in ("A input", "B input", "A-Y", "B-Y") for kind in tables.ENERGY_KINDS)
    rise = [table for table in found if table.label == "A-Y" and table.kind == "rise_power"][0]
    assert rise.values == [pytest.approx(row) for row in energies()["rise_power"]]
    assert (rise.joules, rise.farads) == (pytest.approx(PICO), pytest.approx(PICO))
    fall = [table for table in found if table.label == "B input" and table.kind == "fall_power"][0]
    assert fall.index_2 == [] and fall.values == [pytest.approx([0.0043, 0.0044, 0.0045])]
    assert [slew for slew, _ in fall.points()] == [pytest.approx(0.01 + 0.35 * 0.09), pytest.approx(0.1 + 0.65 * 1.4)]
    assert fall.at(0.1 + 0.65 * 1.4, 0.0) == pytest.approx(0.0044 + 0.65 * 0.0001)


def test_a_library_without_power_fails(tmp_path):
    with pytest.raises(CheckFailed, match="has no internal_power table"):
        check.read_tables(written_library(tmp_path, power=False))


def test_a_garbled_energy_row_fails(tmp_path):
    path = written_library(tmp_path)
    text = path.read_text()
    row = re.search(r'values \( \\\n\s*"([^"]*)", \\', text.split("internal_power")[-1]).group(1)
    path.write_text(text.replace(row, row.replace(",", " x", 1)))
    with pytest.raises(CheckFailed, match="not a list of numbers"):
        check.read_tables(path)


def test_a_short_energy_table_fails(tmp_path):
    path = written_library(tmp_path)
    text = path.read_text()
    row = re.search(r'values \( \\\n\s*"([^"]*)", \\', text.split("internal_power")[-1]).group(1)
    path.write_text(text.replace(row, row.rsplit(",", 1)[0]))
    with pytest.raises(CheckFailed, match="is not 3 rows of 3"):
        check.read_tables(path)


def test_missing_library_fails_the_command_and_writes_the_report(tmp_path, capsys):
    assert main(["check", "energy", "--lib", str(tmp_path / "none" / CORNER.name), "--build", str(tmp_path)]) == 1
    assert "neither a library folder nor a library" in capsys.readouterr().err
    assert "check energy failed" in (tmp_path / "check" / "energy.txt").read_text()


def test_garbled_library_fails_the_command(tmp_path, capsys):
    assert main(["check", "energy", "--lib", str(CASES / "disable_garbled.lib"), "--build", str(tmp_path)]) == 1
    assert "does not parse" in capsys.readouterr().err


def test_a_library_without_power_fails_the_command(tmp_path, capsys):
    path = written_library(tmp_path, power=False)
    assert main(["check", "energy", "--lib", str(path), "--build", str(tmp_path)]) == 1
    assert "has no internal_power table" in capsys.readouterr().err
    assert "has no internal_power table" in (tmp_path / "check" / "energy.txt").read_text()


# plans

def test_the_plan_runs_each_arc_and_input_pin_at_its_check_points(tmp_path, pdk):
    path = written_library(tmp_path)
    found, header, _ = check.read_tables(path)
    plan = check.plan_for(found, header, kits.find_kit(pdk), netlist_source(path))

    # two points of each output arc and of each input pin, in one state each; rise and fall share them
    assert len(plan.points) == 8
    inputs = [point for point in plan.points if plan.job.arcs[point.arc].timing_type == "input_power"]
    assert sorted((plan.job.arcs[point.arc].related_pin, point.state, point.load) for point in inputs) == sorted(
        [("A", (("B", 0),), 0.0)] * 2 + [("B", (("A", 0),), 0.0)] * 2)
    for point in plan.points:
        arc = plan.job.arcs[point.arc]
        assert point.window == char.window_for(plan.job, arc, point.slew, point.load)


@pytest.mark.parametrize("source", kits.SOURCES)
def test_the_plan_simulates_the_netlist_source_that_the_library_names(tmp_path, pdk, source):
    kit = kits.find_kit(pdk)
    path = written_library(tmp_path, source=source)
    found, header, _ = check.read_tables(path)
    plan = check.plan_for(found, header, kit, netlist_source(path))
    assert plan.job.source == source
    assert (plan.job.subckt, plan.job.ports) == kits.netlist(kit, CELL, source)


def test_an_input_pin_without_its_tables_fails(tmp_path, pdk):
    path = written_library(tmp_path, inputs={"A": input_tables()["A"]})
    found, header, _ = check.read_tables(path)
    with pytest.raises(CheckFailed, match="no rise_power table of input B"):
        check.plan_for(found, header, kits.find_kit(pdk), netlist_source(path))


# hand check

def hand(tmp_path, pdk, values):
    path = written_library(tmp_path, values)
    found, header, _ = check.read_tables(path)
    return check.hand_check(check.plan_for(found, header, kits.find_kit(pdk), netlist_source(path)))


def test_the_load_share_as_char_takes_it_passes_the_hand_check(tmp_path, pdk):
    found = hand(tmp_path, pdk, energies())
    assert len(found) == 4 and all(len(steps) == 3 for steps in found)
    assert all(step.met for steps in found for step in steps)
    rise = [steps for steps in found if steps[0].kind == "rise_power"][0][0]
    assert rise.expected == pytest.approx(0.5 * 1.8 ** 2 * 0.11)


@pytest.mark.parametrize("values", [energies(factor=2.0), energies(factor=0.0), energies(swapped=True)],
                         ids=["whole", "none", "swapped"])
def test_a_wrong_load_share_or_swapped_edges_fail_the_hand_check(tmp_path, pdk, values):
    found = hand(tmp_path, pdk, values)
    assert not any(step.met for steps in found for step in steps)
    with pytest.raises(CheckFailed, match="out of tolerance: .* a step of"):
        check.judge([figure(40 * FEMTO, 40 * FEMTO, 100 * FEMTO)], found, io.StringIO())


@pytest.mark.parametrize("sign", [1, -1])
def test_a_step_just_past_two_percent_fails_and_just_inside_passes(sign):
    expected = 0.178
    assert step(expected * (1 + sign * 0.0199), expected, 0.02 * expected).met
    assert not step(expected * (1 + sign * 0.0201), expected, 0.02 * expected).met


@pytest.mark.parametrize("sign", [1, -1])
def test_a_disable_table_that_moves_by_the_energy_bound_fails(sign):
    arc = Arc("made_up", "TE_B", "Z", "positive_unate", "three_state_disable", ())
    base = 0.030

    # 5 % of the larger written value: 1.5 fJ of 30 fJ, and 1.58 fJ of 31.6 fJ
    for moved, met in ((0.00149, True), (0.00160, False)):
        last = base + sign * moved
        table = check.Written(Path("made_up.lib"), CORNER, "made_up", "Z", "TE_B", "!A", "rise_power", [0.01, 0.1],
                              [0.01, 0.02, 0.03], [[0.0, base, last], [0.0, base, last]], PICO, PICO)
        [first, _] = check.steps_of(table, arc)
        assert first.expected == 0.0
        assert first.bound == pytest.approx(0.05 * max(base, last))
        assert first.met == met

import io
import re
import shutil
from pathlib import Path

import pytest

from jeweller import char, decks
from jeweller import kit as kits
from jeweller.arcs import input_states
from jeweller.checks import CheckFailed
from jeweller.checks import leakage as check
from jeweller.cli import main
from jeweller.corners import Corner, parse_name
from jeweller.liberty import read as liberty_read
from jeweller.liberty.read import CellView, Header, Pin
from jeweller.liberty.write import library
from jeweller.spice import Result

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__nand2_1"
CORNER = Corner("tt", 25.0, 1.8)
FEMTO = 1e-15
NANO = 1e-9

THRESHOLDS = {f"{kind}_threshold_pct_{edge}": value for kind, value in
              (("input", 50.0), ("output", 50.0), ("slew_lower", 20.0), ("slew_upper", 80.0))
              for edge in ("rise", "fall")}
HEADER = Header(
    library="made_up", time_unit="1ns", voltage_unit="1V", current_unit="1mA", leakage_power_unit="1nW",
    pulling_resistance_unit="1kohm", capacitive_load_unit=(1.0, "pf"), thresholds=THRESHOLDS,
    slew_derate_from_library=1.0, default_max_transition=1.5, driver_waveform=None, templates={},
    voltage=1.8, temperature=25.0, process=1.0)
VIEW = CellView(CELL, 3.75, {"VGND": ("primary_ground", "VGND"), "VPWR": ("primary_power", "VPWR")},
                {"A": Pin("A", "input"), "B": Pin("B", "input"), "Y": Pin("Y", "output", function="(!A) | (!B)")})
STATES = input_states(VIEW)

# leakage in watts of each state, in the order of the states, every one different
WATTS = [18.07e-15, 205.4e-15, 157.7e-15, 5.414e-12]


def written_library(folder, watts=WATTS, header=HEADER, view=VIEW, corner=CORNER, source="extracted"):
    path = Path(folder) / f"{view.name}.lib"
    capacitances = {pin: (0.0024, 0.0024) for pin, found in view.pins.items() if found.direction == "input"}
    leakage = None if watts is None else dict(zip(STATES, watts))
    path.write_text(library(header, corner, view, [], capacitances, "test", source, leakage, None,
                            decks.power_scale(header)))
    return path


def cell_line(text):
    return re.search(r"cell_leakage_power : \S+;", text).group(0)


def figure(written, direct):
    return check.Figure(CORNER.name, CELL, STATES[0], written, direct)


# bound

@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_one_percent_fails_and_just_inside_passes(sign):
    written = 200 * FEMTO
    assert figure(written, written * (1 + sign * 0.0099)).met
    assert not figure(written, written * (1 + sign * 0.0101)).met


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_a_tenth_of_a_femtowatt_fails_and_just_inside_passes(sign):
    # 1 % of 2 fW is 0.02 fW, so the 0.1 fW floor applies
    written = 2 * FEMTO
    assert figure(written, written + sign * 0.099 * FEMTO).met
    assert not figure(written, written + sign * 0.101 * FEMTO).met


def test_judge_prints_every_state_and_fails_on_a_miss_in_either_order(tmp_path):
    good, bad = figure(200 * FEMTO, 201 * FEMTO), figure(200 * FEMTO, 203 * FEMTO)
    mean = check.Mean(CORNER.name, CELL, 1.0, 1.0, 1e-7)
    stream = io.StringIO()
    assert check.judge([good], [mean], stream) == [good]
    assert "check leakage: 1 states of 1 cells within the bound" in stream.getvalue()

    for found in ([good, bad], [bad, good]):
        stream = io.StringIO()
        report = tmp_path / "leakage.txt"
        with pytest.raises(CheckFailed, match="out of tolerance"):
            check.judge(found, [mean], stream, report)
        rows = [line for line in stream.getvalue().splitlines() if line.startswith(CORNER.name) and "!A&!B" in line]
        assert [row.endswith("out of tolerance") for row in rows] == [entry is bad for entry in found]
        assert "-3.0000 fW against 2.0000 fW" in report.read_text()


def test_no_state_fails():
    with pytest.raises(CheckFailed, match="no leakage state was compared"):
        check.judge([], [], io.StringIO())


# the mean

def test_the_written_mean_is_the_mean_of_the_states(tmp_path):
    written, _ = check.read_leakage(written_library(tmp_path))
    mean = check.mean_of(written)
    assert mean.met
    assert mean.mean == pytest.approx(sum(WATTS) / len(WATTS) / NANO, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_mean_just_past_the_printed_digits_fails_and_just_inside_passes(sign):
    # the cell's value 1.448751 takes half of 1e-6 and the states, each of seven digits, half of 1e-6 on the mean
    values = {state: value for state, value in zip(STATES, (1.0, 1.5, 1.295004, 2.0))}
    mean = sum(values.values()) / 4
    bound = 0.5e-6 + (0.5e-6 * 4) / 4
    for moved, met in ((0.99 * bound, True), (1.01 * bound, False)):
        written = check.Written(Path("made_up.lib"), CORNER, CELL, {}, values, mean + sign * moved, NANO)
        found = check.mean_of(written)
        assert found.bound == pytest.approx(bound)
        assert found.met == met


def test_a_cell_leakage_that_is_not_the_mean_fails_the_judge(tmp_path):
    path = written_library(tmp_path)
    text = path.read_text()
    path.write_text(text.replace(cell_line(text), "cell_leakage_power : 0.0014488;"))
    written, _ = check.read_leakage(path)
    stream = io.StringIO()
    with pytest.raises(CheckFailed, match="is not the mean of its states"):
        check.judge(check.figures_of(written, written.states), [check.mean_of(written)], stream)
    assert "not the mean of the states" in stream.getvalue()


def test_half_a_printed_digit():
    assert check.half_digit(0.001448751) == pytest.approx(0.5e-9, rel=1e-6, abs=0)
    assert check.half_digit(-2.5) == pytest.approx(0.5e-6, rel=1e-6, abs=0)
    assert check.half_digit(0.0) == 0.0


# written libraries

def test_states_are_read_in_watts_in_input_order(tmp_path):
    written, view = check.read_leakage(written_library(tmp_path))
    assert view.name == CELL
    assert list(written.states) == STATES
    assert list(written.states.values()) == [pytest.approx(value) for value in WATTS]
    assert written.cell_value == pytest.approx(sum(WATTS) / len(WATTS) / NANO, rel=1e-6)


def test_a_library_without_leakage_fails(tmp_path):
    path = written_library(tmp_path)
    text = path.read_text()
    start = text.index("    leakage_power () {")
    path.write_text(text[:start] + text[text.index("    cell_leakage_power"):])
    with pytest.raises(CheckFailed, match="has no leakage_power group"):
        check.read_leakage(path)


@pytest.mark.parametrize("when, message", [("A", "holds in 2 input states"), ("!A&!C", "no value given for C"),
                                           ("A&&B", "where an operand is expected")])
def test_a_when_that_names_no_single_state_fails(tmp_path, when, message):
    path = written_library(tmp_path)
    path.write_text(path.read_text().replace('when : "A&B";', f'when : "{when}";'))
    with pytest.raises(CheckFailed, match=message):
        check.read_leakage(path)


def test_a_state_named_twice_fails(tmp_path):
    path = written_library(tmp_path)
    path.write_text(path.read_text().replace('when : "A&B";', 'when : "A&!B";'))
    with pytest.raises(CheckFailed, match="two leakage_power groups of A&!B"):
        check.read_leakage(path)


def test_a_state_without_its_group_fails(tmp_path):
    path = written_library(tmp_path)
    text = path.read_text()
    last = text.rindex("    leakage_power () {")
    path.write_text(text[:last] + text[text.index("    cell_leakage_power"):])
    with pytest.raises(CheckFailed, match="has no leakage_power group of A&B"):
        check.read_leakage(path)


def test_a_garbled_value_fails(tmp_path):
    path = written_library(tmp_path)
    text = path.read_text()
    assert "value : 1.807e-05;" in text
    path.write_text(text.replace("value : 1.807e-05;", "value : 1.8O7e-05;"))
    with pytest.raises(CheckFailed, match="'1.8O7e-05', not a number"):
        check.read_leakage(path)


def test_a_library_without_cell_leakage_power_fails(tmp_path):
    path = written_library(tmp_path)
    text = path.read_text()
    path.write_text(text.replace(cell_line(text), ""))
    with pytest.raises(CheckFailed, match="has 0 cell_leakage_power attributes"):
        check.read_leakage(path)


def test_missing_library_fails_the_command_and_writes_the_report(tmp_path, capsys):
    assert main(["check", "leakage", "--lib", str(tmp_path / "none" / CORNER.name), "--build", str(tmp_path)]) == 1
    assert "neither a library folder nor a library" in capsys.readouterr().err
    assert "check leakage failed" in (tmp_path / "check" / "leakage.txt").read_text()


def test_garbled_library_fails_the_command(tmp_path, capsys):
    folder = tmp_path / CORNER.name
    folder.mkdir()
    shutil.copy(CASES / "disable_garbled.lib", folder / "sky130_fd_sc_hd__ebufn_2.lib")
    assert main(["check", "leakage", "--lib", str(folder), "--build", str(tmp_path)]) == 1
    assert "does not parse" in capsys.readouterr().err


def test_a_library_without_power_fails_the_command(tmp_path, capsys):
    path = written_library(tmp_path, None)
    assert "leakage" not in path.read_text().split("cell (")[1]
    assert main(["check", "leakage", "--lib", str(path), "--build", str(tmp_path)]) == 1
    assert "has no leakage_power group" in capsys.readouterr().err


# second operating points

def test_an_operating_point_that_does_not_converge_fails(tmp_path, pdk, monkeypatch):
    written, _ = check.read_leakage(written_library(tmp_path))
    plan = check.plan_for(written, kits.find_kit(pdk), "extracted")

    def failing(executor, work, cache, decks_out, progress=None):
        return [Result({0: {"leakage": 1e-14}}, [1, 2, 3]) for _ in decks_out]

    monkeypatch.setattr(char, "run_decks", failing)
    with pytest.raises(CheckFailed, match="A=0 B=1 at the operating point did not converge"):
        check.measure([plan], tmp_path, 1)


def test_a_failed_ngspice_run_fails(tmp_path, pdk, monkeypatch):
    written, _ = check.read_leakage(written_library(tmp_path))
    plan = check.plan_for(written, kits.find_kit(pdk), "extracted")

    def failing(executor, work, cache, decks_out, progress=None):
        raise char.CharError("deck: ngspice failed (Warning: source stepping failed)")

    monkeypatch.setattr(char, "run_decks", failing)
    with pytest.raises(CheckFailed, match="source stepping failed"):
        check.measure([plan], tmp_path, 1)


@pytest.mark.parametrize("source", kits.SOURCES)
def test_the_plan_simulates_the_netlist_source_that_the_library_names(tmp_path, pdk, source):
    kit = kits.find_kit(pdk)
    written, _ = check.read_leakage(written_library(tmp_path, source=source))
    plan = check.plan_for(written, kit, source)
    assert (plan.subckt, plan.ports) == kits.netlist(kit, CELL, source)
    assert plan.states == STATES


def test_default_gmin_and_abstol_move_the_lowest_state_past_the_bound(tmp_path, pdk):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    kit = kits.find_kit(pdk)
    corner = parse_name("tt_n40C_1v30")
    chosen = kits.choose_template(kit, corner)
    header, views = liberty_read.read(chosen.path, [CELL])
    view = views[CELL]
    subckt, ports = kits.netlist(kit, CELL, "extracted")
    plan = check.Plan(tmp_path / "made_up.lib", corner, header, view, ports, subckt, str(kit.models),
                      input_states(view))
    [own] = check.measure([plan], tmp_path, 1, decks.LEAKAGE_SCALES[:2], decks.LEAKAGE_ABSTOL)

    # one reading at ngspice's default gmin of 1e-12 S and abstol of 1 pA, with the shunt at the same conductance
    [default] = check.readings([plan], tmp_path, 1, (1e-12 / decks.LEAKAGE_CONDUCTANCE,), 1e-12)
    default = {state: values[0] for state, values in default.items()}
    lowest = min(own, key=own.get)
    assert not check.Figure(corner.name, CELL, lowest, own[lowest], default[lowest]).met

    # the check itself passes a library of the deck's own values and fails one of the default settings
    folder = tmp_path / corner.name
    folder.mkdir()
    path = written_library(folder, [own[state] for state in STATES], header, view, corner)
    check.check([str(path)], tmp_path, 1, pdk, io.StringIO())
    path = written_library(folder, [default[state] for state in STATES], header, view, corner)
    with pytest.raises(CheckFailed, match=f"{CELL} !A&!B at {corner.name}"):
        check.check([str(path)], tmp_path, 1, pdk, io.StringIO())


def test_the_check_takes_two_settings_the_second_twice_the_first(tmp_path):
    with pytest.raises(ValueError, match="the second twice the first"):
        check.measure([], tmp_path, 1, (2, 3))


def test_the_adder_at_minus_40_converges_and_holds_the_bound_at_both_settings(tmp_path, pdk):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    kit = kits.find_kit(pdk)
    corner = parse_name("tt_n40C_1v30")
    cell = "sky130_fd_sc_hd__fa_1"
    header, views = liberty_read.read(kits.choose_template(kit, corner).path, [cell])
    subckt, ports = kits.netlist(kit, cell, "extracted")

    # A=B=CIN=0 needed more than ngspice's 100 Newton steps at a gmin of 1e-19, and with every input high the
    # inner nodes of the off pull-up stacks reached no operating point without a shunt
    states = [(("A", 0), ("B", 0), ("CIN", 0)), (("A", 1), ("B", 0), ("CIN", 1)), (("A", 1), ("B", 1), ("CIN", 1))]
    plan = check.Plan(tmp_path / "made_up.lib", corner, header, views[cell], ports, subckt, str(kit.models), states)
    [own] = check.measure([plan], tmp_path, 1, decks.LEAKAGE_SCALES[:2], decks.LEAKAGE_ABSTOL)
    [second] = check.measure([plan], tmp_path, 1)
    for state in states:
        assert check.Figure(corner.name, cell, state, own[state], second[state]).met

import io
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from jeweller import char, decks, tables
from jeweller import kit as kits
from jeweller.arcs import Arc, arcs_for
from jeweller.checks import CheckFailed, netlist_source
from jeweller.checks import threestate as check
from jeweller.cli import main
from jeweller.corners import Corner
from jeweller.liberty import read as liberty_read
from jeweller.liberty.read import CellView, Header, Pin, Table, Timing
from jeweller.liberty.write import library
from jeweller.tables import KINDS, ArcTables, Entry

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = "sky130_fd_sc_hd__ebufn_2"
CORNER = Corner("tt", 25.0, 1.8)
NANO = 1e-9
PAIR = ((("A", 0),), (("A", 1),))
DISABLE = Arc(CELL, "TE_B", "Z", "positive_unate", "three_state_disable", (PAIR,))

SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.003, 0.02, 0.13]

# every corner of every table differs
VALUES = {
    "cell_rise": [[10.9, 24.7, 143.6], [11.3, 25.2, 144.1], [12.8, 26.9, 146.0]],
    "cell_fall": [[14.2, 27.9, 143.5], [14.5, 28.3, 144.2], [15.9, 29.8, 145.7]],
    "rise_transition": [[0.008, 0.0081, 0.0083], [0.017, 0.0172, 0.0175], [0.078, 0.079, 0.081]],
    "fall_transition": [[0.0081, 0.0082, 0.0084], [0.043, 0.0432, 0.0435], [0.599, 0.601, 0.604]],
}

THRESHOLDS = {f"{kind}_threshold_pct_{edge}": value for kind, value in
              (("input", 50.0), ("output", 50.0), ("slew_lower", 20.0), ("slew_upper", 80.0))
              for edge in ("rise", "fall")}
TEMPLATE = "del_1_3_3"
HEADER = Header(
    library="made_up", time_unit="1ns", voltage_unit="1V", current_unit="1mA", leakage_power_unit="1nW",
    pulling_resistance_unit="1kohm", capacitive_load_unit=(1.0, "pf"), thresholds=THRESHOLDS,
    slew_derate_from_library=1.0, default_max_transition=1.5, driver_waveform=None,
    templates={TEMPLATE: ("input_net_transition", "total_output_net_capacitance", SLEWS, LOADS)},
    voltage=1.8, temperature=25.0, process=1.0)


def view(with_disable=True):
    table = {kind: Table(TEMPLATE, SLEWS, LOADS) for kind in KINDS}
    timings = [Timing("A", "positive_unate", "combinational", table),
               Timing("TE_B", "negative_unate", "three_state_enable", table)]
    if with_disable:
        timings.append(Timing("TE_B", "positive_unate", "three_state_disable", table))
    return CellView(CELL, 11.26, {"VGND": ("primary_ground", "VGND"), "VPWR": ("primary_power", "VPWR")},
                    {"A": Pin("A", "input"), "TE_B": Pin("TE_B", "input"),
                     "Z": Pin("Z", "output", function="(A)", three_state="(TE_B)", timings=timings)})


def arc_tables(values):
    return ArcTables(SLEWS, LOADS, {kind: {(slew, load): Entry(value, ()) for slew, row in zip(SLEWS, rows)
                                           for load, value in zip(LOADS, row)} for kind, rows in values.items()})


def written_library(folder, with_disable=True, disable_kinds=KINDS, header=HEADER, source="plain"):
    # the enable arc reuses the transition rows, which stay within max_transition
    arcs = [(Arc(CELL, "A", "Z", "positive_unate", "combinational", ((("TE_B", 0),),)), arc_tables(VALUES)),
            (Arc(CELL, "TE_B", "Z", "negative_unate", "three_state_enable", (PAIR,)), arc_tables(VALUES))]
    if with_disable:
        arcs.append((DISABLE, arc_tables({kind: VALUES[kind] for kind in disable_kinds})))
    path = Path(folder) / f"{CELL}.lib"
    path.write_text(library(header, CORNER, view(with_disable), arcs,
                            {"A": (0.0013, 0.0013), "TE_B": (0.0032, 0.0033), "Z": (0.0029, 0.0028)}, "test", source))
    return path


def figure(written, direct, kind="cell_rise"):
    return check.Figure("tt_025C_1v80", CELL, DISABLE.key, kind, 0.05, 0.01, written, direct, NANO)


# points and interpolation

def test_check_points_lie_off_the_grid_in_both_axes_and_in_the_last_interval():
    index_1 = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
    index_2 = [0.0033, 0.004, 0.0059, 0.0107, 0.0226, 0.0527, 0.1282]
    middle, last = check.check_points(index_1, index_2)
    assert middle == (pytest.approx(0.053 + 0.35 * 0.069), pytest.approx(0.0059 + 0.35 * 0.0048))
    assert last == (pytest.approx(0.651 + 0.65 * 0.849), pytest.approx(0.0527 + 0.65 * 0.0755))
    for slew, load in (middle, last):
        assert slew not in index_1 and load not in index_2
    assert index_1[-2] < last[0] < index_1[-1] and index_2[-2] < last[1] < index_2[-1]


@pytest.mark.parametrize("kind", KINDS)
def test_interpolation_at_the_check_points(kind):
    rows = VALUES[kind]
    middle, last = check.check_points(SLEWS, LOADS)

    # middle: 35 % of the first interval in both axes; last: 65 % of the last interval in both axes
    u = v = 0.35
    expected_middle = ((1 - u) * (1 - v) * rows[0][0] + u * (1 - v) * rows[1][0] + (1 - u) * v * rows[0][1]
                       + u * v * rows[1][1])
    u = v = 0.65
    expected_last = ((1 - u) * (1 - v) * rows[1][1] + u * (1 - v) * rows[2][1] + (1 - u) * v * rows[1][2]
                     + u * v * rows[2][2])
    assert tables.interpolate(SLEWS, LOADS, rows, *middle) == pytest.approx(expected_middle)
    assert tables.interpolate(SLEWS, LOADS, rows, *last) == pytest.approx(expected_last)
    assert expected_middle == pytest.approx(0.4225 * rows[0][0] + 0.2275 * rows[1][0] + 0.2275 * rows[0][1]
                                            + 0.1225 * rows[1][1])


@pytest.mark.parametrize("index", [[0.1], [0.1, 0.1, 0.2], [0.3, 0.2]])
def test_an_index_that_does_not_rise_fails(index):
    with pytest.raises(CheckFailed, match="does not rise"):
        check.check_points(index, LOADS)


# bound

@pytest.mark.parametrize("kind", ["cell_rise", "fall_transition"])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_five_percent_fails_and_just_inside_passes(sign, kind):
    direct = 100.0
    assert figure(direct * (1 + sign * 0.0499), direct, kind).met
    assert not figure(direct * (1 + sign * 0.0501), direct, kind).met


@pytest.mark.parametrize("kind", ["cell_fall", "rise_transition"])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_two_picoseconds_fails_and_just_inside_passes(sign, kind):
    # 5 % of 20 ps is 1 ps, so the 2 ps floor applies
    direct = 0.020
    assert figure(direct + sign * 0.00199, direct, kind).met
    assert not figure(direct + sign * 0.00201, direct, kind).met


def test_judge_prints_every_figure_and_fails_on_a_miss(tmp_path):
    good, bad = figure(101.0, 100.0), figure(106.0, 100.0)
    stream = io.StringIO()
    assert check.judge([good], stream) == [good]
    assert "1 delays and transitions within the bound" in stream.getvalue()

    stream = io.StringIO()
    report = tmp_path / "disable.txt"
    with pytest.raises(CheckFailed, match="out of tolerance"):
        check.judge([good, bad], stream, report)
    assert [line.endswith("out of tolerance") for line in stream.getvalue().splitlines()
            if line.startswith("tt_025C_1v80")] == [False, True]
    assert "+6000.0 ps against 5000.0 ps" in report.read_text()


def test_no_figure_fails():
    with pytest.raises(CheckFailed, match="no three-state table was compared"):
        check.judge([], io.StringIO())


# worst over state pairs

@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_pairs_is_the_larger_in_either_order(order):
    other = ((("A", 1),), (("A", 0),))
    small = {"delay_first": 10e-9, "delay_second": 15e-9}
    large = {"delay_first": 12e-9, "delay_second": 14e-9}
    pairs = [(PAIR, small), (other, large)]
    samples = dict(pairs if order == 0 else reversed(pairs))
    arc = Arc(CELL, "TE_B", "Z", "positive_unate", "three_state_disable", (PAIR, other))

    rise = check.worst_direct(arc, samples, "cell_rise", NANO)
    assert (rise.value, rise.state) == (pytest.approx(12.0), other)
    fall = check.worst_direct(arc, samples, "cell_fall", NANO)
    assert (fall.value, fall.state) == (pytest.approx(15.0), PAIR)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_transition_over_pairs_is_the_larger_in_either_order_and_is_derated(order):
    other = ((("A", 1),), (("A", 0),))
    small = {"transition_first": 16e-12, "transition_second": 21e-12}
    large = {"transition_first": 18e-12, "transition_second": 20e-12}
    pairs = [(PAIR, small), (other, large)]
    samples = dict(pairs if order == 0 else reversed(pairs))
    arc = Arc(CELL, "TE_B", "Z", "positive_unate", "three_state_disable", (PAIR, other))

    # a derate of 0.5 makes a 20 to 80 % time of 18 ps a slew of 36 ps
    rise = check.worst_direct(arc, samples, "rise_transition", NANO, 0.5)
    assert (rise.value, rise.state) == (pytest.approx(0.036), other)
    fall = check.worst_direct(arc, samples, "fall_transition", NANO, 0.5)
    assert (fall.value, fall.state) == (pytest.approx(0.042), PAIR)


def test_a_table_kind_that_a_disable_arc_does_not_write_fails():
    with pytest.raises(CheckFailed, match="has no rise_power table"):
        check.worst_direct(DISABLE, {PAIR: {"delay_first": 1e-9, "delay_second": 1e-9}}, "rise_power", NANO)


def test_worst_without_a_run_fails():
    with pytest.raises(CheckFailed, match="no direct run"):
        check.worst_direct(DISABLE, {}, "cell_rise", NANO)


# written libraries

def test_written_tables_are_read_in_library_units(tmp_path):
    found, outputs, listed = check.read_tables(written_library(tmp_path))
    assert outputs == ["Z"] and listed == []
    assert sorted((table.timing_type, table.kind) for table in found) == sorted(
        (timing_type, kind) for timing_type in check.TIMING_TYPES for kind in KINDS)
    found = [table for table in found if table.timing_type == "three_state_disable"]
    rise = [table for table in found if table.kind == "cell_rise"][0]
    assert rise.arc == DISABLE.key
    assert rise.values == [pytest.approx(row) for row in VALUES["cell_rise"]]
    assert rise.seconds == pytest.approx(NANO)
    fall = [table for table in found if table.kind == "fall_transition"][0]
    assert fall.values == [pytest.approx(row) for row in VALUES["fall_transition"]]
    assert fall.derate == pytest.approx(1.0)


def test_three_state_output_without_disable_tables_fails(tmp_path):
    with pytest.raises(CheckFailed, match="has no three_state_disable cell_rise table"):
        check.read_tables(written_library(tmp_path, with_disable=False))


MISSES_HEADER = "cell,arc,kind,corner,slew,load,table,simulated,error_pct\n"


def write_misses(folder, arc):
    (folder / "misses.csv").write_text(MISSES_HEADER + f"{CELL},{arc},fall_transition,{CORNER},0.05,0.003,"
                                       "0.035,0.038,7.34\n")


def test_a_disable_arc_left_out_and_listed_is_named_not_failed(tmp_path):
    path = written_library(tmp_path, with_disable=False)
    write_misses(path.parent, DISABLE.key)
    found, outputs, listed = check.read_tables(path)
    assert (outputs, listed) == ([], ["Z"])
    assert {table.timing_type for table in found} == {"combinational", "three_state_enable"}


@pytest.mark.parametrize("arc", ["A-Z/positive_unate/combinational", "TE_B-Y/positive_unate/three_state_disable"])
def test_a_disable_arc_missing_but_listed_under_another_arc_fails(tmp_path, arc):
    path = written_library(tmp_path, with_disable=False)
    write_misses(path.parent, arc)
    with pytest.raises(CheckFailed, match="has no three_state_disable cell_rise table"):
        check.read_tables(path)


def test_a_garbled_misses_list_fails(tmp_path):
    path = written_library(tmp_path, with_disable=False)
    (path.parent / "misses.csv").write_text("cell,arc\n")
    with pytest.raises(CheckFailed, match="the header is"):
        check.read_tables(path)


@pytest.mark.parametrize("missing", ["rise_transition", "fall_transition"])
def test_disable_group_without_a_transition_table_fails(tmp_path, missing):
    kinds = [kind for kind in KINDS if kind != missing]
    with pytest.raises(CheckFailed, match=f"has no three_state_disable {missing} table"):
        check.read_tables(written_library(tmp_path, disable_kinds=kinds))


def test_library_without_a_positive_slew_derate_fails(tmp_path):
    with pytest.raises(CheckFailed, match="slew_derate_from_library is 0"):
        check.read_tables(written_library(tmp_path, header=replace(HEADER, slew_derate_from_library=0.0)))


def test_garbled_library_fails():
    with pytest.raises(CheckFailed, match="does not parse"):
        check.read_tables(CASES / "disable_garbled.lib")


def test_missing_folder_fails_the_command_and_writes_the_report(tmp_path, capsys):
    assert main(["check", "threestate", "--lib", str(tmp_path / "none" / "tt_025C_1v80"), "--build",
                 str(tmp_path)]) == 1
    assert "neither a library folder nor a library" in capsys.readouterr().err
    assert "check threestate failed" in (tmp_path / "check" / "threestate.txt").read_text()


def test_garbled_library_fails_the_command(tmp_path, capsys):
    folder = tmp_path / "tt_025C_1v80"
    folder.mkdir()
    shutil.copy(CASES / "disable_garbled.lib", folder / f"{CELL}.lib")
    assert main(["check", "threestate", "--lib", str(folder), "--build", str(tmp_path)]) == 1
    assert "does not parse" in capsys.readouterr().err


def test_a_library_that_names_no_netlist_source_fails(tmp_path, pdk):
    path = written_library(tmp_path)
    path.write_text(path.read_text().replace("/* netlist: plain */\n", ""))
    with pytest.raises(CheckFailed, match=f"{re.escape(str(path))} names no netlist source"):
        check.check([str(path)], tmp_path, 1, pdk, io.StringIO())
    assert "names no netlist source" in (tmp_path / check.REPORT).read_text()


@pytest.mark.parametrize("source", kits.SOURCES)
def test_the_plan_simulates_the_netlist_source_that_the_library_names(tmp_path, pdk, source):
    kit = kits.find_kit(pdk)
    path = written_library(tmp_path, source=source)
    found, _, _ = check.read_tables(path)
    plan = check.plan_for(found, kit, netlist_source(path))
    assert plan.job.source == source
    assert (plan.job.subckt, plan.job.ports) == kits.netlist(kit, CELL, source)


def test_libraries_without_a_three_state_output_fail(tmp_path, pdk):
    with pytest.raises(CheckFailed, match="no named library has a three-state output"):
        check.check([str(CASES / "capacitance_a221oi.lib")], tmp_path, 1, pdk, io.StringIO())


# one disable delay against the waveform read back

def crossing(times, values, level, rising, last=False):
    found = [times[k] + (level - values[k]) / (values[k + 1] - values[k]) * (times[k + 1] - times[k])
             for k in range(len(times) - 1)
             if (values[k] < level <= values[k + 1] if rising else values[k] > level >= values[k + 1])]
    assert found, f"nothing crosses {level}"
    return found[-1] if last else found[0]


def test_disable_delay_agrees_with_the_stage_current_read_from_the_waveform(tmp_path, pdk):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    kit = kits.find_kit(pdk)
    corner = Corner("tt", 25.0, 1.8)
    header, views = liberty_read.read(kits.choose_template(kit, corner).path, [CELL])
    subckt, ports = kits.netlist_subckt(kit, CELL)
    arcs = arcs_for(views[CELL])
    number = [arc.key for arc in arcs].index(DISABLE.key)
    job = char.CellJob(corner, header, views[CELL], arcs, ports, subckt, "tt_025C_1v80", str(kit.models))
    slews, loads = char.template_index(views[CELL], arcs[number])
    slew = slews[len(slews) // 2]
    point = decks.Point(number, PAIR, slew, loads[0], char.release_window(job, slew))
    check.measure([check.Plan(job, [], [point])], tmp_path, 1)
    sample = job.samples[number][(slew, loads[0], PAIR)]

    # the same deck, writing the enable pin and the stage current's share in place of the measurements
    deck = decks.render("waveform", views[CELL], ports, subckt, arcs, [point], header, corner, str(kit.models))
    lines = []
    for line in deck.text.splitlines():
        lines.append(line)
        if line.startswith("meas tran delay_"):
            order = line.split()[2].removeprefix("delay_")
            lines[-1] = f"wrdata {tmp_path}/{order}.txt v(te_b) share"
    (tmp_path / "waveform.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "waveform.sp"], cwd=tmp_path, check=True, capture_output=True)

    # TE_B rises through 50 % of 1.8 V; the stage current falls through 20 % of its value before the edge, last
    for order in ("first", "second"):
        rows = [[float(word) for word in row.split()] for row in (tmp_path / f"{order}.txt").read_text().splitlines()]
        times, enable, share = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]
        by_hand = crossing(times, share, 0.2, False, last=True) - crossing(times, enable, 0.9, True)
        assert sample[f"delay_{order}"] == pytest.approx(by_hand, rel=2e-3, abs=0.05e-12)


# swapped edges

def test_swapped_disable_edges_fail_the_check(tmp_path):
    library = ROOT / "libs" / "tt_025C_1v80" / f"{CELL}.lib"
    written, _, _ = check.read_tables(library)
    cell_tables = {table.kind: table for table in written if table.timing_type == "three_state_disable"}
    rise, fall = cell_tables["cell_rise"], cell_tables["cell_fall"]

    # at the check slew of the middle interval the two edges lie further apart than the bound of either
    slew, load = check.check_points(rise.index_1, rise.index_2)[0]
    at = [tables.interpolate(table.index_1, table.index_2, table.values, slew, load) for table in (rise, fall)]
    assert abs(at[0] - at[1]) > max(tables.allowed(value, rise.seconds) for value in at)

    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "jeweller", copy / "jeweller", ignore=shutil.ignore_patterns("__pycache__"))

    # the kit reads the extracted netlists beside the package, so the copy takes them too
    shutil.copytree(ROOT / "netlists", copy / "netlists")
    patch = ROOT / "tests" / "faults" / "disable_swap.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    run = subprocess.run([sys.executable, "-m", "jeweller.cli", "check", "threestate", "--lib", str(library), "--build",
                          str(tmp_path / "build")], cwd=copy, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "out of tolerance" in run.stdout
    assert "cell_rise" in run.stdout.split("out of tolerance")[-1]


# the release time where the pin current jumped

def test_release_time_is_continuous_where_the_pin_current_jumped(tmp_path, pdk):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    kit = kits.find_kit(pdk)
    corner = Corner("tt", -40.0, 1.3)
    chosen = kits.choose_template(kit, corner)
    header, views = liberty_read.read(chosen.path, [CELL])
    cell_view = views[CELL]
    subckt, ports = kits.netlist_subckt(kit, CELL)
    arcs = arcs_for(cell_view)
    number = [arc.key for arc in arcs].index(DISABLE.key)
    job = char.CellJob(corner, header, cell_view, arcs, ports, subckt, chosen.name, str(kit.models))
    load = char.template_index(cell_view, arcs[number])[1][0]
    slews = (0.0123, 0.0135)
    points = [decks.Point(number, PAIR, slew, load, char.release_window(job, slew)) for slew in slews]
    check.measure([check.Plan(job, [], points)], tmp_path, 2)

    # at the pin, the pull-up's 20 to 80 % time read 32.9 ps at the first slew and 14.4 ps at the second, because
    # a second bump of the current peaks near the lower threshold
    done = job.samples[number]
    for order in ("first", "second"):
        first, second = (done[(slew, load, PAIR)][f"transition_{order}"] for slew in slews)
        assert abs(first - second) < 1e-12
        assert 10e-12 < first < 25e-12

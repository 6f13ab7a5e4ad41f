import io
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from jeweller import char, decks, kit as kits, spice
from jeweller.checks import CheckFailed, one_source
from jeweller.checks import slope as check
from jeweller.corners import Corner
from jeweller.tables import Entry

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__clkinv_8"
COLD = ROOT / "libs" / "tt_n40C_1v30" / f"{CELL}.lib"
HOT = ROOT / "libs" / "tt_125C_1v30" / f"{CELL}.lib"
NANO = 1e-9


def figure(written_ps, direct_ps, band_ps):
    return check.Figure("tt 1.30 V", CELL, "A-Y/negative_unate/combinational", "cell_fall", 0.2, 0.02,
                        written_ps * 1e-3, direct_ps * 1e-3, band_ps * 1e-3, NANO)


# verdicts

def test_the_case_of_t1_fails():
    wrong = figure(-2.0, +1.2, 0.5)
    assert wrong.verdict == "wrong sign"
    with pytest.raises(CheckFailed, match="wrong sign"):
        check.judge([wrong], io.StringIO())


def test_the_swapped_case_fails_too():
    with pytest.raises(CheckFailed, match="wrong sign"):
        check.judge([figure(+2.0, -1.2, 0.5)], io.StringIO())


@pytest.mark.parametrize("written, direct", [(-2.0, -1.2), (+2.0, +1.2)])
def test_the_same_sign_passes(written, direct):
    assert check.judge([figure(written, direct, 0.5)], io.StringIO())[0].verdict == "same sign"


@pytest.mark.parametrize("direct, verdict", [(0.49, "flat, inside the band"), (0.51, "wrong sign"),
                                             (-0.49, "flat, inside the band"), (-0.51, "same sign")])
def test_a_difference_just_either_side_of_the_band(direct, verdict):
    assert figure(-2.0, direct, 0.5).verdict == verdict


def test_a_flat_arc_is_named_with_both_differences():
    stream = io.StringIO()
    check.judge([figure(-2.0, 0.3, 0.5), figure(-5.0, -4.0, 0.5)], stream)
    text = stream.getvalue()
    assert re.search(r"-2\.000\s+\+0\.300\s+0\.500\s+flat, inside the band", text)
    assert f"tt 1.30 V {CELL} A-Y/negative_unate/combinational cell_fall" in text
    assert "1 flat" in text


def test_a_zero_written_difference_outside_the_band_fails():
    assert figure(0.0, 1.2, 0.5).verdict == "wrong sign"


def test_no_figure_fails():
    with pytest.raises(CheckFailed, match="no delay table"):
        check.judge([], io.StringIO())


# points and worst values

def test_the_points_are_the_middle_entry_and_one_off_the_grid():
    points = check.check_points([0.1, 0.2, 0.4, 0.8], [0.01, 0.02, 0.05])
    assert points[0] == (0.4, 0.02)
    assert points[1] == pytest.approx((0.2 + 0.35 * 0.2, 0.01 + 0.35 * 0.01))


@pytest.mark.parametrize("index", [[0.1], [0.2, 0.1]])
def test_a_garbled_index_fails(index):
    with pytest.raises(CheckFailed):
        check.check_points(index, [0.01, 0.02])


def job_with(values, precise=None):
    arc = SimpleNamespace(edges=("fall", "rise"), side_states=[("a",), ("b",)], key="A-Y/negative_unate/combinational")
    job = char.CellJob(Corner("tt", -40.0, 1.3), SimpleNamespace(time_unit="1ns"), SimpleNamespace(name=CELL), [arc], [], "", "t", "m")
    job.samples[0] = {(0.2, 0.02, state): {"delay_first": value * NANO} for state, value in values.items()}
    if precise is not None:
        job.precise[0] = {(0.2, 0.02, state): {"delay_first": value * NANO} for state, value in precise.items()}
    return job, arc


@pytest.mark.parametrize("values, state", [({("a",): 0.3, ("b",): 0.2}, ("a",)), ({("a",): 0.2, ("b",): 0.3}, ("b",))])
def test_the_worst_state_is_the_largest_in_either_order(values, state):
    job, arc = job_with(values)
    assert check.worst(job, arc, 0, "cell_fall", 0.2, 0.02) == Entry(0.3, state)


def test_a_missing_direct_run_fails():
    job, arc = job_with({("a",): 0.3})
    with pytest.raises(CheckFailed, match="no direct run"):
        check.worst(job, arc, 0, "cell_fall", 0.2, 0.02)


def test_a_missing_precise_run_fails():
    job, arc = job_with({("a",): 0.3, ("b",): 0.2}, {("b",): 0.2})
    assert check.band_of(job, 0, "cell_fall", 0.2, 0.02, ("b",)) == 0.0
    with pytest.raises(CheckFailed, match="no precise direct run"):
        check.band_of(job, 0, "cell_fall", 0.2, 0.02, ("a",))


# written libraries

def pair(tmp_path, edit=None, misses=None):
    cold = tmp_path / "cold" / COLD.name
    hot = tmp_path / "hot" / HOT.name
    for source, target in ((COLD, cold), (HOT, hot)):
        target.parent.mkdir(parents=True)
        shutil.copy(source, target)
    if edit is not None:
        hot.write_text(edit(hot.read_text()))
    if misses is not None:
        (hot.parent / "misses.csv").write_text(misses)
    return cold, hot


def without_cell_fall(text):
    return re.sub(r"\n\s*cell_fall \([^)]*\) \{[^}]*\}", "", text, count=1)


def test_the_committed_pair_reads_both_delay_tables(tmp_path):
    cold, hot = pair(tmp_path)
    found = check.read_pair(CELL, cold, hot, [])
    assert sorted(table.kind for table in found) == ["cell_fall", "cell_rise"]


def test_a_table_missing_at_one_temperature_fails(tmp_path):
    cold, hot = pair(tmp_path, without_cell_fall)
    with pytest.raises(CheckFailed, match="does not list it"):
        check.read_pair(CELL, cold, hot, [])


def test_a_table_left_out_and_listed_is_named_and_not_compared(tmp_path):
    misses = ("cell,arc,kind,corner,slew,load,table,simulated,error_pct\n"
              f"{CELL},A-Y/negative_unate/combinational,cell_fall,tt_125C_1v30,0.2,0.02,1,1,6.00\n")
    cold, hot = pair(tmp_path, without_cell_fall, misses)
    notes = []
    found = check.read_pair(CELL, cold, hot, notes)
    assert [table.kind for table in found] == ["cell_rise"]
    assert "listed there, so not compared" in notes[0]


def test_a_garbled_library_fails(tmp_path):
    cold, hot = pair(tmp_path, lambda text: re.sub(r'(cell_fall \([^)]*\) \{[^"]*")', r"\1bad, ", text, count=1))
    with pytest.raises(CheckFailed):
        check.read_pair(CELL, cold, hot, [])


def name_source(path, source):
    """Rewrites the library's netlist line to name source, or leaves none where source is None."""
    lines = [line for line in path.read_text().splitlines(keepends=True) if not line.startswith("/* netlist:")]
    if source is not None:
        lines.insert(1, f"/* netlist: {source} */\n")
    path.write_text("".join(lines))


def test_a_library_that_names_no_netlist_source_fails(tmp_path, pdk):
    cold, hot = pair(tmp_path)
    name_source(cold, "plain")
    name_source(hot, None)
    with pytest.raises(CheckFailed, match=f"{re.escape(str(hot))} names no netlist source"):
        check.check([str(cold.parent), str(hot.parent)], tmp_path / "build", 1, pdk, io.StringIO())


def test_the_two_temperatures_of_two_netlist_sources_fail(tmp_path, pdk):
    cold, hot = pair(tmp_path)
    name_source(cold, "plain")
    name_source(hot, "extracted")
    with pytest.raises(CheckFailed, match=f"the libraries of {CELL} at tt 1.30 V name different netlist sources, "
                       f"extracted in {re.escape(str(hot))} and plain in {re.escape(str(cold))}"):
        check.check([str(cold.parent), str(hot.parent)], tmp_path / "build", 1, pdk, io.StringIO())


def test_one_temperature_alone_fails(tmp_path):
    with pytest.raises(CheckFailed, match="alone"):
        check.supplies_of([COLD])


# one reported difference against a second simulation

def single_temperature_difference(plan, number, kind, slew, load, tmp_path):
    """The worst delay at the hottest temperature minus that at the coldest, each from a deck of its own."""
    worst = []
    for job in plan.members:
        points = [point for point in plan.points.values()
                  if point.arc == number and (point.slew, point.load) == (slew, load) and not point.precise]
        deck = decks.render(f"second.{job.corner.name}", job.view, job.ports, job.subckt, job.arcs, points,
                            job.header, job.corner, job.models)
        values = spice.run(deck, tmp_path / "second" / "cache", tmp_path / "second" / "runs").values
        name = char.measure_name(job.arcs[number], kind)
        worst.append(max(values[position][name] for position in range(len(points))) / NANO)
    return worst[1] - worst[0]


def test_a_reported_difference_equals_a_second_simulation(tmp_path, pdk):
    kit = kits.find_kit(pdk)
    notes = []
    written = check.read_pair(CELL, COLD, HOT, notes)
    _, _, cold = check.read_written(COLD)
    _, _, hot = check.read_written(HOT)
    plan = check.plan_for("tt 1.30 V", cold, hot, CELL, written, kit, one_source([COLD, HOT], CELL))
    check.measure([plan], tmp_path, 2)
    figures = check.figures_of(plan)
    chosen = next(figure for figure in figures if figure.kind == "cell_fall")
    number = next(number for table, number in plan.tables if table.kind == "cell_fall")

    second = single_temperature_difference(plan, number, "cell_fall", chosen.slew, chosen.load, tmp_path)
    assert chosen.direct < 0
    assert second == pytest.approx(chosen.direct, rel=1e-3)

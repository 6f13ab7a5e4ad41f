import io
import json
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jeweller import char, decks, misses, spice
from jeweller import kit as kits
from jeweller.arcs import arcs_for, input_states
from jeweller.checks import CheckFailed
from jeweller.checks import leakage as check
from jeweller.corners import parse_name
from jeweller.liberty import read as liberty_read
from jeweller.liberty.write import library

ROOT = Path(__file__).resolve().parents[1]
FEMTO = 1e-15
NAND = "sky130_fd_sc_hd__nand2_1"
INVERTER = "sky130_fd_sc_hd__clkinv_8"


def job_of(kit, cell, corner_name):
    corner = parse_name(corner_name)
    chosen = kits.choose_template(kit, corner)
    header, views = liberty_read.read(chosen.path, [cell])
    subckt, ports = kits.netlist(kit, cell, "extracted")
    return char.CellJob(corner, header, views[cell], arcs_for(views[cell]), ports, subckt, chosen.name,
                        str(kit.models))


def group_of(jobs):
    for job in jobs:
        job.group = tuple(jobs)
    return jobs


def readings(first, second, third):
    return dict(zip(decks.leakage_measures(decks.LEAKAGE_SCALES), (first, second, third)))


def linear(figure, step):
    """Readings that extrapolate to figure from the first two settings and to figure + step from the last two."""
    first = figure + 1e-15
    second = 2 * first - figure
    return readings(first, second, 2 * second - figure - step)


class Stand:
    """A job's fields that take_leakage writes, with a made-up view of two states."""

    def __init__(self):
        self.leakage = {}
        self.leakage_pairs = {}
        self.leakage_misses = []
        self.costs = []


STATES = [(("A", 0),), (("A", 1),)]


def deck_of(points):
    return spice.Deck("made_up.leakage", "", {number: decks.leakage_measures(decks.LEAKAGE_SCALES)
                                              for number in range(points)},
                      {number: f"state {number}" for number in range(points)}, 0, decks.LEAKAGE_REFUSED)


# figures and misses

@pytest.mark.parametrize("share", [0.99, 1.01])
def test_two_extrapolations_just_past_the_bound_are_a_miss_and_just_inside_are_not(share):
    member = Stand()
    figure = 40 * FEMTO
    values = {0: linear(figure, share * decks.leakage_bound(figure)), 1: linear(2 * FEMTO, 0.0)}
    char.take_leakage((member,), STATES, deck_of(2), spice.Result(values, []))
    assert member.leakage_pairs[STATES[0]][0] == pytest.approx(figure, rel=1e-9, abs=0)
    if share < 1:
        assert member.leakage == {STATES[0]: member.leakage_pairs[STATES[0]][0],
                                  STATES[1]: member.leakage_pairs[STATES[1]][0]}
        assert member.leakage_misses == []
    else:
        assert member.leakage == {}
        [miss] = member.leakage_misses
        assert miss.state == STATES[0] and miss.figure == member.leakage_pairs[STATES[0]][0]


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_the_tenth_of_a_femtowatt_floor_holds_for_a_small_state(share):
    member = Stand()
    values = {0: linear(0.5 * FEMTO, share * decks.LEAKAGE_BOUND_WATTS), 1: linear(0.2 * FEMTO, 0.0)}
    char.take_leakage((member,), STATES, deck_of(2), spice.Result(values, []))
    assert bool(member.leakage_misses) == (share > 1)


def test_each_temperature_of_a_deck_takes_its_own_readings():
    members = (Stand(), Stand())
    values = {0: linear(1 * FEMTO, 0.0), 1: linear(2 * FEMTO, 0.0), 2: linear(3 * FEMTO, 0.0),
              3: linear(4 * FEMTO, 0.5 * FEMTO)}
    char.take_leakage(members, STATES, deck_of(4), spice.Result(values, []))
    assert [round(value / FEMTO, 9) for value in members[0].leakage.values()] == [1, 2]
    assert members[1].leakage == {} and [miss.state for miss in members[1].leakage_misses] == [STATES[1]]


def test_a_failed_point_is_a_miss_with_its_reason():
    member = Stand()
    char.take_leakage((member,), STATES, deck_of(2), spice.Result({0: linear(FEMTO, 0.0)}, [1]))
    [miss] = member.leakage_misses
    assert miss.state == STATES[1] and miss.figure is None and "state 1 gave no leakage" in miss.reason
    assert member.leakage == {}


def test_a_refused_deck_leaves_out_every_state():
    members = (Stand(), Stand())
    error = spice.RunError("made_up.leakage: ngspice failed (Warning: source stepping failed)")
    char.take_leakage(members, STATES, deck_of(4), error)
    for member in members:
        assert member.leakage == {}
        assert [miss.reason for miss in member.leakage_misses] == [str(error)]


# runs

def test_a_refused_deck_runs_again_one_temperature_at_a_time(pdk, monkeypatch):
    kit = kits.find_kit(pdk)
    jobs = group_of([job_of(kit, INVERTER, name) for name in ("tt_n40C_1v30", "tt_125C_1v30")])
    ran = []

    def stand_in(deck, cache, work):
        ran.append(deck.name)
        if "+" in deck.name or "n40C" in deck.name:
            raise spice.RunError(f"{deck.name}: ngspice failed (Warning: source stepping failed)")
        return spice.Result({number: linear((number + 1) * FEMTO, 0.0) for number in deck.points}, [])

    monkeypatch.setattr(char, "_run", stand_in)
    with ThreadPoolExecutor(1) as executor:
        char.measure_leakage(executor, Path("unused"), Path("unused"), jobs)
    assert sorted(ran) == sorted([f"{INVERTER}.tt_n40C_1v30+tt_125C_1v30.leakage",
                                  f"{INVERTER}.tt_n40C_1v30.leakage", f"{INVERTER}.tt_125C_1v30.leakage"])
    assert jobs[0].leakage == {} and "source stepping failed" in jobs[0].leakage_misses[0].reason
    assert [round(value / FEMTO, 9) for value in jobs[1].leakage.values()] == [1, 2]


def test_an_error_that_is_not_refused_ends_the_run(pdk, monkeypatch):
    kit = kits.find_kit(pdk)
    jobs = [job_of(kit, INVERTER, "tt_n40C_1v30")]

    def stand_in(deck, cache, work):
        raise spice.RunError(f"{deck.name}: ngspice failed (exit status 1)")

    monkeypatch.setattr(char, "_run", stand_in)
    with ThreadPoolExecutor(1) as executor, pytest.raises(char.CharError, match="exit status 1"):
        char.measure_leakage(executor, Path("unused"), Path("unused"), jobs)


# written misses

def test_a_leakage_miss_is_written_as_a_row_and_listed_by_cell_and_corner(tmp_path):
    job = Stand()
    job.view = type("View", (), {"name": NAND})
    corner = parse_name("tt_n40C_1v30")
    rows = [char.leakage_row(job, corner, char.LeakageMiss((("A", 0), ("B", 1)), 4e-15, 3.5e-15)),
            char.leakage_row(job, corner, char.LeakageMiss((), None, None, "refused"))]
    assert rows[0]["arc"] == "!A&B" and rows[0]["error_pct"] == "12.50"
    assert rows[1]["arc"] == "every state" and rows[1]["error_pct"] == "inf"
    folder = tmp_path / corner.name
    folder.mkdir()
    with open(folder / "misses.csv", "w") as handle:
        handle.write(",".join(misses.FIELDS) + "\n")
        for row in rows:
            handle.write(",".join(row[name] for name in misses.FIELDS) + "\n")
    wanted = misses.wanted_rows([folder])
    name = f"leakage:{NAND}/tt_n40C_1v30"
    assert list(wanted) == [name] and "reached no operating point" in wanted[name]

    # a listed row of a built cell whose leakage now passes is stale
    (folder / "misses.csv").write_text(",".join(misses.FIELDS) + "\n")
    (folder / f"{NAND}.lib").write_text("")
    assert misses.compare([folder], f"{name}    old\n") == ([], [name])


@pytest.mark.parametrize("order", [1, -1])
def test_the_report_names_the_pair_nearest_the_bound_in_either_order(order):
    job = Stand()
    pairs = [(STATES[0], (40 * FEMTO, 40.1 * FEMTO)), (STATES[1], (40 * FEMTO, 40.3 * FEMTO))][::order]
    job.leakage_pairs = dict(pairs)
    [line] = char.leakage_lines(job)
    assert "75 % of the bound apart, A 40 and 40.3 fW" in line


# against ngspice

def measured(tmp_path, pdk, cell, corner_name):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    job = job_of(kits.find_kit(pdk), cell, corner_name)
    with ThreadPoolExecutor(1) as executor:
        char.measure_leakage(executor, tmp_path / "runs", tmp_path / "cache", [job])
    return job


def test_the_inverter_at_minus_40_and_1v80_gives_a_figure_within_the_bound(tmp_path, pdk):
    job = measured(tmp_path, pdk, INVERTER, "tt_n40C_1v80")
    assert job.leakage_misses == [] and len(job.leakage) == 2
    low = job.leakage[(("A", 0),)]

    # the deck reached no operating point with A low at gmin 1e-18, and read 3.64 fW at 1e-17 with a shunt of
    # 1e-17 S on every node
    assert 0.5 * FEMTO < low < 1.0 * FEMTO
    plan = check.Plan(tmp_path / "made_up.lib", job.corner, job.header, job.view, job.ports, job.subckt,
                      job.models, input_states(job.view))
    [second] = check.measure([plan], tmp_path, 1)
    for state, watts in job.leakage.items():
        assert check.Figure(job.corner.name, INVERTER, state, watts, second[state]).met


SUPPLY_REFERENCED = """* nand2_1 with its supply as the reference node
.lib {models} tt
.temp -40
{subckt}
v_vpwr vpwr 0 0
v_vpb vpb 0 0
v_vgnd vgnd 0 -1.3
v_vnb vnb 0 -1.3
v_a a 0 -1.3
v_b b 0 -1.3
c_y y 0 1e-18
x_dut {ports} {cell}
.option noinit sparse abstol=1e-16 itl1=1000 gmin=1e-19 rshunt=1e20
.control
set num_threads=1
{states}.endc
.end
"""


def test_the_returned_current_equals_the_drawn_current_of_a_deck_referenced_to_the_supply(tmp_path, pdk):
    job = measured(tmp_path, pdk, NAND, "tt_n40C_1v30")

    # A second simulation with every source moved down by the supply, so that the supply's nodes lie near 0 V and
    # their currents are resolved, with gmin a hundred times and the shunt a thousand times below the deck's first
    # setting. Its drawn current is the figure without any extrapolation.
    states = "".join(f"alter v_a dc={level_a * 1.3 - 1.3:g}\nalter v_b dc={level_b * 1.3 - 1.3:g}\nop\n"
                     f"let drawn = -(i(v_vpwr) + i(v_vpb)) * 1.3\n"
                     f'echo "jeweller point {number} drawn=$&drawn"\ndestroy all\n'
                     for number, ((_, level_a), (_, level_b)) in enumerate(job.leakage))
    text = SUPPLY_REFERENCED.format(models=job.models, subckt=job.subckt.strip(), ports=" ".join(job.ports).lower(),
                                    cell=NAND, states=states)
    deck = spice.Deck("nand2_1.supply_referenced", text, {number: ["drawn"] for number in range(4)})
    result = spice.run(deck, tmp_path / "cache", tmp_path / "runs")
    drawn = [result.values[number]["drawn"] for number in range(4)]

    # !A&!B read 0.3146 fW at the supply with a fixed shunt, where both decks give about 0.017 fW
    figures = list(job.leakage.values())
    assert 0.01 * FEMTO < figures[0] < 0.03 * FEMTO
    for figure, direct in zip(figures, drawn):
        assert abs(figure - direct) <= decks.leakage_bound(figure)
    assert figures[3] == pytest.approx(drawn[3], rel=0.01, abs=0)


# the planted fault

FAULT = ROOT / "tests" / "faults" / "leakage_one_setting.patch"
BUILD = """
import json, sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from jeweller import char, kit as kits
from jeweller.arcs import arcs_for
from jeweller.corners import parse_name
from jeweller.liberty import read as liberty_read
from jeweller.liberty.write import library
kit = kits.find_kit(sys.argv[3])
corner = parse_name(sys.argv[2])
chosen = kits.choose_template(kit, corner)
header, views = liberty_read.read(chosen.path, [sys.argv[1]])
subckt, ports = kits.netlist(kit, sys.argv[1], "extracted")
job = char.CellJob(corner, header, views[sys.argv[1]], arcs_for(views[sys.argv[1]]), ports, subckt, chosen.name,
                   str(kit.models))
with ThreadPoolExecutor(1) as executor:
    char.measure_leakage(executor, Path(sys.argv[4]) / "runs", Path(sys.argv[4]) / "cache", [job])
print(json.dumps([[list(map(list, state)), watts] for state, watts in job.leakage.items()]))
"""


def faulty_leakage(tmp_path, pdk, cell):
    copy = tmp_path / "copy"
    if not copy.exists():
        shutil.copytree(ROOT / "jeweller", copy / "jeweller", ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copytree(ROOT / "netlists", copy / "netlists")
        shutil.copytree(ROOT / "cells", copy / "cells")
        subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True)
    run = subprocess.run([sys.executable, "-c", BUILD, cell, "tt_n40C_1v30", str(pdk), str(tmp_path / "build")],
                         cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return {tuple(map(tuple, state)): watts for state, watts in json.loads(run.stdout)}


def check_faulty(tmp_path, pdk, cell):
    kit = kits.find_kit(pdk)
    job = job_of(kit, cell, "tt_n40C_1v30")
    watts = faulty_leakage(tmp_path, pdk, cell)
    folder = tmp_path / "lib" / job.corner.name
    folder.mkdir(parents=True)
    path = folder / f"{cell}.lib"
    capacitances = {pin: (0.002, 0.002) for pin, found in job.view.pins.items() if found.direction == "input"}
    path.write_text(library(job.header, job.corner, job.view, [], capacitances, "test", "extracted", watts, None,
                            decks.power_scale(job.header)))
    check.check([str(path)], tmp_path / "build", 1, pdk, io.StringIO())


def test_the_fault_of_one_setting_fails_the_check_on_the_inverter_with_a_low(tmp_path, pdk):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    with pytest.raises(CheckFailed, match=f"{INVERTER} !A at tt_n40C_1v30"):
        check_faulty(tmp_path, pdk, INVERTER)


# The shunt's share of nand2_1's !A&!B on the returned current is 0.018 fW at the deck's first setting, within the
# 0.1 fW floor, so the check passes the faulty library (signoff/pending, fault:leakage-one-setting).
@pytest.mark.xfail(strict=True, reason="signoff/pending fault:leakage-one-setting")
def test_the_fault_of_one_setting_fails_the_check_on_nand2_1_with_both_low(tmp_path, pdk):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    with pytest.raises(CheckFailed, match=f"{NAND} !A&!B at tt_n40C_1v30"):
        check_faulty(tmp_path, pdk, NAND)

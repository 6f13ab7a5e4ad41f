import io
import shutil
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import pytest

from jeweller import char, decks
from jeweller import kit as kits
from jeweller.arcs import arcs_for, base_timing_type, template_index
from jeweller.cli import main
from jeweller.corners import parse_name
from jeweller.liberty import read as liberty_read

HDLL = "sky130_fd_sc_hdll"
INVERTER = f"{HDLL}__clkinv_8"
EBUFN = f"{HDLL}__ebufn_2"
HD_INVERTER = "sky130_fd_sc_hd__clkinv_8"


@pytest.fixture(scope="module")
def kit(pdk):
    return kits.find_kit(pdk)


def template_of(kit, corner_name, cell=INVERTER):
    chosen = kits.choose_template(kit, parse_name(corner_name), library=kits.library_of(cell))
    header, views = liberty_read.read(chosen.path, [cell])
    return chosen, header, views[cell]


# kit

def test_the_hdll_folder_lists_its_three_shipped_corners(pdk):
    stream = io.StringIO()
    with redirect_stdout(stream):
        assert main(["corners", "--list", str(pdk.parent / HDLL)]) == 0
    rows = [line.split()[0] for line in stream.getvalue().splitlines()[1:]]
    assert rows == ["ff_100C_1v95", "ss_n40C_1v44", "tt_025C_1v80"]


def test_a_cell_takes_its_library_from_its_prefix():
    assert kits.library_of(INVERTER) == HDLL
    assert kits.library_of(HD_INVERTER) == kits.LIBRARY
    assert kits.library_of("clkinv_8") == kits.LIBRARY
    with pytest.raises(kits.KitError, match="nokit__inv_1 has no library prefix"):
        kits.library_of("nokit__inv_1")


def test_the_twins_are_in_hdll_and_fa_1_is_not(kit):
    assert kits.absent_cells(kit, [INVERTER, f"{HDLL}__fa_1", HD_INVERTER]) == [f"{HDLL}__fa_1"]


def test_hdll_ships_no_plain_netlist(kit):
    with pytest.raises(kits.KitError, match="ships no SPICE netlist"):
        kits.netlist_subckt(kit, INVERTER)


def test_the_template_of_1v30_is_ss_n40C_1v44_with_derate_0_75_and_no_driver_waveform(kit):
    chosen, header, _ = template_of(kit, "tt_n40C_1v30")
    assert chosen.name == "ss_n40C_1v44" and chosen.path.name.endswith(".lib.gz")
    assert header.slew_derate_from_library == 0.75
    assert header.driver_waveform is None
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 20.0
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 80.0


# header

def test_an_hdll_deck_ramps_a_table_slew_over_0_75_s_over_0_6(kit):
    _, header, view = template_of(kit, "tt_n40C_1v30")
    slew = 0.2236070
    [(start, low), (end, high)] = decks.ramp(header, slew, True)
    assert (start, low, high) == (0.0, 0.0, 1.0)
    assert end == pytest.approx(0.75 * slew / 0.6, rel=1e-12, abs=0)

    # the rendered deck drives A by that ramp, in seconds, after the deck's start
    subckt, ports = kits.netlist(kit, INVERTER, "extracted")
    arc = arcs_for(view)[0]
    point = decks.Point(0, arc.side_states[0], slew, 0.0065362, 1e-9)
    deck = decks.render("hdll", view, ports, subckt, [arc], [point], header, parse_name("tt_n40C_1v30"),
                        str(kit.models))
    swing = 0.75 * slew / 0.6 * 1e-9
    wave = [line for line in deck.text.splitlines() if line.startswith("alter @v_a[pwl]")][0]
    times = [float(value) for value in wave.split("= [")[1].split("]")[0].split()[0::2]]
    assert times[2] - times[1] == pytest.approx(swing, rel=1e-5, abs=0)


def test_a_measured_time_is_written_as_a_transition_divided_by_0_75(kit):
    _, header, view = template_of(kit, "tt_n40C_1v30")
    arcs = arcs_for(view)
    job = char.CellJob(parse_name("tt_n40C_1v30"), header, view, arcs, [], "", "ss_n40C_1v44", "")
    state = arcs[0].side_states[0]
    slew, load = 0.0793701, 0.004172
    job.states[0] = [state]
    job.samples[0] = {(slew, load, state): {"delay_first": 40e-12, "transition_first": 30e-12,
                                            "delay_second": 50e-12, "transition_second": 45e-12}}
    found = char.worst_tables(job, 0, [(slew, load)])
    assert found["fall_transition"][(slew, load)].value == pytest.approx(0.030 / 0.75, rel=1e-12, abs=0)
    assert found["rise_transition"][(slew, load)].value == pytest.approx(0.045 / 0.75, rel=1e-12, abs=0)
    assert found["cell_fall"][(slew, load)].value == pytest.approx(0.040, rel=1e-12, abs=0)


def test_the_split_three_state_groups_of_hdll_give_one_index(kit):
    _, _, view = template_of(kit, "tt_n40C_1v30", EBUFN)
    kinds = {timing.timing_type for timing in view.pins["Z"].timings}
    assert {"three_state_enable_rise", "three_state_disable_fall"} <= kinds
    assert base_timing_type("three_state_disable_rise") == "three_state_disable"
    assert base_timing_type("combinational") == "combinational"
    for arc in arcs_for(view):
        slews, loads = template_index(view, arc)
        assert slews[0] == 0.01 and slews[-1] == 5.0 and len(loads) == 7


# bad input

def test_a_mixed_list_takes_each_cell_to_its_own_library(kit, tmp_path):
    corner = parse_name("tt_n40C_1v30")
    plan = [(corner, [HD_INVERTER, INVERTER])]
    planned, _ = char.plan_jobs(plan, kit)
    assert [(job.view.name, job.template) for job in planned[0]] == [(HD_INVERTER, "ss_n40C_1v28"),
                                                                      (INVERTER, "ss_n40C_1v44")]
    assert planned[0][1].header.slew_derate_from_library == 0.75
    assert planned[0][0].header.slew_derate_from_library == 1.0
    folders = [(folder, [job.view.name for job in jobs]) for folder, _, jobs in
               char.corner_folders(tmp_path, plan, planned)]
    assert folders == [(tmp_path, [HD_INVERTER]), (tmp_path / "hdll", [INVERTER])]


def test_a_cell_of_no_known_library_ends_char_with_one_line_before_any_simulation(tmp_path, monkeypatch):
    cells = tmp_path / "cells.txt"
    cells.write_text("nokit__inv_1\n")

    def no_simulation(*arguments, **keywords):
        raise AssertionError("char simulated a cell of no known library")

    monkeypatch.setattr(char, "characterise", no_simulation)
    stream = io.StringIO()
    with redirect_stderr(stream):
        assert main(["char", "--cells", str(cells), "--corner", "tt_n40C_1v30", "--out", str(tmp_path / "out"),
                     "--build", str(tmp_path / "build")]) == 1
    assert stream.getvalue().splitlines() == [
        "jeweller char: nokit__inv_1 has no library prefix that the kit knows (sky130_fd_sc_hd, sky130_fd_sc_hdll)"]
    assert not (tmp_path / "out").exists()


def test_a_holdout_of_two_libraries_fails_before_any_simulation():
    from jeweller import holdout

    with pytest.raises(holdout.HoldoutError, match="cells of one library"):
        holdout.library_of_cells([HD_INVERTER, INVERTER])
    assert holdout.library_of_cells([INVERTER, EBUFN]) == HDLL


def test_the_written_library_is_named_for_hdll():
    from jeweller.liberty.write import library_name

    assert library_name(parse_name("tt_n40C_1v30"), INVERTER) == f"jeweller_hdll__tt_n40C_1v30__{INVERTER}"
    assert library_name(parse_name("tt_n40C_1v30"), HD_INVERTER) == f"jeweller_hd__tt_n40C_1v30__{HD_INVERTER}"


def test_the_extracted_twins_are_committed(kit):
    for cell in (ROOT / "cells" / "hdll.txt").read_text().split():
        subckt, ports = kits.netlist(kit, cell, "extracted")
        assert "w=" in subckt and "ad=" in subckt and sorted(ports)[0] in ("A", "A0", "A1", "A1_N")
    assert shutil.which("ngspice") is not None


ROOT = Path(__file__).resolve().parents[1]


STATE_GROUPS = """library (made_up) {
    cell (made_up_1) {
        pin (Y) {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                FIRST
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                SECOND
            }
        }
    }
}
"""


def state_group(when, values, index_2="0.001, 0.002"):
    return (f'when : "{when}"; cell_rise (t) {{ index_1 ("0.01, 0.02"); index_2 ("{index_2}"); '
            f'values ("{values[0]}", "{values[1]}"); }}')


@pytest.mark.parametrize("order", [1, -1])
def test_the_kit_groups_per_state_become_their_largest_entry_in_either_order(tmp_path, order):
    first, second = [state_group("B", ("1, 4", "5, 2")), state_group("!B", ("3, 2", "1, 6"))][::order]
    path = tmp_path / "made_up.lib"
    path.write_text(STATE_GROUPS.replace("FIRST", first).replace("SECOND", second))
    values = liberty_read.read_values(path, "made_up_1", worst_over_states=True)
    assert values[("Y", "A", None, "negative_unate", "cell_rise")][2] == [[3.0, 4.0], [5.0, 6.0]]
    with pytest.raises(ValueError, match="two timing groups"):
        liberty_read.read_values(path, "made_up_1")


def test_groups_per_state_on_different_indices_fail(tmp_path):
    first = state_group("B", ("1, 4", "5, 2"))
    second = state_group("!B", ("3, 2", "1, 6"), index_2="0.001, 0.003")
    path = tmp_path / "made_up.lib"
    path.write_text(STATE_GROUPS.replace("FIRST", first).replace("SECOND", second))
    with pytest.raises(ValueError, match="different indices"):
        liberty_read.read_values(path, "made_up_1", worst_over_states=True)


def test_a_flip_of_two_libraries_fails_before_any_simulation(tmp_path):
    from jeweller import flip

    with pytest.raises(flip.FlipError, match="one library"):
        flip.run_flip([HD_INVERTER, INVERTER], [1.3, 1.8], tmp_path / "fit.json", build=tmp_path)
    assert kits.one_library([INVERTER, EBUFN]) == HDLL


def test_hdll_maps_its_own_design_onto_its_own_corner(tmp_path):
    from jeweller.checks import mapping

    folders = [str(ROOT / "libs" / "hdll" / "tt_n40C_1v30"), str(ROOT / "libs" / "tt_n40C_1v30")]
    corners = mapping.read_corners(folders)
    assert sorted(corners) == ["hdll/tt_n40C_1v30", "tt_n40C_1v30"]
    twins = corners["hdll/tt_n40C_1v30"]
    assert twins.library == HDLL and twins.corner == "tt_n40C_1v30"
    assert mapping.named_cells(mapping.DESIGNS[HDLL].read_text()) == [EBUFN]
    assert "fa_1" not in mapping.DESIGNS[HDLL].read_text()
    assert f"jeweller_hdll__tt_n40C_1v30" in mapping.merge(twins).splitlines()[0]
    result = mapping.map_corner(twins, tmp_path)
    assert EBUFN in result.counts and all(name.startswith(f"{HDLL}__") for name in result.counts)


# paths

TWINS = [f"{HDLL}__{name}" for name in ("clkinv_8", "a221oi_1", "mux2i_2", "o2bb2a_1", "ebufn_2", "buf_1",
                                        "nand2_1")]
COLD_SUPPLY = ["tt_n40C_1v30", "tt_025C_1v30", "tt_085C_1v30", "tt_125C_1v30"]


def planned_chains(kit, tmp_path, folders):
    from jeweller.checks import paths

    return [paths.plan_chain(corner, cells, kit, notes)
            for corner, cells, notes in paths.corner_libraries([str(folder) for folder in folders], tmp_path)]


def test_hdll_chains_its_seven_twins_on_its_own_template(kit, tmp_path):
    from jeweller.checks import paths

    chains = planned_chains(kit, tmp_path, [ROOT / "libs" / "hdll" / "tt_n40C_1v30", ROOT / "libs" / "tt_n40C_1v30"])
    twins = next(chain for chain in chains if chain.library == HDLL)
    hd = next(chain for chain in chains if chain.library == kits.LIBRARY)
    assert twins.cells == TWINS
    assert (twins.name, twins.label, twins.template) == ("hdll/tt_n40C_1v30", "hdll.tt_n40C_1v30", "ss_n40C_1v44")
    assert twins.header.slew_derate_from_library == pytest.approx(0.75)
    assert hd.name == "tt_n40C_1v30" and "sky130_fd_sc_hd__fa_1" in hd.cells
    assert sorted(paths.supplies(chains)) == ["hdll/tt_1v30", "tt_1v30"]
    assert paths.ordered(reversed(TWINS)) == TWINS


def test_a_chain_of_two_libraries_fails(kit, tmp_path):
    from jeweller.checks import CheckFailed, paths

    (corner, cells, notes), = paths.corner_libraries([str(ROOT / "libs" / "hdll" / "tt_n40C_1v30")], tmp_path)
    cells[HD_INVERTER] = ROOT / "libs" / "tt_n40C_1v30" / f"{HD_INVERTER}.lib"
    with pytest.raises(CheckFailed, match=f"these cells are of {kits.LIBRARY}, {HDLL}"):
        paths.plan_chain(corner, cells, kit, notes)


def test_hdll_temperatures_are_not_timed_with_hd_corners(kit, tmp_path):
    from jeweller.checks import CheckFailed, paths

    hd, twins = sorted(planned_chains(kit, tmp_path, [ROOT / "libs" / "tt_n40C_1v30",
                                                      ROOT / "libs" / "hdll" / "tt_025C_1v30"]),
                       key=lambda chain: chain.library)
    hd, twins = (paths.replace(chain, inputs=("rise",)) for chain in (hd, twins))
    with pytest.raises(CheckFailed, match="differ in their netlist"):
        paths.run_corners([hd, twins], tmp_path)
    with pytest.raises(CheckFailed, match="so one netlist cannot be timed at both"):
        paths.shared_chain(hd, twins)


def test_opensta_names_the_slowest_of_hdll_four_temperatures_as_each_times_alone(kit, tmp_path):
    from jeweller.checks import paths

    assert shutil.which(paths.TOOL) is not None, f"{paths.TOOL} is not on PATH"
    planned = planned_chains(kit, tmp_path, [ROOT / "libs" / "hdll" / name for name in COLD_SUPPLY])
    group = paths.supplies(planned)["hdll/tt_1v30"]
    assert [chain.corner.name for chain in group] == COLD_SUPPLY
    for edge in paths.EDGES:
        reference = paths.replace(group[0], inputs=(edge,))
        chains = [reference] + [paths.shared_chain(reference, plan) for plan in group[1:]]
        timings, slowest = paths.run_corners(chains, tmp_path / "corners" / edge)
        alone = {chain.corner.name: paths.run_sta(chain, tmp_path / chain.name / edge)[edge].delay
                 for chain in chains}

        # the four temperatures' delays differ, so a corner read from another's libraries would show
        assert len({round(delay * 1e15) for delay in alone.values()}) == 4
        for name, delay in alone.items():
            assert timings[name].delay == pytest.approx(delay, abs=paths.SAME_DELAY * paths.STA_SECONDS)
        assert slowest == max(alone, key=alone.get)


def test_a_listed_left_out_disable_arc_of_hdll_drops_its_warning(tmp_path):
    from jeweller.checks import paths

    folder = tmp_path / "tt_025C_1v30"
    folder.mkdir()
    library = folder / f"{EBUFN}.lib"
    library.write_text("/* stands in for a written library */\n")
    (folder / "misses.csv").write_text("cell,arc,kind,corner,slew,load,table,simulated,error_pct\n"
                                       f"{EBUFN},TE_B-Z/positive_unate/three_state_disable,cell_fall,tt_025C_1v30,"
                                       "0.097,0.003,0.058,0.062,5.61\n")
    chain = paths.Chain(parse_name("tt_025C_1v30"), None, "ss_n40C_1v44", "/models.spice",
                        [paths.Stage("u1", EBUFN, None, library, "", [], (0, 0), ())], 0.2, 0.005, [],
                        library=HDLL)
    warning = (f"Warning 1111: cell jeweller_hdll__tt_n40C_1v30__{EBUFN}/{EBUFN} TE_B -> Z timing group tristate "
               f"disable not found in cell jeweller_hdll__tt_025C_1v30__{EBUFN}/{EBUFN}.")
    text, notes = paths.drop_listed_disable_warnings(f"{warning}\nother line", [chain])
    assert text == "other line"
    assert notes == [f"tt_025C_1v30: {EBUFN}'s disable arc from TE_B to Z is left out and listed in misses.csv, so "
                     "OpenSTA found no such group there"]

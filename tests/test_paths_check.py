import io
import re
import shutil
from bisect import bisect_right
from pathlib import Path

import pytest

from jeweller import kit as kits
from jeweller.arcs import Arc
from jeweller.checks import CheckFailed, KINDS, load
from jeweller.checks import paths as check
from jeweller.cli import main
from jeweller.corners import parse_name
from jeweller.liberty import read as liberty_read
from jeweller.tables import interpolate

CASES = Path(__file__).parent / "cases"
CORNER = "tt_n40C_1v30"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
AOI = "sky130_fd_sc_hd__a221oi_1"
PICO = 1e-12
NANO = 1e-9

INVERTER_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
AOI_PORTS = ["A1", "A2", "B1", "B2", "C1", "VGND", "VNB", "VPB", "VPWR", "Y"]
AOI_STATE = (("A2", 1), ("B1", 0), ("B2", 0), ("C1", 0))
AOI_STATES = (AOI_STATE, (("A2", 1), ("B1", 0), ("B2", 1), ("C1", 0)), (("A2", 1), ("B1", 1), ("B2", 0), ("C1", 0)))


@pytest.fixture(scope="module")
def kit(pdk):
    return kits.find_kit(pdk)


def require_tool(tool):
    assert shutil.which(tool) is not None, f"{tool} is not on PATH"


def stage(number, cell, related, output, state, ports, sense="negative_unate", states=None):
    library = CASES / f"paths_{cell.removeprefix('sky130_fd_sc_hd__')}.lib"
    header, views = liberty_read.read(library, [cell])
    pin = views[cell].pins[related]
    arc = Arc(cell, related, output, sense, "combinational", states or (state,))
    subckt = f".subckt {cell} {' '.join(ports)}\n.ends\n"
    return header, check.Stage(f"u{number}", cell, arc, library, subckt, ports,
                               (pin.rise_capacitance, pin.fall_capacitance), state)


def chain_of(*stages, slew=0.223607, load=0.00505603):
    header = stages[0][0]
    return check.Chain(parse_name(CORNER), header, "ss_n40C_1v28", "/models.spice", [pair[1] for pair in stages],
                       slew, load)


def two_stages():
    return chain_of(stage(1, INVERTER, "A", "Y", (), INVERTER_PORTS), stage(2, AOI, "A1", "Y", AOI_STATE, AOI_PORTS))


# report parsing

def test_good_report_gives_both_edges_and_every_stage():
    timings = check.sta_delays((CASES / "paths_report_good.txt").read_text(), two_stages())
    assert timings["rise"].delay == pytest.approx(1.1 * NANO, rel=1e-6, abs=0)
    assert timings["rise"].arrivals == pytest.approx((0.1 * NANO, 1.1 * NANO), rel=1e-6, abs=0)
    assert timings["fall"].delay == pytest.approx(0.4 * NANO, rel=1e-6, abs=0)
    assert timings["fall"].arrivals == pytest.approx((0.15 * NANO, 0.4 * NANO), rel=1e-6, abs=0)
    assert timings["rise"].slews == pytest.approx((0.223607 * NANO, 0.030019 * NANO), rel=1e-6, abs=0)
    assert timings["rise"].loads == pytest.approx((0.001752 * PICO, 0.005056 * PICO), rel=1e-6, abs=0)


def one_edge(text, edge):
    """The report with the sections of the other edge taken out."""
    other = check.FLIP[edge]
    start = text.index(f"jeweller path {other} max")
    end = text.index(f"jeweller path {edge} max") if edge == "fall" else text.index("jeweller paths done")
    return text[:start] + text[end:]


@pytest.mark.parametrize("edge", check.EDGES)
def test_one_edge_chain_reads_only_its_edge(edge):
    chain = check.replace(two_stages(), inputs=(edge,))
    text = (CASES / "paths_report_good.txt").read_text()
    timings = check.sta_delays(one_edge(text, edge), chain)
    assert list(timings) == [edge]
    with pytest.raises(CheckFailed, match=f"a report of the {check.FLIP[edge]} input, which this chain does not"):
        check.sta_delays(text, chain)


def test_garbled_report_fails():
    with pytest.raises(CheckFailed, match="line 54"):
        check.sta_delays((CASES / "paths_report_garbled.txt").read_text(), two_stages())


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("jeweller path fall max\n", "jeweller path fall max\nWarning: no wire load\n"),
     "Warning: no wire load"),
    (lambda text: text.replace("jeweller paths done\n", ""), "stops before its end"),
    (lambda text: text.replace("v u2/A1 (sky130", "v u2/A2 (sky130", 1), "u2/A2"),
    (lambda text: text.replace("^ u2/Y (sky130", "v u2/Y (sky130", 1), "fall"),
    (lambda text: text.replace("1.100000   data", "1.200000   data", 1), "arrives at 1.2 ns"),
    (lambda text: text[:text.index("jeweller path fall min")] + text[text.index("jeweller paths done"):],
     "no min report for the fall input"),
])
def test_report_faults_fail(change, message):
    text = change((CASES / "paths_report_good.txt").read_text())
    with pytest.raises(CheckFailed, match=message):
        check.sta_delays(text, two_stages())


def test_max_and_min_paths_that_differ_fail():
    text = (CASES / "paths_report_good.txt").read_text()
    start = text.index("jeweller path rise min")
    text = text[:start] + text[start:].replace("1.100000", "1.090000", 3)
    with pytest.raises(CheckFailed, match="more than one arc"):
        check.sta_delays(text, two_stages())


def test_no_path_fails():
    text = (CASES / "paths_report_good.txt").read_text()
    start = text.index("jeweller path rise max\n") + len("jeweller path rise max\n")
    end = text.index("jeweller path rise min")
    with pytest.raises(CheckFailed, match="no path for the rise input"):
        check.sta_delays(text[:start] + "No paths found.\n\n" + text[end:], two_stages())


# side states

FIRST, SECOND, THIRD = AOI_STATES


@pytest.mark.parametrize("delays, chosen, runner_up", [
    ([(FIRST, 100e-12), (SECOND, 120e-12)], (SECOND, 120e-12), (FIRST, 100e-12)),
    ([(SECOND, 120e-12), (FIRST, 100e-12)], (SECOND, 120e-12), (FIRST, 100e-12)),
    ([(FIRST, 120e-12), (SECOND, 100e-12), (THIRD, 110e-12)], (FIRST, 120e-12), (THIRD, 110e-12)),
    ([(FIRST, 100e-12), (SECOND, 110e-12), (THIRD, 120e-12)], (THIRD, 120e-12), (SECOND, 110e-12)),
])
def test_pick_worst_takes_the_slowest_in_either_order(delays, chosen, runner_up):
    assert check.pick_worst(delays) == (chosen, runner_up)


def test_pick_worst_takes_the_first_of_a_tie():
    within = 100e-12 * (1 + check.TIE * 0.9)
    assert check.pick_worst([(FIRST, 100e-12), (SECOND, within)]) == ((FIRST, 100e-12), (SECOND, within))
    assert check.pick_worst([(SECOND, within), (FIRST, 100e-12)]) == ((SECOND, within), (FIRST, 100e-12))

    # just past the tie the slower state is taken
    past = 100e-12 * (1 + check.TIE * 1.1)
    assert check.pick_worst([(FIRST, 100e-12), (SECOND, past)]) == ((SECOND, past), (FIRST, 100e-12))


def test_pick_worst_of_one_state_has_no_runner_up_and_of_none_fails():
    assert check.pick_worst([((), 5e-12)]) == (((), 5e-12), None)
    with pytest.raises(CheckFailed, match="no side state"):
        check.pick_worst([])


def three_state_chain():
    return chain_of(stage(1, INVERTER, "A", "Y", (), INVERTER_PORTS),
                    stage(2, AOI, "A1", "Y", AOI_STATE, AOI_PORTS, states=AOI_STATES))


def edge_chains(rise_delays, fall_delays):
    chain = three_state_chain()
    inverter, aoi = chain.stages
    picked = {}
    for edge, delays in (("rise", rise_delays), ("fall", fall_delays)):
        choices = [check.choose(inverter, edge, 0.2236, 0.0017, [((), 30e-12)]),
                   check.choose(aoi, edge, 0.03, 0.005, list(zip(AOI_STATES, delays)))]
        picked[edge] = check.edge_chain(chain, edge, choices)
    return picked


def test_two_chains_are_tied_to_their_own_worst_states():
    picked = edge_chains((200e-12, 210e-12, 260e-12), (90e-12, 95e-12, 92e-12))
    assert [chain.inputs for chain in picked.values()] == [("rise",), ("fall",)]
    assert picked["rise"].stages[1].state == THIRD and picked["fall"].stages[1].state == SECOND

    rise, fall = check.verilog(picked["rise"]), check.verilog(picked["fall"])
    assert f"{AOI} u2 (.A1(n1), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y(out));" in rise
    assert f"{AOI} u2 (.A1(n1), .A2(1'b1), .B1(1'b0), .B2(1'b1), .C1(1'b0), .Y(out));" in fall

    rise_deck = check.render_deck(picked["rise"], "paths.test.rise", 10 * NANO)
    fall_deck = check.render_deck(picked["fall"], "paths.test.fall", 10 * NANO)
    assert f"x_u2 n1 vpwr vpwr vgnd vgnd vgnd vgnd vpwr vpwr out {AOI}" in rise_deck.text
    assert f"x_u2 n1 vpwr vgnd vpwr vgnd vgnd vgnd vpwr vpwr out {AOI}" in fall_deck.text
    assert rise_deck.points[0] == ["arrival1_rise", "arrival2_rise", "settled_rise"]
    assert fall_deck.points[0] == ["arrival1_fall", "arrival2_fall", "settled_fall"]
    for deck, other in ((rise_deck, "fall"), (fall_deck, "rise")):
        control = deck.text.split(".control")[1]
        assert control.count("alter @v_in[pwl]") == 1 and f"_{other}" not in control

    table = "\n".join(check.format_choices(list(picked.values())))
    assert "A2=1 B1=1 B2=0 C1=0  A2=1 B1=0 B2=1 C1=0" in table
    assert "260.00        210.00  slowest" in table
    assert "only state" in table


def test_chains_with_one_worst_state_share_their_tie_offs():
    picked = edge_chains((200e-12, 210e-12, 190e-12), (90e-12, 95e-12, 92e-12))
    assert check.verilog(picked["rise"]) == check.verilog(picked["fall"])


def test_tied_states_take_the_first_and_say_so():
    picked = edge_chains((200e-12, 200.1e-12, 190e-12), (90e-12, 95e-12, 92e-12))
    assert picked["rise"].stages[1].state == FIRST
    assert "tie, first in order" in "\n".join(check.format_choices([picked["rise"]]))


def test_choices_that_do_not_fit_the_arc_or_the_chain_fail():
    chain = three_state_chain()
    aoi = chain.stages[1]
    with pytest.raises(CheckFailed, match="not those of the side states"):
        check.choose(aoi, "rise", 0.03, 0.005, list(zip(reversed(AOI_STATES), (1e-12, 2e-12, 3e-12))))
    with pytest.raises(CheckFailed, match="not those of the side states"):
        check.choose(aoi, "rise", 0.03, 0.005, list(zip(AOI_STATES[:2], (1e-12, 2e-12))))
    choice = check.choose(aoi, "fall", 0.03, 0.005, list(zip(AOI_STATES, (1e-12, 2e-12, 3e-12))))
    with pytest.raises(CheckFailed, match="2 stages"):
        check.edge_chain(chain, "fall", [choice])
    with pytest.raises(CheckFailed, match="picked for the fall input"):
        check.edge_chain(chain, "rise", [choice, choice])


@pytest.mark.parametrize("share, holds", [(0.9, True), (1.1, False)])
@pytest.mark.parametrize("quantity", ["slew", "load"])
def test_timed_chain_is_held_to_the_picked_slew_and_load(quantity, share, holds):
    chain = edge_chains((200e-12, 210e-12, 260e-12), (90e-12, 95e-12, 92e-12))["rise"]
    slews = [stage.choice.slew * NANO for stage in chain.stages]
    loads = [stage.choice.load * PICO for stage in chain.stages]
    if quantity == "slew":
        slews[1] += check.SAME_DELAY * check.STA_SECONDS * share
    else:
        loads[1] -= check.SAME_CAP * check.STA_FARADS * share
    timings = {"rise": check.Timing(1e-9, (0.1e-9, 1e-9), tuple(slews), tuple(loads))}
    if holds:
        check.held_to_choices(chain, timings)
    else:
        with pytest.raises(CheckFailed, match="but its side state was picked at"):
            check.held_to_choices(chain, timings)


def test_unpicked_chain_is_not_held():
    chain = check.replace(two_stages(), inputs=("rise",))
    timings = {"rise": check.Timing(1e-9, (0.1e-9, 1e-9), (0.2e-9, 0.03e-9), (1.7e-15, 5e-15))}
    with pytest.raises(CheckFailed, match="no side state picked"):
        check.held_to_choices(chain, timings)


# comparison

@pytest.mark.parametrize("edge", check.EDGES)
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_the_bound_passes(edge, sign):
    direct = {"rise": 2000 * PICO, "fall": 1200 * PICO}
    timed = dict(direct)
    timed[edge] *= 1 + sign * (check.BOUND - 1e-4)
    figures = check.compare(CORNER, timed, direct)
    assert all(figure.met for figure in figures)
    assert check.judge(figures, io.StringIO()) == figures


@pytest.mark.parametrize("edge", check.EDGES)
@pytest.mark.parametrize("sign", [1, -1])
def test_just_outside_the_bound_fails(edge, sign, tmp_path):
    direct = {"rise": 2000 * PICO, "fall": 1200 * PICO}
    timed = dict(direct)
    timed[edge] *= 1 + sign * (check.BOUND + 1e-4)
    figures = check.compare(CORNER, timed, direct)
    assert [figure.met for figure in figures] == [other != edge for other in check.EDGES]
    stream = io.StringIO()
    report = tmp_path / "paths.txt"
    with pytest.raises(CheckFailed, match="out of tolerance"):
        check.judge(figures, stream, report)
    missed = [line for line in stream.getvalue().splitlines() if line.endswith("out of tolerance")]
    assert len(missed) == 1 and f" {edge} " in missed[0]
    assert "out of tolerance" in report.read_text()


def test_missing_edge_or_zero_delay_fails():
    with pytest.raises(CheckFailed, match="no ngspice path delay for the fall input"):
        check.compare(CORNER, {"rise": 1e-9, "fall": 1e-9}, {"rise": 1e-9})
    with pytest.raises(CheckFailed, match="no OpenSTA path delay for the rise input"):
        check.compare(CORNER, {"fall": 1e-9}, {"rise": 1e-9, "fall": 1e-9})
    figures = check.compare(CORNER, {"rise": 1e-9, "fall": 1e-9}, {"rise": 0.0, "fall": 1e-9})
    with pytest.raises(CheckFailed, match="no relative error"):
        check.judge(figures, io.StringIO())


# chain

def test_edges_follow_each_stage_sense():
    chain = chain_of(stage(1, INVERTER, "A", "Y", (), INVERTER_PORTS),
                     stage(2, AOI, "A1", "Y", AOI_STATE, AOI_PORTS, sense="positive_unate"),
                     stage(3, AOI, "A1", "Y", AOI_STATE, AOI_PORTS))
    assert chain.edges("rise") == [("rise", "fall"), ("fall", "fall"), ("fall", "rise")]
    assert chain.edges("fall") == [("fall", "rise"), ("rise", "rise"), ("rise", "fall")]


def test_side_inputs_are_tied_to_their_state_in_both_tools():
    chain = two_stages()
    netlist = check.verilog(chain)
    assert f"{AOI} u2 (.A1(n1), .A2(1'b1), .B1(1'b0), .B2(1'b0), .C1(1'b0), .Y(out));" in netlist
    assert f"{INVERTER} u1 (.A(in), .Y(n1));" in netlist
    deck = check.render_deck(chain, "paths.test", 10 * NANO)
    assert f"x_u2 n1 vpwr vgnd vgnd vgnd vgnd vgnd vpwr vpwr out {AOI}" in deck.text
    assert f"x_u1 in vgnd vgnd vpwr vpwr n1 {INVERTER}" in deck.text
    assert deck.points[0] == ["arrival1_rise", "arrival2_rise", "arrival1_fall", "arrival2_fall", "settled_rise",
                              "settled_fall"]


def test_repeated_cell_takes_the_first_folder(tmp_path):
    first, second = tmp_path / "build" / CORNER, tmp_path / "libs" / CORNER
    for folder in (first, second):
        folder.mkdir(parents=True)
        shutil.copy(CASES / "paths_clkinv_8.lib", folder / f"{INVERTER}.lib")
    shutil.copy(CASES / "paths_a221oi_1.lib", second / f"{AOI}.lib")
    (corner, cells, notes), = check.corner_libraries([str(first), str(second)], tmp_path)
    assert corner.name == CORNER
    assert cells == {INVERTER: first / f"{INVERTER}.lib", AOI: second / f"{AOI}.lib"}
    assert notes == [f"{INVERTER}: {first / f'{INVERTER}.lib'} is used and {second / f'{INVERTER}.lib'} is not"]


def with_source(origin, path, source):
    """Writes the library at origin to path with its netlist line naming source, or with none where source is None."""
    lines = [line for line in Path(origin).read_text().splitlines(keepends=True) if not line.startswith("/* netlist:")]
    if source is not None:
        lines.insert(1, f"/* netlist: {source} */\n")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(lines))
    return path


def test_a_library_that_names_no_netlist_source_fails(tmp_path):
    path = with_source(CASES / "paths_clkinv_8.lib", tmp_path / CORNER / f"{INVERTER}.lib", None)
    with pytest.raises(CheckFailed, match=f"{re.escape(str(path))} names no netlist source"):
        check.corner_libraries([str(path.parent)], tmp_path)


def test_a_chain_of_two_netlist_sources_fails(tmp_path, kit):
    inverter = with_source(CASES / "paths_clkinv_8.lib", tmp_path / CORNER / f"{INVERTER}.lib", "plain")
    aoi = with_source(CASES / "paths_a221oi_1.lib", tmp_path / CORNER / f"{AOI}.lib", "extracted")
    (corner, cells, notes), = check.corner_libraries([str(tmp_path / CORNER)], tmp_path)
    with pytest.raises(CheckFailed, match=f"the libraries of the {CORNER} chain name different netlist sources, "
                       f"extracted in {re.escape(str(aoi))} and plain in {re.escape(str(inverter))}"):
        check.plan_chain(corner, cells, kit, notes)


def test_the_temperatures_of_a_supply_of_two_netlist_sources_fail(tmp_path, pdk):
    require_tool(check.TOOL)
    libs = Path(__file__).parents[1] / "libs"
    cold = with_source(libs / CORNER / f"{INVERTER}.lib", tmp_path / "lib" / CORNER / f"{INVERTER}.lib", "plain")
    hot = with_source(libs / "tt_125C_1v30" / f"{INVERTER}.lib", tmp_path / "lib" / "tt_125C_1v30" / f"{INVERTER}.lib",
                      "extracted")
    with pytest.raises(CheckFailed, match=f"the libraries of tt_1v30 name different netlist sources, extracted in "
                       f"{re.escape(str(hot))} and plain in {re.escape(str(cold))}"):
        check.check([str(cold.parent), str(hot.parent)], tmp_path, 1, pdk, io.StringIO())
    assert "name different netlist sources" in (tmp_path / check.REPORT).read_text()


def test_ordered_puts_the_fixed_cells_first():
    cells = ["sky130_fd_sc_hd__o2bb2a_1", "sky130_fd_sc_hd__and2_1", AOI, "sky130_fd_sc_hd__fa_1", INVERTER]
    assert check.ordered(cells) == [INVERTER, AOI, "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__o2bb2a_1",
                                    "sky130_fd_sc_hd__and2_1"]


# OpenSTA on one cell against the table

def by_hand(index_1, index_2, values, slew, load):
    i = bisect_right(index_1, slew) - 1
    j = bisect_right(index_2, load) - 1
    u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    low = values[i][j] + v * (values[i][j + 1] - values[i][j])
    high = values[i + 1][j] + v * (values[i + 1][j + 1] - values[i + 1][j])
    return low + u * (high - low)


def test_one_cell_path_matches_the_table_by_hand(tmp_path):
    require_tool(check.TOOL)
    tables = liberty_read.read_values(CASES / "paths_clkinv_8.lib", INVERTER)
    fall_index_1, fall_index_2, fall = tables[("Y", "A", "combinational", "negative_unate", "cell_fall")]
    rise_index_1, rise_index_2, rise = tables[("Y", "A", "combinational", "negative_unate", "cell_rise")]

    # off the grid on both axes, between the third and fourth points
    slew = (fall_index_1[2] + 2 * fall_index_1[3]) / 3
    load = (2 * fall_index_2[2] + fall_index_2[3]) / 3
    assert slew not in fall_index_1 and load not in fall_index_2
    expected = {"rise": by_hand(fall_index_1, fall_index_2, fall, slew, load),
                "fall": by_hand(rise_index_1, rise_index_2, rise, slew, load)}
    assert expected["rise"] == pytest.approx(interpolate(fall_index_1, fall_index_2, fall, slew, load), rel=1e-12)
    assert expected["fall"] == pytest.approx(interpolate(rise_index_1, rise_index_2, rise, slew, load), rel=1e-12)

    # the two edges differ by far more than the bound, so a swap would be caught
    assert abs(expected["fall"] / expected["rise"] - 1) > 3 * check.BOUND

    chain = chain_of(stage(1, INVERTER, "A", "Y", (), INVERTER_PORTS), slew=slew, load=load)
    timings = check.run_sta(chain, tmp_path)
    for edge in check.EDGES:
        assert timings[edge].delay == pytest.approx(expected[edge] * NANO, abs=2e-6 * NANO)
        assert timings[edge].arrivals == (timings[edge].delay,)


# a missing tool

def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckFailed, match="sta is not on PATH"):
        check.run_sta(two_stages(), tmp_path / "work")
    with pytest.raises(CheckFailed, match="sta is not on PATH"):
        check.check([str(CASES / "paths_clkinv_8.lib")], tmp_path, 1, "sky130A", io.StringIO())
    assert "sta is not on PATH" in (tmp_path / check.REPORT).read_text()


def test_missing_script_fails(tmp_path):
    require_tool(check.TOOL)
    with pytest.raises(CheckFailed, match="does not exist"):
        check.run_sta(two_stages(), tmp_path / "work", script=tmp_path / "paths.tcl")


def test_missing_library_folder_fails(tmp_path, pdk):
    require_tool(check.TOOL)
    with pytest.raises(CheckFailed, match="lib does not exist, so there is no written library"):
        check.check(None, tmp_path, 1, pdk, io.StringIO())


def test_paths_is_a_check_kind(tmp_path, capsys):
    assert "paths" in KINDS
    assert load("paths").run is check.run
    assert main(["check", "paths", "--build", str(tmp_path), "--lib", str(tmp_path / "none")]) == 1
    assert "neither a library folder nor a library" in capsys.readouterr().err


# one real ngspice run

def test_one_inverter_in_ngspice_agrees_with_its_written_table(tmp_path, pdk, kit):
    require_tool("ngspice")
    require_tool(check.TOOL)
    (corner, cells, notes), = check.corner_libraries([str(CASES / "paths_clkinv_8.lib")], tmp_path)
    chain = check.plan_chain(corner, cells, kit, notes)
    assert [stage.cell for stage in chain.stages] == [INVERTER]

    # the deck's point lies on the written grid, where char ran the same edge with the same definitions
    tables = liberty_read.read_values(CASES / "paths_clkinv_8.lib", INVERTER)
    simulated = check.spice_delays([chain], tmp_path, 1)[CORNER]
    for edge, kind in (("rise", "cell_fall"), ("fall", "cell_rise")):
        index_1, index_2, values = tables[("Y", "A", "combinational", "negative_unate", kind)]
        assert chain.slew in index_1 and chain.load in index_2
        written = values[index_1.index(chain.slew)][index_2.index(chain.load)] * NANO
        assert simulated[edge].delay == pytest.approx(written, rel=0.01, abs=0)

    stream = io.StringIO()
    figures = check.check([str(CASES / "paths_clkinv_8.lib")], tmp_path, 1, pdk, stream)
    assert [figure.edge for figure in figures] == list(check.EDGES)
    assert all(figure.met for figure in figures)
    assert "check paths: 2 path delays within 10 %" in stream.getvalue()


# a three-state cell joins the chain on its data arc, with the output enabled

def test_a_three_state_cell_is_a_stage_with_its_output_enabled(kit):
    ebufn = "sky130_fd_sc_hd__ebufn_2"
    _, views = liberty_read.read(kit.liberty_dir / "sky130_fd_sc_hd__tt_025C_1v80.lib", [ebufn])
    assert check.left_out(views[ebufn]) is None

    ports = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
    arc = Arc(ebufn, "A", "Z", "positive_unate", "combinational", ((("TE_B", 0),),))
    header, inverter = stage(1, INVERTER, "A", "Y", (), INVERTER_PORTS)
    buffer = check.Stage("u2", ebufn, arc, inverter.library, f".subckt {ebufn} {' '.join(ports)}\n.ends\n", ports,
                         inverter.capacitance, (("TE_B", 0),))
    text = check.verilog(chain_of((header, inverter), (header, buffer)))
    assert f"{ebufn} u2 (.A(n1), .TE_B(1'b0), .Z(out));" in text


# temperatures of a supply

COLD, WARM, HOT, HOTTEST = "tt_n40C_1v30", "tt_025C_1v30", "tt_085C_1v30", "tt_125C_1v30"
SUPPLY = "tt_1v30"


def figure(corner, spice_ps, error):
    return check.Figure(corner, "rise", spice_ps * (1 + error) * PICO, spice_ps * PICO, check.BOUND)


def tied_pair(slowest, share, opensta_agrees):
    """Two corners whose ngspice delays lie share times the band apart, the band being the larger path error."""
    band = 0.04
    other = HOT if slowest == COLD else COLD
    errors = {slowest: 0.03, other: -band} if opensta_agrees else {slowest: -band, other: 0.03}
    delays = {slowest: 1000 * (1 + share * band), other: 1000}
    figures = [figure(corner, delays[corner], errors[corner]) for corner in (COLD, HOT)]
    sta_slowest = max(figures, key=lambda one: one.sta).corner
    return figures, sta_slowest


@pytest.mark.parametrize("slowest", [COLD, HOT])
@pytest.mark.parametrize("share, tie", [(1 - 1e-3, True), (1 + 1e-3, False)])
def test_opensta_may_name_the_other_corner_only_inside_the_tie_band(slowest, share, tie, tmp_path):
    figures, sta_slowest = tied_pair(slowest, share, opensta_agrees=False)
    assert sta_slowest != slowest
    verdict = check.compare_temperatures(SUPPLY, "rise", figures, sta_slowest)
    assert (verdict.first, verdict.tie, verdict.met) == (slowest, tie, tie)
    assert verdict.band == pytest.approx(0.04)

    stream = io.StringIO()
    path_figures = check.compare(COLD, {"rise": 1e-9, "fall": 1e-9}, {"rise": 1e-9, "fall": 1e-9})
    if tie:
        check.judge(path_figures, stream, None, (), [verdict])
        other = HOT if slowest == COLD else COLD
        assert f"{slowest} and {other} tie at" in stream.getvalue()
        assert "ties with it for 1 netlists" in stream.getvalue()
    else:
        with pytest.raises(CheckFailed, match=f"rise input at {sta_slowest} by OpenSTA and at {slowest} by ngspice"):
            check.judge(path_figures, stream, tmp_path / "paths.txt", (), [verdict])
        assert "slowest corner differs" in (tmp_path / "paths.txt").read_text()


@pytest.mark.parametrize("slowest", [COLD, HOT])
@pytest.mark.parametrize("share, tie", [(1 - 1e-3, True), (1 + 1e-3, False)])
def test_opensta_naming_ngspice_slowest_passes_on_both_sides_of_the_band(slowest, share, tie):
    figures, sta_slowest = tied_pair(slowest, share, opensta_agrees=True)
    assert sta_slowest == slowest
    verdict = check.compare_temperatures(SUPPLY, "rise", figures, sta_slowest)
    assert (verdict.first, verdict.tie, verdict.met) == (slowest, tie, True)
    line = check.format_temperatures([verdict])[-1]
    assert ("tie at" in line) == tie and ("both tools name" in line) != tie


def four_temperatures(warm_ps, sta_errors=(0.0, 0.0, 0.0, 0.0)):
    delays = (1000, warm_ps, 1010, 1005)
    return [figure(corner, delay, error) for corner, delay, error in zip((COLD, WARM, HOT, HOTTEST), delays,
                                                                         sta_errors)]


def test_a_middle_temperature_can_be_the_slowest():
    figures = four_temperatures(1100, (0.01, 0.02, 0.01, 0.01))
    verdict = check.compare_temperatures(SUPPLY, "rise", figures, WARM)
    assert (verdict.first, verdict.second, verdict.tie, verdict.met) == (WARM, HOT, False, True)
    assert verdict.apart == pytest.approx(1100 / 1010 - 1)
    assert verdict.band == pytest.approx(0.02)


def test_an_end_named_where_a_middle_temperature_is_slowest_fails():
    figures = four_temperatures(1100, (0.0, -0.05, 0.06, 0.0))
    sta_slowest = max(figures, key=lambda one: one.sta).corner
    assert sta_slowest == HOT
    verdict = check.compare_temperatures(SUPPLY, "rise", figures, sta_slowest)
    assert (verdict.first, verdict.tie, verdict.met) == (WARM, False, False)
    line = check.format_temperatures([verdict])[-1]
    assert f"OpenSTA names {HOT} the slowest corner and ngspice names {WARM}" in line


def test_a_third_corner_named_inside_a_tie_fails():
    figures = four_temperatures(1012, (0.0, 0.005, 0.0, 0.02))
    verdict = check.compare_temperatures(SUPPLY, "rise", figures, HOTTEST)
    assert (verdict.first, verdict.second, verdict.tie, verdict.met) == (WARM, HOT, True, False)
    assert check.format_temperatures([verdict])[-1].endswith(f"OpenSTA names {HOTTEST} the slowest, which is neither.")


@pytest.mark.parametrize("order", [1, -1])
def test_the_slowest_is_taken_in_either_order(order):
    figures = [figure(COLD, 1000, 0.01), figure(HOT, 1030, -0.01)][::order]
    assert check.longest(figures, "spice").corner == HOT
    assert check.longest(figures, "sta").corner == HOT
    verdict = check.compare_temperatures(SUPPLY, "rise", figures, HOT)
    assert (verdict.first, verdict.second) == (HOT, COLD)
    assert verdict.apart == pytest.approx(0.03)
    with pytest.raises(CheckFailed, match=f"names {COLD} the slowest corner, but {HOT} takes longer"):
        check.compare_temperatures(SUPPLY, "rise", figures, COLD)


def test_one_corner_an_unknown_corner_or_no_ngspice_delay_fails():
    with pytest.raises(CheckFailed, match="two corners or more"):
        check.compare_temperatures(SUPPLY, "rise", [figure(COLD, 1000, 0.0)], COLD)
    with pytest.raises(CheckFailed, match="two corners or more"):
        check.compare_temperatures(SUPPLY, "rise", [figure(COLD, 1000, 0.0), figure(COLD, 1000, 0.0)], COLD)
    with pytest.raises(CheckFailed, match="not one of"):
        check.compare_temperatures(SUPPLY, "rise", [figure(COLD, 1000, 0.0), figure(HOT, 900, 0.0)], WARM)
    zero = check.Figure(HOT, "rise", 1e-9, 0.0, check.BOUND)
    with pytest.raises(CheckFailed, match="no relative error"):
        check.compare_temperatures(SUPPLY, "rise", [figure(COLD, 1000, 0.0), zero], COLD)


def test_a_supply_at_one_temperature_is_named_as_having_no_comparison():
    stream = io.StringIO()
    figures = check.compare(COLD, {"rise": 1e-9, "fall": 1e-9}, {"rise": 1e-9, "fall": 1e-9})
    check.judge(figures, stream, None, (), [], [(SUPPLY, COLD)])
    assert f"{SUPPLY}: libraries at {COLD} only, so there is no temperature comparison." in stream.getvalue()


def test_supplies_group_by_process_and_supply_coldest_first():
    chain = two_stages()
    chains = [check.replace(chain, corner=parse_name(name))
              for name in (HOT, "tt_025C_1v80", COLD, WARM, "ss_025C_1v30")]
    groups = check.supplies(chains)
    assert {name: [one.corner.name for one in group] for name, group in groups.items()} == {
        SUPPLY: [COLD, WARM, HOT], "tt_1v80": ["tt_025C_1v80"], "ss_1v30": ["ss_025C_1v30"]}


def test_the_shared_chain_keeps_the_reference_states_and_takes_the_corner_libraries(tmp_path):
    reference = edge_chains((200e-12, 210e-12, 260e-12), (90e-12, 95e-12, 92e-12))["rise"]
    plan = three_state_chain()
    plan = check.replace(plan, corner=parse_name(HOT), stages=[
        check.replace(stage, library=tmp_path / f"{stage.cell}.lib", capacitance=(1.0, 2.0)) for stage in plan.stages])
    shared = check.shared_chain(reference, plan)
    assert shared.corner.name == HOT and shared.label == f"{HOT}.rise.shared"
    assert [stage.library for stage in shared.stages] == [stage.library for stage in plan.stages]
    assert [stage.state for stage in shared.stages] == [(), THIRD]
    assert (shared.slew, shared.load) == (reference.slew, reference.load)
    assert check.verilog(shared) == check.verilog(reference)
    deck = check.render_deck(shared, "paths.test", 10 * NANO).text.splitlines()
    assert deck[0].endswith(f"at {HOT}") and ".temp 85" in deck

    shorter = check.replace(plan, stages=plan.stages[:1])
    with pytest.raises(CheckFailed, match="so one netlist cannot be timed at both"):
        check.shared_chain(reference, shorter)


def corners_report(delays, slowest, edge="rise"):
    """A hand-made sta/corners.tcl output for two_stages(), each corner's path arriving at its delay in ns."""
    text = (CASES / "paths_report_good.txt").read_text()
    sections = {"max": text[text.index("jeweller path rise max"):text.index("jeweller path rise min")],
                "min": text[text.index("jeweller path rise min"):text.index("jeweller path fall max")]}
    lines = []
    for corner, delay in delays.items():
        for kind, section in sections.items():
            lines.append(section.replace(f"jeweller path rise {kind}", f"jeweller path {edge} {kind} {corner}")
                         .replace(f"Path Type: {kind}\n", f"Path Type: {kind}\nCorner: {corner}\n")
                         .replace("1.100000", f"{delay:.6f}"))
        lines.append(f"jeweller delay {edge} {corner} {delay:.6f}\n")
    return "".join(lines) + f"jeweller slowest {edge} {slowest}\njeweller corners done\n"


def corner_chains(*names):
    chain = check.replace(two_stages(), inputs=("rise",))
    return [check.replace(chain, corner=parse_name(name)) for name in names]


def test_a_good_corners_report_gives_each_corner_and_the_slowest():
    text = corners_report({COLD: 1.1, WARM: 1.25, HOT: 1.2}, WARM)
    timings, slowest = check.corner_delays(text, corner_chains(COLD, WARM, HOT))
    assert slowest == WARM
    assert {name: timing.delay for name, timing in timings.items()} == pytest.approx(
        {COLD: 1.1 * NANO, WARM: 1.25 * NANO, HOT: 1.2 * NANO})


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:text.index(f"jeweller path rise max {HOT}")] + text[text.index("jeweller slowest"):],
     f"no max report for the rise input at {HOT}"),
    (lambda text: text.replace(f"jeweller delay rise {HOT} 1.200000\n", ""), f"no delay for the rise input at {HOT}"),
    (lambda text: text.replace(f"jeweller slowest rise {WARM}\n", ""), "no slowest corner"),
    (lambda text: text.replace("jeweller corners done\n", ""), "stops before its end"),
    (lambda text: text.replace(f"jeweller delay rise {HOT} 1.200000", f"jeweller delay rise {HOT} 1.2 ns"),
     f"line .*: jeweller delay rise {HOT} 1.2 ns"),
    (lambda text: text.replace("^ u2/Y (sky130_fd_sc_hd__a221oi_1)", "^ u2/Y sky130_fd_sc_hd__a221oi_1", 1),
     "line 15: .* u2/Y sky130"),
    (lambda text: text.replace(f"Corner: {WARM}", f"Corner: {HOT}", 1), f"at {WARM} is reported at corner {HOT}"),
    (lambda text: text.replace(f"jeweller slowest rise {WARM}", f"jeweller slowest rise {HOT}"),
     f"names {HOT} the slowest corner for the rise input at 1.200000 ns, but {WARM} takes 1.250000 ns"),
    (lambda text: text.replace(f"jeweller delay rise {WARM} 1.250000", f"jeweller delay rise {WARM} 1.260000"),
     f"delay at {WARM} is printed as 1.260000 ns, but its path arrives at 1.250000 ns"),
    (lambda text: text.replace(f"jeweller delay rise {HOT}", f"jeweller delay rise {HOTTEST}"),
     f"corner {HOTTEST}, which is not one of"),
    (lambda text: text.replace(f"jeweller delay rise {HOT}", "jeweller delay fall " + HOT),
     "a line of the fall input"),
    (lambda text: text.replace("jeweller corners done\n", "Warning: no wire load\njeweller corners done\n"),
     "Warning: no wire load"),
])
def test_corners_report_faults_fail(change, message):
    text = change(corners_report({COLD: 1.1, WARM: 1.25, HOT: 1.2}, WARM))
    with pytest.raises(CheckFailed, match=message):
        check.corner_delays(text, corner_chains(COLD, WARM, HOT))


def test_corners_script_lists_each_corner_with_its_own_libraries(tmp_path):
    chains = corner_chains(COLD, HOT)
    chains[1] = check.replace(chains[1], stages=[check.replace(stage, library=tmp_path / stage.library.name)
                                                 for stage in chains[1].stages])
    lines = check.corners_script(chains, tmp_path / "chain.v").splitlines()
    assert lines[0] == f"set corners [list {{{COLD}}} {{{HOT}}}]"
    cold = " ".join(f"{{{stage.library.resolve()}}}" for stage in chains[0].stages)
    hot = " ".join(f"{{{tmp_path / stage.library.name}}}" for stage in chains[1].stages)
    assert lines[1] == f"set libraries [list [list {cold}] [list {hot}]]"
    assert "set edge rise" in lines


def test_corners_of_different_netlists_are_not_compared(tmp_path):
    chains = corner_chains(COLD, HOT)
    chains[1] = check.replace(chains[1], load=chains[1].load * 2)
    with pytest.raises(CheckFailed, match="not one path at every corner"):
        check.run_corners(chains, tmp_path)
    with pytest.raises(CheckFailed, match="two corners or more"):
        check.run_corners(chains[:1], tmp_path)


# OpenSTA over the committed libraries of two temperatures

def test_each_corner_among_the_corners_times_as_its_libraries_alone(tmp_path, kit):
    require_tool(check.TOOL)
    libs = Path(__file__).parents[1] / "libs"
    planned = [check.plan_chain(corner, cells, kit, notes) for corner, cells, notes
               in check.corner_libraries([str(libs / "tt_025C_1v80"), str(libs / "tt_100C_1v80")], tmp_path)]
    cold, hot = check.supplies(planned)["tt_1v80"]
    assert (cold.corner.name, hot.corner.name) == ("tt_025C_1v80", "tt_100C_1v80")
    for edge in check.EDGES:
        reference = check.replace(cold, inputs=(edge,))
        chains = [reference, check.shared_chain(reference, hot)]
        timings, slowest = check.run_corners(chains, tmp_path / "corners" / edge)
        alone = {chain.corner.name: check.run_sta(chain, tmp_path / chain.corner.name / edge)[edge].delay
                 for chain in chains}

        # the two temperatures' tables differ, so a corner read from the other's libraries would show
        assert abs(alone["tt_025C_1v80"] / alone["tt_100C_1v80"] - 1) > 1e-3
        for name, delay in alone.items():
            assert timings[name].delay == pytest.approx(delay, abs=check.SAME_DELAY * check.STA_SECONDS)
        assert slowest == max(alone, key=alone.get)


# a disable arc that char left out at one temperature

WARNING_1111 = ("Warning 1111: cell jeweller_hd__tt_n40C_1v30__sky130_fd_sc_hd__ebufn_2/sky130_fd_sc_hd__ebufn_2 "
                "TE_B -> Z timing group tristate disable not found in cell "
                "jeweller_hd__tt_025C_1v30__sky130_fd_sc_hd__ebufn_2/sky130_fd_sc_hd__ebufn_2.")
MISSES = "cell,arc,kind,corner,slew,load,table,simulated,error_pct\n"


def ebufn_chain(tmp_path, listed):
    folder = tmp_path / "tt_025C_1v30"
    folder.mkdir()
    library = folder / "sky130_fd_sc_hd__ebufn_2.lib"
    library.write_text("/* stands in for a written library */\n")
    arc = "TE_B-Z/positive_unate/three_state_disable" if listed else "A-Z/positive_unate/combinational"
    (folder / "misses.csv").write_text(MISSES + f"sky130_fd_sc_hd__ebufn_2,{arc},fall_transition,tt_025C_1v30,"
                                       "0.047,0.003,0.035,0.038,7.34\n")
    return check.Chain(parse_name("tt_025C_1v30"), None, "ss_n40C_1v28", "/models.spice",
                       [check.Stage("u1", "sky130_fd_sc_hd__ebufn_2", None, library, "", [], (0, 0), ())],
                       0.2, 0.005, [])


def test_a_listed_left_out_disable_arc_drops_its_warning(tmp_path):
    text, notes = check.drop_listed_disable_warnings(f"{WARNING_1111}\nother line", [ebufn_chain(tmp_path, True)])
    assert text == "other line"
    assert notes == ["tt_025C_1v30: sky130_fd_sc_hd__ebufn_2's disable arc from TE_B to Z is left out and listed in "
                     "misses.csv, so OpenSTA found no such group there"]


def test_an_unlisted_missing_disable_arc_keeps_its_warning(tmp_path):
    text, notes = check.drop_listed_disable_warnings(WARNING_1111, [ebufn_chain(tmp_path, False)])
    assert text == WARNING_1111 and notes == []


def test_another_warning_is_kept(tmp_path):
    other = WARNING_1111.replace("tristate disable", "combinational")
    text, notes = check.drop_listed_disable_warnings(other, [ebufn_chain(tmp_path, True)])
    assert text == other and notes == []


# listed chains

def test_the_committed_chains_read_with_their_stages():
    listed = {chain.name: chain for chain in check.read_listed()}
    three_state = listed["three_state"]
    assert (three_state.slew, three_state.load, three_state.stages) == (0.03, 0.002, (("ebufn_2", "A"),))


@pytest.mark.parametrize("line, message", [
    ("three_state 0.03 0.002", "a chain needs a name"),
    ("three_state fast 0.002 ebufn_2:A", "are not numbers"),
    ("three_state 0.03 0 ebufn_2:A", "must be positive"),
    ("three_state 0.03 0.002 ebufn_2", "is not a cell and its input pin"),
    ("cells 0.03 0.002 ebufn_2:A", "cannot name a listed chain"),
    ("three_state 0.03 0.002 ebufn_2:A\nthree_state 0.02 0.002 buf_1:A", "is listed twice"),
    ("# no chain", "lists no chain"),
])
def test_a_garbled_chain_list_fails(line, message, tmp_path):
    path = tmp_path / "chains.txt"
    path.write_text(line + "\n")
    with pytest.raises(CheckFailed, match=message):
        check.read_listed(path)


def test_a_missing_chain_list_fails(tmp_path):
    with pytest.raises(CheckFailed, match="cannot be read"):
        check.read_listed(tmp_path / "chains.txt")


def test_a_listed_chain_takes_its_pins_slew_and_load(kit):
    listed = check.Listed("pair", 0.03, 0.002, (("clkinv_8", "A"), ("a221oi_1", "B1"), ("clkinv_8", "A")))
    cells = {INVERTER: CASES / "paths_clkinv_8.lib", AOI: CASES / "paths_a221oi_1.lib"}
    chain, reason = check.plan_listed(parse_name(CORNER), cells, kit, listed)
    assert reason is None
    assert chain.path == "pair" and chain.label == f"{CORNER}.pair"
    assert [(stage.name, stage.cell, stage.arc.related_pin) for stage in chain.stages] == [
        ("u1", INVERTER, "A"), ("u2", AOI, "B1"), ("u3", INVERTER, "A")]
    assert chain.slew == pytest.approx(0.03) and chain.load == pytest.approx(0.002)

    # a repeated cell is defined once in the ngspice deck
    text = check.render_deck(chain, "listed", 1e-9).text
    assert text.count(f".subckt {INVERTER} ") == 1
    assert "x_u1 " in text and "x_u3 " in text


def test_a_listed_chain_of_an_unwritten_cell_is_named_and_not_timed(kit):
    listed = check.Listed("three_state", 0.03, 0.002, (("ebufn_2", "A"),))
    chain, reason = check.plan_listed(parse_name(CORNER), {INVERTER: CASES / "paths_clkinv_8.lib"}, kit, listed)
    assert chain is None
    assert "chain three_state is not timed, since no library of ebufn_2 is written there" in reason


def test_a_listed_pin_without_a_written_arc_fails(kit):
    listed = check.Listed("pair", 0.03, 0.002, (("clkinv_8", "B"),))
    with pytest.raises(CheckFailed, match="no combinational arc from B"):
        check.plan_listed(parse_name(CORNER), {INVERTER: CASES / "paths_clkinv_8.lib"}, kit, listed)

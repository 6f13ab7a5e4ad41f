from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from jeweller import char, decks, kit as kits, spice
from jeweller.arcs import arcs_for
from jeweller.corners import Corner
from jeweller.liberty.read import read

CELL = "sky130_fd_sc_hd__clkinv_8"
TEMPERATURES = [-40.0, 25.0, 85.0, 125.0]
SAME_SHARE = 1e-4


def devices(subckt):
    return {word for line in subckt.splitlines() for word in line.split() if word.startswith("sky130_fd_pr__")}


@pytest.fixture(scope="module")
def setting(pdk):
    kit = kits.find_kit(pdk)
    header, views = read(kit.liberty_dir / "sky130_fd_sc_hd__ss_n40C_1v28.lib", [CELL])
    view = views[CELL]
    subckt, ports = kits.netlist_subckt(kit, CELL)
    assert {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"} <= devices(subckt)
    arcs = arcs_for(view)
    slews, loads = char.template_index(view, arcs[0])
    point = decks.Point(0, arcs[0].side_states[0], slews[3], loads[3], 20e-9)
    corners = [Corner("tt", temperature, 1.3) for temperature in TEMPERATURES]
    return kit, header, view, subckt, ports, arcs, point, corners


def test_a_deck_of_four_temperatures_equals_four_decks(setting, tmp_path):
    kit, header, view, subckt, ports, arcs, point, corners = setting
    joined = decks.render_temperatures("joined", view, ports, subckt, arcs, [point], header, corners, str(kit.models))
    assert joined.text.count("option temp=") == 4
    assert sorted(joined.points) == [0, 1, 2, 3]
    together = spice.run(joined, tmp_path / "cache", tmp_path / "runs").values

    for position, corner in enumerate(corners):
        alone = decks.render_temperatures(f"alone{position}", view, ports, subckt, arcs, [point], header, [corner],
                                          str(kit.models))
        assert "option temp=" not in alone.text
        single = spice.run(alone, tmp_path / "cache", tmp_path / "runs").values[0]
        for name in ("delay_first", "delay_second", "transition_first", "transition_second"):
            assert together[position][name] == pytest.approx(single[name], rel=SAME_SHARE, abs=0), (corner.name, name)

    # the temperatures must change the delay, or the comparison above shows nothing
    delays = [together[position]["delay_second"] for position in range(4)]
    assert len({round(delay * 1e15) for delay in delays}) == 4


def test_one_corner_renders_as_before(setting):
    kit, header, view, subckt, ports, arcs, point, corners = setting
    alone = decks.render_temperatures("deck", view, ports, subckt, arcs, [point], header, corners[:1], str(kit.models))
    before = decks.render("deck", view, ports, subckt, arcs, [point], header, corners[0], str(kit.models))
    assert alone.text == before.text


def test_corners_of_two_supplies_cannot_share_a_deck(setting):
    kit, header, view, subckt, ports, arcs, point, corners = setting
    with pytest.raises(ValueError, match="more than one process or supply"):
        decks.render_temperatures("deck", view, ports, subckt, arcs, [point], header,
                                  [corners[0], Corner("tt", 25.0, 1.8)], str(kit.models))


# one point, one number, whatever its window or the points run before it

def settings(setting):
    """The point alone at its first window and in a deck after two other points at twice that window, each as a deck
    of -40 C alone and as a deck of the four temperatures."""
    kit, header, view, subckt, ports, arcs, point, corners = setting
    job = SimpleNamespace(header=header, view=view, corner=corners[0])
    window = char.first_window(job, arcs[point.arc], point.slew, point.load)
    longer = replace(point, window=2 * window)
    before = [replace(longer, slew=slew) for slew in (0.01, 0.1)]
    return {"own deck": ([replace(point, window=window)], [corners[0]], 0),
            "refining run": (before + [longer], [corners[0]], 2),
            "four temperatures": ([replace(point, window=window)], corners, 0),
            "committed index, four temperatures": (before + [longer], corners, 2)}


def test_one_point_gives_one_number_in_any_deck(setting, tmp_path):
    kit, header, view, subckt, ports, arcs, point, corners = setting
    found = {}
    for name, (points, group, at) in settings(setting).items():
        deck = decks.render_temperatures(name.replace(" ", "_").replace(",", ""), view, ports, subckt, arcs, points,
                                         header, group, str(kit.models))
        found[name] = spice.run(deck, tmp_path / "cache", tmp_path / "runs").values[at]
    first = found["own deck"]
    for name, values in found.items():
        for measure in ("delay_first", "delay_second", "transition_first", "transition_second"):
            assert values[measure] == pytest.approx(first[measure], rel=SAME_SHARE, abs=0), (name, measure)


def test_the_step_does_not_follow_the_window(setting):
    kit, header, view, subckt, ports, arcs, point, corners = setting
    texts = [decks.render("deck", view, ports, subckt, arcs, [replace(point, window=window)], header, corners[0],
                          str(kit.models)).text for window in (2e-9, 4e-9)]
    steps = [{line.split()[1] for line in text.splitlines() if line.startswith("tran ")} for text in texts]
    stops = [{line.split()[2] for line in text.splitlines() if line.startswith("tran ")} for text in texts]
    assert steps[0] == steps[1] and len(steps[0]) == 1
    assert stops[0] != stops[1]


ADDER = "sky130_fd_sc_hd__fa_1"


@pytest.mark.xfail(strict=True, reason="a listed miss, signoff/pending method:stop-time: a stop time just past the "
                                       "output edge moves fa_1's CIN to SUM rise transition by 0.49 %")
def test_a_stop_time_near_the_edge_gives_the_number_of_a_later_one(pdk, tmp_path):
    kit = kits.find_kit(pdk)
    header, views = read(kit.liberty_dir / "sky130_fd_sc_hd__tt_025C_1v80.lib", [ADDER])
    view = views[ADDER]
    subckt, ports = kits.netlist(kit, ADDER, "extracted")
    arcs = arcs_for(view)
    number = [arc.key for arc in arcs].index("CIN-SUM/negative_unate/combinational")
    corner = Corner("tt", 25.0, 1.8)
    job = SimpleNamespace(header=header, view=view, corner=corner)
    window = char.first_window(job, arcs[number], 0.282311, 0.0005)

    # the first window is too short for the output to settle; twice it is the window that char then takes
    found = []
    for share in (2, 4):
        point = decks.Point(number, arcs[number].side_states[1], 0.282311, 0.0005, share * window)
        deck = decks.render(f"stop{share}", view, ports, subckt, arcs, [point], header, corner, str(kit.models))
        found.append(spice.run(deck, tmp_path / "cache", tmp_path / "runs").values[0])
    for measure in ("delay_second", "transition_second"):
        assert found[0][measure] == pytest.approx(found[1][measure], rel=SAME_SHARE, abs=0), measure

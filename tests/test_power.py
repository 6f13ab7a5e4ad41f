import os

import pytest

from jeweller import arcs, decks, tables
from jeweller.arcs import Arc
from jeweller.corners import Corner
from jeweller.liberty.read import CellView, Header, Pin, Power, Table, Timing
from jeweller.tables import ArcTables, Entry

THRESHOLDS = {f"{kind}_threshold_pct_{edge}": value for kind, value in
              (("input", 50.0), ("output", 50.0), ("slew_lower", 20.0), ("slew_upper", 80.0))
              for edge in ("rise", "fall")}
HEADER = Header(
    library="made_up", time_unit="1ns", voltage_unit="1V", current_unit="1mA", leakage_power_unit="1nW",
    pulling_resistance_unit="1kohm", capacitive_load_unit=(1.0, "pf"), thresholds=THRESHOLDS,
    slew_derate_from_library=1.0, default_max_transition=1.5, driver_waveform=None, templates={},
    voltage=1.3, temperature=-40.0, process=1.0)
INDEX = Table("made_up_3x3", [0.01, 0.5, 1.5], [0.001, 0.01, 0.1])
INPUT_INDEX = Table("power_inputs_1", [0.01, 0.1, 1.5], [])


def nand():
    timings = [Timing(pin, "negative_unate", "combinational", {"cell_rise": INDEX}) for pin in ("A", "B")]
    powers = [Power(None, None, {"rise_power": INPUT_INDEX, "fall_power": INPUT_INDEX})]
    return CellView("nand_made_up", 3.75, {}, {
        "A": Pin("A", "input", powers=powers), "B": Pin("B", "input", powers=powers),
        "Y": Pin("Y", "output", function="!(A&B)", timings=timings)})


def buffer():
    return CellView("ebufn_made_up", 11.26, {}, {
        "A": Pin("A", "input"), "TE_B": Pin("TE_B", "input"),
        "Z": Pin("Z", "output", function="(A)", three_state="(TE_B)")})


# states

def test_every_input_state_in_pin_order():
    assert arcs.input_states(nand()) == [(("A", 0), ("B", 0)), (("A", 0), ("B", 1)), (("A", 1), ("B", 0)),
                                         (("A", 1), ("B", 1))]


def test_quiet_states_leave_every_output_still():
    # A moves a nand's output only with B high; TE_B always enables or disables the buffer, and A moves it only when
    # enabled
    assert arcs.quiet_states(nand(), "A") == [(("B", 0),)]
    assert arcs.quiet_states(buffer(), "TE_B") == []
    assert arcs.quiet_states(buffer(), "A") == [(("TE_B", 1),)]


def test_when_text():
    assert arcs.when_text([(("A", 1), ("B", 0))]) == "A&!B"
    assert arcs.when_text([(("B", 0),), (("B", 1),)]) == "!B|B"
    assert arcs.when_text([(("A", 0), ("B", 0)), (("A", 1), ("B", 1))]) == "(!A&!B)|(A&B)"
    with pytest.raises(ValueError, match="make no condition"):
        arcs.when_text([()])
    with pytest.raises(ValueError, match="make no condition"):
        arcs.when_text([])


# input arcs and their decks

def test_input_arcs_are_the_pins_with_a_quiet_state():
    found = decks.input_arcs(nand())
    assert [(arc.related_pin, arc.side_states) for arc in found] == [("A", ((("B", 0),),)), ("B", ((("A", 0),),))]
    assert decks.input_index(nand(), found[0]) == [0.01, 0.1, 1.5]
    assert decks.input_arcs(buffer())[0].related_pin == "A"


def test_an_input_without_a_template_index_fails():
    with pytest.raises(ValueError, match="no input-power index"):
        decks.input_index(buffer(), decks.input_arcs(buffer())[0])


# energy bound and worst

def test_the_energy_bound_is_on_the_supply_energy():
    # 5 % of 0.1 pJ is 5 fJ; below 20 fJ of supply the 1 fJ floor holds
    assert tables.energy_allowed(0.1, 1e-12) == pytest.approx(0.005)
    assert tables.energy_allowed(0.019, 1e-12) == pytest.approx(0.001)
    assert tables.energy_allowed(-0.1, 1e-12) == pytest.approx(0.005)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_energy_is_the_largest_net_in_either_order(order):
    samples = [(0.02, ("a",), 0.3), (-0.01, ("b",), 0.5)]
    if order:
        samples.reverse()
    assert tables.worst_energy(samples) == Entry(0.02, ("a",), 0.3)
    with pytest.raises(ValueError):
        tables.worst_energy([])


def energy_tables(values):
    grid = ArcTables([0.1, 0.3], [0.01, 0.03])
    grid.entries["rise_power"] = {(slew, load): Entry(value, (), 0.1) for (slew, load), value in values.items()}
    return grid


@pytest.mark.parametrize("sign", [1, -1])
def test_an_energy_centre_just_past_its_bound_misses(sign):
    grid = energy_tables({(0.1, 0.01): 0.01, (0.1, 0.03): 0.02, (0.3, 0.01): 0.03, (0.3, 0.03): 0.06})
    middle = (0.01 + 0.02 + 0.03 + 0.06) / 4

    # supply 0.1 pJ: the bound is 5 fJ and the target 80 % of it
    inside = {(0.2, 0.02): Entry(middle + sign * 0.0039, (), 0.1)}
    outside = {(0.2, 0.02): Entry(middle + sign * 0.0041, (), 0.1)}
    assert tables.misses_at(grid, "rise_power", inside, 1e-9, energy_scale=1e-12) == []
    [miss] = tables.misses_at(grid, "rise_power", outside, 1e-9, energy_scale=1e-12)
    assert miss.bound == pytest.approx(0.005) and tables.beyond_bound([miss]) == []
    assert miss.error_pct == pytest.approx(4.1, rel=1e-3)
    beyond = {(0.2, 0.02): Entry(middle + sign * 0.0051, (), 0.1)}
    assert len(tables.beyond_bound(tables.misses_at(grid, "rise_power", beyond, 1e-9, energy_scale=1e-12))) == 1


# net energy of one edge

class Job:
    def __init__(self, arc, sample, window=2e-9):
        self.arcs = [arc]
        self.samples = {0: {(0.1, 0.02, ()): sample}}
        self.windows = {(0, 0.1, 0.02, ()): window}
        self.header = HEADER
        self.corner = Corner("tt", 25.0, 1.3)


def test_a_moving_edge_takes_away_leakage_and_half_the_load_c_v_squared():
    from jeweller import char

    arc = Arc("nand_made_up", "A", "Y", "negative_unate", "combinational", ((("B", 1),),))
    sample = {"energy_first": 30e-15, "static_first": 1e-6, "energy_second": 2e-15, "static_second": 2e-6}
    job = Job(arc, sample)

    # window 2.02 ns from time zero; the load of 0.02 pF at 1.3 V gives C V squared of 33.8 fJ, half of it 16.9 fJ
    window = 2e-9 + decks.START
    net, state, supply = char.edge_energy(job, 0, "first", 0.1, 0.02, ())
    assert net == pytest.approx((30e-15 - 1e-6 * window - 0.5 * 0.02e-12 * 1.3 ** 2) / 1e-12)
    assert supply == pytest.approx(0.03)
    net, _, _ = char.edge_energy(job, 0, "second", 0.1, 0.02, ())
    assert net == pytest.approx((2e-15 - 2e-6 * window - 16.9e-15) / 1e-12)


def test_a_disable_edge_takes_away_no_load():
    from jeweller import char

    arc = Arc("ebufn_made_up", "TE_B", "Z", "positive_unate", "three_state_disable", (((("A", 0),), (("A", 1),)),))
    sample = {"energy_first": 5e-15, "static_first": 1e-6}
    net, _, _ = char.edge_energy(Job(arc, sample), 0, "first", 0.1, 0.02, ())
    assert net == pytest.approx((5e-15 - 1e-6 * (2e-9 + decks.START)) / 1e-12)


def test_an_energy_sample_without_its_measure_fails():
    from jeweller import char

    arc = Arc("nand_made_up", "A", "Y", "negative_unate", "combinational", ((("B", 1),),))
    with pytest.raises(KeyError):
        char.edge_energy(Job(arc, {"energy_first": 30e-15}), 0, "first", 0.1, 0.02, ())


# units

def test_energy_and_power_units():
    assert decks.energy_scale(HEADER) == pytest.approx(1e-12)
    assert decks.power_scale(HEADER) == pytest.approx(1e-9)
    with pytest.raises(ValueError):
        decks.power_scale(Header(**{**HEADER.__dict__, "leakage_power_unit": "1nJ"}))


# decks

SUBCKT = """.subckt nand_made_up A B VGND VNB VPB VPWR Y
m1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
m2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
m3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
m4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_the_input_deck_ramps_the_pin_with_its_quiet_state_held(pdk):
    models = str(pdk / "libs.tech" / "combined" / "sky130.lib.spice")
    arc = decks.input_arcs(nand())[0]
    point = decks.Point(0, arc.side_states[0], 0.1, 0.0, 1e-9)
    deck = decks.render("nand.input", nand(), PORTS, SUBCKT, [arc], [point], HEADER, Corner("tt", -40.0, 1.3),
                        models)
    lines = deck.text.splitlines()
    assert "alter @v_b[pwl] = [ 0 0 2.04e-09 0 ]" in lines
    assert [line for line in lines if line.startswith("alter @v_a[pwl]")] == [
        "alter @v_a[pwl] = [ 0 0 2e-11 0 1.86667e-10 1.3 2.04e-09 1.3 ]",
        "alter @v_a[pwl] = [ 0 1.3 2e-11 1.3 1.86667e-10 0 2.04e-09 0 ]"]
    measures = [line for line in lines if line.startswith("meas tran ")]
    assert "meas tran energy_first integ drawn from=0 to=1.02e-09" in measures
    assert not any(line.startswith("alter c_y") for line in lines)
    assert deck.transients == 2 and deck.points == {0: decks.INPUT_MEASURES}


def test_the_leakage_deck_sets_every_input_at_each_state_and_refuses_a_failed_point(pdk):
    models = str(pdk / "libs.tech" / "combined" / "sky130.lib.spice")
    states = arcs.input_states(nand())
    corners = [Corner("tt", temp, 1.3) for temp in (-40.0, 125.0)]
    deck = decks.render_leakage_temperatures("nand.leakage", nand(), PORTS, SUBCKT, states, HEADER, corners, models)
    lines = deck.text.splitlines()
    assert f".option noinit sparse abstol={decks.LEAKAGE_ABSTOL:g} itl1={decks.LEAKAGE_ITERATIONS}" in lines
    assert lines.count("op") == 8 * len(decks.LEAKAGE_SCALES) and sorted(deck.points) == list(range(8))
    assert deck.points[0] == ["leakage_1", "leakage_2", "leakage_4"]
    assert lines.index("option temp=125") > lines.index("option temp=-40")
    assert "alter v_a dc=1.3" in lines and "alter v_b dc=0" in lines
    assert deck.refused == decks.LEAKAGE_REFUSED

    # each setting puts gmin and the shunt at the same conductance, and the current is read where it returns
    settings = [line for line in lines if line.startswith("option gmin=")]
    assert settings[:3] == ["option gmin=1e-17 rshunt=1e+17", "option gmin=2e-17 rshunt=5e+16",
                            "option gmin=4e-17 rshunt=2.5e+16"]
    assert "let returned = (i(v_vgnd) + i(v_vnb) + i(v_a) + i(v_b)) * 1.3" in lines
    assert 'echo "jeweller point 7 leakage_4=$&returned"' in lines
    with pytest.raises(ValueError, match="does not set every input once"):
        decks.render_leakage("bad", nand(), PORTS, SUBCKT, [(("A", 1),)], HEADER, corners[0], models)


def test_the_extrapolation_leaves_twice_the_curvature_and_the_second_differs_by_six_times():
    a, b, c, s = 2.0e-16, 3.0e-2, 5.0e14, 1e-17
    figure = [a + b * scale * s + c * (scale * s) ** 2 for scale in decks.LEAKAGE_SCALES]
    first = decks.extrapolated(figure[0], figure[1])
    second = decks.extrapolated(figure[1], figure[2])
    assert first == pytest.approx(a - 2 * c * s ** 2, rel=1e-9, abs=0)
    assert second - first == pytest.approx(-6 * c * s ** 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_leakage_bound_is_one_percent_or_a_tenth_of_a_femtowatt(sign):
    assert decks.leakage_bound(sign * 20e-15) == pytest.approx(0.2e-15, rel=1e-12, abs=0)
    assert decks.leakage_bound(sign * 2e-15) == decks.LEAKAGE_BOUND_WATTS


def test_a_refused_warning_fails_the_run(tmp_path, monkeypatch):
    from jeweller import spice

    # a stand-in ngspice that prints a value after ngspice's last fallback warned
    folder = tmp_path / "bin"
    folder.mkdir()
    stand_in = folder / "ngspice"
    stand_in.write_text("#!/bin/sh\n[ \"$1\" = -v ] && { echo '** ngspice-45 stand-in'; exit 0; }\n"
                        "echo 'Warning: source stepping failed' >&2\necho 'jeweller point 0 leakage=1e-15'\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    deck = spice.Deck("leak", "* leak\n.end\n", {0: ["leakage"]}, {0: "state"}, 0, ("source stepping failed",))
    with pytest.raises(spice.RunError, match="source stepping failed"):
        spice.run(deck, tmp_path / "cache", tmp_path / "runs")
    plain = spice.Deck("leak", "* plain\n.end\n", {0: ["leakage"]}, {0: "state"}, 0)
    assert spice.run(plain, tmp_path / "cache", tmp_path / "runs").values[0]["leakage"] == 1e-15


# written power groups

def written_nand(tmp_path, inputs=True):
    from jeweller.liberty.write import library

    header = Header(**{**HEADER.__dict__, "templates": {
        "made_up_3x3": ("input_net_transition", "total_output_net_capacitance", [1, 2, 3], [1, 2, 3]),
        "power_outputs_1": ("input_transition_time", "total_output_net_capacitance", [1, 2, 3], [1, 2, 3]),
        "power_inputs_1": ("input_transition_time", None, [1, 2, 3], [])}})
    view = nand()
    view.pins["Y"].powers = [Power(pin, None, {"rise_power": Table("power_outputs_1", [], [])}) for pin in "AB"]
    written = []
    for number, pin in enumerate("AB"):
        arc = Arc(view.name, pin, "Y", "negative_unate", "combinational", ((("B" if pin == "A" else "A", 1),),))
        grid = ArcTables(INDEX.index_1, INDEX.index_2)
        for kind, base in (("cell_rise", 0.1), ("cell_fall", 0.1), ("rise_transition", 0.2), ("fall_transition", 0.2),
                           ("rise_power", 0.01 * (number + 1)), ("fall_power", -0.002)):
            grid.entries[kind] = {(slew, load): Entry(base + slew / 100 + load / 10, ()) for slew in grid.index_1
                                  for load in grid.index_2}
        written.append((arc, grid))
    leakage = {state: 1e-12 * (position + 1) for position, state in enumerate(arcs.input_states(view))}
    energies = {"rise_power": [Entry(0.003, ()), Entry(0.004, ()), Entry(0.005, ())],
                "fall_power": [Entry(0.006, ()), Entry(0.007, ()), Entry(0.008, ())]}
    found = {"A": ([0.01, 0.1, 1.5], energies)} if inputs else {}
    path = tmp_path / "nand.lib"
    path.write_text(library(header, Corner("tt", -40.0, 1.3), view, written, {"A": (1e-3, 1e-3), "B": (1e-3, 1e-3)},
                            "test", "plain", leakage, found, 1e-9))
    return path


def test_leakage_groups_and_their_mean(tmp_path):
    from liberty.parser import parse_liberty

    cell = parse_liberty(written_nand(tmp_path).read_text()).get_groups("cell")[0]
    states = {str(group["when"]).strip('"'): float(group["value"]) for group in cell.get_groups("leakage_power")}

    # 1, 2, 3 and 4 pW in nW, and their mean
    assert states == {"!A&!B": 0.001, "!A&B": 0.002, "A&!B": 0.003, "A&B": 0.004}
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.0025)


def test_output_groups_per_related_pin_and_input_groups_on_their_pins(tmp_path):
    from jeweller.liberty.read import read

    header, views = read(written_nand(tmp_path), ["nand_made_up"])
    pins = views["nand_made_up"].pins
    assert [(power.related_pin, power.when) for power in pins["Y"].powers] == [("A", None), ("B", None)]
    assert sorted(pins["Y"].powers[0].tables) == ["fall_power", "rise_power"]
    assert pins["Y"].powers[0].tables["rise_power"].index_2 == INDEX.index_2
    assert [(power.related_pin, sorted(power.tables)) for power in pins["A"].powers] == [
        (None, ["fall_power", "rise_power"])]
    assert pins["A"].powers[0].tables["rise_power"].index_1 == [0.01, 0.1, 1.5]
    assert pins["B"].powers == []


def test_two_arcs_from_one_pin_take_a_when_each_and_three_state_groups_go_by_data_state():
    from jeweller.liberty.write import output_power_groups

    grid = ArcTables([0.1, 0.2], [0.01, 0.02])
    for kind in tables.ENERGY_KINDS:
        grid.entries[kind] = {(slew, load): Entry(0.01, ()) for slew in grid.index_1 for load in grid.index_2}
    positive = Arc("fa", "A", "SUM", "positive_unate", "combinational", ((("B", 0), ("C", 0)), (("B", 1), ("C", 1))))
    negative = Arc("fa", "A", "SUM", "negative_unate", "combinational", ((("B", 0), ("C", 1)), (("B", 1), ("C", 0))))
    found = output_power_groups([(positive, grid), (negative, grid)])
    assert [(related, when) for _, related, when, _ in found] == [("A", "(!B&!C)|(B&C)"), ("A", "(!B&C)|(B&!C)")]

    pair = ((("A", 0),), (("A", 1),))
    enable = Arc("ebufn", "TE_B", "Z", "negative_unate", "three_state_enable", (pair,))
    disable = Arc("ebufn", "TE_B", "Z", "positive_unate", "three_state_disable", (pair,))
    groups = {when: {kind: arc.timing_type for kind, (arc, _) in group.items()}
              for _, _, when, group in output_power_groups([(enable, grid), (disable, grid)])}

    # with A low the enable edge falls to 0 and the disable edge rises from 0 to Z; with A high the other two
    assert groups == {"!A": {"fall_power": "three_state_enable", "rise_power": "three_state_disable"},
                      "A": {"rise_power": "three_state_enable", "fall_power": "three_state_disable"}}

    # an arc whose energy was left out writes no group
    bare = ArcTables([0.1, 0.2], [0.01, 0.02])
    assert output_power_groups([(positive, bare), (negative, grid)]) == [
        ("SUM", "A", "(!B&C)|(B&!C)", {"rise_power": (negative, grid), "fall_power": (negative, grid)})]

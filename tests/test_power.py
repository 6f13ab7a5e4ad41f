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

import pytest

from jeweller.tables import (AXIS_POINTS, ArcTables, Entry, Miss, allowed, beyond_bound, interpolate,
                             max_capacitance, misses_at, refine, worst)

SLEWS = [0.1, 0.3, 0.7]
LOADS = [0.001, 0.005, 0.02, 0.05]

# corners all differ and no cell is a plane
VALUES = [
    [1.0, 2.0, 4.0, 7.0],
    [1.5, 3.1, 5.9, 9.6],
    [2.5, 4.4, 8.2, 13.0],
]


def arc_tables(index_1, index_2, **rows_by_kind):
    entries = {}
    for kind, rows in rows_by_kind.items():
        entries[kind] = {(slew, load): Entry(value, ())
                         for slew, row in zip(index_1, rows) for load, value in zip(index_2, row)}
    return ArcTables(list(index_1), list(index_2), entries)


# interpolate

def test_interpolate_off_grid_in_first_intervals():
    # u = (0.2 - 0.1) / 0.2 = 0.5, v = (0.003 - 0.001) / 0.004 = 0.5
    expected = 0.5 * 0.5 * 1.0 + 0.5 * 0.5 * 1.5 + 0.5 * 0.5 * 2.0 + 0.5 * 0.5 * 3.1
    assert expected == pytest.approx(1.9)
    assert interpolate(SLEWS, LOADS, VALUES, 0.2, 0.003) == pytest.approx(1.9)


def test_interpolate_off_grid_in_last_intervals():
    # u = (0.6 - 0.3) / 0.4 = 0.75, v = (0.041 - 0.02) / 0.03 = 0.7
    expected = 0.25 * 0.3 * 5.9 + 0.75 * 0.3 * 8.2 + 0.25 * 0.7 * 9.6 + 0.75 * 0.7 * 13.0
    assert expected == pytest.approx(10.7925)
    assert interpolate(SLEWS, LOADS, VALUES, 0.6, 0.041) == pytest.approx(10.7925)


def test_interpolate_last_slew_interval_first_load_interval():
    # u = (0.5 - 0.3) / 0.4 = 0.5, v = (0.002 - 0.001) / 0.004 = 0.25
    expected = 0.5 * 0.75 * 1.5 + 0.5 * 0.75 * 2.5 + 0.5 * 0.25 * 3.1 + 0.5 * 0.25 * 4.4
    assert expected == pytest.approx(2.4375)
    assert interpolate(SLEWS, LOADS, VALUES, 0.5, 0.002) == pytest.approx(2.4375)


def test_interpolate_on_grid_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j])

    # on a slew of the grid, between loads: 1.5 + 0.625 * (3.1 - 1.5)
    assert interpolate(SLEWS, LOADS, VALUES, 0.3, 0.0035) == pytest.approx(2.5)


def test_interpolate_index_of_one_point_fails():
    with pytest.raises(ValueError):
        interpolate([0.1], LOADS, [VALUES[0]], 0.1, 0.003)
    with pytest.raises(ValueError):
        interpolate(SLEWS, [0.001], [[1.0], [1.5], [2.5]], 0.2, 0.001)


# worst

def test_worst_in_both_orders():
    samples = [(1.2, (("B", 0),)), (1.7, (("B", 1),))]
    for order in (samples, samples[::-1]):
        found = worst(order)
        assert (found.value, found.state) == (1.7, (("B", 1),))


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])


# misses and the bound

def test_miss_by_five_percent():
    # the centre interpolates to (1.0 + 2.0 + 1.4 + 2.6) / 4 = 1.75
    tables = arc_tables([0.1, 0.3], [0.01, 0.03], cell_rise=[[1.0, 2.0], [1.4, 2.6]])
    assert allowed(1.84, 1e-9) == pytest.approx(0.092)
    assert misses_at(tables, "cell_rise", {(0.2, 0.02): Entry(1.84, ())}, 1e-9, share=1.0) == []

    # 1.85 - 1.75 = 0.1 against 5 % of 1.85 = 0.0925
    found = misses_at(tables, "cell_rise", {(0.2, 0.02): Entry(1.85, ())}, 1e-9, share=1.0)
    assert len(found) == 1
    assert (found[0].kind, found[0].slew, found[0].load) == ("cell_rise", 0.2, 0.02)
    assert found[0].table == pytest.approx(1.75)
    assert found[0].simulated == 1.85


def test_miss_by_two_picoseconds():
    # the centre interpolates to (0.010 + 0.012 + 0.011 + 0.015) / 4 = 0.012 ns, where 2 ps is the larger bound
    tables = arc_tables([0.1, 0.3], [0.01, 0.03], rise_transition=[[0.010, 0.012], [0.011, 0.015]])
    assert allowed(0.0139, 1e-9) == pytest.approx(0.002)

    # 0.0139 - 0.012 = 0.0019 is past 5 % of 0.0139 but inside 2 ps
    assert misses_at(tables, "rise_transition", {(0.2, 0.02): Entry(0.0139, ())}, 1e-9, share=1.0) == []

    found = misses_at(tables, "rise_transition", {(0.2, 0.02): Entry(0.0141, ())}, 1e-9, share=1.0)
    assert [(miss.slew, miss.load) for miss in found] == [(0.2, 0.02)]
    assert found[0].error == pytest.approx(0.0021)


def test_refinement_target_is_four_fifths_of_the_bound():
    # the centre interpolates to 1.75; 4 % of 1.82 is 0.0728 and 4 % of 1.83 is 0.0732
    tables = arc_tables([0.1, 0.3], [0.01, 0.03], cell_rise=[[1.0, 2.0], [1.4, 2.6]])
    assert misses_at(tables, "cell_rise", {(0.2, 0.02): Entry(1.82, ())}, 1e-9) == []
    assert len(misses_at(tables, "cell_rise", {(0.2, 0.02): Entry(1.83, ())}, 1e-9)) == 1

    # from below, 1.685 is 0.065 under against 0.0674 and 1.68 is 0.07 under against 0.0672
    assert misses_at(tables, "cell_rise", {(0.2, 0.02): Entry(1.685, ())}, 1e-9) == []
    assert len(misses_at(tables, "cell_rise", {(0.2, 0.02): Entry(1.68, ())}, 1e-9)) == 1

    # where 1.6 ps is the larger target
    small = arc_tables([0.1, 0.3], [0.01, 0.03], rise_transition=[[0.010, 0.012], [0.011, 0.015]])
    assert misses_at(small, "rise_transition", {(0.2, 0.02): Entry(0.0135, ())}, 1e-9) == []
    assert len(misses_at(small, "rise_transition", {(0.2, 0.02): Entry(0.0137, ())}, 1e-9)) == 1


def test_beyond_bound_keeps_only_misses_past_the_bound():
    def miss(kind, table, simulated):
        return Miss(kind, 0.2, 0.02, table, simulated, allowed(simulated, 1e-9))

    # 5 % of 1.0 is 0.05; 4.9 % lies past the target and within the bound, 5.1 % past both, in either order
    near = miss("cell_rise", 1.049, 1.0)
    far = miss("cell_fall", 0.949, 1.0)
    assert beyond_bound([near, far]) == [far]
    assert beyond_bound([far, near]) == [far]

    # where 2 ps is the larger bound: 1.9 ps within, 2.1 ps past
    assert beyond_bound([miss("rise_transition", 0.0119, 0.010)]) == []
    assert len(beyond_bound([miss("rise_transition", 0.0121, 0.010)])) == 1


# refinement

def test_refine_adds_missed_midpoints_in_order():
    slews, loads = refine([0.1, 0.5, 1.0], [0.01, 0.02, 0.04], [(0.75, 0.015), (0.3, 0.03)])
    assert slews == [0.1, 0.3, 0.5, 0.75, 1.0]
    assert loads == [0.01, 0.015, 0.02, 0.03, 0.04]


def test_refine_caps_each_axis():
    slews = [float(n) for n in range(AXIS_POINTS - 1)]
    loads = [0.01, 0.02]
    grown, grown_loads = refine(slews, loads, [(2.5, 0.015), (6.5, 0.015)])
    assert AXIS_POINTS == 13
    assert len(grown) == 13
    assert grown == sorted(grown)
    assert set(slews) < set(grown)
    assert grown_loads == [0.01, 0.015, 0.02]

    full, _ = refine(grown, loads, [(7.5, 0.015)])
    assert full == grown


# max_capacitance

LOW = arc_tables([0.1, 1.0], [0.01, 0.05, 0.09],
                 rise_transition=[[0.2, 0.6, 1.4], [0.4, 1.0, 1.8]],
                 fall_transition=[[0.1, 0.3, 0.7], [0.3, 0.5, 0.9]])
HIGH = arc_tables([0.1, 1.0], [0.01, 0.05, 0.09],
                  rise_transition=[[0.2, 0.6, 1.4], [0.4, 1.0, 1.8]],
                  fall_transition=[[0.3, 0.9, 1.7], [0.5, 1.3, 2.1]])


def test_max_capacitance_crossing():
    # worst over slews and edges is 0.4, 1.0, 1.8; 1.5 lies 0.625 of the way from 0.05 to 0.09
    assert max_capacitance([LOW], 1.5) == pytest.approx(0.05 + 0.625 * 0.04)


def test_max_capacitance_capped_at_last_load():
    assert max_capacitance([LOW], 1.81) == pytest.approx(0.09)


def test_max_capacitance_smallest_load_past_limit_fails():
    assert max_capacitance([LOW], 0.4) == pytest.approx(0.01)
    with pytest.raises(ValueError):
        max_capacitance([LOW], 0.39)


def test_max_capacitance_takes_the_worst_arc_in_both_orders():
    # the second arc's fall transition gives 0.5, 1.3, 2.1; 1.5 lies 0.25 of the way from 0.05 to 0.09
    for arcs in ([LOW, HIGH], [HIGH, LOW]):
        assert max_capacitance(arcs, 1.5) == pytest.approx(0.05 + 0.25 * 0.04)

import pytest

from jeweller.slowest import SlowestError, format_slowest, sampled, slowest

KEY = ("Y", "A", "combinational", "negative_unate", "cell_fall")
SLEWS = [0.1, 0.5, 1.0]
LOADS = [0.01, 0.05]


def table(rows, slews=SLEWS, loads=LOADS):
    return (list(slews), list(loads), rows)


def values(rows, **other):
    return {KEY: table(rows, **other)}


COLD = [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]]
HOT = [[1.5, 1.9], [3.0, 4.1], [4.0, 7.0]]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_delay_and_its_temperature_in_both_orders(order):
    temperatures = [(-40.0, COLD), (125.0, HOT)][::order]
    found = slowest({temperature: values(rows) for temperature, rows in temperatures})
    entries = {(entry.slew, entry.load): entry for entry in found[KEY][2]}
    assert (entries[(0.1, 0.01)].delay, entries[(0.1, 0.01)].temperatures) == (1.5, (125.0,))
    assert (entries[(0.1, 0.05)].delay, entries[(0.1, 0.05)].temperatures) == (2.0, (-40.0,))
    assert (entries[(1.0, 0.01)].delay, entries[(1.0, 0.01)].temperatures) == (5.0, (-40.0,))
    assert (entries[(1.0, 0.05)].delay, entries[(1.0, 0.05)].temperatures) == (7.0, (125.0,))


def test_a_tie_names_both_temperatures():
    found = slowest({-40.0: values(COLD), 125.0: values(HOT)})
    entry = next(entry for entry in found[KEY][2] if (entry.slew, entry.load) == (0.5, 0.01))
    assert (entry.delay, entry.temperatures) == (3.0, (-40.0, 125.0))


def test_a_middle_temperature_can_be_slowest():
    middle = [[1.2, 2.5], [3.0, 4.0], [5.0, 6.0]]
    found = slowest({-40.0: values(COLD), 25.0: values(middle), 85.0: values(COLD), 125.0: values(HOT)})
    entry = next(entry for entry in found[KEY][2] if (entry.slew, entry.load) == (0.1, 0.05))
    assert (entry.delay, entry.temperatures) == (2.5, (25.0,))


def test_transition_tables_are_not_judged():
    transition = ("Y", "A", "combinational", "negative_unate", "fall_transition")
    found = slowest({-40.0: {KEY: table(COLD), transition: table(HOT)}, 125.0: values(HOT)})
    assert list(found) == [KEY]


def test_a_missing_temperature_table_fails():
    rise = ("Y", "A", "combinational", "negative_unate", "cell_rise")
    with pytest.raises(SlowestError, match="125 C has no cell_rise from A to Y"):
        slowest({-40.0: {KEY: table(COLD), rise: table(COLD)}, 125.0: values(HOT)})


def test_one_temperature_fails():
    with pytest.raises(SlowestError, match="at least two temperatures"):
        slowest({-40.0: values(COLD)})


def test_another_index_fails():
    with pytest.raises(SlowestError, match="another index"):
        slowest({-40.0: values(COLD), 125.0: values(HOT, loads=[0.01, 0.06])})


def test_a_short_table_fails():
    with pytest.raises(SlowestError, match="does not fill its index"):
        slowest({-40.0: values(COLD), 125.0: values(HOT[:2])})


def test_sampled_takes_the_middle_and_the_four_corners():
    found = slowest({-40.0: values(COLD), 125.0: values(HOT)})
    picked = sampled(*found[KEY])
    assert [(entry.slew, entry.load) for entry in picked] == [(0.5, 0.05), (0.1, 0.01), (0.1, 0.05), (1.0, 0.01),
                                                              (1.0, 0.05)]
    line, = format_slowest("cell", found)
    assert line.startswith("cell A-Y combinational negative_unate cell_fall: slowest 125 C at (0.5, 0.05), "
                           "125 C at (0.1, 0.01), -40 C at (0.1, 0.05)")

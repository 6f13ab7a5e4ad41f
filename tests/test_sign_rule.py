from types import SimpleNamespace

import pytest

from jeweller import char, tables
from jeweller.corners import Corner

GRID = ([0.1, 0.3], [0.01, 0.03])
CENTRE = (0.2, 0.02)
REFINED = ([0.1, 0.2, 0.3], [0.01, 0.02, 0.03])
NANO = 1e-9

# design review T1: a221oi_1 C1 to Y fall at 1.30 V. The grid reads 105.0 ps cold and 103.0 ps hot, so the written
# difference is -2.0 ps, while the centre simulates 103.3 ps cold and 104.5 ps hot, +1.2 ps.
COLD_GRID, HOT_GRID = 0.1050, 0.1030
COLD_CENTRE, HOT_CENTRE = 0.1033, 0.1045


def group(cold_centre=COLD_CENTRE, hot_centre=HOT_CENTRE, cold_grid=COLD_GRID, hot_grid=HOT_GRID):
    arc = SimpleNamespace(edges=("fall", "rise"), side_states=[()], key="C1-Y/negative_unate/combinational",
                          timing_type="combinational")
    header = SimpleNamespace(time_unit="1ns", slew_derate_from_library=1.0, voltage_unit="1V",
                             capacitive_load_unit=(1.0, "pf"))
    members = tuple(char.CellJob(Corner("tt", temp, 1.3), header, SimpleNamespace(name="cell"), [arc], [], "",
                                 "template", "models") for temp in (-40.0, 125.0))
    for job in members:
        job.group = members
        job.indices = members[0].indices
        job.states = members[0].states
    members[0].indices[0] = GRID
    members[0].states[0] = [()]
    values = {-40.0: (cold_grid, cold_centre), 125.0: (hot_grid, hot_centre)}

    def fill(job):
        grid_value, centre_value = values[job.corner.temp]
        slews, loads = job.indices[0]
        for slew, load in [(s, l) for s in slews for l in loads] + tables.centres(slews, loads):
            if (slew, load, ()) in job.samples.get(0, {}):
                continue
            value = centre_value if (slew, load) == CENTRE else grid_value
            # the energies are flat in load once half the load's C V squared is taken, so they refine nothing
            half = 0.5 * load * 1e-12 * 1.3 ** 2
            job.samples.setdefault(0, {})[(slew, load, ())] = {
                "delay_first": value * NANO, "transition_first": 0.05 * NANO, "delay_second": 0.2 * NANO,
                "transition_second": 0.05 * NANO, "energy_first": 2e-14 + half, "static_first": 0.0,
                "energy_second": 1e-14 + half, "static_second": 0.0}
            job.windows[(0, slew, load, ())] = 2 * NANO

    return members, fill


def precise_moves(cold_move, hot_move):
    """A stand-in for char.measure that gives each precise rerun its plain value moved by a fixed amount."""
    def measure(executor, work, cache, batches, progress=None, stage=""):
        for first, points in batches:
            for job, move in zip((first.members[0], first.members[-1]), (cold_move, hot_move)):
                for point in points:
                    assert point.precise
                    plain = dict(job.samples[point.arc][(point.slew, point.load, point.state)])
                    plain["delay_first"] += move * NANO
                    job.precise.setdefault(point.arc, {})[(point.slew, point.load, point.state)] = plain
    return measure


def signs_of(members, fill, monkeypatch, cold_move=0.00025, hot_move=-0.00025):
    for job in members:
        fill(job)
    monkeypatch.setattr(char, "measure", precise_moves(cold_move, hot_move))
    found = char.sign_centres(members, {0: [CENTRE]})
    char.measure_bands(None, None, None, found)
    return found


def test_the_case_of_t1_is_outside_the_band(monkeypatch):
    members, fill = group()
    found = signs_of(members, fill, monkeypatch)
    assert len(found) == 1
    sign = found[0]
    assert sign.kind == "cell_fall"
    assert sign.simulated == pytest.approx(0.0012)
    assert sign.interpolated == pytest.approx(-0.0020)
    assert sign.band == pytest.approx(0.0005)
    assert sign.outside


def test_the_swapped_values_are_outside_the_band_too(monkeypatch):
    members, fill = group(HOT_CENTRE, COLD_CENTRE, HOT_GRID, COLD_GRID)
    found = signs_of(members, fill, monkeypatch)
    assert [(round(sign.simulated, 7), round(sign.interpolated, 7)) for sign in found] == [(-0.0012, 0.002)]
    assert found[0].outside


def test_the_same_sign_is_no_sign_centre(monkeypatch):
    members, fill = group(COLD_CENTRE, COLD_CENTRE - 0.0004)
    assert signs_of(members, fill, monkeypatch) == []


@pytest.mark.parametrize("simulated, outside", [(0.00049, False), (0.00051, True)])
def test_a_difference_just_either_side_of_the_band(monkeypatch, simulated, outside):
    members, fill = group(COLD_CENTRE, COLD_CENTRE + simulated)
    found = signs_of(members, fill, monkeypatch)
    assert len(found) == 1
    assert found[0].outside is outside


def test_a_missing_precise_rerun_fails(monkeypatch):
    members, fill = group()
    for job in members:
        fill(job)
    monkeypatch.setattr(char, "measure", lambda *arguments, **keywords: None)
    found = char.sign_centres(members, {0: [CENTRE]})
    with pytest.raises(char.CharError, match="precise rerun"):
        char.measure_bands(None, None, None, found)


def test_a_band_that_was_not_measured_fails():
    members, _ = group()
    sign = char.Sign(members, 0, "cell_fall", *CENTRE, 0.0012, -0.002, ((), ()))
    with pytest.raises(char.CharError, match="not measured"):
        assert sign.outside


def run_characterise(members, fill, monkeypatch, fixed=""):
    for job in members:
        job.fixed = fixed
        job.kept = {0: list(job.arcs[0].side_states)} if fixed else {}
    monkeypatch.setattr(char, "template_index", lambda view, arc: GRID)
    monkeypatch.setattr(char, "measure_all", lambda executor, work, cache, active, grid_only, progress=None, stage="":
                        [fill(job) for job in active])
    monkeypatch.setattr(char, "measure", precise_moves(0.00025, -0.00025))
    char.characterise(list(members), None, None, None)


def test_the_sign_rule_adds_the_centre_to_the_index(monkeypatch):
    members, fill = group()
    run_characterise(members, fill, monkeypatch)
    assert members[0].indices[0] == REFINED
    assert [sign.outside for sign in members[0].signs] == [True]
    assert all(not job.slopes and not job.misses for job in members)


def test_a_read_index_keeps_the_wrong_sign_as_a_slope_miss(monkeypatch):
    members, fill = group()
    run_characterise(members, fill, monkeypatch, fixed="libs/index/template/cell.json")
    assert members[0].indices[0] == GRID
    for job in members:
        assert [(sign.kind, sign.slew, sign.load) for sign in job.slopes[0]] == [("cell_fall", *CENTRE)]


def test_a_flat_centre_is_not_refined(monkeypatch):
    members, fill = group(COLD_CENTRE, COLD_CENTRE + 0.0003)
    run_characterise(members, fill, monkeypatch)
    assert members[0].indices[0] == GRID
    assert [sign.outside for sign in members[0].signs] == [False]
    assert all(not job.slopes for job in members)

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from jeweller import char, decks, kit as kits, spice
from jeweller.arcs import arcs_for
from jeweller.char import CharError, Tail
from jeweller.corners import Corner
from jeweller.liberty.read import read

CASES = Path(__file__).parent / "cases"
MODELS = CASES / "char_models.spice"
CELL = "sky130_fd_sc_hd__clkinv_8"
SPAN = 1e-9
BOUND = 1e-15


def exponential(tau, energy=1e-15):
    """The tail of a power that decays as an exponential of time constant tau and holds energy from the tail's
    start."""
    power = [energy / tau * math.exp(-share * SPAN / tau) for share in decks.TAIL_SHARES]
    return Tail(*power, SPAN, BOUND)


def drift(per_efold, exponent=1.0):
    """The tail of a power that falls as a power of the time since the tail's start, per_efold joules an e-fold of
    time at its end when it falls as 1/t."""
    power = [per_efold / SPAN * share ** -exponent for share in decks.TAIL_SHARES]
    return Tail(*power, SPAN, BOUND)


# the energy still to come

def test_an_exponential_tail_is_left_by_its_power_and_time_constant():
    tail = exponential(0.2e-9)
    assert tail.left == pytest.approx(1e-15 * math.exp(-5), rel=1e-9, abs=0)


def test_an_exponential_tail_just_inside_and_just_past_the_share():
    # e^(-T / tau) is the share of the tail's energy still to come
    inside = exponential(SPAN / math.log(1 / 0.0099))
    past = exponential(SPAN / math.log(1 / 0.0101))
    assert inside.left < char.TAIL_SHARE * BOUND < past.left
    assert inside.settled and not past.settled
    assert not past.drift


def test_a_tail_below_the_floor_is_settled_however_it_moves():
    # a power that grows to the end has no energy still to come that an exponential gives
    low = Tail(1e-9, 1e-9, 0.0099 * BOUND / SPAN, SPAN, BOUND)
    high = Tail(1e-9, 1e-9, 0.0101 * BOUND / SPAN, SPAN, BOUND)
    assert low.settled and not high.settled


@pytest.mark.parametrize("values", [(4e-6, 2e-6, 2e-6), (1e-6, 2e-6, 3e-6), (4e-6, 2e-6, -1e-6)])
def test_a_tail_that_does_not_decay_is_not_settled(values):
    assert math.isinf(Tail(*values, SPAN, BOUND).left)
    assert not Tail(*values, SPAN, BOUND).settled


def test_a_tail_that_changes_sign_is_no_drift():
    assert not Tail(-4e-9, 2e-9, 1e-9, SPAN, BOUND).drift
    assert Tail(4e-9, 2e-9, 1e-9, SPAN, BOUND).drift


def test_a_tail_that_returns_energy_is_judged_by_its_size():
    back = Tail(*(-power for power in (exponential(0.1e-9).quarter, exponential(0.1e-9).half,
                                       exponential(0.1e-9).end)), SPAN, BOUND)
    assert back.left == pytest.approx(exponential(0.1e-9).left, rel=1e-6, abs=0)
    assert back.settled


# drift

def test_a_drift_within_its_share_is_settled():
    assert drift(0.49 * BOUND).drift and drift(0.49 * BOUND).settled
    assert not drift(0.51 * BOUND).drift and not drift(0.51 * BOUND).settled

    # a drift is not a decay that comes to an end, so the exponential estimate alone never takes it
    assert drift(0.49 * BOUND).left > char.TAIL_SHARE * BOUND


def test_a_drift_may_steepen_within_its_acceleration_and_no_more():
    # a power t^-n falls by the same factor over each octave; an exponential doubles its log fall over the last half
    early = (0.25, 0.5)
    late = (0.5, 1.0)

    def tail(ratio):
        quarter = 1e-7
        half = quarter / 2
        end = half / 2 ** ratio
        return Tail(quarter * 1e-2, half * 1e-2, end * 1e-2, SPAN, BOUND)

    assert math.log(early[1] / early[0]) == math.log(late[1] / late[0])
    assert tail(char.DRIFT_ACCELERATION * 0.99).drift
    assert not tail(char.DRIFT_ACCELERATION * 1.01).drift
    assert not exponential(0.3e-9, 0.4e-15).drift


def test_the_drift_of_the_larger_share_is_reported_in_either_order(monkeypatch):
    arc = SimpleNamespace(key="A-Y/negative_unate/combinational", timing_type="combinational")
    job = SimpleNamespace(arcs=[arc], samples={0: {(0.1, 0.01, ()): "small", (0.2, 0.01, ()): "large"}},
                          windows={(0, 0.1, 0.01, ()): 1e-9, (0, 0.2, 0.01, ()): 1e-9})
    tails = {"small": [drift(0.2 * BOUND)], "large": [drift(0.4 * BOUND)]}
    monkeypatch.setattr(char, "energy_tails", lambda job, arc, point, sample: tails[sample])
    for order in (["small", "large"], ["large", "small"]):
        job.samples[0] = dict(zip([(0.1, 0.01, ()), (0.2, 0.01, ())], order))
        line = char.tail_lines(job)[0]
        assert "2 of the 4 edges of its combinational points end on a drift" in line
        assert "carries 0.400 fJ over one more tail, 40.0 % of its energy bound" in line
        assert f"slew {0.1 if order[0] == 'large' else 0.2:g}" in line

    # a tail that the exponential rule settles is no drift, but its end power is still weighed
    tails["small"] = [exponential(0.1e-9, 50e-15)]
    line = char.tail_lines(job)[0]
    assert "1 of the 4 edges of its combinational points end on a drift" in line
    assert "40.0 % of its energy bound" in line


# the tails of a point

@pytest.fixture(scope="module")
def inverter(pdk):
    kit = kits.find_kit(pdk)
    header, views = read(kit.liberty_dir / "sky130_fd_sc_hd__tt_025C_1v80.lib", [CELL])
    view = views[CELL]
    _, ports = kits.netlist_subckt(kit, CELL)
    return header, view, ports


def resistor_subckt(ports, ohms):
    """A made-up inverter whose output also charges an inner node of 5 fF through a resistor, so that the output
    settles long before the inner node."""
    return "\n".join([
        f".subckt {CELL} {' '.join(ports)}",
        "xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15",
        "xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2 l=0.15",
        f"r_inner Y inner {ohms:g}",
        "c_inner inner VGND 5f",
        f".ends {CELL}",
    ])


def resistor_job(inverter, ohms):
    header, view, ports = inverter
    arcs = arcs_for(view)
    return char.CellJob(Corner("tt", 25.0, 1.8), header, view, arcs, ports, resistor_subckt(ports, ohms), "t",
                        str(MODELS))


def point_of(job, window):
    slews, loads = char.template_index(job.view, job.arcs[0])
    return decks.Point(0, job.arcs[0].side_states[0], slews[2], loads[3], window)


def run_one(job, point, tmp_path):
    deck = decks.render("tail", job.view, job.ports, job.subckt, job.arcs, [point], job.header, job.corner,
                        job.models)
    return spice.run(deck, tmp_path / "cache", tmp_path / "runs").values[0]


def test_the_energy_of_an_inner_node_behind_a_resistor_does_not_depend_on_the_stop_time(inverter, tmp_path):
    job = resistor_job(inverter, 100e3)
    arc = job.arcs[0]
    where = point_of(job, 0)
    first = point_of(job, char.first_window(job, arc, where.slew, where.load))

    # at its first window the output has settled but the inner node has not, and the energy so far falls short
    sample = run_one(job, first, tmp_path)
    assert char.at_rail(job, arc, sample, first.state)
    assert not all(tail.settled for tail in char.energy_tails(job, arc, first, sample))

    # from a first window and from one three times as long, char reruns each until the energy still to come is
    # negligible, and the two energies agree
    energies = []
    for window in (first.window, 3 * first.window):
        run = resistor_job(inverter, 100e3)
        point = point_of(run, window)
        with ThreadPoolExecutor(1) as executor:
            char.measure(executor, tmp_path / "runs", tmp_path / "cache", [(run, [point])])
        where = (point.slew, point.load, point.state)
        assert run.windows[(0, *where)] > window
        energies.append(run.samples[0][where]["energy_second"])
    assert energies[1] == pytest.approx(energies[0], rel=1e-3, abs=0)

    # the rule of the outputs alone would have cut the inner node's tail from the rising output's energy
    assert sample["energy_second"] < energies[0] * (1 - 1e-2)


def test_a_tail_measure_that_is_not_a_number_fails(inverter):
    job = resistor_job(inverter, 100e3)
    point = point_of(job, 1e-9)
    sample = {f"{name}_{order}": 1e-9 for name in decks.TAIL for order in ("first", "second")}
    sample.update(static_first=1e-12, static_second=1e-12, energy_first=1e-14, energy_second=1e-14)
    assert len(char.energy_tails(job, job.arcs[0], point, sample)) == 2
    with pytest.raises(CharError, match="not a number on its second edge"):
        char.energy_tails(job, job.arcs[0], point, {**sample, "tail_half_second": math.nan})
    with pytest.raises(KeyError):
        char.energy_tails(job, job.arcs[0], point, {key: value for key, value in sample.items()
                                                     if key != "tail_end_first"})


def test_a_deck_reads_the_tail_where_char_places_it(inverter):
    job = resistor_job(inverter, 100e3)
    point = point_of(job, 2e-9)
    deck = decks.render("tail", job.view, job.ports, job.subckt, job.arcs, [point], job.header, job.corner,
                        job.models)
    start, end = decks.point_tail(point, job.view, job.arcs[0], job.header, job.corner)
    lines = deck.text.splitlines()
    for name, share in zip(decks.TAIL, decks.TAIL_SHARES):
        wanted = f"meas tran {name}_first find drawn at={start + share * (end - start):.6g}"
        assert wanted in lines
    assert start == pytest.approx(decks.START + char.ramp_seconds(job, point.slew), rel=1e-6, abs=0)
    assert f"meas tran settled_first find v(y) at={end:.6g}" in lines

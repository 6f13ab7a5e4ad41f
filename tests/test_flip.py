import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from jeweller import char, decks, flip, kit as kits, spice
from jeweller.arcs import arcs_for
from jeweller.corners import Corner

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__clkinv_8"
REPORT = ROOT / "reports" / "flip.txt"


def fit_file(tmp_path, devices):
    entry = {"kappa_V_per_K": -0.000654, "mobility_exponent": 1.187, "reference_C": 25.0, "vt_reference_V": 0.746}
    path = tmp_path / "fit.json"
    path.write_text(json.dumps({"devices": {device: dict(entry) for device in devices}}))
    return path


# the sweep's supplies

def test_the_default_range_gives_eleven_supplies():
    supplies = flip.parse_range("1.30:1.80:0.05")
    assert supplies[0] == 1.30 and supplies[-1] == 1.80 and len(supplies) == 11
    assert supplies[5] == 1.55


@pytest.mark.parametrize("text", ["1.30:1.80", "a:1.80:0.05", "1.80:1.30:0.05", "1.30:1.30:0.05", "1.30:1.80:0",
                                  "1.30:1.80:-0.05", "1.30:1.80:0.03", "1.30:1.80:0.005", "1.305:1.80:0.05",
                                  "nan:1.80:0.05", "-0.10:0.10:0.05"])
def test_a_garbled_range_fails(text):
    with pytest.raises((flip.FlipError, ValueError)):
        flip.parse_range(text)


# the crossing

def test_a_bracket_gives_the_crossing_by_linear_interpolation():
    found = flip.crossings([(1.50, -0.003), (1.55, -0.001), (1.60, 0.003)])
    assert len(found) == 1
    assert found[0].below == 1.55 and found[0].above == 1.60
    assert found[0].supply == pytest.approx(1.5625)
    assert found[0].hot_slow_above


def test_a_falling_difference_crosses_the_other_way():
    found = flip.crossings([(1.50, 0.002), (1.55, -0.002)])
    assert found[0].supply == pytest.approx(1.525)
    assert not found[0].hot_slow_above


def test_no_sign_change_gives_no_crossing():
    assert flip.crossings([(1.30, -0.004), (1.35, -0.002), (1.40, -0.001)]) == []


def test_two_changes_give_two_crossings():
    found = flip.crossings([(1.30, -0.002), (1.35, 0.002), (1.40, 0.001), (1.45, -0.003)])
    assert [crossing.supply for crossing in found] == pytest.approx([1.325, 1.4125])
    assert [crossing.hot_slow_above for crossing in found] == [True, False]


def test_a_zero_difference_is_passed_over():
    found = flip.crossings([(1.50, -0.002), (1.55, 0.0), (1.60, 0.002)])
    assert [crossing.supply for crossing in found] == pytest.approx([1.55])


@pytest.mark.parametrize("differences", [[(1.30, -0.001)], [(1.35, -0.001), (1.30, 0.001)],
                                         [(1.30, -0.001), (1.30, 0.001)], [(1.30, -0.001), (1.35, float("nan"))]])
def test_a_garbled_sweep_fails(differences):
    with pytest.raises(flip.FlipError):
        flip.crossings(differences)


def test_the_finer_sweep_takes_the_hundredths_around_the_estimate():
    found = flip.crossings([(1.50, -0.003), (1.55, 0.001)])
    assert found[0].supply == pytest.approx(1.5375)
    assert sorted(flip.fine_supplies(found)) == [1.53, 1.54]


def test_the_finer_sweep_stays_inside_the_bracket():
    found = flip.crossings([(1.50, -0.0001), (1.55, 0.003)])
    assert sorted(flip.fine_supplies(found)) == [1.51]


def test_a_bracket_of_one_step_needs_no_finer_sweep():
    assert flip.fine_supplies(flip.crossings([(1.53, -0.001), (1.54, 0.001)])) == set()


# the side states run over the sweep

def test_the_sweep_runs_the_states_worst_at_either_end():
    arc = SimpleNamespace(side_states=[("a",), ("b",), ("c",), ("d",)], edges=("fall", "rise"))
    rising = flip.ArcSweep("cell", arc, 0, "first", 0.2, 0.02)
    falling = flip.ArcSweep("cell", arc, 0, "second", 0.2, 0.02)
    rising.states = {1.30: {-40.0: ("c",), 125.0: ("c",)}, 1.80: {-40.0: ("c",), 125.0: ("a",)}}
    falling.states = {1.30: {-40.0: ("b",), 125.0: ("b",)}, 1.80: {-40.0: ("b",), 125.0: ("b",)}}
    flip.worst_states([rising, falling], [1.30, 1.80])
    assert rising.runs == falling.runs == (("a",), ("b",), ("c",))


# the slowest temperature

def test_the_coldest_is_slowest_when_it_is_largest():
    assert flip.slowest({-40.0: 0.2, 25.0: 0.1, 85.0: 0.1, 125.0: 0.15}) == (0.2, (-40.0,))


def test_the_hottest_is_slowest_when_the_values_are_swapped():
    assert flip.slowest({-40.0: 0.15, 25.0: 0.1, 85.0: 0.1, 125.0: 0.2}) == (0.2, (125.0,))


def test_a_middle_temperature_can_be_slowest():
    _, temps = flip.slowest({-40.0: 0.1, 25.0: 0.1, 85.0: 0.12, 125.0: 0.11})
    assert temps == (85.0,)
    assert flip.middle_slowest(temps)
    assert not flip.middle_slowest((125.0,))


def test_a_tie_names_each_temperature():
    assert flip.slowest({-40.0: 0.2, 25.0: 0.1, 85.0: 0.1, 125.0: 0.2}) == (0.2, (-40.0, 125.0))


def test_a_missing_temperature_fails():
    with pytest.raises(flip.FlipError, match="85 C"):
        flip.slowest({-40.0: 0.2, 25.0: 0.1, 125.0: 0.2})


# the driving device and devfit's fit

def test_the_cells_drive_with_nfet_01v8_and_pfet_01v8_hvt(pdk):
    kit = kits.find_kit(pdk)
    assert flip.driving_devices(kit, CELL) == {"n": "nfet_01v8", "p": "pfet_01v8_hvt"}


def test_a_fit_without_the_driving_pfet_fails_with_its_name(tmp_path, pdk):
    path = fit_file(tmp_path, ["nfet_01v8", "pfet_01v8"])
    with pytest.raises(flip.FlipError, match="pfet_01v8_hvt"):
        flip.run_flip([CELL], [1.30, 1.35], path, pdk=pdk, jobs=1, build=tmp_path)
    assert not (tmp_path / "cache").exists()


def test_a_missing_or_garbled_fit_fails(tmp_path):
    with pytest.raises(flip.FlipError, match="does not exist"):
        flip.read_fit(tmp_path / "none.json", ["nfet_01v8"])
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"devices\": ")
    with pytest.raises(flip.FlipError, match="not a devfit result"):
        flip.read_fit(garbled, ["nfet_01v8"])


def test_the_prediction_is_the_threshold_plus_the_documents_overdrive(tmp_path):
    path = fit_file(tmp_path, ["nfet_01v8"])
    document, own, reference = flip.read_fit(path, ["nfet_01v8"])["nfet_01v8"]
    assert reference == 25.0
    assert document == pytest.approx(0.746 + 2 * 0.000654 * 298.15 / 1.5)
    assert own == pytest.approx(0.746 + 2 * 0.000654 * 298.15 / 1.187)


# the slew and load held over the sweep (design review T3)

def _load_and_ramp(text):
    loads = re.findall(r"^alter c_y = (\S+)$", text, re.MULTILINE)
    ramps = re.findall(r"^alter @v_a\[pwl\] = \[ (.*) \]$", text, re.MULTILINE)
    times = [[float(word) for word in ramp.split()[0::2]] for ramp in ramps]
    return loads, [wave[1:-1] for wave in times]


def test_the_decks_hold_one_slew_and_load_at_two_supplies(monkeypatch, tmp_path, pdk):
    kit = kits.find_kit(pdk)
    header, views, sweeps = flip.sweeps_of(kit, [CELL], "ss_n40C_1v28")
    seen = {}

    def capture(executor, work, cache, batches, progress=None):
        for job, points in batches:
            for _, deck in char.decks_of(job.members, points, 0):
                seen[job.corner.vdd] = _load_and_ramp(deck.text)
            raise StopIteration

    monkeypatch.setattr(char, "measure", capture)
    for supply in (1.30, 1.75):
        with pytest.raises(StopIteration):
            flip.measure_sweeps(None, tmp_path, tmp_path, kit, header, views, "ss_n40C_1v28",
                                {(CELL, supply): sweeps}, {CELL: "extracted"})
    assert seen[1.30] == seen[1.75]
    loads, ramps = seen[1.30]
    assert loads and ramps
    assert float(loads[0]) == pytest.approx(sweeps[0].load * 1e-12, rel=1e-6, abs=0)


# a reported flip supply against a second simulation

def _reported_flip():
    text = REPORT.read_text()
    source = re.search(r"and the (\w+) netlists", text)
    assert source, f"{REPORT} names no netlist source"
    for line in text.splitlines():
        words = line.split()
        if len(words) > 7 and words[0] == "clkinv_8" and re.fullmatch(r"\d\.\d{3}", words[6]):
            return words[1], words[2], float(words[6]), source.group(1)
    raise AssertionError(f"{REPORT} gives no flip supply for clkinv_8")


def test_the_report_names_the_netlists():
    result = flip.Result("ss_n40C_1v28", [1.30, 1.80], [], {}, 0.0, {CELL: "extracted", "other": "extracted"})
    assert "on the header of ss_n40C_1v28 and the extracted netlists," in flip.format_summary(result)
    assert flip.netlists_text({"b": "plain", "a": "extracted"}) == "the netlists extracted for a, plain for b"


def _direct_difference(kit, header, views, sweep, supply, source, tmp_path):
    """The worst delay over every side state at 125 C minus that at -40 C, each from a single-temperature deck."""
    subckt, ports = kits.netlist(kit, CELL, source)
    arcs = arcs_for(views[CELL])
    worst = {}
    for temp in (-40.0, 125.0):
        corner = Corner("tt", temp, supply)
        job = char.CellJob(corner, header, views[CELL], arcs, ports, subckt, "ss_n40C_1v28", str(kit.models))
        window = 2 * char.window_for(job, sweep.arc, sweep.slew, sweep.load)
        points = [decks.Point(sweep.number, state, sweep.slew, sweep.load, window) for state in sweep.arc.side_states]
        deck = decks.render(f"direct.{temp:g}.{supply:.2f}", views[CELL], ports, subckt, arcs, points, header, corner,
                            str(kit.models))
        values = spice.run(deck, tmp_path / "cache", tmp_path / "runs").values
        worst[temp] = max(values[number][f"delay_{sweep.order}"] for number in range(len(points)))
    return worst[125.0] - worst[-40.0]


def test_direct_runs_either_side_of_a_reported_flip_have_opposite_signs(tmp_path, pdk):
    """Corner names hold whole hundredths of a volt, so the direct runs lie at the nearest hundredths at least 10 mV
    below and above the reported supply."""
    arc, table, supply, source = _reported_flip()
    kit = kits.find_kit(pdk)
    header, views, sweeps = flip.sweeps_of(kit, [CELL], "ss_n40C_1v28")
    sweep = next(sweep for sweep in sweeps if sweep.arc.key == arc and sweep.kind == table)
    low = math.floor(round((supply - 0.01) * 100, 6)) / 100
    high = math.ceil(round((supply + 0.01) * 100, 6)) / 100
    below = _direct_difference(kit, header, views, sweep, low, source, tmp_path)
    above = _direct_difference(kit, header, views, sweep, high, source, tmp_path)
    assert below < 0 < above

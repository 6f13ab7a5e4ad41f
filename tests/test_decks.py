from dataclasses import replace

import pytest

from jeweller.arcs import Arc
from jeweller.corners import Corner
from jeweller.decks import MEASURES, Point, capacitance_scale, ramp, render_arcs, time_scale
from jeweller.liberty.read import CellView, DriverWaveform, Header, Pin

MODELS = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
}

HEADER = Header(
    library="made_up", time_unit="1ns", voltage_unit="1V", current_unit="1mA", leakage_power_unit="1nW",
    pulling_resistance_unit="1kohm", capacitive_load_unit=(1.0, "pf"), thresholds=THRESHOLDS,
    slew_derate_from_library=1.0, default_max_transition=1.5, driver_waveform=None, templates={},
    voltage=1.3, temperature=-40.0, process=1.0)

# rows that a straight ramp would make proportional to the slew, made uneven on purpose
WAVEFORM = DriverWaveform(
    name="uneven",
    slews=[0.1, 0.5, 2.0],
    voltages=[0.0, 0.3, 0.7, 1.0],
    times=[[0.0, 0.05, 0.12, 0.2],
           [0.0, 0.2, 0.5, 0.9],
           [0.0, 0.6, 1.9, 3.0]],
)


def times_of(points):
    return [time for time, _ in points]


# driver edge

def test_ramp_from_driver_waveform():
    header = replace(HEADER, driver_waveform=WAVEFORM)
    for rising in (True, False):
        assert [voltage for _, voltage in ramp(header, 0.3, rising)] == WAVEFORM.voltages

        # on the grid the row itself
        assert times_of(ramp(header, 0.5, rising)) == pytest.approx(WAVEFORM.times[1])

        # 0.3 is window way from 0.1 to 0.5
        assert times_of(ramp(header, 0.3, rising)) == pytest.approx([0.0, 0.125, 0.31, 0.55])

        # 1.25 is window way from 0.5 to 2.0
        assert times_of(ramp(header, 1.25, rising)) == pytest.approx([0.0, 0.4, 1.2, 1.95])

        # 2.6 extends the last interval by a share of (2.6 - 0.5) / 1.5 = 1.4
        assert times_of(ramp(header, 2.6, rising)) == pytest.approx([0.0, 0.76, 2.46, 3.84])


def test_ramp_without_driver_waveform():
    thresholds = dict(THRESHOLDS, slew_lower_threshold_pct_fall=10.0, slew_upper_threshold_pct_fall=90.0)
    header = replace(HEADER, thresholds=thresholds, slew_derate_from_library=0.5)

    # 1.2 times 0.5 over 0.6 for the rise, over 0.8 for the fall
    assert ramp(header, 1.2, True) == [(0.0, 0.0), (pytest.approx(1.0), 1.0)]
    assert ramp(header, 1.2, False) == [(0.0, 0.0), (pytest.approx(0.75), 1.0)]

    # the kit's ramp at derate 1.0 spans slew / 0.6
    assert ramp(HEADER, 0.5, True) == [(0.0, 0.0), (pytest.approx(0.5 / 0.6), 1.0)]


def test_ramp_waveform_of_one_slew_fails():
    single = DriverWaveform("single", [0.5], [0.0, 1.0], [[0.0, 0.8]])
    with pytest.raises(ValueError):
        ramp(replace(HEADER, driver_waveform=single), 0.5, True)


# units

def test_time_scale():
    assert time_scale(HEADER) == pytest.approx(1e-9)
    assert time_scale(replace(HEADER, time_unit="1ps")) == pytest.approx(1e-12)


def test_capacitance_scale():
    assert capacitance_scale(HEADER) == pytest.approx(1e-12)
    assert capacitance_scale(replace(HEADER, capacitive_load_unit=(1.0, "ff"))) == pytest.approx(1e-15)


@pytest.mark.parametrize("unit", ["1 nsec", "ns", "1kns", "1nF", ""])
def test_garbled_time_unit_fails(unit):
    with pytest.raises(ValueError):
        time_scale(replace(HEADER, time_unit=unit))


@pytest.mark.parametrize("unit", ["nf", "farad", ""])
def test_garbled_capacitance_unit_fails(unit):
    with pytest.raises(ValueError):
        capacitance_scale(replace(HEADER, capacitive_load_unit=(1.0, unit)))


# rendered deck

INVERTER = CellView(
    name="inv_made_up",
    area=3.75,
    pg_pins={"VGND": ("primary_ground", "VGND"), "VNB": ("pwell", "VNB"),
             "VPB": ("nwell", "VPB"), "VPWR": ("primary_power", "VPWR")},
    pins={"A": Pin("A", "input"), "Y": Pin("Y", "output", function="(!A)")},
)
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
SUBCKT = """.subckt inv_made_up A VGND VNB VPB VPWR Y
m1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
m2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""
ARC = Arc("inv_made_up", "A", "Y", "negative_unate", "combinational", ((),))


@pytest.fixture(scope="module")
def deck():
    corner = Corner("tt", -40.0, 1.3)
    point = Point(arc=0, state=(), slew=0.5, load=0.01, window=2e-9)
    return render_arcs("inv_made_up.test", INVERTER, PORTS, SUBCKT, [ARC], [point], HEADER, corner, MODELS)


def test_deck_corner(deck):
    lines = deck.text.splitlines()
    assert f".lib {MODELS} tt" in lines
    assert ".temp -40" in lines
    assert "v_vpwr vpwr 0 1.3" in lines
    assert "v_vpb vpb 0 1.3" in lines
    assert "v_vgnd vgnd 0 0" in lines
    assert "x_dut a vgnd vnb vpb vpwr y inv_made_up" in lines


def test_deck_thresholds(deck):
    measures = {line.split()[2]: line for line in deck.text.splitlines() if line.startswith("meas tran ")}

    # input and output at 50 % of 1.3 V, output slew from 80 % down to 20 % for the falling first edge
    assert "trig v(a) val=0.65 rise=1 targ v(y) val=0.65 fall=1" in measures["delay_first"]
    assert measures["delay_second"].endswith("trig v(a) val=0.65 fall=1 targ v(y) val=0.65 rise=1")
    assert "trig v(y) val=1.04 fall=1 targ v(y) val=0.26 fall=1" in measures["transition_first"]
    assert "trig v(y) val=0.26 rise=1 " in measures["transition_second"]


def test_deck_stimulus_and_load(deck):
    lines = deck.text.splitlines()

    # 0.01 pf
    assert "alter c_y = 1e-14" in lines

    # a 0.5 ns slew is a full swing of 0.5 / 0.6 ns starting at 20 ps, rising from 0 V in the first transient and
    # falling from 1.3 V in the second, each from its own operating point
    rising, falling = [line for line in lines if line.startswith("alter @v_a[pwl]")]
    assert rising.startswith("alter @v_a[pwl] = [ 0 0 2e-11 0 8.53333e-10 1.3 ")
    assert falling.startswith("alter @v_a[pwl] = [ 0 1.3 2e-11 1.3 8.53333e-10 0 ")
    assert [line.split()[:1] for line in lines].count(["tran"]) == 2
    assert deck.points == {0: MEASURES}

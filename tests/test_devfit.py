import io
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jeweller import devfit, kit as kits
from jeweller.checks import CheckFailed
from jeweller.checks import devfit as check
from jeweller.cli import main, read_cells
from jeweller.spice import parse_output

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# the constants the synthetic sweeps were made with, as their files state
NFET = {"kappa": -1.5e-3, "exponent": 1.3}
PFET = {"kappa": -2.0e-3, "exponent": 0.8}


def blocks(path):
    """Temperature and printed text of each block of a sweep file."""
    found = []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        if line.startswith("temp "):
            found.append([float(line.split()[1]), []])
        else:
            found[-1][1].append(line)
    return [(temp, "\n".join(lines)) for temp, lines in found]


def extractions_of(device, path):
    extractions = []
    for temp, text in blocks(path):
        deck = devfit.render(device, temp, "models.lib")
        values, failed = parse_output(deck, text)
        extractions.append(devfit.extract_result(deck, device, temp, values, failed))
    return extractions


def single_block(path):
    text = "\n".join(line for line in path.read_text().splitlines() if not line.startswith("#"))
    deck = devfit.render("nfet_01v8", 25.0, "models.lib")
    values, failed = parse_output(deck, text)
    return deck, values, failed


@pytest.fixture(scope="module")
def nfet():
    return extractions_of("nfet_01v8", CASES / "devfit_nfet_sweeps.txt")


@pytest.fixture(scope="module")
def pfet():
    return extractions_of("pfet_01v8", CASES / "devfit_pfet_sweeps.txt")


# deck

def test_deck_sweeps_both_drain_voltages_with_the_device_polarity():
    deck = devfit.render("sky130_fd_pr__pfet_01v8_hvt", -40.0, "/kit/sky130.lib.spice", 2.0, 0.5)
    lines = deck.text.splitlines()
    assert lines[0].startswith("* jeweller device deck")
    assert ".lib /kit/sky130.lib.spice tt" in lines
    assert ".temp -40" in lines
    assert "x_dut d g s b sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5" in lines
    assert "alter v_d dc=-0.05" in lines and "alter v_d dc=-1.8" in lines
    assert "dc v_g 0 -1.8 -0.005" in lines
    assert len(deck.points) == 2 * 361


def test_polarity_from_name():
    assert devfit.polarity("nfet_01v8") == 1
    assert devfit.polarity("sky130_fd_pr__pfet_01v8_hvt") == -1
    with pytest.raises(devfit.FitError, match="diode"):
        devfit.polarity("sky130_fd_pr__diode_pw2nd_05v5")


# fit on synthetic sweeps

def test_fit_recovers_known_kappa_and_exponent(nfet):
    fitted = devfit.fit(nfet)
    assert fitted.kappa == pytest.approx(NFET["kappa"], rel=0.01)
    assert fitted.exponent == pytest.approx(NFET["exponent"], rel=0.01)


def test_fit_of_a_pfet_uses_magnitudes(pfet):
    fitted = devfit.fit(pfet)
    assert fitted.kappa == pytest.approx(PFET["kappa"], rel=0.01)
    assert fitted.exponent == pytest.approx(PFET["exponent"], rel=0.01)
    assert all(extraction.vt > 0 for extraction in pfet)


def test_threshold_by_hand_on_the_linear_model():
    # beta 2e-4 A/V^2, V_T 0.5 V and V_DS 50 mV give I = 1e-5 (V_GS - 0.525) above threshold, rounded off below
    # it and window as steep above 1 V, so g_m peaks at 1e-5 S and the tangent there meets zero at 0.525 V
    vgs = np.arange(0, 1.805, 0.005)
    current = 2e-4 * 0.05 * 0.02 * np.log1p(np.exp((vgs - 0.525) / 0.02))
    current[vgs > 1.0] = current[vgs <= 1.0][-1] + 0.5 * 1e-5 * (vgs[vgs > 1.0] - 1.0)
    vt, gm_max, _ = devfit.threshold(devfit.Sweep(0.05, vgs, current))
    assert gm_max == pytest.approx(1e-5, rel=1e-3)
    assert vt == pytest.approx(0.5, abs=1e-3)


def test_threshold_fails_when_gm_peaks_at_the_sweep_end():
    vgs = np.arange(0, 1.805, 0.005)
    with pytest.raises(devfit.FitError, match="end of the sweep"):
        devfit.threshold(devfit.Sweep(0.05, vgs, 1e-4 * vgs ** 3))


def test_fit_needs_two_distinct_temperatures(nfet):
    with pytest.raises(devfit.FitError, match="two temperatures"):
        devfit.fit(nfet[:1])
    with pytest.raises(devfit.FitError, match="twice"):
        devfit.fit([nfet[0], nfet[0]])


# worked example of The Real Four-Terminal MOSFET, section 4

def test_inversion_overdrive_worked_example():
    # 2 * 0.002 * 350 / 1.5 = 0.9333 V
    assert devfit.inversion_overdrive(-2e-3, 350 - devfit.KELVIN) == pytest.approx(0.9333, abs=1e-4)
    assert devfit.inversion_overdrive(2e-3, 350 - devfit.KELVIN, 1.0) == pytest.approx(1.4)
    assert devfit.inversion_overdrive(-2e-3, 350 - devfit.KELVIN, -1.0) is None


# sweep files and their generator

def test_generator_writes_the_committed_sweeps(tmp_path):
    names = ["devfit_garbled_point.txt", "devfit_missing_point.txt", "devfit_nfet_sweeps.txt",
             "devfit_pfet_sweeps.txt"]
    subprocess.run([sys.executable, str(CASES / "make_devfit_sweeps.py"), str(tmp_path)], check=True)
    assert sorted(path.name for path in tmp_path.iterdir()) == names
    for name in names:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


# missing and garbled sweeps

def test_missing_point_fails():
    deck, values, failed = single_block(CASES / "devfit_missing_point.txt")
    assert failed == [200]
    with pytest.raises(devfit.FitError, match="V_GS 1 V has no measurement"):
        devfit.extract_result(deck, "nfet_01v8", 25.0, values, failed)
    with pytest.raises(devfit.FitError, match="no measurement"):
        devfit.read_sweeps(deck, values, 1)


def test_garbled_point_fails():
    deck, values, failed = single_block(CASES / "devfit_garbled_point.txt")
    assert failed == []
    with pytest.raises(devfit.FitError, match="nan"):
        devfit.extract_result(deck, "nfet_01v8", 25.0, values, failed)


def test_current_of_the_wrong_sign_fails():
    temp, text = blocks(CASES / "devfit_nfet_sweeps.txt")[1]
    deck = devfit.render("nfet_01v8", temp, "models.lib")
    values, _ = parse_output(deck, text)
    flipped = {point: dict(sample, id=-sample["id"]) for point, sample in values.items()}
    with pytest.raises(devfit.FitError, match="wrong way"):
        devfit.extract_result(deck, "nfet_01v8", temp, flipped)


# device list and order

def test_device_order_gives_the_same_fit(nfet, pfet):
    forward = devfit.report({"nfet_01v8": nfet, "pfet_01v8": pfet})
    backward = devfit.report({"pfet_01v8": list(reversed(pfet)), "nfet_01v8": list(reversed(nfet))})
    assert json.dumps(forward) == json.dumps(backward)
    assert list(forward["devices"]) == ["nfet_01v8", "pfet_01v8"]


def test_devices_of_the_cells_include_the_hvt_pfet():
    kit = kits.find_kit(None)
    cells = read_cells(ROOT / "cells" / "first.txt")
    assert devfit.devices_of_cells(kit, cells) == ["nfet_01v8", "pfet_01v8_hvt"]
    assert devfit.devices_of_cells(kit, list(reversed(cells))) == ["nfet_01v8", "pfet_01v8_hvt"]


def test_devfit_on_a_wrong_kit_fails(tmp_path):
    cells = ROOT / "cells" / "first.txt"
    assert main(["devfit", "--cells", str(cells), "--temps", "-40,25", "--pdk", "nokit",
                 "--out", str(tmp_path / "fit.json")]) == 1
    assert not (tmp_path / "fit.json").exists()


# report

def test_report_rows_and_extrapolated_temperature(nfet):
    hot = devfit.Extraction(150.0, 0.40, 5e-6, 0.9, 4e-5, 3e-4)
    fitted = devfit.report({"nfet_01v8": nfet + [hot]})
    entry = fitted["devices"]["nfet_01v8"]
    rows = {row["temp_C"]: row for row in entry["temperatures"]}
    kappa = entry["kappa_V_per_K"]
    assert rows[25.0]["overdrive_exponent_1p5_V"] == pytest.approx(2 * abs(kappa) * 298.15 / 1.5)
    assert rows[25.0]["inversion_supply_exponent_1p5_V"] == pytest.approx(
        rows[25.0]["vt_V"] + 2 * abs(kappa) * 298.15 / 1.5)
    assert rows[25.0]["overdrive_fitted_exponent_V"] == pytest.approx(
        2 * abs(kappa) * 298.15 / entry["mobility_exponent"])
    assert rows[150.0]["extrapolated"] and not rows[125.0]["extrapolated"]

    table = devfit.format_table(fitted).splitlines()
    assert table[0].split()[:5] == ["device", "temp_C", "VT_V", "kappa_mV/K", "m"]
    assert table[-1].endswith("extrapolated") and not table[-2].endswith("extrapolated")

    stream = io.StringIO()
    devfit.warn_extrapolation([-40.0, 150.0], stream)
    lines = stream.getvalue().splitlines()
    assert len(lines) == 1 and "150 C lies outside -40 to 125 C" in lines[0]


# playback check

def test_predicted_current_by_hand():
    fitted = devfit.DeviceFit(kappa=-1e-3, exponent=1.5, vt_reference=0.6, gm_reference=1e-5)
    reference = devfit.Extraction(25.0, 0.6, 1e-5, 0.8, 10e-6, 1e-4)
    # 10 uA * (398.15 / 298.15)^-1.5 * (1.8 - 0.5 - 0.025) / (1.8 - 0.6 - 0.025)
    expected = 10e-6 * (398.15 / 298.15) ** -1.5 * 1.275 / 1.175
    assert check.predicted_current(fitted, reference, 125.0) == pytest.approx(expected)


def test_check_passes_on_the_synthetic_nfet(nfet):
    figures = check.figures_for("nfet_01v8", nfet)
    assert [figure.met for figure in figures] == [True, True]
    assert figures[1].error == pytest.approx(0, rel=1e-6, abs=0.01)
    stream = io.StringIO()
    check.judge(figures, stream)
    assert "2 figures within their bounds" in stream.getvalue()
    assert "out of tolerance" not in stream.getvalue()


def test_check_catches_a_flipped_exponent(nfet, monkeypatch):
    fit = devfit.fit

    def flipped(extractions, reference=devfit.REFERENCE_C):
        right = fit(extractions, reference)
        return devfit.DeviceFit(right.kappa, -right.exponent, right.vt_reference, right.gm_reference, reference)

    monkeypatch.setattr(devfit, "fit", flipped)
    with pytest.raises(CheckFailed, match="I_D at 125 C out of tolerance"):
        check.judge(check.figures_for("nfet_01v8", nfet), io.StringIO())


def test_check_without_the_playback_temperature_fails(pfet):
    with pytest.raises(CheckFailed, match="no extraction at 85 C"):
        check.figures_for("pfet_01v8", pfet)


def figure(fitted, direct, bound):
    return check.Figure("nfet_01v8", "figure", "", 1.0, fitted, direct, bound)


@pytest.mark.parametrize("ratio, met", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_current_bound(ratio, met):
    assert check.CURRENT_BOUND == 0.10
    assert figure(45e-6 * ratio, 45e-6, check.CURRENT_BOUND).met is met


@pytest.mark.parametrize("ratio, met", [(1.1999, True), (1.2001, False), (0.8001, True), (0.7999, False)])
def test_threshold_shift_bound(ratio, met):
    assert check.SHIFT_BOUND == 0.20
    assert figure(-0.06 * ratio, -0.06, check.SHIFT_BOUND).met is met


def test_halved_kappa_misses_the_shift_bound():
    assert not figure(-0.03, -0.06, check.SHIFT_BOUND).met
    assert not figure(-0.12, -0.06, check.SHIFT_BOUND).met


def test_judge_prints_bounds_and_fails_on_a_miss():
    stream = io.StringIO()
    with pytest.raises(CheckFailed, match="out of tolerance: \\+10.1 % against 10 %"):
        check.judge([figure(1.0, 1.0, 0.10), figure(1.101, 1.0, 0.10)], stream)
    lines = stream.getvalue().splitlines()
    assert lines[0].split() == ["device", "figure", "fitted", "direct", "error_%", "bound_%"]
    assert lines[1].split()[-2:] == ["+0.0", "10"]
    assert lines[2].endswith("out of tolerance")


def test_judge_of_nothing_fails():
    with pytest.raises(CheckFailed, match="no figure"):
        check.judge([], io.StringIO())


def test_zero_direct_value_fails():
    with pytest.raises(CheckFailed, match="zero"):
        figure(0.01, 0.0, check.SHIFT_BOUND).met


# command line, with the ngspice runs replaced by the synthetic sweeps

@pytest.fixture
def synthetic_runs(nfet, pfet, monkeypatch):
    asked = []

    def measure(devices, temps, *rest):
        asked.append((list(devices), list(temps)))
        sweeps = {"nfet_01v8": nfet, "pfet_01v8": pfet}
        return {device: [extraction for extraction in sweeps[device] if extraction.temp in temps]
                for device in devices}

    monkeypatch.setattr(devfit, "measure", measure)
    return asked


def test_devfit_command_writes_the_fit(synthetic_runs, tmp_path, capsys):
    out = tmp_path / "fit.json"
    assert main(["devfit", "--device", "pfet_01v8", "--device", "sky130_fd_pr__nfet_01v8", "--temps", "-40,25,125",
                 "--out", str(out)]) == 0
    assert synthetic_runs == [(["nfet_01v8", "pfet_01v8"], [-40.0, 25.0, 125.0])]
    fitted = json.loads(out.read_text())
    assert fitted["devices"]["pfet_01v8"]["mobility_exponent"] == pytest.approx(PFET["exponent"], rel=0.01)
    assert capsys.readouterr().out.splitlines()[0].startswith("device")


def test_check_command_passes_and_fails(synthetic_runs, monkeypatch, capsys):
    assert main(["check", "devfit", "--device", "nfet_01v8"]) == 0
    assert "within their bounds" in capsys.readouterr().out

    fit = devfit.fit

    def halved(extractions, reference=devfit.REFERENCE_C):
        right = fit(extractions, reference)
        return devfit.DeviceFit(right.kappa / 2, right.exponent, right.vt_reference, right.gm_reference, reference)

    monkeypatch.setattr(devfit, "fit", halved)
    assert main(["check", "devfit", "--device", "nfet_01v8"]) == 1
    assert "V_T change 25 to 125 C out of tolerance" in capsys.readouterr().err

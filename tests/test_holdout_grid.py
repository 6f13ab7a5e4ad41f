import re
from pathlib import Path

import pytest

from jeweller import kit as kits
from jeweller.liberty.read import read_values

ROOT = Path(__file__).resolve().parents[1]
LIBS = ROOT / "libs"
REFERENCE_BOUND_PCT = 10
HOLDOUT_CORNERS = ["tt_025C_1v80", "tt_100C_1v80"]
PREFIX = f"{kits.LIBRARY}__"


def kit_library(pdk, corner):
    return kits.find_kit(pdk).liberty_dir / f"{PREFIX}{corner}.lib"


def committed(corner):
    found = sorted((LIBS / corner).glob(f"{PREFIX}*.lib"))
    assert found, f"no committed library at {corner}"
    return found


def test_the_two_holdout_grids_differ(pdk):
    first, second = (read_values(kit_library(pdk, corner), f"{PREFIX}clkinv_8") for corner in HOLDOUT_CORNERS)
    key = ("Y", "A", "combinational", "negative_unate", "cell_rise")
    assert first[key][1][-1] != second[key][1][-1]


@pytest.mark.parametrize("corner", HOLDOUT_CORNERS)
def test_each_holdout_corner_keeps_its_own_kit_grid(pdk, corner):
    """Every committed table of a holdout corner holds the kit's own index of that corner, and so no index shared
    with the other 1.80 V corner (design review T2). A three-state output's loads are the kit's moved by the
    difference of the two first points, its own capacitance less the kit's."""
    for path in committed(corner):
        cell = path.stem
        kit_values = read_values(kit_library(pdk, corner), cell)
        for key, (slews, loads, _) in read_values(path, cell).items():
            kit_slews, kit_loads, _ = kit_values[key]
            assert holds(slews, kit_slews), (path, key)
            if cell.endswith("ebufn_2") and kit_loads:
                kit_loads = [load + loads[0] - kit_loads[0] for load in kit_loads]
            assert holds(loads, kit_loads), (path, key)


def holds(written, kit):
    return all(any(abs(value - point) <= 1e-6 * abs(point) for value in written) for point in kit)


def test_holds_needs_every_point():
    assert holds([0.01, 0.02, 0.05], [0.01, 0.05])
    assert not holds([0.01, 0.02], [0.01, 0.05])
    assert not holds([0.01, 0.0501], [0.01, 0.05])


def disable_medians(corner):
    text = (ROOT / "reports" / f"holdout_{corner}.txt").read_text()
    medians = {}
    for table in ("cell_rise", "cell_fall"):
        found = re.search(rf"^three_state_disable {table}: \d+ entries, median (-?[0-9.]+) %$", text, re.M)
        if found:
            medians[table] = float(found.group(1))
    return medians


@pytest.mark.parametrize("corner", HOLDOUT_CORNERS)
def test_holdout_reports_give_disable_medians(corner):
    assert sorted(disable_medians(corner)) == ["cell_fall", "cell_rise"]


@pytest.mark.xfail(strict=True, reason="a listed miss, signoff/pending method:disable-delay: the disable delay by "
                   "the driver's release lies further from the kit's than the reference bound")
@pytest.mark.parametrize("corner", HOLDOUT_CORNERS)
def test_disable_delays_lie_near_the_kit(corner):
    """The holdout medians of the disable delays lie within the reference bound for extracted netlists."""
    medians = disable_medians(corner)
    assert len(medians) == 2
    assert all(abs(median) <= REFERENCE_BOUND_PCT for median in medians.values())

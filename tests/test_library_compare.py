import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("library_compare", ROOT / "reports" / "library_compare.py")
compare_module = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compare_module)

TEXT = """/* generated */
library ("made_up") {
  cell ("inv") {
    leakage_power () {
      value : {low};
      when : "!A";
    }
    cell_leakage_power : {mean};
    pin ("Y") {
      timing () {
        cell_rise ("t_2x2") {
          values ( \\
            "0.0100000, {delay}", \\
            "0.0300000, 0.0400000" \\
          );
        }
      }
      internal_power () {
        rise_power ("p_2x2") {
          values ( \\
            "0.00100000, {energy}", \\
            "0.00300000, 0.00400000" \\
          );
        }
      }
    }
  }
}
"""


def text(low="0.0003146", mean="0.1", delay="0.0200000", energy="0.00200000"):
    return (TEXT.replace("{low}", low).replace("{mean}", mean).replace("{delay}", delay)
            .replace("{energy}", energy))


def test_only_leakage_moving_leaves_no_other_entry_changed():
    timing, energy, count, moved = compare_module.compare(text(), text(low="0.0000169", mean="0.09"))
    assert timing == [] and energy == 0.0 and count == 4
    assert sorted((first, second) for _, first, second in moved) == [([0.0003146], [0.0000169]), ([0.1], [0.09])]


def test_a_timing_entry_that_moves_is_named():
    timing, _, _, _ = compare_module.compare(text(), text(delay="0.0200001"))
    assert timing == ['library("made_up")#0/cell("inv")#0/pin("Y")#0/timing()#0/cell_rise("t_2x2")#0/values']


@pytest.mark.parametrize("share", [0.99e-4, 1.01e-4])
def test_an_energy_move_just_past_a_hundredth_of_a_percent_is_reported(share):
    _, energy, _, _ = compare_module.compare(text(), text(energy=f"{0.002 * (1 + share):.9f}"))
    assert (energy > compare_module.ENERGY_SHARE) == (share > 1e-4)


def test_a_garbled_library_fails():
    with pytest.raises(ValueError, match="ends inside a group"):
        compare_module.compare(text(), text().rsplit("}", 1)[0])

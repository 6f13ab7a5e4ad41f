import tomllib
from pathlib import Path

import pytest

from jeweller import kit as kits
from jeweller.char import CellJob
from jeweller.kit import KitError

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = ROOT / "signoff" / "jeweller.toml"
CELL = "sky130_fd_sc_hd__a221oi_1"


def configuration():
    """The configuration with the tables of its included limits file added, as signoff adds them."""
    found = tomllib.loads(CONFIGURATION.read_text())
    limits = tomllib.loads((ROOT / found["include"]).read_text())
    for key, value in limits.items():
        if isinstance(value, dict):
            found[key] = {**value, **found.get(key, {})}
    return found


def plain_entries(found):
    return {entry["name"]: entry for entry in found.get("cell", []) if entry.get("parasitics") == ""}


# the signoff configuration against the list

def test_the_configuration_simulates_each_cell_on_its_listed_source():
    found = configuration()
    assert found["library"]["parasitics"] == "c"
    listed = kits.read_sources()
    plain = sorted(cell for cell, source in listed.items() if source == "plain")
    assert sorted(plain_entries(found)) == plain
    assert all(source in kits.SOURCES for source in listed.values())


def test_a_plain_cell_without_its_entry_is_seen(tmp_path):
    path = tmp_path / "netlists.txt"
    path.write_text(f"{CELL} plain\n")
    plain = sorted(cell for cell, source in kits.read_sources(path).items() if source == "plain")
    assert plain != sorted(plain_entries(configuration()))


# the list

def test_a_cell_not_listed_is_extracted_and_an_override_wins(tmp_path):
    path = tmp_path / "netlists.txt"
    path.write_text(f"# a comment\n{CELL} plain\n")
    assert kits.sources([CELL, "sky130_fd_sc_hd__buf_1"], path=path) == {CELL: "plain",
                                                                          "sky130_fd_sc_hd__buf_1": "extracted"}
    assert kits.sources([CELL], "extracted", path) == {CELL: "extracted"}


@pytest.mark.parametrize("text, message", [
    (f"{CELL} layout\n", "is not a cell and one of"),
    (f"{CELL}\n", "is not a cell and one of"),
    (f"{CELL} plain\n{CELL} extracted\n", "named twice"),
])
def test_a_garbled_list_fails(tmp_path, text, message):
    path = tmp_path / "netlists.txt"
    path.write_text(text)
    with pytest.raises(KitError, match=message):
        kits.read_sources(path)


def test_a_missing_list_or_a_wrong_override_fails(tmp_path):
    with pytest.raises(KitError, match="cannot be read"):
        kits.read_sources(tmp_path / "absent.txt")
    with pytest.raises(KitError, match="is not one of"):
        kits.sources([CELL], "layout")


# the netlists

def test_a_cell_without_an_extracted_netlist_stops_with_the_command(pdk, tmp_path):
    with pytest.raises(KitError, match=f"make extracted CELLS={CELL} makes it"):
        kits.netlist(kits.find_kit(pdk), CELL, "extracted", tmp_path)


def test_the_extracted_netlist_has_device_areas_and_wiring_and_the_plain_one_has_neither(pdk):
    kit = kits.find_kit(pdk)
    extracted, extracted_ports = kits.netlist(kit, CELL, "extracted")
    plain, plain_ports = kits.netlist(kit, CELL, "plain")
    assert sorted(extracted_ports) == sorted(plain_ports)

    def devices(text):
        return [line.split() for line in text.splitlines() if line[:1].lower() == "x"]

    assert all(any(word.startswith("ad=") for word in device) for device in devices(extracted))
    assert not any(word.startswith("ad=") for device in devices(plain) for word in device)
    assert any(line.lower().startswith("cw") for line in extracted.splitlines())
    assert not any(line[:1].lower() == "c" for line in plain.splitlines())
    assert len(devices(extracted)) == len(devices(plain))


def test_the_index_is_kept_per_source(tmp_path):
    from jeweller import char

    job = CellJob(None, None, type("View", (), {"name": CELL})(), [], [], "x", "ss_n40C_1v28", "m", source="plain")
    assert char.index_path(tmp_path, job) == tmp_path / "ss_n40C_1v28" / "plain" / f"{CELL}.json"


# one grid point against the kit's table

def test_the_extracted_delay_lies_near_the_kit_and_the_plain_one_far_below(pdk, tmp_path):
    from jeweller import char, decks, spice, tables
    from jeweller.arcs import arcs_for
    from jeweller.corners import Corner
    from jeweller.liberty.read import read, read_values

    kit = kits.find_kit(pdk)
    corner = Corner("tt", 25.0, 1.8)
    library = kit.liberty_dir / f"{kits.LIBRARY}__tt_025C_1v80.lib"
    header, views = read(library, [CELL])
    arcs = arcs_for(views[CELL])
    number = [arc.key for arc in arcs].index("A1-Y/negative_unate/combinational")
    arc = arcs[number]
    slews, loads, rows = read_values(library, CELL)[("Y", "A1", "combinational", "negative_unate", "cell_fall")]
    slew, load, table = slews[3], loads[3], rows[3][3]

    delays = {}
    for source in kits.SOURCES:
        subckt, ports = kits.netlist(kit, CELL, source)
        job = char.CellJob(corner, header, views[CELL], arcs, ports, subckt, "tt_025C_1v80", str(kit.models),
                           source=source)
        points = [decks.Point(number, state, slew, load, 2 * char.window_for(job, arc, slew, load))
                  for state in arc.side_states]
        deck = decks.render(f"kit_point.{source}", views[CELL], ports, subckt, arcs, points, header, corner,
                            str(kit.models))
        values = spice.run(deck, tmp_path / "cache", tmp_path / "runs").values
        fall = tables.kinds_of(arc.edges)
        order = next(order for order, (delay, _) in fall.items() if delay == "cell_fall")
        delays[source] = max(values[position][f"delay_{order}"] for position in range(len(points))) / 1e-9

    assert abs(delays["extracted"] - table) <= 0.05 * table
    assert delays["plain"] < 0.9 * table

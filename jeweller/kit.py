import os
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from jeweller.corners import parse_name
from jeweller.liberty.read import read_header

KIT_NAME = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
MODELS = Path("libs.tech") / "combined" / "sky130.lib.spice"
WRONG_KIT = "nokit"

# Each cell's netlist source: its layout extracted by signoff's Magic run, committed under netlists/extracted, or the
# kit's plain SPICE netlist, for a cell without a layout. cells/netlists.txt names each cell's source.
ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "netlists" / "extracted"
SOURCE_LIST = ROOT / "cells" / "netlists.txt"
SOURCES = ("extracted", "plain")
DEFAULT_SOURCE = "extracted"
EXTRACT_COMMAND = "make extracted CELLS={cell}"
PROCESS_ORDER = {"ss": 0, "tt": 1, "ff": 2}

# the names carry hundredths of a volt and whole degrees
VOLTAGE_TOLERANCE = 0.005
TEMPERATURE_TOLERANCE = 0.5


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Place:
    """Where a cell library lies: its Liberty folder and the ending of its files, its plain SPICE netlist where it
    ships one, and the netlist whose subcircuits name its cells, below the kit's folder or, for a library beside
    the kit, below the folder that holds the kit."""
    short: str
    liberty: Path
    suffix: str
    netlist: Path | None
    cells: Path
    beside: bool = False


# hdll lies beside the kit, not under its libs.ref, and ships gzipped Liberty and no SPICE netlist
HD_NETLIST = Path("libs.ref") / LIBRARY / "spice" / f"{LIBRARY}.spice"
PLACES = {
    LIBRARY: Place("hd", Path("libs.ref") / LIBRARY / "lib", ".lib", HD_NETLIST, HD_NETLIST),
    "sky130_fd_sc_hdll": Place("hdll", Path("sky130_fd_sc_hdll") / "nldm", ".lib.gz", None,
                               Path("sky130_fd_sc_hdll") / "cdl" / "sky130_fd_sc_hdll.cdl", beside=True),
}
LIBERTY_DIR = PLACES[LIBRARY].liberty
NETLIST = HD_NETLIST


@dataclass(frozen=True)
class Kit:
    root: Path
    liberty_dir: Path
    netlist: Path
    models: Path
    library: str = LIBRARY

    def place(self, library=None):
        return place_of(self.root, library or self.library)


def place_of(root, library):
    """The folder of a library's Liberty below the kit folder root, the ending of its files, its plain netlist or
    none, and the netlist that names its cells."""
    found = PLACES[library]
    top = root.parent if found.beside else root
    return (top / found.liberty, found.suffix, None if found.netlist is None else top / found.netlist,
            top / found.cells)


def library_of(cell):
    """The library of a cell by its name's prefix; a bare name is an hd cell."""
    if "__" not in cell:
        return LIBRARY
    prefix = cell.split("__", 1)[0]
    if prefix not in PLACES:
        raise KitError(f"{cell} has no library prefix that the kit knows ({', '.join(PLACES)})")
    return prefix


def one_library(cells):
    """The library of a run's cells where the run compares or sweeps one library's cells."""
    libraries = sorted({library_of(cell_name(cell)) for cell in cells})
    if len(libraries) != 1:
        raise KitError(f"these cells are of {', '.join(libraries) or 'no library'}, where the run takes the cells of "
                       "one library")
    return libraries[0]


def short_name(library):
    return PLACES[library].short


def library_folder(out, library):
    """The folder of a library's corner folders below the output folder: out itself for hd, out/hdll for hdll."""
    return Path(out) if library == LIBRARY else Path(out) / short_name(library)


def place_name(library, corner):
    """A corner's name with the library's short name before it for a library other than hd, as the corner's folder
    below the output folder is named."""
    return corner if library == LIBRARY else f"{short_name(library)}/{corner}"


def bare_name(cell):
    """A cell's name without its library prefix, for tables."""
    return cell.split("__", 1)[-1]


class ShippedCorner(NamedTuple):
    name: str
    process: str
    voltage: float
    temperature: float
    path: Path


def find_kit(pdk=None):
    """The kit under PDK_ROOT, a folder or a name under PDK_ROOT. A library's own folder, such as
    $PDK_ROOT/sky130_fd_sc_hdll, gives the kit beside it with that library as its default."""
    if pdk is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("no kit given and PDK_ROOT is not set")
        root = Path(pdk_root) / KIT_NAME
    else:
        root = Path(pdk)

        # a bare name such as sky130A is looked up under PDK_ROOT
        pdk_root = os.environ.get("PDK_ROOT")
        if not root.exists() and len(root.parts) == 1 and pdk_root:
            root = Path(pdk_root) / root

    if root.name == WRONG_KIT:
        raise KitError(f"{root} is not a kit")
    if not root.is_dir():
        raise KitError(f"kit {root} does not exist")
    library = LIBRARY
    if root.name in PLACES:
        library = root.name
        root = root.parent / KIT_NAME

    liberty_dir, _, netlist, cells = place_of(root, library)
    kit = Kit(root=root, liberty_dir=liberty_dir, netlist=netlist or cells, models=root / MODELS, library=library)
    if not kit.liberty_dir.is_dir():
        raise KitError(f"kit {root} has no {library} Liberty folder {kit.liberty_dir}")
    for path in (kit.netlist, kit.models):
        if not path.is_file():
            raise KitError(f"kit {root} has no {path}")
    return kit


def shipped_corners(kit, library=None):
    library = library or kit.library
    liberty_dir, suffix, _, _ = kit.place(library)
    prefix = f"{library}__"
    rows = []
    for path in sorted(liberty_dir.glob(f"{prefix}*{suffix}")):
        name = path.name[len(prefix):-len(suffix)]
        if name.endswith("_ccsnoise"):
            continue
        try:
            corner = parse_name(name)
        except ValueError as error:
            raise KitError(f"{path}: {error}") from None
        try:
            header = read_header(path)
        except (OSError, ValueError) as error:
            raise KitError(f"{path}: the header cannot be read: {error}") from None

        if abs(header.voltage - corner.vdd) >= VOLTAGE_TOLERANCE:
            raise KitError(f"{path}: operating_conditions give {header.voltage:g} V, the name {corner.vdd:.2f} V")
        if abs(header.temperature - corner.temp) >= TEMPERATURE_TOLERANCE:
            raise KitError(f"{path}: operating_conditions give {header.temperature:g} C, the name {corner.temp:g} C")
        rows.append(ShippedCorner(name, corner.process, header.voltage, header.temperature, path))

    if not rows:
        raise KitError(f"kit {kit.root} ships no {library} Liberty in {liberty_dir}")
    return sorted(rows, key=lambda row: row.name)


def format_corner_table(rows):
    table = [("corner", "process", "vdd_V", "temp_C")]
    table += [(row.name, row.process, f"{row.voltage:.2f}", f"{row.temperature:g}") for row in rows]
    widths = [max(len(line[column]) for line in table) for column in range(4)]
    lines = []
    for line in table:
        cells = [line[0].ljust(widths[0]), line[1].ljust(widths[1]),
                 line[2].rjust(widths[2]), line[3].rjust(widths[3])]
        lines.append("  ".join(cells).rstrip())
    return "\n".join(lines)


def choose_template(kit, corner, override=None, library=None):
    return pick_template(shipped_corners(kit, library), corner, override)


def pick_template(rows, corner, override=None):
    if isinstance(corner, str):
        corner = parse_name(corner)
    by_name = {row.name: row for row in rows}

    if override is not None:
        if override not in by_name:
            raise KitError(f"template {override} is not a shipped corner; the kit ships {', '.join(sorted(by_name))}")
        return by_name[override]

    for row in rows:
        if (row.process == corner.process and abs(row.voltage - corner.vdd) < VOLTAGE_TOLERANCE
                and abs(row.temperature - corner.temp) < TEMPERATURE_TOLERANCE):
            return row

    if not rows:
        raise KitError(f"no shipped corner to serve as the template of {corner.name}")

    # rounding keeps 1.80 and 1.8000000001 equally near. Ties go to the lower supply and then to the slower process,
    # since a slower template's grid reaches longer transitions.
    def distance(row):
        return (round(abs(row.voltage - corner.vdd), 6), round(abs(row.temperature - 25.0), 6),
                round(row.voltage, 6), PROCESS_ORDER.get(row.process, len(PROCESS_ORDER)), row.name)

    return min(rows, key=distance)


def supply_range(rows):
    voltages = [row.voltage for row in rows]
    return min(voltages), max(voltages)


def cell_name(cell):
    return cell if "__" in cell else f"{LIBRARY}__{cell}"


def netlist_cells(kit, library=None):
    _, _, _, cells = kit.place(library)
    names = set()
    for line in cells.read_text(encoding="utf-8").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def absent_cells(kit, cells):
    """The cells that their library does not define. A cell of a library the kit does not know fails."""
    known = {}
    absent = []
    for cell in cells:
        library = library_of(cell_name(cell))
        if library not in known:
            known[library] = netlist_cells(kit, library)
        if cell_name(cell).lower() not in known[library]:
            absent.append(cell)
    return absent


def netlist_subckt(kit, cell):
    """The kit's plain SPICE subcircuit of the cell and its ports."""
    library = library_of(cell_name(cell))
    _, _, netlist, _ = kit.place(library)
    if netlist is None:
        raise KitError(f"{library} ships no SPICE netlist, so {cell_name(cell)} has no plain source")
    return subckt_of(netlist, cell)


def read_sources(path=SOURCE_LIST):
    """Each named cell's netlist source from the list, a cell and its source a line, # for comments."""
    found = {}
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise KitError(f"{path} cannot be read: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[1] not in SOURCES:
            raise KitError(f"{path} line {number}: {line.strip()!r} is not a cell and one of {', '.join(SOURCES)}")
        cell = cell_name(words[0])
        if cell in found:
            raise KitError(f"{path} line {number}: {cell} is named twice")
        found[cell] = words[1]
    return found


def sources(cells, override=None, path=SOURCE_LIST):
    """The netlist source of each cell: the override where one is given, else the list's, else extracted."""
    if override is not None and override not in SOURCES:
        raise KitError(f"netlist source {override!r} is not one of {', '.join(SOURCES)}")
    listed = read_sources(path)
    return {cell: override or listed.get(cell_name(cell), DEFAULT_SOURCE) for cell in cells}


def netlist(kit, cell, source, extracted=None):
    """The subcircuit of the cell from its source and its ports: the committed extraction of its layout, or the kit's
    plain netlist."""
    if source == "plain":
        return netlist_subckt(kit, cell)
    if source != "extracted":
        raise KitError(f"netlist source {source!r} is not one of {', '.join(SOURCES)}")
    name = cell_name(cell)
    path = Path(EXTRACTED if extracted is None else extracted) / f"{name}.spice"
    if not path.is_file():
        raise KitError(f"{name} has no extracted netlist {path}; {EXTRACT_COMMAND.format(cell=name)} makes it")
    return subckt_of(path, cell)


def subckt_of(path, cell):
    name = cell_name(cell)
    lines = Path(path).read_text(encoding="utf-8").splitlines()

    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            if start is not None:
                raise KitError(f"{path}: {name} is defined twice")
            start = number
    if start is None:
        raise KitError(f"{path}: no subcircuit {name}")

    end = None
    for number in range(start + 1, len(lines)):
        word = lines[number].split()[0].lower() if lines[number].split() else ""
        if word == ".subckt":
            break
        if word == ".ends":
            end = number
            break
    if end is None:
        raise KitError(f"{path}: subcircuit {name} has no .ends")

    # the port list may go on over continuation lines
    header = lines[start].split()[2:]
    for line in lines[start + 1:end]:
        if not line.startswith("+"):
            break
        header += line[1:].split()
    ports = [word for word in header if "=" not in word and word.lower() != "params:"]
    return "\n".join(lines[start:end + 1]) + "\n", ports

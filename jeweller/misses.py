import csv
from pathlib import Path

FIELDS = ["cell", "arc", "kind", "corner", "slew", "load", "table", "simulated", "error_pct"]
PREFIX = "arc:"

# An arc whose energy alone misses keeps its timing in the library, so its row takes a key of its own.
POWER_PREFIX = "power:"
ENERGY_KINDS = ("rise_power", "fall_power")

# A cell whose leakage misses at a corner keeps its timing and energy, and its row names the cell and corner alone.
LEAKAGE_PREFIX = "leakage:"
LEAKAGE_KIND = "leakage"
PREFIXES = (PREFIX, POWER_PREFIX, LEAKAGE_PREFIX)


class MissError(ValueError):
    pass


def read_misses(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise MissError(f"{path}: the header is {reader.fieldnames}, not {FIELDS}")
        rows = list(reader)
    for number, row in enumerate(rows, start=2):
        if any(row[name] in (None, "") for name in FIELDS):
            raise MissError(f"{path}:{number}: a field is empty")
        try:
            float(row["error_pct"])
        except ValueError:
            raise MissError(f"{path}:{number}: error_pct {row['error_pct']!r} is not a number") from None
    return rows


def rows_beside(library):
    """The rows of the misses.csv in a library's folder, or none when the folder has no misses.csv."""
    path = Path(library).parent / "misses.csv"
    return read_misses(path) if path.is_file() else []


def is_power(row):
    return row["kind"] in ENERGY_KINDS


def is_leakage(row):
    return row["kind"] == LEAKAGE_KIND


def key(row):
    if is_leakage(row):
        return f"{LEAKAGE_PREFIX}{row['cell']}/{row['corner']}"
    prefix = POWER_PREFIX if is_power(row) else PREFIX
    return f"{prefix}{row['cell']}/{row['corner']}/{row['arc']}"


def reason(name, error, row):
    if is_leakage(row):
        if row["table"] == "none":
            return f"{name}    leakage left out of the library: {row['arc']} reached no operating point"
        return (f"{name}    leakage left out of the library: {row['arc']} extrapolates to {row['table']} W from the "
                f"deck's first two settings and to {row['simulated']} W from its second and third, {error:.2f} % "
                "apart, past the bound")
    return (f"{name}    {'energy' if is_power(row) else 'arc'} left out of the library: {row['kind']} lies "
            f"{error:.2f} % {'of the supply energy ' if is_power(row) else ''}from its direct run, past the "
            f"bound, at slew {row['slew']}, load {row['load']}")


def wanted_rows(folders):
    """One pending row per missed arc, with its largest measured error."""
    worst = {}
    for folder in folders:
        path = Path(folder) / "misses.csv"
        if not path.is_file():
            raise MissError(f"{path} does not exist, so the corner's misses are unknown")
        for row in read_misses(path):
            error = float(row["error_pct"])
            if key(row) not in worst or error > worst[key(row)][0]:
                worst[key(row)] = (error, row)
    return {name: reason(name, error, row) for name, (error, row) in sorted(worst.items())}


def listed_keys(pending_text):
    return {line.split()[0] for line in pending_text.splitlines()
            if line.strip() and not line.startswith("#") and line.split()[0].startswith(PREFIXES)}


def built_prefixes(folders):
    return {f"{prefix}{path.stem}/{Path(folder).name}{'' if prefix == LEAKAGE_PREFIX else '/'}" for folder in folders
            for path in Path(folder).glob("*.lib") for prefix in PREFIXES}


def compare(folders, pending_text):
    """Missed arcs with no pending row, and arc rows of the cells built in these folders that no miss stands under."""
    wanted = wanted_rows(folders)
    listed = listed_keys(pending_text)
    built = built_prefixes(folders)
    missing = [wanted[name] for name in sorted(set(wanted) - listed)]
    stale = sorted(name for name in listed - set(wanted) if any(name.startswith(prefix) for prefix in built))
    return missing, stale

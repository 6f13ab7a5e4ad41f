import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# energy entries may move by this share of themselves, and timing entries not at all
ENERGY_SHARE = 1e-4

_GROUP = re.compile(r"^\s*(\w+)\s*\(([^)]*)\)\s*\{\s*$")
_ATTRIBUTE = re.compile(r"^\s*(\w+)\s*:\s*(.*?);?\s*$")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def entries(text):
    """Every attribute and complex attribute of a Liberty text, keyed by its path of groups, each group named with
    its argument and its place among the groups of that name and argument under the same parent."""
    found = {}
    path = []
    counts = [{}]
    pending = None
    for line in text.splitlines():
        if line.lstrip().startswith("/*"):
            continue
        if pending is not None:
            pending[1].append(line)
            if line.rstrip().endswith(");"):
                found[tuple(path) + (pending[0],)] = " ".join(pending[1])
                pending = None
            continue
        group = _GROUP.match(line)
        if group:
            name = f"{group[1]}({group[2].strip()})"
            place = counts[-1].get(name, 0)
            counts[-1][name] = place + 1
            path.append(f"{name}#{place}")
            counts.append({})
            continue
        if line.strip() == "}":
            path.pop()
            counts.pop()
            continue
        complex_attribute = re.match(r"^\s*(\w+)\s*\((.*)$", line)
        if complex_attribute and not line.rstrip().endswith(");"):
            pending = (complex_attribute[1], [complex_attribute[2]])
            continue
        if complex_attribute:
            found[tuple(path) + (complex_attribute[1],)] = complex_attribute[2]
            continue
        attribute = _ATTRIBUTE.match(line)
        if attribute:
            found[tuple(path) + (attribute[1],)] = attribute[2]
    if path or pending is not None:
        raise ValueError("the text ends inside a group")
    return found


def numbers(text):
    return [float(value) for value in _NUMBER.findall(text)]


def is_leakage(key):
    return any(part.startswith("leakage_power(") for part in key) or key[-1] == "cell_leakage_power"


def is_energy(key):
    return any(part.startswith("internal_power(") for part in key) and key[-1] == "values"


def compare(old, new):
    """The timing entries that differ, the largest relative move of an energy entry and the leakage values that
    moved, between two texts of one library."""
    before, after = entries(old), entries(new)
    kept = {key for key in before if not is_leakage(key)}
    if kept != {key for key in after if not is_leakage(key)}:
        raise ValueError("the libraries differ in their attributes outside the leakage groups")
    timing = []
    energy = 0.0
    count = 0
    for key in sorted(kept):
        if is_energy(key):
            first, second = numbers(before[key]), numbers(after[key])
            if len(first) != len(second):
                raise ValueError(f"{'/'.join(key)} changed its size")
            for one, other in zip(first, second):
                count += 1
                if one != other:
                    energy = max(energy, abs(other - one) / abs(one) if one else float("inf"))
        elif before[key] != after[key]:
            timing.append("/".join(key))
    leakage = [key for key in sorted(set(before) | set(after))
               if is_leakage(key) and key[-1] in ("value", "cell_leakage_power")]
    moved = [(key, numbers(before.get(key, "")), numbers(after.get(key, ""))) for key in leakage]
    return timing, energy, count, moved


def main(arguments=None):
    parser = argparse.ArgumentParser(description="compares the committed libraries with those of a revision")
    parser.add_argument("revision")
    parser.add_argument("folders", nargs="+")
    options = parser.parse_args(arguments)
    rows = [("corner", "files", "other_entries_changed", "energy_entries", "largest_energy_move_%",
             "leakage_values", "moved", "largest_ratio")]
    failed = False
    for folder in options.folders:
        libraries = sorted(Path(folder).glob("*.lib"))
        changed = []
        energy = 0.0
        energies = 0
        values = moved = 0
        ratio = 1.0
        for path in libraries:
            relative = path.resolve().relative_to(ROOT)
            old = subprocess.run(["git", "show", f"{options.revision}:{relative}"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout
            timing, largest, count, leakage = compare(old, path.read_text())
            changed += [f"{path.name}: {key}" for key in timing]
            energy = max(energy, largest)
            energies += count
            for _, first, second in leakage:
                values += 1
                if first != second:
                    moved += 1
                    if first and second and first[0] and second[0]:
                        ratio = max(ratio, first[0] / second[0], second[0] / first[0])
        failed = failed or bool(changed) or energy > ENERGY_SHARE
        rows.append((Path(folder).name, str(len(libraries)), str(len(changed)), str(energies),
                     f"{energy * 100:.2g}", str(values), str(moved), f"{ratio:.3g}"))
        for line in changed[:5]:
            print(f"  changed: {line}", file=sys.stderr)
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

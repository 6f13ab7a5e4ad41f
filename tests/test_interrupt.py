import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from jeweller import kit as kits

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__a221oi_1"
CORNER = "tt_025C_1v80"

# a safety stop for a run that hangs, far above the seconds these runs take
TIMEOUT = 300


@pytest.fixture
def level_one_kit(tmp_path, pdk):
    """The real kit's Liberty and netlist beside the made-up level 1 models, so that a char process runs fast."""
    real = kits.find_kit(pdk)
    root = tmp_path / "kit"
    for link, target in ((root / kits.LIBERTY_DIR, real.liberty_dir), (root / kits.NETLIST, real.netlist)):
        link.parent.mkdir(parents=True, exist_ok=True)
        link.symlink_to(target)
    models = root / kits.MODELS
    models.parent.mkdir(parents=True)
    models.write_text((CASES / "char_models.spice").read_text())
    return root


def start(kit, tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text(f"{CELL}\n")
    command = [sys.executable, "-m", "jeweller.cli", "char", "--pdk", str(kit), "--cells", str(cells),
               "--corner", CORNER, "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build"), "--jobs", "1"]
    return subprocess.Popen(command, cwd=ROOT, stderr=subprocess.PIPE, text=True, start_new_session=True,
                            preexec_fn=default_interrupt)


def default_interrupt():
    """A shell without job control starts its background commands with SIGINT ignored, and Python then keeps it
    ignored. The test restores the default, so that it sends its interrupt to a process that a terminal would
    have started."""
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def ngspice_under(folder):
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().split(b"\0")[0].decode()
            cwd = os.readlink(entry / "cwd")
        except OSError:
            continue
        if Path(command).name == "ngspice" and cwd.startswith(str(folder)):
            found.append(int(entry.name))
    return found


def read_until_first_deck(process):
    lines = []
    for line in process.stderr:
        lines.append(line)
        if ", deck 1 of " in line:
            return lines
    raise AssertionError("char ended before its first deck: " + "".join(lines))


@pytest.mark.parametrize("target", ["group", "process"])
def test_interrupt_ends_the_runs_and_a_rerun_resumes(level_one_kit, tmp_path, target):
    earlier = tmp_path / "out" / CORNER
    earlier.mkdir(parents=True)
    (earlier / "report.txt").write_text("an earlier report\n")

    # the first round of a221oi_1 holds three decks, so with one worker two wait in the queue
    process = start(level_one_kit, tmp_path)
    read_until_first_deck(process)
    if target == "group":
        os.killpg(process.pid, signal.SIGINT)
    else:
        os.kill(process.pid, signal.SIGINT)
    _, rest = process.communicate(timeout=TIMEOUT)

    assert process.returncode == 130, rest
    lines = [line for line in rest.splitlines() if not line.startswith("char: ") or ", deck " not in line]
    assert len(lines) == 1, rest
    assert re.match(r"^jeweller char: interrupted; \d+ running ngspice processes ended, finished decks stay in "
                    r"\S+/build/cache for a rerun, and earlier output is left as it was$", lines[0]), lines[0]
    assert ngspice_under(tmp_path / "build") == []
    assert (earlier / "report.txt").read_text() == "an earlier report\n"
    assert sorted(path.name for path in earlier.parent.iterdir()) == [CORNER]
    cached = list((tmp_path / "build" / "cache").rglob("*.json"))
    assert cached

    # the rerun is the same for both targets, so it is run once
    if target == "process":
        return
    process = start(level_one_kit, tmp_path)
    _, rest = process.communicate(timeout=TIMEOUT)
    assert process.returncode == 0, rest
    report = (earlier / "report.txt").read_text()
    served = int(re.search(r"(\d+) points from the cache", report).group(1))
    assert served >= 100
    assert (earlier / f"{CELL}.lib").is_file()

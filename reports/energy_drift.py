import argparse
import os
import subprocess
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

from jeweller import char, corners, decks, kit as kits
from jeweller.arcs import arcs_for
from jeweller.liberty import read

# The probe's long window. The first run keeps the point's own time step, so it is the deck char runs with a longer
# stop time. The second reaches microseconds with a coarse step, which no char deck takes, to show where the drift
# ends.
WINDOW = 40e-9
LONG_WINDOW = 100e-6
LONG_STEP = 2e-9

CASES = [
    ("sky130_fd_sc_hd__a221oi_1", "tt_025C_1v80", "A1-Y/negative_unate/combinational", 0, 1, 0),
    ("sky130_fd_sc_hd__a221oi_1", "tt_n40C_1v30", "A1-Y/negative_unate/combinational", 0, 1, 0),
    ("sky130_fd_sc_hd__fa_1", "tt_025C_1v80", "A-COUT/positive_unate/combinational", 0, 1, 0),
    ("sky130_fd_sc_hd__mux2i_2", "tt_n40C_1v30", "A0-Y/negative_unate/combinational", 0, 1, 0),
    ("sky130_fd_sc_hd__o2bb2a_1", "tt_025C_1v80", "B1-X/positive_unate/combinational", 0, 3, 3),
]


def job_of(cell, corner_name):
    kit = kits.find_kit(None)
    corner = corners.parse_name(corner_name)
    template = kits.choose_template(kit, corner)
    header, views = read.read(template.path, [cell])
    subckt, ports = kits.netlist(kit, cell, kits.sources([cell])[cell])
    view = views[cell]
    return char.CellJob(corner, header, view, arcs_for(view), ports, subckt, template.name, str(kit.models))


def powers(job, point, window, step, folder):
    """Time and supply power of each edge of one point over a window, the deck's own text with its stop time and, for
    a step, its maximum step replaced."""
    longer = decks.Point(point.arc, point.state, point.slew, point.load, window)
    deck = decks.render("drift", job.view, job.ports, job.subckt, job.arcs, [longer], job.header, job.corner,
                        job.models)
    lines = []
    edges = 0
    for line in deck.text.splitlines():
        if line.startswith("tran ") and step:
            words = line.split()
            line = f"tran {words[1]} {words[2]} 0 {step:g}"
        lines.append(line)
        if line.startswith("let drawn"):
            edges += 1
            lines.append(f"wrdata {folder}/edge{edges}.txt drawn")
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, check=True)
    found = []
    for number in range(1, edges + 1):
        data = numpy.loadtxt(folder / f"edge{number}.txt")
        found.append((data[:, 0], data[:, 1]))
    return found


def left_after(time, power, level, start, stop):
    """The energy above the level from start to stop, by the trapezoid rule on the written points."""
    inside = (time >= start) & (time <= stop)
    time, power = time[inside], power[inside] - level
    return float(numpy.sum(numpy.diff(time) * (power[1:] + power[:-1]) / 2))


def probe(case):
    cell, corner_name, key, state, slew_at, load_at = case
    job = job_of(cell, corner_name)
    number = [arc.key for arc in job.arcs].index(key)
    arc = job.arcs[number]
    slews, loads = char.template_index(job.view, arc)
    slew, load = slews[slew_at], loads[load_at]
    side = arc.side_states[state]
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        point = decks.Point(number, side, slew, load, char.first_window(job, arc, slew, load))
        with ProcessPoolExecutor(1) as executor:
            char.measure(executor, folder / "runs", folder / "cache", [(job, [point])])
        window = job.windows[(number, slew, load, side)]
        sample = job.samples[number][(slew, load, side)]
        tails = char.energy_tails(job, arc, decks.Point(number, side, slew, load, window), sample)
        (folder / "fine").mkdir()
        (folder / "coarse").mkdir()
        fine = powers(job, point, WINDOW, None, folder / "fine")
        coarse = powers(job, point, LONG_WINDOW, LONG_STEP, folder / "coarse")
    rows = []
    for position, (order, other, edge) in enumerate((("first", "second", arc.edges[0]),
                                                     ("second", "first", arc.edges[1]))):
        level = sample[f"static_{other}"]
        stop = decks.START + window
        rows.append((cell, corner_name, arc.related_pin + "-" + arc.output, edge, slew, load, window,
                     sample[f"energy_{order}"], tails[position],
                     left_after(*fine[position], level, stop, fine[position][0][-1]),
                     left_after(*coarse[position], level, stop, coarse[position][0][-1])))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args()
    with ProcessPoolExecutor(max_workers=arguments.jobs) as executor:
        found = [row for rows in executor.map(probe, CASES) for row in rows]
    print("energy of an output edge past char's window, from the supplies above the new state's leakage, in fJ; to "
          f"{WINDOW * 1e9:g} ns with the point's own step, and to {LONG_WINDOW * 1e6:g} us with a "
          f"{LONG_STEP * 1e9:g} ns step; the tail at char's window as char judges it")
    print(f"{'cell':<26} {'corner':<13} {'arc':<7} {'edge':<5} {'slew':>9} {'load':>9} {'window_ns':>9} "
          f"{'supply_fJ':>9} {'bound_fJ':>8} {'efold_fJ':>8} {'tail':<10} {'to_40ns':>8} {'to_100us':>8}")
    for cell, corner_name, name, edge, slew, load, window, supply, tail, fine, coarse in found:
        verdict = "negligible" if tail.negligible else "drift" if tail.drift else "open"
        print(f"{cell:<26} {corner_name:<13} {name:<7} {edge:<5} {slew:>9.5g} {load:>9.5g} {window * 1e9:>9.3f} "
              f"{supply * 1e15:>9.3f} {tail.bound * 1e15:>8.3f} {tail.per_efold * 1e15:>8.3f} {verdict:<10} "
              f"{fine * 1e15:>8.3f} {coarse * 1e15:>8.3f}")


if __name__ == "__main__":
    main()

import argparse
import os
from concurrent.futures import ProcessPoolExecutor

from jeweller import corners, decks, kit as kits, spice
from jeweller.arcs import arcs_for
from jeweller.liberty import read

TEMPS = (-40.0, 25.0, 85.0, 125.0)
WINDOW = 40e-9


def middle_point(view, arc):
    table = next(t for t in view.pins[arc.output].timings if t.related_pin == arc.related_pin).tables["cell_rise"]
    return table.index_1[len(table.index_1) // 2], table.index_2[len(table.index_2) // 2]


def run_corner(cell, vdd, temp, build):
    kit = kits.find_kit(None)
    corner = corners.Corner("tt", temp, vdd)
    template = kits.choose_template(kit, corner)
    header, views = read.read(template.path, [cell])
    view = views[cell]
    subckt, ports = kits.netlist(kit, cell, kits.sources([cell])[cell])
    arcs = arcs_for(view)
    points = []
    for number, arc in enumerate(arcs):
        slew, load = middle_point(view, arc)
        points += [decks.Point(number, state, slew, load, WINDOW) for state in arc.side_states]
    deck = decks.render_arcs(f"order.{cell}.{corner.name}", view, ports, subckt, arcs, points, header, corner,
                             str(kit.models))
    result = spice.run(deck, os.path.join(build, "cache"), os.path.join(build, "runs"))
    if result.failed:
        raise RuntimeError(f"{deck.name}: {deck.describe(result.failed[0])} failed")
    rows = {}
    for number, point in enumerate(points):
        arc = arcs[point.arc]
        sample = result.values[number]
        for order, edge in zip(("first", "second"), arc.edges):
            key = (arc.related_pin, arc.output, edge)
            rows[key] = max(rows.get(key, 0.0), sample[f"delay_{order}"])
    return template.name, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", required=True)
    parser.add_argument("--vdd", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args()
    cells = arguments.cells.split(",")
    supplies = corners.parse_list(arguments.vdd, "supply")

    jobs = [(cell, vdd, temp) for cell in cells for vdd in supplies for temp in TEMPS]
    with ProcessPoolExecutor(max_workers=arguments.jobs) as executor:
        results = dict(zip(jobs, executor.map(run_corner, *zip(*jobs), [arguments.build] * len(jobs))))

    sources = kits.sources(cells)
    print("worst delay over side states at the template's middle slew and load, in ps, on the "
          f"{' and '.join(sorted(set(sources.values())))} netlists")
    print(f"{'cell':<28} {'vdd':>5} {'arc':<10} {'edge':<5} " + " ".join(f"{t:>8g}C" for t in TEMPS) + "  slowest")
    for cell in cells:
        for vdd in supplies:
            keys = results[(cell, vdd, TEMPS[0])][1]
            for key in keys:
                delays = [results[(cell, vdd, temp)][1][key] * 1e12 for temp in TEMPS]
                slowest = TEMPS[delays.index(max(delays))]
                arc = f"{key[0]}-{key[1]}"
                print(f"{cell:<28} {vdd:>5.2f} {arc:<10} {key[2]:<5} " + " ".join(f"{d:>9.1f}" for d in delays)
                      + f"  {slowest:g}C")


if __name__ == "__main__":
    main()

# Kit rule measurements

import argparse
import math
import os
import sys

import klayout.db as db

# GDS layer and datatype of each drawn layer, as the kit's KLayout layer properties give them
LAYERS = {
    "Activ.drawing": (1, 0),
    "Cont.drawing": (6, 0),
    "nSD.block": (7, 21),
    "pSD.drawing": (14, 0),
    "NWell.drawing": (31, 0),
    "PWell.block": (46, 21),
    "Metal1.drawing": (8, 0),
    "Metal2.drawing": (10, 0),
    "Metal3.drawing": (30, 0),
    "Metal4.drawing": (50, 0),
    "Metal5.drawing": (67, 0),
    "TopMetal2.drawing": (134, 0),
}

TIE_REACH = 20.0
LOCATIONS_SHOWN = 5
DISC_VERTICES = 360

# Rule name, layer, width above, parallel run above, least space (um)
# TopMetal2 under IND is checked too, though the kit's deck leaves it out of TM2.bR.
SPACING_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    ("M2.f", "Metal2", 10.0, 10.0, 0.60),
    ("M3.f", "Metal3", 10.0, 10.0, 0.60),
    ("M4.f", "Metal4", 10.0, 10.0, 0.60),
    ("M5.f", "Metal5", 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


def load_top(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no such file: {path}")
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise LayoutError(f"cannot open {path}: {error}")
    if header != GDS_HEADER:
        raise LayoutError(f"{path} is not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}), name one with --top")
        top = tops[0]
    return layout, top


def read_region(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(top.shapes(index))
    region.merge()
    return region


def um(value, dbu):
    return f"{value * dbu:.3f}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)}) um"


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def result_line(rule, passed, text):
    verdict = "pass" if passed else "fail"
    print(f"result {rule}: {verdict}, {text}", flush=True)


def disc(radius):
    # Put the vertices on the circle so that the reach stays within the true distance
    points = []
    for step in range(DISC_VERTICES):
        angle = 2.0 * math.pi * step / DISC_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond_reach(nplus, ties, distance):
    if distance <= 0:
        return nplus - ties
    reach = ties.minkowski_sum(disc(distance))
    reach.merge()
    return nplus - reach


def farthest_distance(nplus, ties, limit, within_limit):
    # Bracket the farthest N+ point
    if within_limit:
        low, high = 0, limit
    else:
        span = nplus.bbox() + ties.bbox()
        low = limit
        high = math.ceil(math.hypot(span.width(), span.height())) + 1
        while not beyond_reach(nplus, ties, high).is_empty():
            low, high = high, 2 * high

    # Bisect on the reach radius down to one database unit
    while high - low > 1:
        middle = (low + high) // 2
        if beyond_reach(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high, beyond_reach(nplus, ties, low)


def check_latchup(layout, top):
    # Derive N+ area and substrate tie
    # The derivation follows the kit's deck. N+ active is Activ not under pSD or nSD.block,
    # and a substrate tie is Activ under pSD. Both count only in the p-substrate, which is
    # outside NWell and outside PWell.block. A tie must also carry a contact (Cont
    # overlapping its area), which the kit's deck does not ask. The kit's 1 nm ring on
    # DigiSub edges is left out.
    dbu = layout.dbu
    rule = "LU.b"
    print(f"{rule}: deriving N+ active and substrate ties", flush=True)
    activ = read_region(layout, top, "Activ.drawing")
    psd = read_region(layout, top, "pSD.drawing")
    nsd_block = read_region(layout, top, "nSD.block")
    nwell = read_region(layout, top, "NWell.drawing")
    pwell_block = read_region(layout, top, "PWell.block")
    contact = read_region(layout, top, "Cont.drawing")

    outside_well = nwell + pwell_block
    nplus = activ - psd - nsd_block - outside_well
    ptap = (activ & psd) - outside_well
    ties = ptap.overlapping(contact & ptap)
    print(f"{rule}: {plural(nplus.count(), 'N+ area')} outside a well, "
          f"{plural(ties.count(), 'contacted substrate tie')}", flush=True)

    limit = round(TIE_REACH / dbu)
    if nplus.is_empty():
        result_line(rule, True, "nothing to measure, no N+ active outside NWell and PWell.block")
        return True

    # Flag every N+ area without a tie
    if ties.is_empty():
        result_line(rule, False, f"{plural(nplus.count(), 'violation')}, no contacted substrate tie "
                    f"in the layout (limit {TIE_REACH:.3f} um)")
        for polygon in list(nplus.each())[:LOCATIONS_SHOWN]:
            print(f"  N+ area at {box_text(polygon.bbox(), dbu)}")
        return False

    # Measure the part of N+ beyond reach
    print(f"{rule}: measuring the distance of N+ from the nearest tie", flush=True)
    uncovered = beyond_reach(nplus, ties, limit)
    violating = nplus.overlapping(uncovered)
    passed = uncovered.is_empty()
    worst, worst_area = farthest_distance(nplus, ties, limit, passed)
    result_line(rule, passed, f"{plural(violating.count(), 'violation')}, largest N+ distance "
                f"from a tie {um(worst, dbu)} um (limit {TIE_REACH:.3f} um)")
    center = next(worst_area.each()).bbox().center()
    print(f"  farthest N+ point near ({um(center.x, dbu)}, {um(center.y, dbu)}) um")
    for polygon in list(uncovered.each())[:LOCATIONS_SHOWN]:
        print(f"  N+ beyond {TIE_REACH:.0f} um at {box_text(polygon.bbox(), dbu)}")
    return passed


def facing_run(segment, edge):
    # Project the segment onto the facing edge and return the run and the box it spans
    length = edge.length()
    if length == 0:
        return 0.0, None
    direction_x = (edge.p2.x - edge.p1.x) / length
    direction_y = (edge.p2.y - edge.p1.y) / length
    first, second = [(point.x - edge.p1.x) * direction_x + (point.y - edge.p1.y) * direction_y
                     for point in (segment.p1, segment.p2)]
    start = max(min(first, second), 0.0)
    end = min(max(first, second), length)
    if end <= start or first == second:
        return 0.0, None

    box = db.Box()
    for position in (start, end):
        box += db.Point(round(edge.p1.x + position * direction_x), round(edge.p1.y + position * direction_y))
        fraction = (position - first) / (second - first)
        box += db.Point(round(segment.p1.x + fraction * (segment.p2.x - segment.p1.x)),
                        round(segment.p1.y + fraction * (segment.p2.y - segment.p1.y)))
    return end - start, box


def wide_run(pair, wide_edges):
    # Take the longest run that a wide part's own edge has along the facing edge
    longest = 0.0
    location = None
    for edge, facing in ((pair.first, pair.second), (pair.second, pair.first)):
        for segment in (db.Edges([edge]) & wide_edges).each():
            run, box = facing_run(segment, facing)
            if run > longest:
                longest, location = run, box
    return longest, location


def check_spacing(layout, top, rule, layer, width, run, space):
    dbu = layout.dbu
    metal = read_region(layout, top, f"{layer}.drawing")
    condition = f"beside {layer} wider than {width:g} um over a run above {run:g} um"

    # Keep the metal wider than the width limit
    half_width = round(width / 2 / dbu)
    wide = metal.sized(-half_width).sized(half_width) & metal
    print(f"{rule}: {plural(metal.count(), 'shape')} on {layer}, "
          f"{plural(wide.count(), 'wide part')}", flush=True)
    if wide.is_empty():
        result_line(rule, True, f"nothing to measure, no {layer} wider than {width:g} um")
        return True

    # Find spaces beside wide metal over the run
    # The space check runs on all of the metal and keeps the pairs in which a wide part
    # faces its neighbour over the run. A separation check of the metal against its own
    # wide part misses two wide lines side by side, since each line's coincident edge
    # shields the other.
    limit = round(space / dbu)
    window = 2 * limit
    run_limit = round(run / dbu)
    wide_edges = wide.edges()
    pairs = metal.space_check(window, False, db.Metrics.Projection, None, run_limit + 1, None)
    found = []
    for pair in pairs.each():
        run_length, location = wide_run(pair, wide_edges)
        if run_length > run_limit:
            found.append((pair.distance(), location))
    if not found:
        result_line(rule, True, f"0 violations, no space under {um(window, dbu)} um {condition} "
                    f"(limit {space:.3f} um)")
        return True

    smallest = min(distance for distance, _ in found)
    violations = sorted(((distance, location) for distance, location in found if distance < limit),
                        key=lambda item: (item[0], item[1].left, item[1].bottom))
    passed = not violations
    result_line(rule, passed, f"{plural(len(violations), 'violation')}, smallest space "
                f"{um(smallest, dbu)} um {condition} (limit {space:.3f} um)")
    for distance, location in violations[:LOCATIONS_SHOWN]:
        print(f"  space {um(distance, dbu)} um at {box_text(location, dbu)}")
    return passed


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS layout.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--top", help="top cell name, needed when the file has several")
    arguments = parser.parse_args()

    try:
        print(f"reading {arguments.layout}", flush=True)
        layout, top = load_top(arguments.layout, arguments.top)
        print(f"flattening top cell {top.name} (database unit {layout.dbu:g} um)", flush=True)
        top.flatten(True)

        outcomes = [check_latchup(layout, top)]
        for rule, layer, width, run, space in SPACING_RULES:
            outcomes.append(check_spacing(layout, top, rule, layer, width, run, space))
    except LayoutError as error:
        print(f"error: {error}", flush=True)
        return 2
    except Exception as error:
        # Exit 2 on any other failure so that it never reads as a violation
        print(f"error: measurement stopped: {type(error).__name__}: {error}", flush=True)
        return 2

    failed = outcomes.count(False)
    print(f"kit rules: {len(outcomes)} measured, {failed} violated", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

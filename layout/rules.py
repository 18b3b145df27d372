#!/usr/bin/env python3
"""Latch-up and wide-line spacing margins"""
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
import klayout.db as kdb

# GDS layer and datatype of each drawing layer, from the layer table in section 2 of
# IHP SG13G2 Open Source Layout Rules (Rev. 0.4)
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b, section 7.2.2 of the same document
TIE_DISTANCE = 20.0

# Wide-line spacing: rule, layer, line wider than, parallel run above, space (um).
# M1.e and M1.f are in section 5.16, Mn.e and Mn.f in section 5.17 and TM2.bR in section 5.25.
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# Spaces are searched this far beyond each rule
REACH = 2.0

# LU.b distances are resolved to this tolerance (um)
TOLERANCE = 0.0005


class RulesError(Exception):
    pass


@dataclass
class Result:
    rule: str
    limit: float
    margin: float | None = None
    at_least: bool = False
    place: tuple | None = None
    detail: str = ""
    failed: bool = False

    def line(self):
        status = "FAIL" if self.failed else "met"
        if self.margin is None:
            margin = "none"
        else:
            margin = (">=" if self.at_least else "") + f"{self.margin:.3f} um"
        place = f"at ({self.place[0]:.3f}, {self.place[1]:.3f}) " if self.place else ""
        return f"{self.rule:<6} {status:<4} margin {margin:<11} limit {self.limit:g} um  {place}{self.detail}"


def say(text):
    print(f"rules: {text}", flush=True)


def to_dbu(value, dbu):
    return round(value / dbu)


# Layout access

def open_layout(path, top_name):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RulesError(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RulesError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RulesError(f"{path} has {len(tops)} top cells ({names}), choose one with --top")
        top = tops[0]
    return layout, top


def layer_region(layout, top, name):
    """Flattened and merged shapes of a layer, or None where the file has none"""
    index = layout.find_layer(kdb.LayerInfo(*LAYERS[name]))
    if index is None or index < 0:
        return None
    region = kdb.Region(top.begin_shapes_rec(index)).merged()
    return None if region.is_empty() else region


# Distance from points to tie edges

def edge_arrays(edges, dbu):
    starts, ends = [], []
    for edge in edges.each():
        starts.append((edge.p1.x * dbu, edge.p1.y * dbu))
        ends.append((edge.p2.x * dbu, edge.p2.y * dbu))
    return np.array(starts, dtype=float).reshape(-1, 2), np.array(ends, dtype=float).reshape(-1, 2)


def nearest(points, starts, ends):
    """Distance from each point to the closest segment"""
    span = ends - starts
    length2 = np.maximum((span * span).sum(axis=1), 1e-18)
    result = np.empty(len(points))
    chunk = max(1, 2_000_000 // max(1, len(starts)))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk]
        offset = block[:, None, :] - starts[None, :, :]
        t = np.clip((offset * span[None]).sum(axis=2) / length2[None], 0.0, 1.0)
        gap = offset - t[..., None] * span[None]
        result[first:first + chunk] = np.sqrt((gap * gap).sum(axis=2)).min(axis=1)
    return result


# Trapezoid cells

def trapezoid_frame(trapezoid, dbu):
    """Bottom and top y with the x range at each, in um"""
    points = [(point.x * dbu, point.y * dbu) for point in trapezoid.each_point()]
    bottom = min(y for _, y in points)
    top = max(y for _, y in points)
    low = [x for x, y in points if y == bottom]
    high = [x for x, y in points if y == top]
    return np.array([min(low), max(low), bottom, min(high), max(high), top])


def cell_point(frame, u, v):
    """Map cell coordinates (u, v) in [0, 1] onto the trapezoid"""
    left = frame[0] + v * (frame[3] - frame[0])
    right = frame[1] + v * (frame[4] - frame[1])
    x = left + u * (right - left)
    y = frame[2] + v * (frame[5] - frame[2])
    return np.stack([x, y], axis=-1)


def farthest_in_trapezoid(frame, starts, ends, best, best_point):
    """Branch and bound on the largest distance to a tie over one trapezoid"""
    u0 = np.array([0.0])
    u1 = np.array([1.0])
    v0 = np.array([0.0])
    v1 = np.array([1.0])

    while len(u0):
        centre = cell_point(frame, (u0 + u1) / 2, (v0 + v1) / 2)
        corners = [cell_point(frame, u, v) for u, v in ((u0, v0), (u1, v0), (u0, v1), (u1, v1))]
        radius = np.max([np.hypot(*(corner - centre).T) for corner in corners], axis=0)
        distance = nearest(centre, starts, ends)

        # Keep the best centre as the running lower bound
        index = int(np.argmax(distance))
        if distance[index] > best:
            best = float(distance[index])
            best_point = tuple(centre[index])

        # Split every cell that could still hold a farther point
        open_cells = distance + radius > best + TOLERANCE
        u0, u1, v0, v1 = u0[open_cells], u1[open_cells], v0[open_cells], v1[open_cells]
        u_mid, v_mid = (u0 + u1) / 2, (v0 + v1) / 2
        u0, u1, v0, v1 = (
            np.concatenate([u0, u_mid, u0, u_mid]),
            np.concatenate([u_mid, u1, u_mid, u1]),
            np.concatenate([v0, v0, v_mid, v_mid]),
            np.concatenate([v_mid, v_mid, v1, v1]),
        )
    return best, best_point


# LU.b

def check_latchup(layout, top, unused):
    result = Result("LU.b", TIE_DISTANCE)
    dbu = layout.dbu
    activ = layer_region(layout, top, "Activ")
    if activ is None:
        if "Activ" in unused:
            result.detail = "not applicable, Activ is declared unused"
        else:
            result.failed = True
            number, datatype = LAYERS["Activ"]
            result.detail = f"not measured, no Activ {number}/{datatype} shapes; list Activ with --unused if the design has none"
        return result

    nwell = layer_region(layout, top, "NWell")
    psd = layer_region(layout, top, "pSD")
    nwell = kdb.Region() if nwell is None else nwell
    psd = kdb.Region() if psd is None else psd
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    if nplus.is_empty():
        result.detail = "no N+ area outside NWell"
        return result
    if ties.is_empty():
        box = nplus.bbox()
        result.failed = True
        result.place = (box.center().x * dbu, box.center().y * dbu)
        result.detail = "no substrate tie for the N+ area"
        return result

    say(f"LU.b: {nplus.count()} N+ areas, {ties.count()} substrate ties")
    starts, ends = edge_arrays(ties.edges(), dbu)

    # Bound every trapezoid of the N+ area from its first corner
    frames = []
    for polygon in nplus.each():
        for trapezoid in polygon.decompose_trapezoids(kdb.Polygon.TD_simple):
            frames.append(trapezoid_frame(trapezoid, dbu))
    best, best_point = -1.0, None
    bounds = []
    for frame in frames:
        corners = np.array([[frame[0], frame[2]], [frame[1], frame[2]], [frame[3], frame[5]], [frame[4], frame[5]]])
        distance = nearest(corners, starts, ends)
        index = int(np.argmax(distance))
        if distance[index] > best:
            best, best_point = float(distance[index]), tuple(corners[index])
        diameter = math.hypot(max(frame[1], frame[4]) - min(frame[0], frame[3]), frame[5] - frame[2])
        bounds.append(float(distance[0]) + diameter)

    # Refine the trapezoids that may hold the farthest point, nearest ties only
    low_x, high_x = np.minimum(starts[:, 0], ends[:, 0]), np.maximum(starts[:, 0], ends[:, 0])
    low_y, high_y = np.minimum(starts[:, 1], ends[:, 1]), np.maximum(starts[:, 1], ends[:, 1])
    for order in np.argsort(bounds)[::-1]:
        if bounds[order] <= best + TOLERANCE:
            break
        frame = frames[order]
        reach = bounds[order] + TOLERANCE
        near = (
            (high_x >= min(frame[0], frame[3]) - reach) & (low_x <= max(frame[1], frame[4]) + reach)
            & (high_y >= frame[2] - reach) & (low_y <= frame[5] + reach)
        )
        best, best_point = farthest_in_trapezoid(frame, starts[near], ends[near], best, best_point)

    result.margin = round(TIE_DISTANCE - best, 6)
    result.place = best_point
    result.failed = result.margin < 0
    result.detail = f"farthest N+ point is {best:.3f} um from a substrate tie"
    return result


# Wide-line spacing

def facing_centre(pair, dbu):
    """Middle of the space between the facing parts of an edge pair"""
    first = np.array([[pair.first.p1.x, pair.first.p1.y], [pair.first.p2.x, pair.first.p2.y]], dtype=float) * dbu
    second = np.array([[pair.second.p1.x, pair.second.p1.y], [pair.second.p2.x, pair.second.p2.y]], dtype=float) * dbu
    direction = first[1] - first[0]
    along = np.clip((second - first[0]) @ direction / max(direction @ direction, 1e-18), 0.0, 1.0)
    near = first[0] + along.mean() * direction
    span = second[1] - second[0]
    t = np.clip((near - second[0]) @ span / max(span @ span, 1e-18), 0.0, 1.0)
    return tuple((near + second[0] + t * span) / 2)


def check_wide(layout, top, rule, layer, width, run, space, unused):
    result = Result(rule, space)
    dbu = layout.dbu
    metal = layer_region(layout, top, layer)
    if metal is None:
        if layer in unused:
            result.detail = f"not applicable, {layer} is declared unused"
        else:
            result.failed = True
            number, datatype = LAYERS[layer]
            result.detail = f"not measured, no {layer} {number}/{datatype} shapes; list {layer} with --unused if the design has none"
        return result

    # TopMetal2 inside an inductor is exempt from TM2.bR
    if layer == "TopMetal2":
        inductor = layer_region(layout, top, "IND")
        if inductor is not None:
            metal = (metal - inductor).merged()

    # Keep the sides of the parts wider than the rule's width
    half = to_dbu(width / 2, dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        result.detail = f"no {layer} line wider than {width:g} um"
        return result
    sides = wide.edges() & metal.edges()

    # Find every facing space within reach over a long enough run
    reach = to_dbu(space + REACH, dbu)
    pairs = sides.separation_check(metal.edges(), reach, False, kdb.Edges.Euclidian, None, to_dbu(run, dbu) + 1, None)
    if pairs.is_empty():
        result.margin = REACH
        result.at_least = True
        result.detail = f"no neighbour within {space + REACH:g} um of a line wider than {width:g} um over a run above {run:g} um"
        return result

    worst = min(pairs.each(), key=lambda pair: pair.distance())
    gap = worst.distance() * dbu
    result.margin = round(gap - space, 6)
    result.place = facing_centre(worst, dbu)
    result.failed = result.margin < 0
    result.detail = f"space {gap:.3f} um beside a line wider than {width:g} um over a run above {run:g} um"
    return result


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing margins of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed where the file has several")
    parser.add_argument("--unused", nargs="*", default=[], metavar="LAYER",
                        help="layers that the design does not use, which must then have no shapes")
    arguments = parser.parse_args()

    unknown = [name for name in arguments.unused if name not in LAYERS]
    if unknown:
        say(f"FAIL unknown layer {', '.join(unknown)}; known layers are {', '.join(LAYERS)}")
        return 1

    say(f"reading {arguments.gds}")
    try:
        layout, top = open_layout(arguments.gds, arguments.top)
    except RulesError as error:
        say(f"FAIL {error}")
        return 1
    say(f"top cell {top.name}, database unit {layout.dbu:g} um")

    # Refuse a layer declared unused that has shapes
    drawn = [name for name in arguments.unused if layer_region(layout, top, name) is not None]
    if drawn:
        say(f"FAIL declared unused but drawn: {', '.join(drawn)}")
        return 1

    results = [check_latchup(layout, top, arguments.unused)]
    print(results[-1].line(), flush=True)
    for rule, layer, width, run, space in WIDE_RULES:
        say(f"{rule}: {layer}, wider than {width:g} um, run above {run:g} um")
        results.append(check_wide(layout, top, rule, layer, width, run, space, arguments.unused))
        print(results[-1].line(), flush=True)

    failed = [result.rule for result in results if result.failed]
    if failed:
        say(f"FAIL {', '.join(failed)}")
        return 1
    say(f"every rule met on {top.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

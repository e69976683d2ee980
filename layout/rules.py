#!/usr/bin/env python3
"""Latch-up and wide-metal spacing check."""

import argparse
import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)

TIE_DISTANCE = 20.0

# Booleans and offsets run on a 0.1 nm grid, ten times finer than the database unit
PRECISION = 1e-4
EPSILON = 1e-6

# Ties are grown by half a database unit more than the radius asked for, so that
# the facets of the rounded corners never leave slivers of N+ uncovered.
ARC_ERROR = 1e-4
GROWTH_SLACK = 5e-4
BISECTION_STEPS = 40


@dataclass(frozen=True)
class WideRule:
    name: str
    metal: str
    layer: tuple
    width: float
    run: float
    space: float
    excluded: tuple = None


# Wider than, run above and least space, in um
WIDE_RULES = [
    WideRule("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    WideRule("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    WideRule("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    WideRule("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    WideRule("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    WideRule("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    WideRule("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    WideRule("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    WideRule("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    WideRule("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0, excluded=IND),
]

LAYERS = [ACTIV, CONT, PSD, IND, NWELL] + sorted({rule.layer for rule in WIDE_RULES})


class LayoutError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    x: float
    y: float
    text: str

    def line(self):
        x, y = (round(value, 3) + 0.0 for value in (self.x, self.y))
        return f"{self.rule} at ({x:.3f}, {y:.3f}) um: {self.text}"


# Layout input

def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no such file: {path}")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError, ValueError) as error:
        raise LayoutError(f"{path} is not a readable GDS file ({error})") from error

    if top_name is None:
        tops = library.top_level()
        if len(tops) != 1:
            names = sorted(cell.name for cell in tops)
            listed = ", ".join(names[:4]) + (", ..." if len(names) > 4 else "")
            raise LayoutError(f"{path} has {len(tops)} top cells ({listed or 'none'}), name one")
        top = tops[0]
    else:
        matches = [cell for cell in library.cells if cell.name == top_name]
        if not matches:
            raise LayoutError(f"{path} has no cell named {top_name}")
        top = matches[0]

    layers = {layer: top.get_polygons(layer=layer[0], datatype=layer[1]) for layer in LAYERS}
    if not any(layers.values()):
        raise LayoutError(f"cell {top.name} in {path} has no shapes on the checked layers")
    return top.name, layers


def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION)


def bounding_boxes(polygons):
    return np.array([polygon.bounding_box() for polygon in polygons]).reshape(-1, 2, 2)


def box_gaps(boxes, box):
    gap_x = np.maximum(0.0, np.maximum(boxes[:, 0, 0] - box[1][0], box[0][0] - boxes[:, 1, 0]))
    gap_y = np.maximum(0.0, np.maximum(boxes[:, 0, 1] - box[1][1], box[0][1] - boxes[:, 1, 1]))
    return np.hypot(gap_x, gap_y)


# LU.b

def polygon_edges(polygons):
    starts = [polygon.points for polygon in polygons]
    ends = [np.roll(polygon.points, -1, axis=0) for polygon in polygons]
    if not starts:
        return np.zeros((0, 2)), np.zeros((0, 2))
    return np.concatenate(starts), np.concatenate(ends)


def distance_to_edges(points, starts, ends, chunk=256):
    """Distance from each point to the nearest of the segments."""
    points = np.asarray(points, dtype=float).reshape(-1, 2)
    result = np.full(len(points), np.inf)
    if len(starts) == 0:
        return result
    span = ends - starts
    length2 = np.maximum(np.einsum("ij,ij->i", span, span), 1e-18)
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :] - starts[None, :, :]
        fraction = np.clip(np.einsum("pmj,mj->pm", block, span) / length2, 0.0, 1.0)
        offset = block - fraction[..., None] * span[None, :, :]
        result[first:first + chunk] = np.hypot(offset[..., 0], offset[..., 1]).min(axis=1)
    return result


def grow(polygons, radius):
    points = max(64, math.ceil(math.pi * math.sqrt(radius / (2 * ARC_ERROR))))
    return gdstk.offset(polygons, radius + GROWTH_SLACK, join="round", tolerance=points,
                        precision=PRECISION)


def uncovered(shapes, cover):
    remainder = gdstk.boolean(shapes, cover, "not", precision=PRECISION)
    return [piece for piece in remainder if piece.area() > 0.0]


def contacted(ties, contacts):
    if not contacts:
        return []
    contact_boxes = bounding_boxes(contacts)
    kept = []
    for tie in ties:
        near = np.flatnonzero(box_gaps(contact_boxes, tie.bounding_box()) <= 0.0)
        if near.size and overlap_area(tie, [contacts[index] for index in near]) > 0.0:
            kept.append(tie)
    return kept


def overlap_area(shape, others):
    return sum(piece.area() for piece in gdstk.boolean(shape, others, "and", precision=PRECISION))


def farthest_point(shape, ties, tie_boxes, starts, ends):
    """Farthest point of shape from the ties, and its distance."""
    vertex_distance = distance_to_edges(shape.points, starts, ends)
    best = int(np.argmax(vertex_distance))
    far = float(vertex_distance[best])
    box = shape.bounding_box()

    def remainder(radius):
        near = [ties[index] for index in np.flatnonzero(box_gaps(tie_boxes, box) <= radius + 1.0)]
        return uncovered([shape], grow(near, radius))

    # Keep the farthest vertex unless an inner point lies farther
    pieces = remainder(far)
    if not pieces:
        return far, tuple(shape.points[best])

    # Bisect on the tie growth where the farthest point lies inside the shape
    diagonal = math.dist(box[0], box[1])
    low, high = far, far + diagonal
    for _ in range(BISECTION_STEPS):
        if high - low < ARC_ERROR:
            break
        middle = 0.5 * (low + high)
        trial = remainder(middle)
        if trial:
            low, pieces = middle, trial
        else:
            high = middle

    candidates = np.concatenate([piece.points for piece in pieces]
                                + [piece.points.mean(axis=0, keepdims=True) for piece in pieces])
    distance = distance_to_edges(candidates, starts, ends)
    best = int(np.argmax(distance))
    return float(distance[best]), tuple(candidates[best])


def check_latchup(layers):
    wells = layers[PSD] + layers[NWELL]
    nplus = gdstk.boolean(layers[ACTIV], wells, "not", precision=PRECISION)
    tie_area = gdstk.boolean(gdstk.boolean(layers[ACTIV], layers[PSD], "and", precision=PRECISION),
                             layers[NWELL], "not", precision=PRECISION)
    ties = contacted(tie_area, layers[CONT])
    print(f"LU.b: {len(nplus)} N+ areas outside NWell, {len(ties)} contacted substrate ties")

    violations = []
    if nplus and not ties:
        for shape in nplus:
            (x0, y0), (x1, y1) = shape.bounding_box()
            violations.append(Violation("LU.b", 0.5 * (x0 + x1), 0.5 * (y0 + y1),
                                        "no contacted substrate tie in the layout"))
    elif nplus:
        violations = farthest_violations(nplus, ties)

    for violation in violations:
        print(violation.line())
    return violations


def farthest_violations(nplus, ties):
    tie_boxes = bounding_boxes(ties)
    starts, ends = polygon_edges(ties)

    # Find N+ areas with a vertex or an inner part beyond the limit. The kit's deck only
    # asks that some part of an area reach the grown ties, while here every point must.
    suspects = set()
    for index, shape in enumerate(nplus):
        if distance_to_edges(shape.points, starts, ends).max() > TIE_DISTANCE + EPSILON:
            suspects.add(index)
    nplus_boxes = bounding_boxes(nplus)
    for piece in uncovered(nplus, grow(ties, TIE_DISTANCE)):
        touching = np.flatnonzero(box_gaps(nplus_boxes, piece.bounding_box()) <= 0.0)
        suspects.update(int(index) for index in touching)

    # Measure the farthest point of each suspect
    violations = []
    for index in sorted(suspects):
        distance, (x, y) = farthest_point(nplus[index], ties, tie_boxes, starts, ends)
        if distance > TIE_DISTANCE + EPSILON:
            violations.append(Violation(
                "LU.b", x, y,
                f"N+ point {distance:.3f} um from the nearest substrate tie, limit {TIE_DISTANCE:g} um"))
    return violations


# Wide-metal spacing

def direction_key(vector):
    return round(math.degrees(math.atan2(vector[1], vector[0])) * 1000) % 360000


def opposite(key):
    return (key + 180000) % 360000


def unit_vector(key):
    exact = {0: (1.0, 0.0), 90000: (0.0, 1.0), 180000: (-1.0, 0.0), 270000: (0.0, -1.0)}
    if key in exact:
        return np.array(exact[key])
    angle = math.radians(key / 1000)
    return np.array([math.cos(angle), math.sin(angle)])


def outward_normal(direction):
    return np.array([direction[1], -direction[0]])


def merge_intervals(intervals):
    merged = []
    for start, end in sorted(intervals):
        if merged and start <= merged[-1][1] + EPSILON:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    return [(start, end) for start, end in merged if end - start > EPSILON]


def overlaps(first, second):
    for start_a, end_a, *_ in first:
        for start_b, end_b, *_ in second:
            start, end = max(start_a, start_b), min(end_a, end_b)
            if end - start > EPSILON:
                yield start, end


def subtract(intervals, holes):
    """Labelled intervals less the holes, each piece keeping its label."""
    result = list(intervals)
    for hole_start, hole_end in holes:
        trimmed = []
        for start, end, label in result:
            if hole_end <= start or hole_start >= end:
                trimmed.append((start, end, label))
                continue
            if hole_start - start > EPSILON:
                trimmed.append((start, hole_start, label))
            if end - hole_end > EPSILON:
                trimmed.append((hole_end, end, label))
        result = trimmed
    return result


def counter_clockwise(points):
    area = np.sum(points[:, 0] * np.roll(points[:, 1], -1) - np.roll(points[:, 0], -1) * points[:, 1])
    return points if area >= 0 else points[::-1]


def boundary(polygons):
    """Boundary of merged polygons as intervals on directed lines.

    A line is keyed by its direction of travel, with the inside on the left, and by its
    offset along the outward normal. Every interval carries the index of its polygon.
    """
    pieces = defaultdict(list)
    offsets = {}
    for index, polygon in enumerate(polygons):
        points = counter_clockwise(polygon.points)
        for start, end in zip(points, np.roll(points, -1, axis=0)):
            if math.dist(start, end) < EPSILON:
                continue
            key = direction_key(end - start)
            direction = unit_vector(key)
            offset = float(outward_normal(direction) @ start)
            line = (key, round(offset * 1e6))
            offsets[line] = offset
            pieces[line, index].append((float(direction @ start), float(direction @ end)))

    lines = defaultdict(list)
    for (line, index), intervals in pieces.items():
        lines[line].extend((start, end, index) for start, end in merge_intervals(intervals))

    # Cancel the slits by which gdstk joins a hole to its outline
    for line in list(lines):
        twin = (opposite(line[0]), -line[1])
        if line > twin or twin not in lines:
            continue
        mirrored = [(-end, -start, index) for start, end, index in lines[twin]]
        slits = list(overlaps(lines[line], mirrored))
        if slits:
            lines[line] = subtract(lines[line], slits)
            lines[twin] = subtract(lines[twin], [(-end, -start) for start, end in slits])

    return {line: (offsets[line], intervals) for line, intervals in lines.items() if intervals}


def edges_by_direction(lines):
    table = defaultdict(list)
    for (key, _), (offset, intervals) in lines.items():
        table[key].extend((offset, start, end, index) for start, end, index in intervals)
    return {key: tuple(np.array(column) for column in zip(*rows)) for key, rows in table.items()}


def visible_runs(start, end, gaps, lows, highs):
    """Pieces of [start, end] over which each facing edge is the nearest one."""
    cuts = np.unique(np.clip(np.concatenate([[start, end], lows, highs]), start, end))
    pieces = []
    for left, right in zip(cuts[:-1], cuts[1:]):
        if right - left <= EPSILON:
            continue
        middle = 0.5 * (left + right)
        covering = np.flatnonzero((lows < middle) & (highs > middle))
        if covering.size == 0:
            continue
        owner = int(covering[np.argmin(gaps[covering])])
        if pieces and pieces[-1][0] == owner and abs(pieces[-1][2] - left) <= EPSILON:
            pieces[-1][2] = right
        else:
            pieces.append([owner, left, right])
    return pieces


def facing_pieces(rule, wide_lines, metal_lines):
    """Stretches of wide edges that see metal closer than the rule's space.

    The stretches are keyed by direction, wide polygon and facing polygon, and lie
    on the direction's own axis, so that a jog in either line does not break a run.
    Metal in between shields what lies behind it.
    """
    metal = edges_by_direction(metal_lines)
    pieces = defaultdict(list)
    for (key, _), (offset, intervals) in wide_lines.items():
        if opposite(key) not in metal:
            continue
        direction = unit_vector(key)
        normal = outward_normal(direction)

        # Put the facing edges into this edge's frame
        facing_offsets, facing_starts, facing_ends, facing_polygons = metal[opposite(key)]
        gaps = -facing_offsets - offset
        lows, highs = -facing_ends, -facing_starts

        for start, end, polygon in intervals:
            near = np.flatnonzero((gaps > -EPSILON) & (gaps < rule.space - EPSILON)
                                  & (highs > start + EPSILON) & (lows < end - EPSILON))
            if near.size == 0:
                continue
            for owner, left, right in visible_runs(start, end, gaps[near], lows[near], highs[near]):
                gap = float(gaps[near[owner]])
                if gap <= EPSILON:
                    continue
                place = 0.5 * (left + right) * direction + (offset + 0.5 * gap) * normal
                other = int(facing_polygons[near[owner]])
                pieces[key, polygon, other].append((left, right, gap, place))
    return pieces


def contiguous(pieces):
    groups = []
    for piece in sorted(pieces, key=lambda piece: piece[0]):
        if groups and piece[0] <= groups[-1][-1][1] + EPSILON:
            groups[-1].append(piece)
        else:
            groups.append([piece])
    return groups


def spacing_violations(rule, wide_lines, metal_lines):
    runs = defaultdict(list)
    for (key, polygon, other), pieces in facing_pieces(rule, wide_lines, metal_lines).items():
        for group in contiguous(pieces):
            left = group[0][0]
            right = max(piece[1] for piece in group)
            if right - left <= rule.run + EPSILON:
                continue
            _, _, gap, place = min(group, key=lambda piece: piece[2])

            # Report a pair of wide lines once, on the axis of the lower key. The kit's deck
            # lets a wide line's own edge shield it from a second wide line, so it misses these.
            if (key, polygon) <= (opposite(key), other):
                runs[key, polygon, other].append((left, right, gap, place))
            else:
                runs[opposite(key), other, polygon].append((-right, -left, gap, place))

    violations = []
    for name in sorted(runs):
        for group in contiguous(runs[name]):
            length = max(piece[1] for piece in group) - group[0][0]
            _, _, gap, (x, y) = min(group, key=lambda piece: piece[2])
            violations.append(Violation(
                rule.name, float(x), float(y),
                f"space {gap:.3f} um over a run of {length:.3f} um, limit {rule.space:g} um"))
    return violations


def owner(piece, shapes, boxes):
    (x0, y0), (x1, y1) = piece.bounding_box()
    around = np.flatnonzero((boxes[:, 0, 0] <= x0 + EPSILON) & (boxes[:, 0, 1] <= y0 + EPSILON)
                            & (boxes[:, 1, 0] >= x1 - EPSILON) & (boxes[:, 1, 1] >= y1 - EPSILON))
    if around.size == 1:
        return int(around[0])
    for index in around:
        if overlap_area(piece, [shapes[index]]) > 0.0:
            return int(index)
    return -1


def check_wide_spacing(layers):
    violations = []
    for layer in sorted({rule.layer for rule in WIDE_RULES}):
        rules = [rule for rule in WIDE_RULES if rule.layer == layer]
        shapes = layers[layer]
        if rules[0].excluded and layers[rules[0].excluded]:
            shapes = gdstk.boolean(shapes, layers[rules[0].excluded], "not", precision=PRECISION)
        merged = merge(shapes)
        if not merged:
            print(f"{', '.join(rule.name for rule in rules)}: no {rules[0].metal} shapes")
            continue
        metal_lines = boundary(merged)
        boxes = bounding_boxes(merged)

        for rule in rules:
            half = 0.5 * rule.width
            wide = gdstk.offset(gdstk.offset(merged, -half, join="miter", precision=PRECISION),
                                half, join="miter", precision=PRECISION)

            # Label every wide edge with the metal shape that holds it
            owners = [owner(piece, merged, boxes) for piece in wide]
            wide_lines = {line: (offset, [(start, end, owners[index]) for start, end, index in intervals])
                          for line, (offset, intervals) in boundary(wide).items()}
            edges = sum(len(intervals) for _, intervals in wide_lines.values())
            print(f"{rule.name}: {len(merged)} {rule.metal} shapes, {edges} edges of lines wider than "
                  f"{rule.width:g} um, space {rule.space:g} um over a run above {rule.run:g} um")

            found = spacing_violations(rule, wide_lines, metal_lines)
            for violation in found:
                print(violation.line())
            violations.extend(found)
    return violations


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("top", nargs="?", help="top cell (default: the file's only top cell)")
    arguments = parser.parse_args(argv)

    # Read and flatten the top cell
    print(f"reading {arguments.gds}")
    try:
        top, layers = load(arguments.gds, arguments.top)
    except LayoutError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    count = sum(len(polygons) for polygons in layers.values())
    print(f"top cell {top}, {count} shapes on the checked layers")

    # Run both checks
    violations = check_latchup(layers) + check_wide_spacing(layers)
    print(f"rule_violations = {len(violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

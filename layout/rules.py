"""Measures two SG13G2 rules on a GDS: latch-up tie distance (LU.b) and wide-line spacing."""

import argparse
import math
import sys
from pathlib import Path

import gdstk

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
LAYERS = {"Activ": ACTIV, "pSD": PSD, "NWell": NWELL, **METALS}

TIE_REACH = 20.0            # LU.b, um
EPS = 1e-4

# wide-line spacing: layers, width above, parallel run above, least space
WIDE_RULES = [("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
              ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
              ("M1.f", ["Metal1"], 10.0, 10.0, 0.60),
              ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
              ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0)]


class RuleError(RuntimeError):
    pass


def load(path):
    """Flattened polygons of the single top cell, by layer name."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as exc:
        raise RuleError(f"{path}: not a readable GDS ({exc})")
    tops = library.top_level()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    flat = tops[0].copy(tops[0].name + "_flat").flatten()
    shapes = {name: [] for name in LAYERS}
    for polygon in flat.polygons:
        for name, (layer, datatype) in LAYERS.items():
            if (polygon.layer, polygon.datatype) == (layer, datatype):
                shapes[name].append(polygon)
    for name, polygons in shapes.items():
        for polygon in polygons:
            for (x0, y0), (x1, y1) in edges(polygon.points):
                if abs(x0 - x1) > EPS and abs(y0 - y1) > EPS:
                    raise RuleError(f"{path}: {name} has a diagonal edge at ({x0:.3f}, {y0:.3f}), "
                                    "which this script cannot measure")
    return shapes


def edges(points):
    return [(tuple(points[i - 1]), tuple(points[i])) for i in range(len(points))]


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


# ---------------------------------------------------------------- LU.b

def point_to_segment(px, py, a, b):
    (ax, ay), (bx, by) = a, b
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def samples(polygon, step=0.5):
    for a, b in edges(polygon.points):
        count = max(1, int(math.dist(a, b) / step))
        for i in range(count):
            yield a[0] + (b[0] - a[0]) * i / count, a[1] + (b[1] - a[1]) * i / count


def tie_distance(shapes):
    """N+ areas, ties and the farthest N+ point from a tie; the pass/fail is exact, the distance sampled."""
    outside = lambda polygons: gdstk.boolean(merged(polygons), shapes["NWell"], "not") if shapes["NWell"] else merged(polygons)
    nplus = outside(gdstk.boolean(shapes["Activ"], shapes["pSD"], "not"))
    ties = outside(gdstk.boolean(shapes["Activ"], shapes["pSD"], "and"))
    if not nplus:
        return dict(nplus=0, ties=len(ties), worst=0.0, uncovered=[])
    if not ties:
        return dict(nplus=len(nplus), ties=0, worst=math.inf, uncovered=nplus)
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=1e-3)
    uncovered = [p for p in gdstk.boolean(nplus, reach, "not") if p.area() > 1e-6]
    tie_edges = [e for tie in ties for e in edges(tie.points)]
    worst = 0.0
    for polygon in nplus:
        for x, y in samples(polygon):
            if any(tie.contain(x, y) for tie in ties):
                continue
            worst = max(worst, min(point_to_segment(x, y, a, b) for a, b in tie_edges))
    return dict(nplus=len(nplus), ties=len(ties), worst=worst, uncovered=uncovered)


# ---------------------------------------------------------------- wide-line spacing

def oriented(polygon):
    """Points counter-clockwise, so that the outside of every edge lies to its right."""
    points = [tuple(p) for p in polygon.points]
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in edges(points))
    return points if area > 0 else points[::-1]


def facing(points):
    """Manhattan edges as (axis position, low, high, outward direction, axis)."""
    out = []
    for (x0, y0), (x1, y1) in edges(points):
        if abs(y0 - y1) < EPS and abs(x0 - x1) > EPS:      # horizontal, outside is below when running +x
            out.append((y0, min(x0, x1), max(x0, x1), -1 if x1 > x0 else 1, "h"))
        elif abs(x0 - x1) < EPS and abs(y0 - y1) > EPS:
            out.append((x0, min(y0, y1), max(y0, y1), 1 if y1 > y0 else -1, "v"))
    return out


def boundary_parts(wide_edge, shape_edges):
    """Parts of a wide region's edge that lie on the drawn boundary, not on a cut through the shape."""
    position, low, high, direction, axis = wide_edge
    for p, lo, hi, d, a in shape_edges:
        if a == axis and d == direction and abs(p - position) < EPS:
            start, end = max(lo, low), min(hi, high)
            if end - start > EPS:
                yield position, start, end, direction, axis


def wide_spacing(shapes, layers, width, run, space):
    """Least space beside parts wider than width, over a parallel run longer than run."""
    worst, violations, wide_count = math.inf, [], 0
    for name in layers:
        pieces = merged(shapes[name])
        if not pieces:
            continue
        shrink = width / 2 + 1e-3
        for index, piece in enumerate(pieces):
            wide = gdstk.offset(gdstk.offset(piece, -shrink, join="miter"), shrink, join="miter")
            if not wide:
                continue
            wide_count += len(wide)
            own = facing(oriented(piece))
            others = [(j, facing(oriented(other))) for j, other in enumerate(pieces) if j != index]
            for region in wide:
                for edge in facing(oriented(region)):
                    for position, low, high, direction, axis in boundary_parts(edge, own):
                        for _, other_edges in others:
                            for p, lo, hi, d, a in other_edges:
                                gap = (p - position) * direction
                                overlap = min(hi, high) - max(lo, low)
                                if a != axis or d != -direction or gap <= EPS or overlap <= run + EPS:
                                    continue
                                worst = min(worst, gap)
                                if gap < space - EPS:
                                    where = ((low + high) / 2, position) if axis == "h" else (position, (low + high) / 2)
                                    violations.append((name, gap, overlap, where))
    return dict(wide=wide_count, worst=worst, violations=violations)


# ---------------------------------------------------------------- report

def check(path, need=(), log=print):
    shapes = load(path)
    missing = [name for name in need if not shapes.get(name)]
    if missing:
        raise RuleError(f"{path}: no shapes on {', '.join(missing)}")
    counts = ", ".join(f"{name} {len(polygons)}" for name, polygons in shapes.items() if polygons)
    log(f"{path}: shapes {counts or 'none'}")
    failed = False

    lu = tie_distance(shapes)
    text = "none" if lu["nplus"] == 0 else ("no tie" if math.isinf(lu["worst"]) else f"{lu['worst']:.2f} um")
    log(f"LU.b: {lu['nplus']} N+ areas, {lu['ties']} ties, farthest N+ point from a tie {text} "
        f"(at most {TIE_REACH:g} um)")
    for polygon in lu["uncovered"]:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        log(f"  violation: N+ from ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f}) lies over {TIE_REACH:g} um from a tie")
        failed = True

    for rule, layers, width, run, space in WIDE_RULES:
        found = wide_spacing(shapes, layers, width, run, space)
        worst = "none" if math.isinf(found["worst"]) else f"{found['worst']:.3f} um"
        log(f"{rule}: {found['wide']} parts wider than {width:g} um on {', '.join(layers)}, "
            f"least space over a run above {run:g} um {worst} (at least {space:g} um)")
        for name, gap, overlap, (x, y) in found["violations"]:
            log(f"  violation: {name} space {gap:.3f} um over {overlap:.2f} um at ({x:.2f}, {y:.2f})")
            failed = True
    return not failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/rules.py")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--need", nargs="*", default=[], choices=sorted(LAYERS),
                        help="layers that must hold shapes")
    args = parser.parse_args(argv)
    try:
        passed = check(args.gds, args.need)
    except RuleError as exc:
        print(f"rules: error: {exc}", file=sys.stderr)
        return 2
    print("rules: pass" if passed else "rules: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

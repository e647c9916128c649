# ---------------------------------------------------------------- rules.py
# Latch-up and wide-metal spacing checks on GDS
# ----------------------------------------------------------------

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb


class RulesError(ValueError):
    pass


# ---------------------------------------------------------------- layers
# GDS layer and datatype under the names of the kit's sg13g2.lyp

LAYERS = {
    "Activ.drawing":     (1, 0),
    "nSD.block":         (7, 21),
    "pSD.drawing":       (14, 0),
    "NWell.drawing":     (31, 0),
    "PWell.block":       (46, 21),
    "Metal1.drawing":    (8, 0),
    "Metal2.drawing":    (10, 0),
    "Metal3.drawing":    (30, 0),
    "Metal4.drawing":    (50, 0),
    "Metal5.drawing":    (67, 0),
    "TopMetal2.drawing": (134, 0),
}


# ---------------------------------------------------------------- rules

LU_B_DISTANCE = 20.0

# A 256-sided polygon drawn around the circle reaches the full distance along
# the axes and overshoots by 1.5 nm at most in between.
CIRCLE_SIDES = 256


@dataclass(frozen=True)
class WideRule:
    name:  str
    layer: str
    width: float
    run:   float
    space: float


WIDE_RULES = (
    #        rule      layer                wider  run    space
    WideRule("M1.e",   "Metal1.drawing",    0.30,  1.0,   0.22),
    WideRule("M1.f",   "Metal1.drawing",    10.0,  10.0,  0.60),
    WideRule("M2.e",   "Metal2.drawing",    0.39,  1.0,   0.24),
    WideRule("M2.f",   "Metal2.drawing",    10.0,  10.0,  0.60),
    WideRule("M3.e",   "Metal3.drawing",    0.39,  1.0,   0.24),
    WideRule("M3.f",   "Metal3.drawing",    10.0,  10.0,  0.60),
    WideRule("M4.e",   "Metal4.drawing",    0.39,  1.0,   0.24),
    WideRule("M4.f",   "Metal4.drawing",    10.0,  10.0,  0.60),
    WideRule("M5.e",   "Metal5.drawing",    0.39,  1.0,   0.24),
    WideRule("M5.f",   "Metal5.drawing",    10.0,  10.0,  0.60),
    WideRule("TM2.bR", "TopMetal2.drawing", 5.0,   50.0,  5.0),
)


# ---------------------------------------------------------------- layout access

def top_cell(layout):
    """The one top cell of a layout, or the cell itself when given one."""
    if isinstance(layout, kdb.Cell):
        return layout
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RulesError(f"expected one top cell, found {len(tops)} ({names})")
    return tops[0]


def region(cell, name):
    index = cell.layout().find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def steps(cell, microns):
    """A length in database units, refused when it falls off the grid."""
    dbu = cell.layout().dbu
    count = microns / dbu
    if abs(count - round(count)) > 1e-6:
        raise RulesError(f"{cell.name}: {microns} um is not a multiple of the {dbu} um database unit")
    return round(count)


def circle(radius):
    outer = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = []
    for side in range(CIRCLE_SIDES):
        angle = (side + 0.5) * 2 * math.pi / CIRCLE_SIDES
        points.append(kdb.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return kdb.Polygon(points)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no layout file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path} cannot be read: {error}") from None
    return layout


# ---------------------------------------------------------------- LU.b

def lu_b_markers(layout):
    """N+ active areas in the p-well that reach farther than 20 um from every substrate tie."""
    cell = top_cell(layout)
    active = region(cell, "Activ.drawing")
    if active.is_empty():
        raise RulesError(f"{cell.name} holds no Activ ({LAYERS['Activ.drawing'][0]}/{LAYERS['Activ.drawing'][1]})")

    p_select = region(cell, "pSD.drawing")
    pwell = kdb.Region(cell.bbox()) - region(cell, "NWell.drawing") - region(cell, "PWell.block")
    n_active = (active - (p_select + region(cell, "nSD.block"))) & pwell
    ties = active & p_select & pwell

    reach = ties.minkowski_sum(circle(steps(cell, LU_B_DISTANCE)))
    beyond = n_active - reach
    return n_active.overlapping(beyond)


def lu_b_violations(layout):
    return lu_b_markers(layout).count()


# ---------------------------------------------------------------- wide-metal spacing

def wide_metal_markers(layout):
    """Gaps beside wide lines that are narrower than their rule, as (rule, region) pairs."""
    cell = top_cell(layout)
    metals = {rule.layer: region(cell, rule.layer) for rule in WIDE_RULES}
    if all(metal.is_empty() for metal in metals.values()):
        raise RulesError(f"{cell.name} holds no shapes on {', '.join(metals)}")

    found = []
    for rule in WIDE_RULES:
        metal = metals[rule.layer]
        half = steps(cell, rule.width / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # The projection limit is one database unit over the run, because the
        # rule applies to runs above it and KLayout's lower limit is inclusive.
        # Shielding stays off: with it on, a wide line's own edge hides it from
        # a facing wide line, and the gap between two wide lines goes unseen.
        pairs = metal.separation_check(wide, steps(cell, rule.space),
                                       min_projection=steps(cell, rule.run) + 1,
                                       shielded=False)
        gaps = pairs.polygons(1).merged()
        if not gaps.is_empty():
            found.append((rule, gaps))
    return found


def metal_spacing_violations(layout):
    return sum(gaps.count() for _, gaps in wide_metal_markers(layout))


# ---------------------------------------------------------------- command line

def where(cell, box):
    dbu = cell.layout().dbu
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def check_file(path):
    layout = read(path)
    cell = top_cell(layout)
    notes = []

    lu_b = lu_b_markers(cell)
    for polygon in lu_b.each():
        notes.append(f"{cell.name}: LU.b N+ active at {where(cell, polygon.bbox())}")

    metal = 0
    for rule, gaps in wide_metal_markers(cell):
        metal += gaps.count()
        for polygon in gaps.each():
            notes.append(f"{cell.name}: {rule.name} space under {rule.space} um at {where(cell, polygon.bbox())}")

    return cell.name, lu_b.count(), metal, notes


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python3 -m digramp.rules GDS...", file=sys.stderr)
        return 2

    try:
        results = [check_file(path) for path in paths]
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for _, _, _, notes in results:
        for note in notes:
            print(note, file=sys.stderr)
    for name, lu_b, metal, _ in results:
        print(f"{name}_lu_b_violations = {lu_b}")
        print(f"{name}_metal_spacing_violations = {metal}")
    print(f"lu_b_violations = {sum(result[1] for result in results)}")
    print(f"metal_spacing_violations = {sum(result[2] for result in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

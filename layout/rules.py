#!/usr/bin/env python3
# ==============================================================================
# rules.py    Latch-up and wide-metal spacing on a GDS
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

TIE_REACH_UM = 20.0

# name, layer, width over, parallel run over, least space (um)
SPACING = [
    ("M1.e",   "Metal1",    0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.0, 10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    10.0, 10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    10.0, 10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    10.0, 10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2",  5.0, 50.0, 5.00),
]

# A 256-gon inside the circle keeps the reach within 1.5 nm of 20 um on the
# diagonals and exact along the axes.
CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


class Result:
    def __init__(self, name, text, count, worst=None, where=None, inputs=""):
        self.name, self.text, self.count = name, text, count
        self.worst, self.where, self.inputs = worst, where, inputs

    def line(self):
        noun = "violation" if self.count == 1 else "violations"
        line = f"{self.name:<7} {self.text:<52} {self.count:>3} {noun}"
        if self.count:
            line += f", worst {self.worst} at {self.where}"
        elif self.inputs:
            line += f" ({self.inputs})"
        return line


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

class Layout:
    def __init__(self, path, top):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path} is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path} cannot be read: {error}") from None
        if not self.layout.has_cell(top):
            names = ", ".join(sorted(cell.name for cell in self.layout.each_cell())) or "none"
            raise RuleError(f"{path} has no cell {top} (cells: {names})")
        self.top = self.layout.cell(top)
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def um(self, value):
        return int(round(value / self.dbu))

    def place(self, box):
        centre = box.center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f}) um"


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def reach(ties, radius):
    return (ties.minkowski_sum(circle(radius)) + ties).merged()


def latchup(layout):
    activ = layout.region(ACTIV)
    psd = layout.region(PSD)
    nwell = layout.region(NWELL)
    digisub = layout.region(DIGISUB)

    # Derived as in the kit's deck: substrate is what no NWell, PWell block
    # or DigiSub edge covers, within the layout's extent.
    digisub_edge = digisub - digisub.sized(-1)
    pwell = db.Region(layout.top.bbox()) - layout.region(PWELL_BLOCK) - nwell - digisub_edge
    nplus = (activ - (psd + layout.region(NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell

    text = f"N+ outside a well within {TIE_REACH_UM:g} um of a substrate tie"
    inputs = f"{nplus.count()} N+ areas, {ties.count()} substrate ties"
    if nplus.is_empty():
        return Result("LU.b", text, 0, inputs=inputs)

    limit = layout.um(TIE_REACH_UM)
    beyond = nplus - reach(ties, limit) if not ties.is_empty() else nplus
    if beyond.is_empty():
        return Result("LU.b", text, 0, inputs=inputs)

    # A region tested against itself interacts with nothing, hence the copy.
    count = nplus.overlapping(beyond.dup()).count()
    if ties.is_empty():
        return Result("LU.b", text, count, "no substrate tie at all", layout.place(nplus.bbox()), inputs)

    # Bisect the reach for the farthest N+ point, to 10 nm.
    low, high, worst = limit, limit, beyond
    while not (nplus - reach(ties, high)).is_empty():
        low, high = high, 2 * high
    while high - low > layout.um(0.01):
        middle = (low + high) // 2
        rest = nplus - reach(ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, worst = middle, rest
    return Result("LU.b", text, count, f"{high * layout.dbu:.2f} um from a tie", layout.place(worst.bbox()), inputs)


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def spacing(layout, name, layer, width, run, space):
    metal = layout.region(METALS[layer])
    text = f"{layer} wider than {width:g} um, run over {run:g} um: {space:g} um"
    half = layout.um(width / 2)

    # The opening drops every part not wider than the rule's width.
    wide = metal.sized(-half).sized(half)
    inputs = f"{wide.count()} wide of {metal.count()} shapes"
    if wide.is_empty():
        return Result(name, text, 0, inputs=inputs)

    # Space pairs come from the whole metal, so other lines shield as usual.
    # A pair counts where one of its edges runs beside the wide part for
    # longer than the rule's run.
    outline = wide.edges()
    least_run = layout.um(run) + 1
    pairs = [pair for pair in metal.space_check(layout.um(space), min_projection=least_run).each()
             if max((db.Edges(edge) & outline).length() for edge in (pair.first, pair.second)) >= least_run]
    if not pairs:
        return Result(name, text, 0, inputs=inputs)

    count = db.EdgePairs(pairs).polygons(1).merged().count()
    closest = min(pairs, key=lambda pair: pair.distance())
    return Result(name, text, count, f"{closest.distance() * layout.dbu:.3f} um", layout.place(closest.bbox()), inputs)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def check(path, top):
    layout = Layout(path, top)
    layers = [ACTIV] + list(METALS.values())
    if all(layout.region(layer).is_empty() for layer in layers):
        raise RuleError(f"{path}: cell {top} holds no Activ and no metal, so there is nothing to check")
    return [latchup(layout)] + [spacing(layout, *rule) for rule in SPACING]


def main(arguments):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a flattened GDS cell")
    parser.add_argument("gds")
    parser.add_argument("top")
    options = parser.parse_args(arguments)

    try:
        results = check(options.gds, options.top)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(result.line())
    total = sum(result.count for result in results)
    print(f"rules {options.top}: {'FAIL' if total else 'PASS'}, {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

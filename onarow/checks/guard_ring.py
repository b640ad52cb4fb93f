"""Guard ring check"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from onarow.layout import LABEL, LI, LICON, MCON, MET1, NSDM, PSDM, TAP
from onarow.primitives.bitcell8t import NAME as BITCELL

# Largest gap in the p-tap ring (um), which must be closed as drawn
MAX_TAP_GAP_UM = 0.0

# Largest gap in the VSS met1 ring (um), which must be closed as drawn
MAX_MET1_GAP_UM = 0.0

# Largest gap between neighbouring licons, and between neighbouring mcons, around the ring (um)
MAX_CONTACT_GAP_UM = 0.6

# Largest growth tried when a gap is measured (um), so gaps up to twice this are found
MAX_GROWTH_UM = 5.0

# First bytes of a GDS stream (its HEADER record) and of a gzip file
GDS_MAGIC = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"

# Rules that a ring meets in turn, so that a later stage is nearer to passing
LICONS, MET1_RING, LABELLED, MCONS, PASSED = range(1, 6)


class GuardRingError(ValueError):
    pass


@dataclass(frozen=True)
class GuardRing:
    tap_gap_um: float
    licon_gap_um: float
    mcon_gap_um: float
    licons: int
    mcons: int
    enclosed_um2: float
    bitcells: int

    def figures(self):
        return {
            "ring_tap_gap_um": self.tap_gap_um,
            "ring_licon_gap_um": self.licon_gap_um,
            "ring_mcon_gap_um": self.mcon_gap_um,
            "ring_licons": self.licons,
            "ring_mcons": self.mcons,
            "ring_enclosed_um2": self.enclosed_um2,
            "bitcells": self.bitcells,
        }


@dataclass(frozen=True)
class Outcome:
    stage: int
    gap: float
    key: tuple
    message: str = ""
    ring: GuardRing = None


def number(value, places=3):
    if isinstance(value, int):
        return str(value)
    text = f"{value:.{places}f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def merge(region):
    # Polygons that touch only at a corner stay apart, so that a kissing corner does not close a ring
    return region.merged(True, 0)


def place(polygon):
    """A sort key that depends on the polygon only, not on the order in which shapes were drawn."""
    box = polygon.bbox()
    return (box.left, box.bottom, box.right, box.top, polygon.area(), str(polygon))


def read(path, cell=None):
    path = Path(path)
    if not path.exists():
        raise GuardRingError(f"{path} does not exist")
    if not path.is_file():
        raise GuardRingError(f"{path} is not a file")
    try:
        with path.open("rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise GuardRingError(f"{path} cannot be opened ({error.strerror})") from None
    if not head:
        raise GuardRingError(f"{path} is empty")
    if head != GDS_MAGIC and not head.startswith(GZIP_MAGIC):
        raise GuardRingError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else "no reason given"
        raise GuardRingError(f"{path} cannot be read: {reason}") from None
    if layout.cells() == 0:
        raise GuardRingError(f"{path} holds no cells")

    if cell is not None:
        if not layout.has_cell(cell):
            raise GuardRingError(f"{path} has no cell {cell}")
        return layout, layout.cell(cell)
    tops = sorted(top.name for top in layout.top_cells())
    if len(tops) != 1:
        raise GuardRingError(f"{path} has {len(tops)} top cells ({', '.join(tops)}), so name one with --cell")
    return layout, layout.cell(tops[0])


def bitcell_boxes(layout, top):
    if not layout.has_cell(BITCELL):
        raise GuardRingError(f"no {BITCELL} instance lies below {top.name}")
    bitcell = layout.cell(BITCELL)
    if bitcell.bbox().empty():
        raise GuardRingError(f"cell {BITCELL} holds no shapes, so its instances have no extent")

    # Walk every placement, array members included, in top-cell coordinates
    boxes = []
    iterator = top.begin_instances_rec()
    iterator.targets = [bitcell.cell_index()]
    while not iterator.at_end():
        boxes.append((iterator.trans() * iterator.inst_trans()) * bitcell.bbox())
        iterator.next()
    if not boxes:
        raise GuardRingError(f"no {BITCELL} instance lies below {top.name}")
    return boxes


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return merge(db.Region(top.begin_shapes_rec(index)))


def drawn(layout, top, layer):
    """Shapes of a layer as drawn, each on its own and not merged with its neighbours."""
    index = layout.find_layer(*layer)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    region.merged_semantics = False
    return region


def outline(shapes):
    """The shapes that reach an outer edge of the longest one, or of the ones that have joined it."""
    rest = sorted(shapes, key=lambda polygon: (-max(polygon.bbox().width(), polygon.bbox().height()), place(polygon)))
    frame = rest[0].bbox()
    ring = []
    while True:
        joined = [polygon for polygon in rest if reaches(polygon.bbox(), frame)]
        if not joined:
            return ring
        ring += joined
        rest = [polygon for polygon in rest if polygon not in joined]
        for polygon in joined:
            frame += polygon.bbox()


def reaches(box, frame):
    return box.left == frame.left or box.bottom == frame.bottom or box.right == frame.right or box.top == frame.top


def texts(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Texts()
    return db.Texts(top.begin_shapes_rec(index))


class Core:
    """The bitcell boxes and the loops of a layer that go around them."""

    def __init__(self, boxes, dbu):
        self.count = len(boxes)
        self.dbu = dbu
        self.boxes = db.Region()
        for box in boxes:
            self.boxes.insert(box)
        self.area = merge(self.boxes)
        self.extent = self.area.bbox()
        # Keep abutting bitcells apart, so that each is tested on its own
        self.boxes.merged_semantics = False

    def missed(self, polygon):
        """Bitcells that are not inside the outer edge of the polygon, or that the polygon covers."""
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        missed = list(self.boxes.not_inside(hull).each()) + list(self.boxes.inside(db.Region(polygon)).each())
        return sorted(missed, key=lambda box: (box.bbox().bottom, box.bbox().left))

    def encloses(self, polygon):
        """Every bitcell lies inside the outer edge of the polygon, and none is covered by it.

        The hole of the ring need not hold the whole core, so that rails or taps that run from the ring
        into the core do not split it.
        """
        if not polygon.holes() or not self.extent.inside(polygon.bbox()):
            return False
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if not (self.area - hull).is_empty():
            return False
        return self.boxes.inside(db.Region(polygon)).is_empty()

    def loops(self, region):
        """Polygons of a merged region that go around every bitcell, in a fixed order."""
        return sorted((polygon for polygon in region.each() if self.encloses(polygon)), key=place)

    def ring(self, region, shapes):
        """The ring's own part of a merged region, from the drawn shapes of the nearest loop around the bitcells.

        Every drawn piece of a ring reaches the ring's outer edge, even when the ring is cut. A rail that runs into
        the ring, or a pad beside it, stops short of that edge, so it is left out and can neither close nor shorten
        a cut.
        """
        outside = merge(region - self.area)
        growth = self.growth(outside)
        if growth is None:
            return db.Region()

        # Pick the ring's shapes out of every loop that closes first
        grown = merge(outside.sized(growth)) if growth else outside
        own = db.Region()
        for loop in grown.each():
            if self.encloses(loop):
                own.insert(outline(shapes.interacting(db.Region(loop)).each()))
        return merge(own & region)

    def closes(self, region, growth):
        grown = merge(region.sized(growth)) if growth else region
        return any(self.encloses(polygon) for polygon in grown.each())

    def growth(self, region):
        """Smallest growth (dbu) after which the region goes around every bitcell, or None past the bound."""
        region = merge(region)
        if self.closes(region, 0):
            return 0

        # Double the growth until a loop closes, then bisect
        limit = max(1, round(MAX_GROWTH_UM / self.dbu))
        low, high = 0, 1
        while not self.closes(region, high):
            if high >= limit:
                return None
            low, high = high, min(2 * high, limit)
        while high - low > 1:
            middle = (low + high) // 2
            if self.closes(region, middle):
                high = middle
            else:
                low = middle
        return high


class Check:
    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.core = Core(bitcell_boxes(layout, top), self.dbu)
        self.tap = shapes(layout, top, TAP)
        self.psdm = shapes(layout, top, PSDM)
        self.nsdm = shapes(layout, top, NSDM)
        self.ptap = merge(self.tap & self.psdm)
        self.licon = shapes(layout, top, LICON)
        self.li1 = shapes(layout, top, LI)
        self.mcon = shapes(layout, top, MCON)
        self.met1 = shapes(layout, top, MET1)
        self.tap_shapes = drawn(layout, top, TAP)
        self.met1_shapes = drawn(layout, top, MET1)
        self.labels = texts(layout, top, LABEL[MET1]).with_text("VSS", False)
        self.met1_rings = None
        self.met1_failure = None

    def um(self, value):
        return number(value * self.dbu)

    def span(self, polygon):
        box = polygon.bbox()
        return (f"from ({self.um(box.left)}, {self.um(box.bottom)}) "
                f"to ({self.um(box.right)}, {self.um(box.top)}) um")

    def rings(self, region, shapes, gap_um):
        """Loops of the region that hold a ring whose own gap is within the limit."""
        own = self.core.ring(region, shapes)
        growth = self.core.growth(own)
        if growth is None or 2 * growth > round(gap_um / self.dbu):
            return []

        # Bridge the allowed gaps with the ring's own shapes only, and keep the loops that hold them
        bridged = merge(region + own.sized(growth)) if growth else region
        return [loop for loop in self.core.loops(bridged) if own.interacting(db.Region(loop)).count()]

    def run(self):
        rings = self.rings(self.ptap, self.tap_shapes, MAX_TAP_GAP_UM)
        if not rings:
            raise GuardRingError(self.open_tap())

        outcomes = [outcome for ring in rings for outcome in self.judge(ring)]
        passed = [outcome for outcome in outcomes if outcome.ring]
        if passed:
            best = min(passed, key=lambda outcome: (outcome.ring.licon_gap_um, outcome.ring.mcon_gap_um, outcome.key))
            return best.ring
        nearest = min(outcomes, key=lambda outcome: (-outcome.stage, outcome.gap, outcome.key))
        raise GuardRingError(nearest.message)

    def judge(self, ring):
        """Outcomes of one p-tap ring with each met1 ring."""
        key = place(ring)
        where = self.span(ring)
        limit = round(MAX_CONTACT_GAP_UM / self.dbu)

        # Licons of the ring, leaving out those of the bitcells
        licons = self.licon.overlapping(db.Region(ring)).not_overlapping(self.core.area)
        if licons.is_empty():
            return [Outcome(LICONS, math.inf, key, f"the p-tap ring {where} has no licon")]
        growth = self.core.growth(licons)
        if growth is None:
            return [Outcome(LICONS, math.inf, key,
                            f"the licons on the p-tap ring {where} do not close a loop around the bitcells "
                            f"across gaps up to {number(2 * MAX_GROWTH_UM)} um")]
        licon_gap = 2 * growth
        if licon_gap > limit:
            return [Outcome(LICONS, licon_gap, key,
                            f"the licons on the p-tap ring {where} leave a gap of {self.um(licon_gap)} um, "
                            f"over the {number(MAX_CONTACT_GAP_UM)} um allowed")]

        if self.met1_rings is None:
            self.met1_rings = self.rings(self.met1, self.met1_shapes, MAX_MET1_GAP_UM)
        if not self.met1_rings:
            if self.met1_failure is None:
                self.met1_failure = self.open_met1()
            return [Outcome(MET1_RING, 0, key, self.met1_failure)]

        # Mcons between the met1 ring and the li1 over the ring licons
        hull = db.Polygon(list(ring.each_point_hull()))
        enclosed = (hull.area() - ring.area()) * self.dbu ** 2
        li1 = self.li1.overlapping(licons)
        outcomes = []
        for met1 in self.met1_rings:
            pair = key + place(met1)
            along = self.span(met1)
            if self.labels.interacting(db.Region(met1)).is_empty():
                outcomes.append(Outcome(LABELLED, 0, pair, f"the met1 ring {along} carries no VSS label on 68/5"))
                continue
            mcons = self.mcon.overlapping(db.Region(met1)).overlapping(li1).not_overlapping(self.core.area)
            if mcons.is_empty():
                outcomes.append(Outcome(MCONS, math.inf, pair,
                                        f"no mcon joins the met1 ring {along} to the li1 "
                                        f"over the licons of the p-tap ring {where}"))
                continue
            growth = self.core.growth(mcons)
            if growth is None:
                outcomes.append(Outcome(MCONS, math.inf, pair,
                                        f"the mcons on the met1 ring {along} do not close a loop around the bitcells "
                                        f"across gaps up to {number(2 * MAX_GROWTH_UM)} um"))
                continue
            mcon_gap = 2 * growth
            if mcon_gap > limit:
                outcomes.append(Outcome(MCONS, mcon_gap, pair,
                                        f"the mcons on the met1 ring {along} leave a gap of {self.um(mcon_gap)} um, "
                                        f"over the {number(MAX_CONTACT_GAP_UM)} um allowed"))
                continue
            figures = GuardRing(
                tap_gap_um=0.0,
                licon_gap_um=round(licon_gap * self.dbu, 6),
                mcon_gap_um=round(mcon_gap * self.dbu, 6),
                licons=licons.count(),
                mcons=mcons.count(),
                enclosed_um2=round(enclosed, 6),
                bitcells=self.core.count,
            )
            outcomes.append(Outcome(PASSED, 0, pair, ring=figures))
        return outcomes

    def partial(self, region, name):
        """Name the closed ring that goes around the most bitcells, when it misses some."""
        best = None
        for polygon in region.each():
            if not polygon.holes() or not polygon.bbox().overlaps(self.core.extent):
                continue
            missed = self.core.missed(polygon)
            rank = (len(missed), place(polygon))
            if 0 < len(missed) < self.core.count and (best is None or rank < best[0]):
                best = (rank, polygon, missed)
        if best is None:
            return ""
        _, polygon, missed = best
        first = missed[0].bbox()
        return (f"the closed {name} ring {self.span(polygon)} encloses only {self.core.count - len(missed)} "
                f"of the {self.core.count} bitcells, missing one at ({self.um(first.left)}, {self.um(first.bottom)}) um")

    def nearest(self, region, shapes):
        growth = self.core.growth(self.core.ring(region, shapes))
        return "" if growth is None else f"the nearest ring has a gap of {self.um(2 * growth)} um"

    def open_tap(self):
        tap_rings = self.rings(self.tap, self.tap_shapes, MAX_TAP_GAP_UM)
        if tap_rings and (db.Region(tap_rings[0]) & self.psdm).is_empty():
            if (db.Region(tap_rings[0]) - self.nsdm).is_empty():
                details = ["the closed tap ring around them is under nsdm, so it is an n-tap ring"]
            else:
                details = ["the closed tap ring around them has no psdm over it"]
        else:
            details = [self.nearest(self.ptap, self.tap_shapes)]
            if tap_rings:
                details.append("the closed tap ring around them is not all under psdm")
            details.append(self.partial(self.ptap, "p-tap"))
        return explain("no closed p-tap ring encloses the bitcells", details)

    def open_met1(self):
        details = [self.nearest(self.met1, self.met1_shapes), self.partial(self.met1, "met1")]
        return explain("no closed met1 ring encloses the bitcells", details)


def explain(base, details):
    details = [detail for detail in details if detail]
    return f"{base} ({', and '.join(details)})" if details else base


def check(path, cell=None):
    layout, top = read(path, cell)
    return Check(layout, top).run()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onarow.checks.guard_ring",
                                     description="Check the p-tap and VSS met1 guard rings around an SRAM core.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", help="top cell, when the file holds several")
    args = parser.parse_args(argv)
    try:
        ring = check(args.gds, args.cell)
    except GuardRingError as error:
        print(f"guard ring: {error}", file=sys.stderr)
        return 1
    for name, value in ring.figures().items():
        print(f"{name} = {number(value, 6)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

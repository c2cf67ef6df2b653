#!/usr/bin/env python3
"""Guard ring of each pair and mirror cell, judged on its GDS.

Every transistor gate of a cell must lie in a hole of one closed ring of tap diffusion, and each metal of the
kit's contact stack must close round the gates over that tap. The cuts of each contact level must leave no stretch of
the ring uncovered longer than two of their pitches, and the tap must be a p-tap outside the n-well round NMOS gates
or an n-tap in the n-well round PMOS gates, each gate's type given by its implant and its well. The kit of a cell is
the name of its GDS's folder (build/KIT/CELL.gds), and the tool prints one line a cell and exits non-zero when any
cell fails.
"""

import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    datatype: int

    def __str__(self):
        return f"{self.name} {self.number}/{self.datatype}"


@dataclass(frozen=True)
class Cut:
    layer: Layer
    below: str
    above: str
    pitch: float

    @property
    def limit(self):
        return round(2 * self.pitch, 3)


@dataclass(frozen=True)
class Kit:
    diffusion: Layer
    tap: Layer
    poly: Layer
    nwell: Layer
    p_implant: Layer
    n_implant: Layer | None
    metals: tuple
    cuts: tuple


# Layer numbers are those of the kits' KLayout layer properties (sky130A.lyp and sg13g2.lyp). A cut's pitch is
# its width and spacing in the kit's Magic cifoutput (squares-grid). Magic can drop one cut where two contact tiles
# meet, which leaves a pitch and a spacing, while two missing cuts leave two pitches and a spacing, so the longest
# uncovered stretch allowed is two pitches.
SKY130_LICON = Layer("licon1", 66, 44)
SKY130_LI = Layer("li1", 67, 20)
SKY130_MCON = Layer("mcon", 67, 44)
SKY130_MET1 = Layer("met1", 68, 20)
SG13G2_ACTIV = Layer("Activ", 1, 0)
SG13G2_METAL1 = Layer("Metal1", 8, 0)

KITS = {
    "sky130": Kit(
        diffusion=Layer("diff", 65, 20), tap=Layer("tap", 65, 44), poly=Layer("poly", 66, 20),
        nwell=Layer("nwell", 64, 20), p_implant=Layer("psdm", 94, 20), n_implant=Layer("nsdm", 93, 44),
        metals=(SKY130_LI, SKY130_MET1),
        cuts=(Cut(SKY130_LICON, "tap", "li1", 0.34), Cut(SKY130_MCON, "li1", "met1", 0.36))),
    # the tap shares Activ with the transistors, and n+ is Activ without pSD
    "sg13g2": Kit(
        diffusion=SG13G2_ACTIV, tap=SG13G2_ACTIV, poly=Layer("GatPoly", 5, 0),
        nwell=Layer("NWell", 31, 0), p_implant=Layer("pSD", 14, 0), n_implant=None,
        metals=(SG13G2_METAL1,),
        cuts=(Cut(Layer("Cont", 6, 0), "Activ", "Metal1", 0.34),)),
}

# closing radii for finding where a ring is open, in um; a ring open by more than twice the last counts as missing
CLOSING_STEPS = [0.005 * 2 ** step for step in range(10)]


@dataclass
class Verdict:
    name: str
    faults: list = field(default_factory=list)
    summary: str = ""
    outer: tuple | None = None

    @property
    def closed(self):
        return not self.faults

    def line(self):
        if self.faults:
            return f"guard-ring: {self.name}: fails: " + "; ".join(self.faults)
        return f"guard-ring: {self.name}: {self.summary}"


class Cell:
    """The flat shapes of a GDS's one top cell, a region a layer."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(db.LayerInfo(layer.number, layer.datatype))
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def where(self, box):
        box = box.to_dtype(self.dbu)
        if box.width() == 0 and box.height() == 0:
            return f"the point ({box.left:.3f}, {box.bottom:.3f}) um"
        return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def apart(region):
    """REGION merged with its pieces that touch only at a point kept apart, as Magic's extraction keeps them."""
    merged = region.merged(True, 0)
    merged.min_coherence = True
    return merged


def hole_region(polygon, index):
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def touches(shape, region):
    return not (db.Region(shape).sized(1) & region).is_empty()


def enclosure(region, gates, devices):
    """The polygon of REGION whose holes hold the most gates, with those holes as a Region, or None.

    All the holes of a polygon count together when each holds whole the devices of its gates, as where tap strips
    between the rows join the ring. A strip through a device does not part two holes of one ring, and then only the
    polygon's one hole that holds the most gates counts.
    """
    best = None
    for polygon in region.each():
        filled = []
        for index in range(polygon.holes()):
            hole = hole_region(polygon, index)
            inside = gates.inside(hole)
            if not inside.is_empty():
                filled.append((inside.count(), hole, (devices.interacting(inside) - hole).is_empty()))
        if not filled:
            continue
        if all(whole for _, _, whole in filled):
            held = sum(count for count, _, _ in filled)
            holes = db.Region()
            for _, hole, _ in filled:
                holes += hole
        else:
            held, holes, _ = max(filled, key=lambda entry: entry[0])
        if best is None or held > best[0]:
            best = (held, polygon, holes)
    return None if best is None else best[1:]


def holds(region, gates, devices):
    """Whether the holes of one polygon of REGION hold every gate."""
    found = enclosure(region, gates, devices)
    return found is not None and (gates - gates.inside(found[1])).is_empty()


def touch_points(region):
    """The points where two pieces of REGION, or one piece and itself, touch with nothing else between them."""
    seen = Counter()
    for polygon in apart(region).each():
        contours = [polygon.each_point_hull()] + [polygon.each_point_hole(index) for index in range(polygon.holes())]
        for contour in contours:
            for point in contour:
                seen[point.x, point.y] += 1
    return [db.Box(x, y, x, y) for (x, y), times in sorted(seen.items()) if times > 1]


def opening(region, gates, dbu):
    """Where REGION is open round the gates: the closed-up ring, its holes and the places that close it, or None.

    The pieces are closed up in growing steps. The first step whose holes hold every gate, or else the first that
    holds the most, gives the fills that join a hole to the outside, and each is named by its box or, where two
    pieces touch at a point, by that point.
    """
    # No closing joins two pieces that touch only at a point, so each such point is bridged one unit wide first.
    # A fill counts only where it joins a hole to the outside, not where it closes a notch or joins a strip.
    points = touch_points(region)
    bridged = region + db.Region([point.enlarged(1, 1) for point in points])
    chosen = None
    for step in CLOSING_STEPS:
        radius = round(step / dbu)
        best = None
        for polygon in apart(bridged.sized(radius).sized(-radius)).each():
            holes = db.Region()
            for index in range(polygon.holes()):
                holes += hole_region(polygon, index)
            held = gates.interacting(holes).count()
            if held and (best is None or held > best[0]):
                best = (held, polygon, holes)
        if best is None:
            continue
        held, polygon, holes = best
        hull = db.Polygon(list(polygon.each_point_hull()))
        outside = db.Region(polygon.bbox().enlarged(1, 1)) - db.Region(hull)
        fills = [piece for piece in (db.Region(polygon) - region).each()
                 if touches(piece, holes) and touches(piece, outside)]
        if fills and (chosen is None or held > chosen[0]):
            chosen = (held, polygon, holes, fills)
        if chosen is not None and chosen[0] == gates.count():
            break
    if chosen is None:
        return None
    _, polygon, holes, fills = chosen
    band = (region & db.Region(polygon)) + db.Region(fills)
    places = []
    for fill in fills:
        box = fill.bbox()
        places.append(next((point for point in points if box.inside(point.enlarged(1, 1))), box))
    return band.merged(), holes, sorted(places, key=lambda box: (box.left, box.bottom))


def across(pieces, band, holes):
    """The boxes of those PIECES of BAND that reach from one of its HOLES to its outside, left to right."""
    outside = db.Region(band.bbox().enlarged(1, 1)) - band.hulls()
    found = [piece.bbox() for piece in pieces.each() if touches(piece, holes) and touches(piece, outside)]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def ring_of(cell, region, gates, devices, label, missing):
    """The ring of REGION round the gates as a Region, the holes that hold them, and the fault, if any."""
    if region.is_empty():
        return None, None, missing
    region = apart(region)
    found = enclosure(region, gates, devices)
    if found is not None:
        polygon, holes = found
        outside = gates - gates.inside(holes)
        if outside.is_empty():
            return db.Region(polygon), holes, None
    opened = opening(region, gates, cell.dbu)
    if opened is not None:
        band, holes, places = opened
        return band, holes, f"{label} open at " + " and at ".join(cell.where(place) for place in places)
    if found is None:
        return None, None, f"no {label} ring round the gates"
    first = sorted(piece.bbox() for piece in outside.each())[0]
    return db.Region(polygon), holes, (f"{outside.count()} of {gates.count()} gates lie outside the {label} ring, "
                                       f"the first at {cell.where(first)}")


def grown(cover, band, reach):
    """COVER grown by a diamond of radius REACH, within BAND."""
    diamond = db.Polygon([db.Point(reach, 0), db.Point(0, reach), db.Point(-reach, 0), db.Point(0, -reach)])
    return (cover.minkowski_sum(diamond) & band).merged()


def least(closes, low, high):
    """The least whole reach in (LOW, HIGH] at which CLOSES holds, or None."""
    if not closes(high):
        return None
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if closes(middle) else (middle, high)
    return high


def tap_type(kit, tap, nwell, p_implant, n_implant):
    """p-tap or n-tap by the implant and well over all of TAP, or None for neither."""
    outside = (tap & nwell).is_empty()
    inside = (tap - nwell).is_empty()
    p_plus = (tap - p_implant).is_empty()
    no_p = (tap & p_implant).is_empty()
    if kit.n_implant is None:
        n_plus = no_p
    else:
        n_plus = no_p and (tap - n_implant).is_empty()
        p_plus = p_plus and (tap & n_implant).is_empty()
    if p_plus and outside:
        return "p-tap"
    if n_plus and inside:
        return "n-tap"
    return None


def type_names(kit):
    """Each tap type with its article and its layers, as a fault names it."""
    n_implant = kit.n_implant.name if kit.n_implant else f"no {kit.p_implant.name}"
    return {"p-tap": f"a p-tap ({kit.p_implant.name}, outside {kit.nwell.name})",
            "n-tap": f"an n-tap ({n_implant}, in {kit.nwell.name})"}


def implant_names(kit):
    """The two implants a gate can have, as a fault names them."""
    n_implant = kit.n_implant.name if kit.n_implant else f"no {kit.p_implant.name}"
    return {"p": f"p+ ({kit.p_implant.name})", "n": f"n+ ({n_implant})"}


def by_implant(kit, gates, p_implant, n_implant):
    """The gates that are p+ all over and those that are n+ all over."""
    if kit.n_implant is None:
        return gates.inside(p_implant), gates.outside(p_implant)
    return gates.inside(p_implant).outside(n_implant), gates.inside(n_implant).outside(p_implant)


def first_box(region):
    return min(piece.bbox() for piece in region.each())


def read(path, verdict):
    if not path.is_file():
        verdict.faults.append(f"no GDS at {path}")
        return None
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        verdict.faults.append(f"{path} is not a readable GDS: {error}")
        return None
    tops = layout.top_cells()
    if len(tops) != 1:
        verdict.faults.append(f"{path} has {len(tops)} top cells, not one")
        return None
    return Cell(layout, tops[0])


def judge(path):
    path = Path(path)
    verdict = Verdict(f"{path.parent.name}/{path.stem}")
    kit = KITS.get(path.parent.name)
    if kit is None:
        verdict.faults.append(f"unknown kit '{path.parent.name}' (the GDS's folder), not one of {', '.join(KITS)}")
        return verdict
    cell = read(path, verdict)
    if cell is None:
        return verdict

    # gates and their type, from their well and their implant together
    diffusion = cell.region(kit.diffusion)
    nwell = cell.region(kit.nwell)
    p_implant = cell.region(kit.p_implant)
    n_implant = cell.region(kit.n_implant) if kit.n_implant else db.Region()
    gates = cell.region(kit.poly) & diffusion
    if gates.is_empty():
        verdict.faults.append(f"no transistor gate ({kit.poly.name} over {kit.diffusion.name}), so nothing to guard")
        return verdict
    count = gates.count()
    in_well = gates.inside(nwell)
    out_of_well = gates.outside(nwell)
    straddling = gates - in_well - out_of_well
    if not straddling.is_empty():
        verdict.faults.append(f"a gate at {cell.where(first_box(straddling))} straddles the {kit.nwell.name} edge")
        return verdict
    p_plus, n_plus = by_implant(kit, gates, p_implant, n_implant)
    implants = implant_names(kit)
    mixed = gates - p_plus - n_plus
    if not mixed.is_empty():
        verdict.faults.append(f"{mixed.count()} of {count} gates are neither wholly {implants['p']} nor wholly "
                              f"{implants['n']}, the first at {cell.where(first_box(mixed))}")
    kinds = {f"a {implants['p']} gate outside {kit.nwell.name}": p_plus & out_of_well,
             f"an {implants['n']} gate in {kit.nwell.name}": n_plus & in_well}
    kinds = {name: region for name, region in kinds.items() if not region.is_empty()}
    if kinds:
        name = min(kinds, key=lambda name: first_box(kinds[name]))
        verdict.faults.append(f"the implant and well of {sum(region.count() for region in kinds.values())} of "
                              f"{count} gates disagree, the first {name} at {cell.where(first_box(kinds[name]))}")
        return verdict
    # A gate that is partly under the other implant takes its type from its well, so that its ring is judged too.
    pmos = in_well
    nmos = out_of_well
    if not pmos.is_empty() and not nmos.is_empty():
        verdict.faults.append(f"{nmos.count()} NMOS and {pmos.count()} PMOS gates in one cell; each type needs "
                              "its own ring, which this check does not judge")
        return verdict
    devices, needed = ("PMOS", "n-tap") if nmos.is_empty() else ("NMOS", "p-tap")

    # tap
    if kit.tap == kit.diffusion:
        if devices == "NMOS":
            transistors = diffusion - p_implant - nwell
        else:
            transistors = diffusion & p_implant & nwell
        tap = diffusion - transistors
        missing = f"no tap ring: the cell has no {kit.tap} but the transistors'"
    else:
        transistors = diffusion
        tap = cell.region(kit.tap)
        missing = f"no tap ring: the cell has no {kit.tap}"
    band, holes, fault = ring_of(cell, tap, gates, transistors, kit.tap.name, missing)
    if band is None:
        verdict.faults.append(fault)
        return verdict
    if fault:
        verdict.faults.append(fault)
    guarded = gates.inside(holes)
    box = band.bbox().to_dtype(cell.dbu)
    verdict.outer = (box.left, box.bottom, box.right, box.top)
    kind = tap_type(kit, tap & band, nwell, p_implant, n_implant)
    names = type_names(kit)
    if kind is None:
        verdict.faults.append(f"the {kit.tap.name} ring is neither {names['p-tap']} nor {names['n-tap']}")
    elif kind != needed:
        verdict.faults.append(f"{names[kind]} ring round {devices} gates, which need {names[needed]}")

    # metals over the tap
    layers = {kit.tap.name: tap & band}
    for metal in kit.metals:
        layers[metal.name] = cell.region(metal) & band
        _, _, fault = ring_of(cell, layers[metal.name], guarded, transistors, f"{metal.name} over the tap",
                              f"no {metal.name} over the tap ring")
        if fault:
            verdict.faults.append(fault)

    # Each level's cuts are grown by a diamond of half the limit, so that two cuts no further apart than the limit
    # join, counted along both sides round a corner. The shapes are doubled first so that half of any length is
    # whole, and a diamond's radius there is the stretch it bridges in the cell's own units.
    twice = db.ICplxTrans(2.0)
    band_twice = band.transformed(twice)
    guarded_twice = guarded.transformed(twice)
    holes_twice = holes.transformed(twice)
    transistors_twice = transistors.transformed(twice)
    ceiling = round(2 * CLOSING_STEPS[-1] / cell.dbu)
    for cut in kit.cuts:
        cover = (cell.region(cut.layer) & layers[cut.below] & layers[cut.above]).transformed(twice)
        if cover.is_empty():
            verdict.faults.append(f"no {cut.layer.name} over the tap ring")
            continue
        limit = round(cut.limit / cell.dbu)
        at_limit = grown(cover, band_twice, limit)
        if holds(at_limit, guarded_twice, transistors_twice):
            continue
        longest = least(lambda reach: holds(grown(cover, band_twice, reach), guarded_twice, transistors_twice),
                        limit, ceiling)
        if longest is None:
            verdict.faults.append(f"no {cut.layer.name} over more than {ceiling * cell.dbu:g} um of the ring")
            continue
        fault = f"no {cut.layer.name} over {longest * cell.dbu:.3f} um of the ring, past the limit of {cut.limit} um"
        places = across(band_twice - at_limit, band_twice, holes_twice)
        if places:
            half = db.ICplxTrans(0.5)
            fault += ", at " + " and at ".join(cell.where(place.transformed(half)) for place in places)
        verdict.faults.append(fault)

    if not verdict.faults:
        left, bottom, right, top = verdict.outer
        rooms = f" in {holes.count()} holes" if holes.count() > 1 else ""
        verdict.summary = (f"closed {needed} ring round {count} {devices} gates{rooms}, outer box ({left:.3f}, "
                           f"{bottom:.3f}) to ({right:.3f}, {top:.3f}) um")
    return verdict


def main(arguments):
    if not arguments:
        print("guard-ring: no cell is given, so nothing is judged", file=sys.stderr)
        return 2
    failed = False
    for argument in arguments:
        verdict = judge(argument)
        print(verdict.line(), flush=True)
        failed = failed or not verdict.closed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Guard ring of each pair and mirror cell, judged on its GDS.

Every transistor gate of a cell must lie in the hole of one closed ring of tap diffusion, and each metal of the
kit's contact stack must close round the gates over that tap. The cuts of each contact level must leave no stretch of
the ring uncovered longer than two of their pitches, and the tap must be a p-tap outside the n-well round NMOS gates
or an n-tap in the n-well round PMOS gates. The kit of a cell is the name of its GDS's folder (build/KIT/CELL.gds),
and the tool prints one line a cell and exits non-zero when any cell fails.
"""

import sys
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
        return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def hole_region(polygon, index):
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def touches(shape, region):
    return not (db.Region(shape).sized(1) & region).is_empty()


def best_hole(region, gates):
    """The polygon of REGION with the one hole that holds the most gates, with that hole, or None."""
    best = None
    for polygon in region.each():
        for index in range(polygon.holes()):
            hole = hole_region(polygon, index)
            held = gates.inside(hole).count()
            if held and (best is None or held > best[0]):
                best = (held, polygon, hole)
    return None if best is None else best[1:]


def opening(region, gates, dbu):
    """Where REGION is open round the gates: the closed-up ring, its holes and the fills that close it, or None."""
    # Shapes over the gates' box (tap strips between rows, routing) are left out, so that the closing joins only
    # the ring's own pieces. A fill counts only where it joins a hole to the outside, not where it closes a notch.
    pieces = region.not_interacting(db.Region(gates.bbox()))
    for step in CLOSING_STEPS:
        radius = round(step / dbu)
        best = None
        for polygon in pieces.sized(radius).sized(-radius).each():
            holes = db.Region()
            for index in range(polygon.holes()):
                holes += hole_region(polygon, index)
            held = gates.inside(holes).count()
            if held and (best is None or held > best[0]):
                best = (held, polygon, holes)
        if best is None:
            continue
        _, polygon, holes = best
        hull = db.Polygon(list(polygon.each_point_hull()))
        outside = db.Region(polygon.bbox().enlarged(1, 1)) - db.Region(hull)
        fills = [piece for piece in (db.Region(polygon) - pieces).each()
                 if touches(piece, holes) and touches(piece, outside)]
        if fills:
            fills.sort(key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
            band = (pieces & db.Region(polygon)) + db.Region(fills)
            return band.merged(), holes, fills
    return None


def ring_of(cell, region, gates, label, missing):
    """The ring of REGION round the gates as a Region, the hole that holds them, and the fault, if any."""
    if region.is_empty():
        return None, None, missing
    found = best_hole(region, gates)
    if found is not None:
        return db.Region(found[0]), found[1], None
    opened = opening(region, gates, cell.dbu)
    if opened is None:
        return None, None, f"no {label} ring round the gates"
    band, _, fills = opened
    return band, None, f"{label} open at " + " and at ".join(cell.where(fill.bbox()) for fill in fills)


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

    # gates and their type
    diffusion = cell.region(kit.diffusion)
    nwell = cell.region(kit.nwell)
    gates = cell.region(kit.poly) & diffusion
    if gates.is_empty():
        verdict.faults.append(f"no transistor gate ({kit.poly.name} over {kit.diffusion.name}), so nothing to guard")
        return verdict
    pmos = gates.inside(nwell)
    nmos = gates.outside(nwell)
    straddling = gates - pmos - nmos
    if not straddling.is_empty():
        box = sorted(piece.bbox() for piece in straddling.each())[0]
        verdict.faults.append(f"a gate at {cell.where(box)} straddles the {kit.nwell.name} edge")
        return verdict
    if not pmos.is_empty() and not nmos.is_empty():
        verdict.faults.append(f"{nmos.count()} NMOS and {pmos.count()} PMOS gates in one cell; each type needs "
                              "its own ring, which this check does not judge")
        return verdict
    devices, needed = ("PMOS", "n-tap") if nmos.is_empty() else ("NMOS", "p-tap")
    count = gates.count()

    # tap
    p_implant = cell.region(kit.p_implant)
    n_implant = cell.region(kit.n_implant) if kit.n_implant else db.Region()
    if kit.tap == kit.diffusion:
        if devices == "NMOS":
            transistors = diffusion - p_implant - nwell
        else:
            transistors = diffusion & p_implant & nwell
        tap = diffusion - transistors
        missing = f"no tap ring: the cell has no {kit.tap} but the transistors'"
    else:
        tap = cell.region(kit.tap)
        missing = f"no tap ring: the cell has no {kit.tap}"
    band, hole, fault = ring_of(cell, tap, gates, kit.tap.name, missing)
    if band is None:
        verdict.faults.append(fault)
        return verdict
    if fault:
        verdict.faults.append(fault)
    else:
        outside = sorted(piece.bbox() for piece in (gates - gates.inside(hole)).each())
        if outside:
            verdict.faults.append(f"{len(outside)} of {count} gates lie outside the {kit.tap.name} ring, the first "
                                  f"at {cell.where(outside[0])}")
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
        _, _, fault = ring_of(cell, layers[metal.name], gates, f"{metal.name} over the tap",
                              f"no {metal.name} over the tap ring")
        if fault:
            verdict.faults.append(fault)

    # Each level's cuts are grown by a diamond of half the limit, so that two cuts no further apart than the limit
    # join, counted along both sides round a corner. The shapes are doubled first so that half of any length is
    # whole, and a diamond's radius there is the stretch it bridges in the cell's own units.
    twice = db.ICplxTrans(2.0)
    band_twice = band.transformed(twice)
    gates_twice = gates.transformed(twice)
    ceiling = round(2 * CLOSING_STEPS[-1] / cell.dbu)
    for cut in kit.cuts:
        cover = (cell.region(cut.layer) & layers[cut.below] & layers[cut.above]).transformed(twice)
        if cover.is_empty():
            verdict.faults.append(f"no {cut.layer.name} over the tap ring")
            continue
        limit = round(cut.limit / cell.dbu)
        at_limit = grown(cover, band_twice, limit)
        if best_hole(at_limit, gates_twice) is not None:
            continue
        longest = least(lambda reach: best_hole(grown(cover, band_twice, reach), gates_twice) is not None,
                        limit, ceiling)
        if longest is None:
            verdict.faults.append(f"no {cut.layer.name} over more than {ceiling * cell.dbu:g} um of the ring")
            continue
        fault = f"no {cut.layer.name} over {longest * cell.dbu:.3f} um of the ring, past the limit of {cut.limit} um"
        opened = opening(at_limit, gates_twice, cell.dbu / 2)
        if opened is not None:
            half = db.ICplxTrans(0.5)
            fault += ", at " + " and at ".join(cell.where(fill.bbox().transformed(half)) for fill in opened[2])
        verdict.faults.append(fault)

    if not verdict.faults:
        left, bottom, right, top = verdict.outer
        verdict.summary = (f"closed {needed} ring round {count} {devices} gates, outer box ({left:.3f}, {bottom:.3f}) "
                           f"to ({right:.3f}, {top:.3f}) um")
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

"""Builder of the guard-ring check's test cells: three gates in a tap ring, written as GDS at test time.

Coordinates are in nm on the 5 nm grid. The diffusion is 4 x 2 um at the origin with three 0.5 um gates across it,
and the ring's inner box lies 0.5 um outside the gates' poly. Each option plants one fault.
"""

from dataclasses import dataclass

import klayout.db as db


@dataclass(frozen=True)
class Level:
    cut: tuple
    below: str
    above: str
    size: int
    space: int


@dataclass(frozen=True)
class Kit:
    diffusion: tuple
    tap: tuple
    poly: tuple
    nwell: tuple
    p_implant: tuple
    n_implant: tuple | None
    metals: dict
    levels: tuple
    width: int


# layers from the kits' KLayout layer properties, cut sizes and spacings from the kits' Magic cifoutput
KITS = {
    "sky130": Kit(diffusion=(65, 20), tap=(65, 44), poly=(66, 20), nwell=(64, 20), p_implant=(94, 20),
                  n_implant=(93, 44), metals={"li1": (67, 20), "met1": (68, 20)},
                  levels=(Level((66, 44), "tap", "li1", 170, 170), Level((67, 44), "li1", "met1", 170, 190)),
                  width=410),
    "sg13g2": Kit(diffusion=(1, 0), tap=(1, 0), poly=(5, 0), nwell=(31, 0), p_implant=(14, 0), n_implant=None,
                  metals={"Metal1": (8, 0)}, levels=(Level((6, 0), "tap", "Metal1", 160, 180),), width=300),
}

DIFFUSION = (0, 0, 4000, 2000)
FINGERS = ((500, 1000), (1750, 2250), (3000, 3500))
POLY_Y = (-200, 2200)
SPACE = 500
GRID = 5
# an island's diffusion reaches this far past its gate's poly on both sides
ISLAND_REACH = 250
# the right side's cut in the tap or the top metal starts here
GAP_Y = 1000
# the bottom side's cut gap follows this many cuts from the corner
GAP_AFTER = 3


def grow(box, by):
    x0, y0, x1, y1 = box
    return (x0 - by, y0 - by, x1 + by, y1 + by)


def frame(outer, inner):
    return db.Region(db.Box(*outer)) - db.Region(db.Box(*inner))


def centres(start, end, pitch, gap=None):
    """Cut centres from START towards END, one a pitch, and one cut GAP further on after GAP_AFTER cuts."""
    step = 1 if end > start else -1
    found = []
    position = start
    while (end - position) * step > 0:
        found.append(position)
        position += step * pitch
        if gap is not None and len(found) == GAP_AFTER:
            position = found[-1] + step * gap
    return found


def cuts(centre_box, level, gap=None, corner=None):
    """Cut boxes round the ring's centre line, each side from its first corner, the gap on the bottom side.

    With CORNER, the bottom right corner's cut is left out and the bottom side's last cut ends CORNER short of the
    right side's column of cuts, so that the stretch round the corner is CORNER and one cut spacing.
    """
    x0, y0, x1, y1 = centre_box
    pitch = level.size + level.space
    half = level.size // 2
    bottom = centres(x0, x1, pitch, None if gap is None else gap + level.size)
    right = centres(y0, y1, pitch)
    if corner is not None:
        end = x1 - half - corner
        bottom = [x for x in bottom if x + half + level.space <= end - level.size] + [end - half]
        right = right[1:]
    points = [(x, y0) for x in bottom]
    points += [(x1, y) for y in right]
    points += [(x, y1) for x in centres(x1, x0, pitch)]
    points += [(x0, y) for y in centres(y1, y0, pitch)]
    return db.Region([db.Box(x - half, y - half, x + half, y + half) for x, y in points])


def write(path, kit="sky130", devices="n", tap="p", tap_gap=0, metal_gap=0, cut_gap=None, corner_gap=None,
          short=False, metals=True, both=False, divider=None, islands=False, well_edge=None,
          device_implant=None, implant_end=None):
    """Write one cell; returns the ring's outer box in um.

    devices: "n", "p" or None (no gate); tap: "p" or "n"; tap_gap, metal_gap: width in nm of a cut across the
    right side's tap or top metal; cut_gap: (level, nm) for an edge-to-edge gap between two cuts of that level on
    the bottom side; corner_gap: (level, nm) for the bottom right corner's stretch of that level along both sides;
    short: the inner box ends one grid step inside the last gate; metals: False leaves out every
    metal and cut; both: a PMOS copy of the devices above the NMOS ones, in an n-well of its own; divider: the
    left edge in nm of a 0.2 um tap strip across the ring's hole, which splits it in two; islands: each gate on a
    diffusion island of its own that reaches ISLAND_REACH past its poly, each island and the divider under their
    own implant only, and the divider outside the devices' n-well or in the ring's; well_edge: the right edge in nm
    of an n-well over the NMOS devices' left end; device_implant: "p", "n" or "none" for the devices' implant in
    place of their own; implant_end: the right edge in nm of the devices' implant.
    """
    table = KITS[kit]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)
    shapes = {}

    def paint(layer, region):
        shapes.setdefault(layer, db.Region())
        shapes[layer] += region

    # devices
    rows = [] if devices is None else [(devices, 0)]
    if both:
        rows.append(("p", 4000))
    top = POLY_Y[1] + max((lift for _, lift in rows), default=0)
    inner = (DIFFUSION[0] - SPACE, POLY_Y[0] - SPACE, DIFFUSION[2] + SPACE, top + SPACE)
    strip = db.Region()
    if divider is not None:
        strip = db.Region(db.Box(divider, inner[1], divider + 200, inner[3]))
    for kind, lift in rows:
        diffusion = db.Box(DIFFUSION[0], DIFFUSION[1] + lift, DIFFUSION[2], DIFFUSION[3] + lift)
        if islands:
            pieces = db.Region([db.Box(x0 - ISLAND_REACH, diffusion.bottom, x1 + ISLAND_REACH, diffusion.top)
                                for x0, x1 in FINGERS])
            implanted = pieces
        else:
            pieces = db.Region(diffusion)
            implanted = db.Region(diffusion.enlarged(100, 100))
        if implant_end is not None:
            implanted &= db.Region(db.Box(inner[0], inner[1], implant_end, inner[3]))
        paint(table.diffusion, pieces)
        for x0, x1 in FINGERS:
            paint(table.poly, db.Region(db.Box(x0, POLY_Y[0] + lift, x1, POLY_Y[1] + lift)))
        drawn = device_implant or kind
        layer = table.p_implant if drawn == "p" else table.n_implant if drawn == "n" else None
        if layer is not None:
            paint(layer, implanted)
        if kind == "p" and (tap == "p" or both):
            paint(table.nwell, db.Region(diffusion.enlarged(200, 400)) - (strip if islands else db.Region()))
        if kind == "n" and well_edge is not None:
            paint(table.nwell, db.Region(db.Box(DIFFUSION[0] - 300, diffusion.bottom - 100, well_edge,
                                                diffusion.top + 100)))
    if devices is None:
        paint(table.diffusion, db.Region(db.Box(*DIFFUSION)))

    # ring
    if short:
        inner = (inner[0], inner[1], FINGERS[-1][1] - GRID, inner[3])
    outer = grow(inner, table.width)
    band = frame(outer, inner)
    opening = db.Region(db.Box(inner[2], GAP_Y, outer[2], GAP_Y + tap_gap)) if tap_gap else db.Region()
    paint(table.tap, band - opening)
    implant = table.p_implant if tap == "p" else table.n_implant
    if divider is not None:
        paint(table.tap, strip)
        if islands and implant is not None:
            paint(implant, strip)
    if implant is not None:
        paint(implant, frame(grow(outer, 100), grow(inner, -100)))
    if tap == "n":
        if devices == "p" and not both:
            paint(table.nwell, db.Region(db.Box(*grow(outer, 300))))
        else:
            paint(table.nwell, frame(grow(outer, 200), grow(inner, -200)) + (strip if islands else db.Region()))

    # metals and cuts
    if metals:
        names = list(table.metals)
        for name, layer in table.metals.items():
            cut = db.Region()
            if metal_gap and name == names[-1]:
                cut = db.Region(db.Box(inner[2], GAP_Y, outer[2], GAP_Y + metal_gap))
            paint(layer, band - cut)
        centre_box = grow(inner, table.width // 2)
        for index, level in enumerate(table.levels):
            gap = cut_gap[1] if cut_gap is not None and cut_gap[0] == index else None
            corner = corner_gap[1] - level.space if corner_gap is not None and corner_gap[0] == index else None
            paint(level.cut, cuts(centre_box, level, gap, corner))

    for (number, datatype), region in shapes.items():
        cell.shapes(layout.layer(number, datatype)).insert(region.merged())
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return tuple(value / 1000 for value in outer)

import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# The kit's rules LU.a and LU.b on a built GDS, per portion of diffusion. The kit's deck checks
# LU.b with not_interacting, which passes any diffusion shape that reaches into the grown ties,
# however far the rest of it runs.
LIMIT = 20.0                                     # um, LU.a and LU.b
STEP = 0.5                                       # um, growth step inside a well
RESOLUTION = 0.1                                 # um, worst distance in the substrate
SIDES = 64

# Ties grow by a polygon inscribed in a circle, so no point beyond the distance counts as covered.
# The kit grows by octagons, whose corners reach 8 % farther along the diagonals.


class InputError(Exception):
    pass


def disk(radius, dbu):
    """Vertices on the axes, so a tie's straight edge grows by exactly the radius."""
    size = radius / dbu
    points = []
    for index in range(SIDES):
        angle = 2 * math.pi * index / SIDES
        points.append(db.Point(int(size * math.cos(angle)), int(size * math.sin(angle))))
    return db.Polygon(points)


def layer_map():
    """Layer numbers by name from the kit's KLayout layer properties."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise InputError(f"no layer map at {path}")
    layers = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            layers[name] = (int(number), int(datatype))
    return layers


def read(path, cell_name):
    if not os.path.isfile(path):
        raise InputError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"can't read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f"no cell {cell_name} in {path}")
    return layout, cell


def regions(layout, cell):
    layers = layer_map()
    wanted = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "DigiSub.drawing"]
    missing = [name for name in wanted if name not in layers]
    if missing:
        raise InputError("layer map lacks " + ", ".join(missing))

    def flat(name):
        index = layout.find_layer(*layers[name])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    active, psd, nsd_block = flat("Activ.drawing"), flat("pSD.drawing"), flat("nSD.block")
    nwell, pwell_block, digisub = flat("NWell.drawing"), flat("PWell.block"), flat("DigiSub.drawing")

    # DERIVED LAYERS
    # As the kit's deck derives them: N+ is Activ outside pSD and the nSD block, P+ is Activ in
    # pSD, and the substrate is the extent less NWell, the PWell block and DigiSub's edge.
    extent = db.Region(cell.bbox())
    digisub_edge = digisub - digisub.sized(-1)
    substrate = extent - pwell_block - nwell - digisub_edge
    nplus = active - (psd + nsd_block)
    pplus = active & psd
    return {
        "nplus": nplus & substrate,
        "ptap": pplus & substrate,
        "pplus": pplus & nwell,
        "ntap": nplus & nwell,
        "nwell": nwell,
        "active": active,
    }


def centre(region, dbu):
    box = region.bbox()
    return (box.center().x * dbu, box.center().y * dbu)


def substrate_cover(diffusion, ties, dbu):
    """LU.b: the area beyond LIMIT, and the worst distance by bisection with where it lies."""
    def left(radius):
        return diffusion - ties.minkowski_sum(disk(radius, dbu)).merged()

    beyond = left(LIMIT).area() * dbu * dbu
    box = (diffusion + ties).bbox()
    low, high = 0.0, (box.width() + box.height()) * dbu
    if not left(high).is_empty():
        raise InputError("N+ diffusion that no substrate tie reaches")
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if left(middle).is_empty():
            high = middle
        else:
            low = middle
    remaining = left(low)
    return beyond, high, centre(remaining, dbu) if not remaining.is_empty() else None


def well_cover(diffusion, ties, well, dbu):
    """LU.a in one well: ties grow in steps clipped to the well, as the kit's deck grows them.

    Returns the area beyond LIMIT, the worst distance and where the last portion lies.
    """
    step = disk(STEP, dbu)
    uncovered = diffusion - ties
    grown, distance, beyond, last = ties.dup(), 0.0, 0.0, None

    # No path inside a well is longer than half its perimeter
    steps_left = int(math.ceil(well.perimeter() * dbu / 2 / STEP)) + 2
    while not uncovered.is_empty():
        if steps_left == 0:
            raise InputError("P+ diffusion that no well tie reaches inside its well")
        steps_left -= 1
        grown = grown.minkowski_sum(step).merged() & well
        distance += STEP
        last = uncovered
        uncovered = uncovered - grown
        if abs(distance - LIMIT) < 1e-9:
            beyond = uncovered.area() * dbu * dbu
    return beyond, distance, centre(last, dbu) if last is not None else None


def wells_cover(pplus, ntap, nwell, dbu):
    """LU.a well by well, so growth never jumps from one well into its neighbour."""
    beyond, worst, where = 0.0, 0.0, None
    for island in nwell.each():
        region = db.Region(island)
        diffusion = pplus & region
        if diffusion.is_empty():
            continue
        ties = ntap & region
        if ties.is_empty():
            beyond += diffusion.area() * dbu * dbu
            worst, where = math.inf, centre(diffusion, dbu)
            continue
        area, distance, place = well_cover(diffusion, ties, region, dbu)
        beyond += area
        if distance > worst:
            worst, where = distance, place
    return beyond, worst, where


def describe(label, total, ties, beyond, worst, where):
    place = f" at ({where[0]:.1f}, {where[1]:.1f})" if where else ""
    reach = "a well without a tie" if math.isinf(worst) else f"worst {math.ceil(worst * 10 - 1e-6) / 10:.1f} um{place}"
    print(f"{label}: {total:.1f} um2 beside {ties} ties, {beyond:.1f} um2 beyond {LIMIT:g} um, {reach}")


def check(path, cell_name):
    layout, cell = read(path, cell_name)
    dbu = layout.dbu
    shapes = regions(layout, cell)
    if shapes["active"].is_empty():
        raise InputError(f"cell {cell_name} holds no diffusion")
    if shapes["ptap"].is_empty():
        raise InputError(f"cell {cell_name} holds no substrate tie")
    if not shapes["pplus"].is_empty() and shapes["ntap"].is_empty():
        raise InputError(f"cell {cell_name} has P+ diffusion in NWell but no well tie")

    print(f"latch-up check of {cell_name} in {path}")

    # LU.b
    nplus, ptap = shapes["nplus"], shapes["ptap"]
    beyond_b, worst_b, where_b = substrate_cover(nplus, ptap, dbu) if not nplus.is_empty() else (0.0, 0.0, None)
    describe("N+ in substrate (LU.b)", nplus.area() * dbu * dbu, ptap.count(), beyond_b, worst_b, where_b)

    # LU.a
    pplus, ntap = shapes["pplus"], shapes["ntap"]
    beyond_a, worst_a, where_a = wells_cover(pplus, ntap, shapes["nwell"], dbu)
    describe("P+ in NWell (LU.a)", pplus.area() * dbu * dbu, ntap.count(), beyond_a, worst_a, where_a)

    failed = beyond_a > 0 or beyond_b > 0
    print("LATCHUP FAIL" if failed else "LATCHUP PASS")
    return 1 if failed else 0


def main(arguments):
    if len(arguments) != 2:
        print("usage: latchup.py GDS CELL", file=sys.stderr)
        return 2
    try:
        return check(*arguments)
    except InputError as error:
        print(f"latch-up check can't run: {error}", file=sys.stderr)
        print("LATCHUP FAIL")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

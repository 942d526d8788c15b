"""Own measurement of two of the kit's rules on a drawn layout: the LU.b tie distance and the space beside wide metal."""
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0)}
TIE_DISTANCE_UM = 20.0

# (width the line reaches, parallel run it exceeds, least space), in um
WIDE_RULES = {"metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]}
WIDE_RULES.update({name: [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)] for name in ("metal2", "metal3", "metal4", "metal5")})


def load(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    return layout.dbu, region


def disc(radius, points=128):
    """A polygon inscribed in a circle, so that growing by it never reaches farther than the radius."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])


def tie_distance(nplus, ties, dbu, resolution_um=0.01):
    """Largest distance in um from any point of nplus to the nearest tie, to within the resolution."""
    if nplus.is_empty():
        raise ValueError("no N+ active outside a well")
    if ties.is_empty():
        raise ValueError("no substrate tie")

    def covered(radius):
        return (nplus - ties.minkowski_sum(disc(radius))).is_empty()

    low, high = 0, round((nplus + ties).bbox().perimeter() / 2)
    if not covered(high):
        raise ValueError("N+ active lies beyond the reach of every tie")
    while (high - low) * dbu > resolution_um:
        middle = (low + high) // 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high * dbu


def wide_space(metal, dbu, width_um, run_um, search_um):
    """(number of wide parts, least space in um from a wide part to other metal over a longer run, or None)."""
    half = round(width_um / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, None
    pairs = metal.separation_check(wide, round(search_um / dbu), False, db.Metrics.Projection, None,
                                   round(run_um / dbu) + 1, None)
    spaces = [pair.distance() * dbu for pair in pairs.each()]
    return wide.count(), min(spaces) if spaces else None


def main(path):
    dbu, region = load(path)
    failed = False

    nwell, psd, activ = region(NWELL), region(PSD), region(ACTIV)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    distance = tie_distance(nplus, ties, dbu)
    print(f"lu_b_tie_distance_um = {distance:.2f}  (at most {TIE_DISTANCE_UM:g}, {nplus.count()} N+ areas, {ties.count()} ties)")
    failed |= distance > TIE_DISTANCE_UM

    for name, layer in METALS.items():
        metal = region(layer)
        if metal.is_empty():
            continue
        for width, run, least in WIDE_RULES[name]:
            count, space = wide_space(metal, dbu, width, run, least + 1.0)
            label = f"{name}_space_beside_{width:g}um_um"
            if space is None:
                print(f"{label} = none  ({count} wide parts, no other metal within {least + 1.0:g} um over {run:g} um)")
                continue
            print(f"{label} = {space:.3f}  (at least {least:g}, {count} wide parts)")
            failed |= space < least - dbu / 2
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1]))
    except (ValueError, IndexError, RuntimeError) as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)

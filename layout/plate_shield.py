#!/usr/bin/env python3
import argparse
import datetime
from pathlib import Path

import gdstk

# sky130A GDS layers (drawing, cut, label)
MET2, MET3, MET4, MET5 = (69, 20), (70, 20), (71, 20), (72, 20)
VIA2, VIA3, VIA4 = (69, 44), (70, 44), (71, 44)
MET4_LABEL, MET5_LABEL = (71, 5), (72, 5)

PLATE = 50.0
VIA4_SIZE = 0.8
VIA4_MET4_ENCLOSURE = 0.19
VIA_SIZE = 0.2
HOLE_CLEARANCE = 0.5
FILL_OVERLAP = 1.0


def box(x0, y0, x1, y1, layer):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def merged(polygons, layer, cut=()):
    return gdstk.boolean(polygons, list(cut), "not", layer=layer[0], datatype=layer[1])


def square(centre, half, layer):
    x, y = centre
    return box(x - half, y - half, x + half, y + half, layer)


def shield(shape, width, pitch, margin, ring):
    outline = box(-margin, -margin, PLATE + margin, PLATE + margin, MET4)
    if shape in ("sheet", "margin"):
        return [outline]
    if shape in ("patch", "filled"):
        low, high = (PLATE - width) / 2, (PLATE + width) / 2
        return [box(low, low, high, high, MET4)]

    # lines across the plate, joined by a ring along its edge
    parts = merged(outline, MET4, [box(ring, ring, PLATE - ring, PLATE - ring, MET4)])
    count = round(PLATE / pitch)
    for n in range(count):
        x = (n + 0.5) * PLATE / count - width / 2
        parts.append(box(x, 0, x + width, PLATE, MET4))
        if shape == "grid":
            parts.append(box(0, x, PLATE, x + width, MET4))
    return merged(parts, MET4)


def fill(level, width, margin):
    """OUT-tied sheet on a lower metal under the open plate, reaching under the patch edge for its vias."""
    low, high = (PLATE - width) / 2, (PLATE + width) / 2
    inner = box(low + FILL_OVERLAP, low + FILL_OVERLAP, high - FILL_OVERLAP, high - FILL_OVERLAP, level)
    shapes = merged(box(-margin, -margin, PLATE + margin, PLATE + margin, level), level, [inner])

    # a via every 2 um along the overlap, stacked down to met2 where needed
    middle = low + FILL_OVERLAP / 2
    steps = [low + FILL_OVERLAP + 1 + 2 * n for n in range(int((width - 2 * FILL_OVERLAP - 1) / 2))]
    spots = [(x, y) for x in steps for y in (middle, PLATE - middle)]
    spots += [(y, x) for x, y in spots]
    shapes += [square(spot, VIA_SIZE / 2, VIA3) for spot in spots]
    if level == MET2:
        shapes += merged(box(low, low, high, high, MET3), MET3, [inner])
        shapes += [square(spot, VIA_SIZE / 2, VIA2) for spot in spots]
    return shapes


def gap_centre(shape, pitch):
    count = round(PLATE / pitch)
    if shape in ("sheet", "margin", "patch", "filled") or count < 2:
        return PLATE / 2, PLATE / 2
    middle = (count // 2) * PLATE / count
    return middle, middle if shape == "grid" else PLATE / 2


def build(args):
    margin = {"sheet": 0.0, "margin": 1.0}.get(args.shape, 0.0) if args.margin is None else args.margin
    contact = args.contact or gap_centre(args.shape, args.pitch)
    cell = gdstk.Cell("plate_shield")
    cell.add(box(0, 0, PLATE, PLATE, MET5))

    # plate via on a met4 island cut out of the shield
    island = VIA4_SIZE / 2 + VIA4_MET4_ENCLOSURE
    metal = merged(shield(args.shape, args.width, args.pitch, margin, args.ring), MET4,
                   [square(contact, island + HOLE_CLEARANCE, MET4)])
    cell.add(*metal)
    cell.add(square(contact, island, MET4), square(contact, VIA4_SIZE / 2, VIA4))
    if args.shape == "filled":
        cell.add(*fill({"met3": MET3, "met2": MET2}[args.fill], args.width, margin))

    cell.add(gdstk.Label("PLATE", (PLATE / 2, PLATE - 1), layer=MET5_LABEL[0], texttype=MET5_LABEL[1]))
    corner = max(metal, key=lambda polygon: polygon.area()).points[0]
    cell.add(gdstk.Label("OUT", tuple(corner), layer=MET4_LABEL[0], texttype=MET4_LABEL[1]))
    return cell


def main():
    parser = argparse.ArgumentParser(description="Sensor plate (met5, PLATE) over its shield (met4, OUT).")
    parser.add_argument("--shape", choices=["filled", "patch", "sheet", "margin", "grid", "stripes"], default="filled")
    parser.add_argument("--width", type=float, default=8.0, help="patch side or line width, um")
    parser.add_argument("--pitch", type=float, default=25.0, help="line pitch of grid and stripes, um")
    parser.add_argument("--margin", type=float, help="shield or fill beyond the plate edge, um (default 1 for margin, else 0)")
    parser.add_argument("--ring", type=float, default=1.0, help="ring width inside the plate edge, um")
    parser.add_argument("--fill", choices=["met3", "met2"], default="met3",
                        help="layer of the filled shape's OUT-tied sheet outside the patch")
    parser.add_argument("--contact", type=float, nargs=2, metavar=("X", "Y"),
                        help="plate via, um (default: the patch centre or a gap near the plate centre)")
    parser.add_argument("-o", "--output", default="build/plate/plate_shield.gds")
    args = parser.parse_args()

    library = gdstk.Library("plate_shield", unit=1e-6, precision=1e-9)
    library.add(build(args))
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output, timestamp=datetime.datetime(2026, 1, 1))


if __name__ == "__main__":
    main()

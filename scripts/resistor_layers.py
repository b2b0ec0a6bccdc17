# Resistor layers that Magic leaves out of the GDS
#
# Run as: klayout -zz -r scripts/resistor_layers.py -rd gds=PATH -rd resistors=PATH
#
# Magic writes rhigh and rppd on the same layers and leaves out EXTBlock
# (111/0) over both and nSD (7/0) over rhigh, which the kit's deck needs. The
# type of each resistor cell therefore comes from the layout script, in the
# list that xtal::write_gds writes beside the GDS ("cell type" a line). In
# each listed cell this step adds, as the kit's PCell draws them:
#   EXTBlock 0.20 um beyond the resistor's poly (body and ends), merged where
#            two pieces lie closer than the kit's EXTBlock space;
#   nSD (rhigh only) on every pSD shape of the cell that touches a resistor
#            body, so that pSD and nSD are the same there (rule Rhi.b).
# The GDS is rewritten in place. Any resistor body in a cell that the list
# does not name, a listed cell that is missing or holds no body, or an
# unreadable line fails the step.

import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
TYPES = ("rhigh", "rppd")
EXTBLOCK_BEYOND_POLY = 0.20
EXTBLOCK_SPACE = 0.31


class StepError(Exception):
    pass


def read_list(path):
    """Return {cell: type} from the list of resistor cells."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise StepError(f"cannot read the resistor list {path}: {error}")
    cells = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[1] not in TYPES:
            raise StepError(f"{path}:{number}: expected 'cell rhigh' or 'cell rppd', read '{line}'")
        if words[0] in cells:
            raise StepError(f"{path}:{number}: cell {words[0]} is listed twice")
        cells[words[0]] = words[1]
    return cells


def layer(layout, pair):
    return layout.layer(pair[0], pair[1])


def add_layers(layout, cells):
    """Add EXTBlock and nSD to each listed cell; return {cell: number of bodies}."""
    dbu = layout.dbu
    polyres = layer(layout, POLYRES)
    bodies = {}
    for cell in layout.each_cell():
        own = db.Region(cell.shapes(polyres))
        if not own.is_empty() and cell.name not in cells:
            raise StepError(f"cell {cell.name} holds resistor bodies but is not in the resistor list")
    for name, kind in cells.items():
        cell = layout.cell(name)
        if cell is None:
            raise StepError(f"listed cell {name} is not in the GDS")
        body = db.Region(cell.shapes(polyres)).merged()
        if body.is_empty():
            raise StepError(f"listed cell {name} holds no resistor body")
        poly = db.Region(cell.shapes(layer(layout, GATPOLY)))
        outline = (body + poly.interacting(body)).merged()
        grow = round(EXTBLOCK_BEYOND_POLY / dbu)
        close = round(EXTBLOCK_SPACE / 2 / dbu)
        extblock = outline.sized(grow).sized(close).sized(-close)
        cell.shapes(layer(layout, EXTBLOCK)).insert(extblock)
        if kind == "rhigh":
            psd = db.Region(cell.shapes(layer(layout, PSD))).merged()
            cover = psd.interacting(body)
            if (body - cover).area() > 0:
                raise StepError(f"cell {name}: pSD does not cover every rhigh body")
            cell.shapes(layer(layout, NSD)).insert(cover)
        bodies[name] = body.count()
    return bodies


def main(gds, resistors):
    try:
        cells = read_list(resistors)
        layout = db.Layout()
        try:
            layout.read(gds)
        except RuntimeError as error:
            raise StepError(f"cannot read {gds}: {error}")
        bodies = add_layers(layout, cells)
        layout.write(gds)
    except StepError as error:
        print(f"resistor_layers: {error}", file=sys.stderr)
        return 1
    for name, count in bodies.items():
        print(f"resistor_layers: {name}: {cells[name]}, {count} bodies")
    return 0


if __name__ == "__main__":
    names = globals()
    if "gds" not in names or "resistors" not in names:
        print("resistor_layers: give -rd gds=PATH -rd resistors=PATH", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(names["gds"], names["resistors"]))

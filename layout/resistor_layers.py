import sys

import klayout.db as db

SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)


# Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, which the
# kit's decks and Magic's own GDS reader need to tell the two apart. Both are
# drawn over the salicide block of every resistor cell that the generators made.
def main(raw_path, out_path):
    layout = db.Layout()
    layout.read(raw_path)
    salblock = layout.find_layer(*SALBLOCK)
    if salblock is None:
        sys.exit(f"{raw_path}: no salicide block layer, so no resistor was drawn")
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)

    marked = 0
    for cell in layout.each_cell():
        name = cell.name
        if not (name.startswith("rppd_") or name.startswith("rhigh_")):
            continue
        region = db.Region(cell.shapes(salblock))
        if region.is_empty():
            sys.exit(f"{raw_path}: resistor cell {name} has no salicide block")
        cell.shapes(extblock).insert(region)
        if name.startswith("rhigh_"):
            cell.shapes(nsd).insert(region)
        marked += 1
    if marked == 0:
        sys.exit(f"{raw_path}: no resistor cell found")
    layout.write(out_path)
    print(f"{out_path}: resistor layers added in {marked} cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: resistor_layers.py RAW.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])

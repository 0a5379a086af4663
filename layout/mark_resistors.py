"""Add the resistor layers that Magic leaves out of its GDS."""
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def mark(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rhigh", "rppd"):
            continue
        # Cover the body and both heads, as the kit's PCells do
        implant = db.Region(cell.shapes(psd)).merged()
        if implant.is_empty():
            sys.exit(f"{cell.name}: no pSD to mark")
        cell.shapes(extblock).insert(implant)
        if kind == "rhigh":
            cell.shapes(nsd).insert(implant)
        marked += 1
    if marked == 0:
        sys.exit(f"{source}: no resistor cells found")
    layout.write(target)
    print(f"marked {marked} resistor cells in {target}")


if __name__ == "__main__":
    mark(sys.argv[1], sys.argv[2])

"""Add the resistor marks that Magic leaves out of its GDS."""
import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    salblock = layout.layer(*SALBLOCK)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        region = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))
        if region.is_empty():
            raise SystemExit(f"{cell.name}: no pSD or SalBlock to mark")
        cell.shapes(extblock).insert(region.bbox())
        if kind == "rhigh":
            cell.shapes(nsd).insert(db.Region(cell.shapes(psd)))
        count += 1
    layout.write(path)
    print(f"resistor_marks: {count} resistor cells marked in {path}")


if __name__ == "__main__":
    main(sys.argv[1])

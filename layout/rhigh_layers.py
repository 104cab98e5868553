"""Add pSD, nSD and EXTBlock over every rhigh resistor of a GDS written by Magic, in place.

Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), and without pSD (14/0) as well
once its full DRC style has been loaded, although the kit's PCell draws all three and Magic
needs them to read the device back from GDS. They are drawn 0.18 um around the resistor
poly and its heads, as the PCell does, in the cell that holds the resistor. Layers already
present are only completed, so a second run changes nothing.

Usage: rhigh_layers.py FILE.gds
"""

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def main():
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    gatpoly = layout.find_layer(*GATPOLY)
    if polyres is None:
        return
    implants = [layout.layer(*PSD), layout.layer(*NSD), layout.layer(*EXTBLOCK)]
    margin = round(MARGIN_UM / layout.dbu)

    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        heads = db.Region()
        if gatpoly is not None:
            heads = db.Region(cell.shapes(gatpoly)).interacting(body)
        cover = (body + heads).merged().sized(margin)
        for layer in implants:
            added = cover - db.Region(cell.shapes(layer))
            cell.shapes(layer).insert(added.merged())

    layout.write(path)


if __name__ == "__main__":
    main()

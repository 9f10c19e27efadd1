# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, which the kit's
# DRC and LVS decks expect. Both are added here over the pSD and SalBlock of each resistor cell.
# klayout -b -r layout/resistor_layers.py -rd gds=FILE
import pya

PSD = (14, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

layout = pya.Layout()
layout.read(gds)
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rhigh", "rppd"):
        continue
    region = pya.Region()
    for layer in (PSD, SALBLOCK):
        region += pya.Region(cell.shapes(layout.layer(*layer)))
    region.merge()
    cell.shapes(layout.layer(*EXTBLOCK)).insert(region)
    if kind == "rhigh":
        cell.shapes(layout.layer(*NSD)).insert(pya.Region(cell.shapes(layout.layer(*PSD))).merged())
layout.write(gds)

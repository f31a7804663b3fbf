# Adds EXTBlock over each rppd, which Magic writes without it: klayout -b -r layout/rppd_extblock.py -rd gds=FILE
import pya

POLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

layout = pya.Layout()
layout.read(gds)
layers = {spec: layout.layer(*spec) for spec in (POLY, POLYRES, PSD, SALBLOCK, EXTBLOCK)}

# The body is unsalicided p+ poly, which Magic writes as PolyRes. EXTBlock
# takes the shape of the pSD that covers it, heads included, as the kit's
# rppd PCell draws it.
added = 0
for cell in layout.each_cell():
    poly = pya.Region(cell.shapes(layers[POLY])) + pya.Region(cell.shapes(layers[POLYRES]))
    implant = pya.Region(cell.shapes(layers[PSD]))
    bodies = poly & implant & pya.Region(cell.shapes(layers[SALBLOCK]))
    if bodies.is_empty():
        continue
    block = implant.merged().interacting(bodies) - pya.Region(cell.shapes(layers[EXTBLOCK]))
    cell.shapes(layers[EXTBLOCK]).insert(block)
    added += block.count()

layout.write(gds)
print(f"rppd_extblock: {added} EXTBlock shapes added to {gds}")

import pya

# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD. Both
# cover the resistor from head to head, as the kit's PCells draw them.
EXTBLOCK = (111, 0)
NSD = (7, 0)
GATPOLY = (5, 0)
BODY = (128, 0)
MARGIN = 0.18

layout = pya.Layout()
layout.read(source)
grow = round(MARGIN / layout.dbu)
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    body = pya.Region(cell.shapes(layout.layer(*BODY)))
    poly = pya.Region(cell.shapes(layout.layer(*GATPOLY)))
    cover = (body + poly.interacting(body.sized(1))).merged().sized(grow)
    cell.shapes(layout.layer(*EXTBLOCK)).insert(cover)
    if kind == "rhigh":
        cell.shapes(layout.layer(*NSD)).insert(cover)
layout.write(target)

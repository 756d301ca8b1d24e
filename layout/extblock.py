"""Add EXTBlock (111/0) over every rppd body in the GDS that Magic wrote for the core.

Magic's IHP output style leaves EXTBlock out of its GDS, and without it an rppd is no resistor at all
(the kit's DRC and LVS see bare poly). Each rppd cell gets EXTBlock 0.18 um around its whole GatPoly (Rppd.d),
as the kit's own rppd PCell draws it.
Usage: python3 layout/extblock.py IN.gds OUT.gds"""
import sys
import klayout.db as db

src, dst = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(src)
poly = ly.layer(5, 0)
polyres = ly.layer(128, 0)
extb = ly.layer(111, 0)
grow = int(round(0.18 / ly.dbu))
for cell in ly.each_cell():
    marker = db.Region(cell.shapes(polyres))
    if marker.is_empty():
        continue
    body = db.Region(cell.shapes(poly)).interacting(marker)
    cell.shapes(extb).insert((body + marker).sized(grow).merged())
ly.write(dst)

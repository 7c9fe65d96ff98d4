# Places the Magic-written GDS of one cell in the contexts a row gives it, beside the
# kit's own GDS cells, for the kit's KLayout DRC deck (KLayout is the engine).
# Usage: $PYTHON_EXE klayout_context.py CELL.gds CONTEXT OUT.gds
#   alone : the cell by itself (its li.6 hits map straight onto its LEF pins)
#   tapped: tapvpwrvgnd_1 | cell | tapvpwrvgnd_1
#   array : three rows, the second flipped, so the cell shares its VPWR rail with the row
#           above it and its VGND rail with the row below it; the cell beside itself and
#           beside dfxtp_1, between tap cells (the same contexts as magic_drc.tcl)
import os, sys
sys.dont_write_bytecode = True   # no __pycache__ beside the scripts
import klayout.db as db
import gds_file

if len(sys.argv) != 4:
    sys.exit('klayout_context: usage: klayout_context.py CELL.gds CONTEXT OUT.gds')
cell_gds, context, out = sys.argv[1:4]
# the cell's GDS read whole first: one line saying why when it cannot be
try:
    gds_file.top(gds_file.read(cell_gds), cell_gds)
except ValueError as e:
    sys.exit('klayout_context: %s' % e)
kit = os.path.join(os.environ['PDK_ROOT'], os.environ.get('PDK', 'sky130A'),
                   'libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds')
TAP, DFF, H = 'sky130_fd_sc_hd__tapvpwrvgnd_1', 'sky130_fd_sc_hd__dfxtp_1', 2.72

ly = db.Layout()
ly.read(kit)
kit_cells = {c.name for c in ly.each_cell()}
ly.read(cell_gds)
new = [c for c in ly.top_cells() if c.name not in kit_cells]
if len(new) != 1:
    sys.exit('klayout_context: %s must hold exactly one new top cell' % cell_gds)
cell = new[0].name
top = ly.create_cell('TOP')

def width(name):
    b = ly.cell(name).dbbox_per_layer(ly.layer(81, 4))   # areaid.sc = the cell's footprint
    if b.empty():
        sys.exit('klayout_context: %s has no areaid.sc (81/4)' % name)
    return b.width()

def row(names, y, flip):
    x = 0.0
    for n in names:
        t = db.DTrans(db.DTrans.M0, db.DVector(x, y + H)) if flip else db.DTrans(db.DVector(x, y))
        top.insert(db.DCellInstArray(ly.cell(n).cell_index(), t))
        x += width(n)

if context == 'alone':
    row([cell], 0, False)
elif context == 'tapped':
    row([TAP, cell, TAP], 0, False)
elif context == 'array':
    row([TAP, cell, cell, DFF, cell, TAP], 0, False)
    row([TAP, DFF, cell, cell, TAP], H, True)
    row([TAP, cell, DFF, cell, TAP], 2 * H, False)
else:
    sys.exit('klayout_context: unknown context %s' % context)

used = {top.cell_index()} | set(top.called_cells())
for c in list(ly.each_cell()):
    if c.cell_index() not in used:
        ly.delete_cell(c.cell_index())
ly.write(out)

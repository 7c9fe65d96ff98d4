# A KLayout XOR of diffusion, poly and met1 of one cell against every cell of the kit's
# sky130_fd_sc_hd GDS: the cell must equal none of them (no kit cell copied or renamed).
# Usage: $PYTHON_EXE klayout_xor.py CELL.gds REPORT
import os, sys
import klayout.db as db

cell_gds, report = sys.argv[1:3]
kit_gds = os.path.join(os.environ['PDK_ROOT'], os.environ.get('PDK', 'sky130A'),
                       'libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds')
LAYERS = [(65, 20), (66, 20), (68, 20)]   # diff, poly, met1

def shapes(layout, cell):
    return [db.Region(cell.begin_shapes_rec(layout.layer(l, d))).merged() for l, d in LAYERS]

mine = db.Layout(); mine.read(cell_gds)
top = mine.top_cell()
ours = shapes(mine, top)
if all(r.is_empty() for r in ours):
    sys.exit('klayout_xor: %s has no diffusion, poly or met1' % cell_gds)
kit = db.Layout(); kit.read(kit_gds)
scale = kit.dbu / mine.dbu
equal, compared = [], 0
for c in kit.each_cell():
    theirs = [r.transformed(db.ICplxTrans(scale)) if scale != 1 else r for r in shapes(kit, c)]
    compared += 1
    if all((a ^ b).is_empty() for a, b in zip(ours, theirs)):
        equal.append(c.name)
with open(report, 'w') as f:
    f.write('XOR of diff, poly, met1 of %s against %d kit cells: %d equal\n' % (top.name, compared, len(equal)))
    for n in equal:
        f.write('  equal to %s\n' % n)
if equal:
    sys.exit('klayout_xor: %s equals kit cell(s) %s' % (top.name, ', '.join(equal)))

# Not a kit cell: XOR of diff, poly and met1 of one cell against every cell of the kit's
# sky130_fd_sc_hd GDS whose size is within one site of ours, after aligning the lower-left
# and, separately, the lower-right corners of the layers' bounding boxes (a kit cell padded
# by a site on one side still lines up), in all eight orientations (so a kit cell renamed,
# moved or mirrored is still found).  Layers the check does not compare (li1, labels) may
# differ freely: adding a shape there does not make a kit cell ours.
# Usage: $PYTHON_EXE klayout_xor.py CELL.gds REPORT
# Required of the cell's GDS, none optional: read whole, one top cell, its placement
# boundary, and each compared layer drawn; else the verdict is a FAIL saying which.
import os, sys
sys.dont_write_bytecode = True   # no __pycache__ beside the scripts
import klayout.db as db
import gds_file

if len(sys.argv) != 3:
    sys.exit('klayout_xor: usage: klayout_xor.py CELL.gds REPORT')
cell_gds, report = sys.argv[1:3]
kit_gds = os.path.join(os.environ['PDK_ROOT'], os.environ.get('PDK', 'sky130A'),
                       'libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds')
LAYERS = [(65, 20), (66, 20), (68, 20)]   # diff, poly, met1
SITE = 0.46                               # um, the unithd site width
# FAIL below this XOR area, as a fraction of our cell's diff+poly+met1 area.  Measured:
# icgtg_1 against the 60 kit cells within one site, closest dlxtn_2 0.585 (next dlrtp_1
# 0.611); every kit .mag written by Magic, and the damage cases xor_kit_* (renamed,
# shifted 5 nm, mirrored, extra li1): 0.000; one layer of dlclkp_1 or sdlclkp_1 shifted
# 5 nm against the others: 0.003 (diff) to 0.017 (met1).  0.10 is about the geometric
# mean of 0.017 and 0.585.  Kit cells that differ only in li1 (dfrtp_1/dfrtn_1 0.008,
# buf_12/nand2_8 0.009) also lie below it: below 0.10 a cell reuses a kit drawing.
THRESHOLD = 0.10
ORIENTS = {n: db.Trans(getattr(db.Trans, n)) for n in
           ('R0', 'R90', 'R180', 'R270', 'M0', 'M45', 'M90', 'M135')}

def verdict(line, rows=()):
    # the report appears only when complete: a run that dies half-way leaves none
    with open(report + '.tmp', 'w') as f:
        f.writelines(r + '\n' for r in rows)
        f.write(line + '\n')
    os.replace(report + '.tmp', report)
    sys.exit(0 if line.startswith('klayout_xor: PASS ') else 1)

def outline(layout, cell):
    # the placement boundary (Magic writes prBoundary; the kit's GDS has areaid.sc only);
    # None when the cell has neither
    for ld in ((235, 4), (81, 4)):
        li = layout.find_layer(*ld)
        if li is not None and not cell.bbox_per_layer(li).empty():
            return cell.dbbox_per_layer(li)
    return None

def shapes(layout, cell, dbu):
    # merged, in `dbu` units (ours), so kit and cell compare whatever their database units
    mag = db.ICplxTrans(layout.dbu / dbu)
    return [db.Region(cell.begin_shapes_rec(layout.layer(*ld))).transformed(mag).merged()
            for ld in LAYERS]

def bbox(regions):
    b = db.Box()
    for r in regions:
        b += r.bbox()
    return b

if os.path.exists(report):
    os.remove(report)
try:
    mine = gds_file.read(cell_gds)
    top = gds_file.top(mine, cell_gds)
    kit = gds_file.read(kit_gds)
except ValueError as e:
    verdict('klayout_xor: FAIL %s' % e)
ours = shapes(mine, top, mine.dbu)
for r, ld in zip(ours, LAYERS):
    if r.is_empty():
        verdict('klayout_xor: FAIL %s has no %d/%d (diff, poly and met1 are compared) in %s' % (top.name, ld[0], ld[1], cell_gds))
area = sum(r.area() for r in ours)
size, ob = outline(mine, top), bbox(ours)
if size is None:
    verdict('klayout_xor: FAIL %s has no placement boundary (235/4 or areaid.sc 81/4) in %s' % (top.name, cell_gds))
rows, best = [], None
for c in sorted(kit.each_cell(), key=lambda c: c.name):
    ks = outline(kit, c)
    if ks is None:
        ks = c.dbbox()
    if abs(ks.width() - size.width()) > SITE + 1e-6 or abs(ks.height() - size.height()) > SITE + 1e-6:
        continue
    theirs = shapes(kit, c, mine.dbu)
    if all(r.is_empty() for r in theirs):
        continue
    fits = []
    for name, t in ORIENTS.items():
        rot = [r.transformed(t) for r in theirs]
        rb = bbox(rot)
        for move in (db.Trans(ob.p1 - rb.p1),    # lower-left corner onto ours
                     db.Trans(db.Point(ob.right, ob.bottom) - db.Point(rb.right, rb.bottom))):
            xor = sum((a ^ b.transformed(move)).area() for a, b in zip(ours, rot))
            fits.append((xor / area, name))
    ratio, orient = min(fits)
    rows.append('%-32s width %.2f  best %-4s XOR %.3f' % (c.name, ks.width(), orient, ratio))
    if best is None or ratio < best[0]:
        best = (ratio, c.name, orient)
if best is None:
    verdict('klayout_xor: FAIL no kit cell within one site (%.2f um) of %s (%.2f x %.2f um)'
            % (SITE, top.name, size.width(), size.height()), rows)
ratio, name, orient = best
what = '%s (%s) XOR %.3f of its diff+poly+met1 area' % (name, orient, ratio)
if ratio < THRESHOLD:
    verdict('klayout_xor: FAIL %s matches kit cell %s, below %.2f' % (top.name, what, THRESHOLD), rows)
verdict('klayout_xor: PASS %s differs from all %d kit cells within one site; closest %s (limit %.2f)'
        % (top.name, len(rows), what, THRESHOLD), rows)

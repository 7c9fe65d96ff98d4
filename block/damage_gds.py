"""Damaged copies of the routed bank's GDS for block/damage.tcl (KLayout is the engine).

  python damage_gds.py spacing IN OUT TOP  two met2 bars 0.10 um apart (m2.2 wants 0.14)
  python damage_gds.py cutvia  IN OUT TOP  remove the lowest-left met1-met2 via of the top
  python damage_gds.py incell  IN OUT CELL the same two met2 bars inside cell CELL's own definition
Exits non-zero with a one-line message if the damage cannot be made.
"""
import sys
import klayout.db as db


def die(msg):
    print("damage_gds.py: FAIL " + msg)
    sys.exit(1)


def main():
    if len(sys.argv) != 5 or sys.argv[1] not in ("spacing", "cutvia", "incell"):
        die("usage: spacing|cutvia|incell IN OUT TOP|CELL")
    mode, src, dst, top = sys.argv[1:]
    ly = db.Layout()
    ly.read(src)
    if not ly.has_cell(top):
        die("no cell %s" % top)
    cell = ly.cell(top)
    um = lambda v: int(round(v / ly.dbu))  # noqa: E731
    if mode == "incell":
        # Checks must look inside placed cells too (Magic counts flat, KLayout per cell).
        m2 = ly.layer(69, 20)
        cell.shapes(m2).insert(db.Box(um(0.2), um(0.8), um(0.5), um(1.8)))
        cell.shapes(m2).insert(db.Box(um(0.6), um(0.8), um(0.9), um(1.8)))
        print("met2 bars 0.10 um apart inside %s" % top)
    elif mode == "spacing":
        m2 = ly.layer(69, 20)
        # 0.3 um wide, 2 um long, 0.10 apart, at the first spot of the core with no met2
        # (drawing or pin) within 1 um, so that the gap is the only thing wrong.
        used = db.Region(cell.begin_shapes_rec(m2))
        pin = ly.find_layer(69, 16)
        if pin is not None:
            used += db.Region(cell.begin_shapes_rec(pin))
        spot = None
        for iy in range(40):
            for ix in range(40):
                x0, y0 = 5.0 + ix * 0.5, 5.0 + iy * 0.5
                probe = db.Region(db.Box(um(x0 - 1), um(y0 - 1), um(x0 + 1.7), um(y0 + 3.0)))
                if (probe & used).is_empty():
                    spot = (x0, y0)
                    break
            if spot:
                break
        if spot is None:
            die("no free met2 spot found")
        x0, y0 = spot
        cell.shapes(m2).insert(db.Box(um(x0), um(y0), um(x0 + 0.3), um(y0 + 2.0)))
        cell.shapes(m2).insert(db.Box(um(x0 + 0.4), um(y0), um(x0 + 0.7), um(y0 + 2.0)))
        print("met2 bars at x %.2f..%.2f and %.2f..%.2f, y %.2f..%.2f" % (
            x0, x0 + 0.3, x0 + 0.4, x0 + 0.7, y0, y0 + 2.0))
    else:
        via = ly.cell("VIA_M1M2_PR")
        if via is None:
            die("no VIA_M1M2_PR cell")
        insts = [i for i in cell.each_inst() if i.cell_index == via.cell_index()]
        if not insts:
            die("no VIA_M1M2_PR instance in %s" % top)
        insts.sort(key=lambda i: (i.trans.disp.x, i.trans.disp.y))
        victim = insts[0]
        print("removed VIA_M1M2_PR at (%.3f, %.3f) of %d" % (
            victim.trans.disp.x * ly.dbu, victim.trans.disp.y * ly.dbu, len(insts)))
        victim.delete()
    ly.write(dst)


main()

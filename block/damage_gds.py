"""Damaged copies of the routed bank's GDS for block/damage.tcl (KLayout is the engine).

  python damage_gds.py bars GAP IN OUT TOP        two met2 bars GAP um apart in TOP
  python damage_gds.py incell GAP IN OUT TOP CELL two met2 bars GAP um apart inside CELL's
                                                  own definition (every placed copy has them)
  python damage_gds.py cutvia IN OUT TOP          remove the lowest-left met1-met2 via of TOP
m2.2 wants 0.14 um: GAP 0.135 is just past the rule, 0.140 just inside. The bars (0.3 x 1.0 um)
go where no met2, via1 or via2 comes within 1 um (0.3 um inside a cell, in every placed copy:
more than twice the 0.14 um m2.2 spacing, and a cell under the router's met2 has little room),
so that the gap is the only thing that differs from the routed GDS.
Exits non-zero with a one-line message if the damage cannot be made.
"""
import sys
import klayout.db as db

BAR_W, BAR_H = 0.3, 1.0


def die(msg):
    print("damage_gds.py: FAIL " + msg)
    sys.exit(1)


def m2_neighbours(ly, top):
    """Everything a met2 bar could interact with, flattened into TOP's frame."""
    used = db.Region()
    for layer, dt in ((69, 20), (69, 16), (68, 44), (69, 44)):
        li = ly.find_layer(layer, dt)
        if li is not None:
            used += db.Region(top.begin_shapes_rec(li))
    return used.merged()


def find_spot(used, um, x_range, y_range, width, margin):
    """Lowest-left origin (um, on the 5 nm grid) of a free width x BAR_H box, or None."""
    x0, x1 = x_range
    y0, y1 = y_range
    steps = lambda a, b: [round(a + 0.05 * i, 3) for i in range(int((b - a) / 0.05) + 1)]  # noqa: E731
    for y in steps(y0, y1 - BAR_H):
        for x in steps(x0, x1 - width):
            probe = db.Box(um(x - margin), um(y - margin), um(x + width + margin), um(y + BAR_H + margin))
            if (db.Region(probe) & used).is_empty():
                return x, y
    return None


def add_bars(cell, m2, um, x, y, gap):
    cell.shapes(m2).insert(db.Box(um(x), um(y), um(x + BAR_W), um(y + BAR_H)))
    x2 = x + BAR_W + gap
    cell.shapes(m2).insert(db.Box(um(x2), um(y), um(x2 + BAR_W), um(y + BAR_H)))


def main():
    args = sys.argv[1:]
    mode = args[0] if args else ""
    want = {"bars": 5, "incell": 6, "cutvia": 4}
    if mode not in want or len(args) != want[mode]:
        die("usage: bars GAP IN OUT TOP | incell GAP IN OUT TOP CELL | cutvia IN OUT TOP")
    if mode == "cutvia":
        src, dst, top = args[1:]
    else:
        gap = float(args[1])
        src, dst, top = args[2:5]
    ly = db.Layout()
    ly.read(src)
    if not ly.has_cell(top):
        die("no cell %s" % top)
    topc = ly.cell(top)
    um = lambda v: int(round(v / ly.dbu))  # noqa: E731
    m2 = ly.layer(69, 20)
    width = 2 * BAR_W + (gap if mode != "cutvia" else 0)
    if mode == "bars":
        used = m2_neighbours(ly, topc)
        box = topc.bbox()
        spot = find_spot(used, um, (box.left * ly.dbu + 5, box.right * ly.dbu - 5),
                         (box.bottom * ly.dbu + 5, box.top * ly.dbu - 5), width, 1.0)
        if spot is None:
            die("no free met2 spot in %s" % top)
        add_bars(topc, m2, um, spot[0], spot[1], gap)
        print("met2 bars %.3f um apart at (%.2f, %.2f) in %s" % (gap, spot[0], spot[1], top))
    elif mode == "incell":
        name = args[5]
        if not ly.has_cell(name):
            die("no cell %s" % name)
        cell = ly.cell(name)
        # Every placed copy's surroundings, brought into the cell's own frame.
        used = m2_neighbours(ly, topc)
        local = db.Region()
        n = 0
        for inst in topc.each_inst():
            if inst.cell_index == cell.cell_index():
                local += used.transformed(inst.cplx_trans.inverted())
                n += 1
        if n == 0:
            die("no placed %s in %s" % (name, top))
        # Inside the cell's placement boundary (235/4, the LEF SIZE), else its bbox.
        pr = ly.find_layer(235, 4)
        box = cell.bbox_per_layer(pr) if pr is not None else db.Box()
        if box.empty():
            box = cell.bbox()
        spot = find_spot(local.merged(), um, (box.left * ly.dbu, box.right * ly.dbu),
                         (box.bottom * ly.dbu, box.top * ly.dbu), width, 0.3)
        if spot is None:
            die("no met2 spot free in all %d copies of %s" % (n, name))
        add_bars(cell, m2, um, spot[0], spot[1], gap)
        print("met2 bars %.3f um apart at (%.2f, %.2f) inside %s (%d copies)" % (gap, spot[0], spot[1], name, n))
    else:
        via = ly.cell("VIA_M1M2_PR")
        if via is None:
            die("no VIA_M1M2_PR cell")
        insts = [i for i in topc.each_inst() if i.cell_index == via.cell_index()]
        if not insts:
            die("no VIA_M1M2_PR instance in %s" % top)
        insts.sort(key=lambda i: (i.trans.disp.x, i.trans.disp.y))
        victim = insts[0]
        print("removed VIA_M1M2_PR at (%.3f, %.3f) of %d" % (
            victim.trans.disp.x * ly.dbu, victim.trans.disp.y * ly.dbu, len(insts)))
        victim.delete()
    ly.write(dst)


main()

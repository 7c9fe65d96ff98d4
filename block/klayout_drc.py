"""KLayout helpers for block DRC (KLayout is the engine here; block/klayout_drc.tcl drives it).

  python klayout_drc.py prep IN.gds OUT.gds TOP  copy pin shapes (66-72/16) onto drawing (/20)
  python klayout_drc.py count REPORT.lyrdb       print "<count> <rule>" per category, then "total N"
Exits non-zero with a one-line message on any problem.
"""
import sys
import klayout.db as db
import klayout.rdb as rdb


def die(msg):
    print("klayout_drc.py: FAIL " + msg)
    sys.exit(1)


def prep(src, dst, top):
    ly = db.Layout()
    ly.read(src)
    if not ly.has_cell(top):
        die("no top cell %s in %s" % (top, src))
    copied = 0
    for layer in range(66, 73):
        pin = ly.find_layer(layer, 16)
        if pin is None:
            continue
        drw = ly.layer(layer, 20)
        for cell in ly.each_cell():
            shapes = cell.shapes(pin)
            copied += shapes.size()
            cell.shapes(drw).insert(shapes)
    if copied == 0:
        die("no pin shapes (66-72/16) in %s" % src)
    ly.write(dst)
    print("pin shapes copied to drawing: %d" % copied)


def count(report):
    db_ = rdb.ReportDatabase("")
    try:
        db_.load(report)
    except Exception as e:  # noqa: BLE001 - any load error is a miss
        die("cannot read %s: %s" % (report, e))
    counts = {}
    for item in db_.each_item():
        cat = db_.category_by_id(item.category_id())
        name = cat.path()
        counts[name] = counts.get(name, 0) + 1
    for name in sorted(counts):
        print("%d %s" % (counts[name], name))
    print("total %d" % sum(counts.values()))


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "prep":
        prep(sys.argv[2], sys.argv[3], sys.argv[4])
    elif len(sys.argv) == 3 and sys.argv[1] == "count":
        count(sys.argv[2])
    else:
        die("usage: prep IN OUT TOP | count REPORT")

"""KLayout helper for block DRC (KLayout is the engine here; block/klayout_drc.tcl drives it).

  python klayout_drc.py prep IN.gds OUT.gds TOP  copy pin shapes (66-72/16) onto drawing (/20)
Exits non-zero with a one-line message on any problem.
"""
import sys
import klayout.db as db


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


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "prep":
        prep(sys.argv[2], sys.argv[3], sys.argv[4])
    else:
        die("usage: prep IN OUT TOP")

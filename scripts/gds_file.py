# gds_file.py - a GDS file read whole, or one line saying why it cannot be (imported by
# klayout_context.py, klayout_xor.py and template_check.py, which set
# sys.dont_write_bytecode first: a build writes nothing beside the scripts).
# KLayout refuses a GDS cut short or with a broken record with a message that ends in the
# file's name again; the line kept is its first, without that tail.
import os
import klayout.db as db


def read(path, layout=None):
    """Reads path into layout (a new Layout when None) and returns the layout; raises
    ValueError with one line naming the file when it is missing, empty or not whole."""
    if not os.path.isfile(path):
        raise ValueError('no GDS %s' % path)
    if os.path.getsize(path) == 0:
        raise ValueError('GDS %s is empty' % path)
    ly = db.Layout() if layout is None else layout
    try:
        ly.read(path)
    except Exception as e:
        why = (str(e).splitlines() or ['unknown error'])[0].split(', in file:')[0]
        raise ValueError('cannot read GDS %s: %s' % (path, why))
    return ly


def top(ly, path):
    """The one top cell of a layout read from path; ValueError when there is not exactly one."""
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ValueError('GDS %s holds %d top cells (%s), not one'
                         % (path, len(tops), ' '.join(c.name for c in tops) or 'none'))
    return tops[0]

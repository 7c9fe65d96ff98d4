# Checks the standard-cell template written down in tech/template.tcl (KLayout is the engine).
# Usage: $PYTHON_EXE template_check.py kit TEMPLATE.tcl
#          re-measures the template on the kit's GDS (inv_1, nand2_1, dfxtp_1, dlclkp_1)
#        $PYTHON_EXE template_check.py cell CELL.gds TEMPLATE.tcl [CELL.lef]
#          checks one Magic-written cell against it: footprint on whole sites, met1 rails,
#          nwell and implant strips at the kit's heights and full width, areaid.sc drawn,
#          no tap inside, signal pins on li1.
# Prints one line per check, then the verdict; exits 1 on any miss.
import os, re, sys
import klayout.db as db

def template(path):
    t = {}
    for m in re.finditer(r'set template\((\w+)\)\s+(\{[^}]*\}|\S+)', open(path).read()):
        v = m.group(2).strip('{}').split()
        t[m.group(1)] = [float(x) for x in v] if len(v) > 1 else (float(v[0]) if re.match(r'^-?[\d.]+$', v[0]) else v[0])
    return t

LAYERS = {'nwell': (64, 20), 'nsdm': (93, 44), 'psdm': (94, 20), 'hvtp': (78, 44),
          'areaid_sc': (81, 4), 'met1': (68, 20), 'tap': (65, 44), 'li1': (67, 20)}
misses = []
nchecks = 0
def check(ok, what):
    global nchecks
    nchecks += 1
    print('%-4s %s' % ('ok' if ok else 'MISS', what))
    if not ok:
        misses.append(what)

def region(ly, cell, name):
    return db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[name]))).merged()

def ybands(r):
    return sorted({(round(p.bbox().bottom * 0.001, 3), round(p.bbox().top * 0.001, 3)) for p in r.each()})

def um(b):
    return tuple(round(v * 0.001, 3) for v in (b.left, b.bottom, b.right, b.top))

mode = sys.argv[1]
if mode == 'kit':
    t = template(sys.argv[2])
    ly = db.Layout()
    ly.read(os.path.join(os.environ['PDK_ROOT'], os.environ.get('PDK', 'sky130A'),
                         'libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds'))
    for name in ['inv_1', 'nand2_1', 'dfxtp_1', 'dlclkp_1']:
        c = ly.cell('sky130_fd_sc_hd__' + name)
        w = um(region(ly, c, 'areaid_sc').bbox())[2]
        check(um(region(ly, c, 'areaid_sc').bbox()) == (0, 0, w, t['row_height']), '%s: row height %.2f' % (name, t['row_height']))
        check(abs(w / t['site_width'] - round(w / t['site_width'])) < 1e-6, '%s: width %.2f on %.2f sites' % (name, w, t['site_width']))
        hw = t['rail_width'] / 2
        check([(0, -hw, w, hw), (0, round(t['row_height'] - hw, 3), w, round(t['row_height'] + hw, 3))] ==
              [um(p.bbox()) for p in region(ly, c, 'met1').each() if um(p.bbox())[2] == w and um(p.bbox())[0] == 0],
              '%s: met1 rails %.2f wide' % (name, t['rail_width']))
        nw = um(region(ly, c, 'nwell').bbox())
        check((nw[1], nw[3]) == tuple(t['nwell']), '%s: nwell %s' % (name, t['nwell']))
        for k in ['psdm', 'hvtp']:
            b = um(region(ly, c, k).bbox())
            check((b[0], b[1], b[2], b[3]) == (0, t[k][0], w, t[k][1]), '%s: %s strip %s' % (name, k, t[k]))
        b = um(region(ly, c, 'nsdm').bbox())
        check((b[0], b[1], b[2]) == (0, t['nsdm'][0], w) and b[3] >= t['nsdm'][1], '%s: nsdm strip from %s' % (name, t['nsdm']))
elif mode == 'cell':
    gds, tpl = sys.argv[2:4]
    lef = sys.argv[4] if len(sys.argv) > 4 else None
    t = template(tpl)
    ly = db.Layout(); ly.read(gds)
    c = ly.top_cell()
    a = um(region(ly, c, 'areaid_sc').bbox())
    w = a[2]
    check(a == (0, 0, w, t['row_height']), 'areaid.sc is the footprint 0,0 to W,%.2f' % t['row_height'])
    check(abs(w / t['site_width'] - round(w / t['site_width'])) < 1e-6, 'width %.2f is a whole number of %.2f sites' % (w, t['site_width']))
    hw = t['rail_width'] / 2
    m1 = region(ly, c, 'met1')
    for y in (0, t['row_height']):
        rail = db.Region(db.Box(0, int(round((y - hw) * 1000)), int(round(w * 1000)), int(round((y + hw) * 1000))))
        check((rail - m1).is_empty() and (m1 & db.Region(rail.bbox().enlarged(0, 1))).merged().bbox() == rail.bbox(),
              'met1 rail %.2f um wide centred on y=%.2f' % (t['rail_width'], y))
    nw = region(ly, c, 'nwell')
    check(um(nw.bbox()) == (-0.19, t['nwell'][0], round(w + 0.19, 3), t['nwell'][1]), 'nwell %s, 0.19 past each edge' % t['nwell'])
    for k in ['nsdm', 'psdm', 'hvtp']:
        r = region(ly, c, k)
        strip = db.Region(db.Box(0, int(round(t[k][0] * 1000)), int(round(w * 1000)), int(round(t[k][1] * 1000))))
        check((strip - r).is_empty(), '%s full-width strip %s' % (k, t[k]))
    check(region(ly, c, 'tap').is_empty(), 'no tap inside the cell')
    if lef:
        text = open(lef).read()
        for pin, body in re.findall(r'PIN (\S+)(.*?)END \1', text, re.S):
            if 'USE SIGNAL' in body or 'USE CLOCK' in body:
                check('LAYER li1' in body, 'signal pin %s has li1 shapes' % pin)
else:
    sys.exit('template_check: mode must be kit or cell')
# the last line is the verdict
n = len(misses)
print('template_check: %s %d of %d checks met%s' % ('FAIL' if n else 'PASS', nchecks - n, nchecks,
      '; missed: ' + misses[0] if n else ''))
sys.exit(1 if n else 0)

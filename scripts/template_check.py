# Checks the standard-cell template written down in tech/template.tcl (KLayout is the engine).
# Usage: $PYTHON_EXE template_check.py kit TEMPLATE.tcl
#          re-measures the template on the kit's GDS (inv_1, nand2_1, dfxtp_1, dlclkp_1)
#        $PYTHON_EXE template_check.py cell CELL.gds TEMPLATE.tcl CELL.lef
#          checks one Magic-written cell against it: footprint on whole sites, met1 rails,
#          nwell and implant strips at the kit's heights and full width, areaid.sc drawn,
#          no tap inside, signal pins on li1.
# Prints one line per check, then the verdict; exits 1 on any miss.  Inputs it cannot read
# whole end it with one FAIL line saying why: the template (every line a comment or
# `set template(KEY) VALUE`, every key of KEYS once, none optional), the GDS
# (scripts/gds_file.py) and the LEF (scripts/lef_read.tcl: every pin with its USE).
import os, re, subprocess, sys
sys.dont_write_bytecode = True   # no __pycache__ beside the scripts
import klayout.db as db
import gds_file

# the template's keys: how many numbers each holds ('word': one name)
KEYS = {'row_height': 1, 'site_width': 1, 'rail_width': 1, 'li_rail': 2, 'nwell': 2,
        'nsdm': 2, 'psdm': 2, 'hvtp': 2, 'areaid_sc': 2, 'ndiff_top_max': 1,
        'pdiff_bottom_min': 1, 'site': 'word'}
NUM = r'-?\d+(?:\.\d+)?'

def stop(why):
    print('template_check: FAIL %s' % why)
    sys.exit(1)

def template(path):
    if not os.path.isfile(path):
        stop('no template %s' % path)
    t = {}
    for no, line in enumerate(open(path).read().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith('#'):
            continue
        m = re.match(r'^set template\((\w+)\)\s+(\{[^{}]*\}|\S+)\s*(;#.*)?$', line)
        if not m:
            stop('template %s line %d cannot be read: %r' % (path, no, line))
        key, v = m.group(1), m.group(2).strip('{}').split()
        if key not in KEYS or key in t:
            stop('template %s line %d: %s key %s' % (path, no, 'a second' if key in t else 'an unknown', key))
        want = KEYS[key]
        if want == 'word':
            ok = len(v) == 1 and re.match(r'^\w+$', v[0])
        else:
            ok = len(v) == want and all(re.match('^%s$' % NUM, x) for x in v)
        if not ok:
            stop('template %s line %d: %s must be %s: %r' % (path, no, key,
                 'one name' if want == 'word' else '%d number%s' % (want, 's' if want > 1 else ''), line))
        t[key] = v[0] if want == 'word' else (float(v[0]) if want == 1 else [float(x) for x in v])
    missing = [k for k in KEYS if k not in t]
    if missing:
        stop('template %s has no %s' % (path, ', '.join(missing)))
    return t

def lef_pins(path):
    # pin -> (use, layers), read by scripts/lef_read.tcl (the one LEF reader)
    r = subprocess.run(['tclsh', os.path.join(os.path.dirname(os.path.abspath(__file__)), 'lef_read.tcl'), path],
                       capture_output=True, text=True)
    out = r.stdout.strip().splitlines()
    if r.returncode != 0:
        stop(re.sub(r'^lef_read: ', '', (out or [r.stderr.strip() or 'lef_read.tcl exit %d' % r.returncode])[-1]))
    pins = {}
    for l in out:
        f = l.split()
        if f[0] == 'pin':
            pins[f[1]] = (f[2], f[3].split(','))
    return pins

def layout(path):
    try:
        ly = gds_file.read(path)
        return ly, gds_file.top(ly, path)
    except ValueError as e:
        stop(str(e))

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

mode = sys.argv[1] if len(sys.argv) > 1 else ''
if mode == 'kit' and len(sys.argv) == 3:
    t = template(sys.argv[2])
    kit = os.path.join(os.environ['PDK_ROOT'], os.environ.get('PDK', 'sky130A'),
                       'libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds')
    try:
        ly = gds_file.read(kit)
    except ValueError as e:
        stop(str(e))
    for name in ['inv_1', 'nand2_1', 'dfxtp_1', 'dlclkp_1']:
        c = ly.cell('sky130_fd_sc_hd__' + name)
        if c is None:
            stop('the kit GDS %s has no sky130_fd_sc_hd__%s' % (kit, name))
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
elif mode == 'cell' and len(sys.argv) == 5:
    gds, tpl, lef = sys.argv[2:5]
    t = template(tpl)
    pins = lef_pins(lef)
    ly, c = layout(gds)
    a = um(region(ly, c, 'areaid_sc').bbox())
    w = a[2]
    check(a == (0, 0, w, t['row_height']), 'areaid.sc is the footprint 0,0 to W,%.2f' % t['row_height'])
    check(abs(w / t['site_width'] - round(w / t['site_width'])) < 1e-6, 'width %.3f is a whole number of %.2f sites' % (w, t['site_width']))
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
    for pin, (use, layers) in pins.items():
        if use in ('SIGNAL', 'CLOCK'):
            check('li1' in layers, 'signal pin %s has li1 shapes' % pin)
else:
    stop('usage: template_check.py kit TEMPLATE.tcl | cell CELL.gds TEMPLATE.tcl CELL.lef')
# the last line is the verdict
n = len(misses)
print('template_check: %s %d of %d checks met%s' % ('FAIL' if n else 'PASS', nchecks - n, nchecks,
      '; missed: ' + misses[0] if n else ''))
sys.exit(1 if n else 0)

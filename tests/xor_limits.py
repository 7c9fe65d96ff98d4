# Limit cases of the not-a-kit-cell check (scripts/klayout_xor.py: the diff+poly+met1 XOR
# against the closest kit cell must be at least 0.10 of the cell's area of those layers).
# The kit's dlclkp_1, flattened under a name of ours, gets one met1 rectangle clear of its
# own met1 sized so that the XOR is 0.095 of the new area (just past: must fail) or 0.105
# (just inside: must pass); the copy as it is gives 0.000 (must fail). The verdict is read
# by scripts/verdict.sh, and each case must end for its own reason: a FAIL "matches kit cell
# dlclkp_1 ... XOR <its figure> ..., below 0.10", a PASS "closest dlclkp_1 ... XOR 0.105";
# any other end (a crash, no report, another kit cell or figure) is a miss.
# Usage: $PYTHON_EXE tests/xor_limits.py RUNDIR   (prints one line per case; exit 1 on a miss)
import os, re, subprocess, sys
import klayout.db as db

run = sys.argv[1]
here = os.path.dirname(os.path.abspath(__file__))
xor = os.path.join(here, '..', 'scripts', 'klayout_xor.py')
verdict = os.path.join(here, '..', 'scripts', 'verdict.sh')
kit = os.path.join(os.environ['PDK_ROOT'], os.environ.get('PDK', 'sky130A'),
                   'libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds')
LAYERS = [(65, 20), (66, 20), (68, 20)]
os.makedirs(run, exist_ok=True)
bad = 0
for name, ratio, want in (('copy', 0.0, 'FAIL'), ('r0095', 0.095, 'FAIL'), ('r0105', 0.105, 'PASS')):
    ly = db.Layout(); ly.read(kit)
    src = ly.cell('sky130_fd_sc_hd__dlclkp_1')
    src.flatten(True)
    ly.rename_cell(src.cell_index(), 'sky130_fcg_sc_hd__xorlim_1')
    for c in [c for c in ly.each_cell() if c.cell_index() != src.cell_index()]:
        c.delete()   # only the one cell remains
    m1 = ly.layer(68, 20)
    k = sum(db.Region(src.begin_shapes_rec(ly.layer(*l))).merged().area() for l in LAYERS)
    add = ratio * k / (1 - ratio)          # XOR / (kit area + added) = ratio
    if add:
        h = 870                            # 0.87 um tall, above the mid-cell met1 bar
        w = int(round(add / h))
        used = db.Region(src.shapes(m1)).merged()
        for x in range(300, 6440 - w - 300, 50):
            box = db.Box(x, 1460, x + w, 1460 + h)
            if (db.Region(box.enlarged(140, 140)) & used).is_empty():
                src.shapes(m1).insert(box)
                break
        else:
            sys.exit('xor_limits: no room for a %.3f um2 met1 rectangle' % (add * 1e-6))
    gds = os.path.join(run, name + '.gds')
    ly.write(gds)
    rpt = os.path.join(run, name + '.rpt')
    subprocess.run([sys.executable, xor, gds, rpt], stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    v = subprocess.run(['sh', verdict, rpt], stdout=subprocess.PIPE, universal_newlines=True)
    last = v.stdout.strip()
    got = 'PASS' if v.returncode == 0 else 'FAIL'
    fig = r'sky130_fd_sc_hd__dlclkp_1 \(\S+\) XOR %s of its diff\+poly\+met1 area' % re.escape('%.3f' % ratio)
    why = (r'^klayout_xor: PASS sky130_fcg_sc_hd__xorlim_1 differs from all \d+ kit cells within one site; closest %s \(limit 0\.10\)$'
           if want == 'PASS' else r'^klayout_xor: FAIL sky130_fcg_sc_hd__xorlim_1 matches kit cell %s, below 0\.10$') % fig
    ok = got == want and re.match(why, last) is not None
    bad += not ok
    print('xor_limits: %s (met1 added for XOR %.3f): %s%s (%s)' % (
        name, ratio, got, ' as wanted' if ok else (', wanted ' + want if got != want else ', not for its reason'), last[:150]))
sys.exit(1 if bad else 0)

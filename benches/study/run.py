#!/usr/bin/env python3
"""Run a study deck at corners with parameter sets: run.py deck corner[,corner] k=v ... (max 3 at once)"""
import sys, subprocess, os, re, itertools, tempfile, concurrent.futures as cf
here = os.path.dirname(os.path.abspath(__file__))
deck, corners = sys.argv[1], sys.argv[2].split(',')
sets = [a for a in sys.argv[3:]]
# each arg "k=v1|v2" -> cartesian product
keys = [s.split('=')[0] for s in sets]
vals = [s.split('=')[1].split('|') for s in sets]
jobs = [(c, dict(zip(keys, p))) for c in corners for p in itertools.product(*vals)]
def one(job):
    c, p = job
    os.makedirs('/tmp/ota', exist_ok=True)
    d = tempfile.mkdtemp(dir='/tmp/ota', prefix='st_')
    hdr = subprocess.run([here + '/hdr.sh', c], capture_output=True, text=True).stdout
    src = open(os.path.join(here, deck)).read()
    src = src.replace('.include hdr.inc', hdr, 1)
    src = src.replace('.control', ''.join(f'.param {k}={v}\n' for k, v in p.items()) + '.control', 1)
    # params given override: drop them from the deck's own .param line by re-declaring after (ngspice: last wins)
    open(d + '/run.sp', 'w').write(src)
    subprocess.run(['cp', '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit', d])
    env = dict(os.environ, PDK_ROOT='/opt/pdk', PDK='ihp-sg13g2')
    r = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=d, capture_output=True, text=True, env=env)
    res = [l for l in r.stdout.splitlines() if l.startswith(('RES','RANGE','OPS','@','v('))]
    return c, p, res if res else ['FAIL ' + d + ' ' + r.stdout[-400:] + r.stderr[-400:]]
with cf.ThreadPoolExecutor(3) as ex:
    for c, p, res in ex.map(one, jobs):
        for l in res:
            print(c, ' '.join(f'{k}={v}' for k, v in p.items()), l)

import sys, os, glob
sys.path.insert(0, "../common")
from corners import CORNERS
names = "xmin kmin xmax padmin dcxmax dxkmax dpwmax ymax levend lev0 lev1 rd1 rdpre levpre".split()
rows = {}
for f in glob.glob("*.res"):
    run = f[:-4]
    vals = [float(v) for v in open(f).read().split()]
    rows[run] = dict(zip(names, vals))
corners = sys.argv[1].split(",") if len(sys.argv) > 1 else [c for c in CORNERS if any(r.startswith(c + "_i") for r in rows)]
print(f"{'run':24s} {'xmin':>6s} {'kmin':>6s} {'xmax':>6s} {'dCX':>6s} {'dXK':>6s} {'dPW':>6s} {'levend':>6s} {'lev2us':>6s} {'rd_uA':>8s} {'shift2%':>7s} {'shift20%':>8s}")
for c in corners:
    for amp in ["0.5", "1", "2", "3", "4", "5"]:
        base = rows.get(f"{c}_i{amp}_r0.2")
        if base is None: continue
        for tr in ["0.2", "2", "20"]:
            r = rows[f"{c}_i{amp}_r{tr}"]
            s2 = (rows[f"{c}_i{amp}_r2"]["rd1"] / base["rd1"] - 1) * 100
            s20 = (rows[f"{c}_i{amp}_r20"]["rd1"] / base["rd1"] - 1) * 100
            extra = f" {s2:7.2f} {s20:8.2f}" if tr == "0.2" else ""
            print(f"{c+'_i'+amp+'_r'+tr:24s} {r['xmin']:6.3f} {r['kmin']:6.3f} {r['xmax']:6.3f} {r['dcxmax']:6.3f} {r['dxkmax']:6.3f} {r['dpwmax']:6.3f} {r['levend']:6.3f} {r['lev1']:6.3f} {r['rd1']*1e6:8.3f}{extra}")

import os, shutil, sys, argparse
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from corners import CORNERS, HEAD

parser = argparse.ArgumentParser()
parser.add_argument("folder")
parser.add_argument("--corners", default="tt,ss,ff,tt_cold,tt_hot,ff_hot")
parser.add_argument("--currents", default="0.5,1,2,3,4,5")
parser.add_argument("--rises", default="0.2,2,20")
parser.add_argument("--cxc", default="0")
parser.add_argument("--rsb", default="1e-6")
parser.add_argument("--hold", type=float, default=2.0)
parser.add_argument("--maxstep", default="0.02")
parser.add_argument("--reltol", default="1e-5")
parser.add_argument("--apw", default="300")
parser.add_argument("--extra", default="")
parser.add_argument("--netlist", default="sensor.spi")
args = parser.parse_args()

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
folder = os.path.join(root, args.folder)
os.makedirs(folder, exist_ok=True)
shutil.copy(os.path.join(root, "common", ".spiceinit"), folder)

BODY = """VRN RESET_N 0 PWL(0 0 50n 0 60n {vdd})
IP PAD 0 PULSE(0 {amp} 100n {tr}n {tr}n {pw}n 1)
.control
set num_threads=1
option reltol={reltol} abstol=1e-14 vntol=1e-7
tran 0.05n {tstop}n 0 {maxstep}n
let dcx = v(C)-v(X)
let dxk = v(X)-v(K)
let dpw = v(PW)-v(PAD)
let lev = v(VDDIO)-v(C)
let rd = -i(VSN)
meas tran xmin MIN v(X) from=100n to={tend}n
meas tran kmin MIN v(K) from=100n to={tend}n
meas tran xmax MAX v(X) from=100n to={tstop}n
meas tran padmin MIN v(PAD) from=100n to={tend}n
meas tran dcxmax MAX dcx from=100n to={tstop}n
meas tran dxkmax MAX dxk from=60n to={tstop}n
meas tran dpwmax MAX dpw from=100n to={tend}n
meas tran ymax MAX v(Y) from=100n to={tstop}n
meas tran levend FIND lev AT={tend}n
meas tran lev0 FIND lev AT={t0}n
meas tran lev1 FIND lev AT={t1}n
meas tran rd1 FIND rd AT={t1}n
meas tran rdpre FIND rd AT=99n
meas tran levpre FIND lev AT=99n
echo "$&xmin $&kmin $&xmax $&padmin $&dcxmax $&dxkmax $&dpwmax $&ymax $&levend $&lev0 $&lev1 $&rd1 $&rdpre $&levpre" > {name}.res
.endc
.end
"""

for name in args.corners.split(","):
    lib, temp, vdd = CORNERS[name]
    for amp in args.currents.split(","):
        for tr in args.rises.split(","):
            trf = float(tr)
            pw = 30 - trf
            tend = 100 + 30 + trf
            t0 = tend + 50
            t1 = tend + args.hold * 1000
            tstop = t1 + 20
            run = f"{name}_i{amp}_r{tr}"
            deck = f"* tlp pulse {amp} A, rise {tr} ns, {name}\n"
            deck += HEAD.format(lib=lib, temp=temp, vdd=vdd, cxc=args.cxc, rsb=args.rsb).replace("apw=300", "apw=" + args.apw).replace("../common/sensor.spi", "../common/" + args.netlist) + args.extra.replace("\\n", "\n") + "\n"
            deck += BODY.format(vdd=vdd, amp=amp, tr=tr, pw=pw, tend=tend, t0=t0, t1=t1,
                                tstop=tstop, maxstep=args.maxstep, reltol=args.reltol, name=run)
            open(os.path.join(folder, run + ".cir"), "w").write(deck)

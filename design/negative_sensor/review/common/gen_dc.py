import os, shutil, sys
sys.path.insert(0, os.path.dirname(__file__))
from corners import CORNERS, HEAD

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
folder = os.path.join(root, "r02_dc")
os.makedirs(folder, exist_ok=True)
shutil.copy(os.path.join(root, "common", ".spiceinit"), folder)
for name, (lib, temp, vdd) in CORNERS.items():
    deck = f"* dc sweep of pad current, {name}\n" + HEAD.format(lib=lib, temp=temp, vdd=vdd, cxc=0, rsb=1e-6)
    deck += """VRN RESET_N 0 {vdd}
IP PAD 0 0
.control
set num_threads=1
dc IP 0.05 6 0.05
wrdata dc_{name}.txt v(PAD) v(X) v(K) v(PW) i(VDD)
.endc
.end
""".format(vdd=vdd, name=name)
    open(os.path.join(folder, f"dc_{name}.cir"), "w").write(deck)

"""Wiring capacitance of the ring's nets in an extracted ring_core netlist (signoff's pex).
Usage: python3 layout/wire_caps.py [build/signoff/ring_core/netlists/ring_core.spice]
Prints, for p0..p6, ibp and ibn, the total wiring C in fF (every C element on the net,
to any other net) and the part of it to another phase."""
import sys
from collections import defaultdict

path = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ring_core/netlists/ring_core.spice"
NETS = [f"p{k}" for k in range(7)] + ["ibp", "ibn"]
tot, phase = defaultdict(float), defaultdict(float)
for line in open(path):
    f = line.split()
    if len(f) >= 4 and f[0][0] in "cC" and not f[0].lower().startswith("x"):
        a, b, v = f[1], f[2], float(f[3].lower().replace("f", "e-15"))
        for n, o in ((a, b), (b, a)):
            tot[n] += v
            if o in NETS[:7]:
                phase[n] += v
for n in NETS:
    print(f"{n:4s} {tot[n] * 1e15:7.3f} fF  (to other phases {phase[n] * 1e15:6.3f} fF)")

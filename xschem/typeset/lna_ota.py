"""Types out xschem/lna_ota.sch and its symbol; edit sizes here, then run it."""

import sys
from pathlib import Path

from sch import Sheet, symbol, length

HERE = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent

P = dict(NW=20, NL=0.5, NNF=4, LW=10, LL=1, LNF=2, CC=50, RD=100e3)

PORTS = "VREP VBP VTAIL VDD VSS".split()
s = Sheet(cols=4)
for p in PORTS:
    s.port(p)
nf = int(P["NNF"])
lnf = int(P["LNF"])

# input pair, VREP on the diode side so VBP follows VREP
s.mos("n", "MIP", P["NW"], P["NL"], nf, "NA", "VREP", "NT", "VSS", "non-inverting input, moderate inversion")
s.mos("n", "MIN", P["NW"], P["NL"], nf, "VBP", "VREF", "NT", "VSS", "inverting input, sized for 3 sigma offset")
s.mos("p", "MLA", P["LW"], P["LL"], lnf, "NA", "NA", "VDD", "VDD", "mirror load, long for matching")
s.mos("p", "MLB", P["LW"], P["LL"], lnf, "VBP", "NA", "VDD", "VDD", "mirror load, long for matching")
s.mos("n", "MTL", 20, 1, 4, "NT", "VTAIL", "VSS", "VSS", "tail 27.5 uA, 2x the VTAIL diode")

# VDD/2 reference
s.res("RD1", 0.35, length(P["RD"], 0.35), "VDD", "VREF", "VSS", "VDD/2 divider, 9 uA")
s.res("RD2", 0.35, length(P["RD"], 0.35), "VREF", "VSS", "VSS", "VDD/2 divider, 9 uA")

# compensation
c = P["CC"]
s.cap("CC", c, c, "VBP", "VDD", f"dominant pole on VBP, {2e-3 * c * c:.1f} pF")

s.write(HERE / "lna_ota.sch", "Five-transistor OTA of the replica loop")
symbol(HERE / "lna_ota.sym", PORTS, left=3)

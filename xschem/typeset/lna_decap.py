"""Types out xschem/lna_decap.sch and its symbol; edit sizes here, then run it."""

import sys
from pathlib import Path

from sch import Sheet, symbol

HERE = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent

# MIM units at the generator's largest side, 1.8 pF each
UNIT = 30
CORE_UNITS = 11
BUFFER_UNITS = 6

PORTS = "VDD VSS VDDB VSSB".split()
s = Sheet(cols=6)
for p in PORTS:
    s.port(p)

# core decoupling, bottom plates on the damping side
for k in range(1, CORE_UNITS + 1):
    s.cap(f"CDC{k}", UNIT, UNIT, "VDD", "DCORE", "core decoupling unit")
s.poly("RDC", 20, 0.42, "DCORE", "VSS", "1 ohm, damps the core's decoupling against its pins")

# buffer decoupling, never to the core's ground
for k in range(1, BUFFER_UNITS + 1):
    s.cap(f"CDB{k}", UNIT, UNIT, "VDDB", "DBUF", "buffer decoupling unit")
s.poly("RDB", 20, 0.42, "DBUF", "VSSB", "1 ohm, damps the buffer's decoupling")

# The two grounds meet on the board through their pins. This tie damps the resonance of the
# two rail domains against each other, which takes K below 1 between 13 and 17 GHz without it.
s.poly("RTIE", 1, 2, "VSS", "VSSB", "100 ohm ground tie")

# Anti-parallel diodes clamp a discharge between the two grounds, which the tie alone cannot
# carry. DTIEB's anode is the substrate; DTIEA sits in an isolated p-well on VSSB.
s.diode("DTIEA", 25, 40, "VSSB", "VSS", "VSSB above VSS")
s.diode("DTIEB", 25, 40, "VSS", "VSSB", "VSS above VSSB")

s.write(HERE / "lna_decap.sch", "Supply decoupling and ground tie")
symbol(HERE / "lna_decap.sym", PORTS, left=2)

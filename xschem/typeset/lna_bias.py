"""Types out xschem/lna_bias.sch and its symbol; edit sizes here, then run it."""

import sys
from pathlib import Path

from sch import Sheet, symbol, length

HERE = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent
P = dict(RS=9.91e3, RX=3.75e3, R1=38e3, R2=135e3, R3=200e3, PW=8, PL=2)

PORTS = "TRIM2 TRIM1 TRIM0 IBN VCAS VBSF VBBUF VNSINK VTAIL VDD VSS".split()
s = Sheet()
for p in PORTS:
    s.port(p)
pw, pl = P["PW"], P["PL"]
u = f"unit {pw:g}/{pl:g} pfet finger"

# beta multiplier core
s.mos("p", "MP1", 2 * pw, pl, 2, "VPG", "VPG", "SC1", "VDD", "core diode, one unit")
s.mos("p", "MP2", 2 * pw, pl, 2, "VNG", "VPG", "SC2", "VDD", "core mirror, one unit")
s.mos("p", "MWC1", 8, 0.15, 2, "SC1", "VSS", "VDD", "VDD", "copy of the trim switch drop")
s.mos("p", "MWC2", 8, 0.15, 2, "SC2", "VSS", "VDD", "VDD", "copy of the trim switch drop")
s.mos("n", "MN1", 4, 4, 1, "VNG", "VNG", "VSS", "VSS", "beta pair, 1x")
s.mos("n", "MN2", 16, 4, 4, "VPG", "VNG", "NRS", "VSS", "beta pair, 4x as fingers")
s.res("RS", 1, length(P["RS"], 1), "NRS", "VSS", "VSS", "sets core current, 14.5 uA")

# start-up
s.mos("p", "MS1", 0.42, 10, 1, "NST", "VSS", "VDD", "VDD", "weak pull-up, L 20 has no valid ss bin")
s.mos("n", "MS2", 1, 1, 1, "NST", "VNG", "VSS", "VSS", "senses core current")
s.mos("n", "MS3", 1, 1, 1, "VPG", "NST", "VSS", "VSS", "kick pulls VPG down, off once VNG rises")

# trimmed IBN mirror, (14 + code) units
s.mos("p", "MPB", 28 * pw, pl, 28, "IBN", "VPG", "SB", "VDD", "14 units, base")
s.mos("p", "MPT2", 8 * pw, pl, 8, "IBN", "VPG", "S2", "VDD", "4 units, TRIM2")
s.mos("p", "MPT1", 4 * pw, pl, 4, "IBN", "VPG", "S1", "VDD", "2 units, TRIM1")
s.mos("p", "MPT0", 2 * pw, pl, 2, "IBN", "VPG", "S0", "VDD", "1 unit, TRIM0, 5.6 % step")

# source switches, 8 um a unit so every unit sees the same drop
s.mos("p", "MWB", 112, 0.15, 28, "SB", "VSS", "VDD", "VDD", "always on, matches the switch drop")
s.mos("p", "MW2", 32, 0.15, 8, "S2", "TRIM2B", "VDD", "VDD", "TRIM2 switch")
s.mos("p", "MW1", 16, 0.15, 4, "S1", "TRIM1B", "VDD", "VDD", "TRIM1 switch")
s.mos("p", "MW0", 8, 0.15, 2, "S0", "TRIM0B", "VDD", "VDD", "TRIM0 switch")

# trim inverters
for bit in "210":
    s.mos("p", f"MIP{bit}", 1, 0.15, 1, f"TRIM{bit}B", f"TRIM{bit}", "VDD", "VDD", "inverter")
    s.mos("n", f"MIN{bit}", 0.5, 0.15, 1, f"TRIM{bit}B", f"TRIM{bit}", "VSS", "VSS", "inverter")

# cascode bias
s.mos("p", "MPC", 68, pl, 8, "VCAS", "VPG", "SCAS", "VDD", "4.25 units, 59 uA")
s.mos("p", "MWCAS", 34, 0.15, 8, "SCAS", "VSS", "VDD", "VDD", "copy of the trim switch drop")
s.mos("n", "MC2", 2, 0.15, 1, "VCAS", "VCAS", "NX", "VSS", "M2 at its current density")
s.res("RX", 1, length(P["RX"], 1), "NX", "VSS", "VSS", "Vdsat of M1 plus 50 mV")
s.cap("CCAS", 40, 40, "VCAS", "VSS", "3 pF decoupling")

# sink reference
s.mos("p", "MPN", 58, pl, 8, "VNSINK", "VPG", "SNS", "VDD", "50 uA, 3.64 units")
s.mos("p", "MWNS", 29, 0.15, 8, "SNS", "VSS", "VDD", "VDD", "copy of the trim switch drop")
s.mos("n", "MK1", 2, 1, 1, "VNSINK", "VNSINK", "VSS", "VSS", "sink unit, 25 uA")
s.mos("n", "MK2", 2, 1, 1, "VNSINK", "VNSINK", "VSS", "VSS", "sink unit, 25 uA")
s.cap("CNS", 40, 40, "VNSINK", "VSS", "3 pF decoupling")

# follower gate levels, VGS multiplier
s.mos("p", "MPV", 2 * pw, pl, 2, "VBBUF", "VPG", "SBUF", "VDD", "one unit")
s.mos("p", "MWBUF", 8, 0.15, 2, "SBUF", "VSS", "VDD", "VDD", "copy of the trim switch drop")
s.mos("n", "MV", 2, 1, 1, "VBBUF", "NGV", "VSS", "VSS", "VGS near its flat point")
s.res("R1", 0.35, length(P["R1"], 0.35), "VBBUF", "VBSF", "VSS", "VBBUF above VBSF")
s.res("R2", 0.35, length(P["R2"], 0.35), "VBSF", "NGV", "VSS", "VBSF above VGS")
s.res("R3", 0.35, length(P["R3"], 0.35), "NGV", "VSS", "VSS", "string current, 4 uA")
s.cap("CSF", 30, 30, "VBSF", "VSS", "2 pF decoupling")
s.cap("CBUF", 30, 30, "VBBUF", "VSS", "2 pF decoupling")

# OTA tail reference
s.mos("p", "MPT", 2 * pw, pl, 2, "VTAIL", "VPG", "STAIL", "VDD", "one unit")
s.mos("p", "MWTAIL", 8, 0.15, 2, "STAIL", "VSS", "VDD", "VDD", "copy of the trim switch drop")
s.mos("n", "MT", 10, 1, 2, "VTAIL", "VTAIL", "VSS", "VSS", "half the OTA tail")
s.cap("CTAIL", 20, 20, "VTAIL", "VSS", "1 pF decoupling")

s.write(HERE / "lna_bias.sch", "Beta multiplier, trimmed IBN mirror and bias levels")
symbol(HERE / "lna_bias.sym", PORTS, left=3)

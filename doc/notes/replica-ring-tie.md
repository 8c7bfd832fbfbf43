# Replica ring tied through the substrate only

The first drawing of lna_replica joined M2R's guard ring to M1R's with a metal1 bar placed in the gap between the two rings' metal1 sides, which end 0.4 um short of the ring corners. The bar touched neither side, and the extracted netlist carried it as a floating net. LVS passed, because Magic merges the substrate taps of the two rings, so M2R's body reached VSS only through the substrate.

Each ring is now tied with via stacks on its metal1 side and a metal2 bar between them, placed from the ring positions that the `mos` helper returns rather than from typed coordinates.

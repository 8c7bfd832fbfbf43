# anthem-reuse LNA datasheet

anthem-reuse is the low-noise amplifier of an impulse-radio UWB ranging receiver, a hard macro on SKY130 for 3.1 to 4.9 GHz from one 1.8 V rail. Its gain stage is a current-reuse stack. An NMOS (M1, with the cascode M2) and a PMOS (M3) common-source device take the same input through their own coupling capacitors, so their transconductances add while one current flows through both, and no load resistor sits in the stack. OUT1, the node between them, has nothing but the two devices to set its DC level, so a one-eighth replica of the stack is servoed by a five-transistor OTA to VDD/2, and the same gate voltage biases M3.

A source follower (SF1) feeds OUT1 back to the NMOS gate through RF in parallel with CF. This shunt feedback sets the 50 ohm input together with the series gate inductor Lg, which tunes out the input capacitance. A second follower (SF2), its body tied to its source in an isolated p-well, drives the 50 ohm output. A beta multiplier with a start-up circuit makes every current, and its 3-bit static trim pin moves them all together.

We sign the IP off with the four leaves on the signal path (lna_input, lna_feedback, lna_buffer, lna_replica) drawn in Magic and simulated from their extracted netlists, while the OTA and the bias cell stay schematics. Lg is not drawn. It is a 1.6 nH model with the loss of a Q of 8 at 4 GHz inside lna_top, and the integrator provides it (an on-chip spiral, or the package) between the RFIN pad and the core.

## Block diagram

```
RFIN --Lg (Q 8, model)-- IN --+--Cn-- GN (M1 gate, Rbn to VBN) <--Cfb-- RF||CF <-- SF1 <--Cs-- OUT1
                              +--Cp-- GP (M3 gate, Rbp to VBP)                              |
                                      M3 over M2 over M1 ---------------------------------- OUT1 --Cb-- SF2 -- RFOUT
  lna_bias (beta multiplier, TRIM[2:0]) -- IBN --> M2D/M1D diode -- VBN --> Rbn, replica M1r
  lna_replica M3r/M2r/M1r -- VREP --> lna_ota <-- VDD/2       lna_ota -- VBP --> M3r, Rbp
```

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | in | RF input, 50 ohm, AC-coupled off chip, 100 fF of pad. The IP sets its own DC level |
| RFOUT | out | RF output into 50 ohm, AC-coupled off chip, 100 fF of pad |
| VDD, VSS | supply | the core's rail pair, 1.71 to 1.89 V. VSS is also the substrate |
| VDDB, VSSB | supply | the output buffer's own rail pair, from the same rail as VDD |
| TRIM2, TRIM1, TRIM0 | in, static | bias current trim, about 5.5 % a code. Code 4 (100) is nominal |

The IP holds no logic. TRIM is a static pin that inverters in lna_bias decode, so there is no RTL, no OpenROAD flow and no logic fault.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.71 to 1.89 V, one rail |
| Temperature | -40 to 85 C |
| Band | 3.1 to 4.9 GHz |
| Source and load | 50 ohm, each coupled through 100 pF off chip, with 100 fF of pad at each port |
| Lg | 1.6 nH with a Q of 8 at 4 GHz, outside the drawn core |
| Trim code | 4 (100) for every figure below |

The five corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, high resistors and capacitors), ss_hot (1.71 V, 85 C, high), ff_cold (1.89 V, -40 C, low) and ff_hot (1.71 V, 85 C, high). ff_hot is a crossing that the corner runs found worst for noise, because its high resistors cut the bias current, and with it the stack's transconductance, at high temperature.

## Integration in a package

The IP is stable on this package model, which is its integration condition:

| Item | Condition |
|---|---|
| Ground pins | three on VSS, one on VSSB, each 0.5 nH and 50 mohm to the board's ground |
| Supply pins | one on VDD, one on VDDB, each 1 nH and 50 mohm to the board's 1.8 V supply |
| Ports | source, load and their 100 pF coupling capacitors on the board's ground |
| Pads | RFIN's on VSS, RFOUT's on a VSSB shield (on VSS the IP stays stable too) |
| On chip (lna_decap) | 19.8 pF from VDD to VSS and 10.8 pF from VDDB to VSSB, each through 1 ohm, 100 ohm and two anti-parallel diodes from VSS to VSSB |
| Board | both supplies from one rail, board decoupling at each supply pin, every ground pin returned, a rail clamp for each pair in the pad ring |

K and mu on this model are held above 1 from 0.1 to 20 GHz at every corner by the project's rows package_k, package_mu, package_k_20g and package_mu_20g. The least figures in `signoff sim` runs of commit 0f8bc8d are K 1.66 and mu 1.46 to 10 GHz, and K 1.14 and mu 1.21 to 20 GHz. [ground-sweep.md](ground-sweep.md) records how much common ground inductance the IP tolerates: only 20 pH (ff_cold) to 66 pH (ff_hot), so the board's ground under the IP must be solid, and the margin is an open item.

## Summary

| Parameter | Specification | Worst over the corners | From |
|---|---|---|---|
| S21, 3.1 to 4.9 GHz | at least 8 dB | 10.53 dB (ss_cold) | extracted |
| S11 | at most -6 dB | -7.61 dB (ss_cold) | extracted |
| Noise figure | at most 5 dB | 4.74 dB (ff_hot) | extracted |
| Rollett K and mu, 0.1 to 10 GHz | above 1 | 7.15 and 1.44 (ss_cold) | extracted |
| Group-delay variation | within 50 ps | 4.54 ps (ss_cold) | extracted |
| Supply power at tt | at most 30 mW | 26.56 mW | extracted leaves, 14.8 mA |
| Input 1 dB compression at 4 GHz | at least -22 dBm | -20.0 dBm (ss_cold) | model |
| Model S21 against the transistors at 4 GHz | within 1 dB | 0.07 dB (tt) | model against extracted |

"Extracted" means the four drawn leaves from their extracted netlists (capacitance only) with the OTA and the bias as schematics. signoff's own tables call such a mix "on the schematic", since two blocks are not drawn.

## Results at every corner

Every row of the whole IP, at every corner, as the run below printed it, under the row names of the configuration. In the last column, "transistors" means the whole IP with the drawn leaves extracted, and "model" the Python model. Rows with two figures at one corner are mismatch statistics over 30 samples, the mean less and plus 3 sigma. The stretch rows (noise figure at most 4 dB and S11 at most -10 dB, both at tt) read 3.79 dB and -10.91 dB and are met.

<!-- results: generated by scripts/results.py -->

From the run `signoff run signoff/lna.toml` (signoff 1.6c, verdict PASS), made by the .ci/run of commit 4dcdb67 in a clean clone, 2026-12-24.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|---|
| s21 | at least 8 | dB | 12.6 | 10.5 | 11.2 | 13.7 | 10.7 | transistors |
| s11 | at most -6 | dB | -10.9 | -7.61 | -8.45 | -16.8 | -8.17 | transistors |
| nf | at most 5 | dB | 3.79 | 3.56 | 4.57 | 3.03 | 4.74 | transistors |
| rollett_k | at least 1 |  | 8.19 | 7.15 | 7.65 | 9.18 | 9.74 | transistors |
| mu | at least 1 |  | 1.54 | 1.44 | 1.44 | 1.65 | 1.55 | transistors |
| group_delay | at most 50 | ps | 1.57 | 4.54 | 3.87 | 1.89 | 2.95 | transistors |
| power | at most 30 | mW | 26.6 |  |  |  |  | transistors |
| ip1db | at least -22 | dBm | -17.2 | -20 | -17.7 | -16.9 | -16.9 | model |
| model_s21 | at most 1 | dB | 0.0706 | 0.066 | 0.0653 | 0.0545 | 0.0588 | model against transistors |
| function_tt | at least 8 | dB | 14.2 |  |  |  |  | transistors |
| function | at least 8 | dB | 14.2 | 12.8 | 13.3 | 14.6 | 12.6 | transistors |
| startup | at most 10 | us | 2.42 | 3.3 | 3.54 | 1.68 | 3.6 | transistors |
| replica_loop_pm | at least 45 | deg | 67.4 | 66.2 | 65.5 | 71.5 | 76 | transistors |
| rf_loop_pm | at least 45 | deg | 84.3 | 77.5 | 77.1 | 93.3 | 92.8 | transistors |
| bias_spread | at most 0.05 |  | 0.032 |  |  |  |  | transistors |
| replica_offset | -50 to 50 | mV | -3.93 / 7.79 |  |  |  |  | transistors |
| stack_offset | -150 to 150 | mV | -88.7 / 96.4 |  |  |  |  | transistors |
| trim_step | at least 2 | % | 6.23 | 6.22 | 6.22 | 6.24 | 6.23 | transistors |
| startup_bias | at least 50 | uA | 221 | 134 | 213 | 214 | 194 | transistors |
| replica_loop_live | at least 20 | dB | 56.2 | 58.8 | 57.7 | 53.5 | 52.8 | transistors |
| replica_loop_state | at most 5 | % | 0.0898 | 0.0643 | 0.079 | 0.0391 | 0.128 | transistors |
| rf_loop_live | at least 3 | dB | 12.9 | 14.5 | 14.6 | 10.8 | 11.1 | transistors |
| rf_loop_state | at most 5 | % | 0.09 | 0.065 | 0.079 | 0.039 | 0.128 | transistors |
| model_offset_tt | -90 to 100 | mV | -88.7 / 96.4 |  |  |  |  | transistors |
| model_offset_ss_cold | -115 to 130 | mV |  | -111 / 127 |  |  |  | transistors |
| model_offset_ss_hot | -115 to 125 | mV |  |  | -113 / 121 |  |  | transistors |
| model_offset_ff_cold | -65 to 75 | mV |  |  |  | -63 / 70 |  | transistors |
| model_offset_ff_hot | -65 to 75 | mV |  |  |  |  | -64 / 74.7 | transistors |
| model_compression | -0.3 to 0.3 | dB | -0.0167 | 0.0648 | 0.017 | -0.0147 | 0.0314 | model against transistors |
| transistor_compression | at least -1 | dB | -0.229 | -0.612 | -0.317 | -0.18 | -0.255 | transistors |

<!-- end of results -->

## Curves

All curves come from the same run as the table. The footer of each plot names it.

![S21 against frequency at every corner](plots/s21.png)

![S11 against frequency at every corner](plots/s11.png)

![S22 against frequency at every corner](plots/s22.png)

S22 has no row in the specification. It is at its worst at ff_cold, near -6.7 dB at the band edge.

![Noise figure over the band at every corner](plots/noise_figure.png)

![Rollett K and mu from 0.1 to 10 GHz at every corner](plots/stability.png)

In the compression plots, "transistors" is the whole IP's own output in the staircase run that gives the stack's curve, and "model" is that run's OUT1 amplitude passed through the buffer's own curve.

![Gain against input power at tt, model and transistors](plots/compression_tt.png)

![Gain against input power at ss_cold, model and transistors](plots/compression_ss_cold.png)

## The model

The model cuts the IP into three blocks at IN and at OUT1: the input network (the port's coupling capacitor and pad, Lg and its loss), the input stage with its feedback, and the buffer into the output pad. Each block is simulated on its own at the corner, with the IP's own bias cells, and its Z-parameters come from two AC runs with a port driven in turn. The model cascades the chain matrices and refers the noise of each block to its input as a correlation matrix, which it solves from the block's noise at five source impedances. The cascade of the noise matrices is the exact form of Friis's formula, with each block's noise taken at the impedance that the block before it really presents.

Compression comes from large-signal curves at 4 GHz, because the limits are hard clips (SF2's sink current into 50 ohm, and OUT1's headroom) that a third-order coefficient cannot see. The stack's curve (IN to OUT1, loaded by the buffer) comes from a transient of the whole IP with a tone stepped through eight levels from -40 to -6 dBm, and the buffer's from the buffer alone, driven at OUT1 through the stack's own output impedance. OUT1 is shifted to both ends of the corner's offset window by a DC current injected into it, and the lower of the two 1 dB points is the figure. The window is the range of that corner's row (the project's rows model_offset_tt to model_offset_ff_hot), and each row holds the mean less and plus 3 sigma of the corner's mismatch run (30 samples) inside it.

The model is held to the transistors on three rows. Its S21 at 4 GHz is within 0.07 dB of the whole IP's at every corner. Its compression at -22 dBm (the gain there less the gain at -40 dBm) is within 0.07 dB of a short transient of the whole IP with the same OUT1 shift, and the transistors themselves lose at most 0.61 dB there (ss_cold). Its noise figure over the band agrees with the whole IP's .noise run within 0.004 dB at every corner, which no row holds.

The full power sweep of the transistors is a make target, outside CI. `make power-sweep` records it in [power-sweep.md](power-sweep.md).

## Layout

| Leaf | Size (um) | Holds |
|---|---|---|
| lna_input | 109.0 x 111.1 | M1, M2, M3 (64 fingers of 4 um each), the bias diode M1D among M1's fingers, Cn, Cp, Cbn, Ccas, the gate resistors |
| lna_feedback | 84.0 x 48.2 | SF1 and its sink, RF and CF, Cs, Cfb |
| lna_buffer | 105.0 x 56.9 | SF2 and its sink (200 fingers of 2 um at L = 1 um), each in an isolated p-well, Cb, RG, RNS |
| lna_replica | 7.4 x 19.3 | M1r, M2r, M3r, 8 fingers each |

Each leaf is clean in the kit's DRC (KLayout and Magic) and matches its schematic in LVS. The images are drawn from the GDS that `make layout` writes, by `make leaf-views`.

![lna_input](plots/lna_input.png)

![lna_feedback](plots/lna_feedback.png)

![lna_buffer](plots/lna_buffer.png)

![lna_replica](plots/lna_replica.png)

## Touchstone files

`make touchstone` runs the sparam bench at every corner and writes the whole IP's S-parameters, drawn leaves extracted, to `build/touchstone/lna_<corner>.s2p` (50 ohm, 0.1 to 10 GHz, ports outside the off-chip coupling capacitors).

## What the figures leave out

- Extraction is capacitance only. The rail resistances are estimated in lna_core from the drawn routes. With every gate, contact and local-metal estimate added, the noise figure at ff_hot rises from 4.63 to 5.54 dB and the least S21 at ss_cold falls from 10.79 to 7.11 dB, below the specification's 8 dB, in a separate run recorded in [gate-resistance.md](gate-resistance.md). Both stand in the open items.
- The summary and results tables below the integration section come from the CI run of commit 4dcdb67, before the stack's current rose by an eighth and the buffer took its own rails.
- The OTA, the bias cell and the routes between leaves are not drawn. The routes carry estimated capacitances in lna_core and lna_top.
- Antenna and density rules are not run.
- The crossings of the ranges that the five corners leave out were run once outside CI, and none missed a row ([crossings.md](crossings.md)).
- The second, lower gain setting for short-range ranging is not built.

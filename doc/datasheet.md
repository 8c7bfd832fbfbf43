# anthem-reuse LNA datasheet

anthem-reuse is the low-noise amplifier of an impulse-radio UWB ranging receiver, a hard macro on SKY130 for 3.1 to 4.9 GHz from one 1.8 V rail. Its gain stage is a current-reuse stack. An NMOS (M1, with the cascode M2) and a PMOS (M3) common-source device take the same input through their own coupling capacitors, so their transconductances add while one current flows through both, and no load resistor sits in the stack. OUT1, the node between them, has nothing but the two devices to set its DC level, so a one-eighth replica of the stack is servoed by a five-transistor OTA to VDD/2, and the same gate voltage biases M3.

A source follower (SF1) feeds OUT1 back to the NMOS gate through RF in parallel with CF. This shunt feedback sets the 50 ohm input together with the series gate inductor Lg, which tunes out the input capacitance. A second follower (SF2), its body tied to its source in an isolated p-well, drives the 50 ohm output. A beta multiplier with a start-up circuit makes every current, and its 3-bit static trim pin sets the stack's current (IBN, and through VBN the replica's), while the followers' sinks and the OTA's tail are not trimmed.

We sign the IP off with the four leaves on the signal path (lna_input, lna_feedback, lna_buffer, lna_replica) drawn in Magic and simulated from their extracted netlists, while the OTA, the bias cell and the decoupling stay schematics. Lg is not drawn. It is a 1.6 nH model with the loss of a Q of 8 at 4 GHz inside lna_top, and the integrator provides it (an on-chip spiral, or the package) between the RFIN pad and the core.

## Block diagram

```
RFIN --Lg (Q 8, model)-- IN --+--Cn-- GN (M1 gate, Rbn to VBN) <--Cfb-- RF||CF <-- SF1 <--Cs-- OUT1
                              +--Cp-- GP (M3 gate, Rbp to VBP)                              |
                                      M3 over M2 over M1 ---------------------------------- OUT1 --Cb-- SF2 -- RFOUT
  lna_bias (beta multiplier, TRIM[2:0]) -- IBN --> M2D/M1D diode -- VBN --> Rbn, replica M1r
  lna_replica M3r/M2r/M1r -- VREP --> lna_ota <-- VDD/2       lna_ota -- VBP --> M3r, Rbp
  LOWGAIN -- two inverters -- LG: MSH shunts OUT1 through Csh, MRF lowers RF (the low gain setting)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | in | RF input, 50 ohm, AC-coupled off chip, 100 fF of pad. The IP sets its own DC level |
| RFOUT | out | RF output into 50 ohm, AC-coupled off chip, 100 fF of pad |
| VDD, VSS | supply | the core's rail pair, 1.71 to 1.89 V. VSS is also the substrate |
| VDDB, VSSB | supply | the output buffer's own rail pair, from the same rail as VDD |
| TRIM2, TRIM1, TRIM0 | in, static | stack current trim, about 5.3 % a code. Code 4 (100) is nominal |
| LOWGAIN | in, static | 1.8 V CMOS, high selects the low gain setting. It has no internal pull and must be driven |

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
| Pads | RFIN's on VSS, RFOUT's on VSSB |
| VSSB to the substrate | at most about 20 fF more than the decoupling's own 82 fF, so VSSB's pad, shields and routes stay off the core's substrate |
| On chip (lna_decap) | VDD to VSS: 3.6 pF plain and 21.6 pF through 8.4 ohm. VDDB to VSSB: 1.8 pF plain and 14.4 pF through 12.6 ohm. VSS to VSSB: 101 ohm and two anti-parallel diodes |
| Board | both supplies from one rail, board decoupling at each supply pin, every ground pin returned, a rail clamp for each pair in the pad ring |

Plain decoupling rings against the pins near 1 GHz, where the IP has more gain than in its band (S21 at 1.2 and 2.4 GHz is 17.0 and 16.6 dB at tt against 12.8 dB least in the band), so each rail's decoupling is mostly series units of a 101 ohm res_high_po and a MIM, which damp it near the rail's characteristic impedance. Every MIM's bottom plate sits on a ground.

The board around a package varies, so four benches hold K and mu above 1 from 0.1 to 20 GHz at every corner as the project's own rows: the nominal model, 150 pH more ground common to every ground pin, both supply pins on one board trace of 1 nH and 0.1 ohm, and 150 pH and 0.3 ohm more at every pin with the resistance estimates in. The least figures in the CI run of commit b4dd54d:

| Bench | K least | mu least | S21 least (dB) | NF greatest (dB) |
|---|---|---|---|---|
| Nominal | 1.14 (ss_hot) | 1.22 (ss_hot) | 10.68 (ff_hot) | 4.66 (ff_hot) |
| 150 pH more ground | 1.05 (ss_hot) | 1.13 (ff_cold) | 10.44 (ff_hot) | 4.72 (ff_hot) |
| Shared supply trace | 1.11 (ss_hot) | 1.21 (ss_hot) | 10.77 (ff_hot) | 4.66 (ff_hot) |
| Routes and estimates | 1.13 (ss_hot) | 1.12 (ff_cold) | 10.03 (ff_hot) | 5.14 (ff_hot) |
| Nominal, low gain setting, to 10 GHz | 1.95 (ff_cold) | 1.21 (ff_cold) | 0.17 (ff_cold) | 7.89 (ff_hot) |

At the crossing of slow transistors with low resistors and capacitors (-40 C, 1.71 V), the 150 pH ground case and the routes case fall below 1 near 10 GHz (K 0.992 and 0.913, mu 0.995 and 0.947, in the run of `make crossings` on commit 08348e4, [crossings.md](crossings.md)), and this stands in the pending list.

The least K and mu lie near 20 GHz, where both ports are nearly lossless, and near 10 GHz in the routes case. [ground-sweep.md](ground-sweep.md), last run before the low gain setting, records that 194 pH (ff_cold) to 1101 pH (ff_hot) of common ground inductance keeps K and mu above 1, and a sweep of the routes case to 40 GHz with the routes between leaves estimated, where K and mu come to 0.98 to 1.01. The noise figures on the package are records; the specification's noise row is taken on the ideal ground.

## Summary

| Parameter | Specification | Worst over the corners | From |
|---|---|---|---|
| S21, 3.1 to 4.9 GHz | at least 8 dB | 10.75 dB (ff_hot) | extracted |
| S11 | at most -6 dB | -8.07 dB (ss_cold) | extracted |
| Noise figure | at most 5 dB | 4.49 dB (ff_hot) | extracted |
| Rollett K and mu, 0.1 to 10 GHz | above 1 | 7.52 and 1.48 (ss_cold) | extracted |
| Group-delay variation | within 50 ps | 4.32 ps (ss_cold) | extracted |
| Supply power at tt | at most 30 mW | 29.25 mW | extracted leaves |
| Input 1 dB compression at 4 GHz | at least -22 dBm | -20.54 dBm (ss_hot) | model |
| Model S21 against the transistors at 4 GHz | within 1 dB | below 0.001 dB | model against extracted |
| S21, S11 and noise figure with the resistance estimates | as above | 10.34 dB, -7.33 dB, 4.89 dB | extracted with estimates |

"Extracted" means the four drawn leaves from their extracted netlists (capacitance only) with the OTA and the bias as schematics. signoff's own tables call such a mix "on the schematic", since two blocks are not drawn.

## Results at every corner

Every row of the whole IP, at every corner, as the run below printed it, under the row names of the configuration. In the last column, "transistors" means the whole IP with the drawn leaves extracted, and "model" the Python model. Rows with two figures at one corner are mismatch statistics over 30 samples, the mean less and plus 3 sigma. Rows est_ are the estimates bench, with the resistance that the models and extraction leave out lumped into each device on a checked operating point ([gate-resistance.md](gate-resistance.md)). The stretch rows (noise figure at most 4 dB and S11 at most -10 dB, both at tt) read 3.56 dB and -11.29 dB and are met. Row stack_offset_corners misses at ss_cold and ss_hot and stands in the pending list (see the note "Stack offset at the slow corners, and thirty samples").

<!-- results: generated by scripts/results.py -->

From the run `signoff run signoff/lna.toml` (signoff 1.6c, verdict OPEN), of .ci/run on commit b4dd54d in a clean clone with an empty HOME, 2026-12-24.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|---|
| s21 | at least 8 | dB | 12.8 | 11.1 | 11.4 | 13.6 | 10.8 | transistors |
| s11 | at most -6 | dB | -11.3 | -8.07 | -8.85 | -16.5 | -8.31 | transistors |
| nf | at most 5 | dB | 3.56 | 3.26 | 4.28 | 2.88 | 4.49 | transistors |
| rollett_k | at least 1 |  | 8.94 | 7.52 | 8.49 | 10.2 | 10.9 | transistors |
| mu | at least 1 |  | 1.57 | 1.48 | 1.48 | 1.67 | 1.59 | transistors |
| group_delay | at most 50 | ps | 1.88 | 4.32 | 4.12 | 1.54 | 3.22 | transistors |
| power | at most 30 | mW | 29.3 |  |  |  |  | transistors |
| ip1db | at least -22 | dBm | -18.1 | -20.1 | -20.5 | -16.4 | -17.9 | model |
| model_s21 | at most 1 | dB | 9.23e-06 | 2.72e-05 | 3.67e-05 | 2.58e-05 | 2.16e-05 | model against transistors |
| function_tt | at least 8 | dB | 14.4 |  |  |  |  | transistors |
| function | at least 8 | dB | 14.4 | 13.3 | 13.5 | 14.6 | 12.6 | transistors |
| startup | at most 10 | us | 2.54 | 5.42 | 3.65 | 1.76 | 3.43 | transistors |
| replica_loop_pm | at least 45 | deg | 67.6 | 66 | 66 | 71.7 | 76.1 | transistors |
| rf_loop_pm | at least 45 | deg | 79.1 | 71.4 | 72.3 | 90 | 88.2 | transistors |
| bias_spread | at most 0.05 |  | 0.0327 |  |  |  |  | transistors |
| replica_offset | -50 to 50 | mV | -8.29 / 10.4 |  |  |  |  | transistors |
| stack_offset | -150 to 150 | mV | -138 / 99.7 |  |  |  |  | transistors |
| trim_step | at least 2 | % | 5.26 | 5.25 | 5.26 | 5.27 | 5.26 | transistors |
| startup_bias | at least 50 | uA | 262 | 158 | 253 | 253 | 229 | transistors |
| replica_loop_live | at least 20 | dB | 55.9 | 58.7 | 57 | 53.3 | 52.6 | transistors |
| replica_loop_state | at most 5 | % | 0.0994 | 0.055 | 0.0257 | 0.039 | 0.0982 | transistors |
| rf_loop_live | at least 3 | dB | 13.8 | 16 | 15.6 | 11.3 | 11.7 | transistors |
| rf_loop_state | at most 5 | % | 0.0994 | 0.055 | 0.0261 | 0.039 | 0.0982 | transistors |
| package_k | at least 1 |  | 1.89 | 1.86 | 1.79 | 1.75 | 2.05 | transistors |
| package_mu | at least 1 |  | 1.63 | 1.56 | 1.48 | 1.54 | 1.65 | transistors |
| package_k_20g | at least 1 |  | 1.18 | 1.14 | 1.14 | 1.21 | 1.16 | transistors |
| package_mu_20g | at least 1 |  | 1.28 | 1.22 | 1.22 | 1.34 | 1.27 | transistors |
| package_ground_k | at least 1 |  | 1.08 | 1.05 | 1.05 | 1.09 | 1.06 | transistors |
| package_ground_mu | at least 1 |  | 1.21 | 1.19 | 1.18 | 1.13 | 1.22 | transistors |
| package_supply_k | at least 1 |  | 1.14 | 1.11 | 1.11 | 1.17 | 1.13 | transistors |
| package_supply_mu | at least 1 |  | 1.28 | 1.22 | 1.21 | 1.33 | 1.27 | transistors |
| package_routes_k | at least 1 |  | 1.16 | 1.13 | 1.13 | 1.18 | 1.16 | transistors |
| package_routes_mu | at least 1 |  | 1.17 | 1.26 | 1.26 | 1.12 | 1.32 | transistors |
| low_s21_min | at least -2 | dB | 1.03 | -0.873 | 2.48 | -0.766 | 0.409 | transistors |
| low_s21_max | at most 5 | dB | 2.6 | 1.16 | 3.92 | 1.18 | 1.96 | transistors |
| low_step | at least 8 | dB | 12.6 | 13.2 | 10.3 | 14.5 | 11.4 | transistors |
| low_s11 | at most -6 | dB | -10.9 | -9.1 | -10.7 | -10.2 | -9.49 | transistors |
| low_nf | at most 12 | dB | 7.15 | 7.33 | 7.24 | 7 | 8.07 | transistors |
| low_rollett_k | at least 1 |  | 45.9 | 58.2 | 35.6 | 59.9 | 49.7 | transistors |
| low_mu | at least 1 |  | 1.62 | 1.54 | 1.53 | 1.65 | 1.64 | transistors |
| low_group_delay | at most 50 | ps | 4.14 | 4.29 | 4.76 | 2.18 | 4.34 | transistors |
| low_package_k | at least 1 |  | 2.23 | 2.51 | 2.09 | 1.95 | 2.37 | transistors |
| low_package_mu | at least 1 |  | 1.36 | 1.43 | 1.38 | 1.21 | 1.42 | transistors |
| low_power | at most 0 | mW | -0.00311 |  |  |  |  | transistors |
| setting_gain_up | -0.5 to 0.5 | dB | -0.00515 | 0.00278 | 0.000828 | 0.00394 | -0.00304 | transistors |
| setting_gain_down | -0.5 to 0.5 | dB | 0.00333 | -0.00163 | 0.000699 | 0.001 | -0.00194 | transistors |
| setting_out1_up | at most 20 | mV | 0.652 | 10.3 | 9.69 | 0.812 | 3.13 | transistors |
| setting_out1_down | at most 20 | mV | 1.51 | 11.3 | 10.3 | 1.42 | 4.24 | transistors |
| stack_offset_corners | -150 to 150 | mV |  | -186 / 141 | -177 / 124 | -93.6 / 68.6 | -96.5 / 73.2 | transistors |
| model_compression | -0.3 to 0.3 | dB | -0.0341 | 0.102 | -0.0248 | -0.0362 | 0.0264 | model against transistors |
| transistor_compression | at least -1 | dB | -0.297 | -0.666 | -0.688 | -0.158 | -0.347 | transistors |
| est_s21 | at least 8 | dB | 12.6 | 10.8 | 11 | 13.6 | 10.3 | transistors |
| est_s11 | at most -6 | dB | -10.4 | -7.33 | -7.96 | -15.8 | -7.73 | transistors |
| est_nf | at most 5 | dB | 3.81 | 3.58 | 4.67 | 3.05 | 4.89 | transistors |
| est_rollett_k | at least 1 |  | 8.72 | 7.11 | 8.3 | 10.1 | 10.8 | transistors |
| est_mu | at least 1 |  | 1.61 | 1.52 | 1.52 | 1.71 | 1.65 | transistors |
| est_supply | -1 to 1 | % | -0.184 | -0.239 | -0.269 | -0.058 | -0.259 | transistors |
| est_out1 | -10 to 10 | mV | -0.501 | -0.25 | -0.125 | -0.501 | -0.404 | transistors |
| est_rfout | -10 to 10 | mV | -2.34 | -2.35 | -3.7 | -1.92 | -3.37 | transistors |
| est_rfout_balance | -1 to 1 | % | -0.191 | -0.0225 | -0.0145 | 0.0735 | -0.0165 | transistors |
| ip1db_lowgain | at least -14 | dBm | -6.05 | -7.15 | -8.51 | -1.17 | -7.23 | model |
| model_s21_lowgain | at most 1 | dB | 7.51e-07 | 8.29e-06 | 1.12e-05 | 7.97e-06 | 7.31e-06 | model against transistors |
| model_compression_lowgain | -0.3 to 0.3 | dB | -0.122 | 0.11 | 0.0691 | -0.0231 | 0.0749 | model against transistors |

<!-- end of results -->

## Curves

All curves come from the same run as the table. The footer of each plot names it.

![S21 against frequency at every corner](plots/s21.png)

![S11 against frequency at every corner](plots/s11.png)

![S22 against frequency at every corner](plots/s22.png)

S22 has no row in the specification. It is at its worst at ff_cold, -6.55 dB at the band edge.

![Noise figure over the band at every corner](plots/noise_figure.png)

![Rollett K and mu from 0.1 to 10 GHz at every corner](plots/stability.png)

In the compression plots, "model" is the model's cascade of the stack's block curve and the buffer's, and "transistors" are the whole IP's two short-transient levels (-40 and -22 dBm) at the same OUT1 shift.

![Gain against input power at tt, model and transistors](plots/compression_tt.png)

![Gain against input power at ss_cold, model and transistors](plots/compression_ss_cold.png)

## The model

The model cuts the IP into three blocks at IN and at OUT1: the input network (the port's coupling capacitor and pad, Lg and its loss), the input stage with its feedback, and the buffer into the output pad. Each block is simulated on its own at the corner, with the IP's own bias cells, and its Z-parameters come from two AC runs with a port driven in turn. The model cascades the chain matrices and refers the noise of each block to its input as a correlation matrix, which it solves from the block's noise at five source impedances. The cascade of the noise matrices is the exact form of Friis's formula, with each block's noise taken at the impedance that the block before it really presents.

Compression comes from large-signal curves at 4 GHz, because the limits are hard clips (SF2's sink current into 50 ohm, and OUT1's headroom) that a third-order coefficient cannot see. The stack's curve (IN to OUT1) comes from a block transient of the input stage with its feedback, biased by the IP's own bias cells and loaded by the real buffer into 50 ohm. It is driven at IN from the input network's Thevenin equivalent at 4 GHz, which the model takes from the input network's two-port: the open-circuit voltage and the source impedance that a 50 ohm source presents through the pad, the coupling capacitor and Lg. The tone is stepped through eight levels from -40 to -6 dBm. The buffer's curve comes from the buffer alone, driven at OUT1 through the stack's own output impedance over the swing that OUT1 reaches in the stack's run. OUT1 is shifted to -150 and +150 mV, the limits of the stack_offset row, by a DC current injected into it, and the lower of the two 1 dB points is the figure. The mismatch run holds the mean less and plus 3 sigma of OUT1 inside those limits at tt (stack_offset) and at the other four corners (the project's row stack_offset_corners), 30 samples each.

The model is held to the transistors on three rows. Its S21 at 4 GHz is within 0.001 dB of the whole IP's at every corner. Its compression at -22 dBm (the gain there less the gain at -40 dBm) is within 0.17 dB of a short transient of the whole IP with the same OUT1 shift (ss_cold), and the transistors themselves lose at most 0.77 dB there (ss_hot). Its noise figure over the band agrees with the whole IP's .noise run, which no row holds.

The model runs again in the low gain setting (LOWGAIN at VDD), from block runs in that setting, as a bench of its own (`model_lowgain`, the same command with `--setting low`), and prints the same figures with `lowgain` in their names (for example `ip1db_lowgain_dbm`). Its staircase has five levels, -40, -14, -8, -4 and 0 dBm, and its compression is judged at -14 dBm against a short transient of the whole IP at -40 and -14 dBm. The project's own rows hold the low setting's input P1dB at -14 dBm or more (ip1db_lowgain), its S21 against the transistors within 1 dB (model_s21_lowgain) and its compression within 0.3 dB (model_compression_lowgain). In that setting the gain rises a little up to about -10 dBm before it falls, and where no level reaches the 1 dB point the top level (0 dBm) is printed. Each bench finds its own offset currents. Run with `--setting both`, the command runs the two settings in turn, reuses the high setting's offset currents for the low one, and stops with an error if OUT1 or the supply current differs between them.

The full power sweep of the transistors is a make target, outside CI. `make power-sweep` records it in [power-sweep.md](power-sweep.md). At ss_cold the transistors' input P1dB is -20.8 dBm at every OUT1 shift up to 150 mV, 0.5 dB below the model's.

## Low gain setting

LOWGAIN high selects a second setting, 10 to 15 dB lower at 4 GHz, for short-range ranging, where a strong pulse would otherwise overload the receiver after the LNA. The stack's current and OUT1's DC level are the same in both settings, so the replica loop and the bias see no change. Two inverters in lna_feedback decode the pin into LGB and LG, and LG drives two nfet switches:

| Part | Size | In the low setting | In the high setting |
|---|---|---|---|
| Csh, OUT1 to X | 3 pF MIM, top plate on OUT1 | 13 ohm of reactance at 4 GHz | in series with X's capacitance |
| MSH, X to VSS | low-Vt, 28 um, L 0.15 | 14 to 31 ohm over the corners | off, X held at VDD by RX |
| RX, LGB to X | res_xhigh_po, 100 kohm | no current (both ends at VSS) | no current (both ends at VDD) |
| MRF, across RF | 12 um, L 0.15 | RF falls from about 380 to about 100 ohm, so the input stays matched | off |

The high setting pays for the switches' off state. Run at 4 GHz on the extracted lna_feedback inside the whole IP, OUT1 sees 41 to 43 fF through Csh at the five corners, and its route to Csh adds about 3 fF, against a budget of 50 fF. The first 16 um RF switch put 10 to 11 fF on FB, which GN sees through Cfb, against a budget of 15 fF; the 12 um switch that replaced it was not measured again. Holding X at VDD reverse-biases MSH's drain junction and keeps X from floating, where the sign of a few attovolts decided whether the model counted the off switch's drain or source capacitance (about 0.15 dB of the stack's gain).

LOWGAIN has no internal pull and must be driven, since a pull would draw current in one of the settings. The setting may change at any time: after a 1 ns edge either way, a 4 GHz tone's gain is within 0.01 dB of its final value and OUT1 within 11.3 mV of its level (ss_cold) 2 us later, in the bench `setting`. It moves LOWGAIN up at 8 us, after power-up has settled, and down 5 us later, with the tone on in 4.2 ns windows so that the run can take long steps between them.

The low setting's rows at every corner are in the results table above (low_ and setting_ rows, and the model's rows with lowgain in their names). The worst figures:

| Row | Limit | Worst |
|---|---|---|
| S21, 3.1 to 4.9 GHz | -2 to 5 dB | -0.87 dB (ss_cold) and 3.92 dB (ss_hot) |
| Step at 4 GHz | at least 8 dB | 10.28 dB (ss_hot) |
| S11 | at most -6 dB | -9.10 dB (ss_cold) |
| S22 (no row) | | -5.81 dB (ff_cold) |
| Noise figure | at most 12 dB | 8.07 dB (ff_hot) |
| K and mu, 0.1 to 10 GHz | above 1 | 35.6 and 1.53 (ss_hot), 1.95 and 1.21 on the package (ff_cold) |
| Group-delay variation | within 50 ps | 4.76 ps (ss_hot) |
| Input P1dB at 4 GHz, model | at least -14 dBm | -8.51 dBm (ss_hot) |
| Supply power at tt, less the high setting's | at most 0 mW | -0.003 mW |

At the crossing of ff with high resistors and capacitors at -40 C, outside the locked corners, the least S21 is -2.75 dB ([crossings.md](crossings.md)). The switch's on-resistance falls with temperature while the stack's transconductance is held by the bias, so the cold corners have the least gain. This stands in the pending list.

![S21 in the low gain setting at every corner](plots/low_s21.png)

![S11 in the low gain setting at every corner](plots/low_s11.png)

![S22 in the low gain setting at every corner](plots/low_s22.png)

![Noise figure in the low gain setting at every corner](plots/low_noise_figure.png)

![Rollett K and mu in the low gain setting from 0.1 to 10 GHz](plots/low_stability.png)

The model's compression curves in the low setting are written by the run (compression_lowgain.csv in each corner's model_lowgain folder) and not plotted.

## Layout

| Leaf | Size (um) | Holds |
|---|---|---|
| lna_input | 109.0 x 111.1 | M1, M2, M3 (64 fingers of 4 um each), the bias diode M1D among M1's fingers, Cn, Cp, Cbn, Ccas, the gate resistors |
| lna_feedback | 126.6 x 48.7 | SF1 and its sink, RF and CF, Cs, Cfb, the low-gain shunt Csh with its switch MSH, the RF switch MRF, the LOWGAIN decoder |
| lna_buffer | 105.0 x 56.9 | SF2 and its sink (200 fingers of 2 um at L = 1 um), each in an isolated p-well, Cb, RG, RNS |
| lna_replica | 7.4 x 19.3 | M1r, M2r, M3r, 8 fingers each |

Each leaf is clean in the kit's DRC (KLayout and Magic) and matches its schematic in LVS. The images are drawn from the GDS that `make layout` writes, by `make leaf-views`.

![lna_input](plots/lna_input.png)

![lna_feedback](plots/lna_feedback.png)

![lna_buffer](plots/lna_buffer.png)

![lna_replica](plots/lna_replica.png)

## Schematics

Each leaf is drawn by hand in xschem with its wires, and `make sheets` writes these pictures from the sheets.

![lna_input](sheets/lna_input.png)

![lna_feedback](sheets/lna_feedback.png)

![lna_buffer](sheets/lna_buffer.png)

![lna_replica](sheets/lna_replica.png)

![lna_ota](sheets/lna_ota.png)

![lna_bias](sheets/lna_bias.png)

![lna_decap](sheets/lna_decap.png)

## Touchstone files

`make touchstone` runs the sparam and sparam_low benches at every corner and writes the whole IP's S-parameters in each gain setting, drawn leaves extracted, to `build/touchstone/lna_<setting>_<corner>.s2p` (setting `high` or `low`; 50 ohm, 0.1 to 10 GHz, ports outside the off-chip coupling capacitors).

## What the figures leave out

- Extraction is capacitance only. The rail resistances are estimated in lna_core from the drawn routes, and the resistance that the models leave out is added only in the estimates bench and the routes case, where the noise figure at ff_hot is 4.89 dB against the 4.49 dB of the extracted leaves. The aim of 4.7 dB there is missed and stands in the open items.
- The OTA, the bias cell, the decoupling and the routes between leaves are not drawn. The routes and the decoupling's plates carry estimated capacitances in lna_core and lna_top.
- Antenna and density rules are not run.
- The crossings of the ranges that the five corners leave out were run once outside CI on this design ([crossings.md](crossings.md)), with the sparam, function, startup and sparam_low benches on the ideal ground and the package_ground and package_routes benches, and no other bench. Three rows miss there and stand in the pending list: the low setting's least S21 at ff_cold_res_high (low_gain_crossing), and K and mu of the 150 pH ground case and of the routes case at ss_cold_res_low (package_ground_crossing, package_routes_crossing).

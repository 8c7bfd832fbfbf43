# anthem-reuse

anthem-reuse is a low-noise amplifier hard macro for the impulse-radio UWB ranging receiver of a wireless microcontroller, on SKY130. It covers 3.1 to 4.9 GHz from one 1.8 V rail. The amplifier is a current-reuse stack: an NMOS and a PMOS common-source device take the same input through their own coupling capacitors, so their transconductances add while one current flows, and the stack drives no load resistor. Its output OUT1 is held at mid-rail because the stack is a copy of a one-eighth replica whose PMOS gate an OTA servoes to VDD/2. A source follower closes a shunt feedback loop from OUT1 to the NMOS gate, which sets the 50 ohm input, and a second follower drives the 50 ohm output.

```
RFIN --Lg (Q 8, model)-- IN --+--Cn-- GN (M1 gate, Rbn to VBN) <--Cfb-- RF||CF <-- SF1 <--Cs-- OUT1
                              +--Cp-- GP (M3 gate, Rbp to VBP)                              |
                                      M3 over M2 over M1 ---------------------------------- OUT1 --Cb-- SF2 -- RFOUT
  lna_bias (beta multiplier, TRIM[2:0]) -- IBN --> M2D/M1D diode -- VBN --> Rbn, replica M1r
  lna_replica M3r/M2r/M1r -- VREP --> lna_ota <-- VDD/2       lna_ota -- VBP --> M3r, Rbp
  LOWGAIN -- two inverters -- LG: MSH shunts OUT1 through Csh, MRF lowers RF (the low gain setting)
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), is the place to start: it has the design for a new user, the ports, the operating conditions, every row at every corner and the main curves. The four leaves on the signal path (lna_input, lna_feedback, lna_buffer and lna_replica) are drawn in Magic and simulated from their extracted netlists (capacitance only), while lna_ota, lna_bias and lna_decap stay schematics. Every figure below comes from the runs of `signoff run` on each configuration that `.ci/run` made in a clean clone of commit b4dd54d with an empty HOME (2026-12-24), unless the text says otherwise. Because three blocks stay schematics, signoff's own tables label these figures "on the schematic", although the netlist of every drawn leaf in them is the extracted one. The worst corner is given where a row holds at every corner.

| Row | Limit | Figure | Worst corner | From |
|---|---|---|---|---|
| S21, least over 3.1 to 4.9 GHz | at least 8 dB | 10.75 dB | ff_hot | extracted |
| S11, greatest over the band | at most -6 dB | -8.07 dB | ss_cold | extracted |
| Noise figure, greatest over the band | at most 5 dB | 4.49 dB | ff_hot | extracted |
| Rollett K and mu, 0.1 to 10 GHz | above 1 | 7.52 and 1.48 | ss_cold | extracted |
| Group-delay variation | within 50 ps | 4.32 ps | ss_cold | extracted |
| Supply power at tt | at most 30 mW | 29.25 mW | tt | extracted |
| Input P1dB at 4 GHz | at least -22 dBm | -20.54 dBm | ss_hot | model |
| Model S21 against the transistors at 4 GHz | within 1 dB | below 0.001 dB | every corner | model |
| Model compression at -22 dBm against the transistors (the project's own row) | within 0.3 dB | 0.10 dB | ss_cold | model |
| The transistors' own compression at -22 dBm (the project's own row) | at most 1 dB | 0.69 dB | ss_hot | extracted |
| Gain of a -30 dBm tone after power-up | at least 8 dB | 12.61 dB (14.41 at tt) | ff_hot | extracted |
| Start-up after the supply ramp | within 10 us | 5.42 us | ss_cold | extracted |
| Replica and RF loop phase margins | at least 45 deg | 66.0 deg (ss_cold) and 71.4 deg (ss_cold) | | extracted |
| OUT1 less VDD/2 over 30 samples, mean less and plus 3 sigma | within 150 mV | -138 and 100 mV at tt | | extracted |
| Noise figure, stretch | at most 4 dB at tt | 3.56 dB | tt | extracted |
| S11, stretch | at most -10 dB at tt | -11.29 dB | tt | extracted |

The project's own row stack_offset_corners holds the same offset within 150 mV at the other four corners, and misses at ss_cold (-186 and +141 mV) and ss_hot (-177 and +124 mV). Runs of 100 samples show that the design before the low gain setting was over the limit there too (-170 and +152 mV at ss_cold), and that thirty samples had hidden it. It stands in `signoff/pending`, with the note "Stack offset at the slow corners, and thirty samples".

The low gain setting (LOWGAIN high) has the project's own rows at every corner, with the plan's targets:

| Row, low setting | Limit | Figure | Worst corner |
|---|---|---|---|
| S21 over 3.1 to 4.9 GHz | least at least -2 dB, greatest at most 5 dB | -0.87 dB and 3.92 dB | ss_cold, ss_hot |
| Step at 4 GHz (the high setting's S21 less the low setting's) | at least 8 dB | 10.28 dB | ss_hot |
| S11 over the band | at most -6 dB | -9.10 dB | ss_cold |
| Noise figure over the band | at most 12 dB | 8.07 dB | ff_hot |
| K and mu, 0.1 to 10 GHz, ideal ground | above 1 | 35.6 and 1.53 | ss_hot |
| K and mu, 0.1 to 10 GHz, package model | above 1 | 1.95 and 1.21 | ff_cold |
| Group-delay variation | within 50 ps | 4.76 ps | ss_hot |
| Input P1dB at 4 GHz, from the model | at least -14 dBm | -8.51 dBm | ss_hot |
| The model's S21 at 4 GHz against the transistors | within 1 dB | below 0.001 dB | every corner |
| The model's compression at -14 dBm against the transistors | within 0.3 dB | 0.12 dB | tt |
| Supply power at tt, less the high setting's | at most 0 mW | -0.003 mW | tt |
| Gain 2 us after LOWGAIN moves (1 ns edge, 4 GHz tone), against its final value | within 0.5 dB | 0.005 dB | tt |
| OUT1 from 2 us after LOWGAIN moves, against its level | within 20 mV | 11.3 mV | ss_cold |

`make crossings` (outside CI) found one miss in the low setting: at ff_cold with high resistors and capacitors the least S21 is -2.75 dB. The shunt switch's on-resistance falls with temperature while the stack's transconductance does not, so the cold corners have the least gain. It stands in `signoff/pending` with its note.

The kit's models have no gate resistance and the extraction is capacitance only, so the bench `estimates` adds what they leave out: each gate, the metal, vias and local interconnect above the diffusion contacts, and the extra of partly contacted columns, lumped into one resistor at each terminal of every device of the drawn leaves. It refuses a run whose DC operating point moved against the same deck without them (supply current within 1 %, OUT1 and RFOUT within 10 mV, and the currents at RFOUT balanced). The specification's RF limits hold on it as the project's own rows, at worst 10.34 dB of S21 (ff_hot), -7.33 dB of S11 (ss_cold) and 4.89 dB of noise figure (ff_hot). The aim of 4.7 dB there is missed after three recorded attempts and stands in `signoff/pending`. The reasoning and the figures per device are in `doc/gate-resistance.md` (`make gate-resistance`), which was last run before the low gain setting and not again.

Each drawn leaf also has its own configuration of kind analog, which holds its DRC, LVS and extraction and one row on that leaf alone, and ends in SIGNOFF PASS:

| Leaf | Row (the project's own) | Limit | Figure | Where |
|---|---|---|---|---|
| lna_input | stack gain from IN to OUT1 at 4.9 GHz into the followers' load | at least 14.7 dB | 14.90 dB | ff_hot |
| lna_feedback | feedback transconductance at 4 GHz | at least 1.6 mS | 1.69 mS | ss_hot |
| lna_buffer | gain from OUT1 into 50 ohm at 4 GHz | at least -6.5 dB | -5.17 dB | ff_hot |
| lna_replica | replica current against one eighth of the stack | within 2 % | below 1e-5 % | every corner |

Nine planted faults, each a patch that signoff applies to a copy, must each fail their row: the replica PMOS one finger short (stack_offset), the start-up kick's gate on VSS (startup_bias), OUT1's join drawn the long way round in lna_input's layout (stack_gain), the sink reference with four units instead of two (ip1db, from the model), R2 of the follower gate levels at the kit's next width, which sets VBSF low so that the stack with its feedback compresses early (ip1db, from the model's stack curve), the follower left on the core's rails (package_k), the ground tie left out (package_k), the buffer's snubber resistors drawn in res_generic_po, whose model has no heads (package_ground_k), and the RF switch driven from LGB, the wrong phase of the LOWGAIN decoder, in schematic and layout alike (low_step). Every one was caught in the CI run. Open items, with their reasons, are listed in `signoff/pending`, which CI prints. The crossings of the ranges that the locked corners leave out were run once outside CI with `make crossings` on commit 08348e4, the circuit of the CI run (`doc/crossings.md`); it runs the sparam, function, startup and sparam_low benches on the ideal ground and the package_ground and package_routes benches, and the rows that miss there stand in `signoff/pending` (low_gain_crossing, package_ground_crossing and package_routes_crossing). `make power-sweep` was last run on the design of commit 3a47fb4, before the low gain setting, and not again (`doc/power-sweep.md`).

The IP holds no clocked logic. TRIM and LOWGAIN are static pins, decoded by inverters in lna_bias and lna_feedback, so there is no RTL, no OpenROAD flow and no logic fault.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | in | RF input, AC-coupled off chip, 100 fF of pad. The IP sets its own DC level |
| RFOUT | out | RF output into 50 ohm, AC-coupled off chip, 100 fF of pad |
| VDD, VSS | supply | the core's rail pair, 1.71 to 1.89 V. VSS is also the substrate and RFIN's pad ground |
| VDDB, VSSB | supply | the output buffer's own rail pair, from the same 1.8 V rail as VDD, each with its own pin |
| TRIM2, TRIM1, TRIM0 | in, static | stack current trim, about 5.3 % a code. Code 4 (100) is nominal, and every figure is taken there |
| LOWGAIN | in, static | 1.8 V CMOS, high selects the low gain setting. It has no internal pull and must be driven |

## Integration in a package

The IP is stable on a stated package model, which is its integration condition. Each ground pin reaches the board's ground through 0.5 nH and 50 mohm, and each supply pin the board's supply through 1 nH and 50 mohm. VSS takes three ground pins and VSSB one, and VDD and VDDB one supply pin each. The RF source, the load and their coupling capacitors sit on the board's ground, RFIN's pad on VSS and RFOUT's on VSSB. The buffer has its own rail pair because its output current, returning through the core's ground pins, made the IP oscillate near 8 GHz. The rail clamps of each pair belong to the pad ring.

On chip, lna_decap damps each rail's decoupling near the rail's characteristic impedance, because plain decoupling rings against the pins near 1 GHz, where the IP has more gain than in its band. VDD has 3.6 pF of plain MIM and twelve series units of 101 ohm (res_high_po, whose heads are in the kit's model) and 1.8 pF, 8.4 ohm and 21.6 pF in all. VDDB has 1.8 pF plain and four series units of two 101 ohm over a stacked pair of MIMs, 12.6 ohm and 14.4 pF in all. Every MIM's bottom plate sits on a ground, and the stacking halves the buffer plates' area over the core's substrate (82 fF from VSSB to VSS, estimated in lna_top). VSS and VSSB are tied by 101 ohm and two anti-parallel diodes.

Four package benches hold K and mu above 1 from 0.1 to 20 GHz at every corner as the project's own rows: the nominal model (`package`, also to 10 GHz), 150 pH more ground common to every ground pin (`package_ground`), both supply pins on one board trace of 1 nH and 0.1 ohm (`package_supply`), and 150 pH and 0.3 ohm more at every pin with the resistance estimates (`package_routes`). The least of each in the CI run of commit b4dd54d:

| Bench | K least, 0.1 to 20 GHz | mu least | Where | S21 least (dB) | NF greatest (dB) |
|---|---|---|---|---|---|
| package | 1.14 | 1.22 | ss_hot | 10.68 (ff_hot) | 4.66 (ff_hot) |
| package_ground | 1.05 | 1.13 | ss_hot, ff_cold | 10.44 (ff_hot) | 4.72 (ff_hot) |
| package_supply | 1.11 | 1.21 | ss_hot | 10.77 (ff_hot) | 4.66 (ff_hot) |
| package_routes | 1.13 | 1.12 | ss_hot, ff_cold | 10.03 (ff_hot) | 5.14 (ff_hot) |

At the crossing of slow transistors with low resistors and capacitors (-40 C, 1.71 V), the 150 pH ground case and the routes case fall below 1 near 10 GHz (K 0.992 and 0.913, mu 0.995 and 0.947, in the run of `make crossings` on commit 08348e4), and this stands in the pending list.

In the low gain setting the nominal package (`package_low`) holds K at least 1.95 and mu at least 1.21 from 0.1 to 10 GHz (ff_cold). The family's three other cases were not run in the low setting.

The noise figures on the package benches are records; the specification's noise row is taken on the ideal ground. `make ground-sweep` (`doc/ground-sweep.md`, last run before the low gain setting and not again) found that 194 pH (ff_cold) to 1101 pH (ff_hot) of common ground inductance keeps K and mu above 1 to 20 GHz, and sweeps the routes case with the estimates and the estimated routes between leaves to 40 GHz, where K and mu come to 0.98 to 1.01. The routes case is sensitive to capacitance from VSSB to the core's substrate: it holds up to about 102 fF, 20 fF more than the decoupling's plates, so VSSB's pad, any shield on VSSB and VSSB's routes must stay off the core's substrate. This stands in `signoff/pending` until the drawn macro gives the real figure.

## Running it

The project needs ngspice, xschem, Magic, the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine, which runs its own DRC (KLayout and Magic), LVS (Magic and netgen) and extraction on the drawn leaves. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. The Python package (numpy and scikit-rf, both from PyPI) turns the benches' raw files into S-parameters, noise figure, group delay and loop gain, and holds the model of gain, noise and compression. The datasheet's plots use matplotlib (PyPI), and the leaf images KLayout's Python module, which `PYTHON_EXE` names.

Set up a venv, install the package into it, then run the S-parameters at tt:

```
python3 -m venv .venv
. .venv/bin/activate
python3 -m pip install ".[test,doc]"
make sim BENCH=sparam CORNER=tt
```

The last command prints where the Touchstone file landed (`build/signoff/lna.sim.sparam/spec/sparam/tt/sparam.s2p`). Every run of `signoff sim` empties that folder, so copy the file before the next run.

Run the tests, every configuration in `signoff/` and print the open items (this is what `.ci/run` calls):

```
make check
```

`make netlists` writes every leaf's netlist into `build/` with xschem, `make layout` draws the four leaves into `build/layout/` with Magic (no GDS is committed), and `make sim BENCH=... CORNER=...` runs one bench at one corner. `make touchstone` writes the whole IP's S-parameters in both gain settings at each corner to `build/touchstone/lna_<setting>_<corner>.s2p` (`high` or `low`).

Records made outside CI are committed with their generators: `make ground-sweep` writes `doc/ground-sweep.md`, `make crossings` writes `doc/crossings.md`, `make gate-resistance` writes `doc/gate-resistance.md`, and `make power-sweep` writes `doc/power-sweep.md`. The datasheet's plots come from a whole run of `signoff run signoff/lna.toml` by `make plots` and `make leaf-views` (into `doc/plots/`), and its results table by `python3 scripts/results.py`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | the seven leaf cells with their symbols, each sheet drawn by hand with wires. `make sheets` writes a picture of each into `doc/sheets/` with xschem and ImageMagick |
| `spice/` | `lna_core` (the four drawn leaves, with the estimated rail resistances and the buffer's isolated-well junction) and `lna_top` (with the OTA, the bias and the Lg model), hand-written |
| `layout/` | one Magic script for each drawn leaf, and `lib.tcl` with the drawing helpers they share |
| `benches/` | the ngspice benches that signoff runs (whole IP, the package model and its family in `package_board.inc`, and one for each drawn leaf), the crossing, gate-resistance, ground-sweep and power-sweep scripts, and `benches/blocks/` with the block testbenches |
| `src/anthem_reuse/` | the raw-file reader, the S-parameter and loop-gain posts, the resistance estimates (the drawn geometry in `geometry.py`, the estimates bench in `estimates.py`), and the model (two-ports and noise, compression curves, the model bench in both gain settings with its decks in `model_decks.py`, and the power sweep) |
| `scripts/` | the datasheet's plots, leaf images and results table |
| `signoff/` | the configurations (the whole IP, and each drawn leaf), the locked limits and the pending list |
| `doc/` | the datasheet, its plots and the leaf sheets, the design review table, the crossing, gate-resistance, ground-sweep and power-sweep records, and one note for each design failure met |

## CI time

The whole of `.ci/run` took 1053 s on 8 cores in a clean clone of commit 6163429 with an empty HOME, and 70 minutes of processor time (user); the run of b4dd54d, whose figures the tables above quote and which 6163429 repeats to the digit, took 930 s. The benches are one ngspice thread each. Most of the time goes to the whole IP's configuration: its 63 rows took 412 s and its eight planted faults 556 s, because two faults rerun the model at every corner. The model runs each gain setting as a bench of its own, so those faults run the high setting alone. A 2-core machine would need at least 35 minutes for the same work; no run on 2 cores was made.

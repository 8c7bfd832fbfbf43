# anthem-reuse

anthem-reuse is a low-noise amplifier hard macro for the impulse-radio UWB ranging receiver of a wireless microcontroller, on SKY130. It covers 3.1 to 4.9 GHz from one 1.8 V rail. The amplifier is a current-reuse stack: an NMOS and a PMOS common-source device take the same input through their own coupling capacitors, so their transconductances add while one current flows, and the stack drives no load resistor. Its output OUT1 is held at mid-rail because the stack is a copy of a one-eighth replica whose PMOS gate an OTA servoes to VDD/2. A source follower closes a shunt feedback loop from OUT1 to the NMOS gate, which sets the 50 ohm input, and a second follower drives the 50 ohm output.

```
RFIN --Lg (Q 8, model)-- IN --+--Cn-- GN (M1 gate, Rbn to VBN) <--Cfb-- RF||CF <-- SF1 <--Cs-- OUT1
                              +--Cp-- GP (M3 gate, Rbp to VBP)                              |
                                      M3 over M2 over M1 ---------------------------------- OUT1 --Cb-- SF2 -- RFOUT
  lna_bias (beta multiplier, TRIM[2:0]) -- IBN --> M2D/M1D diode -- VBN --> Rbn, replica M1r
  lna_replica M3r/M2r/M1r -- VREP --> lna_ota <-- VDD/2       lna_ota -- VBP --> M3r, Rbp
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), is the place to start: it has the design for a new user, the ports, the operating conditions, every row at every corner and the main curves. The four leaves on the signal path (lna_input, lna_feedback, lna_buffer and lna_replica) are drawn in Magic and simulated from their extracted netlists (capacitance only), while lna_ota and lna_bias stay schematics. Every figure below comes from the runs of `signoff run` on each configuration that `.ci/run` made in a clean clone of commit 4dcdb67 (2026-12-24), unless the text says otherwise. Because two blocks stay schematics, signoff's own tables label these figures "on the schematic", although the netlist of every drawn leaf in them is the extracted one. The worst corner is given where a row holds at every corner.

| Row | Limit | Figure | Worst corner | From |
|---|---|---|---|---|
| S21, least over 3.1 to 4.9 GHz | at least 8 dB | 10.53 dB | ss_cold | extracted |
| S11, greatest over the band | at most -6 dB | -7.61 dB | ss_cold | extracted |
| Noise figure, greatest over the band | at most 5 dB | 4.74 dB | ff_hot | extracted |
| Rollett K and mu, 0.1 to 10 GHz | above 1 | 7.15 and 1.44 | ss_cold | extracted |
| Group-delay variation | within 50 ps | 4.54 ps | ss_cold | extracted |
| Supply power at tt | at most 30 mW | 26.56 mW | tt | extracted |
| Input P1dB at 4 GHz | at least -22 dBm | -20.00 dBm | ss_cold | model |
| Model S21 against the transistors at 4 GHz | within 1 dB | 0.07 dB | tt | model |
| Model compression at -22 dBm against the transistors (the project's own row) | within 0.3 dB | 0.06 dB | ss_cold | model |
| The transistors' own compression at -22 dBm (the project's own row) | at most 1 dB | 0.61 dB | ss_cold | extracted |
| Gain of a -30 dBm tone after power-up | at least 8 dB | 12.59 dB (14.22 at tt) | ff_hot | extracted |
| Start-up after the supply ramp | within 10 us | 3.60 us | ff_hot | extracted |
| Replica and RF loop phase margins | at least 45 deg | 65.5 and 77.1 deg | ss_hot | extracted |
| OUT1 less VDD/2 over 30 samples, mean plus 3 sigma | within 150 mV | 96.4 mV at tt, 127.1 mV at ss_cold | | extracted |
| Noise figure, stretch | at most 4 dB at tt | 3.79 dB | tt | extracted |
| S11, stretch | at most -10 dB at tt | -10.91 dB | tt | extracted |

The estimated gate, contact and local-metal resistance of every RF device, which the models and extraction leave out, takes the noise figure at ff_hot to 5.54 dB and the least S21 at ss_cold to 7.11 dB (`make gate-resistance`, `doc/gate-resistance.md`). Both miss their aims after three recorded attempts and stand in `signoff/pending`. The table above is from the CI run of commit 4dcdb67, before the stack's current rose by an eighth and the buffer took its own rails; on this version the extracted leaves give 10.79 dB of S21 at ss_cold and 4.63 dB of noise figure at ff_hot.

Each drawn leaf also has its own configuration of kind analog, which holds its DRC, LVS and extraction and one row on that leaf alone, and ends in SIGNOFF PASS:

| Leaf | Row (the project's own) | Limit | Figure | Where |
|---|---|---|---|---|
| lna_input | stack gain from IN to OUT1 at 4.9 GHz into the followers' load | at least 14 dB | 14.07 dB | ss_hot |
| lna_feedback | feedback transconductance at 4 GHz | at least 1.6 mS | 1.71 mS | ss_hot |
| lna_buffer | gain from OUT1 into 50 ohm at 4 GHz | at least -6.5 dB | -5.16 dB | ff_hot |
| lna_replica | replica current against one eighth of the stack | within 2 % | below 1e-5 % | every corner |

Six planted faults, each a patch that signoff applies to a copy, must each fail their row: the replica PMOS one finger short (stack_offset), the start-up kick's gate on VSS (startup_bias), OUT1's join drawn the long way round in lna_input's layout (stack_gain), the sink reference with four units instead of two (ip1db, from the model), the follower left on the core's rails (package_k), and the ground tie left out (package_k). Open items, with their reasons, are listed in `signoff/pending`, which CI prints. The crossings of the ranges that the locked corners leave out were run once outside CI with `make crossings`, and none missed a row (`doc/crossings.md`).

The IP holds no logic. TRIM is a static pin, decoded by inverters in lna_bias, so there is no RTL, no OpenROAD flow and no logic fault.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | in | RF input, AC-coupled off chip, 100 fF of pad. The IP sets its own DC level |
| RFOUT | out | RF output into 50 ohm, AC-coupled off chip, 100 fF of pad |
| VDD, VSS | supply | the core's rail pair, 1.71 to 1.89 V. VSS is also the substrate and RFIN's pad ground |
| VDDB, VSSB | supply | the output buffer's own rail pair, from the same 1.8 V rail as VDD, each with its own pin |
| TRIM2, TRIM1, TRIM0 | in, static | bias current trim, about 5.5 % a code. Code 4 (100) is nominal, and every figure is taken there |

## Integration in a package

The IP is stable on a stated package model, which is its integration condition. Each ground pin reaches the board's ground through 0.5 nH and 50 mohm, and each supply pin the board's supply through 1 nH and 50 mohm. VSS takes three ground pins and VSSB one, and VDD and VDDB one supply pin each. The RF source, the load and their coupling capacitors sit on the board's ground, RFIN's pad on VSS and RFOUT's on VSSB (a shield on VSSB under the pad; with the pad on VSS instead the IP stays stable too). On chip, lna_decap decouples VDD to VSS with 19.8 pF and VDDB to VSSB with 10.8 pF, each through 1 ohm, and ties VSS to VSSB through 100 ohm and two anti-parallel diodes. The buffer has its own rail pair because its output current, returning through the core's ground pins, made the IP oscillate near 8 GHz. The rail clamps of each pair belong to the pad ring.

The package bench (`signoff/lna.toml`, bench `package`, swept to 20 GHz) holds K and mu above 1 at every corner as the project's own rows. In `signoff sim` runs of commit 0f8bc8d on the extracted leaves:

| Corner | K min, 0.1 to 10 GHz | mu min | K min, 0.1 to 20 GHz | mu min | S21 min (dB) | S11 max (dB) |
|---|---|---|---|---|---|---|
| tt | 1.83 | 1.59 | 1.17 | 1.26 | 12.81 | -15.03 |
| ss_cold | 1.83 | 1.53 | 1.14 | 1.21 | 10.91 | -10.63 |
| ss_hot | 1.66 | 1.46 | 1.14 | 1.21 | 11.55 | -11.67 |
| ff_cold | 1.74 | 1.54 | 1.21 | 1.34 | 13.88 | -17.33 |
| ff_hot | 1.99 | 1.61 | 1.17 | 1.27 | 11.06 | -10.48 |

`make ground-sweep` records the largest common ground inductance that keeps K and mu above 1 before and after the buffer's own rail pair, and a sweep to 40 GHz with every resistance estimate and estimated routes (`doc/ground-sweep.md`). The margin is thin: one rail pair was unstable with no added inductance at four corners, while the split design tolerates 20 pH (ff_cold) to 66 pH (ff_hot) more, and with the resistance estimates and 150 pH of estimated rail route at every pin it is unstable at ss_cold, ss_hot and ff_hot. This stands in `signoff/pending`.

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

`make netlists` writes every leaf's netlist into `build/` with xschem, `make layout` draws the four leaves into `build/layout/` with Magic (no GDS is committed), and `make sim BENCH=... CORNER=...` runs one bench at one corner. `make touchstone` writes the whole IP's S-parameters at each corner to `build/touchstone/lna_<corner>.s2p`.

Records made outside CI are committed with their generators: `make ground-sweep` writes `doc/ground-sweep.md`, `make crossings` writes `doc/crossings.md`, `make gate-resistance` writes `doc/gate-resistance.md`, and `make power-sweep` writes `doc/power-sweep.md`. The datasheet's plots come from a whole run of `signoff run signoff/lna.toml` by `make plots` and `make leaf-views` (into `doc/plots/`), and its results table by `python3 scripts/results.py`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | the seven leaf cells with their symbols. Every sheet but `lna_decap` is drawn by hand with wires, and `make sheets` writes a picture of each into `doc/sheets/` |
| `spice/` | `lna_core` (the four drawn leaves, with the estimated rail resistances and the buffer's isolated-well junction) and `lna_top` (with the OTA, the bias and the Lg model), hand-written |
| `layout/` | one Magic script for each drawn leaf, and `lib.tcl` with the drawing helpers they share |
| `benches/` | the ngspice benches that signoff runs (whole IP, and one for each drawn leaf), the crossing, gate-resistance and power-sweep scripts, and `benches/blocks/` with the block testbenches |
| `src/anthem_reuse/` | the raw-file reader, the S-parameter and loop-gain posts, and the model (two-ports and noise, compression curves, the model bench and the power sweep) |
| `scripts/` | the datasheet's plots, leaf images and results table |
| `signoff/` | the configurations (the whole IP, and each drawn leaf), the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review table, the crossing, gate-resistance and power-sweep records, and one note for each design failure met |

## CI time

The whole of `.ci/run` took 1075 s on 8 cores in a clean clone of commit 4163d55 with an empty HOME (it took 715 s before the package bench and its two faults). The benches are one ngspice thread each. Most of the time goes to the whole IP's configuration: its rows took 286 s, and its five planted faults 698 s, because the model's fault reruns the model at every corner. Processor time was not measured for this run, so no figure for a 2-core machine is given.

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

Every figure below comes from the schematic leaves, simulated with junction areas and estimated wire loads in ngspice, in the run `signoff run signoff/lna.toml` that `.ci/run` makes (bench named in each row). None comes from an extracted layout or from the model yet. The worst corner is given where a row holds at every corner.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| S21, least over 3.1 to 4.9 GHz | at least 8 dB | 9.35 dB | ss_cold | sparam | met |
| S11, greatest over the band | at most -6 dB | -10.83 dB | ff_cold | sparam | met |
| Noise figure, greatest over the band | at most 5 dB | 5.33 dB (4.43 at tt) | ss_hot | sparam | open |
| Rollett K, 0.1 to 10 GHz | above 1 | 11.4 | ss_cold | sparam | met |
| mu, 0.1 to 10 GHz | above 1 | 1.93 | ss_hot | sparam | met |
| Group-delay variation | within 50 ps | 3.99 ps | ss_hot | sparam | met |
| Supply power at tt | at most 30 mW | 26.35 mW | tt | startup | met |
| Input P1dB at 4 GHz | at least -22 dBm | not built | | model | open |
| Model S21 against the transistors | within 1 dB | not built | | model | open |
| Gain of a -30 dBm tone after power-up | at least 8 dB | 11.39 dB (12.36 at tt) | ss_cold | function | met |
| Start-up after the supply ramp | within 10 us | 3.75 us | ss_hot | startup | met |
| Replica loop phase margin | at least 45 deg | 63.4 deg | ss_hot | replica_loop | met |
| RF loop phase margin, both crossings | at least 45 deg | 85.6 deg | ss_hot | rf_loop | met |
| Bias current, sigma over mean, 30 samples | at most 5 % | 3.9 % | tt | mismatch | met |
| Replica output less VDD/2, 3 sigma | within 50 mV | 14.2 mV | tt | mismatch | met |
| OUT1 less VDD/2, 3 sigma | within 150 mV | 89.4 mV (120 mV at ss_cold) | tt | mismatch | met |
| Noise figure, stretch | at most 4 dB at tt | 4.43 dB | tt | sparam | not met, gates nothing |
| S11, stretch | at most -10 dB at tt | -11.54 dB | tt | sparam | met |
| Least trim step (the project's own row) | at least 2 % | 6.22 % | tt | trim | met |

Open items, with their figures and reasons, are listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | in | RF input, AC-coupled off chip, 100 fF of pad. The IP sets its own DC level |
| RFOUT | out | RF output into 50 ohm, AC-coupled off chip, 100 fF of pad |
| VDD, VSS | supply | 1.71 to 1.89 V |
| TRIM2, TRIM1, TRIM0 | in, static | bias current trim, about 6.2 % a code. Code 4 (100) is nominal, and every figure is taken there |

## Running it

The project needs ngspice, xschem, the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. The Python package (numpy and scikit-rf, both from PyPI) turns the benches' raw files into S-parameters, noise figure, group delay and loop gain.

Set up, then run the S-parameters at tt:

```
python3 -m pip install ".[test]"
make sim BENCH=sparam CORNER=tt
```

Run the tests, every configuration in `signoff/` and print the open items (this is what `.ci/run` calls):

```
make check
```

`make netlists` writes every leaf's netlist into `build/` with xschem, and `make sim BENCH=... CORNER=...` runs one bench at one corner.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | the six leaf cells with their symbols. `lna_bias` and `lna_ota` are typed out by the scripts in `xschem/typeset/`, and a test holds them equal |
| `spice/` | `lna_core` (the four leaves that will be drawn) and `lna_top` (with the OTA, the bias and the Lg model), hand-written |
| `benches/` | the ngspice benches that signoff runs, and `benches/blocks/` with the block testbenches |
| `src/anthem_reuse/` | the raw-file reader and the S-parameter and loop-gain posts |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and one note for each design failure met |

## CI time

The whole of `.ci/run` took 44 s on 8 cores (2 min 15 s of processor time), in a clean clone with an empty HOME. The benches are one ngspice thread each, so a machine with 2 cores should take about four times as long.

# Sinks read 30 % high in plain ngspice runs

The first sizing runs of SF1 and SF2 showed the 60-unit sink carrying 1.98 mA instead of 1.5 mA at the reference's drain voltage, and the 200-unit sink near 6.5 mA.

The cause is model binning. Without HSPICE compatibility, ngspice picks the BSIM4 bin of an nf-finger device from its total W, so a 120 um, 60-finger sink falls in another bin than the 4 um, 2-finger reference that sets VNSINK, although every finger is the same 2 um by 0.3 um unit. The signoff tool writes `set ngbehavior=hsa` into its own `.spiceinit` and never sees this, but a plain `ngspice -b` run from `benches/blocks/` does.

Every block testbench now carries `.option wnflag=1`, which bins on W/nf. With it the 60-finger sink carries 1.503 mA against a reference fed by 50 uA, and a reference of one nf 1 unit and one of two fingers give the same VNSINK (0.8215 V at tt).

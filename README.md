# Gibra

Gibra is a constant-fraction discriminator channel for a PET block-detector front end, in IHP SG13G2 on
the sg13_hv devices at 3.3 V. It turns each LSO or BGO photomultiplier pulse of 100 to 370 mV into one
logic edge whose time does not depend on the pulse amplitude, at count rates up to 10 Mc/s. The CF
signal is the input delayed with gain two minus the undelayed input, with the delay made by a five-pole
current-mode lowpass of grounded-gate stages instead of a delay line ("A 10-Mc/s, 0.5-um CMOS
constant-fraction discriminator having built-in pulse tail cancellation", IEEE Trans. Nucl. Sci., 2002,
sections III and IV). Continuous-time baseline restorers on the CF and arming paths cancel offset and
pulse tails, and an arming latch with slow-rise-time reject gives the output. In the slow range a
pole-zero network at the transconductor's input shortens the 300 ns BGO decay to about 40 ns, so that
a 10 Mc/s BGO train does not pile up beyond the range of the transconductor and the restorers.

```
               dp/dn (x2)   +-------------+  cfp/cfn
 inp --+--------+---------->|  cfd_delay  |---------+-------------------+
       |        | up/un (x1)|  5 poles,   |         |                   v
       | cfd_gm +---------->|  2 D(i) - i | +-------+-------+  pp/pn +-----------+ zc/zcb
 inn --+        |           +-------------+ | cfd_blr (CF)  |<-------| cfd_cmp   |-------+
                |                           +---------------+        | (CF)      |       v
                | ap/an (x1/2), armp/armn                            +-----------+  +---------+
                +-------------------+-------------------+                           | cfd_arm |--> out
                                    |                   v                           |  (SRT)  |--> arm
                            +-------+-------+  pp/pn +-----------+   ar/arb        +---------+
                            | cfd_blr (arm) |<-------| cfd_cmp   |-------------------->^
                            +---------------+        | (arming)  |
                                                     +-----------+
 ibias, ithr, dsel --> cfd_bias: a 10 uA bias for each block, the comparator gain-stage bias
                        ig (delta-V_GS over rppd), vref, threshold thp/thn
```

The channel has three views. The six leaf cells are xschem schematics, joined by spice/cfd_channel.spice.
cfd_delay is also drawn (layout/cfd_delay.tcl, Magic), and every channel bench simulates its
extraction; the other five cells are simulated as schematics. The Verilog-A model in model/ has one
module a block and the subcircuit cfd_channel_model with the ports of cfd_channel. Its parameters are
fitted at each corner from block runs of the transistor cells (model/characterise.py), and the model
bench compares its output times with the transistors'. The datasheet is doc/datasheet.rst.

## Results

The figures below come from the run of `.ci/run` in a fresh clone of commit 01a9c3f beside ../shared,
with an empty HOME: exit 0, SIGNOFF OPEN for the channel and SIGNOFF PASS for the delay filter, in
19 min 9 s on 8 cores (the spec stage took 15.5 min and the three planted faults 3.4 min). The CI runs
of f127e56 and 319d648 (the BGO train measurement reading one train, the model's input-network ac runs
stopping at 10 MHz) repeated every row figure, in 20 min 48 s and 20 min 31 s. The channel
benches simulate the five cells cfd_bias, cfd_gm, cfd_blr, cfd_cmp and cfd_arm from their schematics
and cfd_delay from its extracted layout, with the fingers of each device merged; the rows of the delay
filter alone run on its extraction. The model rows compare the Verilog-A model, fitted at each corner,
with the same transistor netlists; the model's own walk is a figure of the model alone, fitted to those
netlists. Corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C, worst-case passives), ss_cold (3.0 V, 0 C,
worst-case passives), ff_cold (3.6 V, 0 C, best-case passives) and ss_hot_bcs (3.0 V, 85 C, ss devices
with best-case passives).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs | State |
|---|---|---|---|---|---|---|---|
| Fast-range walk, 100 to 370 mV LSO (ps) | at most 150 | 90.57 | 82.33 | 92.61 | 87.98 | 102.5 | met |
| Slow-range walk, 100 to 370 mV BGO (ps) | at most 250 | 72.57 | 71.17 | 77.9 | 69.73 | 149.2 | met |
| CF baseline shift at 10 Mc/s (%) | at most 8 | 6.052 | - | - | - | - | met |
| Phase margin, CF restorer (deg) | at least 50 | 56.49 | 58.58 | 57.52 | 55.95 | 60.92 | met |
| Phase margin, arming restorer (deg) | at least 50 | 73.13 | 74.26 | 73.48 | 72.25 | 74.1 | met |
| Offset at 3 sigma (mV) | within 6 | 20.63 (30 samples) | - | - | - | - | open |
| Fast-range jitter at 100 mV, estimated (ps) | at most 30 | 57.57 | - | - | - | - | open |
| Supply current at 10 Mc/s (mA) | at most 5 | 4.963 | - | - | - | - | met |
| Function at 10 Mc/s, missed or extra outputs | 0 | 0 | - | - | - | - | met |
| Function, isolated pulses, missed or extra | 0 | 0 | 0 | 0 | 0 | 0 | met |
| BGO train at 10 Mc/s, 100 mV, missed or extra | 0 | 0 | - | - | - | - | met |
| BGO train at 10 Mc/s, 185 mV, missed or extra | 0 | 0 | - | - | - | - | met |
| BGO train at 10 Mc/s, 370 mV, missed or extra | 0 | 0 | - | - | - | - | met |
| Start-up to a timed pulse (us) | at most 2 | 1.145 | 1.414 | 1.282 | 0.9542 | 1.273 | met |
| Arming threshold, fast range, errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Arming threshold, slow range, errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Arming threshold under mismatch, fast (%) | within 15 | up to 131.6; 5 of 30 within | - | - | - | - | open |
| Arming threshold under mismatch, slow (%) | within 15 | up to 247.9; 3 of 30 within | - | - | - | - | open |
| Range switch, pulses wrong | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Overload, missed or extra outputs | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Delay after a 740 mV pulse against isolated (ps) | at most 100 | 163.7 | 218.7 | 180.6 | 139 | 176.7 | open |
| Noisy LSO pulses, outputs wrong | 0 | 0 | - | - | - | - | met |
| Noisy BGO pulses, outputs wrong | 0 | 0 | - | - | - | - | met |
| Model against transistors, fast (ps) | at most 100 | 47.98 | 68.67 | 77.74 | 31.15 | 42.76 | met |
| Model against transistors, slow (ps) | at most 100 | 49.51 | 62.65 | 64.63 | 46.18 | 25.14 | met |
| Model alone: fast-range walk, 100 to 370 mV LSO (ps) | at most 150 | 102.1 | - | - | - | - | met |
| Stretch: fast-range walk at low rate (ps) | at most 80 | 90.57 | 82.33 | 92.61 | 87.98 | 102.5 | missed at every corner |
| Stretch: CF baseline sigma, Poisson, model (%) | at most 30 | 55.79 | - | - | - | - | missed |

A dash marks a corner at which the row is not run; the offset and mismatch rows run at tt over their 30 samples.

`make perturb` on the model runs of the CI run of ee80ebb records how far the model rows moved then
when the data of each group of block runs was moved (doc/model_perturbation.rst); it has not been run
on the present model, whose transconductor has gained the slow-range pole-zero. The model's own walk
comes from the Poisson bench's four isolated pulses, run on the model at 20 ps steps, and a project row
holds it to the specification's walk limit. The planted fault degeneration_half_length (the
transconductor's degeneration resistor at half its length) moves it to 378.3 ps, and the faults check
of the run caught it there.

The transient benches are noiseless, so jitter is an estimate from .noise at the comparator's first
stage: 1994 uV rms there against a slope of 34.63 uV/ps, with 42 % of the noise power from the CF
restorer, 31 % from the delay filter and 17 % from the transconductor. The offset row has all 30
samples, with a mean of -0.2 mV and a sigma of 6.8 mV, swept in 250 uV steps at the gates. The devices
of the input network give the seeds other draws than in earlier runs (24.2 mV at 3 sigma in the CI run
of dd5cbfa). Over the same samples the arming threshold moves by up to 131.6 % (fast) and 247.9 %
(slow) of its value, which the two mismatch threshold rows show. The supply current excludes the
ibias and ithr currents, which come from outside the channel (the rate bench feeds them from a separate
supply). The start-up bench accepts an output while the supply rises, as ff_cold gives one, and times
the test pulse 1.5 us after the supply reaches 90 %.

The three BGO trains (20 pulses 100 ns apart, slow range) are timed late against their first pulse,
which is timed as an isolated one: at tt by at most 657 ps (100 mV), 676 ps (185 mV) and 730 ps
(370 mV). `make rate-bgo-corners` on commit 319d648 gives exactly one output a pulse at the four
other signed corners and at the six crossings, with shifts of 438 to 1146 ps (datasheet, section BGO
trains at 10 Mc/s).

The largest pulse (370 mV) settles through each restorer without ringing at every corner: `make
settle` on the CI run of ee80ebb, before the slow-range input network, read three CF lobes and two
arming lobes beyond 1 % of the peak (the pulse shape gives those), settling in 159 to 175 ns (LSO) and
544 to 649 ns (BGO); it has not been run on the present circuit. The walk benches space their pulses
300 ns (LSO) and 1300 ns (BGO) apart, where the tail of each pulse moved the next one's delay by 2 ps
at most in those runs (runs at tt and ss_hot_bcs with 1000 ns gave up to 9.6 ps).

Pulses on the tail of a large one are timed late: the pileup record (doc/pileup.rst, `make pileup`
and `make pileup-train` at tt on the transistors, before the slow-range input network) gives a 100 mV LSO pulse +972 ps 100 ns after a
370 mV one, and loses 25.6 % and mistimes 46.1 % of a 10 Mc/s Poisson train of 180 pulses. The
datasheet, doc/datasheet.rst, holds the characteristics table, the curves and the model.

The plots below come from the walk benches of the CI run of commit 121284c at tt, whose pulses were
600 ns apart, and the layout picture from `make layout-picture`.

![CF, arming node and output for a 100 mV and a 370 mV LSO pulse](doc/channel_tt.png)

![Change of output delay with amplitude in both ranges](doc/delay_tt.png)

![cfd_delay as drawn by layout/cfd_delay.tcl, 1.88e5 um2 of cell area in the same run](doc/cfd_delay_layout.png)

Rows marked open stand in signoff/pending with their reason, and so do the two missed stretch rows.

## Commands

```
make channel    # netlist, draw and extract cfd_delay, run the channel on LSO pulses at tt, write doc/channel_tt.png
make check      # tests of the measurement code, then sign-off of every configuration in signoff/
```

Both install the Python packages that the project imports (numpy, scipy, pytest, matplotlib) with pip
first, at the versions pinned in requirements.txt (numpy 2.4.6, scipy 1.17.1, pytest 9.2.0, matplotlib
3.11.2), so that every fit of the model's characterisation is made by the same code on every machine.
`make check` runs the tests beside the sign-off and fails if either fails. `make sim BENCH=rate CORNER=ss_hot` runs one bench at one corner, `make model` compiles the
Verilog-A modules into build/model with OpenVAF, `make plots` renews the plots in doc/ from the runs
that `make check` left,
`make block CELL=cfd_cmp` runs one leaf cell on its own testbench at tt, and `make stimuli` rewrites the
committed pulse stimuli from the command in their first line. `make layout` draws cfd_delay into
build/layout, `make extract` extracts it and merges the parallel fingers of each device
(scripts/merge_parallel.py) into the netlist that the channel benches simulate, and `make
layout-picture` renews doc/cfd_delay_layout.png. `make settle`, after `make check`, reads the walk
runs and prints the lobes and settling time of the largest pulse through each restorer, and `make
perturb`, also after `make check`, moves the data of each group of the model's block runs by a small
share, fits the model again and writes how far each model row moves (doc/model_perturbation.rst). Longer
runs are make targets outside CI: `make crossings` runs the restorer loop, overload and threshold
benches at six supply, temperature and passive combinations that the signed corners leave out
(results in the design notes, section Corners and mismatch), `make rate-bgo-corners` runs the
10 Mc/s BGO trains of the rate_bgo_100, rate_bgo_185 and rate_bgo_370 benches at the four other signed corners and the six crossings (about
21 minutes on 8 cores; results in the datasheet, section BGO trains at 10 Mc/s), `make walk-mismatch` runs both
walk benches at the 30 mismatch samples of the offset row (about ten CPU-hours) and writes
doc/walk_mismatch.rst, and `make pileup` (pulse pairs in both ranges, about 25 minutes on two cores)
and `make pileup-train` (a 10 Mc/s Poisson train, about one CPU-hour) fill in doc/pileup.rst and
doc/pileup_tt.png.

## Sign-off

The project needs `signoff`, the installed sign-off command, besides ngspice, xschem, Magic, Netgen,
KLayout, OpenVAF and the IHP SG13G2 PDK under `$PDK_ROOT`. `make check` runs `signoff run` on each configuration in signoff/ and prints the
open items. The last line of a `signoff run` is its verdict, and only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. CI fails on
`SIGNOFF FAIL` or `SIGNOFF ERROR`.

signoff/cfd.limits.toml is an equal copy of the locked limits, and signoff/cfd.toml adds the cells,
benches, the project's own rows (threshold, mode change, overload, input noise, the model's own walk)
and three planted circuit faults, one of which the characterisation carries into the model so that the
model's walk fails. signoff/cfd_delay.toml signs off the drawn delay filter alone (DRC, LVS, extraction, its
stack margin, switch drive, subtraction and delay at five corners) with one planted layout fault.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols: cfd_bias, cfd_gm, cfd_delay, cfd_blr, cfd_cmp, cfd_arm |
| spice | cfd_channel.spice, the channel above the leaves |
| benches | sign-off decks, their measurement script cfdmeas.py, the stimulus generator and its committed output in stim/, block testbenches in block/, and the configurations of the make targets outside CI in sweeps/ |
| model | Verilog-A modules of the blocks, cfd_channel_model, the characterisation and the model benches |
| layout | the Magic script that draws cfd_delay |
| scripts | netlisting, merging of extracted fingers, plotting, the table of walk over the mismatch samples and the sign-off loop of `make check` |
| signoff | configuration, locked limits and the pending list |
| tests | tests of the measurement code, the model fits, the stimulus generator and the scripts, and planted faults in faults/ |
| doc | datasheet, design notes, the review table, the records of walk over the mismatch samples and of pileup, and the plots |

## Ports of cfd_channel

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 to 85 C |
| inp, inn | input | common mode 1.65 V, positive pulse on inp, driven through 50 ohm |
| ibias | input | 20 uA into the pin, from outside the channel |
| ithr | input | arming threshold current from outside the channel, 1 mV per uA at the input, 30 uA in the benches |
| dsel | input | low for the fast range (LSO), high for the slow range (BGO) |
| out | output | rising edge at the CF zero crossing, high for the later of disarm and 5 ns |
| arm | output | arming comparator state |

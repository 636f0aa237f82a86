# Gibra

Gibra is a constant-fraction discriminator channel for a PET block-detector front end, in IHP SG13G2 on
the sg13_hv devices at 3.3 V. It turns each LSO or BGO photomultiplier pulse of 100 to 370 mV into one
logic edge whose time does not depend on the pulse amplitude, at count rates up to 10 Mc/s. The CF
signal is the input delayed with gain two minus the undelayed input, with the delay made by a five-pole
current-mode lowpass of grounded-gate stages instead of a delay line ("A 10-Mc/s, 0.5-um CMOS
constant-fraction discriminator having built-in pulse tail cancellation", IEEE Trans. Nucl. Sci., 2002,
sections III and IV). Continuous-time baseline restorers on the CF and arming paths cancel offset and
pulse tails, and an arming latch with slow-rise-time reject gives the output.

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

cfd_delay is drawn (layout/cfd_delay.tcl, Magic) and every channel bench simulates its extraction.
The other five cells are simulated as schematics.

RESULTS_PLACEHOLDER

## Commands

```
make channel    # netlist, draw and extract cfd_delay, run the channel on LSO pulses at tt, write doc/channel_tt.png
make check      # tests of the measurement code, then sign-off of every configuration in signoff/
```

Both install the Python packages that the project imports (numpy, scipy, pytest, matplotlib) with pip
first. `make sim BENCH=rate CORNER=ss_hot` runs one bench at one corner, `make plots` renews both plots in doc/,
`make block CELL=cfd_cmp` runs one leaf cell on its own testbench at tt, and `make stimuli` rewrites the
committed pulse stimuli from the command in their first line. `make layout` draws cfd_delay into
build/layout, `make extract` extracts it and merges the parallel fingers of each device
(scripts/merge_parallel.py) into the netlist that the channel benches simulate, and `make
layout-picture` renews doc/cfd_delay_layout.png. Two longer runs are make targets outside CI:
`make crossings` runs the restorer loop, overload and threshold benches at six supply, temperature
and passive combinations that the signed corners leave out, and `make walk-mismatch` runs both walk
benches at the 30 mismatch samples of the offset row (about ten CPU-hours). Neither has been run on
the present circuit.

## Sign-off

The project needs `signoff`, the installed sign-off command, besides ngspice, xschem, Magic, Netgen,
KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. `make check` runs `signoff run` on each configuration in signoff/ and prints the
open items. The last line of a `signoff run` is its verdict, and only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. CI fails on
`SIGNOFF FAIL` or `SIGNOFF ERROR`.

signoff/cfd.limits.toml is an equal copy of the locked limits, and signoff/cfd.toml adds the cells,
benches, the project's own rows (threshold, mode change, overload, input noise) and two planted circuit
faults. signoff/cfd_delay.toml signs off the drawn delay filter alone (DRC, LVS, extraction, its
stack margin, switch drive, subtraction and delay at five corners) with one planted layout fault.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols: cfd_bias, cfd_gm, cfd_delay, cfd_blr, cfd_cmp, cfd_arm |
| spice | cfd_channel.spice, the channel above the leaves |
| benches | sign-off decks, their measurement script cfdmeas.py, the stimulus generator and its committed output in stim/, block testbenches in block/, and the configurations of the make targets outside CI in sweeps/ |
| layout | the Magic script that draws cfd_delay |
| scripts | netlisting, merging of extracted fingers, plotting and the sign-off loop of `make check` |
| signoff | configuration, locked limits and the pending list |
| tests | tests of the measurement code and the stimulus generator, and planted faults in faults/ |
| doc | design notes, the review table and the plots |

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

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
             dp/dn x2   +-----------+  cfp/cfn   +---------+ zc/zcb
 inp ---+--------------->| cfd_delay |-----+----->| cfd_cmp |--------+
        | cfd_gm         | 5 poles   |     |      | (CF)    |        |
 inn ---+ up/un x1 ----->| 2 D(i)-i  |   +-v------+--+ pp/pn|        v
        |                +-----------+   | cfd_blr (CF)|<---+   +---------+
        |                                +-------------+        | cfd_arm |--> out
        | ap/an x1/2                     +-------------+        |  (SRT)  |--> arm
        +------------------------+------>| cfd_blr     |<---+   +---------+
                        armp/armn|       | (arming)    |    |        ^
                                 |       +-------------+  pp/pn      | ar/arb
                                 +------------------------->+---------+
                                                            | cfd_cmp |
                                                            | (arming)|
                                                            +---------+
 ibias, ithr, dsel --> cfd_bias: one 10 uA bias per block, vref, threshold thp/thn
```

## Results

The figures below come from the CI run of `make check` on this commit, on the schematic netlists of the
six leaf cells (no layout is extracted yet), with the kit's corner models. Corners are tt (3.3 V, 27 C),
ss_hot (3.0 V, 85 C), ss_cold (3.0 V, 0 C) and ff_cold (3.6 V, 0 C).

RESULTS_TABLE

Rows marked open stand in signoff/pending with their reason. The Verilog-A model, the drawing of
cfd_delay and the datasheet are not built yet.

## Commands

```
make channel    # netlist the schematics, run the channel on LSO pulses at tt, write doc/channel_tt.png
make check      # tests of the measurement code, then sign-off of every configuration in signoff/
```

`make sim BENCH=rate CORNER=ss_hot` runs one bench at one corner, `make plots` renews both plots in doc/,
and `make stimuli` rewrites the committed pulse stimuli from the command in their first line.

## Sign-off

The project needs `signoff`, the installed sign-off command, besides ngspice, xschem and the IHP SG13G2
PDK under `$PDK_ROOT`. `make check` runs `signoff run` on each configuration in signoff/ and prints the
open items. The last line of a `signoff run` is its verdict, and only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. CI fails on
`SIGNOFF FAIL` or `SIGNOFF ERROR`.

signoff/cfd.limits.toml is an equal copy of the locked limits, and signoff/cfd.toml adds the cells,
benches, the project's own threshold rows and the planted faults.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols: cfd_bias, cfd_gm, cfd_delay, cfd_blr, cfd_cmp, cfd_arm |
| spice | cfd_channel.spice, the channel above the leaves |
| benches | sign-off decks, their measurement script cfdmeas.py, the stimulus generator and its committed output in stim/, and block testbenches in block/ |
| scripts | netlisting, plotting and the sign-off loop of `make check` |
| signoff | configuration, locked limits and the pending list |
| tests | tests of the measurement code and the stimulus generator, and planted faults in faults/ |
| doc | design notes, the review table and the plots |

## Ports of cfd_channel

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 to 85 C |
| inp, inn | input | common mode 1.65 V, positive pulse on inp, driven through 50 ohm |
| ibias | input | 20 uA into the pin |
| ithr | input | arming threshold current, 1 mV per uA at the input, 30 uA in the benches |
| dsel | input | low for the fast range (LSO), high for the slow range (BGO) |
| out | output | rising edge at the CF zero crossing, high for the later of disarm and 5 ns |
| arm | output | arming comparator state |

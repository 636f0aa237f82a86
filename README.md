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
 ibias, ithr, dsel --> cfd_bias: a 10 uA bias for each block, vref, threshold thp/thn
```

## Results

The figures below come from the run of `make check` in a fresh clone of commit 5d3d413 (21 minutes on
8 cores), on the schematic netlists of the six leaf cells (no layout is extracted yet), with the kit's
corner models. Earlier runs of commits 5edbd1b and c7ab8b3, whose circuits are the same, gave the same
figures. Corners are
tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, 0 C) and ff_cold (3.6 V, 0 C).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|
| walk_fast, LSO, peak to peak (ps) | 150 max | 126.5 | 139.2 | 113.6 | 124.7 | met |
| walk_slow, BGO, peak to peak (ps) | 250 max | 211.4 | 254.3 | 148.7 | 233.2 | open at ss_hot |
| cf_baseline_shift, 10 Mc/s LSO 100 mV (%) | 8 max | 5.63 | | | | met |
| pm_cf_restorer (deg) | 50 min | 66.2 | 66.7 | 66.9 | 64.5 | met |
| pm_arm_restorer (deg) | 50 min | 69.5 | 72.0 | 70.2 | 67.1 | met |
| offset at 3 sigma, 30 mismatch samples (mV) | +/-6 | -84.7 to +87.3 | | | | open |
| jitter_fast, estimate from .noise (ps rms) | 30 max | 57.0 | | | | open |
| supply_current, mean over 10 Mc/s (mA) | 5 max | 4.78 | | | | met |
| function_typical, errors at 10 Mc/s | 0 | 0 | | | | met |
| function_corners, errors on isolated pulses | 0 | 0 | 0 | 0 | 0 | met |
| startup, supply ramp to a channel that times its first pulse (us) | 2 max | 0.80 | 1.11 | 1.03 | 0.74 | met |
| threshold_fast, arm output at 25.5 and 34.5 mV (errors) | 0 | 0 | 0 | 0 | 0 | met (project row) |
| threshold_slow, the same for BGO (errors) | 0 | 0 | 0 | 0 | 0 | met (project row) |
| model_fast, model_slow (ps) | 100 max | | | | | open, model not built |
| walk_fast_low_rate, stretch (ps) | 80 max | 126.5 | 139.2 | 113.6 | 124.7 | stretch, missed |
| baseline_sigma_poisson, stretch (%) | 30 max | | | | | stretch, model not built |

Other figures of the same run at tt: the output follows the onset of a 100 mV LSO pulse by 15.16 ns
(21.97 ns for BGO), the arming comparator leads the zero crossing by 6.4 ns (10.3 ns for BGO), and the
restored CF peak is 138 mV (88 mV for BGO). The jitter bench gives 2.39 mV rms at the comparator
first-stage output against a slope of 42.0 uV/ps there, with 57 % of the noise from the CF restorer,
19 % from the transconductor and 19 % from the delay filter. The plots below come from `make plots`
(walk_fast and walk_slow at tt, schematic) on the same circuits.

![CF, arming node and output for a 100 mV and a 370 mV LSO pulse](doc/channel_tt.png)

![Change of output delay with amplitude in both ranges](doc/delay_tt.png)

Rows marked open stand in signoff/pending with their reason. The Verilog-A model, the drawing of
cfd_delay and the datasheet are not built yet.

## Commands

```
make channel    # netlist the schematics, run the channel on LSO pulses at tt, write doc/channel_tt.png
make check      # tests of the measurement code, then sign-off of every configuration in signoff/
```

Both install the Python packages that the project imports (numpy, scipy, pytest, matplotlib) with pip
first. `make sim BENCH=rate CORNER=ss_hot` runs one bench at one corner, `make plots` renews both plots in doc/,
`make block CELL=cfd_cmp` runs one leaf cell on its own testbench at tt, and `make stimuli` rewrites the
committed pulse stimuli from the command in their first line.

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

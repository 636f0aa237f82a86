Gibra constant-fraction discriminator channel
=============================================

Gibra is one channel of a constant-fraction discriminator for a PET block-detector front end, in IHP
SG13G2 on the sg13_hv devices at 3.3 V. It turns each LSO or BGO photomultiplier pulse of 100 to
370 mV into one logic edge whose time does not depend on the pulse amplitude, and it keeps doing so at
10 Mc/s, where the pulse tails pile up. The CF signal is the input delayed with gain two minus the
undelayed input. The delay is a five-pole current-mode lowpass of grounded-gate stages instead of a
delay line ("A 10-Mc/s, 0.5-um CMOS constant-fraction discriminator having built-in pulse tail
cancellation", IEEE Trans. Nucl. Sci., 2002, sections III and IV). Continuous-time baseline restorers
on the CF and arming paths cancel offset and pulse tails, and an arming latch with slow-rise-time
reject gives the output.

Block diagram
-------------

::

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
   ibias, ithr, dsel --> cfd_bias: a 10 uA bias for each block, comparator gain-stage bias,
                          vref, threshold thp/thn

The transconductor gives three current copies of the differential input. The delay copy, at twice the
scale of the undelayed copy, runs through the chain of cfd_delay, and the undelayed copy is subtracted
from it on the CF summing nodes. Each restorer loads its summing nodes with rppd resistors, senses the
first-stage output of its comparator and integrates the error back into the nodes, so the loop nulls
that stage's offset with its own. The arming restorer holds its node at minus the threshold, so both
comparators detect a zero crossing. The latch gives an edge on the rising CF zero crossing only if the
arming comparator tripped first, and holds it for the later of disarm and its hold time.

In the slow range a pole-zero network in front of the transconductor's pair puts a zero on the 300 ns
BGO decay and a pole near 41 ns in its place, so that the pile-up of a 10 Mc/s BGO train at the gates
stays within the range of the transconductor and the restorers. Per side, 32.5 kohm in parallel with
9.2 pF joins each pin to its gate, and in the slow range a 5 kohm resistor joins the inp gate to inn
through a CMOS switch, which gives a dc gain of 0.137. In the fast range the switch is open, and the
capacitive divider between 9.2 pF and the gate takes 2 % of the gain.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
   * - inp, inn
     - input
     - the input network of cfd_gm at a common mode of 1.65 V, no dc current in the fast range and up
       to 37 uA between the pins in the slow range. The pulse is positive on inp, driven through
       50 ohm, 100 to 370 mV peak
   * - ibias
     - input
     - reference current of 20 uA into the pin (pin near 0.88 V at tt), from which every bias is
       mirrored
   * - ithr
     - input
     - up to 60 uA into the pin, above zero, an arming threshold of 1 mV per uA referred to the input
       pulse peak in either range
   * - dsel
     - input
     - 3.3 V CMOS, static, low for the fast range (LSO) and high for the slow range (BGO)
   * - out
     - output
     - 3.3 V CMOS into 50 fF, rising at the CF zero crossing and high for the later of disarm and
       the hold time (8.8 ns at tt)
   * - arm
     - output
     - 3.3 V CMOS into 50 fF, the arming comparator's state for energy gating and monitoring

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Temperature
     - 0 C
     - 27 C
     - 85 C
   * - Input pulse peak, LSO (40 ns decay) or BGO (300 ns decay)
     - 100 mV
     -
     - 370 mV
   * - Count rate
     -
     -
     - 10 Mc/s
   * - ibias
     -
     - 20 uA
     -
   * - ithr
     -
     - 30 uA
     - 60 uA

Electrical characteristics
--------------------------

The figures come from the run of `.ci/run` on commit 01a9c3f (fresh clone, 8 cores), transistor and
model rows alike. The channel benches simulate
cfd_bias, cfd_gm, cfd_blr, cfd_cmp and cfd_arm from their schematics, with the kit's wire loads, and
cfd_delay from its extracted layout. Corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C, worst-case
passives), ss_cold (3.0 V, 0 C, worst-case passives), ff_cold (3.6 V, 0 C, best-case passives) and
ss_hot_bcs (3.0 V, 85 C, best-case passives). Rows with one corner are set at tt by the specification.
Three rows of the table miss their limits: the offset, the jitter estimate and the delay error after a
740 mV pulse. So do the two rows of the arming threshold under mismatch, given below the table. They
stand in signoff/pending with their causes, and the design notes hold the attempts made on each.

.. list-table::
   :header-rows: 1
   :widths: 34 8 9 9 20 20

   * - Parameter
     - Unit
     - Limit
     - tt
     - Worst corner
     - Netlist
   * - Fast-range walk, 100 to 370 mV LSO
     - ps
     - <= 150
     - 90.57
     - 102.5 (ss_hot_bcs)
     - schematic, cfd_delay extracted
   * - Slow-range walk, 100 to 370 mV BGO
     - ps
     - <= 250
     - 72.57
     - 149.2 (ss_hot_bcs)
     - schematic, cfd_delay extracted
   * - CF baseline shift at 10 Mc/s
     - %
     - <= 8
     - 6.052
     - tt only
     - schematic, cfd_delay extracted
   * - Phase margin, CF restorer
     - deg
     - >= 50
     - 56.49
     - 55.95 (ff_cold)
     - schematic, cfd_delay extracted
   * - Phase margin, arming restorer
     - deg
     - >= 50
     - 73.13
     - 72.25 (ff_cold)
     - schematic, cfd_delay extracted
   * - Offset at 3 sigma, 30 samples
     - mV
     - within 6
     - 20.63
     - -
     - schematic, cfd_delay extracted
   * - Fast-range jitter at 100 mV, estimate
     - ps rms
     - <= 30
     - 57.57
     - tt only
     - schematic, cfd_delay extracted
   * - Supply current at 10 Mc/s
     - mA
     - <= 5
     - 4.963
     - tt only
     - schematic, cfd_delay extracted
   * - Missed or extra outputs at 10 Mc/s
     -
     - 0
     - 0
     - tt only
     - schematic, cfd_delay extracted
   * - Missed or extra outputs, 10 Mc/s BGO trains of 100, 185 and 370 mV
     -
     - 0
     - 0
     - tt only (other corners below)
     - schematic, cfd_delay extracted
   * - Missed or extra outputs, isolated pulses
     -
     - 0
     - 0
     - 0 at every corner
     - schematic, cfd_delay extracted
   * - Start-up to a timed pulse
     - us
     - <= 2
     - 1.145
     - 1.414 (ss_hot)
     - schematic, cfd_delay extracted
   * - Arming errors at 25.5 and 34.5 mV, fast
     -
     - 0
     - 0
     - 0 at every corner
     - schematic, cfd_delay extracted
   * - Arming errors at 25.5 and 34.5 mV, slow
     -
     - 0
     - 0
     - 0 at every corner
     - schematic, cfd_delay extracted
   * - Pulses wrong after a range switch
     -
     - 0
     - 0
     - 0 at every corner
     - schematic, cfd_delay extracted
   * - Missed or extra outputs around a 740 mV pulse
     -
     - 0
     - 0
     - 0 at every corner
     - schematic, cfd_delay extracted
   * - Delay error 200 ns after a 740 mV pulse
     - ps
     - <= 100
     - 163.7
     - 218.7 (ss_hot)
     - schematic, cfd_delay extracted
   * - Outputs wrong with input noise, LSO
     -
     - 0
     - 0
     - tt only
     - schematic, cfd_delay extracted
   * - Outputs wrong with input noise, BGO
     -
     - 0
     - 0
     - tt only
     - schematic, cfd_delay extracted
   * - Model against transistors, fast range
     - ps
     - <= 100
     - 47.98
     - 77.74 (ss_cold)
     - model against schematic, cfd_delay extracted
   * - Model against transistors, slow range
     - ps
     - <= 100
     - 49.51
     - 64.63 (ss_cold)
     - model against schematic, cfd_delay extracted
   * - Model's own fast-range walk, 100 to 370 mV
     - ps
     - <= 150
     - 102.1
     - tt only
     - model, fitted to schematic, cfd_delay extracted

The offset is the largest magnitude of mean plus or minus three sigma over the 30 fixed-seed samples
(sigma 6.8 mV). Over the same samples the arming threshold moves by up to 131.6 % (fast) and 247.9 %
(slow) of its value, against 15 %. Jitter is an estimate from .noise and the CF slope at the crossing
(1994 uV rms at the comparator's first stage, 34.6 uV/ps), because transient runs are noiseless. The supply
current excludes the ibias and ithr currents. The stretch rows are missed: the fast-range walk is
82.33 to 102.5 ps against 80 ps, and the CF baseline sigma under Poisson pulses on the model is
55.8 % against 30 %.

Typical curves
--------------

The curves come from `make plots`, which reads the runs that `make check` leaves (here those of the CI
run of commit 121284c, before the slow-range input network), and from the make targets named beside
them.

.. figure:: channel_tt.png

   CF node, arming node and outputs for 100 and 370 mV LSO pulses at tt (walk_fast bench).

.. figure:: delay_corners.png

   Output delay from pulse onset against amplitude in both ranges at the five signed corners
   (walk_fast and walk_slow benches). The walk is the spread of each curve.

.. figure:: baseline_rate.png

   CF node under a 10 Mc/s LSO train at tt (rate bench).

.. figure:: loop_gain.png

   Loop gain of both restorers at tt (restorer_loop bench).

.. figure:: noise_density.png

   Output noise density at the CF comparator's first stage, restorer loop closed, at tt (jitter
   bench).

.. figure:: model_tt.png

   CF node of the transistor channel and of the model for the pulses of the model bench at tt.

Pileup
------

At 10 Mc/s most pulses arrive on the tail of an earlier one. The record Pileup (doc/pileup.rst), made by
`make pileup` and `make pileup-train` on the transistors at tt (cfd_delay extracted, the other cells
schematic), holds the figures below and the run that made each.

.. figure:: pileup_tt.png

   Delay shift of a 100 mV pulse against the time since a 370 mV pulse, both ranges, at tt.

A 100 mV pulse after a 370 mV one (transistors, `make pileup` on commit 448ec68). That circuit had no
input network in cfd_gm, and the record has not been run again since the network was added, so its
slow-range row in particular is not of the present circuit:

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 9 9

   * - Time since the 370 mV pulse (ns)
     - 30
     - 40
     - 60
     - 80
     - 100
     - 150
     - 200
     - 300
   * - Fast range, delay shift (ps)
     - lost
     - lost
     - +2954
     - +1525
     - +972
     - +290
     - +79
     - +1
   * - Slow range, delay shift (ps)
     - lost
     - lost
     - +1721
     - +7232
     - +10327
     - +2728
     - +1991
     - +1182

In the fast range the shift is the CF offset that the large pulse's tail leaves, divided by the slope
of the small pulse's crossing (about 30 to 38 ps per mV), and the pulse is lost at 30 and 40 ns because it
never arms. In the slow range the 300 ns BGO tail keeps the baseline moving over every separation.

A seeded Poisson train of 180 LSO pulses at 10 Mc/s, amplitudes uniform over 100 to 370 mV (transistors,
`make pileup-train` on commit 627792a, before the input network, 73 minutes of one core): 25.6 % of the pulses are lost, 46.1 %
are timed more than 200 ps from their isolated delay, and the rest have an rms error of 100 ps (mean
+65 ps). Of the pulses within 100 ns of the one before, 2 of 109 are timed within 200 ps.

The model extends the train to 1500 pulses (model_poisson bench in the CI run of commit 01a9c3f):
63.5 % lost, 14.7 % mistimed and an rms error of 65 ps for the rest. That record steps at up to
200 ps, at which the model's output time can move by up to about 90 ps with the step history (design
notes, Output time moved with the time step), so its timing figures are coarse; the baseline figures
below are read at the onsets and do not depend on the comparator. The model loses far more pulses
than the transistors (25.6 %), because its arming comparator shares the CF comparator's decision
stages and so re-arms differently on a moving baseline. Its lost and mistimed shares are therefore not
a prediction of the circuit's, and only the transistor figures above are. The same bench gives the
CF baseline at the train's onsets a standard deviation of 55.8 % of a lone 100 mV pulse's CF peak
(129.7 mV) with amplitudes over the range, and 22.9 % with every pulse at 100 mV, the reference
design's definition (model figures).

Both records point at the same cause. The CF restorer settles with a time constant of about 10.9 ns in
the channel against the 8 ns of its allocation, because its summing nodes carry 0.83 pF a side against
0.35 pF planned. An estimate from the ratio of the tail that a first-order restorer leaves says that
8 ns would cut the shifts by a quarter to a third. This has not been simulated.


BGO trains at 10 Mc/s
--------------------

A periodic 10 Mc/s train of 20 BGO pulses in the slow range gives exactly one output a pulse at 100,
185 and 370 mV (rate_bgo_100, rate_bgo_185 and rate_bgo_370 benches, transistors). The first pulse of
a train starts from a settled channel and is timed as an isolated pulse. The later ones are timed late
against it, because the CF restorer's highpass leaves an undershoot on the network's 41 ns tail: at tt
the CF node rests 9.1 mV (100 mV train) and 33.7 mV (370 mV train) below its baseline before the last
pulse, about 11 % of the CF pulse. The table gives the largest delay shift over each train. The tt
row comes from the CI run named under Electrical characteristics, and the other rows from `make
rate-bgo-corners` on commit 319d648 (21 minutes on 8 cores). The shift grows by about 70 to 90 ps from 100 to 370 mV at every corner, so the walk within a train stays near that of
isolated pulses, while the whole train is timed 0.4 to 1.1 ns late.

.. list-table::
   :header-rows: 1
   :widths: 16 24 12 16 16 16

   * - Corner
     - Process, supply, temperature, passives
     - Outputs missed or extra
     - Shift at 100 mV (ps)
     - Shift at 185 mV (ps)
     - Shift at 370 mV (ps)
   * - tt
     - tt, 3.3 V, 27 C, typical
     - 0
     - +657.4
     - +675.5
     - +729.8
   * - ss_hot
     - ss, 3.0 V, 85 C, wcs
     - 0
     - +1055
     - +1078
     - +1146
   * - ss_cold
     - ss, 3.0 V, 0 C, wcs
     - 0
     - +891.7
     - +912.1
     - +982.3
   * - ff_cold
     - ff, 3.6 V, 0 C, bcs
     - 0
     - +437.5
     - +458
     - +517.2
   * - ss_hot_bcs
     - ss, 3.0 V, 85 C, bcs
     - 0
     - +605.3
     - +635.4
     - +709.2
   * - ss_cold_high
     - ss, 3.6 V, 0 C, wcs
     - 0
     - +844.7
     - +863.7
     - +927.2
   * - ff_hot_low
     - ff, 3.0 V, 85 C, bcs
     - 0
     - +536.2
     - +561.4
     - +626.4
   * - tt_bcs_hot
     - tt, 3.3 V, 85 C, bcs
     - 0
     - +540.3
     - +566.1
     - +629.5
   * - tt_bcs_cold
     - tt, 3.3 V, 0 C, bcs
     - 0
     - +459.3
     - +480.8
     - +546.5
   * - tt_wcs_hot
     - tt, 3.3 V, 85 C, wcs
     - 0
     - +974.2
     - +993.6
     - +1050
   * - tt_wcs_cold
     - tt, 3.3 V, 0 C, wcs
     - 0
     - +837.8
     - +854.9
     - +920.6

Setting the threshold and the range
-----------------------------------

The arming threshold is ithr times 1 mV per uA, referred to the input pulse peak, in either range:
30 uA sets 30 mV. cfd_bias turns ithr into thp - thn across an rppd pair, with a current of 4.6 fifths
of ithr in the fast range and 2.45 fifths in the slow range, because the restored arming peak is smaller
for BGO, whose pulse the slow-range input network and the restorer's highpass both shorten. The units
are centred on a 1 mV scan of each range at the five corners. The threshold rests on one absolute rppd value, so it moves with the resistor
corner. dsel is a static pin: after a change the restorers settle within 500 ns, and pulses from then on
are timed as in steady state (mode_change row).
At 0 uA the arming comparator rests at its trip point, so the channel is armed at rest and gives
outputs without a pulse, in both ranges at tt; ithr must be above zero.

Layout
------

.. figure:: cfd_delay_layout.png

   cfd_delay as drawn by layout/cfd_delay.tcl in Magic: interleaved stage halves, one cap_cmim unit for
   both sides and the bank, guard ring. It passes DRC and LVS, and every channel bench simulates its
   extraction. The other five cells are not drawn.

Behavioural model
-----------------

The Verilog-A model in model/ has one module a block, compiled by OpenVAF for ngspice (`make model`,
into build/model), and the subcircuit cfd_channel_model (model/cfd_channel_model.spice) with the ports
of cfd_channel. OpenVAF's OSDI output is continuous in time, so the model uses no events: every state
is a node with a time derivative, the comparators end in a smooth bistable, and the latch is built from
smooth bistables. Each differential quantity is one node voltage, and currents between blocks are carried
as voltages of 1 V per mA.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Module
     - Equations
     - Parameters and where they come from
   * - gibra_gm (gm.va)
     - each copy i = I_lim tanh(g G_m v / I_lim) through two real poles; in the slow range v is the
       input less (1 - r) times the input through a pole tau_pz
     - G_m, the copy ratios and poles from the copies' currents into the chain for a 100 mV pulse, I_lim
       from a dc sweep of cfd_gm into the channel's rest levels, r and tau_pz from the ratio of the
       undelayed copy in the slow range to that in the fast range, ac from 1 kHz to 10 MHz
   * - gibra_delay (delay.va)
     - five stages a side, tau0 di/dt = (i_in - i) sqrt(1 + i / I_b); cf = a P5(d) - u, with an output
       pole in the slow range
     - tau0 from the crossing of the chain's CF current for a 100 mV pulse with the outputs held, I_b
       from the shift of that crossing to a 370 mV pulse, a from a dc run
   * - gibra_blr (blr.va)
     - node C dv/dt = i_cf + I_c tanh(w / I_c) - v / R; dw/dt = -S tanh(G_int x_s / S), x_s the
       first-stage output through two sampling poles
     - R, C, G_int and the poles fitted to the node voltage that the chain's CF current gives when it is
       injected into the channel's nodes with every loop closed, started from ac readings of each node
       and restorer with its loop opened at the sense input; I_c and S from steps of the sensed input
       of cfd_blr; the held level of each range (the arming threshold) from the channel's operating
       point with dsel low and high
   * - gibra_cmp (cmp.va)
     - first stage x = a_1 V_l tanh(v / V_l) with one pole; four saturating stages
       y_k = V_s tanh(A y_(k-1) / V_s) with one pole each; a bistable with the trip level and hysteresis
     - a_1 and its pole from an ac run with the restorer's sense input as load; V_l from a dc sweep;
       trip levels from sweeps up and down; the output pole from the output's rise time, and A, V_s and
       the stage pole fitted to the delays on CF node waveforms of 100, 190 and 370 mV pulses in both
       ranges
   * - gibra_arm (arm.va)
     - primed state follows arming while zc is low; output set by zc when primed, cleared after disarm
       and the hold; two output poles
     - clock-to-output delay, arm-pin delay and hold from cfd_arm driven by both comparators

The model bench (`model` in signoff/cfd.toml, model/bench.py) characterises the cells through the
corner's models and the netlists that CI simulates, writes model_params.spice in its run folder, and
times the same LSO pulses (100, 190 and 370 mV, fast range) and BGO pulses (slow range) on the model
and on the transistor channel. Its figures zc_fast_ps and zc_slow_ps are the largest difference of the
output times, pulse by pulse; a pulse timed on one side only counts as its whole window. The model is
of the nominal circuit, without mismatch or noise, and its arming comparator shares the CF comparator's
decision stages, so it times the arming edge within about 0.4 ns (fast range) and 1.3 ns (slow range)
at tt, which moves no output while arming leads the zero crossing.

At tt the fitted chain has a stage time constant of 0.894 ns (fast) and 1.513 ns (slow) and a stage
bias of 0.204 and 0.170 mA a side, the summing node 3.14 kohm and 0.82 pF, the arming level -31.1 mV
(fast) and -16.5 mV (slow) at the first-stage output, the comparator's decision stages a gain of
13.3, a swing of 0.28 V and 0.84 ns each, with a 55 ps output edge, and the slow-range input network a
dc ratio of 0.137 and a pole of 41.8 ns (33.5 to 52.4 ns over the corners, 0.136 to 0.143). The
largest differences of output time between model and transistors over 100, 190 and 370 mV are 31.2 to
77.7 ps (fast range) and 25.1 to 64.6 ps (slow range) over the five corners (CI run of commit
01a9c3f). Each fit is held to a tolerance and its error printed by the model bench: the comparator
delays within 9.4 to 14.6 ps (30 ps allowed), the node waveforms within 3.4 % of their peak (5 %
allowed), the ac readings of each node and restorer within 2.8 % (10 % allowed) and the input
network's ratio within 0.2 % (10 % allowed). doc/model_perturbation.rst records how far the model rows
moved, in the CI run of ee80ebb before the input network, when the data of each group of block runs
was moved; it has not been made again. The model follows the tail of a
370 mV pulse less closely (plot above): its undershoot is smaller, so it is not a substitute for the
transistors in the pileup records.

The Poisson bench also times the record's four isolated LSO pulses (100, 150, 220 and 370 mV) on the
model at its 20 ps steps. Their spread, the model's own fast-range walk, is 102.1 ps at tt (CI run of
commit 01a9c3f) against 90.57 ps on the transistors, and a project row holds it to the specification's
150 ps, so that a slip in a cell that the characterisation carries into the model shows in a figure of
the model: the planted fault that draws the transconductor's degeneration resistor at half its length
gives 378.3 ps there.

Not covered
-----------

- Mismatch: the offset and the arming threshold under mismatch do not meet their rows (see the table).
  Walk over the 30 mismatch samples is recorded by `make walk-mismatch`, not in CI.
- Jitter is an estimate from .noise and the CF slope, because transient runs are noiseless.
- BGO trains are run periodic at 10 Mc/s, not as Poisson trains, and the pileup records predate the
  slow-range input network.
- Supply and substrate noise, electrostatic discharge and the layout of five of the six cells.
- Only the combinations of supply, temperature and passive corner named above are signed; six other
  combinations are checked by `make crossings`, outside CI.
- The model is of the nominal circuit: no mismatch, no noise, and no supply dependence beyond its
  characterisation corner.

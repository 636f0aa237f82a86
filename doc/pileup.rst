Pileup
======

At 10 Mc/s a pulse often arrives on the tail of an earlier one. The restorers cancel the tail and the
offset on the CF and arming paths, so a later pulse is timed from its own baseline as far as the
restorers have settled, and otherwise should be lost rather than timed late. Two benches measure this
on the transistors at tt (3.3 V, 27 C): pairs of pulses at set separations in each range, and a seeded
Poisson train in the fast range. The whole channel is simulated with cfd_delay extracted from its
layout (parallel fingers merged) and cfd_bias, cfd_gm, cfd_blr, cfd_cmp and cfd_arm as schematics with
the kit's wire loads. The figures characterise the channel and are not rows of the specification, so
the benches run from make targets outside CI.

Delay is measured from pulse onset to the rising edge of out, as in the walk benches, and the tables
below are written by the make targets from their own runs.

Pulse pairs
-----------

Each deck (benches/pileup_fast.sp with dsel low and LSO pulses, benches/pileup_slow.sp with dsel high
and BGO pulses) starts with an isolated 100 mV pulse at 300 ns. Eight pairs follow, each a 370 mV
pulse and a 100 mV pulse 30, 40, 60, 80, 100, 150, 200 or 300 ns later. From each 100 mV pulse to the
next 370 mV pulse there are 400 ns (LSO) or 1200 ns (BGO), about twice the time in which the largest
pulse settles within 1 % through either restorer (160 to 176 ns and 550 to 657 ns over the corners).
One more isolated 100 mV pulse follows the last pair after the same gap, and its shift shows what the
gap leaves of the earlier pairs. Onsets carry a seeded dither below 0.5 ns (stimuli pileup_fast.pwl
and pileup_slow.pwl, seeds 31 and 32).

For each pair the tables give the shift of the 100 mV pulse's delay against the first isolated pulse
of the same run (positive when later), the number of outputs from its onset to the next onset (a
shift is given only where there is exactly one), the CF offset and the arming peak. The CF offset is
the mean of cfp - cfn from 6 to 1 ns before the onset less the same mean before the isolated pulse.
The arming peak is the largest armp - armn in the 40 ns after the onset. The arming restorer holds
that signal at minus the threshold, so the pulse arms the channel only where the peak is positive.

Run by ``make pileup``, which calls
``signoff sim benches/sweeps/pileup.toml pileup_fast pileup_slow --corner tt --out build/pileup``
and then scripts/pileup_record.py to fill in the table and draw the plot.

.. begin pairs

Run: make pileup on commit 448ec68, at tt (3.3 V, 27 C). Simulated in 9 min (fast) and 11 min (slow) of one core each.

Fast range, LSO
~~~~~~~~~~~~~~~

Isolated 100 mV pulse: delay 16.800 ns, arming peak 38.6 mV. The last isolated pulse, one gap after the last pair, is shifted by -4.4 ps.

.. list-table::
   :header-rows: 1

   * - Separation (ns)
     - Shift (ps)
     - Outputs
     - CF offset (mV)
     - Arming peak (mV)
   * - 30
     - -
     - 0
     - +372.09
     - -9.8
   * - 40
     - -
     - 0
     - +33.90
     - -0.6
   * - 60
     - +2954.4
     - 1
     - -153.14
     - +16.4
   * - 80
     - +1524.7
     - 1
     - -50.95
     - +25.4
   * - 100
     - +972.1
     - 1
     - -26.31
     - +30.5
   * - 150
     - +290.0
     - 1
     - -7.66
     - +36.2
   * - 200
     - +78.7
     - 1
     - -2.19
     - +37.9
   * - 300
     - +1.0
     - 1
     - -0.18
     - +38.5

Slow range, BGO
~~~~~~~~~~~~~~~

Isolated 100 mV pulse: delay 24.065 ns, arming peak 24.8 mV. The last isolated pulse, one gap after the last pair, is shifted by +7.6 ps.

.. list-table::
   :header-rows: 1

   * - Separation (ns)
     - Shift (ps)
     - Outputs
     - CF offset (mV)
     - Arming peak (mV)
   * - 30
     - -
     - 0
     - +215.23
     - +57.2
   * - 40
     - -
     - 0
     - +294.54
     - +13.9
   * - 60
     - +1720.9
     - 1
     - +73.03
     - +13.2
   * - 80
     - +7231.7
     - 1
     - +26.53
     - +14.8
   * - 100
     - +10326.5
     - 1
     - -11.39
     - +15.9
   * - 150
     - +2727.8
     - 1
     - -60.87
     - +17.6
   * - 200
     - +1990.9
     - 1
     - -12.46
     - +18.8
   * - 300
     - +1181.6
     - 1
     - -8.55
     - +20.7


.. end pairs

.. image:: pileup_tt.png
   :alt: delay shift of a 100 mV pulse against the time since a 370 mV pulse, both ranges

Every 370 mV pulse gave exactly one output, and the last isolated pulse of each run shows that the
gaps leave less than 10 ps of the earlier pairs.

In the fast range the 100 mV pulse is lost at 30 and 40 ns. It rides on the arming undershoot of the
370 mV pulse, and its arming signal stays below zero, so the channel is never armed. From 60 ns on it
is timed late by the CF offset at its onset divided by the slope of its own crossing, about 30 to
38 ps per mV from 80 to 200 ns. The offset is what a first-order restorer of time constant tau
leaves of the 40 ns tail, -tau/(40 ns - tau) of the CF tail. The 79 ps at 200 ns agrees with the
overload deck run with a 370 mV pulse 200 ns ahead, which gave 81.5 ps (Design notes, section
Restorer, Recovery after an over-range pulse).

In the slow range the 300 ns BGO tail keeps the CF baseline moving over every separation. At 30 ns
the output of the 370 mV pulse is still high (the arming peak in that row is the large pulse's own),
and at 40 ns the CF signal does not cross zero while armed. From 60 to 300 ns the pulse is timed
1.2 to 10.3 ns late, the worst at 100 ns, where the CF crossing comes about 10 ns late but still
after arming, so the slow-rise-time reject passes it. Outputs this late make false coincidences,
and a BGO pulse needs more than 300 ns after a full-scale one to be timed within 1 ns.

The CF restorer runs with a time constant of about 10.9 ns in the channel against the 8 ns
+/- 25 % of its allocation, because the CF summing nodes carry 0.83 pF a side against 0.35 pF.
Bringing the loop back to 8 ns would cut the tail's undershoot from about 0.37 to 0.25 of the CF tail
in the fast range (0.038 to 0.027 in the slow range), and so every timed shift above by a quarter to
a third. This is an estimate from that ratio and has not been simulated.

Poisson train
-------------

benches/pileup_train.sp runs the fast range on a train of 180 LSO pulses at a Poisson rate of 10 Mc/s
from 1.45 us to 18.7 us, with amplitudes drawn uniformly from 100 to 370 mV (stimulus
pileup_train.pwl, seed 33, 19.1 us in all). Four isolated pulses of 100, 150, 220 and 370 mV, 300 ns
apart, lead the train and give the isolated delay, taken linear in amplitude between them. Each output
of the train is assigned to the pulse whose expected edge (onset plus isolated delay at its amplitude)
lies nearest. A pulse with no output is lost, and one whose output lies more than 200 ps from its
expected edge is mistimed. A pulse given two or more outputs keeps the nearest and the others count as
extra. The rms is taken over the pulses that are neither lost nor mistimed. The run folder keeps the
error of every pulse in pulses.csv.

Run by ``make pileup-train``, which calls
``signoff sim benches/sweeps/pileup.toml pileup_train --corner tt --out build/pileup_train``. A first
train of 280 pulses over 29.1 us, with dsel driven by an ideal source, stopped on a time step too
small at 15.06 us after 48 minutes. The deck now drives dsel through 1 kohm with the looser absolute
tolerances of the slow-range decks, and the stimulus drops sample points closer than 20 ps to the one
before, which overlapping pulses otherwise leave.

.. begin train

Run: make pileup-train on commit 627792a, at tt (3.3 V, 27 C). Simulated in 73 min of one core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Pulses in the train
     - 180
   * - Lost (no output)
     - 46 (25.6 %)
   * - Mistimed (more than 200 ps from the isolated delay)
     - 83 (46.1 %)
   * - RMS timing error of the rest
     - 100.0 ps
   * - Mean timing error of the rest
     - +65.1 ps
   * - Longest gap before a lost pulse
     - 88.4 ns
   * - Longest gap before a mistimed pulse
     - 322.4 ns
   * - Extra outputs
     - 0
   * - Outputs shorter than 5 ns
     - 0
   * - Isolated delay at 100, 150, 220 and 370 mV
     - 16.800, 16.779, 16.757, 16.709 ns

The same pulses by the time since the pulse before them:

.. list-table::
   :header-rows: 1

   * - Time since the pulse before (ns)
     - Pulses
     - Timed within 200 ps
     - Mistimed
     - Lost
   * - 0 to 20
     - 37
     - 2
     - 5
     - 30
   * - 20 to 50
     - 32
     - 0
     - 23
     - 9
   * - 50 to 100
     - 40
     - 0
     - 33
     - 7
   * - 100 to 200
     - 47
     - 27
     - 20
     - 0
   * - 200 and over
     - 24
     - 22
     - 2
     - 0

.. end train

The train agrees with the pairs. Of the 109 pulses that came within 100 ns of the one before, 2 were
timed within 200 ps, 61 were mistimed and 46 were lost, while 22 of the 24 pulses that came 200 ns or
more after the one before were timed. Of the 83 mistimed pulses 37 came more than 1 ns late, nearly
as many as were lost, and the pulses timed within 200 ps still sit 65 ps late on average. Pulses with no other pulse in the 300 ns before them lie within
1.2 ps of their isolated delay, which confirms the delays taken from the leading pulses, except one
whose two successors followed within 14 ns and moved its crossing by 1.46 ns. Beyond 20 ns, where
close pulses merge into one output, the losses and late outputs follow the pair results, so the
shorter restorer time constant named under the pairs would lower them too.

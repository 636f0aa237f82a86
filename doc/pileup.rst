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

.. end pairs

.. image:: pileup_tt.png
   :alt: delay shift of a 100 mV pulse against the time since a 370 mV pulse, both ranges

Poisson train
-------------

benches/pileup_train.sp runs the fast range on a train of 280 LSO pulses at a Poisson rate of 10 Mc/s
from 1.9 us to 28.7 us, with amplitudes drawn uniformly from 100 to 370 mV (stimulus
pileup_train.pwl, seed 33, 29.1 us in all). Four isolated pulses of 100, 150, 220 and 370 mV, 400 ns
apart, lead the train and give the isolated delay, taken linear in amplitude between them. Each output
of the train is assigned to the pulse whose expected edge (onset plus isolated delay at its amplitude)
lies nearest. A pulse with no output is lost, and one whose output lies more than 200 ps from its
expected edge is mistimed. A pulse given two or more outputs keeps the nearest and the others count as
extra. The rms is taken over the pulses that are neither lost nor mistimed. The run folder keeps the
error of every pulse in pulses.csv.

Run by ``make pileup-train``, which calls
``signoff sim benches/sweeps/pileup.toml pileup_train --corner tt --out build/pileup_train``.

.. begin train

.. end train

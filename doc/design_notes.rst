Design notes
============

Each entry is a failure met while the channel was designed, with its cause and the fix as built.
Figures are from the schematic at tt (3.3 V, 27 C) unless the entry says otherwise.

Zero-crossing comparator
------------------------

Delay dispersion set the walk
   The first assembled channel timed every pulse (walk_fast errors 0) but walked 339 ps in the fast
   range and 466 ps in the slow range. Probing the channel showed that the CF zero crossing itself walks
   16 ps (fast) and 5 ps (slow). The rest was the comparator, whose delay from the CF crossing to q fell
   from 2.18 ns at 100 mV to 1.86 ns at 370 mV. A replay of the channel's own CF waveforms into the
   comparator alone placed all of it in the last stage, where a 30 uA pair and a 20 uA load slewed a
   rail-to-rail node from its resting rail. The linear first stage added none. The comparator now has
   three resistor-loaded gain stages of about 5 after the first stage, so the final stage is switched
   within tens of picoseconds whatever the slope, and an 80 uA pair with three mirrors drives the
   rail-to-rail node. The replayed dispersion fell from 331 ps to 108 ps, and walk_fast reads 126.5 ps
   at tt and at most 139.2 ps over the corners.

Slow-range walk at ss_hot
   With the comparator above, walk_slow reads 211.4 ps at tt and 254.3 ps at ss_hot against 250 ps. The
   slow CF crossing is shallower, so the same comparator dispersion costs more. Three further changes
   were tried on the replayed fast-range waveforms and each was worse than the 108 ps of the kept design:

   - 80 uA tails with 9 kohm loads in the gain stages and a 160 uA final stage gave 196 ps, because
     the slower gain stages saturated on the negative CF lobe and recovered at a rate set by its depth.
   - A 120 uA final stage alone gave 138 ps. It is faster but passes through its linear range in a
     slope-dependent way sooner after the crossing.
   - 16/0.45 pairs with 8 kohm loads, for more gain ahead of the final stage, gave 204 ps, again from
     saturation and recovery of the slower gain stages.

   The gain stages must stay fast enough not to saturate, and the final stage must see a steeper
   input. The fix as built is in the next entry.

Dispersion in the output node
   A replay of the channel's ss_hot_bcs CF waveforms into the comparator alone, with every stage
   probed, placed 212 of 272 ps of fast-range walk between the zero crossing of the last pair and
   the threshold of y, while the earlier stages crossed within 15 ps of each other. y rests at vss and
   is charged by a current that grows with the input, so its delay follows the time that the last
   pair needs to steer its tail. A fourth gain stage, a 12/0.45 last pair and an output inverter
   with its threshold near 1 V cut this to about 70 ps in the replay.

Latched decision stage behind little gain
   Cross-coupled loads at 1.0 and 1.2 times the diode, behind two gain stages, walked 575 and 644 ps
   in the replay. The latch trips tens of millivolts from zero at its own input, and at 1.0 the node
   integrates at a rate set by the slope. The cross-coupled pair is kept at half the diode, which
   gives gain without hysteresis, and the arming instance latches only through hysb.

Slow gain stages
   Four stages with 80 uA tails and 9 kohm loads walked 163 ps in the replay against 148 ps, 68 ps of
   it in the third stage, because they saturated on the negative lobe and recovered slowly. The later
   stages run 115 uA into 6.5 kohm.

Operating point with a self-biased gm reference
   A beta multiplier feeding the gain stages left the channel operating point unsolved (transient
   op, timestep too small) at tt with a start-up trickle of 0.3 uA, and at ss_cold with 7 uA,
   although every block solved alone. The reference is now open-loop: a diode fed 10 uA from the
   ibias master against four units with 9.4 kohm of rppd in their source. It tracks the rppd loads
   less closely (walk_slow 158.1 ps at ss_hot_bcs against 132.9 ps with the closed loop) but always
   solves.

Arming hysteresis (open)
   With the cross-coupled pairs at 1.5 times the diode the channel operating point failed at tt. At
   a third of the gain-stage current, 1.9 mV of hysteresis moved the trip point by +1 mV and a
   34.5 mV pulse no longer armed. The arming instance runs at half current with its pairs at 1.25
   times the diode, which gives 0.25 mV of hysteresis against the few millivolts wanted.

Offset behind the first stage (open)
   Thirty mismatch samples of cfd_cmp alone gave 5.3 mV sigma at pp/pn with a 12/0.6 second
   pair, and the 8/0.45 pair kept in the cell is estimated worse. The kit's 7 mV um for hv NMOS needs
   about 100 um2 per device for 3 mV at 3 sigma, which would move the first-stage pole, so the
   offset has to be nulled by a loop that senses after the second stage.

Resting state of the output
   With a plain two-mirror output, q rested at mid-rail at zero input because the single-ended node
   could not swing below the tail of its pair. Three mirrors give a rail-to-rail node, and a 1 uA
   pull-down holds q low at rest. A 10 uA pull-down was tried first and moved the trip point to
   +1.27 mV, which alone is worth about 40 ps of fast-range walk.

First-stage gain
   A 20/0.45 pair with 2 kohm degeneration gave a gain of 1.58, because 1/gm with body effect is near
   1.3 kohm at 140 uA. The degeneration is now 1.3 kohm per side for a gain of 2.08. An asymmetric
   degeneration resistor left from an edit gave 190 mV of first-stage offset and was found from the
   replay.

Restorer
--------

OTA offset and noise (open)
   The OTA is degenerated for a linear range of about 1.2 V at its input, which leaves its Gm near
   11.8 uS a side, so a current error of 0.1 uA in any source that feeds its output moves the held
   baseline by 8.5 mV at pp/pn. Mismatch samples of the first OTA alone in a fixture that closes its
   loop (20 seeded samples at tt) gave 44.3 mV rms at pp/pn. A sensitivity run, each device's
   threshold moved by its own one-sigma mismatch in turn, put 20 mV on each of the four tail sinks,
   15 mV on each fold source, 8.7 mV on each side of the output mirror and 2.2 mV on each input
   device: the current sources, not the pairs, set the offset.

   One step was tried: each input pair on a single 40 uA tail with 42.5 kohm in each source, so that
   tail mismatch is common mode, and a larger output mirror. The offset fell from 29 to 22.6 mV rms
   (30 samples, tt), but the tail node was squeezed at 3.0 V and the loop crossover fell from 14 to
   11.7 MHz at ss_hot, which moves the restorer time constant outside 8 ns +/- 25 %. The change was
   not kept. The fold sources carry 57 uA against a Gm of 11.8 uS a side, so a fold mismatch of
   delta appears as delta x 4.8 V at the sensed node. A mirror-loaded difference stage, whose load
   carries only the pair current, lowers that ratio by about three and is the planned fix.

   A second attempt was built as a first cut and is not in the channel. The OTA has one sensing
   pair at 40 uA a side with its fold sources, tails and mirror degenerated by 0.3 to 0.45 V, a
   clamp that holds the integrator 0.55 V above its reference, and a slow nulling loop (1.4 us)
   whose output is parked while a pulse is present. With the first comparator and the schematic
   filter at tt it gave 15.4 mV at 3 sigma over the 30 samples (2.05 mV of it from the restorer),
   42.4 ps of jitter and phase margins of 59.7 deg or more at every corner. It draws 116 uA more
   per instance, which took the supply current to 5.12 mA, walk_slow stopped on a time step too
   small at tt, and with the present comparator the channel's operating point did not solve.
   What remains of the offset is the comparator's second stage, which a loop in the restorer can
   only null through two more ports carrying the comparator's last linear outputs.

   Third attempt, built and in the channel: the same topology and Gm with each current source made to
   follow an rppd resistor. The fold sources run on their own bias with 0.35 V across 6.5 kohm (2 by
   50 um) and 48/0.9 devices; the tails on their own bias with 0.25 V across 12.5 kohm and 8/4
   devices; the output mirror with 0.2 V across 11.7 kohm and 8/1 devices. A 16/2 mirror with the
   same degeneration gave 7.3 mV rms in the fixture but put its gate pole near 48 MHz, which took the
   CF loop's phase margin to 46 deg at ff_cold. The 8/1 mirror at 0.3 V gave 12 mV rms in the fixture
   but lost gain at the cold wcs corners (see Corners outside the signed set); at 0.2 V it gives 14
   mV rms in the fixture. At rest in the fixture every source, mirror device and cascode keeps at
   least 93 mV of V_DS above V_DSsat at tt, ss (3.0 V, 85 C and 0 C, wcs), ss with bcs and ff, the
   least on the fold sources at ss and 0 C. In the channel at tt over the 30 offset samples the
   offset fell from 71 to 19.9 mV at 3 sigma (sigma 6.5 mV, every sample solved), the jitter estimate
   from 67.1 to 56.8 ps (1994 uV rms at pp/pn, 42 % of it from the CF restorer), at 16.5 uA more per
   instance (4.97 mA at 10 Mc/s). The CF loop's phase margin is 55.95 deg or more at the five signed
   corners and the six of `make crossings`, against 51.86 deg before. walk_fast at tt rose from 75 to
   91.3 ps: the CF crossing itself walks 18.5 ps against 15.6 ps before and the comparator's delay
   from the crossing 68.8 against 67.3 ps (read from the cf and zc columns of the walk runs); a
   larger integrator that brought the crossover back down did not change it (87.5 ps), and the cause
   is not found yet. The rest of the offset is the comparator's second stage: its post-first-stage
   offset alone, in 30 samples of cfd_cmp by itself, is 8.1 mV rms at pp/pn (3.9 mV at the comparator
   input). Three attempts are now recorded on the offset row; what is left needs a nulling loop that
   senses after the comparator's second stage. The figures in this paragraph come from single-bench
   runs (signoff sim) of the schematic with the extracted filter, on commit 76bbc38 or the working
   copy before it; the README gives those of the CI run.

Offset nulls (built, taken back out)
   Commit 1a1e161 built a gated null loop on each restorer: it senses ea - eb of its comparator,
   integrates on a held cap_cmim and corrects through the OTA's fold nodes, the CF path whenever the
   channel is quiet and the arming path at zero threshold in a window, after which the threshold comes
   back; c1c63ea records it. Its CI run on a fresh clone, stopped in its faults stage about 100 minutes
   after it began (the spec stage alone took about 98), met the offset (1.02 mV at 3 sigma over the 30
   samples), both arming threshold rows under mismatch (-4.6 to 3.7 % fast, -7.3 to 5.8 % slow),
   start-up (1.27 to 1.87 us with the test pulse at the 2 us limit), supply current (4.99 mA),
   arm_window at the five corners and every transistor row that is not in signoff/pending;
   overload_recovery stayed open (159.6 ps at tt) and the jitter estimate fell to 51.7 ps. The model
   rows missed: model_fast 102.8 ps at ss_cold and 107.8 ps at ss_hot, model_slow 105.9 ps at
   ss_hot_bcs, against 100 ps, with the model about 60 ps late on every pulse. About half of it is the
   comparator's first stage: filtering the transistors' own CF node by the model's fitted one-pole
   first stage (gain 2.09, 1.15 ns at tt) puts the pp/pn crossing 27 to 32 ps after the transistors'
   (model bench data of a signoff sim at tt of the nulled channel, on an earlier working copy of the
   nulls, with 5.0 pF of hold and 1 Tohm shunts). The stage's ac run (CI run of 1a1e161, tt) shows why:
   tan(lag) / omega is 1.15 ns below 50 MHz and falls to 0.56 ns at 560 MHz, where the gain is 0.59
   against the one pole's 0.50, a phase lead that a pole near 1.25 ns with a zero near 0.1 ns roughly
   follows (50 deg against 49 at 200 MHz, 58 against 63 at 560 MHz), which the model lacks; whether the
   nulled comparator's 20/1 second pair, which loads the stage more than the 8/0.45 pair of main,
   brings the lead is not checked. The rest lies in the decision stages and the latch and is not traced
   (the notes of c1c63ea, Model against the nulled channel, give what was ruled out; its commit message
   and that of 412c69c put the CI run at about 85 minutes, which was an underestimate). A row once met
   may not be missed, so main keeps the channel without the nulls, and the offset and threshold rows
   stay in signoff/pending, until the model follows the nulls and CI time is paid for. The drift of the
   held correction, 2.5 to 3.1 mV a minute at the comparator input at 85 C from the switch's junction
   (make hold-leak on c1c63ea), is also open there.

Common-mode current into vref
   The first restorer drove 12 uA a side of common-mode current into the loads, because unequal finger
   widths and V_DS separated the PMOS returns from the correction sinks. All sources now use 4 um
   fingers and the replica sink is cascoded. The residual is about 1 uA a side.

Cascode bias at 3.0 V
   With the replica cascode gated from vcp the replica sink went into triode at ss_hot and the returns
   fell 7 uA below the sinks. The cascode is now gated from vcn.

Slewing on large pulses
   Undegenerated OTA pairs (80 uS) slewed on the largest arming pulse and made the restored peak 22 %
   high. The pairs were degenerated and the integrating capacitor reduced to 0.36 pF, which is the
   origin of the low Gm above.

Recovery after an over-range pulse (open)
   The overload bench times a 100 mV LSO pulse 200 ns after one of 740 mV. With the degenerated OTA
   it reads 160.4 ps at tt and 215.9 ps at ss_hot against 100 ps (161.3 and 216.4 ps with 0.3 V on
   its mirror). The same deck at tt, with 0.3 V on the mirror and the large pulse at 370 and 185 mV,
   gave 81.5 and 38.9 ps, and CF baseline shifts of -2.20 and -1.10 mV
   against -4.16 mV at 740 mV: the error is linear in the large pulse, so the restorer does not wind
   up, and after the over-range pulse the baselines return as after an in-range one, scaled. What
   is left is the linear response of a first-order restorer of time constant tau to the 40 ns tail,
   -tau/(40 ns - tau) of the CF tail, which is about 1.4 times the input tail. At the planned 8 ns
   that is about 2.4 mV 200 ns after 740 mV, near the 100 ps limit.
   The loop is slower in the channel than planned. In the block fixture (make block CELL=cfd_blr) the
   CF restorer crosses over at 18.2 MHz with 68.5 deg and a time constant of 8.1 ns; in the channel
   (restorer_loop at tt) at 14.6 MHz with 56.5 deg, so tau is about 10.9 ns (13.2 ns at ss_hot,
   12.1 MHz).
   An AC run with both integrators held put the CF summing nodes at 0.83 pF a side (the delay
   filter's 480 um stage-five sinks and 520 um PMOS sources) against about 0.35 pF planned, a pole
   near 53 MHz, which costs 15 deg at the 14.6 MHz crossover. The loop gain of the channel has lost
   18 deg of phase at 5 MHz and 37 deg at its crossover against 100 kHz, more than the node accounts
   for, and the rest is not located yet. Three attempts are recorded: the one-pair OTA with its
   clamp (128 ps at tt, not in the channel), the degenerated OTA now built (above), and the same,
   with 0.3 V on its mirror, with a 0.69 times smaller integrator, which gave 108 ps at tt, 91.5 ps
   at ff_cold and 144.4 ps at ss_hot with the CF phase margin down to
   51.6 deg at ff_cold, 52.4 at tt and 54.4 at ss_hot. That change was not kept: it does not meet
   the row at tt or ss_hot and takes most of the phase margin. Meeting the row needs less
   capacitance on the CF summing nodes, so that the loop reaches 8 ns with margin at every corner.
   These are single-bench runs (signoff sim) of the schematic with the extracted filter.

Settling of the largest pulse
   `make settle` reads the walk runs of `make check` and gives, for the largest pulse through each
   restorer, the lobes beyond 1 % of its largest excursion and the time to settle inside that band.
   A restorer that rings shows more lobes than the pulse shape gives: two for the arming path
   (the pulse and its undershoot) and three for the CF path (the first negative lobe, the main lobe
   and the undershoot of the tail). On the CI run of 16a0622 every corner gives three CF lobes and
   two arming lobes for the 370 mV pulse in both ranges: no restorer rings. The pulse settles within
   1 % in 160 to 176 ns (LSO) and 550 to 657 ns (BGO); the CF undershoot of the tail is 33 to 39 %
   of the peak in the fast range and 11 to 33 % in the slow range, the arming one 24 to 25 % and 7
   to 8 %.

Delay filter
------------

Headroom of the stack
   Five stages sized for the planned 2 pF per node (about 23/0.45 at V_DSsat 0.28 V) do not fit the
   1.9 V below the CF node. The stages are 120/0.45 with V_DSsat 0.18 V, and because the pole is set by
   gm + gmb each node needs 4.3 pF of cap_cmim.

Return mismatch
   The ib copy that sets the PMOS returns ran at V_DS 2.2 V while the sinks ran at 0.42 V, and the
   returns came out 7 % strong (52 uA a side into the CF loads). The mirrors use L = 2 um and the copy
   is cascoded by a stage-1 replica. The residual is 0.4 uA a side.

Stage headroom at ss_hot
   At ss_hot the channel holds the CF nodes at 2.13 V, and a 370 mV pulse moves one of them 0.36 V
   down while its chain carries 575 uA. The 120/0.45 stages needed 0.22 V of V_DSsat there and the
   8/2 sink units 0.24 V, and g5 left its PMOS source 0.14 V, so stage five went 139 mV into triode.
   The stages are now 480/0.45, the sinks 32/1 units in weak inversion and the returns 13/1, and the
   gate levels step by about 0.30 V from 0.31 V. Every stacked device keeps at least 103 mV over the
   pulse at every corner on the extracted filter (stack_margin row of the delay filter's own
   sign-off).

Level tracking over corners
   The triode level resistors grow with temperature faster than V_DSsat does. With stage five set
   by ss_hot, the inner stages keep only about 105 mV at ff_cold and ss_cold while stage five has
   0.4 V to spare. A level generator whose step follows V_DSsat would give the cold corners more
   room.

Start-up of the gate levels
   With the 480/0.45 stages, one 6.5/1 source of 5 uA charged each gate level and its decoupling cap,
   and g5 reached its level only about 1.8 us after power-up at ss_hot. Until then the chain held
   the CF nodes low, which pulled vref down through the loads to 0.25 V, and the test pulse of the
   start-up bench came 1.5 ns late (no settle_us). The level sources, replicas and triode devices are
   now three units each, so every level charges at 15 uA with the same voltages, and start-up takes
   1.49 us at ss_hot (extracted).

Links from the undelayed copy
   A subcircuit can't carry un and cfp as one net while both are its ports, so the 13-ohm rppd links
   XRL1 and XRL2 are still drawn. They go once cfd_delay loses up and un and the channel joins the
   transconductor's outputs to cfp and cfn.

Finger width of mirror units
   Sinks drawn as 64 um fingers from a 32 um master came out 7 % weak in the extraction. The returns
   then put 26 uA into the loads and the delay grew 7 %. Mirror units keep their master's finger
   width, and only the stages and switches use long fingers.

Size of the extracted netlist
   Magic extracts each finger as a device, and 622 of them made walk_fast at tt cost 11.9 CPU
   minutes against 3.4 for the schematic. Longer stage fingers brought the filter to 442 devices and
   8.6 minutes. The channel benches now simulate the extraction with the equal fingers of each
   device merged into one device of as many fingers (scripts/merge_parallel.py), which keeps every
   wiring capacitance. walk_fast at tt then reads 117.2 ps against 117.0 ps unmerged and takes 4.7
   CPU minutes. A first merge into single fingers of the summed width gave 239 ps and a 2 ns longer
   delay, because a 1.28 mm finger lies far outside the model's width range.

Gate contacts of the Magic generator
   The hv MOS generator leaves each gate contact's metal2 below the 0.144 um2 minimum (M2.d), so the
   script enlarges both contacts of every finger. Setting botc 0 instead raised pSD spacing
   violations.

PMOS well ties
   A stub drawn with its ends reversed stopped 0.07 um short of the n-tap ring, and every PMOS well
   floated in LVS. The stub now overlaps the ring contact.

Bias and threshold
------------------

Threshold set from the planned arming gain
   The threshold resistors were first sized for a restored arming gain of 0.66 (fast). The channel
   measures 0.565 (fast) and 0.354 (slow), so a 34.5 mV pulse did not arm (threshold_fast errors 1).
   The resistors are now 546 ohm each, from the measured gains and the first-stage gain of 1.97, which
   gives 30 mV in the fast range and 29 mV in the slow range at ithr = 30 uA.

Fast-range threshold window at ss_hot_bcs
   With the degenerated restorer OTA the 34.5 mV LSO pulse did not arm at ss_hot_bcs (threshold_fast
   errors 1 in the CI run of 4685121): the new loop pulls the arming node down 0.43 mV more during the
   rise, and the restored peak crossed the held threshold by 1.58 mV for 4.8 ns at the summing node,
   too little for the arming comparator there. The fast-range window was lopsided, 1.9 to 3.0 mV
   below the trip point for 25.5 mV and 1.6 to 3.4 mV above it for 34.5 mV over the five corners.
   The two fast-range units of the threshold source are now 0.9 of a unit, which puts the fast
   threshold 4 % lower and leaves the slow range alone. Margins at the summing node after the change
   (single runs of threshold_fast and threshold_slow at the five corners): fast range 1.23 mV or more
   below for 25.5 mV (least at ss_cold) and 2.20 mV or more above for 34.5 mV (least at ss_hot_bcs);
   slow range 0.41 mV or more below (ss_cold) and 1.30 mV or more above (ff_cold), as before. A 1.2
   times larger restorer integrator also mended the fast range but armed the slow range at ss_cold
   on 25.5 mV, and 1.1 times left 0.05 mV there, so the integrator was not changed. The slow-range
   window is narrow and follows the restorer's droop over the corners. The units were set again for
   the slow-range input network (BGO trains at 10 Mc/s, below).

Mirror units
   Threshold units of 1/1 beside a 5/1 master gave 43 uA for 30 uA because of the narrow-width effect,
   and the PMOS outputs gave 11 uA for 10 uA through channel-length modulation. Every mirror now uses
   identical units, with L = 2 um on the PMOS outputs, except the threshold outputs, whose widths
   (0.815 and 1.08 of a unit) were set on threshold scans at the five corners.

Supply current
   The first assembly drew 5.02 mA at its operating point against the 5 mA limit, mostly because each
   comparator first stage needs about 0.5 mA to hold pp/pn at vdd - 0.73 V with a 0.7 ns pole. The
   transconductor pair was taken from 160 to 140 uA a side (copies scaled with it) and the vref follower
   from 80 to 40 uA. The rate bench now reads 4.78 mA at tt, switching included.

Restorer port list
   The loads of each restorer return to vref, which the restorer port list of the plan did not carry.
   cfd_blr has vref as its fourth port.

Departures from the plan's numbers
   Each comparator draws 0.85 mA against 0.28 mA in the cell table, because its first stage needs
   about 0.5 mA to hold pp/pn at vdd - 0.73 V with a fast pole and the gain stages need 0.36 mA to stay
   out of saturation. The transconductor copies are PMOS mirror outputs with NMOS returns rather than
   NMOS copies with PMOS returns, which saves a mirror in the signal path. The delay filter carries
   4.3 pF per node instead of about 2 pF (see Headroom of the stack). The total current is 4.78 mA
   against the 5 mA limit and the 3.2 mA target. None of these changes a block, a signal path or a
   loop, but the budgets of the plan no longer hold as written and need the same review before the
   plan is revised.

Corners and mismatch
--------------------

Corners outside the signed set
   `make crossings` runs the restorer loop, overload and fast-range threshold benches at six
   combinations that the specification's ranges allow and the five signed corners leave out: ss at
   3.6 V and 0 C with wcs passives, ff at 3.0 V and 85 C with bcs passives, and tt at 3.3 V with bcs
   and with wcs passives at 85 C and at 0 C.
   On commit 5693b36 (the first restorer OTA) the operating point of the threshold and overload
   decks failed at ss at 3.6 V and 0 C; the CF phase margin was 54.6 to 60.9 deg, the arming one
   68.2 to 71.2 deg, the threshold bench gave no error at the other five, and overload_recovery read
   150 to 202 ps, as at the signed corners. The node shunt of the benches cured the operating point.
   On commit 2336f68 (the degenerated OTA with 0.3 V on its mirror) every deck solved, threshold and
   overload function gave no error at any of the six, but the CF phase margin fell to 49.55 deg at
   tt with wcs passives at 0 C and 50.18 deg at ss at 3.6 V and 0 C: with the larger resistors of
   the cold wcs corners the mirror's 0.3 V left its devices little drain voltage, and its gain and
   pole fell. The mirror now has 0.2 V. On commit 76bbc38 `make crossings` gave, at the six
   combinations: CF phase margin 56.0 to 59.9 deg (crossover 12.3 to 17.1 MHz), arming margin 72.8
   to 73.7 deg, no threshold error and no overload function error at any of them, and
   overload_recovery 136 to 201.5 ps (the open row, for the cause in Recovery after an over-range
   pulse); the crossover at tt with wcs passives at 0 C rose from 12.0 to 15.7 MHz.

Mismatch draws after the redrawn schematics
   The six leaf schematics were redrawn with wires; each writes the same devices with the same nets
   (sorted netlists compared cell by cell), but in another order. The fixed seeds of the offset row
   then draw another set of 30 samples, and the CI run of 0b1ea6f gives 24.3 mV at 3 sigma (sigma
   7.5 mV) against 19.9 mV (6.5 mV) before, and the arming threshold under mismatch moves by up to
   114 % and 183 % (7 and 6 of 30 within 15 %) against 138 % and 220 %. The nominal rows moved by at
   most 0.1 ps (walk_fast 91.19 to 91.15 ps at tt). The walk-mismatch record below was made on the old
   draws.

Walk over the mismatch samples (open)
   `make walk-mismatch` on commit 76bbc38, before the fast-range threshold was lowered by 4 %, ran
   walk_fast and walk_slow at the 30 offset samples (record: Walk over the mismatch samples, in
   doc/). The nominal walk is 91.3 and 86.9 ps. In the
   fast range 18 of the 26 samples with a figure walk more than 150 ps, the worst 590 ps (sample 13);
   in the slow range 17 of 22 walk more than 250 ps, the worst 1053 ps (sample 13). An offset of
   V_os at the comparator moves the crossing by V_os over the CF slope, which is 17.7 uV/ps at
   100 mV and 63 uV/ps at 370 mV in the fast range, so each mV of offset adds about 41 ps of walk,
   and the 6.5 mV rms of the offset row gives walk of a few hundred ps.
   Four fast-range and eight slow-range samples miss outputs or give extra ones. In fast-range
   sample 10 the arming comparator sits tripped at rest (its offset is larger than the threshold),
   so the latch is armed before the pulse and fires on the CF tail about 100 ns late. Both failures
   follow from the offset and threshold mismatch rows and close with them.

Pileup
------

Late outputs on the tail of a large pulse (open)
   The pileup record (make pileup and make pileup-train at tt) times a 100 mV LSO pulse +972 ps late
   100 ns after a 370 mV one and +79 ps at 200 ns, and in a 10 Mc/s Poisson train 46 % of the pulses
   more than 200 ps late and 26 % lost; BGO pulses are 1.2 to 10.3 ns late from 60 to 300 ns. The
   shift in the fast range is the CF offset at the pulse's onset over its crossing slope, and the
   offset is what the CF restorer leaves of the 40 ns tail. The restorer settles with about 10.9 ns
   against its 8 ns allocation because the summing nodes carry 0.83 pF a side against 0.35 pF. The
   step that needs no more current is to take capacitance off those nodes: the delay filter's
   stage-five transistors and PMOS returns, 480 um and 520 um wide with their drains on the node, can
   be cascoded by small devices so that the wide drains leave the node, and the returns can be made
   narrower and longer at the same current. From
   the tail ratio, 8 ns would cut the shifts by a quarter to a third (estimate, not simulated). A
   pulse timed nanoseconds late is worse than a lost one, so a slow-range guard that disarms while
   the CF baseline is far from rest is the second step.

BGO trains at 10 Mc/s
   A periodic 10 Mc/s train of BGO pulses in the slow range lost 16 of 20 outputs at 185 mV and 18 of
   20 at 370 mV, and the 100 mV train was timed up to 5.46 ns late (rate_bgo at tt, signoff sim on the
   circuit before the change). The input is dc coupled, so the 300 ns tails pile up to about 2.9 times
   the peak before each pulse. The CF filter passes dc as 2 D(0) - 1 = 1 times the undelayed copy, so
   the CF restorer had to carry the whole pile-up and its integrator ran to its rail, and at 370 mV
   the transconductor left its linear range as well. cfd_gm now has a pole-zero network in front of
   its pair: 32.5 kohm and 9.2 pF from each pin to its gate put a zero on the 300 ns decay, and in the
   slow range a 5 kohm rppd from the inp gate to inn, through a CMOS switch on dsel, gives a dc gain
   of 0.137 and a pole of about 41 ns. The pile-up at the gates falls to about 0.45 times the peak on
   average, and the restorers carry at 370 mV what they carried at about 50 mV before. The first
   drawing returned each gate through 5 kohm to a shared midpoint with an NMOS switch between the
   halves; review showed that the midpoint rises with half the piled-up input on inp, to about 2.3 V,
   where the switch loses its drive at 3.0 V and the gate common mode rises by 0.6 V. The resistor now
   returns to inn, which sits at the source's common mode. The network lowers the restored BGO arming
   peak by about 15 %, and by about 5 % more with the kit's best-case passives, whose smaller R C
   shortens the pole. The threshold units were first scaled by 0.9, which left the 34.5 mV pulse
   unarmed at ff_cold and ss_hot_bcs (arming at 36 and 37 mV on a 1 mV scan), and were then centred
   on the scan of each range at the five corners: 2.45 units in the slow range and 4.6 in the fast
   range, where the network's capacitive divider costs 2 % of the gain. The scans then put the slow
   threshold between 27 and 33 mV and the fast one between 28 and 33 mV over the five corners, at
   least 1.5 mV inside the 25.5 to 34.5 mV window. The offset bench's slow-range sweep of +/-100 mV
   moved the gates by only +/-13.7 mV through the network, so 10 of its 30 samples never tripped the
   arming comparator (CI run of 08971a0); it now sweeps +/-730 mV. With the change the three trains
   are timed at tt (CI run of 01a9c3f) and at the four other signed corners and the six crossings
   (make rate-bgo-corners), 0.4 to 1.1 ns late against their first pulse, and walk_slow reads 69.7 to
   149.2 ps over the corners against 83.9 to 159.3 ps before. Of the open rows, overload_recovery
   moved from 160.5 to 163.7 ps at tt and jitter_fast from 56.8 to 57.6 ps, by the 2 % of gain; the
   offset (24.2 to 20.6 mV at 3 sigma) and the threshold under mismatch (114 to 131.6 % fast, 183 to
   247.9 % slow) are of other draws, because the added devices change what each seed draws.

Model
-----

Restorer from its loop pieces
   The first characterisation took the restorer from small-signal pieces measured with both loops
   opened at the sense input: node impedance, the first stage and the restorer's transadmittance.
   Their product came out about 30 % above the loop gain of the restorer_loop bench between 5 and
   25 MHz, and the model's CF node crossed 160 ps late on a 100 mV LSO pulse. A rational fit to the
   closed-loop node impedance from an AC run matched that impedance within 11 % but moved the crossing
   to 370 ps early. The node and its restorer are now fitted in the time domain: the chain's measured
   CF current of a 100 mV pulse is injected into the channel's summing nodes with every loop closed,
   and R, C, the integrator gain and the sampling pole are fitted to the node voltage with the
   crossing weighted apart (node deck of model/characterise.py, 1.8 % of the peak at tt).

Loop pieces read in AC
   The node and restorer parameters were then taken from runs that isolate them: the channel with
   both restorer loops closed at dc and opened for ac at the sense inputs (a 1 kH choke from each
   first-stage output, the sense input held by 1 F), giving the node impedance with every load in
   place and the correction current per volt of sense input. At ff_cold the CF node reads 3.17 kohm
   a side with 0.77 pF, and 95 fF behind 12.3 kohm (212 fF behind 7.0 kohm in the slow range),
   within 3 % from 1 to 500 MHz; the restorer reads 22.6 mA per V and us with two poles of 0.47 ns,
   within 5 % from 2 to 100 MHz. A model built from these readings alone, with the node's second
   branch added to the restorer module, put the CF node's crossing 20 to 55 ps (fast) and 51 to
   89 ps (slow) ahead of the channel's, against +3 to -43 ps with the time-domain fit, and
   model_slow out of its limit. The time-domain fit stays, now started from the ac readings
   (total capacitance, integrator gain and sampling pole), and the model bench prints the ac
   readings beside the fitted values. The gap lies in the large-signal node and restorer, which the
   ac runs do not see.

First-stage pole without its load
   With the sense input of the restorer opened, the comparator's first stage showed a 0.31 ns pole,
   and the model's x crossed 0.4 ns after the node against 0.72 ns in the channel. The restorer's
   sampling network loads that stage. The pole is now measured in the comparator deck with a
   cfd_blr on each first-stage output, 0.82 ns at tt.

Comparator delay law
   A linear chain with one tanh gave the same delay for every overdrive, while the circuit's stages
   saturate on the negative lobe and recover. The decision is four saturating stages and a
   regenerative bistable. It was first fitted to five synthetic edges (a flat negative lobe 15 to
   157 mV deep, then a ramp of 3 to 65 mV/ns), with all four of its parameters free. Along the
   valley in which gain and swing trade off, a relative change of 1e-9 in the edge data moved the
   stage gain from 6.25 to 6.95 at ff_cold, and the fit was accepted at any error (94.8 ps at
   ss_hot_bcs in one CI run). Held to the same law, the synthetic edges and the real CF waveforms
   could not be fitted together better than 47 ps at ss_cold. The stages are now fitted to the
   comparator's response to the CF node waveforms of the node decks, scaled to 100, 190 and 370 mV
   in both ranges, with gain, swing and time constant bounded to what a circuit stage can have,
   four fixed starting points and the best end kept. A fit worse than 30 ps stops the bench. The
   fits came within 10.6 to 13.0 ps at the five corners (CI run of commit ee80ebb).

Comparator output edge
   With the output time constant free, the fit put it at 0.44 to 0.88 ns, while the circuit's
   output rises in 106 ps (10 to 90 %) at every edge. The model's latch starts to set when its clock
   input passes about 0.45 of its swing, so a slow model edge set it early, and the model's output
   left 85 ps ahead of the circuit's at ff_cold (clock to output 540 ps against 625 ps). The output
   time constant is now measured from the 10 to 90 % rise of the comparator output on the same
   waveforms (48 ps at ff_cold), and only the decision stages are fitted.

Output time moved with the time step
   The model's decision is a near step (a tanh 0.2 mV wide), and the model channel decks ran with
   the transistor decks' largest steps (100 ps fast, 200 ps slow). The output time then followed the
   step history. At ff_cold, refitting the comparator on its saved block data moved by a relative
   1e-9 gave model_slow from 64 to 155 ps over five draws, which is the 73.7 and 149.1 ps that two
   machines printed for the same circuit. The largest step of the model decks is now 20 ps, and the
   same five draws give 66 to 76 ps. Both the characterisation and the model bench also hold the
   linear algebra to one thread, so that its sums are made in one order.

Shorter model trains
   To save CI time the model bench's trains were cut to pulses 150 ns (LSO) and 420 ns (BGO) apart.
   The pulses then start on the restorers' recovery from the one before, which the model follows less
   well than an isolated pulse: model_slow rose to 113.5 ps at ss_hot and 96.6 ps at ss_hot_bcs
   (signoff sim of the model bench at the five corners, working tree of this change). The trains keep
   180 and 600 ns.

Sensitivity of the model rows
   `make perturb` on the model runs of the CI run of ee80ebb moved the data of each group of block runs
   by a relative 1e-9 and 1e-4 and fitted the model again (doc/model_perturbation.rst). At 1e-9 no
   row moved by 0.05 ps at any corner. At 1e-4 the rows moved by 1.2 ps or less, except at ss_hot,
   where moving the comparator's ac and trip-point data moved model_slow by -12.1 ps and moving its
   node-waveform data by -4.6 ps, and at ss_hot_bcs by +4.1 ps. Those moves come from the decision
   stages' fit, which is refitted when its trip level moves. The record's last column ranks
   parameters by relative move, so it names the trip levels and the hysteresis, which sit within
   nanovolts of zero, although their absolute moves are of nanovolts.

Transconductor pole
   One pole put the copies' leading edge 8 % ahead of the circuit's, and the chain's crossing 89 ps
   early. The copies now carry two poles (1.86 and 0.21 ns at tt).

Ammeters behind the chain's output capacitance
   Currents measured in the channel between cfd_delay and the summing node leave out the current into
   the delay cell's own output capacitance, so a chain fitted to them and a node fitted to them did
   not compose (CF crossing 714 ps early). The chain is fitted with its outputs held at the rest
   level, where that capacitance carries no current, and the node sees the whole capacitance.

Slow range loads the CF node
   The node deck first ran with dsel low for both pulse shapes. With dsel high the CF node crosses
   177 ps later for the same injected current, because the chain's switched capacitance behind its
   last stage loads the node. The node deck now runs each shape in its own range, and the model
   carries the difference as an output pole of the chain in the slow range (0.14 ns at tt).

Large pulses in the slow range
   In the slow range the chain's crossing moves by -124 ps from 100 to 370 mV with the outputs held,
   while a linear chain on the same measured drive moves by -362 ps. The stage bias of the
   square-law stage model is fitted to the shift, 0.17 mA a side at tt against about 0.2 mA a side
   of bias, so the model's chain is strongly nonlinear there; the fit search was widened down to a
   fifth of the signal peak to find it. The fast range needs 0.20 mA.

Stage bias fitted in the channel
   For a while each range's stage bias was refitted so that the model put a lone 370 mV pulse's CF
   crossing where the channel does, on top of the fit with the outputs held. That refit made up for
   the leaking integrator bound (below): with the bound fixed it drove the slow-range stage bias to a
   third of its held value, and the model bench then timed the 190 and 370 mV BGO pulses 300 to 800 ps
   late (120 to 807 ps at the five corners, signoff sim on 78fdc49). Without the refit, the stage bias
   from the held outputs alone times both ranges within 100 ps at every corner, and the
   characterisation runs two channel decks fewer.

Planted fault for the model
   Two slips in cfd_cmp were tried as the fault that a model row must catch, each on `signoff sim ...
   model --corner tt` in a patched copy: the regenerative stage's input pair at 1.2 um for 12 um, and
   the output stage's pull-down at 4.5 um long for 0.45 um. The characterisation carried both into
   the model, which then matched the transistors within 39 and 41 ps (first) and 32 and 66 ps
   (second), so neither can serve. Slips that the model does not follow starve the arming comparator
   (MPB4 of cfd_bias): at a fifth of its current it armed 5.6 to 7.4 ns late at tt and every pulse was
   still timed, and the latch deck, then armed only 3 ns ahead, stopped the characterisation (it now
   arms 24 ns ahead); at about a sixth (12 um long for 2 um) the transistors dropped every fast-range
   pulse, but the comparator deck's dc sweep no longer converged, which would leave the row without a
   figure rather than failing it. RTP of cfd_bias drawn 0.5 um wide instead of 2 um (its width
   copied from RV) raises the arming threshold about 2.5 times in both ranges. It failed model_slow by
   a whole pulse window at tt, ff_cold and ss_hot_bcs, but only because the model took the threshold
   of the fast range for both ranges (next entry); with each range's threshold the model followed it
   (50.5 and 50.6 ps at tt). model_fast and model_slow compare the model with the transistors, so a
   slip that the characterisation carries faithfully leaves them met, and a fault on either reruns the
   model bench at every corner after the spec stage, on two cores (about 28 minutes).

   The fault now moves a figure of the model itself. The Poisson bench also runs the record's four
   isolated LSO pulses (100, 150, 220 and 370 mV) on the model at its 20 ps steps and prints their
   walk, the model's own fast-range walk at tt, which the project's row model_walk_fast holds to the
   specification's 150 ps: 98.8 ps (signoff sim of model_poisson at tt on the working tree; the same
   pulses inside the 200 ps record gave 127.8 ps, the step history of the near-step decision, see
   Output time moved with the time step). The planted slip draws the transconductor's degeneration
   resistor at half its length (tests/faults/degeneration_half_length.patch). On the transistors at
   tt the CF peak of a 100 mV LSO pulse rises from 134 to 205 mV and the fast-range walk from 91 to
   244 ps (signoff sim of walk_fast on a patched copy); the characterisation carries the change into
   the model, whose walk rises to 385 ps (model_poisson on the same copy), so model_walk_fast fails. Of three
   slips tried this way the arming threshold resistor above gave 208 ps and a quarter of the
   comparator's first-stage tail (M3 of cfd_cmp at m = 7) 111 ps, both read on the 200 ps record
   (127.8 ps without a slip). The fault's rerun is the Poisson bench at tt alone.

Arming threshold of one range
   The model took the level at which each restorer holds the first-stage output from the channel's
   operating point with dsel low only. The arming threshold is switched with dsel (32.6 mV fast,
   20.4 mV slow at the first-stage output at tt), so the model's slow-range threshold sat about 60 %
   high. No pulse of the model bench is near the threshold, so the rows did not show it; a threshold
   2.5 times its value did. Both levels are now read from the operating point in each range, and the
   restorer module switches between them with dsel.

Integrator bound leaked the restorer
   The model's integrator state was held within twice the saturated correction by a tanh bound with
   a strong pull-back. The tanh departs from a line by 0.7 % already at a seventh of the bound, and
   with its weight that leak was as large as the integration itself at 50 uA of correction, so the
   model's CF node decayed without the undershoot of the circuit after each pulse (plot of the model
   bench at tt, CI run of 0b1ea6f: +8 mV against -34 mV at 40 ns after a 100 mV LSO pulse). The bound
   is now x / (1 + (x / x_max)^8)^(1/8), flat to 1e-8 in the linear range, and the tail matches within
   1.5 mV.

Latch fired twice
   In the planned smooth latch the clear lasted only until the hold node discharged, while zc stays
   high for 10 to 15 ns after disarm, so the set term fired again (review R22). The clear now also
   clears the primed state and wins over the set, and the hold node resets only once the output has
   fallen below a fifth.

CI time
   CI took 63 minutes on a fresh clone of 021a401 on an 8-core machine: the model bench ran two or
   three decks at once inside each corner while the sign-off ran other benches, so up to 21 ngspice
   processes shared the cores. Command benches now run their decks in turn, the walk, threshold,
   noise, mode, start-up, overload and jitter stimuli are shortened where the restorers have settled
   (pulses 300 ns apart for LSO and 1300 ns for BGO, the first at 100 ns), the offset bench sweeps in
   250 uV steps, the delay filter is signed off beside the channel, and the tests run beside the
   sign-off. The CI run of ee80ebb took 36 min 23 s (spec stage 32 min, faults 3.4 min), still over
   the 30-minute aim. Its longest runs were the rate bench (10.7 min), the model bench (9.2 to
   9.9 min a corner), walk_slow (6.6 to 9.3 min a corner), model_poisson (6.6 min) and walk_fast
   (6.3 to 6.6 min a corner), all with eight runs sharing the cores. The model bench's trains could
   not be shortened (Shorter model trains, above).

   The planted model fault is a third fault, so each fault now reruns on two cores instead of four
   (the two overload faults in three rounds of their five corners) while the third reruns the
   Poisson bench at tt. To pay for it the characterisation's fits were rewritten to give the same
   parameters to the last bit in about half the time (the chain's stages stepped in plain floats, the
   comparator's decision stages computed in place with the jacobian's points in one pass: 63 to 32 s
   of fitting on the saved block runs of a tt run, all 88 parameters equal), the model trains end
   120 ns (LSO) and 300 ns (BGO) after their last pulse instead of 180 and 600 ns, the mode bench
   starts 200 ns sooner and the slow threshold bench ends 600 ns after its second pulse. The model
   bench at ss_cold and the mode and slow threshold benches at ss_hot_bcs gave the same figures as
   before (signoff sim on the working tree). The CI run of dd5cbfa took 27 min 43 s on a fresh clone
   (spec stage 21.5 min, faults 5.7 min) and repeated every row figure of the run of ee80ebb. Its
   spec runs took 9928 CPU-seconds against 12560 in the run of da88c67 on the same machine, which
   took 32 min 18 s. The changes account for about 600 of those 2600 CPU-seconds (the mode bench
   alone took 32 % less CPU for 8 % less simulated time), so most of the difference is the machine's
   load at the time, and the margin under 30 minutes is smaller than the two runs suggest. The CI run
   of 412c69c, with the circuits, benches and model of dd5cbfa, took 45 min 2 s on a fresh clone
   (spec stage 36.3 min, faults 8.2 min) for the same figures. The BGO trains first ran as three
   channels in one deck, which took about 38 minutes at tt under CI's load and made the CI run of
   08971a0 last 42.5 minutes; one channel alone takes 4.5 minutes, so each train is now its own bench.
   The CI run of 01a9c3f took 19 min 9 s on a fresh clone (spec stage 15.5 min, faults 3.4 min). The
   machine's load moves these times by a fifth or more from run to run (above).

Sign-off on one core
   With OMP_NUM_THREADS=1 exported by the CI script, nproc printed 1, and the channel's sign-off was
   started with -j 1: after ten minutes only the first walk runs had finished. The channel's
   sign-off now takes signoff's own count of the cores, and only the delay filter's is given two.

Measurement code
----------------

Output at a range switch
   On the first comparator the mode bench gave one output of its own about 20 ns after the switch
   back to the fast range at tt. The threshold voltage thp - thn steps from 20 to 34 mV there, with a
   glitch to 8 mV from the switching of the threshold units, and the arming loop overshot far enough
   to arm while the CF node rang through zero. The bench counts such outputs apart (switch_outputs),
   because dsel is a static pin, and the present channel gives none at any corner.

Operating point and time step in the slow range
   With dsel on an ideal source, walk_slow stopped at ss_hot and ss_hot_bcs on a time step too small
   at a corner of the stimulus, with the dsel source's current as the troubled node. Driving dsel
   through 1 kohm, as a CMOS driver would, cured that, but the operating point then failed at tt
   until dsel got its value as a nodeset. The operating point of noise_slow still failed at tt with
   either drive, two or three of the 30 offset samples failed theirs, and with the third restorer
   the restorer_loop bench failed its operating point at tt. A 1 Tohm shunt from every node to ground
   (rshunt, 3 pA at the supply) in every channel bench solves all of these, the 30 offset samples
   included. With the third restorer walk_slow again stopped on a time step too small at
   ss_hot_bcs, at a pulse corner, with or without the shunt; absolute tolerances of 10 pA and
   10 uV (abstol, vntol) in the slow-range benches let it finish, at 163 ps. noise_slow now solves and
   meets at tt with 1.87 mV rms at pp/pn (single run before CI).

Comparison of the noise total
   With the present comparator the integrated noise1 spectrum of the jitter bench came out 9 % above
   ngspice's own total at 20 points a decade, and the script refused the figure. The sweep now has
   50 points a decade.

Zero crossing taken at onset
   The jitter bench first took the first rising crossing of the baseline after onset, which a
   sub-millivolt wiggle at onset supplied, and the slope there was negative. The crossing is now the
   rising one between the negative lobe and the positive peak, with a test for the wiggle.

Integrated noise of osdi devices
   ngspice's integrated per-device noise (the noise2 plot) came out at tens of volts for every PSP and
   rppd device, while the total was right. The densities of the noise1 plot add up to the total within
   1 %, so the jitter bench writes them and the script integrates them for each block's share.

Power-up output at ff_cold
   At ff_cold the channel gives one output as the supply reaches 3.6 V, and the start-up script counted
   it as a timing error. An output while the supply comes up is part of settling, which already
   requires out low, so only the two test pulses are now counted.

Offset sweep too narrow
   Seven of 30 mismatch samples did not trip within the +/-20 mV input sweep of the first offset deck,
   which would have left the row without a figure. The sweep is now +/-100 mV, in steps of 250 uV
   since the 2001 points of 100 uV steps took 68 CPU-seconds a sample (34 CPU-minutes of CI for the
   30 samples). The trip points are interpolated between steps, and on two samples at tt the coarser
   sweep moved the offset by 0.05 and 0.13 mV and the arming threshold by 0.75 % at most.

Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. Each finding below was shown with a failing case, and the plan was changed
before the schematics were started. A second reading of the plan added the cases R12 to R14. A review
of the first transistor cut, with runs at a fifth corner and over mismatch samples, added R15 to R21.
A review of the model's plan against the circuit, before the model was written, added R22 to R30.
A review of the corners, mismatch and drawn-filter landing, with runs of the offset and jitter benches
and a gate-by-gate offset sensitivity with the CF loop closed, added R31 to R35, and transient runs of
that landing on cases its benches did not cover added R36 and R37. The plan of the offset nulls was
reviewed before it was built, by a reviewer who saw only the specification and the changed plan, and
added R38 to R46.
The column "covered by" names the bench or test that now holds the finding, and says so where nothing
does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - Each side carries half the differential current, so 4 kohm per side gives 4 kohm times the
       differential current, not 8 kohm. The CF lobe and slope were half of what the budgets assumed.
     - high
     - cfd_gm gives 0.5 mS on the undelayed copy and 1 mS on the delay copy, so the CF current is
       2 D(i) - i at full scale. Levels are written per side.
     - walk_fast and walk_slow print cf_peak_mv; jitter prints the slope.
   * - R2
     - The arming threshold was three to five times too high. BGO pulses of 100 and 150 mV never
       armed and LSO pulses of 100 mV led the crossing by little over 1 ns.
     - high
     - cfd_bias switches the threshold current with dsel (five units fast, three slow) across one
       rppd pair, so the threshold is 1 mV per uA at the input in both ranges.
     - walk_slow (every amplitude must fire), function_corners, arm_lead_ns of the walk benches,
       threshold_fast and threshold_slow.
   * - R3
     - The jitter budget did not add up: the bias devices put 0.68 mV rms on the CF nodes against
       12.8 uV/ps, which is 55 ps.
     - high
     - Copies biased at twice their peak, degenerated PMOS mirrors in cfd_gm, noise bandwidth set by
       the node and the comparator first stage.
     - jitter, which prints each block's share of the noise. Still open: 57 ps at tt, most of it
       from the restorer OTA.
   * - R4
     - A restorer OTA linear to +/-0.8 V had an input-referred offset of 13.5 mV at 3 sigma.
     - high
     - Each restorer senses the first-stage outputs of its comparator, so the loop nulls that stage
       and the OTA offset is divided by its gain.
     - offset (30 seeded samples). Still open: 87 mV at 3 sigma, from the fold sources of the
       restorer OTA.
   * - R5
     - A comparator pair sized for its own offset loaded the summing node with up to 0.62 pF and took
       the restorer phase margin to 45.5 deg.
     - high
     - The comparator pair stays small because the loop nulls its offset. The deliberate RC sampling
       pole sits in cfd_blr.
     - restorer_loop prints pm_cf_deg and pm_arm_deg at every corner (64.5 deg at least).
   * - R6
     - Offset at the comparator was missing from the walk budget.
     - medium
     - Offset line in both walk budgets, and trip point plus hysteresis held under 0.25 mV.
     - Walk rows; the recorded walk over 30 mismatch samples is not built yet.
   * - R7
     - Seven stacked devices of the delay chain were pushed into weak inversion at ss_hot.
     - medium
     - Five grounded-gate stages with the CF node at vdd - 0.8 V and biases from replica devices.
     - Walk rows at ss_hot and ss_cold, met in the fast range. Stage four of the delay chain is at the
       edge of saturation at ss_hot, which is open.
   * - R8
     - cf_baseline_shift and supply_current have only a maximum, and both come out negative, so a
       signed figure would pass at any size.
     - medium
     - Both are printed as magnitudes.
     - tests/test_cfdmeas.py (negative inputs), cf_baseline_shift, supply_current.
   * - R9
     - The latch was cleared at disarm, so a 100 mV LSO pulse gave an output of about 3 ns.
     - low
     - cfd_arm holds out for the later of disarm and 5 ns by an RC timer. Outputs under 5 ns count
       as errors.
     - function_typical, function_corners.
   * - R10
     - A walk script that skips amplitudes without an edge would report the large pulses alone and pass.
     - medium
     - walk_ps is printed only when every pulse gave its due output and errors is zero.
     - tests/test_cfdmeas.py (missing edge), walk_fast, walk_slow.
   * - R11
     - The disarm time was misstated as 30 to 50 ns.
     - low
     - Event timing restated in the plan.
     - rate (re-arming at 10 Mc/s).
   * - R12
     - The threshold was set at the arming node, but the restorer holds the comparator first-stage
       output, after a gain of 2. The input threshold came out at half its value and no bench saw it.
     - high
     - thp - thn is the first-stage gain times the node threshold, on rppd matched to the comparator
       loads.
     - threshold_fast and threshold_slow (pulses 15 % below and above 30 mV, checked at the arm output).
   * - R13
     - Slow-range errors were counted but no row held them, so a false BGO trigger passed sign-off.
     - medium
     - walk_ps is printed only when errors is zero, in both ranges, with the 15 mV pulse and the 5 ns
       width counted.
     - walk_slow, tests/test_cfdmeas.py.
   * - R14
     - The start-up row could pass a channel whose latch or comparator came up stuck, because the
       baselines settle without them.
     - medium
     - The start-up bench applies a 100 mV pulse 1.5 us after the supply reaches 90 %, and a
       reference pulse later. settle_us is printed only when both give exactly one output and their
       delays agree within 100 ps.
     - startup.
   * - R15
     - The arming loop holds its comparator's first stage at thp - thn through an OTA whose offset is
       about 29 mV rms at the comparator input. threshold_fast failed 7 and threshold_slow 8 of 8
       seeded samples at tt.
     - high
     - Not fixed. The cause is the offset at pp/pn (R16): the degenerated OTA halved it, but the
       threshold still moves by up to 138 % (fast) and 220 % (slow) over the 30 samples, and in 4
       fast-range and 8 slow-range samples of make walk-mismatch the arming comparator sits tripped
       at rest and outputs are missed or extra. The offset bench sweeps the arming path with both
       loops held and prints the effective threshold against thp - thn in each range.
     - threshold_fast_mismatch and threshold_slow_mismatch (30 samples, every sample within 15 %),
       open. threshold_fast and threshold_slow at every corner without mismatch.
   * - R16
     - Fold sources, split tails and the output mirror of the restorer OTA give about 31 mV rms, and
       an over-range pulse leaves the CF baseline wound up for over 100 ns.
     - high
     - Partly fixed. The OTA keeps its topology and Gm, and each of its current sources (fold
       sources, tails, output mirror) now follows an rppd resistor carrying 0.25 to 0.35 V, which
       took the offset from 71 to about 19 mV at 3 sigma over the 30 samples. A one-pair OTA with
       a gated nulling loop was built as a first cut and left out, because the channel's operating
       point did not solve with it. The rest is the comparator's second stage, which needs a
       nulling loop sensing after that stage. Nothing winds up after an over-range pulse: the
       recovery error is linear in the large pulse (185, 370 and 740 mV give 39, 82 and 161 ps at
       tt) and comes from the loop time constant, 11 to 13 ns in the channel against 8 ns planned.
     - offset (30 samples), open. overload_function and overload_recovery (a 100 mV LSO pulse 200 ns
       after one of 740 mV) at every corner.
   * - R17
     - 57 % of the noise at pp/pn is the CF restorer OTA, and the arming comparator is a full timing
       comparator.
     - high
     - The arming instance runs its gain stages at five sixths of the timing instance's current
       (ig_carm); at half current its threshold rose above 34.5 mV at ss_hot. The degenerated
       current sources of the restorer OTA (R16) lowered the noise at pp/pn from 2.35 to 1.99 mV
       rms; the row is still missed.
     - jitter_fast, open. arm_lead_ns of the walk benches at every corner.
   * - R18
     - Stage four of the delay chain was in triode at ss_hot, and the walk came from the comparator's
       slope-dependent delay, not from the CF crossing.
     - high
     - Delay stages of 480/0.45 with gate levels moved down and sinks in weak inversion, at least
       103 mV of margin at every corner on the extraction. The comparator has a fourth gain stage, a
       wider last pair and an output inverter with its threshold near 1 V.
     - stack_margin, level_margin and switch_drive of the delay filter's own sign-off at five
       corners. walk_fast and walk_slow at every corner.
   * - R19
     - The comparator has no regenerative stage, and the arming instance has no hysteresis, so noise
       on a slow arming tail could give a second output.
     - medium
     - A cross-coupled pair at half the diode width in the last gain stage, and a hysteresis pair
       switched in by hysb on the arming instance only (0.25 mV at tt at half current, against the
       few millivolts wanted; not measured at the present five sixths). The timing instance trips
       at +39 uV with no hysteresis.
     - noise_fast and noise_slow: LSO and BGO pulses with seeded gaussian input noise sized from
       the jitter bench, outputs counted, at tt.
   * - R20
     - No bench switched dsel while the channel runs.
     - medium
     - The mode bench switches to the slow range and back, each 500 ns ahead of a pulse.
     - mode_change at every corner.
   * - R21
     - ss devices with best-case passives at 85 C and 3.0 V walked 263.5 ps fast and 516.7 ps slow,
       because the resistor-loaded comparator gains follow the resistor corner.
     - high
     - ss_hot_bcs is a locked corner. The comparator gain stages take their current from a
       delta-V_GS over rppd reference (ig_czc, ig_carm), so their gain partly follows the loads.
     - Every corner-wide row at ss_hot_bcs.
   * - R22
     - The planned smooth latch held its primed state while zc was high and cleared only until the
       hold node discharged. zc stays high 10 to 15 ns after disarm in the channel, so the model would
       set a second time or oscillate. A symmetric bistable can also solve its operating point at the
       midpoint.
     - high
     - The clear wins over the set and clears the primed state; the hold node resets once the output
       is below a fifth (arm.va).
     - model_fast and model_slow: each pulse must give its output on both sides, a one-sided output
       counts as the pulse's whole window.
   * - R23
     - A fitted output pole of the chain would count the node pole twice (+2.1 ns fast, +2.5 ns slow
       on the crossing).
     - high
     - The chain is fitted with its outputs held at the rest level; its output pole is 10 ps in the
       fast range, and the summing node carries the whole capacitance.
     - model_fast and model_slow.
   * - R24
     - The node capacitance of the plan left out the transconductor's undelayed-copy drains (112 fF
       a side, about 150 ps fast), and the delay deck loaded dp with 50 fF against 267 fF (27 ps).
     - high
     - The node and its restorer are fitted in the whole channel with every cell on the node, and
       the chain is driven by cfd_gm itself.
     - model_fast and model_slow; cf_node_fit_pct of the model bench.
   * - R25
     - A restorer fitted at one frequency of the loop gain is 22 % low where the pulse tails sit
       (+230 ps fast, +480 ps slow).
     - high
     - Node and restorer fitted in the time domain to the node voltage of an injected CF current, the
       crossing weighted apart (design notes, Model).
     - model_fast and model_slow; cf_node_fit_pct.
   * - R26
     - The comparator's delay falls only 228 ps from 8 to 300 uV/ps; a linear chain with one tanh
       is 105 to 430 ps off. The plan's comparator deck loaded pp/pn with a stand-in, did not
       identify the first-stage pole, and fed a fixed bias.
     - high
     - Four saturating stages and a bistable fitted to five edges that start from CF-like negative
       lobes; a cfd_blr loads each first-stage output; the first-stage pole from an AC run of that
       deck; cfd_bias feeds both instances.
     - cmp_fit_ps of the model bench (18 ps at tt); model_fast and model_slow.
   * - R27
     - The Poisson row of the reference uses one amplitude and that pulse's own peak. Amplitudes over
       the range against the 100 mV pulse's peak read about 2.5 times higher.
     - medium
     - The row is built as the specification and the limits file word it (amplitudes over the range,
       share of the 100 mV pulse's CF peak). The bench also prints the figure for 100 mV pulses
       alone (sigma_fixed_pct).
     - model_poisson.
   * - R28
     - Both planned faults would be carried into the model by the fit or fail other rows first.
     - high
     - Two slips in cfd_cmp that the characterisation carried were followed by the model within
       100 ps, and a slip that the model does not follow stopped the characterisation. A threshold
       resistor drawn narrow was caught only while the model took one threshold for both ranges, and
       is followed since each range's threshold is measured (design notes, Model). The planted fault
       now fails a figure of the model itself: the transconductor's degeneration resistor at half its
       length raises the model's own fast-range walk at tt from 98.8 to 385 ps, over the
       specification's 150 ps.
     - model_walk_fast (the model's isolated pulses in model_poisson) and its planted fault
       degeneration_half_length in signoff/cfd.toml.
   * - R29
     - 5.1 us of transistor channel a corner, repeated by the fault, would take CI to about 43 minutes.
     - medium
     - Trains of 0.60 us (fast) and 1.65 us (slow) with the pulses 180 and 600 ns apart. The decks of
       the bench, the transistor trains included, run one after another. No fault reruns the bench:
       the model's fault fails the model's own walk, which the Poisson bench makes at tt alone. CI
       took 27 min 43 s on a fresh clone of dd5cbfa with the three faults.
     - CI time in the README and the design notes (CI time).
   * - R30
     - A linear chain cannot show the chain's large-signal shift, and the OTA's systematic offset
       moves the crossing 6 to 9 ps.
     - low
     - Square-law stages with a stage bias fitted to the shift from 100 to 370 mV in each range, and
       each restorer's rest level taken from the channel's operating point.
     - model_fast and model_slow.
   * - R31
     - The restorer OTA, not the comparator, sets the offset: with the CF loop closed its devices give
       6.35 mV rms at the comparator input (output mirror 4.3, tails 2.2, fold sources 2.2 and 1.6
       from their length, input pairs 2.1, fold resistors 2.1) against 3.9 mV from the comparator's
       second stage. An OTA linear over the whole CF lobe has an offset near its current mismatch
       times its linear range.
     - high
     - A null loop per path senses ea - eb of its comparator (gain 41 from the comparator input)
       while the channel is quiet, holds on 3.15 pF and corrects through a current into the
       restorer OTA's fold nodes. The comparator's second pair is 20/1. The sensitivity table is in
       the design notes (OTA offset and noise) from a run of scripts/offset_sensitivity.py.
     - offset row (30 samples, the null's equilibrium solved as an operating point); make
       offset-sensitivity.
   * - R32
     - The arming threshold is smaller than the arming loop's offset: about 15.5 mV rms at the
       first-stage output against 33.8 mV (fast) and 21.1 mV (slow), so 1.5 % and 8.7 % of parts sit
       armed at rest.
     - high
     - The arming path is nulled at zero threshold in a window (threshold currents steered away in
       cfd_bias, latch blocked) and the threshold, still the restorer's reference, comes back after
       the nulled point.
     - threshold_fast_mismatch and threshold_slow_mismatch (30 samples); arm_window at every corner;
       walk over the mismatch samples is not yet recorded on this design (mismatch_walk in
       signoff/pending).
   * - R33
     - Jitter: the shares that the jitter bench prints are of noise power; 14.7 % of the power enters
       through the single-ended gate reference of MK2 in cfd_blr; the CF node carries 0.83 pF a side
       against 0.35 pF planned, which leaves 0.74 of the planned slope.
     - high
     - The MK2 reference is filtered by an rppd and cap_cmim pole near 1 MHz; pending and the notes
       say power. Node capacitance and the bias of the copies and chain are left to the jitter work.
     - jitter_fast (still in signoff/pending).
   * - R34
     - overload_recovery cannot be met by an 8 ns first-order restorer: on a 40 ns tail it leaves
       tau / (40 ns - tau), about 107 ps at tt and 110 ps at ss_hot at exactly 8 ns.
     - high
     - Not fixed yet. Cancel the tail ahead of the restorers (a pole-zero in the CF current path,
       switched with dsel) or use a second-order restorer.
     - Not covered: overload_recovery stays in signoff/pending, its reason corrected; the tail
       cancellation comes after the jitter work.
   * - R35
     - The model's node and restorer were fitted to the whole core with every loop closed, a poor
       comparator fit was accepted, and dly_tau_out and arm_tau_arm were typed in.
     - medium
     - Each loop is also read in ac with the loop opened at its sense input (node impedance with every
       load, correction current per volt). A model built from those readings alone missed
       model_slow, so the time-domain fit stays, started from them, with its waveform error held to
       5 % and the ac readings printed beside it. The comparator's decision stages are fitted to the
       CF node waveforms with their output time constant measured apart, and a fit worse than 30 ps
       stops the bench. arm_tau_arm is measured in the latch deck; dly_tau_out is an assumption
       (10 ps, numerical), stated in the characterisation.
     - model_fast, model_slow and the fit tolerances of model/characterise.py; tests in
       tests/test_model_fit.py; the sensitivity record doc/model_perturbation.rst (make perturb).
   * - R36
     - The CF restorer winds up after an over-range pulse: a 100 mV LSO pulse 100 ns after a 740 mV
       one came 7.4 ns late at tt.
     - high
     - Not fixed yet: the tail cancellation ahead of the restorers, and a clamp on the integrator.
     - Not covered: an overload row at 100 ns comes with the pileup work.
   * - R37
     - The slow range is blind at BGO rates: 10 MHz periodic trains of 247 and 370 mV gave three
       outputs and then none, the CF integrator pinned at 2.94 V.
     - high
     - Not fixed yet: a pole-zero in the transconductor's degeneration, or the rate limit stated.
     - Not covered: a 10 Mc/s BGO bench comes with the pileup work.
   * - R38
     - A window that ends when ar stays high for 5 ns ends at once on a die whose offset lies on the
       armed side, and on noise alone at the nulled trip point, so the arming null gets a few ns per
       window.
     - high
     - Pulses are seen by an activity detector on the highpassed ea - eb of the CF comparator, which
       ignores any static offset and noise, never by ar.
     - arm_window (a window runs from a hold three sigma off either way).
   * - R39
     - A 300 ns window against a 0.3 us null time constant leaves 43 % of the error.
     - high
     - nularm rises 60 ns into a window of about 340 ns. With 5.0 pF of hold a window of 288 ns at
       ss_hot_bcs left a hold three sigma high 1.6 mV off at the comparator input; the hold is now
       3.15 pF, and the two sides end 0.8 mV of hold apart there.
     - arm_window at every corner.
   * - R40
     - In the slow range quiet rises 1.5 us after settling, so the first window and the CF null come
       after the 2 us of the start-up row.
     - high
     - Until the first window has started, quiet uses the fast units whatever dsel is, and five more
       (MQ6, MQ7), so the first quiet takes about 150 ns; the start-up bench times its test pulse at
       the 2 us limit, after the first window.
     - startup (fast range) at every corner; the slow range at power-up is not run by a bench.
   * - R41
     - The offset bench holding the integrators at their zero-threshold values cannot see the
       threshold, and no bench runs a window in transient.
     - high
     - The bench holds the arming null and holds win low, then solves the operating point again
       before it freezes the loops; the window bench runs a window in transient at every corner.
     - offset, threshold_fast_mismatch, threshold_slow_mismatch, arm_window.
   * - R42
     - The hold drifts with no limit on the hold time; an hv PMOS switch in a well at vdd leaks 65 to
       210 mV/s on 2 pF at 85 C.
     - medium
     - NMOS-only T-switch with its middle held at the hold voltage, 3.15 pF, and windows every 100 us in
       a quiet channel. The switch's drain junction still loses about 2 fA at 85 C, 2.5 to 3.1 mV a
       minute at the comparator input against the 0.5 mV planned; open (design notes, Hold drift).
     - make hold-leak (ss, 3.0 V, 85 C, from the operating point); no row.
   * - R43
     - With a 1 mV residual the slow threshold budget is short, and below 17 uA of ithr 15 % is lost.
     - medium
     - The residual is the null amplifier's offset over 41, well under 0.1 mV; the samples show 5 % or
       less. ithr below 30 uA is not run by a bench.
     - threshold_fast_mismatch and threshold_slow_mismatch at ithr = 30 uA only.
   * - R44
     - Every window begins with the baseline at minus the threshold, so a null running from its
       start moves the wrong way until the restorer settles, and aborted windows ratchet.
     - medium
     - nularm rises 60 ns after win, once the arming restorer has settled at zero threshold.
     - arm_window.
   * - R45
     - Pulses below the threshold never raise ar, so a CF null gated by ar alone takes their clipped
       lobes, 0.44 to 1.0 mV at the comparator input.
     - low
     - quiet falls on activity, not on ar, so the CF null holds through any pulse the detector sees
       (about 7 mV at the comparator input and above).
     - Not covered by a bench.
   * - R46
     - A 300 ns quiet time cuts off fixed-rate pulsers when windows are frequent.
     - low
     - Windows come at most every 100 us; 420 ns blocked in 100 us is 0.4 % of pulses.
     - Not covered by a bench.

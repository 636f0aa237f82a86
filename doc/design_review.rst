Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. Each finding below was shown with a failing case, and the plan was changed
before the schematics were started. A second reading of the plan added the cases R12 to R14. A review
of the first transistor cut, with runs at a fifth corner and over mismatch samples, added R15 to R21.
A review of the model's plan against the circuit, before the model was written, added R22 to R30.
A review of the corners, mismatch and drawn-filter landing, with runs of the offset and jitter benches
and a gate-by-gate offset sensitivity with the CF loop closed, added R31 to R35. A review of the
slow-range input network added R36.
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
     - Not fixed yet. A nulling loop that senses after the comparator's gain while the channel is
       quiet, or an OTA linear over the tails only, with the comparator's second pair at 1 um or more.
     - Not covered: the offset row stays in signoff/pending until the mismatch work that follows.
   * - R32
     - The arming threshold is smaller than the arming loop's offset: about 15.5 mV rms at the
       first-stage output against 33.8 mV (fast) and 21.1 mV (slow), so 1.5 % and 8.7 % of parts sit
       armed at rest.
     - high
     - Not fixed yet. Null the arming path at zero in a quiet window with the threshold off, then
       apply the threshold after the nulled point.
     - Not covered: threshold_fast_mismatch, threshold_slow_mismatch and mismatch_walk stay in
       signoff/pending until the mismatch work that follows.
   * - R33
     - Jitter: the shares that the jitter bench prints are of noise power; 14.7 % of the power enters
       through the single-ended gate reference of MK2 in cfd_blr; the CF node carries 0.83 pF a side
       against 0.35 pF planned, which leaves 0.74 of the planned slope.
     - high
     - Not fixed yet. An RC of about 1 MHz on the MK2 reference, less node capacitance, and the copies
       and chain biased nearer the 370 mV peak.
     - Not covered: jitter_fast stays in signoff/pending; the filter on the reference comes with the
       mismatch work and the rest with the jitter work that follows it.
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
     - A floating midpoint rises with half the piled-up inp, so its switch loses drive at 3.0 V.
     - high
     - The shunt resistor returns to inn through a CMOS switch.
     - rate_bgo_100, rate_bgo_185 and rate_bgo_370 at tt; make rate-bgo-corners.

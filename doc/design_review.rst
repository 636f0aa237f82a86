Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. Each finding below was shown with a failing case, and the plan was changed
before the schematics were started. A second reading of the plan added the cases R12 to R14. The
column "covered by" names the bench or test that now holds the finding, and says so where nothing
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

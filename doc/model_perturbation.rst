Model sensitivity
=================

Written by model/perturb.py from the model bench runs of the CI run of commit ee80ebb (fresh clone). Each group of block runs has every value
scaled by one plus the share times a seeded gaussian draw; the model is fitted again and its
channel run against the same transistor runs. The rows are the model figures (ps); the last
column names the fitted parameter that moved most.

ff_cold
-------

.. list-table::
   :header-rows: 1

   * - Data moved
     - Share
     - model_fast
     - model_slow
     - Fast moved
     - Slow moved
     - Largest parameter move
   * - none
     - 0
     - 36.6
     - 41.2
     - +0.0
     - +0.0
     - -
   * - transconductor (gm, delay)
     - 1e-09
     - 36.6
     - 41.2
     - +0.0
     - +0.0
     - dly_ibias_fast 3.6e-06 %
   * - transconductor (gm, delay)
     - 0.0001
     - 36.4
     - 42.2
     - -0.2
     - +1.1
     - dly_ibias_fast 0.36 %
   * - chain, large pulses (delay)
     - 1e-09
     - 36.6
     - 41.2
     - +0.0
     - +0.0
     - dly_ibias_fast 4.3e-06 %
   * - chain, large pulses (delay)
     - 0.0001
     - 36.6
     - 41.1
     - +0.0
     - -0.0
     - dly_ibias_fast 0.44 %
   * - comparator ac and trip points (cmp)
     - 1e-09
     - 36.6
     - 41.2
     - +0.0
     - +0.0
     - cmparm_vtrip 8.4e+02 %
   * - comparator ac and trip points (cmp)
     - 0.0001
     - 36.7
     - 41.3
     - +0.1
     - +0.1
     - cmparm_vtrip 8.4e+07 %
   * - comparator on node waveforms (cmp_node)
     - 1e-09
     - 36.6
     - 41.2
     - +0.0
     - +0.0
     - cmp_fit_ps 3.3e-05 %
   * - comparator on node waveforms (cmp_node)
     - 0.0001
     - 36.5
     - 41.2
     - -0.1
     - +0.0
     - cmp_swing 4.5 %
   * - node and restorer, ac (node_ac)
     - 1e-09
     - 36.6
     - 41.2
     - +0.0
     - +0.0
     - arm_cnode 9.2e-08 %
   * - node and restorer, ac (node_ac)
     - 0.0001
     - 36.6
     - 41.2
     - +0.0
     - -0.0
     - arm_tau_s1 0.0098 %
   * - node and restorer, transient (node)
     - 1e-09
     - 36.6
     - 41.2
     - +0.0
     - +0.0
     - arm_cnode 3.1e-06 %
   * - node and restorer, transient (node)
     - 0.0001
     - 36.6
     - 41.2
     - -0.0
     - -0.0
     - arm_tau_s1 0.43 %
   * - restorer steps (blr)
     - 1e-09
     - 36.6
     - 41.2
     - +0.0
     - +0.0
     - cf_icmax 7.8e-09 %
   * - restorer steps (blr)
     - 0.0001
     - 36.6
     - 41.2
     - +0.0
     - -0.0
     - cf_icmax 0.00078 %

ss_cold
-------

.. list-table::
   :header-rows: 1

   * - Data moved
     - Share
     - model_fast
     - model_slow
     - Fast moved
     - Slow moved
     - Largest parameter move
   * - none
     - 0
     - 73.5
     - 72.5
     - +0.0
     - +0.0
     - -
   * - transconductor (gm, delay)
     - 1e-09
     - 73.5
     - 72.5
     - +0.0
     - +0.0
     - gm_tau2_a 5.4e-06 %
   * - transconductor (gm, delay)
     - 0.0001
     - 73.6
     - 73.0
     - +0.1
     - +0.6
     - gm_tau2_a 0.2 %
   * - chain, large pulses (delay)
     - 1e-09
     - 73.5
     - 72.5
     - +0.0
     - +0.0
     - dly_ibias_fast 6.4e-06 %
   * - chain, large pulses (delay)
     - 0.0001
     - 74.6
     - 72.5
     - +1.1
     - +0.0
     - dly_ibias_fast 0.63 %
   * - comparator ac and trip points (cmp)
     - 1e-09
     - 73.5
     - 72.5
     - +0.0
     - +0.0
     - cmpcf_hyst 1.4e+02 %
   * - comparator ac and trip points (cmp)
     - 0.0001
     - 73.5
     - 72.4
     - -0.0
     - -0.0
     - cmpcf_hyst 1.4e+07 %
   * - comparator on node waveforms (cmp_node)
     - 1e-09
     - 73.5
     - 72.5
     - +0.0
     - +0.0
     - cmp_gain 2.3e-05 %
   * - comparator on node waveforms (cmp_node)
     - 0.0001
     - 73.6
     - 72.2
     - +0.1
     - -0.3
     - cmp_gain 0.58 %
   * - node and restorer, ac (node_ac)
     - 1e-09
     - 73.5
     - 72.5
     - +0.0
     - +0.0
     - cf_srate 2.1e-10 %
   * - node and restorer, ac (node_ac)
     - 0.0001
     - 73.5
     - 72.4
     - -0.0
     - -0.0
     - cf_srate 2.4e-05 %
   * - node and restorer, transient (node)
     - 1e-09
     - 73.5
     - 72.5
     - +0.0
     - +0.0
     - arm_tau_s1 5.5e-06 %
   * - node and restorer, transient (node)
     - 0.0001
     - 73.5
     - 72.4
     - -0.0
     - -0.0
     - arm_tau_s1 0.55 %
   * - restorer steps (blr)
     - 1e-09
     - 73.5
     - 72.5
     - +0.0
     - +0.0
     - cf_srate 2.1e-07 %
   * - restorer steps (blr)
     - 0.0001
     - 73.5
     - 72.5
     - -0.0
     - -0.0
     - cf_srate 0.021 %

ss_hot
------

.. list-table::
   :header-rows: 1

   * - Data moved
     - Share
     - model_fast
     - model_slow
     - Fast moved
     - Slow moved
     - Largest parameter move
   * - none
     - 0
     - 70.1
     - 69.7
     - +0.0
     - +0.0
     - -
   * - transconductor (gm, delay)
     - 1e-09
     - 70.1
     - 69.7
     - +0.0
     - +0.0
     - gm_tau2_a 5e-06 %
   * - transconductor (gm, delay)
     - 0.0001
     - 70.1
     - 68.5
     - +0.1
     - -1.2
     - dly_ibias_slow 0.3 %
   * - chain, large pulses (delay)
     - 1e-09
     - 70.1
     - 69.7
     - +0.0
     - +0.0
     - dly_ibias_slow 2.8e-06 %
   * - chain, large pulses (delay)
     - 0.0001
     - 70.6
     - 69.7
     - +0.5
     - +0.1
     - dly_ibias_fast 0.31 %
   * - comparator ac and trip points (cmp)
     - 1e-09
     - 70.1
     - 69.7
     - -0.0
     - +0.0
     - cmpcf_hyst 3.5e+02 %
   * - comparator ac and trip points (cmp)
     - 0.0001
     - 69.9
     - 57.6
     - -0.2
     - -12.1
     - cmpcf_hyst 3.5e+07 %
   * - comparator on node waveforms (cmp_node)
     - 1e-09
     - 70.1
     - 69.7
     - -0.0
     - +0.0
     - cmp_swing 0.00097 %
   * - comparator on node waveforms (cmp_node)
     - 0.0001
     - 71.1
     - 65.0
     - +1.0
     - -4.6
     - cmp_fit_ps 37 %
   * - node and restorer, ac (node_ac)
     - 1e-09
     - 70.1
     - 69.7
     - +0.0
     - +0.0
     - dly_tau_out_slow 6.3e-09 %
   * - node and restorer, ac (node_ac)
     - 0.0001
     - 70.1
     - 69.7
     - -0.0
     - -0.0
     - dly_tau_out_slow 0.00066 %
   * - node and restorer, transient (node)
     - 1e-09
     - 70.1
     - 69.7
     - +0.0
     - +0.0
     - arm_tau_s1 1.7e-06 %
   * - node and restorer, transient (node)
     - 0.0001
     - 70.1
     - 69.7
     - -0.0
     - -0.0
     - arm_tau_s1 0.17 %
   * - restorer steps (blr)
     - 1e-09
     - 70.1
     - 69.7
     - +0.0
     - +0.0
     - cf_srate 6.7e-08 %
   * - restorer steps (blr)
     - 0.0001
     - 70.1
     - 69.7
     - +0.0
     - -0.0
     - cf_srate 0.0067 %

ss_hot_bcs
----------

.. list-table::
   :header-rows: 1

   * - Data moved
     - Share
     - model_fast
     - model_slow
     - Fast moved
     - Slow moved
     - Largest parameter move
   * - none
     - 0
     - 45.6
     - 34.1
     - +0.0
     - +0.0
     - -
   * - transconductor (gm, delay)
     - 1e-09
     - 45.6
     - 34.1
     - +0.0
     - +0.0
     - dly_ibias_fast 6.7e-06 %
   * - transconductor (gm, delay)
     - 0.0001
     - 46.0
     - 34.5
     - +0.4
     - +0.5
     - dly_ibias_fast 0.67 %
   * - chain, large pulses (delay)
     - 1e-09
     - 45.6
     - 34.1
     - +0.0
     - +0.0
     - dly_ibias_fast 2.8e-06 %
   * - chain, large pulses (delay)
     - 0.0001
     - 45.1
     - 34.1
     - -0.4
     - +0.0
     - dly_ibias_fast 0.28 %
   * - comparator ac and trip points (cmp)
     - 1e-09
     - 45.6
     - 34.1
     - +0.0
     - +0.0
     - cmpcf_hyst 1.8e+03 %
   * - comparator ac and trip points (cmp)
     - 0.0001
     - 45.7
     - 34.2
     - +0.1
     - +0.1
     - cmpcf_hyst 1.8e+08 %
   * - comparator on node waveforms (cmp_node)
     - 1e-09
     - 45.6
     - 34.1
     - +0.0
     - +0.0
     - cmp_gain 5.3e-06 %
   * - comparator on node waveforms (cmp_node)
     - 0.0001
     - 46.1
     - 38.1
     - +0.6
     - +4.1
     - cmp_swing 14 %
   * - node and restorer, ac (node_ac)
     - 1e-09
     - 45.6
     - 34.1
     - +0.0
     - +0.0
     - dly_tau_out_slow 1.2e-09 %
   * - node and restorer, ac (node_ac)
     - 0.0001
     - 45.6
     - 34.1
     - +0.0
     - +0.0
     - dly_tau_out_slow 0.00012 %
   * - node and restorer, transient (node)
     - 1e-09
     - 45.6
     - 34.1
     - +0.0
     - +0.0
     - arm_cnode 4e-06 %
   * - node and restorer, transient (node)
     - 0.0001
     - 45.6
     - 34.1
     - -0.0
     - +0.0
     - arm_cnode 0.39 %
   * - restorer steps (blr)
     - 1e-09
     - 45.6
     - 34.1
     - +0.0
     - +0.0
     - cf_srate 3.9e-08 %
   * - restorer steps (blr)
     - 0.0001
     - 45.6
     - 34.1
     - -0.0
     - -0.0
     - cf_srate 0.0039 %

tt
--

.. list-table::
   :header-rows: 1

   * - Data moved
     - Share
     - model_fast
     - model_slow
     - Fast moved
     - Slow moved
     - Largest parameter move
   * - none
     - 0
     - 52.1
     - 51.3
     - +0.0
     - +0.0
     - -
   * - transconductor (gm, delay)
     - 1e-09
     - 52.1
     - 51.3
     - +0.0
     - +0.0
     - gm_tau2 8.9e-06 %
   * - transconductor (gm, delay)
     - 0.0001
     - 52.0
     - 50.4
     - -0.1
     - -0.9
     - dly_ibias_slow 0.3 %
   * - chain, large pulses (delay)
     - 1e-09
     - 52.1
     - 51.3
     - +0.0
     - +0.0
     - dly_ibias_slow 2.9e-06 %
   * - chain, large pulses (delay)
     - 0.0001
     - 51.8
     - 51.4
     - -0.3
     - +0.1
     - dly_ibias_slow 0.29 %
   * - comparator ac and trip points (cmp)
     - 1e-09
     - 52.1
     - 51.3
     - +0.0
     - +0.0
     - cmpcf_hyst 2.3e+02 %
   * - comparator ac and trip points (cmp)
     - 0.0001
     - 52.1
     - 51.3
     - +0.0
     - +0.0
     - cmpcf_hyst 2.3e+07 %
   * - comparator on node waveforms (cmp_node)
     - 1e-09
     - 52.1
     - 51.3
     - +0.0
     - +0.0
     - cmp_gain 2.6e-06 %
   * - comparator on node waveforms (cmp_node)
     - 0.0001
     - 52.2
     - 51.1
     - +0.1
     - -0.2
     - cmp_gain 0.65 %
   * - node and restorer, ac (node_ac)
     - 1e-09
     - 52.1
     - 51.3
     - +0.0
     - +0.0
     - cf_tau_s1 1.5e-09 %
   * - node and restorer, ac (node_ac)
     - 0.0001
     - 52.1
     - 51.3
     - +0.0
     - +0.0
     - cf_tau_s1 5.2e-05 %
   * - node and restorer, transient (node)
     - 1e-09
     - 52.1
     - 51.3
     - +0.0
     - +0.0
     - arm_tau_s1 4.4e-06 %
   * - node and restorer, transient (node)
     - 0.0001
     - 52.1
     - 51.3
     - -0.0
     - -0.0
     - arm_tau_s1 0.36 %
   * - restorer steps (blr)
     - 1e-09
     - 52.1
     - 51.3
     - +0.0
     - +0.0
     - cf_srate 4.1e-08 %
   * - restorer steps (blr)
     - 0.0001
     - 52.1
     - 51.3
     - -0.0
     - -0.0
     - cf_srate 0.0041 %

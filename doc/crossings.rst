Crossings
=========

The sign-off corners are tt, ss_cold (ss, 1.62 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). They do not cross the ends of the specification's ranges, so each block's short benches were run once more, outside CI, at the five crossings below. ``benches/crossings.toml`` adds these corners to the sign-off configuration, and ``make crossings`` runs every bench of the table at each of them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.62 V
     - 85 C
     - typical
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ff_cold_low
     - ff
     - 1.62 V
     - 0 C
     - typical
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 85 C
     - high

Benches that fix their own supply (droop and compliance at 1.62 V, supply at both ends) keep it at every crossing.

Results
-------

The table below was printed by ``scripts/crossings_table.py`` from the run of ``make crossings`` on commit 8ef8497, the commit of the CI run in the README, with the extracted core, sleep, charge recovery, polarity, the compliance flag and the current DAC, and without mismatch samples. Each value is the row's figure as the sign-off command judged it, with the row's own limit from ``signoff/prastim.toml``. dac_linearity joined the crossings with the DAC, at the length it runs in CI.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_hot_low
     - ff_hot_low
     - ff_cold_low
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - opamp_phase_margin
     - 65.29 deg
     - 65.7 deg
     - 67.88 deg
     - 61.37 deg
     - 72.02 deg
   * - rgc_phase_margin
     - 76.79 deg
     - 76.68 deg
     - no value, timed out
     - 74.5 deg
     - 77.08 deg
   * - linearity
     - 0.08541 % FS
     - 0.1837 % FS
     - 0.1054 % FS
     - 0.05554 % FS
     - 0.3758 % FS
   * - dac_dnl
     - 0.06328 LSB
     - 0.05542 LSB
     - 0.02674 LSB
     - 0.02619 LSB
     - 0.05453 LSB
   * - dac_inl
     - 0.01309 LSB
     - 0.02136 LSB
     - 0.01425 LSB
     - 0.00993 LSB
     - 0.01722 LSB
   * - dac_gain_error
     - 0.3448 %
     - 0.4651 %
     - 0.2445 %
     - 0.2294 %
     - 0.5236 %
   * - droop_80ua
     - 0.0001244 %
     - 0.0002103 %
     - 0.0001243 %
     - 4.991e-05 %
     - 0.000198 %
   * - supply_change
     - 0.1542 %
     - 0.1955 %
     - 0.1979 %
     - 0.1892 %
     - 0.1955 %
   * - rise_time
     - 0.01773 us
     - 0.01771 us
     - 0.01602 us
     - 0.01361 us
     - 0.0205 us
   * - compliance
     - 0.0005972 %
     - 0.0007917 %
     - 0.0005964 %
     - 0.0003996 %
     - 0.0007917 %
   * - compliance_flag_late
     - 0.03615 V
     - 0.005791 V
     - 0.004367 V
     - 0.02656 V
     - 0.005791 V
   * - compliance_flag_early
     - 0.2346 %
     - 0.6913 %
     - 0.6943 %
     - 0.2446 %
     - 0.691 %
   * - overdrive_recovery
     - 3.992e-05 %
     - 3.98e-05 %
     - 0 %
     - 0 %
     - 1.986e-05 %
   * - recovery_tau
     - 1.09 ms
     - 1.072 ms
     - 1.063 ms
     - 1.082 ms
     - 1.051 ms
   * - net_charge_small_cdl
     - 0.09944 %
     - 0.06869 %
     - 0.03386 %
     - 0.0293 %
     - 0.09426 %
   * - stress_1v8
     - 1.718 V
     - 1.669 V
     - 1.721 V
     - 1.742 V
     - 2.054 V
   * - stress_5v
     - 2.384 V
     - 2.373 V
     - 2.397 V
     - 2.427 V
     - 2.731 V

Every row that gave a value holds at every crossing except stress_1v8 at ff_hot_high_rc (2.05 V against 1.98 V), the same overshoot of the 1.8 V logic on a 1.98 V rail that misses this row at ff_hot and that ``signoff/pending`` lists. rgc_loop gave no value at ff_cold_low (ff, 1.62 V, 0 C): its first operating point failed gmin and source stepping and fell back to a transient operating point, and ngspice had not finished after the bench's 10 minutes, in the crossings run with eight runs at once and again alone. The run at ed0c68d, before the DAC, read the margin there. This is open, and the failure log has it. No other log of the run holds a transient fallback. opamp_loop runs 10, 50 and 100 uA and Vin of 0.05 and 0.5 V at each crossing. Its lowest margin, 61.4 degrees, is at ss_cold_low_rc (R1 of 20.9 kOhm) at 100 uA. The DAC holds its DNL within 0.064 LSB, its INL within 0.022 LSB and its gain within 0.53 % at every crossing.

The compliance flag rises 4.4 mV (ff_cold_low) to 36.2 mV (ss_hot_low) of electrode voltage before the current is 1 % low, where the current is already 0.23 to 0.69 % low, so compliance_flag_late and compliance_flag_early hold at every crossing. Beyond the compliance row, the current falls off above 1.2 V across the electrode at 100 uA and 1.62 V. At 1.4 V it is 2.1 % (ff_cold_low) to 15.1 % (ss_hot_low) below its value at 0.2 V, where the first cut with 1.8 V switches held 1 % beyond 1.4 V at tt, ss_cold and ff_hot. At 1.2 V it is within 0.021 % at every crossing. The 5 V switches and MK cost the margin above 1.2 V only, as intended.

With Vin taken to the rail for 40 us, the output saturates at 136 to 174 uA and returns to within 0.001 % of its earlier value (overdrive_recovery), so A1 does not latch. The recovery time constant lies between 1.051 and 1.090 ms, within its 1.25 ms.

The first run of the crossings (commit 1abcea0) read a droop of 2.36 % at ff_hot_low. That was trapezoidal ringing of the integration, recorded in the failure log, and every transient bench now integrates with gear. The run before the modes (commit d7fbd01, on the schematics of every block) held every row but stress_1v8 at ff_hot_high_rc (2.04 V).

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

The table below was printed by ``scripts/crossings_table.py`` from the run of ``make crossings`` on commit ed0c68d, with the extracted core, sleep, charge recovery, polarity and the compliance flag, and without mismatch samples. Each value is the row's figure as the sign-off command judged it, with the row's own limit from ``signoff/prastim.toml``. The recovery bench joined the crossings with the modes. pulse_small_cdl ran there with a 100 us recovery window, where CI now runs 300 us. A single ``signoff sim`` run at tt with the 300 us window read the same net charge (0.0267 %) and stress_1v8 (1.887 V) as the 100 us window.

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
     - 65.69 deg
     - 67.89 deg
     - 61.38 deg
     - 72.02 deg
   * - rgc_phase_margin
     - 76.8 deg
     - 76.68 deg
     - 75.95 deg
     - 74.53 deg
     - 77.09 deg
   * - linearity
     - 0.08538 % FS
     - 0.1837 % FS
     - 0.1054 % FS
     - 0.05554 % FS
     - 0.366 % FS
   * - droop_80ua
     - 0.0001742 %
     - 0.0002228 %
     - 0.0001243 %
     - 4.991e-05 %
     - 0.0002352 %
   * - supply_change
     - 0.154 %
     - 0.1729 %
     - 0.1977 %
     - 0.1892 %
     - 0.1727 %
   * - rise_time
     - 0.01773 us
     - 0.01747 us
     - 0.01602 us
     - 0.01361 us
     - 0.02022 us
   * - compliance
     - 0.0004977 %
     - 0.0008909 %
     - 0.0006958 %
     - 0.0003996 %
     - 0.0007919 %
   * - compliance_flag_late
     - 0.03615 V
     - 0.005805 V
     - 0.004367 V
     - 0.02656 V
     - 0.005805 V
   * - compliance_flag_early
     - 0.2345 %
     - 0.6908 %
     - 0.6943 %
     - 0.2446 %
     - 0.6906 %
   * - overdrive_recovery
     - 0 %
     - 1.991e-05 %
     - 0 %
     - 0 %
     - 0 %
   * - recovery_tau
     - 1.09 ms
     - 1.072 ms
     - 1.063 ms
     - 1.082 ms
     - 1.051 ms
   * - net_charge_small_cdl
     - 0.09474 %
     - 0.07484 %
     - 0.01274 %
     - 0.02498 %
     - 0.08115 %
   * - stress_1v8
     - 1.728 V
     - 1.675 V
     - 1.679 V
     - 1.742 V
     - 2.05 V
   * - stress_5v
     - 2.384 V
     - 2.373 V
     - 2.397 V
     - 2.427 V
     - 2.731 V

Every row holds at every crossing except stress_1v8 at ff_hot_high_rc (2.05 V against 1.98 V), the same overshoot of the 1.8 V logic on a 1.98 V rail that misses this row at ff_hot and that ``signoff/pending`` lists. opamp_loop runs 10, 50 and 100 uA and Vin of 0.05 and 0.5 V at each crossing. Its lowest margin, 61.4 degrees, is at ss_cold_low_rc (R1 of 20.9 kOhm) at 100 uA, and the 0.5 V point there gives 61.5 degrees. No log of the run holds a transient fallback of the operating point.

The compliance flag rises 4.4 mV (ff_cold_low) to 36.2 mV (ss_hot_low) of electrode voltage before the current is 1 % low, where the current is already 0.23 to 0.69 % low, so compliance_flag_late and compliance_flag_early hold at every crossing. Beyond the compliance row, the current falls off above 1.2 V across the electrode at 100 uA and 1.62 V. At 1.4 V it is 2.1 % (ff_cold_low) to 15.1 % (ss_hot_low) below its value at 0.2 V, where the first cut with 1.8 V switches held 1 % beyond 1.4 V at tt, ss_cold and ff_hot. At 1.2 V it is within 0.021 % at every crossing. The 5 V switches and MK cost the margin above 1.2 V only, as intended.

With Vin taken to the rail for 40 us, the output saturates at 136 to 175 uA and returns to within 0.001 % of its earlier value (overdrive_recovery), so A1 does not latch. The recovery time constant lies between 1.051 and 1.090 ms, within its 1.25 ms.

The first run of the crossings (commit 1abcea0) read a droop of 2.36 % at ff_hot_low. That was trapezoidal ringing of the integration, recorded in the failure log, and every transient bench now integrates with gear. The run before the modes (commit d7fbd01, on the schematics of every block) held every row but stress_1v8 at ff_hot_high_rc (2.04 V).

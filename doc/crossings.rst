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

The table below was printed by ``scripts/crossings_table.py`` from the run of ``make crossings`` on commit d7fbd01, on the schematics of every block (the drawn core was not yet in the configuration). Each value is the row's figure as the sign-off command judged it, with the row's own limit from ``signoff/prastim.toml``.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_hot_low
     - ff_hot_low
     - ff_cold_low
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - opamp_phase_margin
     - 65.3 deg
     - 65.7 deg
     - 67.89 deg
     - 61.39 deg
     - 72.03 deg
   * - rgc_phase_margin
     - 76.9 deg
     - 76.53 deg
     - 75.72 deg
     - 74.79 deg
     - 77.14 deg
   * - linearity
     - 0.08521 % FS
     - 0.1821 % FS
     - 0.1042 % FS
     - 0.05535 % FS
     - 0.3634 % FS
   * - droop_80ua
     - 0.0001991 %
     - 0.00026 %
     - 0.0001492 %
     - 6.239e-05 %
     - 0.00026 %
   * - supply_change
     - 0.1528 %
     - 0.1687 %
     - 0.1948 %
     - 0.1883 %
     - 0.1687 %
   * - rise_time
     - 0.01515 us
     - 0.01625 us
     - 0.01489 us
     - 0.01204 us
     - 0.01887 us
   * - compliance
     - 0.0007963 %
     - 0.000792 %
     - 0.0004971 %
     - 0.0001998 %
     - 0.000792 %
   * - overdrive_recovery
     - 0 %
     - 0 %
     - 0 %
     - 0 %
     - 0 %
   * - net_charge_small_cdl
     - 0.03814 %
     - 0.0309 %
     - 0.01711 %
     - 0.02116 %
     - 0.0341 %
   * - stress_1v8
     - 1.662 V
     - 1.67 V
     - 1.695 V
     - 1.699 V
     - 2.041 V
   * - stress_5v
     - 2.563 V
     - 2.564 V
     - 2.577 V
     - 2.564 V
     - 2.926 V

Every row holds at every crossing except stress_1v8 at ff_hot_high_rc (2.04 V against 1.98 V), the same overshoot of the 1.8 V logic on a 1.98 V rail that misses this row at ff_hot and that ``signoff/pending`` lists. opamp_loop runs 10, 50 and 100 uA and Vin of 0.05 and 0.5 V at each crossing. Its lowest margin, 61.4 degrees, is at ss_cold_low_rc (R1 of 20.9 kOhm) at 100 uA (Vin 0.42 V), and the 0.5 V point there gives 61.5 degrees.

Beyond the compliance row, the current falls off above 1.2 V across the electrode at 100 uA and 1.62 V. At 1.4 V it is 2.3 % (ff_cold_low) to 15.4 % (ss_hot_low) below its value at 0.2 V, where the first cut with 1.8 V switches held 1 % beyond 1.4 V at tt, ss_cold and ff_hot. At 1.2 V it is within 0.022 % at every crossing. The 5 V switches and MK cost the margin above 1.2 V only, as intended.

With Vin taken to the rail for 40 us, the output saturates at 136 to 176 uA and returns to within 0.001 % of its earlier value (overdrive_recovery), so A1 does not latch.

The first run of the crossings (commit 1abcea0) read a droop of 2.36 % at ff_hot_low. That was trapezoidal ringing of the integration, recorded in the failure log, and every transient bench now integrates with gear.

The crossings were not run again after charge recovery, polarity and the compliance flag were added, so this table is of the sleeping channel before the modes.

Design failures
===============

Each entry is a failure met while the first cut was brought up, with its cause and the fix that is now in the design or the bench. The figures of a failure come from the block-level development decks that showed it, which are not kept in the repository. Figures given for a fix are from the run of ``.ci/run`` on commit 03284f8 unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - mirror_p copied 2 uA with a 7 % error at tt and ff_hot.
     - The VCP diode (lvt, W 0.5 L 8) put VCP so low that the input cascode MP3 sat in triode with 4 to 9 mV across it at low current.
     - VCP diode widened to W 1 L 4, MP1 and MP2 lengthened to L 2 and the cascodes to L 1. The worst copy error in the block-level deck is now 2 % at ff_hot, 24 uA, and it is a near-linear gain error.
   * - mirror_p cannot keep both MP1 and MP3 saturated over 2 to 24 uA at ff_hot.
     - A fixed VCP must serve a 12 to 1 current range while the lvt input device has only 0.34 V of Vsg at 2 uA.
     - Accepted for the first cut, because both sides of the mirror see the same cascode bias and the error is mostly gain. The linearity bench shows 0.31 % of full scale at ff_hot.
   * - vtoi tail and second stage gave 1.6 and 3.1 uA instead of 2 and 4 uA.
     - Single pfet_01v8 devices of W 8 and W 16 fall into other model bins than the W 4 VBP diode.
     - Every current source is a repeated W 4 L 1 unit.
   * - vtoi error of -1.8 % at VIN 0.04 V, tt.
     - An nfet_01v8 mirror load held the first-stage drain at 0.59 V and left the input pair 0.15 V of Vsd.
     - lvt mirror load and second stage.
   * - vtoi open-loop gain of 68 dB at 2 uA.
     - Input pair at L 1 and load at L 2.
     - Pair at L 2, load at L 4 and W 12.
   * - vtoi lost 0.9 % at ss_cold, VIN 0.6 V, with a weak load diode on IOUT.
     - A diode that drops 1.0 V at 21 uA leaves MF 9 mV of Vds.
     - mirror_p is sized to drop no more than about 0.95 V at 24 uA at ss_cold, and MF is an lvt device.
   * - The regulated cascode held X 1.5 to 1.9 mV below Y and gave 124 MOhm at 100 uA.
     - A2 had only about 40 dB of gain.
     - A2 pair at L 2, load at L 8, MC at W 40 L 1.
   * - The regulated cascode had 44 to 50 degrees of phase margin.
     - The A2 mirror pole and the pole at X lie near the crossover.
     - A 10 x 10 um MIM capacitor on the MC gate moves the crossover to about 2.5 MHz.
   * - A loop-gain probe in the X wire between mirror_n and rgc measured nothing.
     - The loop X, A2, MC gate, X closes inside rgc.
     - A 0 V probe sits in rgc's sense line, as it does in vtoi's feedback wire.
   * - The first loop-gain run reported -179 degrees at low frequency.
     - The probe's plus side was on the sensing gate, the reverse of the orientation that the Tian formula of the benches assumes.
     - Both probes now have their minus side on the amplifier input, and the current is injected there.
   * - VWELL floated down to 1.3 V during and after a pulse.
     - With the VDD-side node at VDD, the cross-coupled selector turned its VDD path off and nothing held VWELL.
     - A gap keeper and two in-phase keepers tie VWELL to VDD whenever VDD is the highest node.
   * - Small-Cdl net charge of 0.5 % at tt, 44 pC at the anodic start.
     - VWELL lagged ELB by 200 ns and the off sink-side PMOS conducted from SINK back to ELA.
     - Selector devices MW3 to MW6 widened to 20 um.
   * - Small-Cdl net charge of 6 % and then 1.8 % at ff_hot.
     - First an lvt sink-side PMOS, then L 0.15 PMOS devices on VWELL, leaked from the electrode node while it sat above VDD.
     - Standard-threshold PMOS on the sink side, and every PMOS of the bridge at L 0.25 or longer.
   * - Break-before-make separation of 12 ns at tt.
     - The delay line was too short.
     - Delay inverters at L 6 (NMOS) and L 3 (PMOS), 22 to 44 ns of separation.
   * - pulse_small_cdl stopped with "This VVP simulation has already run and can not be reused".
     - The bench set VIN by an operating point and a reset, and the Icarus co-simulation cannot restart.
     - VIN comes from a behavioural source that reads a replica of R1, so no reset is needed.
   * - The pulse measurement reported a 51 uA cathodic phase at 40 uA.
     - Edge spikes of up to 0.96 mA and a few nanoseconds cross the half-amplitude level and were taken as the phase.
     - A phase is the longest interval beyond the level. A test case with spikes was added.

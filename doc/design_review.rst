Design review
=============

The plan was reviewed before design work against the specification, and a second reading added three cases. The table keeps every case that held, with the fix and the bench or run of this repository that covers it. Items marked "not yet built" are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 1
     - pfet_01v8 has a threshold of about 1.06 V (tt) and 1.11 V (ss, 0 C). A standard PMOS mirror_p would put the MF drain below its source at ss_cold, VIN 0.5 V, and the output would top out near 60 to 70 uA.
     - high
     - mirror_p and the VCP diode are pfet_01v8_lvt.
     - linearity and rise at ss_cold reach 100 uA. The MF operating point at the ss_cold crossing is not yet run.
   * - 2
     - A standard PMOS input pair in A1 has no tail headroom at ss_cold, VIN 0.5 V. An lvt pair with its well on its source fails at ff_hot, VIN 0.05 V.
     - high
     - A1's pair is pfet_01v8_lvt with its n-well on VDD.
     - opamp_loop runs VIN 0.04 V and 0.6 V at every corner. The crossing runs are not yet built.
   * - 3
     - R1 is about 28 kOhm at ss_cold, so a fixed VIN of 0.5 V gives only 89 uA and benches that name a current miss it.
     - high
     - VIN accepts 0.04 to 0.6 V. Every bench that names a current takes VIN from a replica of R1 at its own corner.
     - rise, droop, supply, linearity, power, rgc_loop and pulse_small_cdl at every corner.
   * - 4
     - With Rs 1k, Cdl 10 nF and 40 uA the second phase starts with the sink-side node at VDD + 0.76 V, and bridge PMOS wells on VDD would discharge Cdl past the sink.
     - high
     - Every bridge PMOS has its well on VWELL = max(VDD, ELA, ELB), and its gate is taken to VWELL to turn it off.
     - pulse_small_cdl with the row net_charge_small_cdl.
   * - 5
     - A period equal to the pulse length put phase_a and phase_c in adjacent clocks.
     - medium
     - The sequencer stretches any period not longer than cathodic + max(gap, 1) + anodic to that sum plus one clock.
     - Sequencer testbench, not yet built.
   * - 6
     - A reset in mid-phase leaves up to one phase of charge on Cdl.
     - medium
     - Dropping enable finishes the running pulse. rst_n is a power-on reset and its residue is stated.
     - Sequencer testbench, not yet built.
   * - 7
     - Rows that name extracted transistors sit in a configuration of kind models, which extracts nothing.
     - none
     - The drawn core will add its layout key to the models configuration and a locked analog configuration of its own.
     - Core layout, not yet built.
   * - 8
     - The run time of an extracted pulse at every corner and mismatch sample would exceed the CI budget.
     - medium
     - One pulse per run, the time step set by the edges, and faults aimed at short benches.
     - Run times at tt are kept in the README. The extracted run is not yet built.
   * - 9
     - At VDD 1.98 V, 40 uA into Rs 1k and Cdl 10 nF, the sink-side electrode node reaches about 2.5 to 2.7 V. The conducting sink-side PMOS then has 0 V on its gate and the full node voltage across its oxide, and MC sees about 2.5 V from drain to source. The ngspice models have no oxide breakdown, so only a voltage row shows it.
     - high
     - Open. The suggested fix, 5 V devices for the bridge and a 5 V cascode between SINK and MC, changes the architecture and is not built.
     - Row bridge_node_peak (at most 1.98 V) on pulse_small_cdl, unmet and pending.
   * - 10
     - Timing pins changed during a pulse could give a 200 us cathodic and a 100 us anodic phase, or run a phase on to the counter's wrap.
     - high
     - The sequencer latches both widths, the gap and the period when a pulse starts, and counts each state down from its latched length.
     - Sequencer testbench, not yet built. Its description requires every pin to change in every state.
   * - 11
     - A supply bench that sets VIN again at each supply calibrates the V-to-I converter out of the supply row.
     - high
     - The supply bench takes VIN from the replica of R1 alone, so the same VIN serves both supplies at each process and temperature.
     - supply at every corner.

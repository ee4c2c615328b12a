Design review
=============

The plan was reviewed before design work against the specification, and a second reading added three cases. The first cut was then reviewed as netlists, decks and CI records, and the change to a 5 V output stage was reviewed again (cases 12 to 20). The drawn core and the plan for sleep between pulses were reviewed last (cases 23 to 32). Each table keeps every case that held, with the fix and the bench or run of this repository that covers it.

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
     - opamp_loop runs VIN 0.05 V and 0.5 V at every corner and at the five crossings of the crossings record.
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
     - The sequencer stretched any period not longer than cathodic + max(gap, 1) + anodic to that sum plus one clock. With sleep the bound is wake_lead (with sleep_en) + cathodic + max(gap, 1) + anodic + 1, stretched to that sum plus one clock, so wake is low for at least a clock between pulses.
     - The sequencer testbench's period_stretch and no_overlap checks at period = pulse - 1, pulse and pulse + 1 with gap 0 and 1 (row sequencer_bench). The planted fault that stretches one clock too late is caught there.
   * - 6
     - A reset in mid-phase leaves up to one phase of charge on Cdl.
     - medium
     - Dropping enable finishes the running pulse. rst_n is a power-on reset and its residue is stated.
     - The sequencer testbench's enable_stop and reset checks, with enable dropped and rst_n asserted in every state (row sequencer_bench), and the Icarus reset test (row sequencer_reset).
   * - 7
     - Rows that name extracted transistors sit in a configuration of kind models, which extracts nothing.
     - none
     - The drawn core will add its layout key to the models configuration and a locked analog configuration of its own.
     - ``signoff/core.toml`` runs DRC, LVS and extraction on the drawn core, and every row of ``signoff/prastim.toml`` simulates its extraction.
   * - 8
     - The run time of an extracted pulse at every corner and mismatch sample would exceed the CI budget.
     - medium
     - One pulse per run, the time step set by the edges, and faults aimed at short benches.
     - Run times at tt are kept in the README. The extracted pulse takes 69 s at tt.
   * - 9
     - At VDD 1.98 V, 40 uA into Rs 1k and Cdl 10 nF, the sink-side electrode node reaches about 2.5 to 2.7 V. The conducting sink-side PMOS then has 0 V on its gate and the full node voltage across its oxide, and MC sees about 2.5 V from drain to source. The ngspice models have no oxide breakdown, so only a voltage row shows it.
     - high
     - See case 12.
     - See case 12.
   * - 10
     - Timing pins changed during a pulse could give a 200 us cathodic and a 100 us anodic phase, or run a phase on to the counter's wrap.
     - high
     - The sequencer latches both widths, the gap and the period when a pulse starts, and counts each state down from its latched length.
     - The sequencer testbench's pin_latching check, with every timing pin changed in every state (row sequencer_bench).
   * - 11
     - A supply bench that sets VIN again at each supply calibrates the V-to-I converter out of the supply row.
     - high
     - The supply bench takes VIN from the replica of R1 alone, so the same VIN serves both supplies at each process and temperature.
     - supply at every corner.

Review of the first cut and of the 5 V output stage
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 12
     - Rs 1k, Cdl 10 nF, 40 uA: the electrode node reached 2.39 to 2.73 V in the first cut, across the oxides of the 1.8 V bridge devices and from drain to source of MC.
     - high
     - Every device with a terminal on ELA, ELB, SINK, VWELL or a level-shifted gate is a g5v0d10v5 device, and MK (nfet_g5v0d10v5, W 30, L 0.5, gate on VDD) stands between SINK and MC's drain KD. The row on the node voltage, which the load sets, gave way to two rows on the voltage across any two terminals of the core's 1.8 V and 5 V devices, read from the simulated netlist so that a device added later is covered.
     - Rows stress_1v8 (at most 1.98 V) and stress_5v (at most 5.5 V) on pulse_small_cdl at every corner. stress_5v is met. stress_1v8 is met at tt and ss_cold and missed at ff_hot by tens of millivolts of switching overshoot in the 1.8 V drive logic, after three attempts recorded in the failure log, and stays pending.
   * - 13
     - The rise figure was the first time the current reached 90 uA, so a spike that crosses 90 uA followed by a slow ramp would pass.
     - medium
     - t90_us is the time from the phase edge after which the current stays at or above 90 uA, and the bench prints the peak and the final current.
     - Test case ``rise_spike_ramp.csv`` with a known answer; rise at every corner.
   * - 14
     - ss, 0 C with low resistors: R1 is 20.9 kOhm and the loop bench's Vin of 0.6 V asked for 144 uA, so A1 saturated and the bench stopped.
     - medium
     - opamp_loop runs 10, 50 and 100 uA and the ends of the specified Vin range, 0.05 and 0.5 V. An overdrive bench takes Vin to the rail for 40 us in mid-phase and reports the current during it and the error after it.
     - opamp_loop and overdrive (row overdrive_recovery, at most 1 %) at every corner and at the crossings.
   * - 15
     - The gain error over 20 mismatch samples at tt spanned -8.0 to +5.7 %, one sigma 3.9 %.
     - medium
     - Mismatch given to one block at a time, in development decks that are not kept, put 2.0 % on mirror_n, 2.0 % on mirror_p and 1.4 % on vtoi (mostly its input pair). The mirror units went to W 30 L 6 (mirror_n) and W 120 L 12 (mirror_p), A1's pair to W 48 L 12 and its load to W 24 L 8, with the same overdrives.
     - Stretch row gain_spread_stretch (one sigma at most 1 %) over the 20 fixed-seed samples of pulse at tt.
   * - 16
     - The rgc leaf held its 0 V loop probe between X and SENSE. LVS refuses the ideal element and extraction merges the two nets.
     - high
     - SENSE is a port of rgc and of core, and the probe sits in ``channel.spice`` between X and SENSE.
     - rgc_loop at every corner on the extracted core.
   * - 17
     - With only the three leaves listed, the wires and seams between them were never checked or extracted.
     - high
     - The core is drawn as one cell with its leaves as subcells, and its LVS schematic is the leaf netlists joined as in ``core.spice`` without the estimated loads.
     - signoff/core.toml: zero DRC errors, LVS match (185 devices since the sleep devices and the new well selector), core_droop on the core alone. Every row of signoff/prastim.toml simulates the core's extraction.
   * - 18
     - ss, 0 C, small Cdl: a 5 V selector PMOS with its gate on VDD does not follow a step of 0.76 V above VDD, and the bridge junctions that forward-bias meanwhile are emitters of substrate PNPs that ngspice does not model.
     - medium
     - The well selector compares ELA, ELB and VDD in a current-steering comparator with hysteresis and drives three 5 V PMOS switches onto VWELL through level shifters, so each switch has full gate drive. The 5 pF capacitor on VWELL is gone. The small-Cdl net charge adds the junction charge of every PMOS with its bulk on VWELL, from the kit's jss, jsws and njs, times a PNP gain of 16.6.
     - pulse_small_cdl prints net_charge_sim_pct, junction_pc and substrate_pct, and its net_charge_pct includes the estimate. Rows net_charge_small_cdl (1 %) and net_charge_small_cdl_stretch (0.2 %) at every corner.
   * - 19
     - The headroom table gave 25 mV for each 5 V switch, but the sink-side NMOS is a follower and drops 126 to 163 mV.
     - low
     - The table holds the operating point. In development sweeps MK at W 30 sat in triode or at the edge of saturation at 100 uA, and a wider MK moved the 1 % compliance edge by about 10 mV only.
     - compliance bench (row compliance, current at 1.0 V within 1 % of 0.2 V, 100 uA, 1.62 V) at every corner, with the current at 1.2 and 1.4 V printed.
   * - 20
     - The adc_bridge before the co-simulation emitted an unknown when a time point fell between its two thresholds, and Icarus counted 0 to x and x to 1 as two rising edges, so a gap came out 27 to 28 us long.
     - high
     - Every bridge into the co-simulation has one threshold (in_low equal to in_high at VDD/2). The sequencer's testbench wrapper prints a line at each rising edge it takes.
     - Row clock_edges on pulse at every corner: the analog clock's rising edges after power-up less the edges the sequencer took, exactly 0.
   * - 21
     - The six leaves were grids of devices joined only by net labels.
     - low
     - Each leaf is drawn as a circuit with rails at top and bottom, signal from left to right and wires inside the block. The bridge's repeated groups are symbols of their own (bridge_gate, level_shifter, bridge_driver, well_select).
     - ``make netlist``; the device lists and connections were compared with the netlists before the redraw.
   * - 22
     - The corners did not cross the specification's ranges (slow at 85 C, fast at 1.62 V, passives against transistors).
     - medium
     - ``make crossings`` runs each block's short benches once at five crossings outside CI.
     - ``doc/crossings.rst``.

Review of the drawn core, and of sleep between pulses
------------------------------------------------------

The drawn core, the model, the sequencer and the datasheet were read as netlists, schematics, layout and CI records, with a split of the supply current by block at tt. The plan then gained sleep between pulses, and the change was read again against the specification and the design. Cases 23 to 27 are the review's findings, and cases 28 to 32 are the repairs that sleep needed. Charge recovery, polarity and the compliance flag were then planned and read the same way. Cases 33 to 37 are that reading's findings, and cases 38 to 42 the repairs that the modes needed.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 23
     - The channel spent 44.3 uA of overhead for a 50 uA phase at tt (80 uW), and the same between pulses, although it is idle 78 % of the time at 500 Hz. The well selector alone drew 16.5 uA in a phase and 19.8 uA between pulses from a long PMOS across the rail, so its current also followed the supply.
     - high
     - The well selector runs from a chain of ten long 5 V PMOS devices (about 24 nA at tt), and WAKE adds one more device to its bias diode. A 0.4 pF capacitor on its comparator's tail turns an electrode step above VDD into a current burst through that node's input, so it follows the second phase's start without a standing current. The channel sleeps between pulses (case 28).
     - ``make block-current`` (selector current awake and asleep, in the datasheet). Rows sleep_current and average_power on period_power at tt. Rows net_charge_small_cdl, its stretch row, stress_1v8 and stress_5v on pulse_small_cdl in sleep mode at every corner.
   * - 24
     - stress_1v8 read 2.04 V at ff_hot against 1.98 V. A chain of the kit's inv_1, inv_4 and inv_4 at ff, 85 C on a 1.98 V rail overshoots it by 7, 21 and 56 mV, so no design with the kit's logic meets a limit equal to the rail. The old comparator's mirror node floated at VDD while its side was off and was kicked 69 mV above the rail.
     - medium
     - The row carries ``out_of_reach`` with its three attempts (2.28, 2.10 and 2.04 V at ff_hot) and keeps its pending row with the best figure. Every mirror node of the new selector has a keeper to VSS, and each comparator output has a 2 x 2 um MIM capacitor against the kick of the anodic step, so no analog node of the selector floats.
     - Row stress_1v8 on pulse_small_cdl at every corner, printed as unmet at ff_hot, and its row in ``signoff/pending``.
   * - 25
     - The supply current was split by block only in a development deck outside the repository.
     - low
     - A bench puts every block, the bridge's drivers, level shifters and well selector and the current delivered through the VDD-side gates on 0 V meters of their own.
     - ``make block-current`` on the schematics at tt, with its table in the datasheet.
   * - 26
     - Each phase start carries about 5 pC above the settled current in a spike of 70 to 100 ns. It cancels between the phases, but sleep changes the sink's starting state and could unbalance it.
     - low
     - The pulse benches print the charge beyond the settled amplitude in the 2 us after each phase's control edge (edge_charge_cathodic_pc, edge_charge_anodic_pc), and the datasheet states it.
     - pulse, pulse_awake and pulse_small_cdl at every corner, and the measurement's tests on a record with known edge charges.
   * - 27
     - The core's one layout script of 1,484 lines drew three blocks and their wiring.
     - low
     - One script per drawn block (mirror_n, rgc, level_shifter, bridge_gate, bridge_driver, well_select, hbridge), a file of painting helpers, and ``layout/core.tcl``, which places and wires them. The GDS written after the split was identical to the one before it. The compact floorplan is left for the drawing of the whole channel.
     - ``signoff/core.toml`` DRC and LVS, and the planted layout fault.
   * - 28
     - Between pulses every block kept its bias, although no phase needed it.
     - high
     - WAKE low opens bias's VBP and VCP branches and pulls VBP and VCP to VDD and VCN to VSS while the IREF diode keeps its 1 uA. A1 and A2 lose their tails through VBP, MF's gate and the MC gate are pulled to VSS, and mirror_p's gate to VDD. mirror_n needs no switch, because nothing feeds it asleep and it settles from either rail well inside the wake lead. The well selector runs on its trickle bias.
     - Rows wake_settle (every corner), sleep_current and average_power (tt), and the specification's pulse rows, which run in sleep mode.
   * - 29
     - With sleep_en low, wake rises at reset release and the first phase could start one clock later, while A1 slews and the mirror gates charge: 1.4 to 2.2 us of the first phase lost, 0.7 to 1.1 % net charge.
     - high
     - After every rise of wake, from sleep, from reset or from sleep_en going low, the first phase waits wake_lead clocks. wake rises exactly wake_lead clocks before the first phase with sleep on, falls one clock after the second, stays high with sleep_en low and is low through reset.
     - The sequencer testbench's checks wake_rise, wake_hold, wake_fall, wake_awake, wake_reset and wake_settle, the reset test on wake, the flow, and row net_charge_awake on pulse_awake at tt.
   * - 30
     - No row would see a wake that is still settling at the first phase, a channel that draws current asleep, or the always-awake channel's first phase.
     - medium
     - Rows of the project's own: wake_settle (a 10 uA phase 30 us after wake against a copy awake throughout, mean over the first 20 us, 0.1 %), sleep_current (1.5 uA, reference included), average_power (20 uW over a 2 ms period at 500 Hz) and net_charge_awake (1 %). The specification's power row stays on a 50 uA phase, awake.
     - benches wake, period_power and pulse_awake.
   * - 31
     - A slip in the sleep circuits of a block that stays a schematic in sign-off could pass every row of the specification.
     - medium
     - The planted fault ``tests/faults/vcp_switch_on_sleep.patch`` drives bias's VCP branch switch from the inverse of WAKE, so the branch is open whenever the channel is awake and VCP keeps whatever level it had.
     - Row wake_settle must fail at every corner with the patch applied.
   * - 32
     - The drawn core lacked the sleep devices of rgc and the new well selector.
     - medium
     - rgc's inverter and MC gate pull-down and the new selector are drawn in their blocks' scripts, and WAKE is a port of the core that joins rgc and hbridge.
     - ``signoff/core.toml``: DRC, LVS, core_droop and the planted layout fault. Every row of ``signoff/prastim.toml`` simulates the new extraction.
   * - 33
     - With anodic_first, a recovery window placed after the anodic phase would fall in the gap and, when longer than the gap, over the second phase: tens of percent of net charge, or 1.7 % for a 20-clock window in a 30-clock gap.
     - high
     - short rises one clock after the second phase, whatever the polarity, and lasts short_width clocks.
     - The sequencer testbench's checks short_apart, short_window and polarity, and row net_charge_anodic_first on pulse_anodic_first at tt, whose post refuses a recovery window inside the pulse.
   * - 34
     - Keeping wake high through a 1.5 ms recovery window would keep the channel awake for most of a 2 ms period, about 53 to 78 uW against the 20 uW average row, and 10 bits of short_width cannot set 1.5 ms.
     - medium
     - wake falls on the clock where short rises, SHORT needs only the bridge's drivers, level shifters and well selector, which all work asleep, and short_width has 11 bits.
     - Row average_power on period_power with a 1.5 ms window at tt, row recovery_tau on the recovery bench asleep at every corner, and period_power_plain without a window outside CI.
   * - 35
     - A COMPL sample taken in a phase's last clock through a two-flop synchroniser reads COMPL from about 2 us before the phase ends, and a phase of 1 or 2 clocks would read it from between phases, where COMPL is high.
     - low
     - The synchroniser's output is kept two clocks after each phase's last edge, which is COMPL as sampled at that edge.
     - The sequencer testbench's compliance_report check with phases of 1 to 3 clocks and compl toggled between edges, and row compliance_report at tt.
   * - 36
     - compliance_lost was not in the co-simulation's output vector, and its hold and clear rules contradicted each other.
     - low
     - compliance_lost is in the output vector. It changes only when a pulse's second value is kept, to the OR of both kept values, and holds until the next pulse's values are kept.
     - The sequencer testbench's compliance_hold and short_lost_reset checks, and row compliance_report.
   * - 37
     - wake_lead is a free pin. With sleep on and wake_lead 0, wake rose on the same edge as phase_c and the first phase started with the mirrors unsettled (0.76 % of net charge at tt against 0.0014 % with a 30-clock lead).
     - high
     - Every lead after a rise of wake lasts max(wake_lead, 20) clocks.
     - The sequencer testbench's lead_minimum check at wake_lead 0, 1, 19 and 20 with sleep_en high and low, and ``make pulse-lead0`` outside CI (0.0015 % at tt).
   * - 38
     - The operating points of linearity, compliance and rgc_loop converged only through ngspice's transient fallback, which can leave a latch midway.
     - medium
     - The cause was the dc iteration limit at the well selector's nanoampere nodes, not a second state (failure log). The prastim configuration raises ``itl1`` and ``itl2`` to 500.
     - linearity at tt and ss_cold and rgc_loop at ff_hot ran without a fallback. linearity and compliance now read held levels in transients, a search of the operating point found one solution from every start (failure log), and the CI runs at af65aa2 and 617b7e3 printed no fallback note.
   * - 39
     - The compliance flag's trip window planned from a single mirror unit (13 to 41 mV of X below Y) did not hold in the channel, where the current is 0.1 % low at about 3 mV and 1 % low at 16 to 21 mV at 100 uA.
     - high
     - The trip is set by a 1.19 load ratio to 8.9 to 10.9 mV over the corners, with 1.7 mV one sigma of random offset over 30 samples at tt.
     - Rows compliance_flag_late and compliance_flag_early at every corner, and the planted fault ``tests/faults/compl_inputs_swapped.patch``, which must fail compliance_flag_late.
   * - 40
     - The README carried a stray line of script output under its results table.
     - low
     - Every line of the README and the datasheet is prose, a table or a figure with the run that made it.
     - The README and the datasheet as refreshed from the CI run at 617b7e3.
   * - 41
     - The crossings had not been run since before sleep.
     - medium
     - ``make crossings`` runs the short benches and the recovery bench with the modes in, without mismatch samples.
     - The run at ed0c68d in ``doc/crossings.rst``: every row holds but stress_1v8 at ff_hot_high_rc (2.05 V), and the compliance flag's rows hold at every crossing.
   * - 42
     - With the modes, a whole CI run took 1814 s, over its 30 minutes on 8 cores. The clocked benches re-solve the whole channel at every clock edge, and the linearity sweep needed gmin stepping at every point.
     - high
     - The clocked benches set ngspice's device bypass, and linearity reads held levels in a transient (failure log, with the figures moved by bypass).
     - The CI run at af65aa2 took 704 s, and the one at 617b7e3, with the small-Cdl pulse's 300 us recovery window, 849 s, with the benches of ``prastim`` in 758 s. The README's bench table gives each bench's run time in the later run.
   * - 43
     - The sequencer's power. The kit's flip-flops cost about 47 fJ a clock, and with the modes and the DAC the sequencer holds about 110 registers, which would draw 5.2 uW at tt before the clock tree against a 5 uW budget. The flow's own estimate uses a default switching activity, and its slow Liberty leaks 4 to 5 uW in the cells alone.
     - high
     - The 65 flip-flops that load only when a pulse starts run on a clock gated by sky130_fd_sc_hd__dlclkp_1, the clock tree is built from clkbuf_2 and clkbuf_4, and the flow bench reads the routed sequencer's power with the activity of its RTL over one 2 ms period and the typical Liberty, and prints the slow figure beside it (failure log).
     - Row logic_power: 4.06 uW at tt, 8.97 uW with the slow Liberty, in the CI run at 8ef8497. The reset test counts unknowns on the gated clock (0), and the flow routes the gated tree with no violation and 785.0 ns of setup and 0.211 ns of hold slack.
   * - 44
     - idac built from 255 + 50 separate cascoded units would add about 600 devices to a channel of about 200 and slow every channel bench four to six times, the idle ones included.
     - high
     - Each group, its cascode and the reference are one kit instance with mult and m equal to the unit count, 65 devices in idac. The kit divides the mismatch terms by sqrt(l w mult), and groups only switch as wholes.
     - The channel benches run about 10 % longer with idac asleep in the netlist (pulse at tt alone, 104 s against 94 s without it), and the CI run at 8ef8497 took 1499 s with dac_linearity's 23 runs at 1,470 core-seconds (README bench table). dac_dnl_mismatch reads 0.26 LSB at worst over 20 samples.
   * - 45
     - The DNL row takes the worst of 255 steps in each of 20 samples. At a unit spread of 3 % one of 20 samples would exceed 0.5 LSB with a chance of 51 %. At 2 % the units need about 16 um2 of gate and load the gate line with about 35 pF, which a 2 uA reference would not settle in a 20-clock lead at code 25.
     - high
     - The unit is pfet_01v8_lvt W 2 L 16, 32 um2 of gate, 1.67 % one sigma at 80 nA over 40 seeds of one unit at tt (development runs, not kept), which also lifts the gate line to about 0.88 V at ss_cold for bias's 4 uA copy. The reference is 50 units at 4 uA, 80 nA a unit, and idac takes its gate line to VDD asleep.
     - In the CI run at 8ef8497: dac_dnl_mismatch 0.26 LSB at worst over 20 samples, wake_settle_dac 0.0009, 0.0011 and 0.042 % at tt, ss_cold and ff_hot against 0.1 %, and power_dac 34.5 uW at tt against 35 uW.
   * - 46
     - Documents claimed charge balance beyond compliance, COMPL's trip window under mismatch, and no COMPL delay after phase starts.
     - low
     - Each statement gives its condition; COMPL's recovery is a written failing case.
     - None; documents only.
   * - 47
     - hbridge labelled SHORT on no shape of its own cell, so it did not extract or match alone.
     - low
     - A metal3 pad under SHORT, as for PHC and PHA.
     - ``signoff/core.toml`` checks hbridge alone.

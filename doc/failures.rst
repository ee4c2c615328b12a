Design failures
===============

Each entry is a failure met while the design was brought up, with its cause and the fix that is now in the design or the bench. The figures of a failure come from the block-level development decks that showed it, which are not kept in the repository. Figures given for a fix of the first cut are from the run of ``.ci/run`` on commit 03284f8. Later fixes give figures from single ``signoff sim`` runs of one bench at one corner during development, unless the entry names a CI run.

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
   * - 1.8 V driver devices of the 5 V bridge saw up to 2.46 V.
     - Long-L delay inverters driven by fast edges kicked their outputs 0.66 V past the rails through their own gate-drain capacitance.
     - The break-before-make delay is an RC (res_high_po and MIM) into a buf_1.
   * - Small-Cdl net charge of 0.25 % at tt and 0.62 % at ff_hot in the first cut, with about 10 pC in a 1 mA spike at the anodic start.
     - The electrode charged VWELL's 5 pF capacitor at the anodic start, and the sink's amplitude differed between the phases because rgc's output conductance saw SINK near 0.5 V in one phase and near 2.4 V in the other.
     - The VWELL capacitor is gone and MK takes the SINK swing off MC. The same row reads 0.025 to 0.042 % with the substrate estimate in the CI run named in the README.
   * - The first well comparator stuck at mid levels and VWELL fell to 1.3 V.
     - The winning input's drain could not fall below the tail, and current sinks with their gates on VDD sat in triode.
     - lvt 1:1 mirrors, sinks mirrored from a bias diode, and VDD selected by NOR logic unless ELA or ELB wins.
   * - VWELL was dragged below VDD when ELA, ELB and VDD were equal.
     - A level shifter fed a mid-level input drew crowbar current from VWELL.
     - Level shifters take logic levels only, and VDD is selected unless ELA or ELB wins.
   * - The pulse runs at tt and ff_hot took over 6 minutes with W 4 comparator inputs.
     - The comparison without hysteresis oscillated near its threshold.
     - Inputs back to W 1. The oscillation itself was removed later by hysteresis (below).
   * - stress_1v8, first attempt: 2.28 V at ff_hot, 2.16 V at tt (limit 1.98 V).
     - Internal nodes of the nand2 and nor2 gates that order the bridge gates were bootstrapped past the rails by the fast phase input (2.25 V on the nor2's PMOS stack at tt), and level-shifter pull-downs coupled VWELL steps into the 1.8 V drivers.
     - Second attempt: the fast phase input moved to the gate input next to the output, the switch gates driven by inv_4, and a 5 V cascode with its gate on VDD above each level-shifter pull-down. stress_1v8 went to 1.85 V at tt and 2.10 V at ff_hot.
   * - stress_1v8, second attempt: 2.10 V at ff_hot.
     - The well comparator rang at about 70 MHz while ELB sat about 0.1 V above VDD in the anodic phase. Each switch of VWELL between ELB and VDD kicked ELB through the switches and the comparator flipped back.
     - Third attempt: hysteresis in the comparator (the side not selected sinks a third more of the tail). stress_1v8 is 1.85 V at tt, 1.67 V at ss_cold and 2.04 V at ff_hot, where the rest is tens of millivolts of switching overshoot at the comparator's mirror node and the gate logic on a 1.98 V rail. The row stays pending.
   * - pulse at ff_hot stopped with 128 "time reversal in Icarus Shim VPI" errors.
     - The sequencer's testbench wrapper had an output that toggled at every clock edge, so the co-simulation scheduled an output event each clock and ngspice backed up past it after a rejected time step.
     - The wrapper prints one line per clock edge instead, and the pulse post counts those lines against the analog clock.
   * - The op-amp phase margin fell to 54.9 degrees at ff_hot when A1's load grew to W 24 L 8 for matching.
     - Four times the gate area moved the load mirror's pole towards the 0.6 MHz crossover.
     - The nulling resistor Rz went from L 40 to L 110. A W 48 L 8 load still missed (45.3 degrees) and was not kept.
   * - The first matching sizes gave a gain-error sigma of 1.14 % over 20 samples at tt.
     - The block-by-block estimate (0.84 %) was optimistic against the sign-off draws.
     - Larger units: mirror_n W 30 L 6, mirror_p W 120 L 12, A1's pair W 48 L 12. Sigma 0.70 %.
   * - A wider MK (W 60) moved the 1 % compliance edge by only about 10 mV.
     - The edge is set by A2's output ceiling and the MC stack, not by MK.
     - MK stays at W 30 to keep SINK's capacitance small.
   * - Magic's batch run hung with no output.
     - ``port NAME make`` without an index waits for console input.
     - Every port has an index, and Magic runs with its input from /dev/null.
   * - Abutted device rows failed mcon.2 at every seam.
     - The generator's guard-ring contacts run to the cell edge at full coverage.
     - Rings at 60 % contact coverage, joined by metal1 of their own.
   * - The droop bench read 2.36 % at the crossing ff, 85 C, 1.62 V, against 0.24 % at ff_hot.
     - Trapezoidal integration rang from one 200 ns step to the next by up to 2 % of the current, and the bench samples the current at two instants. The mean current was flat to 0.01 %, and a run with 20 ns steps showed no ringing.
     - Every transient bench with long steps integrates with gear. The same crossing then reads 0.0003 %.
   * - stress_1v8 after the third attempt: 2.04 V at ff_hot. The highest node is the well comparator's mirror node at 2.05 V, and logic nodes of the bridge drivers reach 2.00 to 2.03 V at the phase edges.
     - The mirror node floats at VDD while its side of the comparator is off, and the electrode's step at the second phase couples it above the rail. The logic nodes overshoot the rail through the gate-drain capacitance of the kit's cells. A single run of the kit's inv_1 driving inv_4 with a 1 ns edge at ff, 85 C and 1.98 V, outside CI and not kept, showed 21 mV of overshoot on the inv_4 output, so no node driven by the kit's standard cells stays within 1.98 V at that rail.
     - None. Three attempts are recorded above, and the overshoot of the kit's own cells bounds the row at the ff_hot rail. The row stays open with its best figure, 2.04 V.
   * - The first multi-corner run of the supply_step bench stopped with an error that the deck never uses the corner's vdd.
     - The bench drives its own rail between 1.62 and 1.98 V, which single-corner runs did not flag.
     - The row gives the reason, as the supply_change row does.
   * - The sequencer's first flow run ended detailed routing with two met3 spacing violations.
     - Sized by utilisation alone, the core had a margin of about 1 um, and two edge pins (cathodic_width[0] and phase_a) landed beside the VDD grid's met3 vias.
     - A 120 x 120 um die with a 10 um margin round the core. The flow then routes with no violation.
   * - The sequencer with sleep built in Verilator but not in Icarus, which stopped with "This assignment requires an explicit cast".
     - A conditional operator chose between two enum literals for the next state, which Icarus types as a plain vector.
     - The choice between the lead and the cathodic phase is an if and else with one literal in each branch.
   * - The sequencer testbench's random period could wrap below zero and hand the reference model a period that the 16-bit port cannot hold.
     - The generator subtracted from the pulse length without a floor.
     - The generator is clamped, and every pin is cut to its port width before the RTL and the model see it.
   * - The first compliance fit of the model, a logistic knee, missed the electrode sweep at tt by 10.4 % of the plateau.
     - The sink current falls nearly linearly over the last 0.15 V of headroom and reaches zero at zero headroom, which a logistic cannot follow.
     - The knee is min(h / vknee, 1) with its corner rounded by a softplus of width vsoft. The fit now meets the sweep within about 1 %.
   * - The first planted model fault, mirror_p's output device drawn W 100 instead of W 120, stopped the model fit instead of moving g.
     - The narrow output device makes the copy error depend on the current, and the fit refuses a line that misses the sweeps by more than 1 % of full scale (1.17 % here).
     - The planted fault is a slip of R1's length, a pure gain change that the fit follows and the row model_gain_tt catches.
   * - The model's supply term came out at 1.6 %/V, three times the transistors' 0.18 % change at 50 uA between 1.62 and 1.98 V.
     - g, vos and a were fitted together over every current of the three sweeps, and the transistors' offset also rises with the supply, which one vos cannot follow.
     - g and vos come from the sweep at the corner's own supply and a from the current at the vin of 50 uA. a is now 0.46 to 0.52 %/V.
   * - The first low-power well selector (budget 2 uA awake and 0.2 uA asleep) left both comparator outputs at 1.15 V when the channel fell asleep at tt, and its inverters drew 0.3 uA.
     - Its output sinks took 0.6 of the tail. With ELA, ELB and VDD equal, a third of the tail plus the keeper, raised by the copy's higher drain voltage, matched the sink before the hysteresis branch could engage.
     - Sinks at 0.8 of the tail, and 0.25 more on the side that is not selected.
   * - The same selector at ff_hot asleep held its outputs at 0.65 V and drew 11 uA.
     - Its lvt W 2 L 1 mirror diode carried 9 nA with 75 mV across it, below saturation and with a short channel, so the copy was twice the input.
     - Mirrors of lvt W 2 L 4. The diode keeps 0.16 V or more at ff_hot asleep and the copy is within 20 % at every corner.
   * - A standard-threshold mirror in the selector left the inputs 0.08 V of drain-source voltage at ss_cold.
     - Its source-gate voltage at tens of nanoamperes is close to the 5 V input device's gate-source voltage, so a winning node would share the tail with the VDD input.
     - The mirrors stay lvt.
   * - The selector followed a 0.76 V step of ELB in 22 to 33 ns with a W 0.5 L 4 mirror and 0.2 pF on the tail, and in 84 to 109 ns with W 0.42 L 8 (block-level deck, tt, ss_cold, ff_hot).
     - The step current that flips the comparator comes from the tail capacitor through the winning input, and the mirror diode limits it. The mirror node cannot fall below the tail, so a standard-threshold pair beside the mirror added nothing.
     - W 2 L 4 mirrors and 0.4 pF on the tail: 11 to 14 ns in the same deck.
   * - pfet_01v8 at W 0.42 L 20 stopped ngspice at ss with a negative Pclm in the model's parameter check.
     - The model bin at that length.
     - The reference chain is of pfet_g5v0d10v5 at L 19.5.
   * - stress_1v8 read 2.056 V at ff_hot with the low-power selector, against 2.046 V with the previous one on the schematic.
     - At the anodic start the mirror node falls 0.5 V in a few nanoseconds and the copy's gate-drain capacitance pulled the comparator output 76 mV below VSS, so the first inverter's PMOS saw the rail plus 76 mV.
     - A 2 x 2 um MIM capacitor on each comparator output. The selector's worst 1.8 V figure is 2.040 V and the row 2.042 V (a nand2 of a bridge driver).
   * - xschem refused to netlist hbridge after WAKE was added to the selector.
     - The symbol's WAKE pin was an input while the schematic's pin is an iopin.
     - The symbol's pin is inout, as its other pins are.
   * - The first planted sleep fault, bias's VBP branch switch driven from the inverse of WAKE, failed wake_settle by only 0.45 to 1.2 % at tt and ss_cold.
     - It left both copies of the wake bench without bias, so the row compared two dead channels.
     - The planted fault drives the VCP branch switch from the inverse of WAKE instead. VCP then floats in both copies, but the woken copy starts from VDD and the always-awake copy from its last level, which the row sees at every corner.
   * - rgc's first sleep row had three metal2 spacing errors of 0.125 um in Magic's rules.
     - The via2 that takes WAKE down landed on the inverter's input pin, too close to the metal2 drop from its output.
     - The via2 sits 0.8 um below the row.
   * - The first period_power run measured the sleep current inside the cathodic phase.
     - The wake buffer's output crossed half the rail while the rail ramped up, so the first falling crossing of wake came at 2.7 us, before reset released.
     - Every wake crossing is searched from 15 us on, after reset is asserted on a settled rail, and the sleep window starts 100 us after the fall that follows the first rise.
   * - Under the planted R1 length slip the model bench stopped: its compliance fit missed the electrode sweep by 5.2 % of the plateau (first full run with the nanoampere well selector).
     - One point of the dc sweep, at 1.16 V across the electrode, read 97.3 uA against 92.4 uA at its neighbours. ngspice had accepted a barely converged solution at the default reltol, with the selector's nanoampere nodes and its level shifters a few millivolts off. The same deck without the slip, and the same point with more nodes saved, did not show it.
     - Every dc sweep (the model bench's gain and compliance sweeps, and the compliance and linearity benches) runs at reltol 1e-4. The slip then moves the fitted g by 7.4 % at tt and model_gain_tt fails as it should.
   * - The first signoff run with stress_1v8 out of reach refused the row's records.
     - The three records were written as sentences in the configuration, where signoff takes the paths of record files.
     - Each attempt has a record file in ``signoff/out_of_reach/``.
   * - With the nanoampere well selector, the operating points of linearity (tt, ss_cold), compliance (ff_hot) and rgc_loop (ff_hot) converged only through ngspice's transient fallback after gmin and source stepping failed. The design before sleep needed no fallback in linearity at tt.
     - Newton's iteration limit, not a second state. The selector's nanoampere nodes move by tiny steps, so a sweep point ran out of ngspice's default 50 iterations (100 for the first point). gmin stepping stalled between 1 uS and 1 nS, about the conductance of those nodes, and source stepping stopped at 35 % of the supply (0.64 V at tt). The comparator was in one state at every point, and an operating point of the linearity bench at tt started from the other state (VDD not selected) returned to VDD selected. The fallback points were the ones off the line, by 0.01 % (65.355 against 65.362 uA at tt).
     - The prastim configuration raises the dc iteration limits to 500 (``itl1``, ``itl2``) for every bench. A ``.nodeset`` would have served only the first point of a sweep, which starts every later point from the one before. linearity at tt and ss_cold and rgc_loop at ff_hot then run without a fallback.
   * - After the iteration limits were raised, every operating point of the channel still began with gmin stepping under the sign-off's HSPICE mode, and the dc sweeps of linearity, compliance and the model took minutes. The question remained whether a latch behind it could power up in two states.
     - Numerical, not a second state. In the linearity set-up at ss_cold and 100 uA (scratch decks run by hand, not kept), direct Newton converged only with a ``.nodeset`` of all 123 channel nodes at the solution, and a search that dropped nodes from it left three that it needs: rgc's amplifier node KD, mirror_n's Y and mirror_p's cascode node, the high-gain loops of the sink. The same three rounded to 1 mV did not help. Starts with KD at 0 V or at VDD, Y or X at a rail, mirror_p's node at 0 V, or the well selector's comparator B forced to either state all ended at the same solution (100.091 uA, the comparator low, VWELL on VDD), and the selector's level shifters needed no start of their own.
     - No ``.nodeset``, which would have to hold each corner's solution to nanovolts. linearity and compliance read held levels in transients, whose one operating point at the start converges through gmin stepping, and rgc_loop keeps its ``.nodeset`` of COMPL. In the single ``signoff sim`` runs and the crossings run after the change no log has a transient fallback.
   * - With SHORT added, the recovery bench read 1.90 V across a 1.8 V device of a bridge driver at tt, on the schematic.
     - SINK_FREE drove the nand3 input next to VSS. When it fell with the phase and its late copy already low, it kicked the floating stack node 0.1 V below VSS, which leaked back over tens of microseconds.
     - SINK_FREE drives the input next to the output and SHORT_ON the PMOS next to the output of the nor3, so the node they leave floating starts near the output. The phase and its late copy keep their former order. The 1.8 V figure fell to 1.89 V.
   * - SHORT_ON dipped 91 mV below VSS as SHORT rose, with the extracted core at tt.
     - SINK_FREE and SHORT_ON ran side by side at 0.3 um spacing along both drivers and the delay, and 5.9 fF of the 15 fF on SHORT_ON coupled it to SINK_FREE, which falls as SHORT rises.
     - The lines were moved apart with a ground line between them, in the drivers, in the delay and between them. The dip is now 20 mV and the recovery bench reads 1.826 V at tt. At ff_hot the worst is 2.008 V, at the inner node of the and2_1 that drives SHORT_ON, as with the other kit cells on a 1.98 V rail.
   * - The first drawn SHORT lines gave Magic DRC errors in the bridge driver: MIM capacitor to metal3 spacing and via2 width.
     - The lower line ran 1.1 um from the filter capacitor's top plate where 1.34 um is needed, and a nor3_1 pin point at 0.2575 um fell off the 5 nm grid and left a sliver of via2. The delay's SHORT pad was below the metal3 minimum area.
     - The capacitor sits 2 um below the lower line, the pin point is on the grid, and the pad is drawn 0.7 um long.
   * - A trial of the small-Cdl pulse with SHORT held for 300 us after the second phase read 1.96 V across a 1.8 V device at tt when SHORT fell.
     - The and2_1 that drives SHORT_ON took SHORT on its upper input and the late copy on the one next to VSS. SHORT fell first, so the stack node between them was left at VSS and the late copy's falling gate kicked it 0.16 V below. The recovery bench held SHORT to its end and never saw the fall.
     - The late copy drives the upper input. The recovery bench now drops SHORT at 960 us, and its stress figures cover both edges: 1.830 V at tt and 2.011 V at ff_hot, tens of millivolts of coupling between the two lines as in the rest of the bridge's logic.
   * - Verilator stopped the sequencer's testbench build on the ports short and compl.
     - Both names are C++ keywords, which Verilator reports as SYMRSVDWORD, and the build runs with every warning fatal.
     - The testbench build turns that warning off, and the testbench reaches the two ports as ``__SYM__short`` and ``__SYM__compl``, the names Verilator gives them.
   * - The first run of the extended sequencer testbench counted 57 compliance_report failures, while the reference model agreed with the RTL at every clock.
     - The rule monitor read the first phase's compl from a history of 512 clocks when the second phase ended, so a first phase longer than that read a value from the wrong clock.
     - The monitor keeps the first phase's compl when that phase ends.
   * - The sequencer with the recovery window, polarity and compliance report did not route in its 120 x 120 um die. Detailed routing still had hundreds of violations after four passes.
     - Its cells grew from 6,812 to about 9,000 um2, 93 % of the 100 x 100 um core.
     - A 140 x 140 um die with a 120 x 120 um core, 65 % used. The flow routes it with no violation.
   * - The model bench stopped at tt in its first run with the wake fit: 1.32 uA flowed before wake rose. With that fixed, it stopped at ff_hot on 10.9 uA.
     - The edge of WAKE couples about 2 uA into the electrode for 2 ns, and the interpolated crossing of half the supply comes after the start of that spike, so the check's window took it in. At ff_hot a spike of 11 uA for about 10 ns came 1.4 us before wake rose, with the phase held on in the sleeping channel, likely from the well selector.
     - The check takes the mean current over the 5 us before wake, and ends 100 ns before the crossing. The charge of the ff_hot spike is about 0.1 pC.
   * - The model bench ran past its limit of 5 minutes at tt with the wake, SHORT and residual runs added.
     - The machine was shared, and the gain and compliance sweeps alone took 4.5 minutes, against about a minute on an idle machine.
     - The bench's limit is 10 minutes. The same run took 4.2 minutes.
   * - With the nanoampere well selector, the operating points of linearity (tt, ss_cold), compliance (ff_hot) and rgc_loop (ff_hot) converged only through ngspice's transient fallback after gmin and source stepping failed. The design before sleep needed no fallback in linearity at tt.
     - Not isolated. A likely part, not shown by a run, is the selector's comparator: its nodes carry nanoamperes, and with ELB on VDD through a closed gate its VDD and ELB inputs sit at its threshold, where its hysteresis allows two states.
     - None yet. The figures of those benches lie within 0.01 % FS, 0.0001 % and 0.1 degree of the previous design's.
   * - The first compliance flag, tripping with X 22 to 27 mV below Y, rose only when the current at 100 uA was already 1.5 % low (tt, 20 mV steps).
     - In the channel the current is 0.1 % low with X about 3 mV below Y and 1 % low at 16 mV (ff_hot) to 21 mV (tt). A single W 30 L 6 mirror unit, where the first estimate came from, puts both points much lower.
     - The trip is X 9 to 11 mV below Y, set by a 1.19 length ratio of the comparator's mirror load with equal pair units.
   * - The first comparator loads, nfet_01v8 at L 24, stopped every bench with "could not find a valid modelname".
     - The kit's continuous models that the benches load end at L 20 for nfet_01v8.
     - The loads are L 20 and L 16.8.
   * - A compliance sweep in 2 mV steps from 0 to 1.6 V ran past the bench's 5 minutes, and with the extracted flag even the 20 mV sweep did once at ss_cold.
     - Most points fall back to gmin stepping. The extracted core needs about 3 minutes for the 20 mV sweep at tt and ss_cold, where the schematic needs seconds.
     - The bench sweeps the whole range in 20 mV steps, then in 2 mV steps only from 60 mV before to 100 mV after the knee, and has 15 minutes.
   * - Single points of the compliance sweep came out 0.4 to 0.8 % low, or with COMPL at 1.8 V on a 1.62 V rail, well before the knee (ss_cold at 0.34, 0.40 and 0.66 V, and 1.0 V at ff_hot under the planted flag fault). The bench took the first of them as the knee and the flag's crossings came out at the ends of its fine sweep.
     - ngspice accepts points that have not converged, with and without a shunt on every node, as the well selector's nanoampere nodes already did at the default reltol.
     - The fine sweep starts from the last 20 mV point below 0.05 % of loss, and each crossing is the last one, after which the flag stays high or the current stays low. The compliance bench has no shunt, because the shunt did not make the sweep faster.
   * - A whole CI run took 81 minutes. The compliance bench took about 6 minutes and the model bench about 6 at each corner, and under load the model bench ran past its 10 minutes, so model_gain_tt read no value and the planted R1 length slip could catch nothing.
     - With the kit's models in ngspice's HSPICE mode, which signoff sets, every dc sweep point of the channel needs gmin stepping. The same deck without that mode sweeps in seconds, and a transient of the same circuit needs none.
     - The compliance bench holds 0.2 and 1.0 V and ramps the electrode at 0.05 mV/us through the knee, where COMPL rises within 1.5 mV of the dc sweep (about 6 s at each corner). The model bench reads held steps 5 us after each step in a transient, and its fit matches the dc sweeps' to four digits at tt (about 16 s at each corner). The slip reads 7.49 % at tt (single signoff sim run).
   * - With the flag, the operating point of rgc_loop failed at one point (10 uA, Rs 20k, Cdl 10n, Rdl 100k) at tt, and at ss_cold until the bench set COMPL low, the transient fallback included. The row then reads no value at tt.
     - Not isolated. Every point of the bench needs gmin stepping. The same deck run by hand, without the sign-off command's start-up file, converges at that point (75.9 degrees), and without the flag the point converged through the transient fallback.
     - The bench sets COMPL low with a ``.nodeset``, puts a 1 TOhm shunt on every node (``rshunt``) and runs on one thread, which brought ss_cold and ff_hot through (76.6 and 75.4 degrees) but not tt. With the flag's second stage held at wake (next entry) every point converges at every corner: the CI run at af65aa2 reads 75.8, 76.8 and 75.5 degrees at tt, ss_cold and ff_hot, with all 18 points at tt.
   * - With the compliance flag merged, stress_1v8 on pulse_small_cdl read 2.013 V at tt (a run of .ci/run at d3cfe97, stopped before it finished), where it read 1.863 V with SHORT alone.
     - The flag's second-stage node dips 0.21 V below VSS at 21 us, when WAKE rises, so the inverter's input device sees the rail plus 0.21 V. The channel charge of the sleep pull-down MFZ as it turns off, and the charge drawn through MFS (W 5 L 10) as VBP comes down from VDD, land on a node of a few fF that nothing holds at that moment. The same device gives the worst figure at every corner in that run (1.928 V at ss_cold, 2.201 V at ff_hot).
     - MFZ is W 0.42 L 0.5 instead of W 1 L 1, MFS W 1 L 6, which draws the same current on an eighth of the gate (W 1 L 2, at the old W/L, drew 3.3 times as much in the kit's models and cut compl_margin at ff_hot to 5.6 mV), and a PMOS gate capacitor MFC, W 5 L 3.2 with source, drain and body on VDD, adds 0.12 pF on the node. In single ``signoff sim`` runs of pulse_small_cdl with the extracted core the node dips 21 mV (tt), 21 mV (ss_cold) and 17 mV (ff_hot) below VSS, the flag's devices see at most 1.821, 1.641 and 1.997 V, and stress_1v8 reads 1.863 V at tt, 1.749 V at ss_cold and 2.054 V at ff_hot, on a device of the SHORT input buffer at tt and ff_hot and of the well selector at ss_cold. The ff_hot figure is an overshoot of that buffer's internal node at the SHORT edge (481.5 us), which read 2.026 V in an otherwise equal run with MFS at W 1 L 2, so its peak moves by tens of millivolts with the time steps. The compliance bench's figures are unchanged (single runs at tt, ss_cold and ff_hot, extracted core). stress_1v8 stays pending for ff_hot.
   * - A whole CI run on a fresh clone at c52543a took 1814 s, over its 30 minutes on 8 cores, with 23 runs of the pulse bench at 200 to 300 s each and period_power at 770 s.
     - A clocked bench re-solves the whole channel, extracted core included, at about 53 time points in each 1 us clock period, and ngspice evaluates every transistor at every Newton iteration: 72 % of a 100 us pulse run at tt was the loading of the devices. The linearity bench still swept in dc, where every point needed gmin stepping (54 to 113 s).
     - The clocked benches (pulse, pulse_awake, pulse_anodic_first, pulse_small_cdl, period_power, compliance_report, pulse_lead0) set ngspice's device bypass, which skips a transistor whose terminals moved less than the tolerances. A 100 us pulse run at tt took 16.3 s instead of 22.9 s alone, and the whole pulse bench about 90 s instead of 200 to 300 s with eight runs at once. In single runs at tt the figures moved from 0.0015 to 0.0085 % for net_charge, 0.312 to 0.315 % for function_error and 0.028 to 0.027 % for the small-Cdl net charge; stress_1v8 on pulse_small_cdl read 1.887 V at tt (1.863 V without), 1.759 V at ss_cold and 2.054 V at ff_hot, the peak of a 20 mV overshoot at the SHORT edge that the time steps resolve. The linearity bench holds 19 levels of the named current for 10 us each in a transient and reads each 5 us after its step (about 10 s), with INL 0.179, 0.055 and 0.366 % FS at tt, ss_cold and ff_hot against 0.179, 0.055 and 0.37 from the dc sweep.
   * - The first power figure of the sequencer with the DAC pins and its gated clock, 5.16 uW at tt from a VCD of one period of its RTL, gave the 16-bit counter and every other register almost no activity.
     - OpenSTA's read_vcd annotates only ports and instance pins whose names match a VCD signal, 106 of 3,225 pins here. The registers of the RTL are nets of the netlist, so their activity came from OpenSTA's propagation from the static inputs.
     - flow/vcd_activity.py counts each bit's transitions and high time in the same VCD, and the power script sets them on every net that keeps its RTL name and through the buffers that the flow put on it. The flow bench refuses the figure unless every register has the RTL's activity.
   * - The sequencer with the DAC pins and its gated clock then drew 5.85 uW at tt against its 5 uW budget (single flow run).
     - CTS built both clock trees from sky130_fd_sc_hd__clkbuf_16 alone, 20 buffers, among them three delay buffers that balance the latency through the clock gate. The tree drew 3.0 uW of the total.
     - CTS takes sky130_fd_sc_hd__clkbuf_2 and clkbuf_4 only. The tree draws 1.3 uW and the sequencer 4.06 uW at tt (8.97 uW with the slow Liberty), with the worst setup and hold slack at 784.98 and 0.211 ns (single flow run, with the fix of the next entry).
   * - Synthesis made the sequencer's state six one-hot flip-flops, and three of them took the activity of the RTL's binary state bits, which have the same names.
     - Yosys re-encodes a state register that it recognises as a state machine and keeps the register's name.
     - The state register carries fsm_encoding none, which keeps the RTL's three bits and saves three flip-flops.
   * - The first 4 uA copy for idac's reference, four MB0 units under a cascode on IREF and later on VCN, read 3.1 % (W 8 L 1 on IREF) and 1.2 to 2.0 % (lvt W 10 L 0.5 on VCN) low at tt, ss_cold and ff_hot.
     - MB0 is a plain diode, so its drain sits at V(IREF), 0.63 to 0.70 V, while the copy's drains sat at 0.06 to 0.40 V. An L 4 unit loses about 5 % of its current per volt of drain, and more below 0.3 V. With pfet_01v8 units the gate line sat at 0.50 V at ss_cold, too low for a cascode that holds the drains at V(IREF).
     - The units are pfet_01v8_lvt W 2 L 16, which lifts the gate line to 0.88 V at ss_cold, and the copy's cascode (lvt W 8 L 1) takes its gate from VK, a 0.25 uA stack of the same cascode at a sixteenth of its width over MB0 at a quarter of its width. The drains then sit within 0.05 V of V(IREF), and the copy reads 0.21 to 0.24 % low at the three corners.
   * - idac's first cut read 5.7 % low at code 250 at ss_cold.
     - Its group switches and output switch were nfet_01v8 with the source on IFOLD (0.68 V). With the body on VSS a 1.62 V gate left about 0.14 V of overdrive, so the output switch (W 4 L 0.5) could not carry 20 uA and the cascodes fell into triode.
     - The switches are nfet_01v8_lvt, W 1 L 0.5 for a group and W 10 L 0.5 for the output. The error at code 250 is 0.03 % at ss_cold.
   * - With vtoi's amplifier sources moved onto a gate line of their own (vbp_amp), passed from VBP by a PMOS while awake, wake_settle read 0.041 % at tt against 0.0007 % before, and its end error 0.013 %.
     - VBP sits near 0.78 V at tt. The PMOS pass device, W 1 L 0.5 with its body on VDD, is then below threshold, so vbp_amp took tens of microseconds to follow VBP after wake, and its off pull-up's leakage held it 0.2 mV off.
     - An lvt NMOS (W 1 L 0.5, gate on awake) is placed beside the PMOS as a pass gate. wake_settle reads 0.0006 % at tt.
   * - The first DAC linearity bench, one dc sweep of a code source from 0 to 255, had reached 104 of the 256 codes when its 10 minutes ran out at tt.
     - As with the other dc sweeps of the channel under the sign-off's ngspice behaviour, every point needed gmin stepping, about 6 s a point.
     - The bench counts the code in a transient, one code every 10 us from pulse sources on the eight bits, and reads each code once it has settled. It takes about 2.3 minutes at a corner (single ``signoff sim`` runs at tt, ss_cold and ff_hot with other runs beside them).
   * - In the first counted transient, codes 1 and 2 read almost no current and code 3 1.6 LSB too much, a DNL of 1.6 LSB at tt, where operating points at codes 1 to 4 gave 0.402, 0.803, 1.204 and 1.606 uA.
     - At code 0 nothing flows into IFOLD and mirror_n's gates discharge. The 80 nA of code 1 then need tens of microseconds to charge them, and the bench read each code 5 us after its step.
     - The transient starts from an operating point at code 1, reads each code 8 us after its step, and code 0 is read from an operating point of its own after the transient. The worst DNL at tt is then 0.03 LSB, at code 3, from the settling that remains at codes 2 and 3.
   * - With the current DAC, a whole CI run on a fresh clone at 853033a took 2313 s, over its 30 minutes on 8 cores (1772 s for the benches of ``prastim``, 508 s for its faults). Every row held.
     - The 23 runs of dac_linearity (three corners and 20 mismatch samples) took 4,911 of the 13,700 core-seconds, about 210 s each with eight runs at once. In the model bench, the DAC's code staircase took 175 s at tt, because its code node ramped through every code between two held ones and the decoder switched at each. The other channel benches ran about 10 % longer with idac asleep in the netlist (pulse at tt alone, 104 s against 94 s with idac taken out).
     - dac_linearity relaxes the step control with trtol 70, which gives back the default reltol's error budget, and sets KLU (71 s at tt alone against 150 s, every code within 5 nA, 0.012 LSB, of the slower run). The model bench steps the DAC's eight bits together from sources of their own (45 s at tt with three other runs).
   * - With device bypass added as well (45 s at tt alone), the next CI run, at bf738a4, read a DNL of 886 LSB in 7 of the 20 mismatch samples of dac_linearity, and its benches took 1312 s.
     - In those samples the transient started from a false operating point at code 1, with hundreds of microamperes at the electrode. The same samples without bypass start from the right one.
     - dac_linearity sets no bypass. The 20 samples then read a worst DNL of 0.25 LSB and took 63 to 114 s each, six at once (single ``signoff sim`` run at tt).
   * - In ``make crossings`` at 8ef8497, rgc_loop gave no value at ff_cold_low (ff, 1.62 V, 0 C). Its first operating point failed dynamic and true gmin stepping and source stepping, fell back to a transient operating point, and ngspice had not finished after the bench's 10 minutes, with eight runs at once and again alone. The run at ed0c68d, before the DAC, converged there.
     - Not isolated. The same deck with the idac instance taken out of the channel converged at its first operating point through dynamic gmin stepping, so the sleeping DAC is the likely part, perhaps the group drains between a cascode and its open switch, which only leakage defines while SEL is low. No sign-off corner shows it, and rgc_loop reads 75.8, 76.8 and 75.5 degrees at tt, ss_cold and ff_hot in the CI run at 8ef8497.
     - None yet. It stays open in the crossings.
   * - hbridge's layout could not be extracted or matched as a cell of its own: its port SHORT had no label on a drawn shape of hbridge's top cell. ``signoff/core.toml`` checked core alone, where core's own pad carries the pin, so only the view was wrong and no simulated figure moved.
     - ``layout/hbridge.tcl`` labelled SHORT over short_delay's port, a shape of the subcell, where PHC and PHA each got a metal3 pad of hbridge's own before their label.
     - SHORT gets the same 0.4 um metal3 pad in hbridge's own cell, and ``signoff/core.toml`` checks hbridge as a cell of its own against its schematic netlist. Before the pad, its lvs and pex failed on the missing label; with it, hbridge has no DRC error and matches with 188 devices, and core's extraction is unchanged to the byte (``signoff run signoff/core.toml --only drc,lvs,pex``).

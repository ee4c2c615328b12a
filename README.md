# Prastim

Prastim is one biphasic constant-current stimulator channel for a wirelessly powered intracortical implant, on SKY130 (sky130A), with 1.8 V devices and 5 V devices where a node can rise above VDD. It delivers 10 to 100 uA from a 1.62 to 1.98 V rectified rail. The amplitude is set by Vin or, with SEL high, by an 8-bit current DAC in steps of 0.4 uA. A supply-independent V-to-I converter sets I1 = Vin/R1, two low-voltage cascode mirrors fold it and multiply it by five, and a regulated cascode makes the one current sink stiff. An H-bridge of four transmission gates steers that sink through the electrode in both phases, so the cathodic and anodic charges match by construction while the sink stays within compliance. A SystemVerilog sequencer on a 1 MHz clock times the pulses and puts the channel to sleep between them.

```
 VIN --10k--> vtoi --I1 = Vin/R1--> mirror_p (1:1) --I1--> mirror_n (1:5) --X--> rgc --SINK--> hbridge --> ELA/ELB
 DT0-DT14, DB0-DB3 --> idac (code x 80 nA) -------------^
 IREF (1 uA) --> bias --> VBP, VCP, VCN, 4 uA to idac       Y (input-side drain) --^    PHC/PHA --^
 WAKE --> bias, vtoi, mirror_p, idac, rgc, well selector
 SEL high --> idac awake with WAKE, vtoi and mirror_p asleep
 clk 1 MHz --> prastim_sequencer --> sky130_fd_sc_hd buffers --> PHC, PHA, WAKE, SHORT, SEL, DT, DB
 COMPL (rgc) --> prastim_sequencer --> compliance_lost
```

The design follows the current driver of "Ultra-Miniaturised CMOS Current Driver for Wireless Biphasic Intracortical Microstimulation" (Barbruni et al., MOCAST 2022), sections III.A and III.B, and replaces its resistor V-to-I and simple mirror, whose output follows the supply (section IV), with an op-amp V-to-I and cascoded mirrors.

![pulse at tt](doc/img/pulse_tt.png)

The plot is the pulse bench at tt with the extracted core and sleep on, made by `make` at commit 4eac940 (its record is `build/pulse_tt/spec/pulse/tt/pulse.dat`).

## Results

Every figure below is from `signoff run` on the two configurations in `signoff/`, run by `.ci/run` on a fresh clone at commit 8ef8497 (1300 s for the benches of `prastim`, 164 s for its faults, under a minute for `core`, and 1499 s for the whole of `.ci/run` on 8 cores), which ended SIGNOFF OPEN for `prastim` with stress_1v8 the one open row, and SIGNOFF PASS for `core`. The source column marks each figure. "Extracted" is the output core (mirror_n, rgc and hbridge) simulated from its Magic extraction with wiring capacitance, with bias, vtoi, mirror_p and idac from their schematics and the estimated wire loads of `channel.spice`. "Model" is the Verilog-A model fitted from block runs of the extracted channel at the same corner, "RTL" the sequencer's RTL in Verilator and Icarus, and "flow" the sequencer through the stock OpenROAD flow on sky130hd. The mismatch figures are over fixed-seed samples at tt. Every pulse bench runs with sleep on, as the sequencer does by default, except pulse_awake. The datasheet (`doc/datasheet.rst`) gives the same figures as min, typical and max.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Net charge per pulse, sleep on | 1 % (stretch 0.2 %) | 0.0001 % | 0.0003 % | 0.0002 % | extracted |
| Net charge, 20 mismatch samples at tt | 1 % | worst 0.010 % | | | extracted |
| Function error, amplitude, widths and gap | 5 % at tt, 25 % at every corner | 0.315 % | 10.2 % | 13.6 % | extracted |
| Amplitude change, 1.62 to 1.98 V at 50 uA | 1 % | 0.18 % | 0.19 % | 0.20 % | extracted |
| Droop at 80 uA, 1.62 V | 3 % | 0.00010 % | 0.00005 % | 0.0002 % | extracted |
| Droop of the core alone at 80 uA, 1.62 V (`signoff/core.toml`) | 3 % | 0.00009 % | 0.00009 % | 0.0002 % | extracted |
| Deviation from best-fit line, 10 to 100 uA | 1 % FS | 0.18 % | 0.055 % | 0.37 % | extracted |
| Rise to 90 uA of a 100 uA phase | 5 us | 0.015 us | 0.022 us | 0.013 us | extracted |
| Op-amp loop phase margin | 55 deg | 67.4 deg | 73.5 deg | 59.8 deg | extracted |
| Regulated cascode phase margin | 55 deg | 75.8 deg | 76.8 deg | 75.5 deg | extracted |
| Supply power less the delivered current, 50 uA phase, awake | 120 uW | 51.6 uW | | | extracted |
| Model against transistors, 50 uA amplitude | 2 % | 0.24 % | 0.013 % | 0.49 % | model |
| Sequencer testbench failures | 0 | 0 | | | RTL |
| Unknown sequencer outputs after reset | 0 | 0 | | | RTL |
| Sequencer routing violations | 0 | 0 | | | flow |
| Sequencer worst setup slack, slow and fast, 5 % derate | 0 ns | 785.0 ns | | | flow |
| Sequencer worst hold slack, slow and fast, 5 % derate | 0 ns | 0.211 ns | | | flow |
| Net charge, Rs 1k, Cdl 10 nF, Rdl 10 MOhm, 40 uA, with the substrate estimate (own row) | 1 % (stretch 0.2 %) | 0.025 % | 0.025 % | 0.071 % | extracted |
| Same pulse, 10 mismatch samples at tt (own row) | 1 % | worst 0.054 % | | | extracted |
| Highest voltage across a 1.8 V device of the core, same load (own row, out of reach) | 1.98 V | 1.89 V | 1.75 V | 2.05 V, unmet | extracted |
| Highest voltage across a 5 V device of the core, same load (own row) | 5.5 V | 2.58 V | 2.42 V | 2.73 V | extracted |
| Current at 1.0 V across the electrode against 0.2 V, 100 uA, 1.62 V (own row) | 1 % | 0.0006 % | 0.0003 % | 0.0009 % | extracted |
| Electrode voltage at which the current is 1 % low, less that at which COMPL rises, 100 uA, 1.62 V (own row) | at least 0 V | 14.8 mV | 26.6 mV | 5.8 mV | extracted |
| The current's shortfall where COMPL rises, same sweep (own row) | at least 0.1 % | 0.40 % | 0.24 % | 0.69 % | extracted |
| Wrong compliance_lost reports, a 100 uA pulse that cannot be held and the nominal pulse (own row) | 0 | 0 | | | extracted |
| Current after Vin was held at the rail for 40 us (own row) | 1 % | 0 % | 0 % | 0 % | extracted |
| Analog clock edges less the edges the sequencer took (own row) | 0 | 0 | 0 | 0 | extracted |
| Current from 5 us after a 1 us rail step between 1.62 and 1.98 V, 50 uA (own row) | 1 % | 0.18 % | 0.19 % | 0.20 % | extracted |
| Fitted model gain against 5/25k (own row) | 5 % at tt | 1.13 % | | | model |
| One sigma of the gain error, 20 mismatch samples at tt (own stretch row) | 1 % | 0.38 % | | | extracted |
| Mean current over the first 20 us of a 10 uA phase 30 us after wake, against always awake (own row) | 0.1 % | 0.0006 % | 0.0005 % | 0.039 % | extracted |
| Supply current asleep, the 1 uA reference included (own row) | 1.5 uA | 1.05 uA | | | extracted |
| Supply power less the delivered current over a 2 ms period at 500 Hz, sleep on, 1.5 ms recovery window (own row) | 20 uW | 13.3 uW | | | extracted |
| Net charge per pulse with sleep_en low (own row) | 1 % | 0.0001 % | | | extracted |
| Net charge per pulse, anodic phase first, 100 us recovery window (own row) | 1 % | 0.010 % | | | extracted |
| Time constant of Cdl's decay through SHORT, nominal electrode, asleep (own row) | 1.25 ms | 1.059 ms | 1.082 ms | 1.051 ms | extracted |
| Residual on Cdl after 1000 pulses at 500 Hz with a 1.5 ms recovery window (own row) | 1 mV | 0.075 mV | 0.078 mV | 0.074 mV | model |
| DAC worst DNL, 255 code steps, SEL high, into Rs 1k and 0.4 V (own row) | 0.5 LSB | 0.035 LSB | 0.026 LSB | 0.054 LSB | extracted |
| DAC worst DNL, 20 mismatch samples at tt (own row) | 0.5 LSB | worst 0.26 LSB | | | extracted |
| DAC worst deviation from the best-fit line, codes 25 to 250 (own row) | 1 LSB | 0.012 LSB | 0.010 LSB | 0.017 LSB | extracted |
| DAC current at code 125 against 50 uA, IREF 1 uA (own row) | 2 % | +0.34 % | +0.23 % | +0.52 % | extracted |
| Net charge per pulse, dac_select high at code 125 (own row) | 1 % (stretch 0.2 %) | 0.0029 % | 0.0025 % | 0.0005 % | extracted |
| Function error against 50 uA, dac_select high at code 125 (own row) | 2 % | 0.34 % | 0.23 % | 0.52 % | extracted |
| Supply power less the delivered current, 50 uA phase, SEL high (own row) | 35 uW | 34.5 uW | | | extracted |
| Mean current over the first 20 us of a code-25 phase 30 us after wake, against always awake (own row) | 0.1 % | 0.0009 % | 0.0011 % | 0.042 % | extracted |
| Model against transistors, SEL high at code 125 (own row) | 2 % | 0.012 % | 0.015 % | 0.029 % | model |
| Sequencer power over a 2 ms period at 500 Hz from its RTL's activity, typical Liberty (own row) | 5 uW | 4.06 uW | | | flow |

The clocked benches run with ngspice's device bypass, which moved the nominal pulse's net charge from 0.0015 to 0.0085 % at tt and stress_1v8 on the small-Cdl pulse from 1.863 to 1.887 V (single runs, failure log). With the DAC in, the same pulse reads 0.0001 % at tt. On stress_1v8 the highest figure lies at tt and ff_hot on a device of the kit buffer that takes SHORT into the bridge, at SHORT's edge, and at ss_cold on a device of the well selector.

In `signoff run signoff/core.toml` in `.ci/run` on commit 8b8f656, the core's layout has zero DRC errors in the kit's KLayout deck and Magic's full rules, and its LVS matches (224 devices, 15 ports). Its area is 28,580 um2. hbridge, checked as a cell of its own in the same run, has zero DRC errors and matches (188 devices, 10 ports) on 15,898 um2.

Between pulses the channel sleeps. Asleep it draws 1.05 uA with the 1 uA reference, and over a whole 2 ms period at 500 Hz it averages 13.3 uW of supply power less the delivered current, against 51.6 uW in a phase. With SEL high, vtoi and mirror_p sleep and idac with its 4 uA reference takes their place, and a 50 uA phase costs 34.5 uW. The sequencer adds 4.06 uW over the same period with the typical Liberty (8.97 uW with the slow one), so the channel with its logic averages about 17.4 uW. The split of the supply current by block, awake and asleep, is in the datasheet's power section (`make block-current`, on the schematics at tt, before the DAC). The well selector draws 0.53 uA awake and 42 nA asleep there, where the previous selector drew 16.5 uA in a phase and 19.8 uA between pulses in the review's split by block.

Gain error against 5 Vin/25k is reported and not bound. It is +0.31 % at tt, -10.2 % at ss_cold and +13.6 % at ff_hot, which is the spread of R1. Over the 20 mismatch samples at tt it spans -0.47 to +1.09 %. With SEL high the gain rests on device counts and IREF, and the DAC reads +0.34, +0.23 and +0.52 % at code 125. The small-Cdl net charge adds an estimate of the charge that substrate PNPs would carry, the charge through forward-biased bridge junctions times a current gain of 16.6, which ngspice does not model. It is at most 0.037 % of the phase. The electrode node itself reaches 2.73 V at ff_hot with that load. Each phase start carries 3.7 to 5.4 pC beyond the settled current with the nominal electrode, and 4.0 to 7.3 pC with the small Cdl, where the second start carries up to 1.9 pC more than the first. The rise bench's current peaks at 142 to 177 uA for a few nanoseconds at the phase edge, and beyond the compliance row the current at 1.4 V across the electrode is 5.9 to 10.0 % below its value at 0.2 V (within 0.005 % at 1.2 V). Through the supply step the current moves by up to 1.1 to 1.2 % within the 1 us edges.

The one unmet row, stress_1v8 at ff_hot, carries `out_of_reach` with its three attempts (`signoff/out_of_reach/`) and is listed in `signoff/pending`, which `make test` prints. It is tens of millivolts past the 1.98 V rail at the edges. In the last attempt it was highest across an input device of rgc's A2 from its gate on X, which the anodic edge kicks about 55 mV below VSS, to its body on VDD, and in the CI run above it is highest inside the kit buffer that takes SHORT into the bridge, at SHORT's edge. A run of the kit's own inverters showed the same kind of overshoot from the kit's logic (`doc/failures.rst`).

Under the sign-off's HSPICE mode every operating point of the channel starts with gmin stepping, and the dc sweeps of linearity, compliance and the model took minutes and, at some corners, fell back to a transient operating point. A search for the node behind it found the high-gain loops of the sink (rgc's amplifier node KD, mirror_n's Y and mirror_p's cascode node), and every start tried, the well selector's comparator forced to either state included, ended at the same solution, so the trouble is numerical (failure log). Those benches now read held levels in transients, and the CI run above prints no fallback note.

The sequencer's cells cover 9,437 um2 in a 140 x 140 um die. 65 of its 115 flip-flops, those that load only when a pulse starts, run on a clock gated by the kit's sky130_fd_sc_hd__dlclkp_1. With the activity of its RTL over one 2 ms period it draws 4.06 uW with the typical Liberty and 8.97 uW with the slow one, where the flow's default switching activity estimates 20.4 uW at the slow corner (CI run above). The short benches, the recovery bench and dac_linearity were run once more at five crossings of the specification's ranges, outside CI, with the modes and the DAC in (`make crossings` at commit 8ef8497, `doc/crossings.rst`). Every row that gave a value holds there except stress_1v8 at ff_hot_high_rc (2.05 V). rgc_loop gave no value at ff_cold_low, where its first operating point fell back to a transient one that had not finished after 10 minutes. That is open (failure log).

![core layout](doc/img/core_layout.png)

The picture is the drawn core, mirror_n at the left, rgc in the middle and hbridge at the right, made by `make layout-png` from `build/layout/core.gds`.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the channel's pulse at the typical corner and plots it, and the second runs the whole check (build from source, pytest, then `signoff run` on each configuration in `signoff/`).

```
make
make test
```

`.ci/run` installs what they use (Debian packages, and numpy, scipy, matplotlib and pytest from PyPI) and then runs `make test`.

The project needs `signoff`, the sign-off command that is installed on the machine, besides xschem, ngspice with its Icarus bridge, Icarus Verilog, Verilator, OpenVAF, Magic, KLayout, Yosys, OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Blocks

| Cell | Ports | Contents | Simulated as |
|---|---|---|---|
| bias | VDD VSS IREF VBP VCP VCN WAKE | NMOS diode on IREF, cascoded 1 uA VBP diode, weak lvt diode for VCP, weak NMOS diode for VCN, and sleep switches that open the VBP and VCP branches and take VBP, VCP to VDD and VCN to VSS | schematic |
| vtoi | VDD VSS VIN VBP IOUT WAKE | two-stage Miller op-amp A1 (lvt PMOS pair W 48 L 12 with its n-well on VDD), lvt NMOS follower MF, R1 of 25 kOhm res_high_po, 1.8 pF MIM with a 51 kOhm nulling resistor, and a pull-down on MF's gate asleep | schematic |
| mirror_p | VDD IIN VCP IOUT WAKE | lvt PMOS low-voltage cascode mirror, 1:1, W 120 L 12, its gate pulled to VDD asleep | schematic |
| mirror_n | VSS IIN VCN X Y | NMOS low-voltage cascode mirror, two input and ten output units of W 30 L 6 | extracted, in core |
| rgc | VDD VSS VBP X Y SENSE SINK WAKE COMPL | auxiliary amplifier A2 (standard PMOS pair) sensing SENSE against Y and driving the lvt cascode MC, 0.2 pF MIM on the MC gate, the 5 V cascode MK (gate on VDD) from MC's drain KD to SINK, a pull-down on the MC gate asleep, and the compliance comparator (PMOS pair X against Y with a 1.19 load ratio, gain stage and kit inverter) that drives COMPL | extracted, in core |
| hbridge | VDD VSS PHC PHA SINK ELA ELB VWELL WAKE SHORT | four bridge_gate cells (5 V transmission gate and level shifter), two bridge_driver cells (RC break-before-make delay and kit logic, with SHORT's interlock), the short_delay logic that makes SINK_FREE and SHORT_ON from SHORT and its delayed copy, and well_select (a nanoampere comparator with hysteresis and three 5 V switches that make VWELL the highest of VDD, ELA and ELB, biased higher while WAKE is high) | extracted, in core |
| core | VDD VSS IIN VCN VBP PHC PHA ELA ELB X SENSE VWELL WAKE SHORT COMPL | mirror_n, rgc and hbridge, drawn as one cell | extracted |
| channel | VDD VSS VIN IREF PHC PHA ELA ELB WAKE SHORT COMPL | bias, vtoi, mirror_p and core, with the loop probe and estimated wire loads (`spice/channel.spice`) | as its blocks |
| prastim_sequencer | clk rst_n enable cathodic_width[9:0] anodic_width[9:0] gap[7:0] period[15:0] phase_c phase_a anodic_first sleep_en wake_lead[7:0] short_width[10:0] compl wake short compliance_lost dac_select amplitude[7:0] sel dac_therm[14:0] dac_bin[3:0] | SystemVerilog pulse sequencer on a 1 MHz clock, its pulse-start registers on a clock gated by the kit's sky130_fd_sc_hd__dlclkp_1 | RTL (co-simulated with Icarus in the transistor benches) |
| prastim (model) | ELA ELB VIN VDD VSS PHC PHA WAKE SHORT | Verilog-A current source between ELA and ELB with a first-order wake and a recovery switch to VDD from each electrode terminal, fitted from block runs at each corner | model |

The leaves are xschem schematics in `xschem/`, netlisted by the Makefile into `build/xschem/`. The bridge's repeated groups (bridge_gate, level_shifter, bridge_driver, well_select) are schematics with symbols of their own, netlisted into hbridge's netlist. `spice/core.spice` joins mirror_n, rgc and hbridge, and `spice/channel.spice` joins bias, vtoi, mirror_p and core with the estimated wire loads of the blocks that are not drawn. The loop probe of the regulated cascode (`vloop`, between X and SENSE) sits in `channel.spice`, outside the drawn core, and vtoi holds its own probe in its feedback wire. Both serve Tian's method in the loop benches.

The sequencer (`rtl/prastim_sequencer.sv`) has the ports clk, rst_n, enable, cathodic_width[9:0], anodic_width[9:0], gap[7:0], period[15:0], phase_c and phase_a, then sleep_en, wake_lead[7:0] and wake, with widths in clock periods. It latches the widths, gap, period, sleep_en and wake_lead when a pulse starts. With sleep_en high, wake rises wake_lead clocks before the first phase and falls one clock after the second. With sleep_en low, wake stays high while rst_n is high. After every rise of wake the first phase waits wake_lead clocks. The gap is at least one clock, and a period not longer than wake_lead (with sleep_en) + cathodic_width + max(gap, 1) + anodic_width + 1 is stretched to that sum plus one clock. Dropping enable finishes the running pulse, and rst_n clears phase_c, phase_a and wake at once. A zero width gives no pulse. The sequencer also latches dac_select and amplitude[7:0] and drives sel, dac_therm[14:0] and dac_bin[3:0] from the applied code, which changes only at the start of a pulse that brings a new code or selection, and that pulse has a lead of max(wake_lead, 20) clocks with sleep_en low too. The datasheet's "Sequencer timing" section gives the intervals and what sleep_en does in the middle of a pulse.

The electrode node on the sink side rises above VDD at the start of the second phase with a small Cdl (2.73 V at ff_hot with Rs 1k, Cdl 10 nF and 40 uA). Every device with a terminal on ELA, ELB, SINK, VWELL or a level-shifted gate is therefore a g5v0d10v5 device, and MK holds MC's drain below VDD. The stress rows check the voltage across every pair of terminals of every transistor of the core over that pulse, from the simulated netlist, against 1.98 V for the 1.8 V devices and 5.5 V for the 5 V devices.

The well selector (well_select) compares ELA, ELB and VDD in a current-steering comparator whose tail runs at nanoamperes, and closes one of three 5 V PMOS switches onto VWELL through level shifters. Its bias comes from a chain of ten long 5 V PMOS devices across the rail, and WAKE adds a single long device to the same bias diode. A 0.4 pF capacitor on the comparator's tail turns an electrode node's step above VDD into a current burst through that node's input, so the selector follows a 0.76 V step above VDD in 15 to 20 ns (a block-level deck outside CI) without any standing current for it. Each mirror node has a keeper and each comparator output a 2 x 2 um MIM capacitor, so no analog node of the selector floats. Its current, with every other block's, is in the datasheet's power section (`make block-current`).

WAKE puts the channel to sleep between pulses. Low, it opens bias's VBP and VCP branches, takes VBP and VCP to VDD and VCN to VSS while the IREF diode keeps its 1 uA, cuts A1's and A2's tails, and pulls MF's gate and the MC gate to VSS and mirror_p's gate to VDD. mirror_n needs no switch, because nothing feeds it asleep. Each block that needs the inverse of WAKE makes it from a kit inverter of its own. The well selector keeps running on its trickle bias, because a floating electrode can sit above VDD for up to 100 ms after a pulse. Every pulse bench of the specification runs in sleep mode with a 30-clock wake lead.

## Modes

Besides sleep, the channel has the modes and the code input that stimulator chips for implants offer. Each keeps charge balance by construction within compliance, because one sink still serves both phases.

- Charge recovery. SHORT high closes the two VDD-side gates and leaves the sink-side gates open, so Cdl discharges through Rs and two gates. The bridge drivers keep break-before-make between SHORT and either phase in both directions: a sink-side gate opens within a nanosecond of SHORT's rise and the VDD-side gates close about 15 ns later, and on SHORT's fall the order is reversed. SHORT needs only the drivers, level shifters and well selector, so it runs while the channel sleeps. The sequencer raises short for short_width clocks (0 to 2047, 0 gives none) from the clock that follows the second phase, the clock on which wake falls.
- Polarity. anodic_first high, latched with the other timing pins, runs the anodic phase first with the same widths and gap. The recovery window still follows the second phase.
- Compliance flag. COMPL is high while X sits below Y by more than the comparator's trip of 8.9 to 10.9 mV, which without mismatch is where the current has left regulation by 0.1 to 1 %. The comparator's offset can move the trip past a 1 % shortfall. It is high between phases and asleep, and stays high for some microseconds after each phase starts, while the comparator recovers from its state between phases; the current itself has settled well before. A phase shorter than that recovery is therefore reported in compliance_lost whatever its current did. The sequencer takes compl through two flops and keeps the synchroniser's output two clocks after each phase's last clock edge, which is COMPL as sampled at that edge. compliance_lost changes only when the second phase's value is kept, to the OR of both kept values, and holds until the next pulse's values are kept.

- Current DAC. SEL high takes the amplitude from idac, an 8-bit current DAC that sources code x 80 nA into mirror_n's input, so the electrode carries code x 0.4 uA (50 uA at code 125). It has 15 thermometer segments of 16 cascoded PMOS units (DT0 to DT14) and binary groups of 8, 4, 2 and 1 unit (DB3 to DB0), and a reference diode of 50 units that bias feeds with 4 uA. With SEL high vtoi and mirror_p sleep, and with SEL low idac sleeps. The sequencer latches amplitude[7:0] and dac_select when a pulse starts, drives sel, dac_therm[14:0] and dac_bin[3:0], and applies a new code or selection at the first clock of the pulse's lead, also with sleep_en low, so the code never changes within a pulse. dac_select high with amplitude 0 gives no pulse.

Every lead after a rise of wake or a change of code or selection lasts max(wake_lead, 20) clocks, because a lead of 0 would start the first phase with the mirrors unsettled. The pulse bench with wake_lead 0 (`make pulse-lead0`, outside CI, one run at tt with the extracted core before the compliance flag was added) gives 0.0015 % net charge, where the sequencer without the minimum lead gave 0.76 % in an earlier run outside CI.

The pulse benches take a pulse's net charge over its two phases only, from 0.5 us before the first phase control rises to 0.5 us after the last one falls, and print the charge that flows in a recovery window apart (recovery_charge_pc). The post refuses a record in which SHORT is high inside that window.

## Layout

The core is drawn in Magic with the kit's device generators and the kit's standard cells, one script per block (`layout/mirror_n.tcl`, `rgc.tcl`, `level_shifter.tcl`, `bridge_gate.tcl`, `bridge_driver.tcl`, `well_select.tcl` and `hbridge.tcl`), with the painting helpers that they share in `layout/paint.tcl`. `layout/core.tcl` sources them, places and wires the leaves, and `make layout` writes `build/layout/core.gds` with its subcells. MO and MN1 are twelve units in two rows of a common-centroid array with dummies at both ends, A2's pair is interdigitated ABBA, and the four transmission gates sit in one row mirrored about the SINK track. A KLayout measurement made while drawing, not kept in the repository, found every n-well on VWELL at least 2 um from the n-wells on VDD. `make lvs-netlist` joins the three leaf netlists as in `core.spice` into the LVS schematic `build/lvs/core.spice`. `signoff/core.toml` runs DRC, LVS and extraction on the core and on hbridge as a cell of its own, and the core_droop row on the core alone, and `signoff/prastim.toml` simulates every row with the core's extraction. The planted fault `tests/faults/mirror_unit_on_input.patch` draws one output unit of the mirror array as an input unit, and LVS must fail.

## Model and sequencer

`model/prastim.va` is the channel as one Verilog-A current source for OpenVAF, and `make build` compiles it into `build/prastim.osdi`. The model bench (`python3 -m model.bench`) runs Vin sweeps and DAC code steps at 1.62, 1.8 and 1.98 V, an electrode sweep and a 50 uA phase of the channel from Vin and from code 125 on the netlists that signoff passes, fits the model's parameters with `model/fit.py`, and compares the model with the transistors in the same phase. `make residual` drives the model fitted at tt through a thousand pulses into the nominal electrode and plots the residual Cdl voltage into `doc/img/residual.png`. `doc/model.rst` describes the model, its fit and the residual record.

The sequencer's testbench (`verification/sequencer_bench.cpp`) runs the RTL under Verilator against a cycle-level reference model (`verification/sequencer_model.h`) written from the timing rules, with one named check for each rule. `verification/sequencer_reset.sv` is the Icarus reset test, which counts unknown output bits (phase_c, phase_a, wake, short, compliance_lost, sel, dac_therm and dac_bin) and unknowns on the gated clock through five resets with the inputs unknown, floating or driven, and outputs that are not low while rst_n is low. It cannot see a state register left out of the reset, because Icarus takes an unknown state to the case statement's default branch, which returns to IDLE with every output low. Every register of the RTL is in its reset. `make sequencer` runs both, and `make flow` runs the stock OpenROAD flow on the sequencer with `flow/config.mk` and `flow/constraint.sdc`. `make plots` runs the compliance, linearity, supply_step and dac_linearity benches at the three corners and draws the datasheet's plots.

## Benches

Each bench is a plain ngspice deck in `benches/`. Measurements beyond `meas` are the Python package `measure/`, run as `post` scripts and tested by `tests/test_measure.py` on the cases in `tests/cases/`. A bench that names a current takes VIN from a copy of R1 at its own corner, so that five times I1 is that current.

| Bench | Stimulus | Figures | Run time at tt in CI |
|---|---|---|---|
| pulse | channel and co-simulated sequencer with sleep on (wake 30 clocks before the first phase), 200/30/200 us at 500 Hz, VIN 0.25 V, Rs 10k, Rdl 1M, Cdl 100n, rail ramped from 0 V, reset held 20 us | net_charge_pct, function_error_pct, gain_error_pct, clock_edges_missed, edge_charge_cathodic_pc, edge_charge_anodic_pc | 109 s |
| pulse_awake | as pulse with sleep_en low, so wake rises at reset release and stays high | as pulse | 145 s |
| pulse_small_cdl | as pulse at 40 uA into Rs 1k, Cdl 10n, Rdl 10M, with a 300 us recovery window, every node saved | net_charge_pct (substrate estimate included), net_charge_sim_pct, substrate_pct, stress_1v8_v, stress_5v_v, peak_node_v, edge charges | 224 s |
| supply | 50 uA phase at 1.62 V and at 1.98 V with the same VIN | amplitude_change_pct | 8 s |
| droop | 80 uA phase at 1.62 V | droop_pct (200 us against 20 us) | 6 s |
| core_droop | the core alone, 80 uA phase at 1.62 V, input from a 20 MOhm source, bench bias diodes | droop_pct | 3 s |
| linearity | 10 to 100 uA in 5 uA steps, each held 10 us in a transient and read 5 us after its step, into Rs 1k and 0.4 V | inl_pct | 9 s |
| rise | 100 uA phase from a collapsed sink | t90_us (after which the current stays at or above 90 uA), peak_ua | 10 s |
| compliance | 100 uA at 1.62 V, the electrode held at 0.2 and 1.0 V, then ramped at 0.05 mV/us through the knee to 1.5 V, in a transient | compliance_error_pct (1.0 V against 0.2 V), the current at 1.2 and 1.4 V, compl_rise_v, loss_1pct_v, loss_01pct_v, compl_margin_v, compl_error_pct | 14 s |
| overdrive | 50 uA phase, VIN taken to the rail for 40 us | overdrive_ua, recovery_error_pct | 5 s |
| opamp_loop | Tian's method at 10, 50 and 100 uA and at VIN 0.05 and 0.5 V | pm_deg | 55 s |
| rgc_loop | Tian's method at 10, 50 and 100 uA over Rs 1k and 20k, Cdl 10n and 1u, Rdl 0.1M and 10M, within compliance | pm_deg | 189 s |
| power | 50 uA phase, phase buffers on a rail of their own | overhead_uw | 4 s |
| supply_step | 50 uA phase while the rail steps from 1.62 to 1.98 V and back with 1 us edges | settled_deviation_pct (from 5 us after each edge), peak_deviation_pct | 14 s |
| wake | two channels, one asleep for 100 us and woken 30 us before a 10 uA phase, one awake throughout, each with its own electrode and buffers | settle_error_pct (mean over the first 20 us of the phase), end_error_pct | 27 s |
| period_power | the pulse bench's channel and sequencer with sleep on and a 1.5 ms recovery window, run for one whole 2 ms period after power-up, the channel and IREF on a meter of their own | average_power_uw (supply power less VDD times the current delivered while wake is high, over the period), sleep_current_ua (100 to 400 us after wake fell), recovery_us | 449 s |
| recovery | the channel asleep, nominal electrode with Cdl starting at 0.1 V, SHORT from a kit buffer from 20 to 960 us, no clock | tau_ms (from the Cdl voltage at 120 and 920 us), sink_current_na, stress of the core's devices | 8 s |
| pulse_anodic_first | as pulse with anodic_first high and a 100 us recovery window | as pulse, with recovery_charge_pc and recovery_delay_us | 144 s |
| compliance_report | two channels on one clock, one driving 100 uA into Rs 20k, Rdl 1M, Cdl 100n, the other the nominal pulse, each with its own co-simulated sequencer | wrong_reports (compliance_lost before and after each pulse), the currents at the end of the pulse | 256 s |
| model | command: Vin sweeps and DAC code steps at three supplies, an electrode sweep, and a 50 uA phase of the channel from Vin and from code 125, the fit, and the Verilog-A model in the same phases | agreement_pct, agreement_dac_pct, gain_deviation_pct and the fitted parameters | 118 s |
| dac_linearity | the channel with SEL high and awake in a cathodic phase, into Rs 1k and 0.4 V. Eight pulse sources count the code from 1 to 255, one code every 10 us, through behavioural decoders and kit buffers, each read 8 us after its step, and code 0 comes from an operating point of its own | dnl_lsb, inl_lsb, gain_error_pct (code 125 against 50 uA), lsb_na | 58 s |
| pulse_dac | as pulse with dac_select high at code 125, the sequencer's sel, dac_therm and dac_bin through kit buffers to SEL, DT and DB | as pulse, against 50 uA | 121 s |
| power_dac | as power with SEL high at code 125 | overhead_uw, delivered_ua | 5 s |
| wake_settle_dac | as wake with SEL high at code 25 on both channels | settle_error_pct, end_error_pct | 29 s |
| sequencer | command: the Verilator testbench against a reference model and the Icarus reset test | failures, unknown_outputs | 12 s |
| flow | command: the stock OpenROAD flow on sky130hd at 1 MHz, slow and fast Liberty, 5 % derate, then the routed sequencer's power with the activity of an Icarus run of its RTL over one 2 ms period | route_violations, setup_slack_ns, hold_slack_ns, area_um2, power_uw, logic_power_uw (typical Liberty), logic_power_slow_uw | 208 s |

The run times are the tt runs of the CI run at commit 8ef8497, from the first file each run wrote to its last, with eight runs sharing the 8 cores, so an idle machine runs a bench in about half the time. The whole `prastim` configuration is about 9,900 core-seconds of runs, of which the 23 runs of pulse take 2,800, the 13 of pulse_small_cdl 2,590 and the 23 of dac_linearity 1,470. The channel benches run about 10 % longer than before the DAC with idac asleep in the netlist, and dac_linearity relaxes ngspice's step control (trtol 70) and uses KLU, which halves its run with every code within 0.012 LSB (failure log). `make block-current` runs `benches/block_current.sp` outside CI, on the schematics at tt, with every block, the bridge's drivers, level shifters and well selector, and the current delivered through the VDD-side gates on 0 V meters of their own (`benches/characterisation.toml` registers it). Its table is in the datasheet's power section. Every transient bench integrates with gear, because trapezoidal steps of 200 ns rang by up to 2 % of the current. The clocked benches also set ngspice's device bypass (`benches/clocked_options.spice`, which they include), which skips a transistor whose terminals moved less than the tolerances and roughly halves their run time, because each clock edge re-solves the whole channel. The bridges into the co-simulation have one threshold, so they never pass an unknown, and the sequencer's wrapper prints a line at each clock edge it takes, which the pulse post counts against the analog clock. `tests/faults/idac_segment_short.patch` draws idac's DT6 segment with 15 units instead of 16, and dac_dnl must fail at every corner. The planted fault `tests/faults/miller_cap_decimal.patch` draws A1's Miller capacitor 3 x 3 um instead of 30 x 30 um, and opamp_loop must then miss its phase margin at every corner. `tests/faults/r1_length_slip.patch` draws R1 107.34 um long as 117.34 um, which moves the model's fitted g by 7.5 % at tt, and the row model_gain_tt must fail. `tests/faults/period_stretch_off_by_one.patch` stretches the sequencer's period only when it is shorter than the stretch bound, not when it is equal, and the sequencer testbench must count failures. `tests/faults/vcp_switch_on_sleep.patch` drives bias's VCP branch switch from the inverse of WAKE, so the branch is open whenever the channel is awake, and the row wake_settle must fail at every corner. `benches/sequencer.spice` co-simulates the sequencer with sleep on and wake_lead 30 (`build/seq_pulse.vvp`), and `benches/sequencer_awake.spice` the same wrapper with sleep_en low (`build/seq_awake.vvp`). Both hold only the d_cosim card and include `benches/sequencer_cosim.spice`, which has the sources, bridges and output buffers, so a bench picks either by its include line. `make crossings` runs the short benches at five crossings of the specification's ranges, outside CI.

## Documents

- `doc/datasheet.rst`: the channel's datasheet, with every figure marked model, schematic or extracted.
- `doc/model.rst`: the Verilog-A model, its fit and the residual record.
- `doc/design_review.rst`: the review cases of the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/crossings.rst`: the short benches at the crossings of the specification's ranges.

# Prastim

Prastim is one biphasic constant-current stimulator channel for a wirelessly powered intracortical implant, on SKY130 (sky130A, 1.8 V devices). It delivers 10 to 100 uA from a 1.62 to 1.98 V rectified rail. A supply-independent V-to-I converter sets I1 = Vin/R1, two low-voltage cascode mirrors fold it and multiply it by five, and a regulated cascode makes the one current sink stiff. An H-bridge of four transmission gates steers that sink through the electrode in both phases, so the cathodic and anodic charges match by construction. A SystemVerilog sequencer on a 1 MHz clock times the pulses.

```
 VIN --10k--> vtoi --I1 = Vin/R1--> mirror_p (1:1) --I1--> mirror_n (1:5) --X--> rgc --SINK--> hbridge --> ELA/ELB
 IREF (1 uA) --> bias --> VBP, VCP, VCN                     Y (input-side drain) --^    PHC/PHA --^
 clk 1 MHz --> prastim_sequencer --> sky130_fd_sc_hd buffers --> PHC, PHA
```

The design follows the current driver of "Ultra-Miniaturised CMOS Current Driver for Wireless Biphasic Intracortical Microstimulation" (Barbruni et al., MOCAST 2022), sections III.A and III.B, and replaces its resistor V-to-I and simple mirror, whose output follows the supply (section IV), with an op-amp V-to-I and cascoded mirrors.

![pulse at tt](doc/img/pulse_tt.png)

The plot is the pulse bench at tt on the schematics, made by `make` (its record is `build/pulse_tt/spec/pulse/tt/pulse.dat`).

## Results

Every figure below is from the schematics (first-cut transistors with estimated wire loads), as `signoff run signoff/prastim.toml` measured them in the run of `.ci/run` on a fresh clone of commit 03284f8, which ended SIGNOFF OPEN. The mismatch figure is the worst of its 20 fixed-seed samples at tt. No figure is from a model or an extracted layout yet.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Net charge per pulse | 1 % (stretch 0.2 %) | 0.0015 % | 0.0028 % | 0.0072 % | schematic |
| Net charge, 20 mismatch samples at tt | 1 % | worst 0.0017 % | | | schematic |
| Function error, amplitude, widths and gap | 5 % at tt, 25 % at every corner | 0.50 % | 10.2 % | 14.0 % | schematic |
| Amplitude change, 1.62 to 1.98 V at 50 uA | 1 % | 0.33 % | 0.37 % | 0.28 % | schematic |
| Droop at 80 uA, 1.62 V | 3 % | 0.37 % | 0.48 % | 0.38 % | schematic |
| Deviation from best-fit line, 10 to 100 uA | 1 % FS | 0.13 % | 0.12 % | 0.31 % | schematic |
| Rise to 90 uA of a 100 uA phase | 5 us | 0.028 us | 0.040 us | 0.023 us | schematic |
| Op-amp loop phase margin | 55 deg | 82.2 deg | 84.2 deg | 79.7 deg | schematic |
| Regulated cascode phase margin | 55 deg | 77.3 deg | 78.1 deg | 76.8 deg | schematic |
| Supply power less the delivered current, 50 uA phase | 120 uW | 50.1 uW | | | schematic |
| Net charge, Rs 1k, Cdl 10 nF, Rdl 10 MOhm, 40 uA (own row) | 1 % | 0.25 % | 0.11 % | 0.62 % | schematic |
| Highest electrode node voltage, same load (own row) | 1.98 V | 2.56 V, unmet | 2.39 V, unmet | 2.73 V, unmet | schematic |
| Verilog-A model against transistors | 2 % | not built | | | |
| Sequencer testbench, reset test and flow | 0 failures, 0 unknowns, no violation, slack 0 ns | not built | | | |

Gain error against 5 Vin/25k is reported and not bound. It is +0.50 % at tt, -10.2 % at ss_cold and +14.0 % at ff_hot, which is the spread of R1 (27.9 and 22.2 kOhm at those corners). Over the 20 mismatch samples at tt it spans -8.0 to +5.7 %, one sigma 3.9 %. Every unmet row and every part not built yet is listed in `signoff/pending`, which `make test` prints.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the channel's pulse at the typical corner and plots it, and the second runs the whole check (build from source, pytest, then `signoff run` on each configuration in `signoff/`).

```
make
make test
```

`.ci/run` installs what they use (Debian packages, and numpy, scipy, matplotlib and pytest from PyPI) and then runs `make test`.

The project needs `signoff`, the sign-off command that is installed on the machine, besides xschem, ngspice with its Icarus bridge, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| bias | VDD VSS IREF VBP VCP VCN | NMOS diode on IREF, cascoded 1 uA VBP diode, weak lvt diode for VCP, weak NMOS diode for VCN |
| vtoi | VDD VSS VIN VBP IOUT | two-stage Miller op-amp A1 (lvt PMOS pair with its n-well on VDD), lvt NMOS follower MF, R1 of 25 kOhm res_high_po, 1.8 pF MIM with a 19 kOhm nulling resistor |
| mirror_p | VDD IIN VCP IOUT | lvt PMOS low-voltage cascode mirror, 1:1 |
| mirror_n | VSS IIN VCN X Y | NMOS low-voltage cascode mirror, two input and ten output units |
| rgc | VDD VSS VBP X Y SINK | auxiliary amplifier A2 (standard PMOS pair) driving the lvt cascode MC, 0.2 pF MIM on the MC gate |
| hbridge | VDD VSS PHC PHA SINK ELA ELB | four transmission gates, break-before-make drivers, level shifters and the well selector VWELL = max(VDD, ELA, ELB) |

The leaves are xschem schematics in `xschem/`, netlisted by the Makefile into `build/xschem/`. `spice/core.spice` (mirror_n, rgc, hbridge) and `spice/channel.spice` (bias, vtoi, mirror_p, core) are written by hand and carry the estimated wire loads. vtoi and rgc each hold a 0 V source in their feedback wire (`Vloop`), which the loop benches use for Tian's method.

The sequencer (`rtl/prastim_sequencer.sv`) has the ports clk, rst_n, enable, cathodic_width[9:0], anodic_width[9:0], gap[7:0], period[15:0], phase_c and phase_a, with widths in clock periods. It latches the widths, gap and period when a pulse starts. The gap is at least one clock, at least one clock follows the anodic phase, and a period not longer than the pulse is stretched to the pulse plus one clock. Dropping enable finishes the running pulse, and rst_n clears both outputs at once. A zero width gives no pulse.

The electrode node on the sink side can rise above VDD at the start of the second phase with a small Cdl (2.56 V at tt with Rs 1k, Cdl 10 nF and 40 uA). The bridge PMOS devices then see that voltage across their gate oxides and MC sees it from drain to source. This exceeds the rating of the 1.8 V devices and is a limit of the safe operating area until the bridge moves to 5 V devices.

## Benches

Each bench is a plain ngspice deck in `benches/`. Measurements beyond `meas` are the Python package `measure/`, run as `post` scripts and tested by `tests/test_measure.py` on the cases in `tests/cases/`. A bench that names a current takes VIN from a copy of R1 at its own corner, so that five times I1 is that current.

| Bench | Stimulus | Figures | Run time at tt |
|---|---|---|---|
| pulse | channel and co-simulated sequencer, 200/30/200 us at 500 Hz, VIN 0.25 V, Rs 10k, Rdl 1M, Cdl 100n, rail ramped from 0 V, reset held 20 us | net_charge_pct, function_error_pct | 63 s |
| pulse_small_cdl | as pulse at 40 uA into Rs 1k, Cdl 10n, Rdl 10M | net_charge_pct, peak_node_v | 63 s |
| supply | 50 uA phase at 1.62 V and at 1.98 V with the same VIN | amplitude_change_pct | 5 s |
| droop | 80 uA phase at 1.62 V | droop_pct (200 us against 20 us) | 4 s |
| linearity | dc sweep, 10 to 100 uA in 5 uA steps, into Rs 1k and 0.4 V | inl_pct | 9 s |
| rise | 100 uA phase from a collapsed sink | t90_us | 6 s |
| opamp_loop | Tian's method at 10, 50 and 100 uA and at VIN 0.04 and 0.6 V | pm_deg | 6 s |
| rgc_loop | Tian's method at 10, 50 and 100 uA over Rs 1k and 20k, Cdl 10n and 1u, Rdl 0.1M and 10M, within compliance | pm_deg | 21 s |
| power | 50 uA phase, phase buffers on a rail of their own | overhead_uw | 3 s |

The run times are single runs of `signoff sim -j 1` on this machine. The pulse benches are over the 1 minute budgeted for them, and the pulse deck runs with KLU and stops at 500 us to stay near it. The planted fault `tests/faults/miller_cap_decimal.patch` draws A1's Miller capacitor 3 x 3 um instead of 30 x 30 um, and opamp_loop must then miss its phase margin at every corner.

## Documents

- `doc/design_review.rst`: the review cases of the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.

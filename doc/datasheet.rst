Prastim stimulator channel
==========================

Prastim is one biphasic constant-current stimulator channel for a wirelessly powered intracortical implant, on SKY130 (sky130A). It drives 10 to 100 uA through a tissue electrode from a single rectified rail of 1.62 to 1.98 V. An op-amp voltage-to-current converter forces Vin across a 25 kOhm poly resistor, two low-voltage cascode mirrors fold that current and multiply it by five, and a regulated cascode makes the one current sink stiff. An H-bridge of four transmission gates steers the sink through the electrode in both phases, so the cathodic and anodic charges match by construction while the sink stays within compliance. The amplitude is set by Vin and holds against the moving rail and the electrode voltage. A SystemVerilog sequencer on a 1 MHz clock times the phases, and the channel sleeps between pulses, drawing about 1 uA.

Block diagram
-------------

::

   VIN --10k--> vtoi --I1 = Vin/R1--> mirror_p (1:1) --I1--> mirror_n (1:5) --X--> rgc --SINK--> hbridge --> ELA, ELB
   DT0-DT14, DB0-DB3 --> idac (code x 80 nA) ------------^
   IREF (1 uA) --> bias --> VBP, VCP, VCN, 4 uA to idac     Y (input-side drain) --^    PHC, PHA --^
   WAKE --> bias, vtoi, mirror_p, idac, rgc, well selector
   SEL high --> idac and its 4 uA awake with WAKE, vtoi and mirror_p asleep
   clk (1 MHz) --> prastim_sequencer --> kit buffers --> PHC, PHA, WAKE, SEL, DT0-DT14, DB0-DB3

Every block runs from the one rail VDD. The electrode (Rs in series with Rdl parallel to Cdl) sits between ELA and ELB.

The output core (mirror_n, rgc and hbridge) is drawn in Magic as one cell. Every figure below that names the extracted core is simulated from its extraction with wiring capacitance, with bias, vtoi and mirror_p from their schematics.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - Rectified rail, 1.62 to 1.98 V
   * - VSS
     - ground
     - Ground and substrate
   * - VIN
     - analog input
     - Amplitude control. The output is 5 Vin/R1 with R1 = 25 kOhm nominal
   * - IREF
     - analog input
     - Bias reference, 1 uA into the pin
   * - PHC
     - logic input
     - Cathodic phase, high connects ELA to the sink and ELB to VDD
   * - PHA
     - logic input
     - Anodic phase, high connects ELA to VDD and ELB to the sink
   * - ELA, ELB
     - analog output
     - Electrode terminals, 5 V tolerant
   * - WAKE
     - logic input
     - High wakes the channel. Low puts every block but the well selector to sleep, which needs PHC and PHA low
   * - SHORT
     - logic input
     - Charge recovery. High closes both VDD-side gates with the sink-side gates open, also asleep
   * - COMPL
     - logic output
     - Compliance flag, high while the sink is out of regulation, between phases and asleep, and for some microseconds after each phase starts
   * - SEL
     - logic input
     - High takes the amplitude from the current DAC, and puts the V-to-I converter and mirror_p to sleep. Low puts the DAC to sleep
   * - DT0 to DT14
     - logic input
     - The DAC's 15 thermometer segments of 16 units each, 6.4 uA a segment at the electrode
   * - DB0 to DB3
     - logic input
     - The DAC's binary groups of 1, 2, 4 and 8 units, 0.4 uA a unit at the electrode

The sequencer has the pins below. Widths, gap, period, wake_lead and sleep_en are counted in clock periods where they are lengths, and are latched with amplitude and dac_select when a pulse starts.

.. list-table::
   :header-rows: 1
   :widths: 22 13 65

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 1 MHz clock
   * - rst_n
     - input
     - Asynchronous reset, active low, clears both outputs at once
   * - enable
     - input
     - Starts pulses. Dropping it lets the running pulse finish its anodic phase
   * - cathodic_width[9:0]
     - input
     - Cathodic phase, 0 to 1023 clocks. Zero gives no pulse
   * - anodic_width[9:0]
     - input
     - Anodic phase, 0 to 1023 clocks. Zero gives no pulse
   * - gap[7:0]
     - input
     - Interphase gap, 0 to 255 clocks. Zero acts as one clock of dead time
   * - period[15:0]
     - input
     - Pulse period, 0 to 65535 clocks
   * - phase_c, phase_a
     - output
     - Phase controls for PHC and PHA, through kit buffers on VDD
   * - sleep_en
     - input
     - High lets wake fall between pulses, the default in the benches' wrapper. Low keeps wake high while rst_n is high
   * - wake_lead[7:0]
     - input
     - Clocks from a rise of wake to the first phase, 0 to 255. The default, which the benches' wrapper sets, is 30
   * - wake
     - output
     - WAKE for the channel's blocks, through a kit buffer on VDD. Low in reset
   * - anodic_first
     - input
     - High runs the anodic phase first. Default 0, cathodic first
   * - short_width[10:0]
     - input
     - Recovery window after the second phase, 0 to 2047 clocks. Default 0, no window
   * - compl
     - input
     - COMPL from the channel, asynchronous
   * - short
     - output
     - SHORT for the bridge, through a kit buffer on VDD. Low in reset
   * - compliance_lost
     - output
     - High when the last pulse ended either phase with compl high. Low in reset. A phase shorter than COMPL's recovery after the phase starts, some microseconds, sets it whatever its current
   * - dac_select
     - input
     - High takes the amplitude from the current DAC instead of Vin. High with amplitude 0 gives no pulse
   * - amplitude[7:0]
     - input
     - DAC code, 0.4 uA a step
   * - sel
     - output
     - SEL for the channel, the applied selection. Low in reset
   * - dac_therm[14:0]
     - output
     - DT for the DAC's 15 segments, bit k high while the applied code's upper four bits exceed k. Low in reset
   * - dac_bin[3:0]
     - output
     - DB for the DAC's binary groups, the applied code's lower four bits. Low in reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - Vin, from a 10 kOhm source
     - 0.04
     -
     - 0.6
     - V
   * - Output amplitude
     - 10
     -
     - 100
     - uA
   * - Electrode voltage within compliance, at VDD 1.62 V
     -
     -
     - 1.0
     - V
   * - Electrode Rs
     - 1
     - 10
     - 20
     - kOhm
   * - Electrode Rdl
     - 0.1
     - 1
     - 10
     - MOhm
   * - Electrode Cdl
     - 10
     - 100
     - 1000
     - nF
   * - IREF
     -
     - 1
     -
     - uA
   * - Clock
     -
     - 1
     -
     - MHz

Vin of 0.05 to 0.5 V covers 10 to 100 uA at the typical resistor. The wider input range covers the resistor's spread, so that 10 to 100 uA is reachable at every corner.

Absolute limits
---------------

At the start of the second phase the electrode node on the sink side starts at VDD plus the voltage that the first phase left on Cdl, less I Rs. With a small Cdl this lies above VDD. ELA, ELB, the sink node SINK and the well node VWELL therefore reach above the rail, and every device with a terminal on them is a g5v0d10v5 device. The bridge PMOS wells sit on VWELL, which a well selector holds at the highest of VDD, ELA and ELB. A 5 V cascode (MK, gate on VDD) stands between SINK and the 1.8 V stack below it.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Node or device
     - Limit
     - Highest in the pulse_small_cdl bench of ``signoff run signoff/prastim.toml`` in ``.ci/run`` on commit 8ef8497
   * - VDD
     - 1.98 V
     - rail of the ff_hot corner
   * - ELA, ELB, SINK, VWELL
     - 5.5 V across any 5 V device
     - 2.73 V across a 5 V device, ELB at 2.73 V (ff_hot, Rs 1k, Cdl 10 nF, 40 uA), extracted
   * - Any 1.8 V device of the core
     - 1.98 V across any two terminals
     - 2.05 V at ff_hot, 1.89 V at tt, 1.75 V at ss_cold, extracted

The 1.8 V limit is missed at ff_hot by tens of millivolts for nanoseconds at the phase edges. Before the modes the highest figure was across an input device of rgc's A2, from its gate on X, which the anodic edge kicks about 55 mV below VSS, to its body on VDD. With the modes it lies at tt and ff_hot on a device of the kit buffer that takes SHORT into the bridge, at SHORT's edge, and at ss_cold on a device of the well selector. Logic nodes of the kit's cells also overshoot the 1.98 V rail. A single run of the kit's inv_1 driving inv_4 with a 1 ns edge at ff, 85 C and 1.98 V, made outside CI, showed 21 mV of overshoot on the inv_4 output, so logic from the kit's standard cells cannot stay within 1.98 V at that rail. The row carries ``out_of_reach`` with its three attempts (2.28, 2.10 and 2.04 V at ff_hot) and stays open in ``signoff/pending``.

Electrical characteristics
--------------------------

The figures below come from ``signoff run signoff/prastim.toml`` in ``.ci/run`` on commit 8ef8497, which ran every bench at the three corners of the table below and ended SIGNOFF OPEN with the one open row named under absolute limits, and from ``signoff run signoff/core.toml`` in the same run for the core's area. The pulse benches run with sleep on, as the sequencer does by default. Typical is tt, and min and max are taken over tt, ss_cold and ff_hot. The source column says what was simulated.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15

   * - Corner
     - Process
     - VDD
     - Temperature
   * - tt
     - tt
     - 1.8 V
     - 27 C
   * - ss_cold
     - ss, high resistors and capacitors
     - 1.62 V
     - 0 C
   * - ff_hot
     - ff, low resistors and capacitors
     - 1.98 V
     - 85 C

.. list-table::
   :header-rows: 1

   * - Source
     - Meaning
   * - extracted
     - The output core simulated from its Magic extraction with wiring capacitance, and bias, vtoi and mirror_p from their schematics with estimated wire loads
   * - model
     - The Verilog-A model, fitted from block runs of the extracted channel at the same corner
   * - RTL
     - The sequencer's RTL in Verilator or Icarus
   * - flow
     - The sequencer through the stock OpenROAD flow on sky130hd, timed with the kit's slow and fast Liberty

.. list-table::
   :header-rows: 1
   :widths: 34 26 8 8 8 8 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output amplitude
     - Vin 0.25 V from 10 kOhm, nominal electrode
     - 44.88
     - 50.16
     - 56.79
     - uA
     - extracted
   * - Gain error against 5 Vin/25k, before trim
     - Vin 0.25 V
     - -10.2
     - +0.31
     - +13.6
     - %
     - extracted
   * - Net charge per pulse, share of one phase
     - 50 uA, 200/30/200 us at 500 Hz, Rs 10k, Rdl 1M, Cdl 100n, sleep on
     - 0.0001
     - 0.0001
     - 0.0003
     - %
     - extracted
   * - Net charge per pulse, 20 mismatch samples
     - as above, tt
     -
     -
     - 0.010
     - %
     - extracted
   * - Net charge per pulse, always awake
     - as above with sleep_en low, tt
     -
     - 0.0001
     -
     - %
     - extracted
   * - Net charge per pulse, small Cdl, substrate estimate included
     - 40 uA, Rs 1k, Rdl 10M, Cdl 10n, sleep on
     - 0.025
     - 0.025
     - 0.071
     - %
     - extracted
   * - Net charge per pulse, small Cdl, 10 mismatch samples
     - as above, tt
     -
     -
     - 0.054
     - %
     - extracted
   * - Net charge per pulse, anodic phase first
     - nominal pulse, anodic first, 100 us recovery window, tt
     -
     - 0.010
     -
     - %
     - extracted
   * - Edge charge at a phase start, beyond the settled current
     - nominal pulse, 2 us from each control edge
     - 3.7
     - 4.6, 4.5
     - 5.4
     - pC
     - extracted
   * - Edge charge at a phase start, small Cdl
     - as the small-Cdl pulse
     - 4.0
     - 4.7, 6.0
     - 7.3
     - pC
     - extracted
   * - Amplitude change with supply
     - 50 uA, 1.62 to 1.98 V, Rs 10k, Cdl 100n
     - 0.18
     - 0.18
     - 0.20
     - %
     - extracted
   * - Deviation after a supply step, from 5 us after the edge
     - 50 uA, 1.62 to 1.98 V and back, 1 us edges
     - 0.18
     - 0.18
     - 0.20
     - %
     - extracted
   * - Peak deviation during a supply step
     - as above, within the 1 us edges
     - 1.10
     - 1.14
     - 1.25
     - %
     - extracted
   * - Droop, phase end against 20 us into the phase
     - 80 uA, 1.62 V, Rs 10k, Cdl 100n
     - 0.00005
     - 0.00010
     - 0.0002
     - %
     - extracted
   * - Current change at 1.0 V across the electrode against 0.2 V
     - 100 uA, 1.62 V
     - 0.0003
     - 0.0006
     - 0.0009
     - %
     - extracted
   * - Current change at 1.4 V across the electrode against 0.2 V
     - 100 uA, 1.62 V
     - -10
     - -6.2
     - -5.9
     - %
     - extracted
   * - Deviation from the best-fit line
     - 10 to 100 uA
     - 0.055
     - 0.18
     - 0.37
     - % FS
     - extracted
   * - Rise time, phase edge to 90 uA
     - 100 uA, nominal electrode
     - 0.013
     - 0.015
     - 0.022
     - us
     - extracted
   * - Peak current at the phase edge
     - 100 uA phase
     - 142
     - 160
     - 177
     - uA
     - extracted
   * - Op-amp loop phase margin
     - 10 to 100 uA, Vin 0.05 and 0.5 V
     - 59.8
     - 67.4
     - 73.5
     - deg
     - extracted
   * - Regulated cascode phase margin
     - 10 to 100 uA over the electrode ranges
     - 75.5
     - 75.8
     - 76.8
     - deg
     - extracted
   * - Wake settling, mean current over the first 20 us
     - 10 uA phase 30 us after wake, against always awake
     - 0.0005
     - 0.0006
     - 0.039
     - %
     - extracted
   * - Recovery time constant of the Cdl voltage
     - nominal electrode, Cdl at 0.1 V, asleep, SHORT high
     - 1.051
     - 1.059
     - 1.082
     - ms
     - extracted
   * - Electrode voltage from COMPL's rise to a 1 % shortfall
     - 100 uA, 1.62 V, electrode ramped
     - 5.8
     - 14.8
     - 26.6
     - mV
     - extracted
   * - Current shortfall where COMPL rises
     - as above
     - 0.24
     - 0.40
     - 0.69
     - %
     - extracted
   * - Wrong compliance_lost reports
     - a 100 uA pulse into Rs 20k that cannot be held and the nominal pulse, tt
     -
     - 0
     -
     -
     - extracted
   * - Residual on Cdl after 1000 pulses
     - nominal pulse at 500 Hz, 1.5 ms recovery window
     - 0.074
     - 0.075
     - 0.078
     - mV
     - model
   * - Supply power less the delivered current
     - 50 uA phase, awake, tt only
     -
     - 51.6
     -
     - uW
     - extracted
   * - Supply current asleep, reference included
     - 100 to 400 us after wake fell, tt only
     -
     - 1.05
     -
     - uA
     - extracted
   * - Average supply power less the delivered current
     - one 2 ms period at 500 Hz, nominal pulse, sleep on, 1.5 ms recovery window, tt only
     -
     - 13.3
     -
     - uW
     - extracted
   * - Output with Vin at the rail, and recovery after it
     - 50 uA before, Vin at VDD for 40 us
     - 119
     - 162
     - 202
     - uA
     - extracted
   * - Model amplitude against transistors
     - 50 uA phase, Rs 10k, Cdl 100n
     - 0.013
     - 0.24
     - 0.49
     - %
     - model
   * - DAC DNL, worst of the 255 code steps
     - SEL high, awake, into Rs 1k and 0.4 V, LSB of the best-fit line over codes 25 to 250
     - 0.026
     - 0.035
     - 0.054
     - LSB
     - extracted
   * - DAC DNL, 20 mismatch samples
     - as above, tt
     -
     -
     - 0.26
     - LSB
     - extracted
   * - DAC INL, worst from the best-fit line
     - as above, codes 25 to 250
     - 0.010
     - 0.012
     - 0.017
     - LSB
     - extracted
   * - DAC gain error
     - code 125 against 50 uA, IREF 1 uA
     - +0.23
     - +0.34
     - +0.52
     - %
     - extracted
   * - Net charge per pulse, DAC
     - nominal pulse, dac_select high at code 125, sleep on
     - 0.0005
     - 0.0029
     - 0.0029
     - %
     - extracted
   * - Function error, DAC
     - as above, amplitude against 50 uA, widths and gap
     - 0.23
     - 0.34
     - 0.52
     - %
     - extracted
   * - Wake settling, DAC
     - code-25 phase 30 us after wake, against always awake
     - 0.0009
     - 0.0009
     - 0.042
     - %
     - extracted
   * - Supply power less the delivered current, DAC
     - 50 uA phase, SEL high at code 125, tt only
     -
     - 34.5
     -
     - uW
     - extracted
   * - Model amplitude against transistors, DAC
     - code 125, Rs 10k, Cdl 100n
     - 0.012
     - 0.012
     - 0.029
     - %
     - model
   * - Sequencer testbench failures and unknown outputs after reset
     -
     -
     - 0, 0
     -
     -
     - RTL
   * - Sequencer worst setup and hold slack
     - 1 MHz, slow and fast Liberty, 5 % derate
     -
     - 785.0, 0.211
     -
     - ns
     - flow
   * - Sequencer area
     - 140 x 140 um die
     -
     - 9437
     -
     - um2
     - flow
   * - Sequencer power
     - one 2 ms period at 500 Hz, nominal pulse, 1.5 ms recovery window, activity of its RTL, typical Liberty
     -
     - 4.06
     -
     - uW
     - flow
   * - Output core area
     - mirror_n, rgc and hbridge as one drawn cell
     -
     - 28580
     -
     - um2
     - layout

After Vin has been held at the rail for 40 us, the current returns to its value before within the bench's resolution at every corner. The sequencer's power is not part of the supply power above, which is the transistor run with the phase buffers on a rail of their own.

Power and sleep
---------------

With WAKE high every block is biased. With WAKE low bias opens its VBP and VCP branches and takes VBP and VCP to VDD and VCN to VSS, while the IREF diode keeps its 1 uA, because the reference is a current source outside the channel. A1 and A2 then lose their tails, MF's gate and the MC gate are pulled to VSS, and mirror_p's gate is pulled to VDD, so I1 and the mirrors carry nothing. The bridge's drivers, level shifters and well selector keep working asleep, because a floating electrode can sit above VDD for up to Rdl Cdl (100 ms) after a pulse. The selector then runs on a trickle bias of about 24 nA at tt. The sequencer holds PHC and PHA low while WAKE is low, and raises WAKE wake_lead clocks (30 by default) before the first phase. It drops WAKE one clock after the second phase.

The table splits the supply current by block. It comes from ``make block-current`` on commit 82a61b9, which runs the schematics at tt with each block on a 0 V meter of its own. The channel sleeps for 140 us from power-up and is measured from 110 to 150 us, then runs a 50 uA cathodic phase into the nominal electrode, measured from 20 us into the phase to its end. The current delivered through the VDD-side gates is metered apart and is not part of any row.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Block
     - Awake, 50 uA phase (uA)
     - Asleep (uA)
   * - IREF, the bench reference
     - 1.000
     - 1.000
   * - bias
     - 2.296
     - 0.000008
   * - vtoi (A1)
     - 3.855
     - 0.000027
   * - mirror_p (I1 and its copy)
     - 20.03
     - 0.000037
   * - rgc (A2)
     - 0.629
     - 0.000011
   * - bridge drivers
     - 0.0001
     - 0.000075
   * - bridge level shifters
     - below 0.000001
     - below 0.000001
   * - well selector
     - 0.534
     - 0.042
   * - Total
     - 28.35
     - 1.042

mirror_n has no supply pin of its own, and its current is mirror_p's copy. At 1.8 V the total is 51.0 uW awake and 1.9 uW asleep.

On the extracted core, in ``signoff run signoff/prastim.toml`` in ``.ci/run`` on commit 8ef8497, the power bench reads 51.6 uW of supply power less the delivered current in a 50 uA phase, awake, at tt. The period_power bench runs one whole 2 ms period at 500 Hz with the nominal pulse, sleep on and a 1.5 ms recovery window, from one rise of WAKE to the next. The channel is then awake for the 30 us lead and the 431 us of the pulse and asleep for the rest, and it averages 13.3 uW of supply power less VDD times the delivered current. Its supply current asleep, from 100 to 400 us after WAKE fell, is 1.05 uA with the 1 uA reference. The split by block above was made before the current DAC was added, and with SEL low idac adds nothing to it but leakage.

With SEL high, vtoi and mirror_p sleep, and idac with its 4 uA reference and bias's copy of it carries the amplitude instead. The power_dac bench reads 34.5 uW of supply power less the delivered current in a 50 uA phase at code 125 at tt (same run), against 51.6 uW from Vin.

The sequencer's own power comes on top of the channel's. With the activity of an Icarus run of its RTL over one steady 2 ms period at 500 Hz (nominal pulse, sleep on, wake_lead 30, 1.5 ms recovery window), read into OpenSTA on the routed netlist with its final parasitics, it draws 4.06 uW with the kit's typical Liberty (tt, 1.8 V, 25 C) and 8.97 uW with the slow one (ss, 1.60 V, 100 C) (flow bench, same run). A development run put about 1.3 uW of the typical figure in the clock tree. The channel and its sequencer therefore average about 17.4 uW at tt over that period. 65 of the sequencer's 115 flip-flops load only when a pulse starts and run on a clock gated by sky130_fd_sc_hd__dlclkp_1. With the flow's default clock buffers, clkbuf_16 alone, the typical figure was 5.85 uW in a development run, and the clock tree is now built from clkbuf_2 and clkbuf_4 (failure log).

After WAKE rises, a 10 uA phase that starts 30 us later carries within 0.0006 % (tt), 0.0005 % (ss_cold) and 0.039 % (ff_hot) of the mean current of a channel that was awake throughout, over the phase's first 20 us (the wake bench, same run). In development runs on the schematics outside CI, a lead of 6 us already gave no measurable error at ss_cold and 0.02 % at ff_hot, while 3 us left 1.7 % at ss_cold.

Gain error and trim
-------------------

The output is 5 Vin/R1 with R1 a res_high_po resistor of 25 kOhm nominal, so the gain follows the resistor's sheet resistance and temperature coefficient. Against 5 Vin/25k the amplitude at Vin 0.25 V is +0.31 % at tt, -10.2 % at ss_cold and +13.6 % at ff_hot, which is the spread of R1. Over 20 fixed-seed mismatch samples at tt the gain error spans -0.47 to +1.09 % with a standard deviation of 0.38 %. The offset of the fitted model at tt (1.41 mV) accounts for 0.6 % of the current at Vin 0.25 V and 2.8 % at Vin 0.05 V. No trim is built, so every figure here is before trim. These figures are from ``signoff run signoff/prastim.toml`` in ``.ci/run`` on commit 8ef8497.

Compliance
----------

In ``signoff run signoff/prastim.toml`` in ``.ci/run`` on commit 8ef8497 the current held within 0.001 % up to 1.0 V across the electrode at 1.62 V, and within 0.005 % up to 1.2 V. Beyond that the sink stack leaves saturation and the current fell by 5.9 to 10.0 % at 1.4 V. The lower plot is the current's shortfall from its value at 0.2 V near the knee, with a thin line where COMPL rises at each corner and the 0.1 and 1 % levels dash-dotted.

.. image:: img/compliance.png

Made by ``make plots`` at commit feb32a0 (the compliance, linearity and supply_step benches at tt, ss_cold and ff_hot).

Linearity
---------

The current follows Vin from 10 to 100 uA with the electrode held at 0.4 V through 1 kOhm. The bench holds 19 levels of the current for 10 us each and reads each 5 us after its step. In ``signoff run signoff/prastim.toml`` in ``.ci/run`` on commit 8ef8497 the worst deviation from the best-fit line was 0.18 % of full scale at tt, 0.055 % at ss_cold and 0.37 % at ff_hot.

.. image:: img/linearity.png

Made by ``make plots`` at commit feb32a0.

Supply step
-----------

A wirelessly powered rail moves with the coil coupling. In the supply_step bench a 50 uA cathodic phase runs while the rail steps from 1.62 to 1.98 V and back with 1 us edges. In ``signoff run signoff/prastim.toml`` in ``.ci/run`` on commit 8ef8497, from 5 us after each edge the current stayed within 0.18 to 0.20 % of its value before the steps, which is the supply row's static change. During the edges it moved by up to 1.1 to 1.3 %, as the rail's edge reaches the sink node through Cdl and the node's capacitance. This cause is an estimate and was not simulated apart.

.. image:: img/supply_step.png

Made by ``make plots`` at commit feb32a0.

Pulse
-----

The pulse bench runs the channel with the co-simulated sequencer, 200 us cathodic, 30 us gap and 200 us anodic at 500 Hz, at Vin 0.25 V into the nominal electrode, after the rail has ramped from 0 V in 10 us and the sequencer has been held in reset for 20 us. With sleep on, wake rises at the first clock after reset and the cathodic phase follows 30 clocks later. In ``signoff run signoff/prastim.toml`` in ``.ci/run`` on commit 8ef8497 the two phases carried 50.156 and 50.156 uA at tt.

Each phase start carries a spike of 70 to 100 ns above the settled current, from the sink's recovery after the gap. The pulse benches print its charge beyond the settled amplitude over the 2 us that follow each phase's control edge. With the nominal electrode it is 3.7 to 5.4 pC at every phase start, and the two starts of one pulse differ by at most 0.055 pC (ff_hot), 0.0006 % of a phase's 10 nC. With the small Cdl the second start carries 1.3 to 1.9 pC more than the first (4.0 to 7.3 pC), 0.02 % of its 8 nC, and the difference is part of the small-Cdl net charge.

.. image:: img/pulse_tt.png

Made by ``make`` with the extracted core, at commit 4eac940, with sleep on: the cathodic phase starts 30 us after wake rises at the first clock after reset.

Behavioural model
-----------------

The Verilog-A model ``model/prastim.va`` is one current source between ELA and ELB of amplitude g (Vin - vos) (1 + a (VDD - 1.8)), cut by a compliance knee in the sink headroom and steered by PHC and PHA through a first-order edge. Its parameters are fitted from block runs of the extracted channel at each corner. The fit, the parameters and the agreement are given in the model manual (``doc/model.rst``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - g (uS)
     - 202.3
     - 179.8
     - 230.4
   * - vos (mV)
     - 1.41
     - 0.14
     - 2.54
   * - a (%/V)
     - 0.50
     - 0.52
     - 0.53
   * - g_dac (nA a code)
     - 401.4
     - 401.4
     - 402.1
   * - a_dac (%/V)
     - 0.25
     - 0.70
     - 0.16
   * - vknee (V)
     - 0.153
     - 0.163
     - 0.166
   * - tau (ns)
     - 15.1
     - 20.6
     - 12.3
   * - tau_wake (us)
     - 1.57
     - 1.78
     - 1.36
   * - rshort (Ohm)
     - 383
     - 528
     - 330
   * - Model against transistors, 50 uA (%)
     - 0.24
     - 0.013
     - 0.5
   * - Model against transistors, SEL high at code 125 (%)
     - 0.012
     - 0.015
     - 0.029

These are from ``signoff run signoff/prastim.toml`` in ``.ci/run`` on commit 8ef8497. With SEL high its amplitude is g_dac x code (1 + a_dac (VDD - 1.8)), the code read from its DT and DB pins. The model also carries WAKE, through a first-order wake of time constant tau_wake, and SHORT, as a switch of on-resistance rshort from each electrode terminal to VDD (charge recovery, under Modes). A thousand pulses of the model fitted at tt, from ``make residual`` at commit 4cb15b3, 50 uA at 500 Hz into the nominal electrode, leave 0.23 mV on Cdl after the first pulse and settle at 11.7 mV. The model's two phases carry equal charge, so this residual is the charge that Rdl takes from Cdl during each pulse, settled against its decay through Rdl between pulses. The transistors' net charge of 0.0001 % at tt, about 0.01 pC a pulse, would settle at about 5 uV on Cdl against its decay through Rdl.

.. image:: img/residual.png

Made by ``make residual`` at commit 4cb15b3.

Modes
-----

Charge recovery
~~~~~~~~~~~~~~~

The channel's SHORT input (1.8 V logic) comes from the sequencer's short output, which short_width[10:0] sets in clocks (0 gives none). SHORT high closes the two VDD-side gates (ELA to VDD and ELB to VDD) and leaves the sink-side gates open, so the voltage left on Cdl decays through Rs and two gates. The bridge drivers keep break-before-make between SHORT and either phase: when SHORT rises the sink-side gates open within 0.3 ns and the VDD-side gates close about 16 ns later, and when SHORT falls the VDD-side gates open within 0.6 ns and a sink-side gate may close about 20 ns later. SHORT uses only the drivers, level shifters and well selector, so it works while the channel sleeps and costs no bias current. The sequencer raises short for short_width clocks from the clock that follows the second phase, the clock on which wake falls, whatever the polarity::

    clock     |   |   |   |   |   |   |   |   |   |   |   |   |   |
    wake      __/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^\_________________
    phase_c   ________/^^^^^^^^^^^\_______________________________________
    phase_a   ________________________/^^^^^^^^^^^\_______________________
    short     ____________________________________/^^^^^^^^^^^^^^^^\____
               lead    first phase  gap  second     short_width
                                         phase

With anodic_first high the two phase lines swap and every other line stays as drawn. The period is stretched when it is not longer than lead + first width + max(gap, 1) + second width + 1 + short_width, to that sum plus one clock.

With the nominal electrode, Cdl starting at 0.1 V and the channel asleep, the recovery bench gives a time constant of 1.059 ms (tt), 1.082 ms (ss_cold) and 1.051 ms (ff_hot), against (Rs + 2 Ron) Cdl, which puts each VDD-side gate at about 0.26 to 0.41 kOhm. These are from ``signoff run signoff/prastim.toml`` in ``.ci/run`` on commit 8ef8497. In the same run the model fitted at each corner leaves 11.4 to 11.5 mV on Cdl after 1000 nominal pulses at 500 Hz without recovery and 0.074 to 0.078 mV with a 1.5 ms window after each pulse (the residual just before the next pulse). The plot of the model under Behavioural model shows both records at tt.

Polarity
~~~~~~~~

The sequencer's anodic_first input is latched with the other timing pins when a pulse starts. High, it raises phase_a for the first phase and phase_c for the second, with the same widths and gap, and the recovery window still follows the second phase. The channel needs no pin of its own, because the bridge only sees which control comes first, and one sink carries both phases. In ``signoff run signoff/prastim.toml`` in ``.ci/run`` on commit 8ef8497 the nominal pulse with anodic_first high and a 100 us recovery window gives a net charge of 0.010 % at tt, with 2.13 pC flowing in the recovery window, which the bench prints apart.

Compliance flag
~~~~~~~~~~~~~~~

COMPL is the channel's 1.8 V logic output, and the sequencer takes it on its compl input and reports compliance_lost. COMPL is a comparator in rgc that compares X with Y. Its PMOS pair has equal units and its load is unbalanced by 1.19, which sets a trip of X below Y by 8.9 mV (ss, 0 C), 9.7 mV (tt) and 10.9 mV (ff, 85 C). Over 30 fixed-seed mismatch samples at tt its random offset is 1.7 mV one sigma. It draws about 0.14 uA in regulation and 0.21 uA while high, and nothing asleep, where its output is held high. In the channel the current is 0.1 % low when X is about 3 mV below Y and 1 % low at 16 to 21 mV, at 100 uA. The trip, its spread and the comparator's current come from block runs of rgc's schematic at the three corners, and the current against X less Y from runs of the channel at 100 uA, all made while the comparator was sized and not kept in the repository. The figures below are from CI.

On the compliance ramp at 100 uA and 1.62 V, in ``signoff run signoff/prastim.toml`` in ``.ci/run`` on commit 8ef8497, COMPL rises at 1.329 V (tt), 1.311 V (ss_cold) and 1.321 V (ff_hot) across the electrode, 14.8, 26.6 and 5.8 mV before the current is 1 % low, where the current is already 0.40, 0.24 and 0.69 % low. In the same run the sequencer reported compliance_lost for a 100 uA pulse into Rs 20k that cannot be held (82 uA at its end) and not for the nominal pulse, with no wrong report.

The plot under Compliance shows the flag's trip against the compliance curve at the three corners.

Between phases SINK collapses and COMPL is high, so the sequencer keeps the output of its two-flop synchroniser two clocks after each phase's last clock edge, which is compl as sampled at that edge. compliance_lost changes only when the second phase's value is kept, to the OR of both kept values, and holds until the next pulse's values are kept.

COMPL stays high for some microseconds after each phase starts, while the comparator recovers from its state between phases; the electrode current itself has settled well before. A phase shorter than that recovery therefore ends with compl high, and compliance_lost reports it whatever its current did. This case fails: the flag does not serve phases of a few clocks, though the widths run from 1 clock. The sequencer's testbench drives compl as an ideal logic input, and the compliance benches run 200 us phases, so neither measures the recovery.

Current DAC
-----------

With SEL high the amplitude comes from idac, an 8-bit current DAC, instead of from Vin. idac sources code x 80 nA into IFOLD, the input of mirror_n, where mirror_p's output also lands, so the electrode carries code x 0.4 uA: 10 uA at code 25, 50 uA at code 125 and 100 uA at code 250 (102 uA at 255, outside the specified range). The selection only decides which input is awake. With SEL high vtoi and mirror_p sleep, each through a kit gate of its own, and idac and its 4 uA reference wake with WAKE. With SEL low idac sleeps. The gain is a count of devices times IREF, so it does not carry R1's spread of +14 and -11 %.

The four upper bits of the code select 15 thermometer segments of 16 units (DT0 to DT14), and the four lower bits binary groups of 8, 4, 2 and 1 unit (DB3 to DB0), 255 units in all. Each unit is a pfet_01v8_lvt source, W 2 L 16, under a W 0.5 L 2 lvt cascode on VCP, and each group reaches IFOLD through an lvt NMOS switch driven by its DT or DB line and one output switch that opens asleep. The reference diode is 50 of the same units, fed 4 uA by bias from four copies of its IREF diode under a cascode of their own, so each unit carries IREF/12.5. Each group, its cascodes and the reference are one kit instance whose mult is its unit count, which gives a group the spread of its units' sum, because groups only switch as wholes. The unit's size comes from the kit's mismatch model: 1.67 % one sigma at 80 nA over 40 fixed-seed samples of one unit at tt, in development runs that were not kept. Asleep, idac takes its gate line and its cascodes' gate to VDD and opens its output switch, so no group draws current whatever DT and DB hold, and the sequencer keeps the code applied through the sleep.

The sequencer latches amplitude[7:0] and dac_select with the timing pins when a pulse starts and applies them at the first clock of the pulse's lead (Sequencer timing). Its outputs sel, dac_therm[14:0] and dac_bin[3:0] reach SEL, DT and DB through kit buffers on VDD.

.. list-table::
   :header-rows: 1
   :widths: 22 13 65

   * - Pin
     - Level
     - Function
   * - SEL
     - 1.8 V logic
     - High selects the DAC, from the sequencer's sel
   * - DT0 to DT14
     - 1.8 V logic
     - Segment k on while high, 16 units each, from dac_therm[k], high while the code's upper four bits exceed k
   * - DB0 to DB3
     - 1.8 V logic
     - Binary groups of 1, 2, 4 and 8 units, from dac_bin[3:0], the code's lower four bits

The dac_linearity bench runs the channel awake in a cathodic phase with SEL high, the electrode held at 0.4 V behind 1 kOhm, and counts the code from 1 to 255 in a transient, one code every 10 us from eight pulse sources whose bits reach DT and DB through behavioural decoders and kit buffers. Each code is read 8 us after its step, and code 0 comes from an operating point of its own. DNL is each step against the LSB of the least-squares line over codes 25 to 250 (10 to 100 uA), and INL the distance from that line over the same codes. In ``signoff run signoff/prastim.toml`` in ``.ci/run`` on commit 8ef8497:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Worst DNL (LSB)
     - 0.035
     - 0.026
     - 0.054
   * - Worst INL, codes 25 to 250 (LSB)
     - 0.012
     - 0.010
     - 0.017
   * - LSB of the best-fit line (nA)
     - 401.3
     - 400.9
     - 401.9
   * - Code 125 against 50 uA (%)
     - +0.34
     - +0.23
     - +0.52
   * - Code 255 (uA)
     - 102.34
     - 102.22
     - 102.49

The worst DNL without mismatch lies at code 3 at every corner, where the bench's reads still carry a few hundredths of an LSB of mirror_n's settling at 80 to 240 nA. Over 20 fixed-seed mismatch samples at tt the worst DNL is 0.26 LSB, and the least of the 20 is 0.10 LSB. With mismatch each sample's worst step lies at a carry into a segment (a multiple of 16, where 16 units take over from 15) or into DB3 (a multiple of 8). The plot shows the transfer, DNL and INL at the three corners (made by ``scripts/plot_datasheet.py dac_linearity`` from the run folders of the same CI run).

.. image:: img/dac_linearity.png

With dac_select high at code 125 the pulse bench (pulse_dac) carries 50.17, 50.11 and 50.26 uA in its cathodic phase at tt, ss_cold and ff_hot, 0.34, 0.23 and 0.52 % from 50 uA, with a net charge of 0.0029, 0.0025 and 0.0005 %. A code-25 phase that starts 30 us after WAKE rises carries within 0.0009 % (tt), 0.0011 % (ss_cold) and 0.042 % (ff_hot) of a channel awake throughout over its first 20 us (wake_settle_dac), so idac's gate line, pulled to VDD asleep, settles within the sequencer's shortest lead of 20 clocks. In a 50 uA phase with SEL high the channel draws 34.5 uW of supply power less the delivered current at tt (power_dac), against 51.6 uW from Vin, within the 35 uW of its row. The Verilog-A model with SEL high agrees with the transistors' phase at code 125 within 0.012 to 0.029 % (Behavioural model).

Sequencer timing
----------------

The sequencer counts in clock periods of its 1 MHz clock. A pulse starts at a clock edge that sees enable high and both widths non-zero, and its widths, gap, period, sleep_en and wake_lead are latched at that edge. With sleep_en high the pulse opens with a lead of wake_lead clocks in which wake is high and both phases are low. In the table, lead is max(wake_lead, 20) with sleep_en high or when the pulse brings a new DAC code or selection, and 0 otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Interval
     - Length in clocks
   * - lead, wake high, both phases low
     - lead
   * - phase_c high
     - cathodic_width
   * - gap, both low
     - max(gap, 1)
   * - phase_a high
     - anodic_width
   * - wake held after phase_a
     - 1
   * - rest, both low
     - period - (lead + cathodic_width + max(gap, 1) + anodic_width), at least 2
   * - pulse period
     - period, or lead + cathodic_width + max(gap, 1) + anodic_width + 2 when period is not longer than lead + cathodic_width + max(gap, 1) + anodic_width + 1

wake is high from the start of a pulse with sleep_en high, or from the first phase of one without, to one clock after its second phase. Outside that span wake follows the sleep_en pin at the next clock edge, also in the middle of a pulse, so sleep_en low keeps wake high whenever rst_n is high. With sleep_en high, wake rises exactly wake_lead clocks before phase_c and is low for at least one clock between pulses.

No phase starts within wake_lead clocks of a rise of wake, whether wake rose for a pulse, at the first clock edge after reset or because sleep_en fell. A pulse with sleep_en low has no lead, so it waits at its start edge until wake has been high for wake_lead clocks. If sleep_en falls during the rest less than wake_lead clocks before the period ends and stays low, the next pulse therefore starts late, wake_lead clocks after wake rose. This is the one case in which a pulse starts after its period.

phase_c and phase_a are never high in the same or adjacent clocks. A zero width gives no pulse. When enable falls, the running pulse finishes, lead, anodic phase and rest included, and no new one starts, so wake ends low unless sleep_en is low. rst_n forces phase_c, phase_a and wake low at once, which can leave up to one phase of charge on Cdl, so it is meant for power-on.

A pulse whose amplitude or dac_select differs from the applied code or selection applies it to dac_therm, dac_bin and sel at its start edge, the first clock of its lead, and has that lead with sleep_en low too, so the DAC and the mirrors settle before the first phase. The applied code then holds to the next pulse's start, so it never changes within a pulse. rst_n applies code 0 with sel low at once, and the first pulse with the DAC therefore always has its lead.

The registers that load only when a pulse starts (the held widths, gap, rest, short_width, polarity, code and selection) run on a clock gated by the kit's clock-gating cell sky130_fd_sc_hd__dlclkp_1, which passes only the start edge of each pulse. The RTL instantiates the cell by name, and the testbench, the reset test and the co-simulation images simulate it with the kit's own functional model.

The self-checking testbench compares the RTL with a reference model every clock over 6.3 million clocks (30,358 pulses, 17,009 of them with sleep, 15,965 stretched, 12,398 anodic first and 18,680 with a recovery window). Every timing pin, sleep_en, wake_lead, amplitude and dac_select are changed in every state, enable is dropped, sleep_en toggled and rst_n asserted in every state, wake_lead runs at 0, 1, 2, 30, 254 and 255 with sleep_en high and low, and the period is set one clock below the stretch bound, at it and above it. The testbench also has zero widths, code 0 with dac_select high and the largest values. Its 32 checks, 179 coverage bins included, counted 0 failures. The Icarus reset test counted 0 unknown output bits, 0 unknowns on the gated clock and 0 outputs high in reset over 8,283 samples. Through the stock OpenROAD flow on sky130hd at 1 MHz the sequencer routes with no violation in a 140 x 140 um die, with a worst setup slack of 785.0 ns and a worst hold slack of 0.211 ns over the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty with a 5 % derate. Its cells cover 9,437 um2, and the flow's own power estimate, with its default switching activity, is 20.4 uW at the slow corner. These figures are from ``signoff run signoff/prastim.toml`` in ``.ci/run`` on commit 8ef8497.

Noise
-----

Noise is not characterised. ngspice has no periodic noise analysis, and the kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise, so a ``.noise`` run through the bridge's on switches reads low.

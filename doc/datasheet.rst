Prastim stimulator channel
==========================

Prastim is one biphasic constant-current stimulator channel for a wirelessly powered intracortical implant, on SKY130 (sky130A). It drives 10 to 100 uA through a tissue electrode from a single rectified rail of 1.62 to 1.98 V. An op-amp voltage-to-current converter forces Vin across a 25 kOhm poly resistor, two low-voltage cascode mirrors fold that current and multiply it by five, and a regulated cascode makes the one current sink stiff. An H-bridge of four transmission gates steers the sink through the electrode in both phases, so the cathodic and anodic charges match by construction. The amplitude is set by Vin and holds against the moving rail and the electrode voltage. A SystemVerilog sequencer on a 1 MHz clock times the phases.

Block diagram
-------------

::

                     VDD (1.62 to 1.98 V)
      ------+-------------+--------------+------------------+-----------
            |             |              |                  |
   IREF --> bias -- VBP, VCP, VCN        |              hbridge (5 V devices)
                                         |            +-- ELA --+
   VIN --10k--> vtoi --I1--> mirror_p --I1--> mirror_n --X--> rgc --SINK--+    electrode
                Vin/R1         1:1          1:5 (Y)           |  +-- ELB --+
                                                              |      ^
   clk 1 MHz --> prastim_sequencer --> kit buffers ---- PHC, PHA -----+
      ------+-------------+--------------+------------------+-----------
                     VSS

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

The sequencer has the pins below. Widths, gap and period are counted in clock periods and are latched when a pulse starts.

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
     - Highest seen in simulation
   * - VDD
     - 1.98 V
     - rail of the ff_hot corner
   * - ELA, ELB, SINK, VWELL
     - 5.5 V across any 5 V device
     - @STRESS5@
   * - Any 1.8 V device of the core
     - 1.98 V across any two terminals
     - @STRESS1V8@

The 1.8 V limit is missed at ff_hot by overshoot of tens of millivolts above the 1.98 V rail on logic nodes of the bridge drivers and on the well selector's mirror node, for nanoseconds at the phase edges. A single run of the kit's inv_1 driving inv_4 with a 1 ns edge at ff, 85 C and 1.98 V, made outside CI, showed the same overshoot of 21 mV on the inv_4 output, so logic from the kit's standard cells cannot stay within 1.98 V at that rail. The row stays open in ``signoff/pending``.

Electrical characteristics
--------------------------

@CHARACTERISTICS@

Gain error and trim
-------------------

@GAIN@

Compliance
----------

@COMPLIANCE@

Linearity
---------

@LINEARITY@

Supply step
-----------

@SUPPLY@

Pulse
-----

@PULSE@

Behavioural model
-----------------

@MODEL@

Sequencer timing
----------------

@SEQUENCER@

Noise
-----

Noise is not characterised. ngspice has no periodic noise analysis, and the kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise, so a ``.noise`` run through the bridge's on switches reads low.

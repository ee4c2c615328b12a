Behavioural model
=================

``model/prastim.va`` describes the channel as one current source between ELA and ELB for OpenVAF. Its amplitude is

   I = g (Vin - vos) (1 + a (VDD - 1.8 V)) k(h)

with SEL low, and with SEL high

   I = g_dac N (1 + a_dac (VDD - 1.8 V)) k(h)

where N is the DAC's code, 16 for each DT line and 1, 2, 4 and 8 for DB0 to DB3 that are high, and h is the sink-side headroom, VDD less the electrode voltage in the direction of the running phase, and k(h) is min(h / vknee, 1) with its corner rounded by a softplus of width vsoft. PHC and PHA steer the current through logistic functions about VDD/2. In the cathodic phase it flows from ELB through the electrode into ELA, and in the anodic phase the other way. Each phase state passes a first-order lag of time constant tau on an internal node, which gives the edge. The VDD-side switch of the running phase ties its electrode node to VDD through ron, which sets the common mode. The model is continuous-time and uses no event or delay function, because OpenVAF compiles those without complaint and simulates them wrongly. ``make build`` compiles it into ``build/prastim.osdi``, and a deck loads it with ``pre_osdi`` in its control block.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - ELA, ELB
     - electrode terminals
   * - VIN
     - input voltage, drawing no current
   * - VDD, VSS
     - supply
   * - PHC, PHA
     - cathodic and anodic phase controls, high at VDD
   * - SEL
     - takes the amplitude from the DAC's code instead of Vin, high at VDD
   * - DT[0:14], DB[0:3]
     - the DAC's thermometer and binary lines, high at VDD; buses of the module, so an instance lists DT0 to DT14 and then DB0 to DB3

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Default
   * - g
     - gain at 1.8 V
     - 200 uS
   * - vos
     - input offset
     - 0 V
   * - a
     - relative gain change per volt of supply
     - 0 /V
   * - g_dac
     - current per code at 1.8 V, SEL high
     - 0.4 uA
   * - a_dac
     - relative change of g_dac per volt of supply
     - 0 /V
   * - vknee
     - headroom below which the current falls linearly towards zero
     - 0.15 V
   * - vsoft
     - rounding of the compliance corner
     - 40 mV
   * - tau
     - edge lag
     - 20 ns
   * - vlogic
     - width of the logistic phase inputs
     - 20 mV
   * - ron, roff
     - VDD-side switch on and off
     - 1 kOhm, 1 GOhm

Fit
---

``model/fit.py`` takes every parameter but vlogic, ron and roff from block runs of the whole channel at the corner being judged. The model bench (``python3 -m model.bench``, bench ``model`` of ``signoff/prastim.toml``) writes and runs these decks on the netlists that signoff passes, with the core from its extraction.

.. list-table::
   :header-rows: 1

   * - Block run
     - Parameters
   * - Vin in held steps for 10 to 100 uA at 1.62, 1.8 and 1.98 V, electrode held at 0.55 V
     - g and vos from the line of the sweep at the corner's own supply, and a from the current at the vin that gives 50 uA there, across the three supplies
   * - SEL high, the DAC's code in held steps of 25 from 25 to 250 at 1.62, 1.8 and 1.98 V, electrode held at 0.55 V
     - g_dac from the line through zero of the sweep at the corner's own supply, and a_dac from the current at code 125 across the three supplies
   * - The electrode voltage in held 20 mV steps from 0 V to the corner's VDD at 100 uA
     - vknee and vsoft
   * - 50 uA phase into Rs 10k and Cdl 100n at the corner's VDD, Vin from the R1 replica
     - tau, from the PHC edge at VDD/2 to the time after which the current stays above 1 - 1/e of its settled value

The steps are held 10 us each in one transient and read 5 us after each step, because under the sign-off's ngspice behaviour every point of a dc sweep of the channel needs gmin stepping. At tt the fit from the held steps matches the one from dc sweeps to four digits. The fit fails, and so does the bench, when a record is missing, short or unreadable, when the supply moves within a sweep, when the compliance sweep never leaves compliance, or when a fit does not converge or misses its data by more than 1 % of full scale (gain) or 5 % of the plateau (compliance). ``python3 -m model.fit FOLDER`` refits the records of a bench run folder.

Agreement
---------

The bench then runs the fitted model in the same 50 uA phase with the same Vin and compares the current averaged over 40 to 210 us. With SEL high it also runs the transistors' 50 uA phase at code 125 and the fitted model in the same phase. The figures below are from ``signoff run signoff/prastim.toml`` in ``.ci/run`` on commit 8ef8497, where the bench took 118 s at tt. The rows model_agreement and model_agreement_dac (2 %, every corner) and model_gain_tt (fitted g against 5/25k, 5 % at tt) judge them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Transistors, 50 uA phase (uA)
     - 50.154
     - 50.054
     - 50.349
   * - Model, same phase (uA)
     - 50.276
     - 50.061
     - 50.599
   * - agreement_pct
     - 0.24
     - 0.013
     - 0.5
   * - g (uS)
     - 202.26
     - 179.82
     - 230.42
   * - gain_deviation_pct
     - 1.13
     - 10.09
     - 15.21
   * - vos (mV)
     - 1.41
     - 0.14
     - 2.54
   * - a (%/V)
     - 0.50
     - 0.52
     - 0.53
   * - vknee (V)
     - 0.153
     - 0.163
     - 0.166
   * - vsoft (mV)
     - 39.7
     - 42.9
     - 41.4
   * - tau (ns)
     - 15.1
     - 20.6
     - 12.3
   * - Transistors, SEL high at code 125 (uA)
     - 50.173
     - 50.115
     - 50.263
   * - Model, same phase (uA)
     - 50.179
     - 50.108
     - 50.277
   * - agreement_dac_pct
     - 0.012
     - 0.015
     - 0.029
   * - g_dac (nA a code)
     - 401.43
     - 401.37
     - 402.11
   * - a_dac (%/V)
     - 0.25
     - 0.70
     - 0.16

Most of the remaining difference is the transistors' bow about the fitted line, which is largest at ff_hot. The offset of the transistors grows with the supply (from 0.68 to 2.08 mV at tt between 1.62 and 1.98 V), which one vos cannot follow. A fit of a over every current of the three sweeps put that movement into a and gave 1.6 %/V, so that the model moved by 0.6 % at 50 uA between 1.62 and 1.98 V where the transistors move by 0.18 %. a is therefore taken at the vin of 50 uA, where the supply rows are judged, and the model's supply change there equals the transistors'. At 10 uA the model's supply change is then smaller than the transistors'. The model has no edge spike, break-before-make separation or well selector, and no temperature term, since it is fitted at each corner.

Residual electrode voltage
--------------------------

``make residual`` runs the model bench at tt, refits its records with ``model/residual.py``, and drives the model through 1000 pulses at 500 Hz (200 us cathodic, 30 us gap, 200 us anodic, 50 uA, 10 ns edges) into Rs 10k in series with Rdl 1 MOhm parallel to Cdl 100 nF. It plots the Cdl voltage 5 us after each anodic phase into ``doc/img/residual.png``.

.. image:: img/residual.png

In the run of ``make residual`` at commit 4cb15b3 the record took 2.6 s of ngspice, and the whole target, with the model bench at tt before it, about 75 s. The residual is 0.231 mV after the first pulse and settles at 11.66 mV. Both phases of the model carry the same charge, so the residual is the charge that Rdl takes from Cdl during the pulse. It decays through Rdl Cdl (0.1 s) between pulses and settles where that decay over 2 ms equals the step of one pulse, 0.231 mV x 0.1 s / 2 ms, about 11.5 mV.

Sleep and charge recovery
-------------------------

The model has the pins WAKE and SHORT. Its amplitude is scaled by a wake state w, a first-order lag of time constant tau_wake on a logistic of the WAKE voltage, so no current flows while WAKE is low. While SHORT is high a conductance of 1/rshort, scaled by a logistic of the SHORT voltage, joins each electrode terminal to VDD. Neither uses an event function.

The model bench fits tau_wake from a 60 us run of the channel with a phase held on while WAKE rises at 20 us, as the lag of a first-order rise that loses the same charge, and rshort from a dc sweep of both electrode terminals from 0.2 V below VDD to VDD with the channel asleep and SHORT high. In the CI run at 8ef8497 they were 1.572, 1.779 and 1.355 us and 382.6, 527.9 and 329.7 Ohm at tt, ss_cold and ff_hot.

The bench also runs 1000 nominal pulses at 500 Hz with and without a 1.5 ms recovery window after each pulse and prints the Cdl voltage just before the next pulse (residual_recovery_mv and the residual without recovery). In the same run it was 0.075, 0.078 and 0.074 mV with recovery and 11.49, 11.44 and 11.55 mV without. ``make residual`` plots both records into ``doc/img/residual.png``.


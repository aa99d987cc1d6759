Jolmir bias-distribution macro
==============================

Jolmir turns an on-chip constant-gm current reference into four 100 uA tail-current sinks for the CML stages of four SerDes lanes. It is built in IHP SG13G2 with sg13_lv devices only, runs from 1.08 to 1.32 V and -40 to 105 C, and holds each lane's current while the lane's tail node swings with data between 0.35 and 1.0 V. Its figures are untrimmed, and it has no control logic. EN is its only control pin.

A beta-multiplier reference (jolmir_ref) with an rppd resistor sets one current, and its start-up (jolmir_startup) removes the zero-current state. The reference hands 25 uA (IM) to a cascode master mirror (jolmir_master), which turns it into the gate line VGN. Four regulated-cascode sinks (jolmir_sink) share VGN, each with four times the master's unit device, so that each draws four times IM. The master and the four sinks are drawn as one array (jolmir_array).

::

    VDD ─┬──────────────┬──────────────────────────────────────────┐
         │              │                                          │
    EN ──┤ jolmir_ref   ├─ PB ─────────────┬────────────────────┐  │
         │ beta mult.   ├─ NB ─┐           │ jolmir_array       │  │
         │ EN inverter  ├─ ENB ┼───────────┤                    │  │
         │              ├─ IM (25 uA) ─────┤ jolmir_master      │  │
         └──────────────┘      │           │   │ VGN            │  │
         ┌──────────────┐      │           │   ├─ jolmir_sink 1 ├──── OUT1 ─► lane 1 tail
         │jolmir_startup├──────┘ PB, NB    │   ├─ jolmir_sink 2 ├──── OUT2 ─► lane 2 tail
         └──────────────┘                  │   ├─ jolmir_sink 3 ├──── OUT3 ─► lane 3 tail
                                           │   └─ jolmir_sink 4 ├──── OUT4 ─► lane 4 tail
    VSS ───────────────────────────────────┴────────────────────┘

Ports
-----

The macro is the subcircuit jolmir in cells/jolmir.spice.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - supply
     - ground
   * - EN
     - input
     - high enables the macro, low holds it in its zero-current state
   * - OUT1 to OUT4
     - output
     - current sink into the tail node of one lane, 0.35 to 1.0 V

EN can come from a logic supply below VDD, for example 1.08 V logic at a VDD of 1.32 V. The reference regenerates it to full rail before it reaches the clamps and the resistor switch, so a high level below VDD does not move the lanes.

.. list-table:: EN levels
   :header-rows: 1
   :widths: 15 25 60

   * - Level
     - Value
     - What the macro guarantees
   * - VIH
     - 0.8 VDD at most
     - every lane within 0.1 % of its current with EN at VDD
   * - VIL
     - 0.2 VDD at least
     - at most 1 uA from VDD at tt, outputs excluded

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 45 15 15 25

   * - Condition
     - Min
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 105
     - C
   * - Output voltage
     - 0.35
     - 1.0
     - V

The macro is signed off at three corners. tt is typical process at 1.2 V and 27 C. slow_cold is ss at 1.08 V and -40 C with the resistors, capacitors and bipolar devices at their wcs models. fast_hot is ff at 1.32 V and 105 C with the passives at bcs. Seven further crossings of these ranges are covered in the report Crossings of the specified ranges.

Electrical characteristics
--------------------------

Every figure below comes from the run ``make signoff`` that finished on 2026-12-25 at 14:42 UTC (``signoff run signoff/jolmir.toml``), on the extracted netlist of the drawn array with jolmir_ref and jolmir_startup as schematics, because they are not drawn. signoff labels such a mixed netlist as schematic. The model row comes from the real-number model against the same netlist. Typ is the tt corner, and Min and Max are the least and the greatest over tt, slow_cold and fast_hot, with the corner in parentheses. Where a bench prints one value for each lane or loop, each corner contributes its worst value. The outputs sit at 0.6 V unless a condition says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 8 22

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Bench
   * - Lane current, output on a source
     - 67.48 (slow_cold)
     - 100.04
     - 151.77 (fast_hot)
     - uA
     - sink
   * - Lane current into a CML pair with PRBS7 data
     - 67.08 (slow_cold)
     - 99.44
     - 151.01 (fast_hot)
     - uA
     - top
   * - Output resistance at 1 Hz
     - 27.97 (fast_hot)
     - 46.20
     - 73.78 (slow_cold)
     - MOhm
     - sink
   * - Current change from its 0.6 V value, 0.35 to 1.0 V
     - 0.0066 (slow_cold)
     - 0.0071
     - 0.088 (fast_hot)
     - %
     - sink
   * - Current change, VDD 1.08 to 1.32 V
     - 0.140 (tt)
     - 0.140
     - 0.187 (slow_cold)
     - %
     - supply
   * - Output knee, 1 % below the 0.6 V current
     - 161 (slow_cold)
     - 207
     - 299 (fast_hot)
     - mV
     - model
   * - Regulated node X of each sink
     - 171.5 (slow_cold)
     - 216.4
     - 306.1 (fast_hot)
     - mV
     - sink
   * - Gate line VGN
     - 381.1 (fast_hot)
     - 388.6
     - 416.8 (slow_cold)
     - mV
     - sink
   * - Supply current, outputs excluded
     -
     - 124.2
     -
     - uA
     - iq (tt only)
   * - Supply current, EN at VSS
     -
     - 0.025
     -
     - uA
     - iq (tt only)
   * - Supply current, EN at VIL
     - 0.0055 (slow_cold)
     - 0.026
     - 0.63 (fast_hot)
     - uA
     - enable
   * - Lane shift, EN at VIH against EN at VDD
     - 0.00003 (tt)
     - 0.00003
     - 0.00063 (fast_hot)
     - %
     - enable
   * - Reference at 90 %, from the start of a 1 us supply ramp
     - 0.75 (fast_hot)
     - 1.27
     - 1.32 (slow_cold)
     - us
     - startup
   * - Reference at 90 %, from EN rising
     - 0.069 (fast_hot)
     - 0.072
     - 0.134 (slow_cold)
     - us
     - startup
   * - Every lane at 90 %, from the supply ramp or EN
     - 1.70 (fast_hot)
     - 2.56
     - 3.09 (slow_cold)
     - us
     - startup
   * - Lane overshoot after the supply ramp or EN
     - 0
     - 0
     - 0
     - %
     - startup
   * - Phase margin of the sinks' and the master's loops
     - 86.6 (tt)
     - 86.6
     - 87.8 (fast_hot)
     - deg
     - loop
   * - Phase margin of the reference's regulated cascode
     - 72.1 (tt)
     - 72.1
     - 78.0 (fast_hot)
     - deg
     - loop
   * - Other lanes' peak shift while one tail collapses to 20 mV and returns
     - 1.54 (slow_cold)
     - 1.58
     - 1.75 (fast_hot)
     - %
     - collapse
   * - Lane mean shift, static to PRBS7 data
     - 0.50 (fast_hot)
     - 0.59
     - 0.59 (tt)
     - %
     - top
   * - Transconductance of a CML pair, spread over -40 to 105 C
     - 4.67 (slow_cold)
     - 5.26
     - 5.70 (fast_hot)
     - %
     - gm
   * - Lane-to-lane current sigma, 40 samples at slow_cold
     -
     - 0.753
     -
     - %
     - sink
   * - Real-number model against the transistors
     - 0.0017 (slow_cold)
     - 0.024
     - 0.32 (fast_hot)
     - %
     - model

The specification's limits on these figures, with the verdict of each, are in the README's results table.

.. image:: plots/iv.png

The lanes enter their flat region at about 0.16 V when slow and cold and 0.30 V when fast and hot, below the 0.35 V at which the specified range begins. Above it the current follows the output resistance alone.

.. image:: plots/rout.png

The output resistance falls steeply below 0.5 V at fast_hot, where X sits at 0.31 V and leaves MC less than 50 mV of drain-source voltage at 0.35 V. It reads 0.24 MOhm at 0.35 V there, and the current still stays within 0.088 % of its 0.6 V value over the specified range.

The regulated-cascode sink
--------------------------

Each sink is an output device MO, a cascode MC and an amplifier that holds the drain of MO (node X) by driving the gate of MC (node G). The plain cascode's output resistance is multiplied by the amplifier's gain, which gives 28 to 74 MOhm over the corners.

This is the regulated cascode of Säckinger and Guggenbühl ("A High-Swing, High-Impedance MOS Cascode Circuit", IEEE Journal of Solid-State Circuits, 1990), as the textbook presents it for a current mirror ("Analog Circuit Design for Integrated Circuits, Volume 1", section 6.5.4). In both, the amplifier is a common-source NMOS device with its gate on X, so X sits at that device's gate-source voltage. In a process with one 1.2 V threshold that is near 0.6 V when slow and cold, which would put the compliance of the sink above the 0.35 V that the lanes need. The same book's low-voltage cascode mirrors (section 6.5.2) keep the cascode in saturation with a second, lower threshold for the cascode devices or by running them in weak inversion. sg13_lv offers one threshold, and a weak-inversion cascode of 100 uA would be too large and too slow for a SerDes tail. Jolmir therefore changes the amplifier and keeps the rest.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Element
     - Published circuit
     - Jolmir
   * - Threshold devices
     - two thresholds or a higher supply
     - one threshold, sg13_lv at 1.08 to 1.32 V
   * - Regulated node X
     - at VGS of the amplifier, near 0.6 V
     - at VGS(MA) - VSG(MLS), 0.17 to 0.31 V
   * - Amplifier
     - one common-source NMOS
     - PMOS follower MLS ahead of a common-source NMOS stack MA
   * - Master mirror
     - diode-connected cascode
     - its own cascode held by an exact replica of the sinks' stage

The level shift works as follows. MLS is a PMOS source follower with its gate on X and its source Y in its own n-well, biased by one 6.25 uA unit (MPY). It lifts X by its source-gate voltage to Y, which drives MA. MA's load is a second 6.25 uA unit (MPG), and MA's drain is G. The loop settles where VGS(MA) equals X plus VSG(MLS), so X is the difference of the two. MLS runs in weak inversion and MA well above it, so the difference stays positive at every corner.

MA is a stack of sixteen w=3u l=0.3u gates in series. The stack keeps the high threshold of a 0.3 um channel, so VGS(MA) falls with temperature much as VSG(MLS) does and X tracks MO's knee rather than drifting past it. It also has 14 um2 of gate, which holds its offset near 1 mV, and the output resistance of a long device, which sets the loop gain. X follows the corners because both VGS(MA) and MO's saturation voltage grow from slow and cold to fast and hot: X reads 171.5 mV at slow_cold, 216.4 mV at tt and 306.1 mV at fast_hot, while VGN stays 75 to 245 mV above it.

The master mirror cannot simply be a diode-connected cascode, because then its MO would sit at a different drain voltage from the sinks' MO and the lanes would carry that error. Its MM2 cascode is driven instead by an exact copy of the sinks' stage (MLS, the MA stack, both 6.25 uA units and the 1 pF capacitor), so the master's X lies within 0.1 mV of the sinks' X at tt and slow_cold and within 1.1 mV at fast_hot. A 10 kOhm rppd resistor (RF) joins IM to VGN and filters the master's noise with the gate line's 24 pF.

A 1 pF MIM capacitor on G sets each loop's dominant pole, with unity gain at 4.4 to 5.6 MHz at tt. The loop bench measures each sink's and the master's loop by Tian's method with the CML tail load in place, and gives at least 86.6 deg of phase margin at every corner.

Start-up and enable
-------------------

.. image:: plots/startup.png

The start-up senses both PB and NB. While either shows the core at zero current, it injects current into PB and NB through parallel NMOS injectors, and it turns off once both are established. With EN low, ENB clamps NB, NG, G of every sink, GM and VGN to VSS, and EN's regenerated copy holds PB at VDD and opens the switch under R1, so the macro draws 0.025 uA at tt.

After a 1 us supply ramp the reference reaches 90 % of its current within 1.32 us of the ramp's start, and within 0.134 us of EN rising. Every lane takes longer, up to 3.09 us at slow_cold, because IM must charge the 24 pF on VGN through RF. No lane overshoots its final current after the ramp or after EN.

Mismatch
--------

The sink bench runs 40 fixed-seed mismatch samples at slow_cold, where matching is worst. The lane-to-lane sigma is 0.753 % against the 1 % limit. signoff takes it from the contrast (I1 - I2 + I3 - I4) / (2 mean) of each sample, whose sigma equals that of one lane for independent lanes. The worst sample stays within 0.0073 % of its own 0.6 V value from 0.35 to 1.0 V.

.. image:: plots/spread.png

The plot shows each lane's deviation from its own sample's mean, whose sigma over all lanes is 0.59 %, about the square root of 3/4 of the lane sigma, as expected for four independent lanes. The offset of each sink's MA moves its X, and MO turns an X error into a current error through its gds/ID. MO's 80 um2 of gate and MA's 14 um2 set the budget.

The drawn array
---------------

.. image:: plots/layout.png

layout/jolmir_array.py draws the master and the four sinks as one array of 190.2 by 215.6 um from the kit's PCells. The core holds every MO and the master's MM1 as two rows of nineteen 5/2 um fingers, in the column order D 1 2 3 4 1 2 3 4 M 4 3 2 1 4 3 2 1 D (D for a dummy, M for the master), so that each sink's centroid lies on the master's and both rows see the same track distances. Above the core, five slices hold the regulating stages, the cascodes and the 1 pF capacitors in the order 1 2 M 3 4, and eight 45 um MIM units above them carry the gate line's 24 pF. A substrate ring surrounds the core.

``signoff run signoff/jolmir_array.toml`` in the same run finds no violation in the kit's DRC deck, an LVS match of 125 devices and 9 ports, and 799 fF of extracted wiring capacitance. The extracted array gives 27.97 MOhm at fast_hot, 46.20 MOhm at tt and 73.78 MOhm at slow_cold.

After that run the stages' VSS strap was widened from 1 to 3 um and the IM pin moved onto the IM strap over the master's drain column, because the sinks' return current and IM itself, flowing along straps that the master and the stages tap, moved the lanes by up to 0.135 % when wire resistance is extracted. With both changes no lane moves by more than 0.04 % (see the design notes). The level above must feed IM at its pin. ``signoff run signoff/jolmir_array.toml`` on the changed array, started on 2026-12-25 at 17:27 UTC, passes with 801.9 fF of wiring capacitance, and the output resistances and sink currents of the capacitance-only extraction are unchanged.

The project also measures two of the kit's rules with its own script, layout/kit_rules.py (``make kit-rules``), because the kit's deck leaves two wide lines facing each other unmeasured (see the design notes). These figures come from the GDS that ``make layout`` wrote in the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 14 14

   * - Rule
     - Lines or areas
     - Figure (um)
     - Rule (um)
     - Margin (um)
   * - LU.b, N+ outside an n-well to its nearest substrate tie
     - 58 N+ areas, 14 ties
     - 14.302
     - at most 20
     - 5.698
   * - M1.e, space beside Metal1 wider than 0.3 um, run above 1 um
     - 227
     - 0.48
     - 0.22
     - 0.26
   * - M1.f, space beside Metal1 where width and run pass 10 um
     - 0
     -
     - 0.6
     -
   * - Mn.e, space beside Metal2 to Metal5 wider than 0.39 um, run above 1 um
     - 133
     - 0.40 (Metal2)
     - 0.24
     - 0.16
   * - Mn.f, space beside Metal2 to Metal5 where width and run pass 10 um
     - 13
     - 1.2 (Metal5)
     - 0.6
     - 0.6
   * - TM2.bR, space beside TopMetal2 wider than 5 um, run above 50 um
     - 0
     -
     - 5
     -

The reference and the start-up are not drawn. The top-level macro simulates them as schematics with estimated wire loads of 50 fF on PB and IM and 30 fF on ENB.

Crossings
---------

The sink, loop, startup and ref_supply benches were also run once, without mismatch, at seven crossings of the specified ranges, all at 1.08 V (``make crossings``, run of 2026-12-25 on the extracted array). No binding row missed. The stretch row of 20 MOhm missed at three hot crossings, with 14.09 MOhm at worst (fs, 105 C), and the smallest flatness margin came at sf, 105 C, with 1.11 % against 2 %. The crossings report has every figure.

The real-number model
---------------------

model/jolmir_model.sv is a SystemVerilog model of the four sinks for system simulation. Each output draws

.. math::

   I = \max\left(0,\ I_0 \left(1 + K_V (V_{DD} - V_{DD0})\right) + \frac{V - 0.6}{R_{OUT}}\right) \cdot \frac{\tanh(V / V_K)}{\tanh(0.6 / V_K)}

with EN high and V above VSS, and nothing otherwise. The model is static. It does not model the start-up time, the leakage with EN low (up to 0.33 uA at fast_hot) or mismatch.

.. list-table::
   :header-rows: 1
   :widths: 15 20 45 20

   * - Parameter
     - Unit
     - Meaning
     - Default
   * - I0
     - A
     - lane current at 0.6 V and VDD0
     - 100e-6
   * - VDD0
     - V
     - supply at which I0 holds
     - 1.2
   * - ROUT
     - Ohm
     - output resistance above the knee
     - 40e6
   * - VK
     - V
     - knee scale, the current is 1 % short at 2.647 VK
     - 0.08
   * - KV
     - 1/V
     - supply coefficient, share of I0 per volt
     - 0

Its ports are ``input real vdd``, ``input logic en``, ``input real vout[4]`` and ``output real iout[4]``. The model bench fits one parameter set to each corner from short block runs of the same netlist: I0 from the lanes' mean at 0.6 V, ROUT from their mean conductance at 1 Hz, VK from the knee where the lanes fall 1 % short, and KV from the two supply ends. The fitted sets of the run above are these.

.. list-table::
   :header-rows: 1
   :widths: 20 16 12 16 16 20

   * - Corner
     - I0 (uA)
     - VDD0 (V)
     - ROUT (MOhm)
     - VK (mV)
     - KV (%/V)
   * - tt
     - 100.03
     - 1.2
     - 46.20
     - 78.07
     - 0.582
   * - slow_cold
     - 67.48
     - 1.08
     - 73.78
     - 60.67
     - 0.778
   * - fast_hot
     - 151.77
     - 1.32
     - 27.97
     - 112.78
     - 0.629

To use the model, instantiate it with the set of the corner that you simulate, for example

.. code-block:: systemverilog

   jolmir_model #(.I0(67.48e-6), .VDD0(1.08), .ROUT(73.78e6), .VK(60.67e-3), .KV(0.778e-2))
       bias (.vdd(vdd), .en(bias_en), .vout(tail_v), .iout(tail_i));

and drive ``vout`` from your lanes' tail voltages. ``make model`` builds the model and its testbench with Verilator, and ``make model-check`` runs the testbench.

Against the extracted array, the model stays within 0.024 % of each lane's 0.6 V current from 0.35 to 1.0 V at tt, 0.0017 % at slow_cold and 0.32 % at fast_hot, against the specification's 2 %. The four lanes' errors agree to four significant digits, because the corner runs have no mismatch. The largest error lies at 0.35 V at fast_hot, the upper edge of that corner's knee, where the shape of the tanh and that of the transistors differ most.

Simulating the macro at top level
---------------------------------

Include cells/jolmir.spice, which instantiates the reference, the start-up and the array with the estimated wire loads, and the kit's models for sg13_lv, rppd and cap_cmim. If you simulate the extracted array, take the netlist that signoff extracts for jolmir_array.

The macro's operating point at slow_cold converges only with help. Set ``.option rshunt=1e12`` (1 pA/V on every node) for DC and AC analyses and ``option method=gear reltol=1e-4`` for transients. rshunt moves the output resistance at tt by less than 0.01 %.

Start a transient from a supply ramp rather than from an operating point, so that the start-up is exercised, and measure the lanes from about 6 us on. The lanes reach 90 % of their current within 3.1 us of the start of a 1 us ramp at slow_cold. A bench that probes X, G or VGN must instantiate jolmir_array at its own top level, as benches/macro.inc does, because the sign-off maps such probes to the extracted netlist only under an instance that the deck makes itself.

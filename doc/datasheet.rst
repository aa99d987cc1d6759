Jolmir bias-distribution macro
==============================

Jolmir turns an on-chip constant-gm current reference into four 100 uA tail-current sinks for the CML stages of four SerDes lanes and four 50 uA sources for the tails of the lanes' common-mode amplifiers. It is built in IHP SG13G2 with sg13_lv devices only and runs from 1.08 to 1.32 V and -40 to 105 C. It holds each lane's current while the lane's tail node swings with data between 0.35 and 1.0 V, and each source's current from 0.35 to 1.0 V of headroom below VDD. Its figures are untrimmed, and it has no control logic. EN is its only control pin.

A beta-multiplier reference (jolmir_ref) with an rppd resistor sets one current, and its start-up (jolmir_startup) removes the zero-current state. The reference hands 25 uA (IM) to a cascode master mirror (jolmir_master), which turns it into the gate line VGN. Four regulated-cascode sinks (jolmir_sink) share VGN, each with four times the master's unit device, so that each draws four times IM. The master and the four sinks are drawn as one array (jolmir_array). The reference also hands 12.5 uA (IP) to the PMOS sourcing bank (jolmir_bank). Its PMOS master (jolmir_pmaster) turns IP into the gate line VGP, and four regulated-cascode sources (jolmir_source) share VGP, each with four times the master's unit device. The reference with its start-up is drawn as one cell (jolmir_bias), and so is the bank.

::

     VDD ─┬──────────────┬──────────────────────────────────────────┐
          │              │                                          │
     EN ──┤ jolmir_ref   ├─ PB ─────────────┬────────────────────┐  │
          │ beta mult.   ├─ NB ─┐           │ jolmir_array       │  │
          │ EN inverter  ├─ ENB ┼───────────┤                    │  │
          │              ├─ IM (25 uA) ─────┤ jolmir_master      │  │
          │              │      │           │   │ VGN            │  │
          │              │      │           │   ├─ sink 1        ├──── OUT1 ─► lane 1 tail
          │              │      │           │   ├─ ...           │  │
          │              │      │           │   └─ sink 4        ├──── OUT4 ─► lane 4 tail
          │              │      │           └────────────────────┘  │
          │              ├─ ENR ┼───────────┬────────────────────┐  │
          │              ├─ IP (12.5 uA) ───┤ jolmir_bank        │  │
          └──────────────┘      │  NB ──────┤ jolmir_pmaster     │  │
          ┌──────────────┐      │           │   │ VGP            │  │
          │jolmir_startup├──────┘ PB, NB    │   ├─ source 1      ├──── SRC1 ─► lane 1 common-mode loop
          └──────────────┘                  │   ├─ ...           │  │
                                            │   └─ source 4      ├──── SRC4 ─► lane 4 common-mode loop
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
   * - SRC1 to SRC4
     - output
     - current source from VDD into the tail of one lane's common-mode amplifier, 0.35 to 1.0 V below VDD

EN can come from a logic supply below VDD, for example 1.08 V logic at a VDD of 1.32 V. The reference regenerates it to full rail before it reaches the clamps and the switches, so a high level below VDD does not move the lanes or the sources.

.. list-table:: EN levels
   :header-rows: 1
   :widths: 15 25 60

   * - Level
     - Value
     - What the macro guarantees
   * - VIH
     - 0.8 VDD at most
     - every lane and every source within 0.1 % of its current with EN at VDD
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
   * - Sink output voltage
     - 0.35
     - 1.0
     - V
   * - Source headroom, VDD - SRC
     - 0.35
     - 1.0
     - V

The macro is signed off at three corners. tt is typical process at 1.2 V and 27 C. slow_cold is ss at 1.08 V and -40 C with the resistors, capacitors and bipolar devices at their wcs models. fast_hot is ff at 1.32 V and 105 C with the passives at bcs. Seven further crossings of these ranges are covered in the report Crossings of the specified ranges.

Electrical characteristics
--------------------------

Every figure below comes from the clean-clone CI run of 2026-12-26, in which ``make test`` ran ``signoff run signoff/jolmir.toml`` in ``.ci/run`` on a clean clone of commit 46d7ea2 (the jolmir run finished at 06:07 UTC, and CI printed ``ci: finished in 854 s``). Its verdict is SIGNOFF OPEN, because source 1's integrated noise misses its row at slow_cold (see Noise, supply coupling and output capacitance). It simulates the extracted netlists of the three drawn cells, the array, the bias and the bank, so no block is simulated as a schematic. Only the jolmir level that joins them keeps its estimated wire loads. signoff labels these netlists as configured. The knee and the model row come from the model bench of the same run, on the same netlist. Typ is the tt corner, and Min and Max are the least and the greatest over tt, slow_cold and fast_hot, with the corner in parentheses. Where a bench prints one value for each lane or loop, each corner contributes its worst value. The outputs sit at 0.6 V unless a condition says otherwise. The bank's own figures are in The PMOS sourcing bank.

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
     - 68.09 (slow_cold)
     - 100.39
     - 150.50 (fast_hot)
     - uA
     - sink
   * - Lane current into a CML pair with PRBS7 data
     - 68.04 (slow_cold)
     - 100.35
     - 150.58 (fast_hot)
     - uA
     - top
   * - Output resistance at 1 Hz
     - 28.22 (fast_hot)
     - 46.01
     - 73.15 (slow_cold)
     - MOhm
     - sink
   * - Current change from its 0.6 V value, 0.35 to 1.0 V
     - 0.0066 (slow_cold)
     - 0.0071
     - 0.084 (fast_hot)
     - %
     - sink
   * - Current change, VDD 1.08 to 1.32 V
     - 0.138 (tt)
     - 0.138
     - 0.182 (slow_cold)
     - %
     - supply
   * - Output knee, 1 % below the 0.6 V current
     - 161 (slow_cold)
     - 207
     - 297 (fast_hot)
     - mV
     - model
   * - Regulated node X of each sink
     - 171.7 (slow_cold)
     - 216.4
     - 304.9 (fast_hot)
     - mV
     - sink
   * - Gate line VGN
     - 379.9 (fast_hot)
     - 388.9
     - 417.4 (slow_cold)
     - mV
     - sink
   * - Supply current, sinks' and sources' outputs excluded
     -
     - 216.48
     -
     - uA
     - iq (tt only)
   * - Supply current, EN at VSS
     -
     - 0.042
     -
     - uA
     - iq (tt only)
   * - Supply current, EN at VIL
     - 0.0085 (slow_cold)
     - 0.042
     - 0.88 (fast_hot)
     - uA
     - enable
   * - Lane shift, EN at VIH against EN at VDD
     - 0.0000071 (tt)
     - 0.0000071
     - 0.00032 (fast_hot)
     - %
     - enable
   * - Reference at 90 %, from the start of a 1 us supply ramp
     - 1.32 (slow_cold)
     - 1.62
     - 2.16 (fast_hot)
     - us
     - startup
   * - Reference at 90 %, from EN rising
     - 0.123 (tt)
     - 0.123
     - 0.330 (fast_hot)
     - us
     - startup
   * - Every lane at 90 %, from the supply ramp or EN
     - 2.75 (tt)
     - 2.75
     - 3.18 (slow_cold)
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
     - 87.7 (fast_hot)
     - deg
     - loop
   * - Phase margin of the reference's regulated cascode
     - 62.6 (tt)
     - 62.6
     - 65.2 (slow_cold)
     - deg
     - loop
   * - Other lanes' peak shift while one tail collapses to 20 mV in 10 ns and returns
     - 1.59 (slow_cold)
     - 1.65
     - 1.80 (fast_hot)
     - %
     - collapse
   * - Lane mean shift, static to PRBS7 data
     - 0.039 (tt)
     - 0.039
     - 0.069 (slow_cold)
     - %
     - top
   * - Transconductance of a CML pair, spread over -40 to 105 C
     - 4.48 (slow_cold)
     - 5.11
     - 5.27 (fast_hot)
     - %
     - gm
   * - Lane-to-lane current sigma, 40 samples at slow_cold
     -
     - 0.616
     -
     - %
     - sink
   * - Real-number model against the transistors
     - 0.0014 (slow_cold)
     - 0.024
     - 0.31 (fast_hot)
     - %
     - model

The limits on these figures are the rows of signoff/jolmir.toml. Every binding row is met in this run except source 1's integrated noise at slow_cold. The stretch rows on the other sources' shift (see The PMOS sourcing bank) and on the noise of lane 1 and source 1 are missed. No bench sets rshunt, and the top, collapse and enable benches start from the supply instead of a ramp.

In the previous clean-clone CI run (commit a7b67f3), only the array was drawn. Drawing the bias and the bank changed the circuit in several places (Design notes, section Drawing the bias and the bank), and three of the changes moved figures of this table markedly. MN1, MN2 and MNP now have 12 um fingers, which raised the lane current at tt from 100.03 to 100.39 uA. The reference's cascode amplifier (MPA, MNA) has eight fingers and carries 4.8 uA, so that gmin stepping finds the operating point with both cells drawn, and the reference's margin fell from 79.3 to 62.6 deg at tt. PB carries 9 pF to VDD to hold the supply coupling at 1 MHz under its row, which lengthened the reference's start-up after the ramp at fast_hot from 0.85 to 2.16 us. The lanes, which follow the reference, now take 2.89 us there instead of 1.76 us.

The iq bench reads each SRC on its own ammeter and subtracts the four source currents from the VDD pin's current, so 216.48 uA is what the reference, the start-up, the two masters and the regulating stages draw. It was 202.79 uA in the run of commit a7b67f3. The reference's cascode amplifier, which now carries 4.8 uA instead of 2.4 uA, accounts for part of the rise, and the rest was not broken down by device. The disabled currents are those of the VDD pin with every output in place. The row on EN at VIL applies at tt, and the enable bench also prints 0.88 uA at fast_hot.

The three plots below, and the start-up, mismatch, noise, coupling and capacitance plots further down, come from the clean-clone CI run of commit 46d7ea2 on 2026-12-26 (jolmir run finished at 06:07 UTC), drawn with ``make plots``, and each names that run in its footer.

.. image:: plots/iv.png

The lanes enter their flat region at about 0.16 V when slow and cold and 0.30 V when fast and hot, below the 0.35 V at which the specified range begins. Above it the current follows the output resistance alone.

.. image:: plots/rout.png

The output resistance falls steeply below 0.5 V at fast_hot, where X sits at 0.30 V and leaves MC less than 50 mV of drain-source voltage at 0.35 V. It reads 0.25 MOhm at 0.35 V there, and the current still stays within 0.084 % of its 0.6 V value over the specified range.

The regulated-cascode sink
--------------------------

Each sink is an output device MO, a cascode MC and an amplifier that holds the drain of MO (node X) by driving the gate of MC (node G). The plain cascode's output resistance is multiplied by the amplifier's gain, which gives 28 to 73 MOhm over the corners.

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
     - at VGS(MA) - VSG(MLS), 0.17 to 0.30 V
   * - Amplifier
     - one common-source NMOS
     - PMOS follower MLS ahead of a common-source NMOS stack MA
   * - Master mirror
     - diode-connected cascode
     - its own cascode held by an exact replica of the sinks' stage

The level shift works as follows. MLS is a PMOS source follower with its gate on X and its source Y in its own n-well, biased by one 6.25 uA unit (MPY). It lifts X by its source-gate voltage to Y, which drives MA. MA's load is a second 6.25 uA unit (MPG), and MA's drain is G. The loop settles where VGS(MA) equals X plus VSG(MLS), so X is the difference of the two. MLS runs in weak inversion and MA well above it, so the difference stays positive at every corner.

MA is a stack of sixteen w=3u l=0.3u gates in series. The stack keeps the high threshold of a 0.3 um channel, so VGS(MA) falls with temperature much as VSG(MLS) does and X tracks MO's knee rather than drifting past it. It also has 14 um2 of gate, which holds its offset near 1 mV, and the output resistance of a long device, which sets the loop gain. X follows the corners because both VGS(MA) and MO's saturation voltage grow from slow and cold to fast and hot. In the clean-clone CI run of commit 46d7ea2, X reads 171.7 mV at slow_cold, 216.4 mV at tt and 304.9 mV at fast_hot, while VGN stays 75 to 246 mV above it.

The master mirror cannot simply be a diode-connected cascode, because then its MO would sit at a different drain voltage from the sinks' MO and the lanes would carry that error. Its MM2 cascode is driven instead by an exact copy of the sinks' stage (MLS, the MA stack, both 6.25 uA units and the 1 pF capacitor), so the master's X lies 0.10 mV from the sinks' X at tt, 0.07 mV at slow_cold and 1.04 mV at fast_hot (sink bench, same run). A 10 kOhm rppd resistor (RF) joins IM to VGN and filters the master's noise with the gate line's 24 pF.

A 1 pF MIM capacitor on G sets each loop's dominant pole, with unity gain at 4.4 to 5.6 MHz at tt. The loop bench measures each sink's and the master's loop by Tian's method with the CML tail load in place, and gives at least 86.6 deg of phase margin at every corner.

The PMOS sourcing bank
----------------------

The bank turns the sink's design upside down. Each source is an output device MOP of four master units from VDD (w=240u l=2u), a cascode MCP in its own n-well and a regulating stage that holds MOP's drain XP at a fixed distance below VDD by driving the gate of MCP (node GP). The PMOS master sets VGP from IP, and each source delivers four times IP into its SRC, 50 uA at tt.

The regulating stage departs from the one planned in Jolmir architecture, which mirrored the sink's stage with an NMOS follower MLSN from XP ahead of a PMOS common-source amplifier MAP.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Element
     - Planned
     - Jolmir
   * - VDD - XP
     - about 0.15 V
     - about 0.27 V, 50 mV clear of MOP's 1 % knee
   * - Regulating stage
     - NMOS follower MLSN ahead of a PMOS common-source MAP
     - NMOS pair of MLSN and the MAN stack on one tail node
   * - VDD - XP set by
     - VSG(MAP) - VGS(MLSN), a PMOS threshold against an NMOS one
     - the threshold step between a 2 um and a 0.13 um NMOS channel
   * - Body effect
     - on the follower alone
     - common to both sides of the pair

XP must sit about 0.27 V below VDD because of MOP's knee. The sg13_lv_pmos current keeps rising with its source-drain voltage well past saturation, so the voltage at which MOP carries 1 % less than at its operating point follows that operating point. The project's row source_headroom asks VDD - XP to clear that knee by 50 mV. With VDD - XP at 0.2 V the margin was only 14 to 40 mV over the corners and crossings, and it reaches 50 mV at hot only from about 0.28 V, with MOP at w=240u (scratch DC sweeps of MOP alone, Design notes, section The PMOS sourcing bank). MCP then has 60 to 80 mV of drain-source voltage at 0.35 V of headroom and runs in triode there, but the loop still holds XP, so the current stays flat down to 0.35 V of headroom. The output resistance is lower there, 0.6 MOhm at ss, 105 C, 1.08 V, 1.2 MOhm at fast_hot and 3.0 MOhm at tt, against 82 to 300 MOhm at 0.6 V of headroom (slope of the source bench's DC sweep, scratch runs of a review of the bank, not sign-off figures). The plan's aim of a saturated MCP at 0.35 V of headroom is therefore not met, and it stays open in signoff/pending.

The planned stage sets VDD - XP as VSG(MAP) - VGS(MLSN), a PMOS threshold minus an NMOS one, and the two do not track at the skewed corners. Scratch runs of that stage alone gave 126 mV at sf, -40 C and 280 mV at fs, 105 C, both at 1.08 V, far wider than the window between MOP's knee and the room that MCP needs at 0.35 V of headroom. The follower also carries the body effect of its own source, which moved VDD - XP by 30 to 60 mV from cold to hot (Design review, case 33).

Each source therefore compares XP with VDD in an NMOS pair. MLSN (w=10u l=2u) has a long channel, a low threshold and its gate on XP. The MAN stack of sixteen w=8u l=0.13u gates in series has the high threshold of the shortest channel and its gates at ENR, which is VDD while the macro is enabled. Both share the tail node YP, fed by two NB units (MT, 6.25 uA). MAN's current is folded through the PMOS mirror MPD and MPO onto GP, where one NB unit (ML) is the load, so that GP can fall to 0.3 V at slow_cold (299 mV in the source bench). The loop settles where both sides of the pair carry the same current, which holds VDD - XP at the threshold step between the two channel lengths. Both sides are NMOS at one source voltage, so the body effect is common to the pair and drops out. The stack also gives 17 um2 of gate for about 1 mV of offset. A 1 pF MIM capacitor from GP to VDD sets each loop's dominant pole, with unity gain at 3.8 to 6.7 MHz over the corners, and carries GP with VDD on a supply ramp.

The PMOS master drives its own cascode with an exact replica of this stage, for the same reason as the sinks' master. MPM1 is one unit of MOP (w=60u l=2u) with its gate on IP, MPM2 is a quarter of MCP in its own n-well, and IP flows into MPM2's drain. The master's VDD - XPM then lies within 0.3 mV of the sources' VDD - XP at tt and slow_cold and within 2.3 mV at fast_hot (source bench, clean-clone CI run of commit 46d7ea2). A 1 kOhm rppd resistor (RF) joins IP to VGP and keeps VGP's decoupling out of the master's loop.

VGP carries 48 pF of MIM (sixteen 3 pF units) to VDD. A source pulled to 20 mV under VDD lifts its XP by about 0.25 V, and MOP's gate charge lands on VGP, which every source shares. The capacitance sets how far the other sources move then. It goes to VDD rather than VSS, as every GP capacitor does, so that a supply ramp carries the gates with VDD and no MOP turns on while its gate lags. With IP alone slewing 48 pF from VDD, the sources reached 90 % only 6.0 us after the supply ramp at slow_cold (scratch copy of the project, startup bench), so the master has a start-up boost. MPB pulls VGP down while its gate BS is low. MPS, a 24th of MOP with its gate on VGP, lifts BS and turns MPB off once it outruns a stack of two NB units (about 1.6 uA), near three quarters of the final current at tt. A stack is used because a single long NMOS device doubles its current over the supply range at fast_hot and would leave BS near mid-rail. With the boost running that far and RF at 1 kOhm, the sources settle within 0.1 % of their operating point 6 us after the start of the ramp at every corner, with 0.030 % at slow_cold at worst (dcop bench, clean-clone CI run of commit 46d7ea2).

IP comes from the reference's IP branch, a copy of MN1 (12.5 uA at tt) under a cascode MNPC. The NMOS gds/ID of 0.5 to 2 /V means that IP copies MN1 only if the branch's drain DP sits at MN1's drain voltage, which is NB. A small amplifier MNAP, run at MN1's current density from MPAP's 0.6 uA, drives MNPC's gate and holds DP within 5 mV of NB (Design review, case 32). MNAP is 6 um wide, because with the 12 um fingers of the drawn reference the former 8 um MNAP let the sources' current change by 1.15 % over the supply range at fast_hot (Design notes, section Drawing the bias and the bank). This regulated cascode has 73.5 deg of phase margin at tt, against 60.5 deg in the run of commit a7b67f3 with the 8 um MNAP.

ENR disables the bank. It takes MAN's gates low, which cuts the path through MPD and the stack, and it opens a switch of the shortest channel under each stage's tail and load (MSW), under the boost's stack (MSWB) and in the IP branch's drain (MNPS). The long NB units conduct at VGS = 0 when fast and hot, and the shortest channel has the highest threshold. PMOS clamps then hold GP, GPM and BS at VDD, which turns off every MCP, MPM2 and the boost, and VGP at VDD, which turns off every MOP. PMOS clamps also hold XP, XPM and each stage's DA at VDD, so that no node of the bank floats between two off devices and a simulator finds the disabled operating point. A clamp to VSS would not do, because MPM2's n-well is tied to XPM and its drain junction from IP, near VDD, would then conduct forward. With EN low the macro draws 0.042 uA at tt (iq bench, clean-clone CI run of commit 46d7ea2).

Electrical characteristics of the bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure below comes from the clean-clone CI run of commit 46d7ea2 named in Electrical characteristics, on the extracted bank, bias and array. Min, Typ and Max follow the same rules. Each SRC sits at 0.6 V of headroom below VDD unless a condition says otherwise, and the sinks' outputs sit at 0.6 V. The top, startup and enable benches load each SRC with the tail of a lane's common-mode amplifier (benches/cmload.inc). The knee is the source-drain voltage at which a copy of MOP, at the operating point's gate voltage, carries 1 % less than at VDD - XP. The two mismatch rows come from the 40 fixed-seed samples at slow_cold, and the flatness row gives the least and the greatest sample.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 8 22

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Bench
   * - Source current into a common-mode amplifier tail with PRBS7 data
     - 34.48 (slow_cold)
     - 50.85
     - 77.85 (fast_hot)
     - uA
     - top
   * - Source current at 0.6 V of headroom
     - 34.48 (slow_cold)
     - 50.85
     - 77.85 (fast_hot)
     - uA
     - source
   * - Output resistance at 1 Hz
     - 99.2 (fast_hot)
     - 190.7
     - 264.9 (slow_cold)
     - MOhm
     - source
   * - Current change from its 0.6 V-headroom value, 0.35 to 1.0 V of headroom
     - 0.011 (slow_cold)
     - 0.024
     - 0.046 (fast_hot)
     - %
     - source
   * - VDD - XP of every source
     - 271.8 (fast_hot)
     - 278.0
     - 278.0 (tt)
     - mV
     - source
   * - MOP's 1 % knee, source-drain voltage
     - 209.0 (tt)
     - 209.0
     - 213.0 (fast_hot)
     - mV
     - source
   * - VDD - XP above MOP's knee
     - 58.8 (fast_hot)
     - 69.0
     - 69.0 (tt)
     - mV
     - source
   * - Source-to-source current sigma, 40 samples at slow_cold
     -
     - 0.202
     -
     - %
     - source
   * - Every sample's current change from its own 0.6 V-headroom value, 0.35 to 1.0 V of headroom, 40 samples at slow_cold
     - 0.0092
     -
     - 0.0152
     - %
     - source
   * - Phase margin of each source's loop
     - 82.7 (fast_hot)
     - 84.0
     - 85.6 (slow_cold)
     - deg
     - loop
   * - Phase margin of the PMOS master's loop
     - 83.9 (tt)
     - 83.9
     - 92.5 (fast_hot)
     - deg
     - loop
   * - Phase margin of the IP branch's regulated cascode
     - 73.5 (tt)
     - 73.5
     - 74.5 (fast_hot)
     - deg
     - loop
   * - Current change, VDD 1.08 to 1.32 V
     - 0.176 (tt)
     - 0.176
     - 0.254 (fast_hot)
     - %
     - supply
   * - Every source at 90 %, from the supply ramp or EN
     - 2.11 (tt)
     - 2.11
     - 3.39 (slow_cold)
     - us
     - startup
   * - Source overshoot after the supply ramp or EN
     - 0
     - 0
     - 0
     - %
     - startup
   * - Other sources' peak shift while one is pulled to 20 mV under VDD in 10 ns and released
     - 3.73 (tt)
     - 3.73
     - 4.81 (slow_cold)
     - %
     - collapse
   * - Source shift, EN at VIH against EN at VDD
     - 0.000061 (tt)
     - 0.000061
     - 0.00047 (slow_cold)
     - %
     - enable
   * - SRC headroom with the bench's common-mode load
     - 450 (slow_cold)
     - 608
     - 775 (fast_hot)
     - mV
     - top

The other sources move by up to 4.81 % at slow_cold while one source is pulled to 20 mV under VDD and released. That meets the binding 5 % row with little margin, but the 2 % stretch row is unmet, and it stands as an open item of the sign-off. The shift comes from MOP's gate charge, which lands on VGP within the pulled source's 10 ns edge, so a smaller RF does not help. On the bank's schematic, in the run of commit a7b67f3, the worst shift was 3.96 % at fast_hot and 3.32 % at slow_cold. On the extracted bank one of the three other sources reads 4.81 % at slow_cold and the other two 3.53 and 3.55 %. The pulled source is back within 1 % of its current 0.44 to 0.47 us after its release.

With 1 ns edges the other sources move by more than 5 % at every corner, and the other lanes by more than 5 % at tt and slow_cold, so both rows fail there.

The sources' start-up takes up to 3.39 us at slow_cold, against 5 us, because VGP's 48 pF must settle. It was 4.00 us in the runs of 2026-12-25, before RF became 1 kOhm and the boost's stack two NB units.

Input range of the common-mode amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A source feeds the tail of a common-mode amplifier with a PMOS input pair. SRC sits one VSG of the pair above the amplifier's inputs, and the source holds its current only while SRC stays at least 0.35 V below VDD. With the pair of benches/cmload.inc (w=80u l=0.5u, n-well at VDD), the input common-mode range therefore runs from 0 V up to the levels below. At the upper end the headroom falls to 0.35 V.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Upper end of the input range (V)
     - VSG of the pair there (V)
   * - tt
     - 0.40
     - 0.449
   * - slow_cold
     - 0.22
     - 0.514
   * - fast_hot
     - 0.60
     - 0.373

These figures come from scratch runs of benches/cmload.inc on the models, with an ideal current source from VDD standing in for the bank. They are not sign-off figures. An amplifier whose inputs sit higher needs a pair with a lower VSG.

The benches hold the amplifiers' inputs at 0.1 V. SRC then sits at 608 mV of headroom at tt, 450 mV at slow_cold and 775 mV at fast_hot (top.src_headroom_mv, clean-clone CI run of commit 46d7ea2), inside the 0.35 to 1.0 V over which the sources are specified.

Start-up and enable
-------------------

.. image:: plots/startup.png

The start-up senses both PB and NB. While either shows the core at zero current, it injects current into PB and NB through parallel NMOS injectors, and it turns off once both are established. With EN low, ENB clamps NB, NG, G of every sink, GM and VGN to VSS, and EN's regenerated copy ENR holds PB at VDD, opens the switch under R1 and disables the bank as described in The PMOS sourcing bank. The macro then draws 0.042 uA at tt.

After a 1 us supply ramp the reference reaches 90 % of its current within 2.16 us of the ramp's start at fast_hot, where its start is now slowest, and within 0.330 us of EN rising (fast_hot). In the run of commit a7b67f3 they were 0.85 us and 0.057 us at fast_hot. The 9 pF from PB to VDD, which holds the lanes' supply coupling under its row, lengthened the start after the ramp (Design notes, section Drawing the bias and the bank). Every lane takes longer, up to 3.18 us at slow_cold, because IM must charge the 24 pF on VGN through RF, and every source up to 3.39 us, because VGP's 48 pF must settle. At the three sign-off corners no lane or source overshoots its final current after the ramp or after EN. At -40 C and 1.32 V the sources overshoot after EN rises, and the lanes do not. These figures come from the clean-clone CI run of commit 46d7ea2. The plot comes from the same run.

Mismatch
--------

The sink and source benches run 40 fixed-seed mismatch samples at slow_cold, where matching is worst. signoff takes each sigma from the contrast (I1 - I2 + I3 - I4) / (2 mean) of each sample, whose sigma equals that of one output for independent outputs. In the clean-clone CI run of commit 46d7ea2 the lane-to-lane sigma is 0.616 % and the source-to-source sigma 0.202 %, both against a 1 % limit. The worst sample stays within 0.0073 % of its own 0.6 V value from 0.35 to 1.0 V for the lanes, and within 0.0152 % of its own 0.6 V-headroom value from 0.35 to 1.0 V of headroom for the sources.

The bank's devices change what each fixed seed draws, so the same 40 seeds gave a lane sigma of 0.753 % in the run of 14:42 UTC, before the bank was added. With the bank, ``make mismatch`` ran the sink and source benches with 200 samples each on 2026-12-25 from 20:55 to 21:18 UTC. The lanes gave a sigma of 0.667 %, with a two-sided 95 % interval of 0.608 to 0.740 % and a one-sided 95 % upper bound of 0.728 %, and the sources 0.240 %, with 0.218 to 0.266 % and 0.261 % (Design notes, section Confidence in the lane sigma). That run came before the changes of 2026-12-26 to the reference and the PMOS master, and the CI run does not repeat it. Its first 40 samples gave the sign-off sigmas of that day, 0.619 % and 0.266 %. The extracted bias and bank change the draws again, and the same 40 seeds gave 0.640 % and 0.223 % in the run of commit a7b67f3, with both cells as schematics.

.. image:: plots/spread.png

The plot comes from the same run. It shows each lane's deviation from its own sample's mean, whose sigma over all lanes is 0.527 %, near the square root of 3/4 of the lane sigma (0.533 % from 0.616 %), as expected for four independent lanes. The offset of each sink's MA moves its X, and MO turns an X error into a current error through its gds/ID. MO's 80 um2 of gate and MA's 14 um2 set the budget. The sources have MOP's 480 um2 of gate and the PMOS output conductance, which is far lower than the NMOS one, so an XP error from the pair's offset costs them less current.

Noise, supply coupling and output capacitance
---------------------------------------------

The noise, coupling and cout benches run the macro at each corner's own supply with every sink output at 0.6 V and every source output at 0.6 V of headroom, on the extracted array, bias and bank. The noise bench runs ngspice's .noise on lane 1's and source 1's currents with the Sparse solver, because KLU gives wrong noise results. The coupling bench drives VDD with a 1 V AC signal and reads each output's current, with the source outputs held from ground as a common-mode amplifier's tail is. The cout bench drives OUT1, then SRC1, and reads the admittance into the pin. The figures below come from the clean-clone CI run of commit 46d7ea2 named in Electrical characteristics, whose verdict is SIGNOFF OPEN because the source's noise row is missed at slow_cold. The plots come from the same run as the table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10 14

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Limit
   * - Lane 1 noise density at 10 kHz
     - 113
     - 91
     - 134
     - pA/√Hz
     -
   * - Lane 1 noise density at 1 MHz
     - 12.9
     - 9.29
     - 17.8
     - pA/√Hz
     - 30 (10 stretch)
   * - Lane 1 noise density at 100 MHz
     - 3.9
     - 3.3
     - 4.6
     - pA/√Hz
     -
   * - Lane 1 noise, 1 kHz to 1 GHz, of its current
     - 0.161
     - 0.201
     - 0.127
     - % rms
     - 0.3 (0.1 stretch)
   * - Source 1 noise density at 1 MHz
     - 9.11
     - 6.67
     - 12.9
     - pA/√Hz
     - 30 (10 stretch)
   * - Source 1 noise, 1 kHz to 1 GHz, of its current
     - 0.289
     - 0.358
     - 0.227
     - % rms
     - 0.3, missed at slow_cold
   * - Lane current per volt of VDD at 1 kHz
     - 0.54
     - 1.15
     - 0.70
     - uA/V
     -
   * - Lane current per volt of VDD at 1 MHz
     - 7.79
     - 6.60
     - 9.16
     - uA/V
     - 10
   * - Lane current per volt of VDD at 100 MHz
     - 2.51
     - 2.58
     - 2.49
     - uA/V
     -
   * - Lane current per volt of VDD at 1 GHz
     - 15.1
     - 15.8
     - 14.3
     - uA/V
     -
   * - Source 1 current per volt of VDD at 1 MHz
     - 7.51
     - 6.41
     - 9.30
     - uA/V
     - 10
   * - Source 1 current per volt of VDD at 1 GHz
     - 368
     - 367
     - 371
     - uA/V
     -
   * - OUT1 capacitance at 100 MHz
     - 110
     - 103
     - 123
     - fF
     -
   * - OUT1 capacitance at 1 GHz
     - 78.0
     - 78.3
     - 79.5
     - fF
     - 150
   * - OUT1 conductance at 1 GHz
     - 61.7
     - 49.4
     - 83.1
     - uS
     -
   * - SRC1 capacitance at 1 GHz
     - 54.1
     - 54.4
     - 54.5
     - fF
     - 150
   * - SRC1 conductance at 1 GHz
     - 1.7
     - -1.1
     - 6.9
     - uS
     -

Where a figure has a value for each lane, the table gives the worst lane. The source 1 noise row is missed at slow_cold and stays open (Design notes, section Noise, supply coupling and output capacitance). It was also missed at tt in the run of commit a7b67f3, with 0.310 %, and now reads 0.289 % there. Every stretch row on noise is missed at one corner at least. Lane 1's density at 1 MHz meets its 10 pA/√Hz stretch row at slow_cold, and source 1's at tt and slow_cold.

.. image:: plots/noise.png

The noise bench prints the five devices of the extracted netlist that make the most noise at 1 MHz, and the extraction splits MP2, MP1 and R1 into two parts each and MN1 into ten fingers. At 1 MHz the two halves of the reference's MP2 make 23 to 31 % of lane 1's noise power over the corners, the master's RF 13 to 19 % and the two segments of R1 12 to 16 %. MN1 and MP1 are not among the five printed, so their shares are not given. In the run of commit a7b67f3, before PB carried 9 pF to VDD, MP2 made 35 % and the density was 16.6 pA/√Hz at tt, against 12.9 pA/√Hz now. The reference's devices and RF reach VGN above the pole of RF and the 24 pF on VGN, near 0.66 MHz, and the density falls steeply above it. Below 100 kHz the density rises as 1/f, and its contributors there were not broken down. Above about 10 MHz the density settles on a floor of 3 to 6 pA/√Hz, which at 300 MHz is the channel noise of the sink's own MO and MC fingers (a one-point run at slow_cold, Design notes). That floor makes about 90 % of the integrated noise, because it spans the widest band. Source 1 follows the same pattern. At 1 MHz the reference's MP1 makes 14 to 15 % of its noise power and MP2 10 to 14 %. MN1 and the bank's MOP, which the extraction splits into many fingers, are not among the five printed. MCP and MOP make its floor.

For a CML tail, the noise of the tail current modulates the amplitude of the lane's differential swing rather than adding to the differential signal. Lane 1's 0.161 % rms at tt puts 0.64 mV rms of amplitude noise on a swing of 400 mV, for example, most of it above 100 MHz. It turns into timing jitter only through the pair's incomplete switching at the crossings and through mismatch between the pair's halves.

.. image:: plots/coupling.png

The lanes couple to VDD least at low frequency. The coupling peaks at 0.5 to 0.8 MHz with 8.0 to 9.6 uA/V, close to the pole of RF and the 24 pF on VGN, falls to about 1 uA/V near 20 MHz and rises again above it, with 2.2 to 2.6 uA/V at 100 MHz. At 1 MHz every lane moves by 9.16 uA/V and source 1 by 9.30 uA/V at fast_hot, against 8.59 and 7.17 uA/V in the run of commit a7b67f3. The wiring capacitance of the drawn bias and bank makes NB and PB lose the supply at lower frequencies, and the 9 pF from PB to VDD holds both figures under the 10 uA/V row (Design notes, section Drawing the bias and the bank). Source 1's coupling rises to 367 to 371 uA/V at 1 GHz, with its output held from ground while VDD moves. Keep VDD ripple above 100 MHz small where the common-mode loop is sensitive to its tail current.

.. image:: plots/cout.png

OUT1 adds 78 to 80 fF to a tail node at 1 GHz and 103 to 123 fF at 100 MHz. Below 10 MHz its apparent capacitance rises to between 207 fF (slow_cold) and 280 fF (fast_hot) at 1 MHz, read from the cout bench's admittance at 1 MHz in the same run, so a tail node that settles over microseconds sees more than the 1 GHz figure. SRC1 adds 53 to 60 fF at 100 MHz and 54 fF at 1 GHz, about 7 fF more than the bank's schematic in the run of commit a7b67f3, because the extracted bank carries its wiring capacitance.

The drawn cells
---------------

The master and sink array, the bias and the PMOS bank are each drawn from the kit's PCells by a KLayout Python script that places one PCell at a time on named dimensions and draws straight straps. Each has its own sign-off configuration, which checks DRC on the kit's deck, LVS and extraction, and runs one bench on the extracted cell alone. The jolmir level that joins them is not drawn yet, and the macro's simulations carry estimated wire loads of 50 fF on PB, IM, IP and NB and 30 fF on ENB and ENR between the cells.

The master and sink array
~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/layout.png

layout/jolmir_array.py draws the master and the four sinks as one array of 190.2 by 215.6 um from the kit's PCells. The core holds every MO and the master's MM1 as two rows of nineteen 5/2 um fingers, in the column order D 1 2 3 4 1 2 3 4 M 4 3 2 1 4 3 2 1 D (D for a dummy, M for the master), so that each sink's centroid lies on the master's and both rows see the same track distances. Above the core, five slices hold the regulating stages, the cascodes and the 1 pF capacitors in the order 1 2 M 3 4, and eight 45 um MIM units above them carry the gate line's 24 pF. A substrate ring surrounds the core.

``signoff run signoff/jolmir_array.toml`` in the ``make test`` of the clean-clone CI run named in Electrical characteristics gives the verdict SIGNOFF PASS. It finds no violation in the kit's DRC deck, an LVS match of 125 devices and 9 ports, and 801.9 fF of extracted wiring capacitance. The extracted array gives 28.22 MOhm at fast_hot, 46.01 MOhm at tt and 73.15 MOhm at slow_cold in that run, each at the corner's own sink current from the schematics of the reference and the start-up.

The stages' VSS strap is 3 um wide instead of the first cut's 1 um, and the IM pin sits on the IM strap over the master's drain column, because the sinks' return current and IM itself, flowing along straps that the master and the stages tap, moved the lanes by up to 0.135 % when wire resistance is extracted. With both changes no lane moves by more than 0.04 % (array bench runs of 2026-12-25, which the CI run does not repeat, Design notes, section Wire resistance of the array). The level above must feed IM at its pin. The first cut gave 799 fF of wiring capacitance and output resistances of 27.97, 46.20 and 73.78 MOhm, within 0.04 % of these (``make signoff`` run of 2026-12-25 that finished at 14:42 UTC, before the bank).

The bias
~~~~~~~~

.. image:: plots/layout_bias.png

layout/jolmir_bias.py draws the reference with its start-up as one cell of 185.3 by 127.2 um. MN1, MN2, MNB and the IP branch's MNP sit in one common centroid of two rows of 12/2 um fingers, 5, 20, 4 and 5 fingers in each row, with a dummy at each end and three substrate ties in each row. The lower row holds the upper row's order reversed, so every device is point-symmetric about the block's centre. MP1, MP2 and MPO share one row of 10/2 um fingers in the order D O 1 2 O N O 2 1 O D (D for a dummy, O for MPO, N for an n-well tie), and three 3 pF MIM units from PB to VDD lie over that row. R1 is two rppd segments of w=1u and l=6.54u in series between two dummies, beside MNSW. The sources of MN1, MNSW and MNP meet at one VSS point, and MNB, the start-up, the enable logic, MNA, MNAP and the clamps return on a 9.6 um Metal4 strap of their own that joins it only there. The enable logic, the start-up and the clamps sit in a row between the core and the PMOS row, and a substrate ring surrounds the cell. PB, IM, ENB, VDD and EN leave the cell at its west edge, which faces the array, and NB, IP, ENR and VSS at its east edge, which faces the bank.

``signoff run signoff/jolmir_bias.toml`` in the same CI run gives SIGNOFF PASS. It finds no DRC violation, an LVS match of 47 devices and 9 ports, and 1597 fF of extracted wiring capacitance. Its bias bench ramps the supply in 1 us, feeds IM into one MM1 unit and IP into one MPM1 unit, and gives these figures on the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Reference current at 90 % of its final value, from the start of the ramp (us)
     - 1.52
     - 1.30
     - 1.99
     - at most 5
   * - Reference current IM, settled (uA)
     - 25.10
     - 17.02
     - 37.63
     - 24.75 to 25.25 at tt
   * - IP, settled (uA)
     - 12.72
     - 8.62
     - 19.47
     -
   * - Drop across R1 (mV)
     - 44.82
     - 33.69
     - 60.87
     -

IM reads 25.097 uA at tt on the schematic too, so the two segments sum to R1. With wire resistance extracted in the bias, the reference current moves by -0.020 % at tt, +0.015 % at slow_cold and -0.047 % at fast_hot (bias bench runs of 2026-12-26, which the CI run does not repeat, Design notes, section Wire resistance of the bias).

The bank
~~~~~~~~

.. image:: plots/layout_bank.png

layout/jolmir_bank.py draws the PMOS master and the four sources as one cell of 214.0 by 353.2 um. The core holds every MOP and the master's MPM1 as two rows of fifty-three 10/2 um fingers in one n-well, in the orders D (1 2 3 4)x6 M M M (4 3 2 1)x6 D and D (4 3 2 1)x6 M M M (1 2 3 4)x6 D, so that each source's centroid lies on the master's and each source has the same mean distance from the centre in both rows. The core's VDD runs on two 4 um ntap rails with 3.8 um Metal2 straps, fed on Metal5 and TopMetal1 at the master's columns only, so the supply drop is symmetric about the master. Each MCP and MPM2 sits below the core in an n-well of its own tied to its XP. Above the core five alike stages face one way in the order 1 2 M 3 4, each with MLSN beside its MAN stack and its 1 pF MIM to VDD over the stage, and the master's slice also holds RF and the start-up boost. The sixteen 3 pF units on VGP, bottom plates on VDD, lie on top in a block of four by four. A substrate ring surrounds the cell. VSS, NB, ENR and VDD leave the cell at its west edge, which faces the bias, with IP on a wire from the IP pin on MPM2's drain column, and SRC1 to SRC4 at its south edge.

``signoff run signoff/jolmir_bank.toml`` in the same CI run gives SIGNOFF PASS. It finds no DRC violation, an LVS match of 164 devices and 9 ports, and 2041 fF of extracted wiring capacitance. Its bank bench runs the extracted bank in the macro with the bias and the array as schematics and gives an output resistance at 0.6 V of headroom of 190.7 MOhm at tt, 264.9 MOhm at slow_cold and 99.2 MOhm at fast_hot, against 5 MOhm. With wire resistance extracted in the bank, the sources move by -0.008 % at tt, -0.006 % at slow_cold and -0.009 % at fast_hot in the macro (Design notes, section Wire resistance of the bias and the bank in the macro).

Rules measured by the project
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The project also measures two of the kit's rules with its own script, layout/kit_rules.py (``make kit-rules``), because the kit's deck leaves two wide lines facing each other unmeasured (Design notes, section The kit's rules measured by the project). These figures come from the GDS files that ``make layout`` wrote in the same CI run, whose ``make kit-rules`` printed them.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Rule
     - jolmir_array
     - jolmir_bias
     - jolmir_bank
     - Limit (um)
   * - LU.b, N+ outside an n-well to its nearest substrate tie (um)
     - 14.302 (58 N+ areas, 14 ties)
     - 18.822 (93, 18)
     - 16.761 (28, 10)
     - at most 20
   * - M1.e, space beside Metal1 wider than 0.3 um, run above 1 um (um)
     - 0.48 (227 lines)
     - 0.40 (392)
     - 0.85 (397)
     - 0.22
   * - M1.f, space beside Metal1 where width and run pass 10 um
     - no line
     - no line
     - no line
     - 0.6
   * - Mn.e, space beside Metal2 to Metal5 wider than 0.39 um, run above 1 um (um)
     - 0.40 (133 lines)
     - 0.25 (104)
     - 0.30 (174)
     - 0.24
   * - Mn.f, space beside Metal2 to Metal5 where width and run pass 10 um (um)
     - 1.2 (13 lines)
     - 1.8 (4)
     - 1.8 (21)
     - 0.6
   * - TM2.bR, space beside TopMetal2 wider than 5 um, run above 50 um
     - no line
     - no line
     - no line
     - 5

Crossings
---------

The sink, source, loop, startup, ref_supply and dcop benches were also run once, without mismatch, at seven crossings of the specified ranges, all at 1.08 V (``make crossings``, run started on 2026-12-26 at 05:22 UTC on the extracted array, bias and bank of the design of the CI run, which does not run the crossings). No binding row missed. The sinks' stretch row of 20 MOhm missed at three hot crossings, with 14.13 MOhm at worst (fs, 105 C), and the smallest flatness margin came at sf, 105 C, with 1.10 % against 2 %. VDD - XP read 253 to 293 mV, and its margin over MOP's knee was at least 56.0 mV (ff, -40 C). The reference's own regulated cascode kept at least 62.5 deg and the IP branch's 72.6 deg (ff, -40 C), and the reference reached 90 % of its current within 2.27 us of the supply ramp (ff, 105 C). The dcop bench found every operating point by dynamic gmin stepping, with EN high and with EN low, and none from the transient fallback. The report Crossings of the specified ranges has every figure.

The real-number model
---------------------

model/jolmir_model.sv is a SystemVerilog model of the four sinks for system simulation. Each output draws

.. math::

   I = \max\left(0,\ I_0 \left(1 + K_V (V_{DD} - V_{DD0})\right) + \frac{V - 0.6}{R_{OUT}}\right) \cdot \frac{\tanh(V / V_K)}{\tanh(0.6 / V_K)}

with EN high and V above VSS, and nothing otherwise. The model is static. It does not model the start-up time, the leakage with EN low (up to 0.33 uA at fast_hot in the model bench of the clean-clone CI run of commit 46d7ea2) or mismatch. It does not model the sources either, which are still to be added.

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

Its ports are ``input real vdd``, ``input logic en``, ``input real vout[4]`` and ``output real iout[4]``. The model bench fits one parameter set to each corner from short block runs of the same netlist: I0 from the lanes' mean at 0.6 V, ROUT from their mean conductance at 1 Hz, VK from the knee where the lanes fall 1 % short, and KV from the two supply ends. These sets come from the model bench of the clean-clone CI run of commit 46d7ea2 (model_params.txt in each corner's folder).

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
     - 100.39
     - 1.2
     - 46.01
     - 78.08
     - 0.572
   * - slow_cold
     - 68.09
     - 1.08
     - 73.15
     - 60.73
     - 0.756
   * - fast_hot
     - 150.50
     - 1.32
     - 28.22
     - 112.31
     - 0.637

To use the model, instantiate it with the set of the corner that you simulate, for example

.. code-block:: systemverilog

   jolmir_model #(.I0(68.09e-6), .VDD0(1.08), .ROUT(73.15e6), .VK(60.73e-3), .KV(0.756e-2))
       bias (.vdd(vdd), .en(bias_en), .vout(tail_v), .iout(tail_i));

and drive ``vout`` from your lanes' tail voltages. ``make model`` builds the model and its testbench with Verilator, and ``make model-check`` runs the testbench.

Against the extracted cells, the model stays within 0.024 % of each lane's 0.6 V current from 0.35 to 1.0 V at tt, 0.0014 % at slow_cold and 0.31 % at fast_hot, against the specification's 2 % (clean-clone CI run of commit 46d7ea2). The four lanes' errors agree to three significant digits, because the corner runs have no mismatch. The largest error lies at 0.35 V at fast_hot, the upper edge of that corner's knee, where the shape of the tanh and that of the transistors differ most.

Simulating the macro at top level
---------------------------------

Include cells/jolmir.spice, which instantiates the bias level (the reference and the start-up), the array and the bank with the estimated wire loads, with the level files cells/jolmir_bias.spice, cells/jolmir_array.spice and cells/jolmir_bank.spice, and the kit's models for sg13_lv, rppd and cap_cmim. If you simulate the drawn cells, take the netlists that signoff extracts for jolmir_array, jolmir_bias and jolmir_bank.

Terminate SRC1 to SRC4 as well as OUT1 to OUT4, with your common-mode amplifiers' tails or with a voltage 0.35 to 1.0 V below VDD. A source left open drives its SRC to VDD and its regulating loop to a rail, and its current then also drops out of the supply current that you measure.

ngspice's default options find the macro's operating point. You need no ``.option rshunt``, no nodeset and no changed gmin, and no bench of the project sets a shunt. The reference's cascode amplifier (MPA, MNA) has eight fingers and carries 4.8 uA so that gmin stepping can follow the core as it turns on, and NG carries 0.2 pF to VSS for that loop's margin. With EN low, PMOS clamps hold XP, XPM and each bank stage's DA at VDD, so that no node of the bank floats between two off devices (Design notes, sections Operating point without help and Drawing the bias and the bank). If your simulator reports that it reached the operating point only by its transient fallback (ngspice's "Transient op"), treat that solution as suspect, because a self-biased reference can settle there in a false state. For the benches' accuracy, use ``option method=gear reltol=1e-4`` for transients, and for a current averaged under data, such as a lane's mean current with PRBS7 data, ``option method=gear reltol=1e-5 trtol=0.7``. At reltol = 1e-4 and ngspice's default trtol of 7, the integrator's charge error moved the lanes' mean current under data by about 0.55 % (Design notes, section Transient tolerances).

A transient can start with the supply on from time zero, at the operating point that ngspice solves first, as the top, collapse and enable benches do. To exercise the start-up, start it from a supply ramp instead, and ramp every source that holds an output with the supply, as the ramp, dcop and startup benches do, so that the operating point at time zero is the trivial one. With the outputs held at their working voltages while the supply was still at 0 V, the ramp bench reached that operating point at slow_cold only by the transient fallback (Design notes, section Operating point without help). Measure the outputs from about 6 us after the start of the ramp. At slow_cold the lanes reach 90 % of their current within 3.2 us of the start of a 1 us ramp, and the sources within 3.4 us (startup bench, clean-clone CI run of commit 46d7ea2). Read the reference current from a 0 V source in series with IM, as benches/macro.inc does with VIM, because the names inside jolmir_bias are lost once it is drawn. A bench that probes X, G or VGN must instantiate jolmir_array at its own top level, as benches/macro.inc does, because the sign-off maps such probes to the extracted netlist only under an instance that the deck makes itself.

Operating point
~~~~~~~~~~~~~~~

The dcop bench solves the operating point with EN high and refuses a solution that came from ngspice's transient fallback. It then solves it with EN low for the supply current, and compares every lane and source current 6 us after the start of a 1 us supply ramp with its operating-point value. The figures below come from the clean-clone CI run of commit 46d7ea2, on the extracted array, bias and bank. The rows on the supply current and on the shift judge the three corners, and the 40 samples print both figures as well.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 17 16

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - 40 samples at slow_cold
     - Limit
   * - Lane current, EN high (uA)
     - 100.39
     - 68.09
     - 150.50
     - 62.94 to 70.97
     - 50 to 200
   * - Source current, EN high (uA)
     - 50.85
     - 34.48
     - 77.85
     - 31.94 to 36.14
     - 25 to 100
   * - Supply current, EN low (uA)
     - 0.024
     - 0.0015
     - 0.88
     - 0.0015
     - at most 1
   * - Largest shift of a lane or source current from its operating point, 6 us after the start of a 1 us ramp (%)
     - 0.0019
     - 0.030
     - 0.00072
     - 0.025 to 0.042
     - at most 0.1
   * - Method by which the operating point converged, EN high and EN low
     - dynamic gmin stepping
     - dynamic gmin stepping
     - dynamic gmin stepping
     - dynamic gmin stepping in every sample
     -

Every one of the 86 operating points of the run (43 runs, each with EN high and EN low) converged by dynamic gmin stepping, as the post.log of each run reports. The largest shift after the ramp is a source's at slow_cold, where the lanes move by 0.014 %. The supply current with EN low comes closest to its limit at fast_hot, with 0.88 uA against 1 uA.

At the seven crossings (``make crossings`` run started on 2026-12-26 at 05:22 UTC, on the drawn cells) the operating point converged by dynamic gmin stepping too, with EN high and with EN low, and none came from the transient fallback. The lanes read 68.12 to 150.3 uA, the sources 34.51 to 77.65 uA and the supply current with EN low at most 0.78 uA, and every output lay within 0.014 % of its operating point 6 us after the ramp (report Crossings of the specified ranges).

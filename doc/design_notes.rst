Design notes
============

These notes keep every design failure met while the macro was built, with its cause and its fix. Figures come from schematic simulations. Where a figure comes from a sign-off run, the run is named. Scratch runs of single blocks are named as such.

Kit behaviour behind the sizes
------------------------------

The sg13_lv_nmos threshold falls as the channel gets longer. At 1 uA per square and 0.6 V of drain, VGS is 0.52 V at L = 0.13 um, 0.27 V at L = 1 um and 0.20 V at L = 4 um (tt). Its output conductance is poor, with gds/ID of 0.5 to 1 /V even at L = 1 to 2 um, while sg13_lv_pmos reaches 0.05 to 0.1 /V. These were read from scratch DC sweeps of single devices at tt, ss cold and ff hot.

The PMOS model also depends strongly on finger width. At the same bias a single 40 um finger carried 0.23 uA, two 20 um fingers 6.6 uA and four 10 um fingers 9.7 uA (scratch operating point at tt, VSG 0.4 V). Every device therefore uses fingers of 10 um or less, and matched devices use the same finger width.

Failures and fixes
------------------

Master cascode diode with MO at W/L near 400
  With MO at W/L = 400 (L = 1 um), VGN came out at 0.04 V (fast_hot) to 0.22 V (slow_cold), below the X of 0.15 to 0.23 V that the regulating stage sets (scratch DC sweeps of MO alone at the lane current of each corner). IM flows into the drain of MM2 and VGN is that drain, so MM2 could not conduct and the master failed. The cause is the low long-channel threshold above. MO is now W/L = 20 at L = 2 um (80 um2), which lifts VGN to 0.38 to 0.42 V while its knee stays below X (signoff sim of the sink bench at tt, slow_cold and fast_hot).

IM and VGN as one net
  The first master netlist used IM as the diode node and VGN as the gate line without joining them, so VGN floated to 6 mV and the lanes drew 23 nA (scratch run of the master and one sink with an ideal reference). An rppd resistor of about 10 kOhm now joins them. It also filters the master's noise with the gate line's capacitance and keeps that capacitance out of the master's loop.

Level shift too small
  With MA at w=1u l=0.5u, X came out at 32 mV at tt (scratch run of the master and one sink with an ideal reference), because VGS(MA) hardly exceeded VSG(MLS). MA must run far above MLS in inversion level.

Regulating-loop gain too low
  A plain MA gave 35 dB of loop gain and an output resistance of 6 MOhm at tt and 3.7 MOhm at ss, 105 C, 1.08 V (scratch runs with an ideal reference). The cause is the NMOS output conductance. A self-cascode on MA raised it to 37 MOhm at tt in the same scratch bench, and the MA stack below keeps that gain.

Lane sigma 1.6 % with a small MA
  With MA at 0.25 um2, the threshold offset of each sink's MA (about 8 mV) moved its X, and MO turns an X error into a current error through its gds/ID. The signoff sim of the sink bench at tt gave a lane sigma of 1.6 % over 40 samples, and 1.13 % at slow_cold. X also rose by about 1.3 mV/K, because MA ran in strong inversion and MLS in weak inversion, so X fell below MO's knee at cold and rose past VGN at hot. MA is now a stack of sixteen w=3u l=0.3u gates in series. It keeps the short-channel threshold, whose drift with temperature follows VSG(MLS), and has 14 um2 of gate for about 1 mV of offset. The signoff run that make test made on 2026-12-25 gives 0.545 % at slow_cold.

Wider MO against the lane-sigma budget
  Doubling MO to w=80u l=2u (W/L = 40, 160 um2) brought the lane sigma at slow_cold from 0.545 % to 0.50 %, but VGN fell to 0.296 V at fast_hot, below X (0.306 V), and the master's X sat 27 mV under the sinks' (signoff sim of the sink bench). MO stays at W/L = 20 and 80 um2.

Operating point lost at slow_cold
  Once the reference with its regulated cascode and two-sense start-up was in place, the DC operating point of the whole macro failed at slow_cold (gmin stepping, source stepping and the transient fallback all failed). Every DC and AC bench then set rshunt, first 1e12 and later 1e11, which no chip-level simulation can carry. The cause was found in the reference and mended there, and no bench sets a shunt any more (see "Operating point without help").

Top bench too slow
  The top bench did not finish in 10 minutes, because a 10 ps print step capped the time step for the whole 4 us run. The print step is now 0.5 ns. The PWL source still places a time point on each 30 ps edge, and the signoff sim of the top bench at tt takes 23 s.

EN below VDD
  With EN at 0.8 VDD, every lane read 2.48 % below its current with EN at VDD at fast_hot and 0.136 % below at tt (enable bench on the earlier reference, signoff sim at tt, slow_cold and fast_hot). The PMOS clamp MPCL on PB was gated by EN itself, so it conducted in weak inversion with its gate 0.26 V below VDD, and the R1 switch MNSW lost the same 0.26 V of gate drive. EN now enters an inverter whose output ENB is full rail, and a second inverter regenerates the full-rail ENR, which gates MPCL and MNSW. The input inverter is a 0.15/1 um PMOS over a stack of two 0.15/0.13 um NMOS devices, because the shortest NMOS channel has the highest threshold in this kit. Its crossbar current at fast_hot is 38 nA with EN at VIH and 95 nA at VIL, where the logic-size inverter that it replaces drew 1.3 uA and 0.5 uA (scratch DC sweep of the inverter alone). The enable bench now gives a shift of 0.0006 % at fast_hot and none that the simulator resolves at tt and slow_cold, and 0.028 uA from VDD with EN at VIL at tt (signoff sim of the enable bench, schematic). The new devices raise the disabled current with EN at 0 V from 0.023 uA to 0.025 uA at tt and from 0.523 uA to 0.530 uA at fast_hot (signoff sim of the iq bench before and after).

Reference and start-up
  The following failures were met while the reference and its start-up were designed in scratch runs of the two blocks alone, with 5 pF on IM.

  - A stacked-diode NMOS cascode on the K side left MN2 only 60 mV of drain at ff, 105 C, so it lost its output resistance. A regulated cascode (MNA, MPA) now holds MN2's drain at 0.2 to 0.45 V.
  - A narrow PMOS diode as cascode bias doubled its overdrive from ss cold to ff hot, left the PB units 0.14 V at ss, -40 C and moved IM by 20 % over the supply. A triode device MPT with a copy of MPC1 now sets their drain at about 1.5 overdrives at every corner.
  - A wide-swing cascode on the PB diode went into triode at ff, 105 C. MP2 is now a plain diode and R1 sets the cascoded unit to 6.25 uA.
  - The uncascoded bias sink MNB followed VDD and cost about 0.5 % of IM. MNBC now cascodes it.
  - A single NMOS cascode let the 0.24 V swing of PB into MN2 and cost about 0.5 %. The regulated cascode brought the supply sensitivity of IM to 0.14 % (tt), 0.18 % (ss cold) and 0.16 % (ff hot).
  - The disabled current was 4.1 uA at ff, 105 C, from the bias sink and the MNC2 and MN2 stack. The cascoded sink and an EN switch under R1 bring it to 0.5 uA.
  - The R1 switch at 40/0.13 um added about 1.1 % of supply sensitivity through its on-resistance. It is now 160/0.13 um.
  - With only an NB sense, the start-up injector stayed half on at ss, -40 C, 1.32 V and moved IM by 23 % over the supply, and at ss, 105 C the sense device's leakage slowed the enable start-up to 2.9 us. With only a PB sense, the start-up turned off too early and the loop crept up in weak inversion (1.86 us at ss, -40 C). Both senses now drive parallel injectors.
  - A bias-sink cascode gated from a node of the core created a second zero-current state. Its gate is now NG, which MPA raises as soon as the start-up pulls PB.

One lane's collapse moving the others
-------------------------------------

When one lane's tail node falls from 0.6 V to 20 mV in 10 ns (a lane powered down with its inputs low) and comes back 2 us later, the other three lanes moved by 13.64 % at tt, 13.86 % at slow_cold and 13.48 % at fast_hot (signoff sim of the collapse bench on the first-cut array, schematic). The collapsing sink's MO leaves saturation, its gate-drain charge changes with X, and that charge lands on VGN, which every MO shares. The master restores VGN only through RF and its own diode, so the kick lasts about 100 ns. The largest deviation comes at the release, when MC turns fully on and lifts X in a few nanoseconds.

The fix shares that charge with MIM capacitance between VGN and VSS inside the array. Each attempt was a signoff sim of the collapse bench with the lane stepped at 4 us (the deck's first timing):

- 5 pF (five 26 um units) gave 4.95 % at tt, too close to the 5 % row.
- 10 pF gave 3.06 % at tt.
- 20 pF (eight 41 um units) gave 1.83 % at tt and 1.99 % at fast_hot. At slow_cold it read 2.30 %, but the lanes had not settled when the step came.
- 30 pF gave 1.45 % at fast_hot, while at slow_cold the lanes were still 6 % below their final current at 4 us. The gate line then charges too slowly after the supply ramp.

With the bench stepping the lane at 6 us, 20 pF gave 1.76 % at tt, 1.64 % at slow_cold and 2.00 % at fast_hot on the schematic and 2.06 % at fast_hot on the extracted array (signoff run of the models configuration), so the 2 % stretch row missed. The array now carries 24 pF (eight 45 um units). The collapse bench gives at most 1.58 % at tt, 1.54 % at slow_cold and 1.75 % at fast_hot, and the collapsed lane is back within 1 % 0.24 to 0.28 us after its release (signoff sim of the collapse bench, extracted array). The lanes' start-up after the supply ramp grew from 1.44 us to 3.09 us at slow_cold (signoff sim of the startup bench, extracted array), still within 5 us. The slower start-up broke two benches whose windows assumed settled lanes. The top bench had measured the lanes at 3.8 to 4.05 us and read 66.3 uA at slow_cold against 67.1 uA settled (signoff sim of the top bench, extracted array), so its static and PRBS7 windows now start 2 us later. The enable bench took its EN-at-VDD reference at 3 to 4 us, and enable_high failed with 5.13 % at slow_cold (signoff run of the models configuration), so its three EN levels now start at 1, 8 and 12 us and it reads 0.0006 % at worst. The review's 100 pF on PB changed nothing, so PB carries no decoupling.

Stability of the reference's regulated cascode
----------------------------------------------

MNA with its load MPA holds MN2's drain N2 through MNC2, and NG also drives the bias cascode MNBC. The loop bench breaks this loop where NG drives the gates of MNC2 and MNBC and measures it by Tian's method. A first attempt broke it at the gate of MNA instead. There the return ratio came out at -113 with a phase of 180 degrees at 1 kHz, because that break leaves the core's own positive loop (PB, MP1, NB, MN2) closed through MPA's gate while MNA's gate is held, so the open loop is not stable and a phase margin does not apply. At NG the loop gain is 30 dB with its dominant pole from the gates of MNC2 and MNBC near 300 kHz, and the margin is 72.1 deg at tt, 74.5 deg at slow_cold and 78.0 deg at fast_hot (signoff sim of the loop bench, schematic). No compensation was added then. Since MPA and MNA were made four times larger (see "Operating point without help"), NG carries 0.2 pF of MIM to VSS, which keeps the margin near 80 deg.

Operating point without help
----------------------------

An integrator simulates the macro with ngspice's default options, so the macro must find its own operating point by Newton's method, gmin stepping or source stepping, with no shunt, nodeset or changed gmin. Without the benches' rshunt the whole macro failed at slow_cold by every method, the transient op included, and every node of the reference ended at NaN. The steps below found the cause. Each was a scratch ngspice run on 2026-12-26 between 00:50 and 01:25 UTC, on decks built from the sink bench's netlist of that corner (the sign-off's model and corner lines, the extracted array unless a step says schematic, outputs at 0.6 V and sources at 0.6 V of headroom), with the shunt removed and ngspice's default options. The method column gives the last method that ngspice tried, and "transient op" means the fallback.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Circuit
     - Corner
     - Method that converged
   * - whole macro, extracted or schematic array
     - slow_cold
     - none, NaN on every node of the reference
   * - whole macro
     - tt
     - dynamic gmin stepping
   * - master and four sinks, PMOS master and four sources, one sink alone, one source alone, each with PB, NB, ENB and ENR from sources at their slow_cold levels
     - slow_cold
     - dynamic gmin stepping, every one
   * - reference alone, IM and IP on sources
     - slow_cold and tt
     - source stepping (both gmin methods failed)
   * - reference alone
     - fast_hot
     - dynamic gmin stepping
   * - reference and start-up; the same with the master and four sinks
     - slow_cold
     - source stepping
   * - reference and start-up with the master and one sink
     - slow_cold
     - transient op
   * - reference and start-up with the PMOS master and four sources
     - slow_cold
     - none
   * - reference alone with its enable inverter replaced by sources, without its clamps, without the IP or IM branch, with R1 as an ideal 3815 Ohm, or with MNSW shorted
     - slow_cold
     - source stepping, every one
   * - reference alone with NG, PC or VC driven from a source at its operating level
     - slow_cold
     - dynamic gmin stepping, every one
   * - reference core alone, with NG and PC from sources
     - slow_cold
     - Newton's method

The array and the bank solve alone, and the reference is the only block that gmin stepping cannot solve. Its success by source stepping with the other blocks comes and goes from one combination to the next. Each of its three regulation loops (NG, PC and VC) was enough to break gmin stepping, and removing any one of them mended it.

Gmin stepping was then retraced. In a copy of the reference alone, every node got a conductance of 10^x S to ground, and a DC sweep took x from -2 to -14 in steps of 0.01. At tt the solution followed the zero-current state down to 10^-6.56 S (NB under 30 mV, PB at 0.73 to 0.88 V and NG at 30 to 80 mV), and at the next step it jumped to the operating point, NG by 0.47 V and N2 by 0.28 V. With the start-up at slow_cold the start-up injected, NB stood at 0.167 V against 0.25 V and PB at 0.66 V, but N2 stayed at 0 V and NG at 0.1 to 0.2 V until 10^-6.94 S. MPA, the load of the cascode amplifier, was a tenth of a PB unit. With PB still 0.42 V below VDD it could not lift NG against the shunt, so MNC2 stayed off, MN2's branch stayed open, and the core could not turn on gradually. When the shunt fell far enough, the core jumped, and gmin stepping cannot follow such a fold. A sweep of all sources together, as source stepping does, went wrong near 0.2 V of supply at slow_cold, where the leakage currents fall below ngspice's current tolerance. That path was not mended, because a mended gmin stepping makes it unnecessary.

These mends were tried, each on the whole macro at the three corners unless noted (scratch runs as above).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - MPA gated from ENB (w=0.15u l=8u), so that its current does not depend on the core
     - dynamic gmin stepping at every corner, with EN high and low. The amplifier's current then follows the supply, and the sink's change_pct rose from 0.14 % to 2.34 % at tt, 2.50 % at slow_cold and 3.59 % at fast_hot (signoff sim of the supply bench), over the 2 % row. The core current moves by about 0.07 % for each millivolt of N2. Rejected
   * - MPA from PB as before, with a weak pull-up on NG gated from ENB (w=0.15u l=20u)
     - converged, but lane 1 moved by +1.4 % at tt. With l=40u slow_cold failed again. Rejected
   * - a device that lifts NG while the start-up injects (a PMOS gated by SN or an NMOS gated by S, four sizes)
     - slow_cold still failed, because along the gmin path the start-up's own senses are only half on
   * - MPA and MNA as k copies of their 1 um fingers, so that the amplifier keeps its current density and N2 its level
     - k = 2: the macro converged but the reference alone failed at slow_cold. k = 3, 4 and 5: the reference alone and the whole macro converged by dynamic gmin stepping at the three corners, and IM stayed within 0.01 % of its value (16.87 uA at slow_cold and 25.01 uA at tt with the deck's loads)

k = 4 was kept, 2.4 uA in the amplifier. It left the reference loop at 40.7 deg at tt, 44.4 deg at slow_cold and 48.4 deg at fast_hot with its unity gain at 64 to 70 MHz (signoff sim of the loop bench), under the 50 deg row. With 0.48 pF of MIM on NG the margin was 85.6 to 86.0 deg at 9 to 12 MHz, and with 0.21 pF (a 12 um unit, kept) it is 79.3 deg at tt, 80.7 deg at slow_cold and 79.3 deg at fast_hot at 18 to 23 MHz. coupling_1m reads 8.26 uA/V at tt against 8.23 before, and the reference reaches 90 % of its current 1.60 us after the ramp at tt against 1.42 us (signoff sim of the loop, coupling and startup benches, 2026-12-26).

With the mend and without any shunt, signoff sim of the sink, source, supply, ref_supply, loop, gm, noise, coupling and cout benches gave every figure at tt, slow_cold and fast_hot. In 40 slow_cold mismatch samples of the sink and source benches every operating point converged by dynamic gmin stepping (signoff sim at 01:26 UTC on 2026-12-26). The array's cells did not change, so the array was not redrawn.

The top, collapse and enable benches started from a supply ramp at 0 V, and at slow_cold their operating point at time zero, with the lanes or the outputs held by the bench's own sources while the macro had no supply, came only from the transient op. Their supply is now on from the start, so each run begins at the macro's own operating point, which dynamic gmin stepping finds at every corner. The startup, ramp and iq benches keep their ramp from 0 V, because the ramp is what they measure. The clean-clone CI run of 2026-12-26 (started 02:10 UTC) still noted a transient op in the ramp bench at slow_cold, whose outputs were held at 0.6 V and at 0.6 V below a supply that started at 0 V. Its output sources now ramp with the supply, so every source starts at 0 V and the operating point at time zero is the trivial one, found by Newton's method at every corner. The startup and iq benches converged at time zero by dynamic gmin stepping at slow_cold and fast_hot and by Newton's method at tt (signoff sim of the three benches at the three corners, 2026-12-26).

The same CI run lost the operating point with EN low in one of the 40 slow_cold samples of the dcop bench (sample 36), where gmin and source stepping failed and only the transient op converged. With EN high it converged by dynamic gmin stepping. Disabled, the macro leaves many nodes between two off devices, and at -40 C only leakage far below gmin defines them. A 1 GOhm resistor from every inner node of any one cell to VSS made sample 36 converge, whichever cell it was, so no single device was the cause. Two scratch operating points of sample 36 with EN low, one with 1 GOhm and one with 10 GOhm on every inner node, showed which nodes are least defined. XP and YP of every source moved from 35 and 31 mV to 224 and 203 mV, and the PMOS master's XPM and YPM by 84 and 116 mV. The next were the reference's O1, PC, P1 and N2, by 23 to 55 mV. XP lies between MOP and MCP, whose gates the clamps hold at VDD. A PMOS of the clamps' size (w=1u l=0.13u, gate at ENR) now holds XP and XPM at VDD while disabled, which also defines YP through MLSN. A clamp to VSS would forward-bias MPM2's drain junction from IP, which sits near VDD, so the clamp goes to VDD. With it, all 41 slow_cold runs of the dcop bench (nominal and 40 samples) converged by dynamic gmin stepping with EN high and with EN low (signoff sim, 2026-12-26). The clamps moved the source current by under 0.003 % at fast_hot, and the supply current with EN low and the source margins not at all to the printed digits (signoff sim of the source, iq, enable and loop benches at tt and fast_hot). ``make crossings`` before the clamps (started 2026-12-26 at 02:01 UTC) had found the EN-low operating point at ss_hot_low only by source stepping. After them (started at 02:39 UTC) the dcop bench converged by dynamic gmin stepping with EN high and with EN low at all seven crossings.

Start-up overshoot
------------------

The reference's own current rises without overshoot, but every lane used to overshoot after the supply ramp and after EN rises. The peak was 102 % above the final current after the ramp and 139 % after EN rose at slow_cold, 34 % and 74 % at tt, and under 5 % at fast_hot (signoff sim of the startup bench, schematic, before the fix).

The cause is the master's cascode. Probes of PB, NB, IM, VGN, XM, GM and one sink's X and G in a scratch copy of the startup bench show the sequence at slow_cold. While the macro is disabled, the clamp holds GM, the gate of MM2, at VSS. Once the reference starts, IM reaches its final 16.9 uA within about 150 ns, while GM rises only as fast as one PB unit (MPG, a quarter of IM) charges the capacitor on GM. MM2 stays off until GM is a threshold above XM, so the master takes no current and IM charges the gate line through RF. IM reached 0.79 V and VGN 0.69 V, against 0.42 V when settled. The sinks' G rise at the same rate, and once MC turns on, every MO conducts while VGN is still about 0.14 V too high. Lane 1 reached 148 uA against its final 67.5 uA, and VGN came back only as fast as RF let it discharge into the master, in about 150 ns. PB and NB settle without overshoot.

These attempts on the first-cut array, all scratch runs of the startup bench with probes at tt, slow_cold and fast_hot, gave these worst lanes, always at slow_cold. Halving the master's capacitor on GM to 0.5 pF was kept for a while. It brought the worst peak to 38.3 % at slow_cold and cost 3.5 deg of the master's margin at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Change
     - Ramp and EN overshoot
     - Other effect
   * - none
     - 100 % and 137 %
     -
   * - NMOS follower from VDD to GM with its gate on IM, L = 1 um
     - 49 % and 74 %
     - too weak, because it only starts once IM is a threshold above GM
   * - the same follower at L = 0.3 um
     - 61 % and 85 %
     - weaker still
   * - GM pre-charged towards VDD by an NMOS gated by ENB
     - 100 % and 7.5 %
     - no help after the ramp, because ENB stays low while EN follows VDD
   * - master capacitor quartered to 0.25 pF
     - 8 % and 16 %
     - master margin 77.5 deg at tt
   * - capacitor halved and GM pre-charged
     - 20 % and 7 %
     - 57 nA more from VDD while disabled at fast_hot
   * - capacitor halved
     - 22 % and 39 %
     - master margin 82.8 deg at tt
   * - capacitor back at 1 pF, 24 pF of decoupling on VGN (see "One lane's collapse moving the others")
     - 0 % and 0 %
     - lanes at 90 % after 3.1 us instead of 1.4 us at slow_cold

The MIM that the array now carries on VGN, against one lane's collapse, also ends the overshoot, because IM can only lift the gate line at about 0.7 V/us at slow_cold while GM comes up in a few hundred nanoseconds. The startup bench gives no overshoot at tt, slow_cold and fast_hot, nor at ss, -40 C and 1.32 V, on the schematic and on the extracted array alike (signoff sim of the startup bench). The master's capacitor is therefore back at 1 pF, an exact copy of the sinks' one, and the master's margin back at 86.6 deg at tt (signoff sim of the loop bench, extracted array).

The drawn array
---------------

The first drawings of layout/jolmir_array.py failed the kit's DRC in two places, both found by signoff run of the analog configuration.

- pSD.b at the corners of the substrate ring (4 errors). The ring's ptap strips were 0.3 um apart at each corner, so their pSD layers came within 0.24 um of each other against 0.31 um. Each side strip now has pSD over its full height, so the corners merge.
- M2.c1 on the drain tracks (34 errors). Two Via1 placed side by side across a 0.6 um Metal2 track left less than the 0.05 um end cap. Each drain now lands on its track with one via.

The extraction puts the 2.9 fF of RF's body, mostly to VSS, on a floating net of its own instead of on IM and VGN. That is small beside the 24 pF on VGN, and no check fails on it.

Wire resistance of the array
----------------------------

The sign-off extracts the array's wiring as capacitance only, while the sinks return 400 to 600 uA through the core's VSS straps. The array bench was therefore also run on an extraction with wire resistance, from a copy of signoff/jolmir_array.toml with this entry added::

   [[cell]]
   name = "jolmir_array"
   parasitics = "rc"

Its paths resolve from the project's root, so you can keep the copy under build/ and run it beside the normal configuration::

   signoff sim build/jolmir_array_rc.toml array --corner tt,slow_cold,fast_hot -j 3
   signoff sim signoff/jolmir_array.toml array --corner tt,slow_cold,fast_hot -j 3

Magic then extracts 1520 wire resistors, 978 of them on VSS, before and after the change below. On the array of the sign-off run, every lane read more with resistance than without, lanes 3 and 4 by up to 0.135 % (runs started on 2026-12-25 at 17:07:26 UTC for the capacitance only and 17:07:38 UTC with resistance). An operating point of the resistive netlist at tt (scratch ngspice run of the array bench's deck) showed two causes. The sources of the whole core, the master's included, sit 4.85 mV above the VSS pin and within 0.07 mV of each other, so that shift is common and cancels.

- IM entered its strap at the left end beside RF and flowed 50 um along the 0.6 um strap to the master's drain column, past the master's gate contacts. The master's gate therefore sat 0.13 mV below VGN, whose DC level RF takes from the pin, and every sink ran about 0.1 % above the master.
- The stages' 1 um VSS strap carried the whole core's current to the VSS pin at the left end. The ground of each stage, and with it the X that the stage sets, rose from about 0.5 mV in slice 1 to 2.9 mV in slices 3 and 4. MO turns that X difference into a current difference through its gds/ID, which put lanes 3 and 4 about 0.09 % above lane 1.

The IM pin now sits on the strap over the master's drain column, so IM flows straight down to MM2 and no DC current runs along the part of the strap that the master's gate and RF tap. A parent cell must connect IM there. The stages' VSS strap and its run to the pin are 3 um wide instead of 1 um, widened downwards into the free space above the core's ring. Each change alone, in a scratch copy of the project, gave lane changes at tt of -0.096 to -0.007 % for the pin move and +0.101 to +0.120 % for the wider strap (signoff sim of the array bench in both extractions, 2026-12-25, 17:09 to 17:11 UTC). With both, no lane moves by more than 0.04 % at any corner (runs started on 2026-12-25 at 17:27:23 UTC for the capacitance only and 17:27:34 UTC with resistance). The capacitance-only figures are the same as before to the printed digits. ``signoff run signoff/jolmir_array.toml`` on the changed array, started on 2026-12-25 at 17:27:01 UTC, gives SIGNOFF PASS, with 125 devices and 9 ports matched and 801.9 fF of wiring capacitance against 799 fF before. The kit-rule script gives the same figures as before.

.. list-table:: Lane currents of the extracted array at 0.6 V, from the array bench
   :header-rows: 1
   :widths: 10 8 12 24 22 10 14

   * - Corner
     - Array
     - Capacitance only (uA, every lane)
     - With resistance, lanes 1 to 4 (uA)
     - Change, lanes 1 to 4 (%)
     - contrast_pct with resistance
     - rout_mohm, capacitance only and with resistance
   * - tt
     - before
     - 100.035
     - 100.076, 100.120, 100.166, 100.155
     - +0.041, +0.085, +0.131, +0.120
     - -0.0166
     - 46.20, 43.93 to 44.51
   * - tt
     - after
     - 100.035
     - 99.998, 100.011, 100.017, 100.007
     - -0.037, -0.024, -0.018, -0.028
     - -0.0013
     - 46.20, 44.57 to 44.76
   * - slow_cold
     - before
     - 67.483
     - 67.521, 67.544, 67.569, 67.563
     - +0.056, +0.090, +0.127, +0.119
     - -0.0130
     - 73.78, 72.14 to 72.41
   * - slow_cold
     - after
     - 67.483
     - 67.464, 67.470, 67.473, 67.468
     - -0.028, -0.019, -0.014, -0.022
     - -0.0007
     - 73.78, 72.59 to 72.72
   * - fast_hot
     - before
     - 151.767
     - 151.831, 151.900, 151.972, 151.954
     - +0.042, +0.088, +0.135, +0.123
     - -0.0171
     - 27.97, 26.16 to 26.50
   * - fast_hot
     - after
     - 151.767
     - 151.710, 151.729, 151.738, 151.722
     - -0.038, -0.025, -0.019, -0.030
     - -0.0010
     - 27.97, 26.64 to 26.76

Every figure in the table comes from the extracted array with the reference and the start-up as schematics. The output resistance drops by 2 to 7 % with resistance and stays far above its 5 MOhm row.

Output resistance across the swing
----------------------------------

The datasheet's plot of output resistance against output voltage first came from a loop of 16 AC runs (0.3 to 1.05 V) added to the sink bench. Every AC run solves the operating point from scratch, and at slow_cold that needs gmin and source stepping, about 8 s a point, so each of the 40 mismatch samples took over 2 minutes instead of about 25 s (signoff run of the models configuration, stopped). The loop now runs in the model bench, which runs once at each corner without mismatch, and adds about 100 s at slow_cold (signoff sim of the model bench). The sink bench is as before.

The kit's rules measured by the project
---------------------------------------

layout/kit_rules.py measures LU.b and the spaces beside wide lines on the array's GDS by its own geometry. The kit's KLayout deck checks the wide-line spaces (M1.e, for example) as a separation between a metal layer and its own wide part with KLayout's default shielding. The wide part of a line lies exactly on the line, so where two wide lines face each other each one shields the other and no space between them is measured. A scratch KLayout run of that operation on the script's test case of two Metal1 lines 0.31 um wide and 5 um long, 0.21 um apart, found no error with shielding and two without. The script therefore measures with shielding off. A pair seen past other metal then counts as well, which can only make its figure smaller. The array's wide lines all keep their spaces either way (see the datasheet).

Transient tolerances
--------------------

Every transient bench ran with ``option method=gear reltol=1e-4`` and ngspice's default trtol of 7. That is loose for a figure of a fraction of a percent. On the top bench it put a charge error of about 0.55 % into the lane current under data, so data_shift_pct read 0.59 % at tt and lane_ua 99.44 uA against 99.99 uA at the tighter setting below. The top bench now runs at reltol = 1e-5 and trtol = 0.7, and the other transient benches keep their settings, which already converge.

A setting is kept when every figure that a row names moves by less than a tenth of its margin to the nearest limit of those rows once reltol and trtol are both made ten times tighter. The margin is taken from the looser value. collapse.victim_pct is held to its 2 % stretch row, and iq_ua, off_ua and vil_ua, whose rows apply at tt only, are held to the same limits at slow_cold. Where a figure has a value for each lane, the table gives the lane that moved most against its margin. Tenth is a tenth of the margin, in the figure's unit.

Every run was ``signoff sim signoff/jolmir.toml BENCH --corner CORNER -j 1 --out FOLDER`` on 2026-12-25 with the deck edited to the setting (reltol, trtol), one folder for each bench, setting and corner. Each run simulates the extracted jolmir_array with the schematics of jolmir_ref and jolmir_startup, which signoff labels as schematic. The top bench at slow_cold and fast_hot exits with status 1 only because ``--corner`` also holds the tt row function_typical to those corners.

========  ==============  =========  =========  ==========  ==========  =========  ==================
Bench     Figure          Corner     Setting    Value       Tighter     Tenth      Runs (UTC)
========  ==============  =========  =========  ==========  ==========  =========  ==================
top       lane_ua         tt         1e-4, 7    99.441      99.993      0.44412    17:07:07, 17:09:18
top       data_shift_pct  tt         1e-4, 7    0.59134     0.039279    0.040866   17:07:07, 17:09:18
top       lane_ua         slow_cold  1e-4, 7    67.079      67.425      1.7079     17:07:07, 17:09:18
top       data_shift_pct  slow_cold  1e-4, 7    0.57638     0.063944    0.042362   17:07:07, 17:09:18
top       lane_ua         tt         1e-5, 0.7  99.993      100.07      0.49935    17:09:18, 17:12:08
top       data_shift_pct  tt         1e-5, 0.7  0.039279    0.03532     0.096072   17:09:18, 17:12:08
top       lane_ua         slow_cold  1e-5, 0.7  67.425      67.479      1.7425     17:09:18, 17:12:08
top       data_shift_pct  slow_cold  1e-5, 0.7  0.063949    0.015791    0.093605   17:09:18, 17:12:08
startup   ramp_t90_us     tt         1e-4, 7    1.2685      1.2715      0.37315    17:08:09, 17:10:33
startup   enable_t90_us   tt         1e-4, 7    0.072346    0.072008    0.49277    17:08:09, 17:10:33
startup   lane_t90_us     tt         1e-4, 7    2.5547      2.5558      0.24453    17:08:09, 17:10:33
startup   overshoot_pct   tt         1e-4, 7    0           0           10         17:08:09, 17:10:33
startup   ramp_t90_us     slow_cold  1e-4, 7    1.3177      1.3087      0.36822    17:08:09, 17:10:33
startup   enable_t90_us   slow_cold  1e-4, 7    0.13412     0.13076     0.48659    17:08:09, 17:10:33
startup   lane_t90_us     slow_cold  1e-4, 7    3.0863      3.0781      0.19137    17:08:09, 17:10:33
startup   overshoot_pct   slow_cold  1e-4, 7    0           0           10         17:08:09, 17:10:33
ramp      slow_t90_us     tt         1e-4, 7    0           0           0.5        17:08:17, 17:10:54
ramp      slow_t90_us     slow_cold  1e-4, 7    0           0           0.5        17:08:17, 17:10:54
iq        iq_ua           tt         1e-4, 7    124.24      124.24      12.576     17:08:23, 17:11:06
iq        off_ua          tt         1e-4, 7    0.024637    0.024639    0.097536   17:08:23, 17:11:06
iq        iq_ua           slow_cold  1e-4, 7    84.387      84.388      16.561     17:08:23, 17:11:06
iq        off_ua          slow_cold  1e-4, 7    0.0038395   0.0038519   0.099616   17:08:23, 17:11:06
enable    vih_shift_pct   tt         1e-4, 7    2.933e-05   2.9354e-05  0.0099971  17:08:30, 17:11:21
enable    vil_ua          tt         1e-4, 7    0.025645    0.025648    0.097435   17:08:30, 17:11:21
enable    vih_shift_pct   slow_cold  1e-4, 7    0.00062024  0.00060892  0.009938   17:08:30, 17:11:21
enable    vil_ua          slow_cold  1e-4, 7    0.0054995   0.005521    0.09945    17:08:30, 17:11:21
collapse  victim_pct      tt         1e-4, 7    1.5818      1.5862      0.041815   17:08:38, 17:11:33
collapse  victim_pct      slow_cold  1e-4, 7    1.4135      1.3849      0.058647   17:08:38, 17:11:33
========  ==============  =========  =========  ==========  ==========  =========  ==================

The top bench fails at reltol = 1e-4 and holds at reltol = 1e-5 with trtol = 0.7. At that setting its slow_cold shift still falls from 0.064 % to 0.016 % at reltol = 1e-6, which is within a tenth of its margin.

.. list-table:: Top bench before and after
   :header-rows: 1

   * - Corner
     - data_shift_pct at 1e-4, 7
     - data_shift_pct at 1e-5, 0.7
     - lane_ua at 1e-4, 7
     - lane_ua at 1e-5, 0.7
   * - tt
     - 0.591 %
     - 0.039 %
     - 99.44 uA
     - 99.99 uA
   * - slow_cold
     - 0.576 %
     - 0.064 %
     - 67.08 uA
     - 67.43 uA
   * - fast_hot
     - 0.501 %
     - 0.054 %
     - 151.0 uA
     - 151.9 uA

Each shift is the largest of the four lanes, and the four lane currents agree to the digits given. The fast_hot runs started at 17:21:56 (1e-4, 7) and 17:20:50 (1e-5, 0.7). No run at reltol = 1e-6 was made at fast_hot.

The post scripts take a window mean as the trapezoidal integral of the written samples (window_mean in benches/post/measure.py). ngspice writes every time point that it computes, so this is the integral over the actual time points. For a check, the top, iq, enable and collapse decks were run once more at their chosen settings with a ``meas tran ... integ`` line for every averaged current and window. Divided by the window's length, it agrees with window_mean within 4e-6 of the value at both corners, which is the rounding of the six digits that integ prints. ``meas tran ... avg`` differs by up to 1.1e-5 of the value on the lane currents and by up to 1.2e-3 on the disabled currents of a few nanoamperes (off_ua, vil_ua), both well under a thousandth of their margins. The check runs started at 17:18:07 (top, 1e-5, 0.7) and 17:19:28, 17:19:35 and 17:19:43 (iq, enable and collapse, 1e-4, 7).

The time of one signoff sim run, two runs at a time on the shared eight cores, is below. Only the top bench changed, so the other benches give the same run in both columns. The top bench takes 20 to 30 s longer at each corner, and its three corners run in parallel in ``signoff run``, so the change should add about half a minute of wall time. No whole ``signoff run`` was made.

========  =========  ==============  =============
Bench     Corner     Before (s)      After (s)
========  =========  ==============  =============
top       tt         42.9            64.8
top       slow_cold  44.2            74.2
top       fast_hot   45.8            66.2
startup   tt         7.5             7.5
startup   slow_cold  7.6             7.6
ramp      tt         4.5             4.5
ramp      slow_cold  6.6             6.6
iq        tt         6.3             6.3
iq        slow_cold  7.3             7.3
enable    tt         7.1             7.1
enable    slow_cold  7.3             7.3
collapse  tt         27.4            27.4
collapse  slow_cold  28.4            28.4
========  =========  ==============  =============

A figure added to one of these decks must be checked in the same way before it relies on the deck's setting.

The bank's figures in the transient benches
  Once the bank was in the macro, the benches that print its figures were checked the same way, at the settings above. The looser runs are those of the sign-off run that ``make signoff`` finished at 18:47 UTC. The tighter runs (top at reltol = 1e-6 and trtol = 0.07, the others at 1e-5 and 0.7) were ``signoff sim signoff/jolmir.toml top startup collapse enable iq --corner CORNER --samples 0 -j 2`` on a scratch copy of the project with the decks edited, started at 18:55 UTC, on the extracted array with the reference, the start-up and the bank as schematics. Every bank figure moves by less than a tenth of its margin, so no setting changed.

  ========  ====================  =========  ==========  ==========  =========
  Bench     Figure                Corner     Value       Tighter     Tenth
  ========  ====================  =========  ==========  ==========  =========
  top       source_ua             tt         50.175      50.175      0.2325
  top       source_ua             slow_cold  33.799      33.799      0.8799
  startup   source_t90_us         tt         2.7831      2.7847      0.2217
  startup   source_t90_us         slow_cold  3.9991      3.9922      0.1001
  collapse  source_victim_pct     tt         3.6525      3.6418      0.1348
  collapse  source_victim_pct     slow_cold  3.3717      3.3678      0.1628
  enable    source_vih_shift_pct  tt         0.00079308  0.00079558  0.0099921
  enable    source_vih_shift_pct  slow_cold  0.025496    0.025546    0.0074504
  iq        iq_ua                 tt         199.47      199.47      5.053
  iq        off_ua                tt         0.034249    0.034232    0.096575
  ========  ====================  =========  ==========  ==========  =========

Supply sensitivity of the reference alone
-----------------------------------------

The ref_supply bench sweeps jolmir_ref with its start-up alone from 1.08 to 1.32 V, with IM into one MM1 unit. ``make ref-supply`` runs it at tt, slow_cold and fast_hot. Its run of 2026-12-25 gives 0.141 %, 0.187 % and 0.159 % for IM, against the threshold of 0.8 % above which the core's non-diode devices were to be cascoded (Jolmir architecture, Budgets).

Confidence in the lane sigma
----------------------------

The lane-sigma and source-sigma rows rest on 40 fixed-seed samples at slow_cold. ``make mismatch`` runs the sink and source benches with 200 samples instead, on the extracted array with the reference, the start-up and the bank as schematics::

   signoff sim signoff/jolmir.toml sink --corner slow_cold --samples 200 -j 8 --out build/mismatch/sink
   signoff sim signoff/jolmir.toml source --corner slow_cold --samples 200 -j 8 --out build/mismatch/source

doc/mismatch.py then reads the contrast of each sample. The first 40 samples have the seeds of the sign-off run and give its sigma. The bounds take their chi-square quantiles from the Wilson-Hilferty approximation, which moves them by less than 0.1 % from 20 samples on.

Before the bank, the sign-off run that finished on 2026-12-25 at 14:42 UTC gave a lane sigma of 0.753 % from 40 samples, with a one-sided 95 % upper bound of 0.93 %, close to the 1 % limit. ``make mismatch`` with ``-j 3`` (sink bench, 2026-12-25 from 17:11:46 to 17:22:37 UTC) gave 0.672 % from 200 samples, 0.612 to 0.745 % at 95 %, upper bound 0.733 %.

With the bank in the macro, the 40-sample figures come from the sign-off run of ``make signoff`` that finished on 2026-12-25 at 18:47 UTC, and the 200-sample figures from ``make mismatch MISMATCH_JOBS=8`` on eight cores, whose sink bench ran from 20:55:11 to 21:03:21 UTC and whose source bench ran from 21:03:21 to 21:17:54 UTC. The 40-sample bounds were computed by doc/mismatch.py's own function from the first 40 samples of that run, which give the sign-off sigmas to the printed digits.

.. list-table::
   :header-rows: 1
   :widths: 16 30 14 22 18

   * - Bench
     - Samples
     - Sigma
     - Two-sided 95 % interval
     - One-sided 95 % upper bound
   * - sink
     - 40, sign-off run
     - 0.619 %
     - 0.507 to 0.794 %
     - 0.762 %
   * - sink
     - 200, ``make mismatch``
     - 0.667 %
     - 0.608 to 0.740 %
     - 0.728 %
   * - source
     - 40, sign-off run
     - 0.266 %
     - 0.218 to 0.341 %
     - 0.328 %
   * - source
     - 200, ``make mismatch``
     - 0.240 %
     - 0.218 to 0.266 %
     - 0.261 %

Both intervals from 200 samples end below 0.8 %, so MO keeps its 80 um2 of gate and MOP its size. Two earlier ``make mismatch`` runs each lost one source sample at slow_cold, which the entry on the flatness sweep below explains; the sink figures of those runs were the same as above to the printed digits.

Common-mode load of the source benches
--------------------------------------

The source benches load each output with the tail of a lane's common-mode error amplifier (benches/cmload.inc), a PMOS pair with its gates at 0.1 V and its drains on an NMOS mirror. In the first cut the pair was w=10u l=0.5u and the mirror w=4u l=2u. The mirror's diode then sat at 0.49 V at tt, which left the pair 0.16 V of source-drain voltage, and at the same gate and source voltages the pair device carried 15 % more with its drain at 0.1 V, so it was out of saturation. SRC also sat at only 0.56 V of headroom. The mirror is now w=20u l=1u, whose diode sits at 0.24 to 0.35 V, and the pair keeps 0.24 to 0.33 V of source-drain voltage at the three corners and the seven crossings. The pair is now w=80u in 10 um fingers, in weak inversion, with its n-well at VDD. SRC sits at 0.61 V of headroom at tt with 50 uA and moves by 60 mV between 25 and 100 uA. These figures come from scratch runs of the load alone on the models, with an ideal current source from VDD in place of the bank.

The PMOS sourcing bank
----------------------

The bank was designed in scratch runs of single devices and of the source's regulating stage with ideal bias currents, then in the whole macro with ``signoff sim``. The failures below came up on the way, in that order.

MOP's knee follows VDD - XP
  The source_headroom row asks VDD - XP to clear the source-drain voltage at which MOP carries 1 % less than at its operating point by 50 mV. The sg13_lv_pmos current keeps rising with its drain voltage well past saturation, so that knee follows the operating point. With MOP at w=160u l=2u and VDD - XP = 0.2 V, the knee sat at 161 to 186 mV over the corners and the crossings, a margin of 14 to 40 mV (scratch DC sweeps of MOP alone at the corner's own current). The margin reaches 50 mV only from about 0.28 V of VDD - XP at hot, with MOP at w=240u l=2u, so the stage holds VDD - XP near 0.27 V instead of the 0.15 V first planned. MCP then has 60 to 80 mV at 0.35 V of headroom and runs in triode there, and the loop still holds XP, so the current stays within 0.05 % down to 0.35 V of headroom (source bench at every corner).

NMOS follower ahead of a PMOS amplifier
  The planned stage, an NMOS follower MLSN from XP into a PMOS common-source MAP, sets VDD - XP = VSG(MAP) - VGS(MLSN). That difference does not track between NMOS and PMOS. With MAP at w=2u l=0.5u and MLSN at w=10u l=1u, it read 126 mV at sf, -40 C and 280 mV at fs, 105 C, 1.08 V (scratch runs of the stage alone at each crossing with its own bias current), far wider than the window that the knee above and MCP at 0.35 V of headroom leave.

PMOS level shift
  A PMOS diode from XP ahead of MAP makes both terms PMOS, and the sf and fs crossings then agree within 5 mV. The two devices run at different inversion levels, though, so VDD - XP rose from 130 to 150 mV at -40 C to 240 to 280 mV at 105 C (same scratch runs). A PMOS threshold step from channel length is only about 60 mV in this kit, which is too small to set the level at equal inversion.

NMOS pair with a threshold step
  The stage that was kept compares XP with VDD in an NMOS pair. MLSN is a long device (l=2u, low threshold) with its gate at XP, the MAN stack is sixteen of the shortest gates (l=0.13u, high threshold) in series with its gates at ENR, which is VDD while enabled, and both share the tail node YP. The loop holds VDD - XP at the threshold step between the two channel lengths, about 0.28 V, and both sides carry the same body effect at one source voltage. MAN's current is folded through a PMOS mirror onto GP, so that GP can fall to 0.3 V at slow_cold. VDD - XP reads 250 mV at ff, -40 C to 310 mV at ss, 105 C, and 271 to 276 mV at the three sign-off corners (scratch runs of the stage, and the source bench at tt, slow_cold and fast_hot).

Disabled current through the bank
  With MAN's gates at VDD, the first cut drew 0.41 uA from VDD with EN low at tt, through MPD and the MAN stack into the tails, and 16 uA at fast_hot (iq bench, signoff sim). The long NB units have a threshold near zero when fast and hot and conduct at VGS = 0. MAN's gates now sit at ENR, and every stage and the IP branch have a switch with the shortest channel, gated by ENR. An attempt to hold XP at VSS while disabled drew 24 uA at tt instead, because MPM2's n-well is tied to XPM and its drain junction from IP, near VDD, then conducts forward. The disabled current is 0.045 uA at tt with the switches (iq bench, signoff sim). Every clamp of the bank is therefore a PMOS to VDD gated by ENR, and the bank's cells have no ENB port, unlike the plan.

One source pulled to VDD moving the others
  A source pulled to 20 mV under VDD lifts XP by about 0.25 V, and MOP's gate charge lands on VGP, which every source shares. With 12 pF on VGP the other sources moved by 9.0 % at tt (collapse bench, signoff sim). 24 pF gave 6.0 % at tt, 5.7 % at slow_cold and 6.4 % at fast_hot, and 36 pF 4.4 % at tt (scratch copies of the project, collapse bench). A smaller RF does not help, because the peak comes from charge sharing within the 10 ns edge. VGP now carries 48 pF, which gives 3.2 % at slow_cold and 4.0 % at fast_hot in the scratch copies.

VGP's start-up with 48 pF
  IP alone slews VGP from VDD, and with 48 pF the sources reached 90 % only 6.0 us after the supply ramp at slow_cold, and 4.8 us with 24 pF (scratch copies, startup bench). The settling tail came from RF and the master's diode, about 17 kOhm against 65 pF at slow_cold. RF became about 2.5 kOhm (1 kOhm since, see "Sources still settling 6 us after the ramp"), and a boost in the master (MPB, driven from BS) pulls VGP down until MPS, a copy of MOP at VGP, outruns the boost's sink. In this first form the sink was one NB unit and MPS a twelfth of MOP, so the boost stopped near 75 % of the final current. The next note explains why the sink became a stack of four NB units, which moved that point to about 40 %. The sources then reach 90 % within 3.7 us at slow_cold, and the master's loop keeps 84 deg of margin (scratch copy, startup and loop benches).

Source current moving with the supply at fast_hot
  The first sign-off run with the bank (``signoff run signoff/jolmir.toml``, 2026-12-25 at 17:38 UTC) gave a source supply change of 2.55 % at fast_hot against 2 %. Scratch DC sweeps of the macro at fast_hot found two causes. The IP branch's plain cascode let DP move by 6.5 mV over the supply, and with the NMOS output conductance of about 2 /V when fast and hot IP moved by 1.45 %. The boost's single NB unit, whose current rises steeply with its drain voltage at fast_hot, matched MPS with BS near 0.6 V, so MPB stayed half on and drew 0.34 uA from VGP at 1.32 V, which the master's diode had to supply beside IP. MNAP now regulates the IP cascode at MN1's current density, which holds DP within 5 mV of NB at every corner (MNAP at w=6u put it 20 mV high and at w=10u up to 14 mV low, because IP follows DP by several percent per 10 mV). MNS is a stack of four NB units, so BS sits within 40 mV of VDD and the boost now turns off near 40 % of the final current. The source supply change is 0.29 % at fast_hot, and the sources reach 90 % within 4.0 us at slow_cold (sign-off run finished at 18:47 UTC).

Slips while adding the operating-point bench
  The first dcop deck gave one source both a DC value and a PWL for its ramp. With that, the transient fallback inside the EN-high operating point took the PWL's value at time zero and returned the macro unpowered, 3 nA a lane (signoff sim of the dcop bench at slow_cold on 2026-12-26, before the reference was mended). The deck now adds the PWLs with alter just before the transient. Its first ramp still held the lanes at 0.6 V and the sources at 0.6 V below a supply that started at 0 V, and at slow_cold that time-zero operating point came only from the transient op. The output sources now ramp with the supply, so every source starts at 0 V. The first clean-clone CI run with the dcop rows (2026-12-26, started 02:10 UTC) stopped the source noise row with an error, because its out_of_reach list held the attempts' text while signoff reads each entry as the path of a record. The three records are now files in doc/attempts. The deck's comment on its tolerances first claimed that reltol from 1e-4 to 1e-6 moves the agreement figure by under 1e-5 %, while the tolerance runs had moved it by 5e-5 % at tt (0.01451 % against 0.01456 %), so the comment now says under 1e-4 %.

Sources still settling 6 us after the ramp
  The dcop bench compares every output's current 6 us after a 1 us supply ramp with the operating point's. Once the operating point converged without help, the lanes agreed within 0.02 % at every corner, but the sources read 0.310 % short at slow_cold, 0.017 % at tt and 0.0003 % at fast_hot, against the bench's 0.1 % row. The sources approached their current with a time constant of about 0.58 us at slow_cold, set by VGP's 48 pF behind RF and the master's diode after the boost had turned off near 40 % of the current. Each attempt changed the PMOS master in a scratch copy of the project and ran signoff sim of the dcop and startup benches at slow_cold and fast_hot on 2026-12-26:

  1. Boost stack of two NB units instead of four: 0.211 %. The boost turns off near three quarters of the current.
  2. RF at 1.5 kOhm (l=3u): 0.133 %.
  3. RF at 1 kOhm (l=2u): 0.079 %.
  4. RF at 1 kOhm and the stack of two: 0.052 %, kept.

  With the change the sources reach 90 % 2.5 to 3.6 us after the ramp at slow_cold against 2.9 to 4.0 us, no output overshoots, the PMOS master keeps 83.7 to 92.3 deg of margin, and the source supply change stays at 0.29 % at fast_hot (signoff sim of the startup, loop and supply benches at the three corners). RF filters less of the master's noise, so source 1's noise at 1 MHz rose from 9.3 to 10.8 pA/rtHz at tt and from 12.6 to 14.7 pA/rtHz at fast_hot, within the 30 pA/rtHz row, and its supply coupling at 1 MHz from 5.4 to 6.5 uA/V at tt, within 10 uA/V. The integrated noise of source 1 moved by under 0.001 %. The quiescent current at tt rose by 1 uA, the boost's stack carrying about twice its former current.

MCP out of saturation at 0.35 V of headroom
  The plan asked for MCP to be saturated at 0.35 V of headroom at 1.08 V. With VDD - XP at 0.28 to 0.29 V at hot and 1.08 V, MCP has only 65 mV (ss, 105 C) to 82 mV (fs, 105 C) there, and the source's output resistance at 0.35 V of headroom falls to 0.6 MOhm at ss, 105 C, 1.2 MOhm at fast_hot and 3.0 MOhm at tt, against 82 to 300 MOhm at 0.6 V (slope of the source bench's DC sweep in scratch runs of a review). The loop still holds XP, so the current stays within 0.085 % over 0.35 to 1.0 V of headroom everywhere, and no row is missed. Saturating MCP there needs VDD - XP near 0.2 V, which the knee row allows only with a MOP whose knee sits lower, a longer or weaker-inversion device of more gate area, which in turn needs more decoupling on VGP for the collapse of one source. The requirement stays open in the pending list.

Operating point lost in mismatch samples
  The same 17:38 run lost the operating point in 5 of the 40 slow_cold samples of the sink bench and in 5 of the source bench (gmin stepping, source stepping and the transient fallback all failed), the loop bench did not finish at slow_cold, and the model bench failed there. Every failing sample converged with rshunt = 1e11 instead of 1e12 (scratch reruns of the ten failing decks), so every DC and AC bench now sets 1e11, 10 pA/V on every node. Against the output resistances of 28 to 300 MOhm this shunt is at most 0.3 %.

Flatness sweep without an operating point at its first step
  ``make mismatch`` on 2026-12-25 (source bench, 200 samples at slow_cold, started at 20:01:20 UTC) lost slow_cold sample 168: the operating point at 0.6 V of headroom and the knee sweep converged, but the flatness sweep, which started at 0.3 V of headroom, found no operating point at its first step (gmin stepping, source stepping and the transient fallback all failed, "trouble with node enb"), so source_sigma and source_mismatch_flatness gave no value. ngspice solves the first step of every DC sweep from a cold start, as it does an operating point. The same deck swept down from 1.05 V converged (scratch rerun of the failing deck), so the bench was changed to sweep from 1.05 V down. The next ``make mismatch`` (source bench started at 20:31:42 UTC) then lost sample 70 at 1.05 V, the first step of the new sweep, so the end at which a sweep starts only moves the failure to another sample. The bench now runs the flatness sweep in two parts, from 0.6 V down to 0.3 V and from 0.6 V up to 1.05 V, so each starts at the headroom whose operating point the deck has just solved, and the post script joins them after checking that both start from the same currents. Samples 168 and 70 both give every figure with that deck (scratch reruns), and their two sweeps agree at 0.6 V. The known-answer deck of the post script sweeps the same way, and its tests catch a sweep that starts elsewhere, two sweeps read the wrong way round and two sweeps that start from different currents. With it, ``make mismatch`` (source bench from 21:03:21 to 21:17:54 UTC) gave all 200 samples. The nominal slow_cold flatness read 0.00936 % against 0.00972 % with the single sweep, a change of 0.4 nA at 34 uA that lies within the DC solution's tolerance. The sink bench still sweeps from 0.3 V up; it has given every sample of the 200-sample runs and of every sign-off run, and a sample that lost its operating point there would show as an unmeasured row, not as a pass.

Noise, supply coupling and output capacitance
---------------------------------------------

The noise bench runs ngspice's .noise on lane 1's and source 1's currents, each turned into a voltage by a unity current-controlled source on its 0 V ammeter, with the Sparse solver because KLU gives wrong noise results. A second run of one point at 1 MHz with the summary switched on gives every generator's density, and the post script adds them up per device and checks that they make up the output. Poly resistors had to be shown to make noise first, because RF's share would vanish with a silent model. The rppd bench biases an rppd of RF's size at 0.25 V and compares its noise at 100 MHz with 4kT/R at the circuit's temperature, with R taken from the operating point. The ratio is 1.0001 at tt and at fast_hot (signoff sim of the rppd bench, 2026-12-25), so the kit's r3_cmc model makes thermal noise.

The first runs (signoff sim of the noise, coupling and cout benches at the three corners, 2026-12-25 from 22:01 UTC, extracted array) met every binding row of the lanes and missed one of the sources:

- Lane 1's noise density is 16.6 pA/√Hz at 1 MHz at tt, 12.2 at slow_cold and 21.8 at fast_hot. At 1 MHz at tt the reference's MP2 (34 %), R1 (18 %), MN1 (8 %) and MP1 (7 %) and the master's RF (10 %) dominate, because the pole of RF and the 24 pF on VGN sits near 0.66 MHz.
- Integrated from 1 kHz to 1 GHz, lane 1 carries 0.163 % of its current at tt and 0.203 % at slow_cold. 90 % of that lies above 100 MHz, where the sink's own MO and MC fingers make it (each of MO's eight fingers 3.5 % at 300 MHz, in a scratch run of one point).
- Source 1 carries 0.310 % of its current at tt and 0.386 % at slow_cold against the 0.3 % row. It has the same floor above 100 MHz as a lane but half the current. At 300 MHz MCP makes 62 % of it and MOP 37 % (scratch run of one point at slow_cold).

Noise of the sources
  At low frequencies the regulating loop keeps MCP's channel noise off SRC, but at hundreds of megahertz the noise flows through XP's capacitance, so SRC carries the full channel noise of MCP. MCP is wide and in weak inversion (w=80u l=1u), so its transconductance, and with it that noise, is as high as the current allows. These attempts changed MCP and the PMOS master's replica MPM2, kept as a quarter of MCP, in scratch copies of the project. Each was run with signoff sim of the noise and source benches at slow_cold on 2026-12-25 between 22:07 and 22:14 UTC, nine runs in all:

  1. w=20u l=1u: 0.330 %. GP sits at 207 mV and the output resistance at 158 MOhm.
  2. w=20u l=2u, in 10 um and in 5 um fingers: 0.310 % and 0.311 %. GP sits at 144 mV.
  3. w=16u l=2u: 0.297 %, which meets the row, with GP at 116 mV and the flatness at 0.25 %. At the crossing ff_hot_low (1.08 V, 105 C, 76 uA) the stronger-inversion MCP leaves GP no headroom. There the source's output resistance falls to 0.36 MOhm, its flatness to 7.66 % and its XP margin to 23 mV (signoff sim of the source bench with the crossings configuration), against 5 MOhm, 2 % and 50 mV.
  4. w=12u and w=10u at l=2u: 0.279 % and 0.263 %. At slow_cold alone GP already falls to 77 mV and 44 mV, and with w=10u the output resistance falls to 12.9 MOhm, under the 20 MOhm stretch row. Both are weaker than attempt 3 at ff_hot_low, where they were not run.
  5. Shorter channels that keep MCP's gate capacitance off XP (w=40u l=0.5u, w=20u l=0.5u, w=40u l=0.3u): 0.402 %, 0.378 % and 0.440 %. The short channels add more noise of their own than the smaller capacitance takes away.

  The row's noise scales with the cascode's transconductance over the current. The lowest current (slow_cold) and the least headroom for GP (hot, at the highest current) fall at opposite corners, so an MCP that meets the row at one corner fails the source rows at the other. MOP cannot take the noise instead, because a MOP of less transconductance moves its knee towards XP, and the knee's margin is 55 mV at worst. The design keeps MCP at w=80u l=1u, and source_noise_total stays in the pending list with its figures. The stretch rows of both outputs are also missed, lane 1's because of the sink's own devices and the reference, and no attempt was made on them.

Slips while adding the noise benches
  The first noise deck chose its plots by name after each analysis. A noise run over a band makes two plots, spectra and totals, but a run of one point makes only the spectra, so the deck asked for noise7, which did not exist, and stopped (signoff sim of the noise bench at tt, 2026-12-25 at 22:02 UTC). The deck now names only the two band runs' spectra (noise1 and noise3) and writes the one-point runs from the current plot. The first cout post script computed one output's figures before it had read the other file, so a missing cout_source.txt was reported as a sweep error in cout_lane.txt. Its damaged-input test caught this, and the script now reads both files first. ``make signoff`` of 2026-12-25, finished at 22:31 UTC, stopped the rppd row with an error, because its deck never uses {vdd} and the row gave no reason. The row now says that the resistor alone is the circuit, with no supply. The noise post script first found each device by comparing every name with every other, which took 10 s on the 7513 names of the macro's summary. It now collects the names' stems in a set and gives the same figures in 0.2 s.

The supply coupling peaks near 1 MHz, at 8.4 uA/V for the lanes at tt and 8.9 uA/V at fast_hot, close to the pole of RF and the 24 pF on VGN. The source outputs in the coupling bench are held from ground, as a common-mode amplifier's tail is. The output capacitance at 1 GHz is 78 to 80 fF for OUT1 and 47 fF for SRC1.

Drawing the bias and the bank
-----------------------------

layout/jolmir_bias.py draws the reference with its start-up and layout/jolmir_bank.py the PMOS bank, each from the kit's PCells in the style of the array. Both pass the kit's DRC and LVS, and their own configurations (signoff/jolmir_bias.toml and signoff/jolmir_bank.toml) run a bench on the extracted cell. Drawing them changed the circuit in six places, each found by a run named below.

One finger width in the reference's common centroid
  MNB was drawn in eight fingers of 12 um, while MN1, MN2 and MNP had 15 um fingers, and the common centroid needs one finger. MN1 and MNP now have ten and MN2 forty fingers of 12 um, with the same total widths. The lane current at tt rose from 100.03 to 100.41 uA (signoff sim of the dcop bench, schematic, 2026-12-26 at 03:19 UTC). The first sign-off run with the drawn cells (started 04:19 UTC) then gave a source supply change of 1.15 % at fast_hot, against 0.29 % before. The narrower fingers had moved DP, which MNAP holds near NB, and at fast_hot IP follows DP by several percent per 10 mV. MNAP's width was swept in scratch copies of the project (signoff sim of the supply bench at fast_hot, schematic): 8 um gave 1.15 %, 7 um 0.43 %, 6 um 0.255 %, 5.5 um 0.232 % and 5 um 0.219 %. MNAP is now 6 um. The source current at tt is then 50.85 uA instead of 50.11 uA (source bench, schematic), and the supply change 0.18 % at tt and 0.22 % at slow_cold.

R1 in two segments
  R1 (w=1u l=13.35u) is drawn as two rppd segments in series between two dummies, beside MNSW. Each segment adds two contact heads of 35 Ohm (rz = 35e-6/w in the kit's rppd model), so each body is 6.54 um instead of 6.675 um. Against the single 13.35 um device the pair reads 1.0017 at -40 C, 1.0002 at 27 C and 0.9984 at 105 C (scratch ngspice run at 10 uA, res_typ). The first drawing failed LVS, because signoff merges series resistors and compares their summed length within 1 %: 13.08 um against 13.35 um. Bodies of 6.61 um passed LVS but read 1.0105 of R1 and gave 24.81 uA of reference current at tt instead of 25.10 uA. The schematic therefore carries R1 as the two drawn segments (XR1A and XR1B). The bias bench reads 25.097 uA at tt on the schematic and on the extracted bias alike (signoff sim of the bias bench, 2026-12-26). The planted fault tests/faults/r1_segment_shorted.patch straps one segment's heads together, and LVS finds 6.54 um against 13.08 um.

Wire resistance of the bias
  The sign-off extracts capacitance only, so the bias bench was also run on an extraction with wire resistance, from a copy of signoff/jolmir_bias.toml with ``parasitics = "rc"`` under [library], against the same bench on the capacitance-only extraction. The first drawing read 0.43 % less reference current with resistance, about 12 Ohm in series with R1 on NR and NS, because Magic's rules charge about 9 Ohm for each via. Each attempt below changed layout/jolmir_bias.py and ran both extractions at tt (the capacitance-only figure was 25.097 uA in every attempt, and the shifts were read from operating points of the same netlists).

  .. list-table::
     :header-rows: 1
     :widths: 60 20 20

     * - Change
       - IM shift
       - IP shift
     * - First drawing
       - -0.427 %
       - -0.407 %
     * - Via grids at R1's heads and MNSW's strips, Metal3 and Metal4 straps over both NR tracks
       - -0.179 %
       - -0.159 %
     * - NS plate over MNSW's drains, an 8 um NR column with via grids
       - -0.101 %
       - -0.080 %
     * - Full via columns on MNSW's sources and drains, a Metal3 star over their bar
       - -0.069 %
       - -0.049 %
     * - NB moved below R1, Via1 and Via2 grids over R1's heads
       - -0.044 %
       - -0.023 %
     * - Three vias on each MN2 source, NR carried over the west dummy
       - -0.028 %
       - -0.008 %
     * - VDD strapped on Metal3 and Metal4 over the PMOS row
       - -0.031 %
       - -0.010 %
     * - The separate VSS strap 9.6 um wide on Metal4 with a via grid
       - -0.020 %
       - -0.019 %

  The last layout moves IM by +0.015 % at slow_cold and -0.047 % at fast_hot, and IP by +0.017 % and -0.061 %. What remains lies mostly in R1's four contact heads, where Magic extracts about 5.1 Ohm a head while the model's head resistance falls from 4.5 Ohm at 27 C to 4.2 Ohm at 105 C. The last attempt cut MNB's current error from 0.59 % to 0.05 % by joining its strap through a via grid, and was kept although the attempt before it gave smaller output shifts at fast_hot.

Wire resistance of the bank
  The bank bench on the first drawing with wire resistance read every source 0.18 % low, with 7.2 mV of VDD drop from one via stack at the VDD pin, and RF tapped on MPM2's drain bus put 0.11 mV between VGP and the MPM1 gates. The core's VDD now comes in on Metal5 and TopMetal1 at the master only, and RF branches off above the point where IP turns down to MPM2. The sources then move by -0.006 % at tt and -0.019 % at fast_hot (signoff sim of the bank bench with both extractions). The drop from the pin to the output devices' sources is 0.21 mV, and the master and the sources differ by under 3 uV in VSG.

Wire resistance of the bias and the bank in the macro
  Each cell was then run once in the whole macro with wire resistance, from copies of signoff/jolmir.toml in which only that cell's [[cell]] entry has ``parasitics = "rc"``, kept under build/rc/::

     signoff sim build/rc/jolmir_rc_bias.toml dcop sink source --corner tt,slow_cold,fast_hot -j 3
     signoff sim build/rc/jolmir_rc_bank.toml dcop sink source --corner tt,slow_cold,fast_hot -j 3

  The capacitance-only figures come from signoff sim of the dcop bench on signoff/jolmir.toml at 04:47 UTC, the runs with resistance from 05:13 to 05:22 UTC on 2026-12-26, all on the final design. No lane or source moved by more than 0.04 %.

  .. list-table:: Currents at the operating point (dcop bench), capacitance only and with wire resistance in one cell
     :header-rows: 1
     :widths: 12 14 16 16 14 16 16

     * - Corner
       - Lane, C only (uA)
       - Lane, bias RC
       - Lane, bank RC
       - Source, C only (uA)
       - Source, bias RC
       - Source, bank RC
     * - tt
       - 100.39
       - 100.37 (-0.02 %)
       - 100.39 (0 %)
       - 50.855
       - 50.847 (-0.016 %)
       - 50.851 (-0.008 %)
     * - slow_cold
       - 68.088
       - 68.099 (+0.016 %)
       - 68.088 (0 %)
       - 34.484
       - 34.490 (+0.017 %)
       - 34.482 (-0.006 %)
     * - fast_hot
       - 150.50
       - 150.44 (-0.04 %)
       - 150.50 (0 %)
       - 77.847
       - 77.832 (-0.019 %)
       - 77.840 (-0.009 %)

  The sink and source benches agree with these where they finished. Two of their runs with resistance, the sink bench with the bias resistive and the source bench with the bank resistive, both at slow_cold, did not finish within the bench's three minutes while another sign-off run shared the machine, and were not repeated. The capacitance-only sink and source benches were rerun at 05:23 UTC for the comparison. The sinks' output resistance moved by under 0.1 % with resistance in either cell. The sources' moved by under 0.1 % with the bias resistive, and with the bank resistive by -1.0 % at tt (188.8 against 190.7 MOhm) and -2.9 % at fast_hot (96.3 against 99.2 MOhm), far above the 5 MOhm row. The worst VDD - XP margin fell from 58.8 to 58.2 mV at fast_hot, against 50 mV.

Operating point with the bias and the bank drawn
  With both cells drawn the dcop bench lost the EN-high operating point at slow_cold again: gmin stepping, source stepping and the transient op all failed (signoff sim, 2026-12-26 at 03:56 UTC). With either cell drawn and the other a schematic it converged by dynamic gmin stepping. A scratch sweep of a conductance from every node to ground (10^-2 to 10^-14 S in steps of 0.01 decade), as in "Operating point without help", showed the reference turning on smoothly until 10^-5.97 S, where NG jumped from 0.32 to 0.71 V, N2 from 0.06 to 0.35 V and the start-up's decision node flipped, and the IP branch turning on by a second jump near 10^-6.09 S. The same sweep with the reference as a schematic showed the same jumps, so the drawn cells had only moved a fold that gmin stepping had crossed by chance. MPA and MNA are now eight copies of their fingers (4.8 uA), twice as many as before. The dcop bench then converged by dynamic gmin stepping at the three corners and in 40 slow_cold samples with EN high and with EN low (signoff sim, 04:10 and 04:13 UTC). The reference's loop kept 64.8 to 67.4 deg with the same 0.2 pF on NG (loop bench at the three corners, 04:10 UTC), against 75.9 deg at tt on the extracted bias before the change, and it keeps 62.6 to 65.2 deg in the final design with 9 pF on PB and MNAP at 6 um (clean-clone CI run of commit 46d7ea2). The bank's bench with only the bias and a bare NMOS diode on IM still found no operating point at slow_cold, so that bench runs the bank in the whole macro, as the source bench does.

Supply coupling of the drawn cells
  The first sign-off run with the drawn cells gave 11.4 uA/V for every lane and 16.6 uA/V for source 1 at 1 MHz at fast_hot, against 10 uA/V. The source figure came mostly from MNAP's width (above). The lane figure came from capacitance. At 1 MHz the reference current moved by 6.12 uA per volt of VDD on the extracted cells and by 4.24 uA/V on the schematics. Removing the wiring capacitors of the bias from the extracted netlist gave 5.10 uA/V, and those of the bank 5.61 uA/V (scratch AC runs of the coupling bench's deck at fast_hot), because NB and PB lose the supply at lower frequencies with more capacitance on them. A capacitor from PB to VDD holds PB to the supply. In the same scratch deck 1 pF gave 11.1 uA/V for the lanes, 3 pF 10.5, 6 pF 9.4, 8 pF 8.8 and 10 pF 8.1. The reference now carries 9 pF from PB to VDD (three 3 pF units over its PMOS row). Every lane then moves by 9.16 uA/V and source 1 by 9.30 uA/V at fast_hot, and by 7.79 and 7.51 uA/V at tt (signoff sim of the coupling bench, 04:47 UTC). The capacitor lengthened the reference's start-up after the ramp from 1.44 to 1.99 us at fast_hot (bias bench).

Disabled and unpowered operating points at the benches' tolerance
  The same first run noted that the enable and startup benches at slow_cold began from the transient op. Their first operating point is the disabled macro (enable) and the unpowered macro with the lanes powered (startup). With ngspice's default tolerances both converge by dynamic gmin stepping, but the benches set reltol=1e-4 for their transients, and at that tolerance gmin and source stepping failed (scratch operating points of the two decks). The drawn bank was the cause: with the bias drawn and the bank a schematic the disabled operating point converged, and with the bias a schematic and the bank drawn it did not. Two operating points with 10 pS and with 0.1 pS from every node to ground showed the least defined nodes. Next to the reference's P1 and O1, which sit between two off PMOS, they were each stage's DA, where MPD's diode settles on leakage alone. A PMOS of the clamps' size now holds DA at VDD while disabled in every source and in the PMOS master. With it the enable bench converged by dynamic gmin stepping at every corner (signoff sim at 04:47 UTC), while clamps on P1 and O1 alone had not helped. The unpowered macro of the startup bench still needed the transient op, because no clamp works without a supply, and its least defined nodes were the sinks' amplifier stacks. The bench now ramps its lanes' and common-mode loads' supplies with the macro's, as the slow-ramp bench does, so every source starts at 0 V and the operating point at time zero is found by Newton's method. Its figures moved by under 0.001 us (signoff sim of the startup bench at the three corners).

Slips while drawing the bias and the bank
  The first sign-off run with the three drawn cells (started 04:19 UTC) caught only one of the three planted faults of the models configuration. The start-up and stage faults patched only cells/jolmir_startup.spice and cells/jolmir_source.spice, while the run simulated the extracted bias and bank, so the faulty schematics changed nothing that a row measured. Both patches now change the layout script as well, and their copies are rebuilt with ``make layout``. In their scratch copies the startup bench then gave 1000 us at tt and slow_cold, and the source bench 0.32 to 0.88 MOhm. The first clean-clone CI run afterwards (commit 63b9339, 2026-12-26 from 05:37 UTC) failed the faults check with an error, because two fault copies ran ``make layout`` at once and the kit's PCell library, which writes and removes one file of its own in /tmp while it loads, broke in one of them. layout/pcells.py now holds a lock in the temporary folder while a layout script runs, and six layout builds started at once in scratch copies all finished.

Bench time-outs on a slower host
  The clean-clone CI run of commit 7800b1b (2026-12-26 from 07:27 UTC) failed: the top bench at slow_cold had not finished within its 10 minutes, so function, data_hold and source_function had no figure there. The host had eight Xeon cores at 2.0 GHz. On it the clean-clone CI run of commit 5ec6ab3, one commit earlier and with the same GDS files, printed ``ci: finished in 2171 s``, where the run of commit 46d7ea2 on the earlier host had printed 854 s. In that run the top bench took 586 s at slow_cold against 600 s, collapse 293 s against 300 s, model 308 s against 480 s and loop 209 s against 300 s (these two in the failed run). Those time-outs had been set on a host about 2.5 times faster. They are now about twice the longest run on this host: top 20 minutes, collapse and loop 10, model 12. The benches, their tolerances and their rows did not change. ``option klu`` in a scratch copy of the top bench did not help: 452 s against 464 s at tt, both run at once (signoff sim, 2026-12-26 from 08:07 to 08:14 UTC). On this host the CI run stays above its 30-minute aim.

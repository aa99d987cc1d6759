Design review
=============

The architecture (Jolmir architecture) was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it and reported only faults that they could show. The table keeps each failing case, its severity, the fix or the reason for none, and the test or run that covers it now. The first twelve cases come from that review. The next two come from a second reading of the architecture and of the Jolmir specification. Cases 15 to 18 come from the review of the design changes that the first cut made (see the design notes). Cases 19 to 25 come from the review of the landed first cut, run at the corners and at seven crossings through the macro's ports, and from a reading of the drawn array's plan against the cells. Cases 26 to 29 come from the review of the drawn array and the model, which reran the top bench with tighter tolerances. Cases 30 to 34 come from a reading of the PMOS sourcing bank's plan against the landed cells, case 35 from the bank's design, which replaced the planned regulating stage (see the design notes), and cases 36 and 37 from a review of the built bank by a reviewer who had no part in it, with scratch runs at the corners and crossings. Cases 38 to 43 come from a review of the landed bank and of the plan to draw the reference and the bank, which reran the sink bench without its convergence shunt and solved parts of the macro's operating point at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A PMOS pull-up on PB gated by ENB is on while the macro is enabled, so every lane reads 0 uA. An NMOS pull-up only lifts PB to VDD - VTN, so the PMOS sources push current into the clamped nodes while disabled.
     - blocker
     - EN drives a PMOS clamp from VDD to PB inside jolmir_ref. ENB drives the NMOS clamps on NB, VGN and every G.
     - top.lane_ua, startup.enable_t90_us, iq.off_ua (row disabled_current)
   * - 2
     - The quiescent bench took the current of the source that also feeds the lanes' loads, about 510 uA against a 250 uA limit.
     - major
     - The lanes have their own supply source. iq_ua is the current of the macro's own VDD pin.
     - iq.iq_ua at tt (124 uA)
   * - 3
     - Sweeping an output with the lane still on it measures sink minus lane current, and a real pair's tail cannot reach 1.0 V at 1.08 V.
     - major
     - The sink and supply benches drive each output from its own source with no lane. The lanes load the top, loop, startup, iq and gm benches.
     - sink.flat_pct, sink.rout_mohm
   * - 4
     - A plain beta multiplier puts the whole supply step across its non-diode devices and moves the lane current by 3 to 7 %.
     - blocker
     - The IM branch is cascoded and the K side of the core has a regulated cascode. The PB units get a triode-referenced cascode bias.
     - supply.change_pct at every corner, ref_supply bench on jolmir_ref alone (make ref-supply)
   * - 5
     - With MO at W/L = 100 and X = 0.15 V, MO sits at its knee at fast_hot, so the output resistance and the X sensitivity suffer.
     - blocker
     - The architecture's fix (W/L near 400) does not fit this kit, see the design notes. MO is W/L = 20 at L = 2 um, X follows MO's knee from 0.17 V at slow_cold to 0.31 V at fast_hot.
     - sink bench printing X and rout_mohm at every corner
   * - 6
     - With MLS's n-well at VDD, its body effect lowers X by about 21 mV over the supply range.
     - major
     - MLS sits in its own n-well tied to its source Y.
     - supply bench printing X at both supply ends (1 mV apart at tt)
   * - 7
     - Setting the master's X with two NMOS devices and the sinks' X with an NMOS against a PMOS puts the lanes about 1.5 % off the 1 : 4 ratio at sf and fs.
     - major
     - The master's cascode gate is driven by an exact replica of the sinks' regulating stage.
     - sink bench printing master and sink X, function_typical
   * - 8
     - Start-up times taken to 90 % of a run's own final current pass a reference that never starts.
     - major
     - A run whose final reference current is below 5 uA prints 1000 us. The planted fault no_startup_injector must fail startup_ramp.
     - the faults check, tests of the post scripts on a stuck reference
   * - 9
     - The strong-inversion current law puts the lane current outside 50 to 200 uA at the corners.
     - major
     - The core runs near an inversion coefficient of 0.3. The lanes draw 67 uA at slow_cold and 151 uA at fast_hot.
     - top.lane_ua at every corner
   * - 10
     - The passive crossing of the architecture lands near nominal current, while the current extremes are at ss, 105 C, bcs and ff, -40 C, wcs.
     - minor
     - Those two crossings replace it, both at 1.08 V.
     - sink.sink_ua and sink.flat_pct at ss_hot_low and ff_cold_low in the crossings report (make crossings)
   * - 11
     - MO sized with the gm/ID of tt gives 0.9 % lane sigma at slow_cold, and VGN carries about 18 pF.
     - minor
     - The lane sigma is now set mostly by MO (80 um2) and the MA stack (14 um2). VGN is fed through a 10 kOhm filter, and the lanes' start-up is measured.
     - lane_sigma (0.545 % at slow_cold), startup.lane_t90_us
   * - 12
     - The CI time left out the extracted configuration and the faults, and a DC sweep loses rout in reltol.
     - major
     - rout comes from an .ac at 1 Hz, flatness from 10 mV steps, every bench sets minutes, and the only fault aims at the start-up bench.
     - the wall time of .ci/run, read from its last line
   * - 13
     - The loop bench measured only the four sinks, while the master's replica amplifier closes a fifth loop whose margin can be lower and whose ringing reaches all lanes through VGN.
     - major
     - The loop bench probes the master's loop too and prints its margin under pm_deg with the sinks'. The master's loop sees a 10 kOhm filter instead of the gate line, so its own 1 pF sets its pole.
     - loop_phase_margin, master_phase_margin (86.6 deg at tt, extracted array)
   * - 14
     - One lane can sit well off 100 uA while a mean of four lanes passes every row.
     - major
     - Every figure that concerns a lane is printed once for each lane, so the sign-off judges every lane against the row. The model bench, not built yet, is to print error_pct the same way (signoff/pending).
     - function_typical, function, rout, flatness, supply_change, loop_phase_margin
   * - 15
     - X follows VTN - VTP. A scratch run at sf, 105 C, bcs, 1.08 V puts X at 0.357 V, above the bottom of the output range, so G reaches VDD - 0.133 V at 0.35 V out and the current drops 1.12 %. At fs, -40 C, 1.08 V X is 0.123 V, below MO's saturation voltage.
     - minor
     - None yet. The 2 % limit still holds at both crossings. The crossings are run and kept as rows before the corners count as closed.
     - sink bench at sf_hot_low and fs_cold_low in the crossings report (make crossings): X 357 and 117 mV, flatness 1.11 and 0.018 %
   * - 16
     - MO's knee is only 33 mV below X at slow_cold, and MO is in triode at fs at both temperature ends. Its gds/ID is 0.6 /V at slow_cold against the architecture's 0.05 /V, and the output resistance falls to 15 MOhm at two crossings, below the 20 MOhm stretch row.
     - minor
     - The 0.05 /V budget cannot be met in this kit, whose NMOS devices reach gds/ID of 0.5 /V at best. The binding 5 MOhm row holds with margin. The stretch misses are recorded when the crossings run.
     - sink.rout_mohm at every corner (28 MOhm at fast_hot), and in the crossings report (make crossings), where the stretch row misses at ss_hot_low, sf_hot_low and fs_hot_low (14.1 MOhm at worst)
   * - 17
     - MO at 80 um2 gives 0.64 % of lane sigma alone at slow_cold, above its 0.5 % share, and a review Monte Carlo gave 0.69 % in all.
     - minor
     - Accepted against the 1 % limit. Doubling MO's width at the same length lowers VGN below X at fast_hot (see the design notes).
     - lane_sigma (0.545 % at slow_cold)
   * - 18
     - At slow_cold the operating point converges only by source stepping, and a DC sweep with default options aborts.
     - minor
     - Every DC and AC bench sets rshunt = 1e12.
     - sink, supply, loop, gm and ref_supply benches at every corner and sample
   * - 19
     - EN held 0.24 V below VDD, as 1.08 V logic gives at a VDD of 1.32 V, at fast_hot. The PMOS clamp on PB is gated by EN itself and conducts in weak inversion, and the R1 switch loses gate drive, so every lane reads 2.5 % low with EN at 0.8 VDD (0.14 % at tt).
     - major
     - EN enters a low-crossbar inverter, and a second inverter regenerates a full-rail EN for the PB clamp and the R1 switch. The README states VIH (0.8 VDD) and VIL (0.2 VDD).
     - enable_high (enable.vih_shift_pct, every corner), enable_low_current (enable.vil_ua at tt, printed at every corner)
   * - 20
     - One output stepped from 0.6 V to 20 mV in 10 ns and back moves the other three lanes by 13.5 to 13.9 % for about 100 ns, because the collapsing MO's gate charge lands on the shared VGN.
     - major
     - 24 pF of kit MIM from VGN to VSS inside the array. The other lanes now move by at most 1.75 % (fast_hot, extracted array), and the lanes reach 90 % within 3.1 us of the supply ramp at slow_cold.
     - collapse_victim (collapse.victim_pct, every corner), collapse_victim_stretch
   * - 21
     - After the 1 us supply ramp at slow_cold every lane overshoots to about twice its final current for about 100 ns, and to 2.4 times after EN rises, because IM charges VGN while the master's cascode gate is still rising.
     - minor
     - The 24 pF on VGN of case 20 keeps IM from lifting the gate line ahead of the master's cascode, and no lane overshoots at any corner. The design notes keep the attempts made before it.
     - startup_overshoot (startup.overshoot_pct, every corner)
   * - 22
     - The regulated cascode inside the reference (MNA and MPA driving MNC2, with NG also driving MNBC) is a feedback amplifier whose stability is not shown.
     - major
     - The loop bench breaks it where NG drives MNC2 and MNBC and measures it by Tian's method. Its margin is 72 deg at tt, with no change to the circuit.
     - reference_phase_margin (loop.pm_ref_deg, every corner)
   * - 23
     - Once jolmir_array carries a layout, probes such as v(xdut.xarray.xsink1.x) are not renamed to the flat netlist's names, and the loop bench cannot find jolmir_sink or XMLS in the renumbered extraction.
     - blocker
     - The sink and supply benches open the macro at their own top level (benches/macro.inc). The loop bench moves the gates on a named net behind its probe, in the schematic cells or in the flat array, whichever the netlist holds.
     - tests/test_loop_probe.py on a renumbered netlist, the sink and loop benches on the extracted array at every corner
   * - 24
     - An array bench with a fixed 25 uA into IM and a fixed PB runs every corner near 100 uA, 34 % below fast_hot's own current.
     - major
     - The array bench feeds the drawn array from the schematics of the reference and the start-up, which its deck includes.
     - array_rout in the analog configuration, with sink_ua printed beside it (151.8 uA at fast_hot)
   * - 25
     - MM1's gate is IM, with RF between IM and VGN, so the planned single VGN strap for every output gate fails LVS, and moving MM1 to VGN puts RF and the gate line inside the master's diode loop.
     - major
     - MM1's two fingers have their own IM strap, and RF lies at the core's edge between the IM and VGN straps.
     - lvs of the array, master_phase_margin
   * - 26
     - The shift of the lane current from static to PRBS7 data read 0.59 % at tt with reltol = 1e-4 and 0.039 % at 1e-6, while X, Y, G and VGN moved by under 1 mV. The figure was the integrator's charge error, and top.lane_ua carried the same error (99.44 uA against about 99.99 uA).
     - major
     - Every transient bench was run at tt and slow_cold with its tolerances and ten times tighter. The top bench now runs at reltol = 1e-5 and trtol = 0.7, where each figure moves by less than a tenth of its margin. The other benches kept their settings, which already met that test. The window means agree with ngspice's own integral of the current within 4e-6 of the value.
     - the table in the design notes (Transient tolerances), data_hold and function_typical
   * - 27
     - ``make setup`` called pip on the first python3 on PATH, which a distribution marks as externally managed, so the README's two commands failed on a fresh machine with only the system Python.
     - major
     - Setup makes a virtual environment in build/venv and every target runs with it first on PATH, the post commands that signoff starts included.
     - .ci/run runs ``make setup`` once more with PATH set to /usr/local/bin:/usr/bin:/bin
   * - 28
     - The lane sigma of 0.753 % rests on 40 samples, and its one-sided 95 % upper bound is about 0.93 %.
     - minor
     - ``make mismatch`` runs 200 fixed-seed samples at slow_cold outside CI. The sinks give 0.672 % with a two-sided 95 % interval of 0.612 to 0.745 %, so MO needs no more area.
     - make mismatch, recorded in the design notes (Confidence in the lane sigma)
   * - 29
     - The extraction was capacitance only, and the sinks return 400 to 600 uA through the core's VSS straps.
     - minor
     - A run with wire resistance extracted moved lanes 3 and 4 by up to 0.135 %. The stages' VSS strap is now 3 um wide and the IM pin sits over the master's drain column, and no lane moves by more than 0.04 % at any corner.
     - the recorded comparison in the design notes
   * - 30
     - The plan's common-mode load put the PMOS pair's drains on the lane's common-mode sense, 0.4 V above the pair's tail, so the pair conducts backwards and SRC rises out of its range.
     - blocker
     - The pair's drains go into an NMOS mirror to VSS and its gates sit at 0.1 V behind 1 kOhm (benches/cmload.inc). SRC then sits at 0.45 to 0.78 V of headroom over the corners. The datasheet gives the pair's input range.
     - top.source_ua and top.src_headroom_mv, every corner
   * - 31
     - The sources draw 4 x 50 uA through the macro's VDD pin, so the quiescent row read about 400 uA against 250 uA, and leaving SRC open would hide it because the sources are then off.
     - blocker
     - The iq bench reads each SRC on its own ammeter and subtracts them from the VDD pin's current.
     - quiescent (iq.iq_ua at tt, with the sources loaded)
   * - 32
     - The bank's cells had no NB port although its NMOS bias units take their gate from the reference, and the IP branch, with NMOS gds/ID of 0.5 to 2 /V, moves by 2.5 % or more for every 50 mV between its drain and MN1's.
     - major
     - NB is a port of jolmir_pmaster, jolmir_source and jolmir_bank. The IP branch is a copy of MN1 under a cascode that a small amplifier at MN1's current density (MNAP) regulates, so its drain sits within 5 mV of NB at every corner and IP moves by 0.3 % over the supply at fast_hot.
     - source_function_typical, source_supply, ip_phase_margin
   * - 33
     - The follower MLSN carries the body effect of YP, which moves VDD - XP by 30 to 60 mV from cold to hot, down onto MOP's knee.
     - major
     - The stage of case 35 has no follower. MLSN and the MAN stack share one source node, so the body effect is common to both sides, and VDD - XP clears MOP's 1 % knee by at least 50 mV at every corner.
     - source_headroom (source.xp_margin_mv, every corner), the source bench at the crossings
   * - 34
     - VGP's decoupling copied from VGN and tied to VSS lags the master's diode on a 1 us ramp, so every MOP overshoots, and IP of 8.5 uA at slow_cold needs about 2.5 us more to slew it.
     - major
     - VGP's 48 pF and every GP capacitor go to VDD. The capacitance is set by the collapse of one source, and a boost in the master (MPB, MPS) slews VGP until the sources reach about 40 % of their current.
     - source_startup, startup_overshoot, source_collapse
   * - 35
     - The planned stage, an NMOS follower ahead of a PMOS common-source amplifier, sets VDD - XP as a PMOS threshold minus an NMOS one. Scratch runs of the stage gave 126 mV at sf, -40 C and 280 mV at fs, 105 C, wider than the window between MOP's knee and the flat range of the source down to 0.35 V of headroom.
     - major
     - An NMOS pair of a long MLSN and a stack of the shortest MAN gates compares XP with VDD, so the threshold step between the two channel lengths sets VDD - XP. It reads 0.25 to 0.31 V over the corners and crossings.
     - source_headroom, source_flatness, the source bench at the crossings
   * - 36
     - The plan asks for MCP to be saturated at 0.35 V of headroom at 1.08 V. With VDD - XP at 0.28 to 0.29 V at hot and 1.08 V, MCP has 65 to 82 mV there, and the source's output resistance at 0.35 V of headroom is 0.6 MOhm at ss, 105 C, 1.2 MOhm at fast_hot and 3.0 MOhm at tt, against 82 to 300 MOhm at 0.6 V.
     - minor
     - None yet. The loop holds XP, so the current stays within 0.085 % down to 0.35 V of headroom and no row fails. A lower VDD - XP needs a MOP with a lower knee and more gate area, and more decoupling on VGP with it. The requirement is listed as open in signoff/pending, and the datasheet gives the output resistance at 0.35 V of headroom.
     - source_flatness; the pending row source_cascode_saturation
   * - 37
     - The design notes gave the boost's turn-off at 75 % of the final current, while the netlist's stack of four NB units turns it off at 36 to 45 %.
     - minor
     - The notes now give both forms of the boost and the reason for the change.
     - the design notes (The PMOS sourcing bank)
   * - 38
     - Without ``.option rshunt`` the sink bench at slow_cold fails dynamic and true gmin stepping, source stepping and the transient op, and every node of jolmir_ref reads NaN. 20 of 20 slow_cold mismatch samples that finished failed the same way, while tt converges by gmin stepping. A chip's top level, which cannot carry a shunt on every node, has no operating point at slow_cold.
     - blocker
     - The cause was bisected in the circuit. The reference's cascode amplifier took its bias from PB, a tenth of a unit, so under gmin stepping NG stayed low, held MNC2 off and the core's turn-on folded. MPA and MNA are now four copies of their fingers (2.4 uA), with 0.2 pF on NG for the loop's margin, and no bench sets a shunt.
     - dcop_lane and dcop_source at every corner, dcop_lane_mismatch and dcop_source_mismatch over 40 slow_cold samples, dcop at the seven crossings (doc/crossings.rst), the design notes (Operating point without help)
   * - 39
     - With a shunt of zero the reference, start-up and four sinks converge at slow_cold only by ngspice's transient op, at 60.3 uA a lane against 67.5 uA, so a row that asks only for a lane between 50 and 200 uA passes on a false operating point. Nothing solves the operating point with EN low.
     - major
     - The dcop bench solves the operating point with EN high and refuses it when the log shows the transient op, solves it again with EN low and prints the supply current, and compares the lane and source currents 6 us after a 1 us supply ramp with the operating point's. PMOS clamps hold the bank's XP and XPM at VDD while disabled, because with EN low they floated between two off devices and one slow_cold sample found its operating point only by the transient op. The top, collapse and enable benches now start from the supply, and the slow-ramp bench ramps its outputs with the supply, so that every run begins at a solved operating point.
     - dcop_off_ua and dcop_agreement_pct at every corner, the post script's tests on logs with and without the transient op (tests/test_dcop.py)
   * - 40
     - 0.1 mV between the sources of MNSW and MN1 moves IM by 0.26 % at tt, 0.34 % at slow_cold and 0.18 % at fast_hot, because I·R1 is only 34 to 61 mV, and 20 um of 1 um Metal1 carrying the IP branch and MNB gives 0.15 %, common to every output. The bias configuration's one bench prints no output current.
     - major
     - layout/jolmir_bias.py joins the sources of MN1, MNSW and MNP at one VSS point, and every other device of the bias returns on a VSS strap of its own that meets the first only at that point. The bias bench prints IM, IP and R1's drop. Each drawn cell was run once with wire resistance, in a copy of the models configuration in which only that cell has ``parasitics = "rc"``.
     - bias.im_ua (row bias_current); the dcop, sink and source benches at the three corners with and without resistance on the bias and on the bank, every lane and source within 0.04 % (design notes, Wire resistance of the bias, and the datasheet)
   * - 41
     - The startup and ramp benches read the reference current at ``xdut.xref.xmpco``, and the loop bench looks for the subcircuits jolmir_ref, jolmir_pmaster and jolmir_source. Once the bias and the bank are extracted these names are gone, and the start-up rows and the reference, IP, source and PMOS master margins lose their figures.
     - major
     - jolmir_bias holds the reference and the start-up. benches/macro.inc reads the reference current from a 0 V source (VIM) in series with IM, and the startup and ramp benches open the macro through it. The loop bench finds its probes by net both in the schematics and in flat extractions of the bias and the bank.
     - startup_ramp, startup_enable, slow_ramp and the loop margins, run on the extracted bias and bank (signoff sim of the startup, ramp and loop benches, 2026-12-26, and every sign-off run since); tests/test_loop_probe.py on renumbered flat netlists of the array, the bias and the bank
   * - 42
     - R1 split into rppd segments gains two contact heads a segment, about 70 Ohm, so four quarters read 3710 Ohm against 3570 Ohm and IM falls 6.4 %, while LVS matches the segments whatever their sum.
     - major
     - R1 is drawn as two segments between dummies, each 6.54 um long instead of 6.675 um, which sum to within 0.2 % of the single device from -40 to 105 C. LVS does compare the summed length of series resistors, so the schematic carries the two drawn segments. The bias bench prints IM and R1's drop, and a planted fault shorts one segment.
     - bias.im_ua within 1 % of 25.0 uA at tt (row bias_current); lvs of signoff/jolmir_bias.toml with the fault tests/faults/r1_segment_shorted.patch
   * - 43
     - The reference and start-up alone, or with either master, converge at slow_cold by source stepping, with the four sinks only by the transient op, and the whole macro not at all even with ideal resistors. The mend could therefore touch the already drawn sinks or master.
     - major
     - The bisection is recorded step by step. The array and the bank converge alone by gmin stepping with ideal bias, and the mend changes jolmir_ref only, so the array was not redrawn and its sign-off stands.
     - the design notes (Operating point without help), signoff/jolmir_array.toml

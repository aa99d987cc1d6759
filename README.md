# Jolmir

Jolmir is a bias-distribution macro for the SerDes lanes of a network switch chip, built in IHP SG13G2 with sg13_lv devices only. A constant-gm beta-multiplier reference sets one current, a cascode master mirror turns it into a gate line, and four regulated-cascode sinks draw 100 uA each from the tail nodes of four CML lanes. The sinks hold their current while each tail node swings with data between 0.35 and 1.0 V at a supply of 1.08 to 1.32 V.

```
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
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| EN | input | CMOS level, high enables the macro, low holds it in its zero-current state |
| OUT1 to OUT4 | output | sink of 100 uA at tt into the tail node of one lane, 0.35 to 1.0 V |

EN can be driven from a logic supply below VDD, for example 1.08 V logic at a VDD of 1.32 V. The macro regenerates it to full rail before it reaches the clamps and the reference's resistor switch, so a high level below VDD does not move the lane currents. EN must meet these levels:

| Level | Value | What the macro guarantees |
|---|---|---|
| VIH | 0.8 VDD at most | every lane within 0.1 % of its current with EN at VDD |
| VIL | 0.2 VDD at least | at most 1 uA from VDD at tt, outputs excluded |

## The regulated-cascode sink

Each sink is an output device MO, a cascode MC and an amplifier that holds the drain of MO (node X) constant by driving the gate of MC. The output resistance is that of the plain cascode multiplied by the amplifier's gain. A plain NMOS common-source amplifier would set X at its own gate-source voltage, which puts the sink's compliance well above 0.35 V at the slow and cold corner. Jolmir shifts X down with a PMOS source follower MLS (gate at X, in its own n-well tied to its source Y) ahead of the NMOS common-source device MA, so X equals VGS(MA) minus VSG(MLS). MA is a stack of sixteen short gates in series. It keeps the high threshold of a 0.3 um channel, so its gate-source voltage falls with temperature much as VSG(MLS) does, and it has the gate area and the output resistance of a long device. X then sits at 0.17 V slow and cold, 0.22 V typical and 0.31 V fast and hot (sink bench on the extracted array, in the run of the results below). The master mirror drives its own cascode with an exact replica of this stage, so the master and every sink set X by the same mechanism.

## Using the macro

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 and `signoff`, the project's sign-off command, on `PATH`. `signoff` runs the benches at the corners of the specification and judges every figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

These two commands do all the set-up that they need:

```
make top     # four lanes with PRBS7 data at the typical corner, prints the lane currents (lane_ua)
make test    # the measurement tests, then the array drawn and signoff run on every configuration in signoff/
```

`make layout` draws the master and sink array alone. It runs layout/jolmir_array.py under `$PYTHON_EXE`, which must have the klayout module, places the kit's PCells from `$PDK_ROOT` and writes build/layout/jolmir_array.gds. The GDS is built, never committed.

## Simulating the macro

The macro's operating point at slow_cold converges only with help. Every DC and AC bench sets `.option rshunt=1e12`, and every transient uses `option method=gear reltol=1e-4`. A top-level simulation that includes the macro needs the same options. After a supply ramp the lanes reach 90 % of their current within 3.1 us at slow_cold, because VGN carries 24 pF of decoupling, so measure the lanes from about 6 us on.

Benches that probe the array's inner nets (X, G, VGN) must instantiate jolmir_array at their own top level, as benches/macro.inc does, because the sign-off maps such a probe to the extracted netlist's name only under an instance that the deck itself makes.

`make crossings` runs the sink, loop, startup and ref_supply benches once, without mismatch, at each of the seven crossings of the specified ranges (all at 1.08 V), then writes doc/crossings.rst from their results. It stays outside CI and outside `make test`, takes under two minutes on two cores, and `make crossings CROSSING_JOBS=4` gives it more.

## Results

The master and the four sinks are drawn as one array (layout/jolmir_array.py), and every row runs on its extracted netlist, with the reference and the start-up as schematics because they are not drawn. The figures below come from the run `signoff run signoff/jolmir.toml` that `make test` made on 2026-12-25, on a clean clone with .ci/run. Its verdict is SIGNOFF OPEN, because the model row stands in `signoff/pending`. signoff labels a netlist that mixes extracted and schematic blocks as schematic, and its notes name jolmir_ref and jolmir_startup as the only blocks without a layout. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 105 C, bcs). Worst means the worst corner or sample against the limit.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Lane current at typical | 95 to 105 uA | 99.44 uA | tt |
| Lane current, every corner | 50 to 200 uA | 67.08 to 151.0 uA | slow_cold, fast_hot |
| Sink output resistance at 0.6 V | at least 5 MOhm (20 stretch) | 27.97 MOhm | fast_hot |
| Current within its 0.6 V value, 0.35 to 1.0 V | at most 2 % | 0.088 % | fast_hot |
| Lane-to-lane sigma, 40 samples | at most 1 % | 0.753 % | slow_cold |
| Every sample within 2 %, 0.35 to 1.0 V | at most 2 % | 0.0073 % | slow_cold |
| Reference start-up after a 1 us ramp | at most 5 us | 1.32 us | slow_cold |
| Reference start-up after EN rises | at most 5 us | 0.134 us | slow_cold |
| Regulating-loop phase margin (four sinks and master) | at least 50 deg | 86.6 deg | tt |
| Current change, 1.08 to 1.32 V | at most 2 % | 0.187 % | slow_cold |
| Quiescent current | at most 250 uA | 124.2 uA | tt |
| Pair transconductance spread, -40 to 105 C (stretch) | at most 10 % | 5.70 % | fast_hot |
| Model against transistors | at most 2 % | not built | |

The project adds rows of its own for the design review's findings, all met in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Supply current with EN low | at most 1 uA | 0.025 uA | tt |
| Supply current with EN at VIL (printed at every corner) | at most 1 uA | 0.026 uA (0.63 uA at fast_hot) | tt |
| Lane current with EN at VIH, against EN at VDD | at most 0.1 % | 0.0006 % | fast_hot |
| Every lane at 90 %, from the supply ramp and from EN | at most 5 us | 3.09 us | slow_cold |
| Lane overshoot after the supply ramp and after EN | at most 100 % | 0 % | every corner |
| Reference at 90 % after the end of a 1 ms ramp | at most 5 us | 0 us | every corner |
| Lane current shift, static to PRBS7 data | at most 1 % | 0.59 % | tt |
| Master's own loop margin | at least 50 deg | 86.6 deg | tt |
| Reference's regulated-cascode margin | at least 50 deg | 72.1 deg | tt |
| Other lanes while one tail collapses to 20 mV and returns | at most 5 % (2 stretch) | 1.75 % | fast_hot |

The drawn array has its own configuration, signoff/jolmir_array.toml, whose run in the same `make test` gives SIGNOFF PASS: no DRC violation in the kit's deck, an LVS match of 125 devices and 9 ports, 799 fF of extracted wiring capacitance, and an output resistance of 46.2, 73.8 and 28.0 MOhm at tt, slow_cold and fast_hot against 5 MOhm, each at the corner's own sink current (100.0, 67.5 and 151.8 uA) from the schematics of the reference and the start-up. The array measures 190 by 216 um. Its planted layout fault, one core finger moved from sink 1 to sink 2, is caught by LVS. The crossings of the specified ranges are in doc/crossings.rst, where no binding row misses and the 20 MOhm stretch row misses at three hot crossings (14.1 MOhm at worst).

## Repository

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit a file: jolmir_ref, jolmir_startup, jolmir_master, jolmir_sink, and the levels jolmir_array and jolmir |
| benches/ | one ngspice deck per bench, the lane load, the macro opened at a deck's top level (macro.inc), the loop bench by Tian's method, the PRBS7 source and its generator |
| benches/post/ | the scripts that turn each bench's raw data into figures |
| signoff/ | jolmir.toml and jolmir_array.toml with their locked limits, and the pending list |
| layout/ | the KLayout Python script that draws jolmir_array from the kit's PCells, and one that renders it to a PNG |
| signoff/crossings/ | jolmir_crossings.toml, the sign-off configuration with the crossings added as corners, read only by `make crossings` |
| tests/ | tests of the measurement scripts on circuits with known answers, of the loop bench's probe placement on a renumbered flat netlist and of the crossings report on typed runs (cases/), and the planted faults (faults/) |
| doc/ | the review table and the design notes |
| doc/crossings.* | the crossings report (crossings.rst), generated by crossings.py from the runs and from the hand-written crossings.rst.in |

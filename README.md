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

Each sink is an output device MO, a cascode MC and an amplifier that holds the drain of MO (node X) constant by driving the gate of MC. The output resistance is that of the plain cascode multiplied by the amplifier's gain. A plain NMOS common-source amplifier would set X at its own gate-source voltage, which puts the sink's compliance well above 0.35 V at the slow and cold corner. Jolmir shifts X down with a PMOS source follower MLS (gate at X, in its own n-well tied to its source Y) ahead of the NMOS common-source device MA, so X equals VGS(MA) minus VSG(MLS). MA is a stack of sixteen short gates in series. It keeps the high threshold of a 0.3 um channel, so its gate-source voltage falls with temperature much as VSG(MLS) does, and it has the gate area and the output resistance of a long device. X then sits at 0.17 V slow and cold, 0.22 V typical and 0.31 V fast and hot (sink bench, schematic, in the run of the results below). The master mirror drives its own cascode with an exact replica of this stage, so the master and every sink set X by the same mechanism.

## Using the macro

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 and `signoff`, the project's sign-off command, on `PATH`. `signoff` runs the benches at the corners of the specification and judges every figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

These two commands do all the set-up that they need:

```
make top     # four lanes with PRBS7 data at the typical corner, prints the lane currents (lane_ua)
make test    # the measurement tests, then signoff run on every configuration in signoff/
```

`make crossings` runs the sink, loop, startup and ref_supply benches once, without mismatch, at each of the seven crossings of the specified ranges (all at 1.08 V), then writes doc/crossings.rst from their results. It stays outside CI and outside `make test`, takes under two minutes on two cores, and `make crossings CROSSING_JOBS=4` gives it more.

## Results

All figures come from the schematic netlists (no layout is drawn yet) in the run `signoff run signoff/jolmir.toml` that `make test` made on 2026-12-25. Its verdict is SIGNOFF OPEN, because the model row stands in `signoff/pending`. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 105 C, bcs). Worst means the worst corner or sample against the limit.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Lane current at typical | 95 to 105 uA | 99.47 uA | tt |
| Lane current, every corner | 50 to 200 uA | 67.10 to 151.0 uA | slow_cold, fast_hot |
| Sink output resistance at 0.6 V | at least 5 MOhm (20 stretch) | 27.96 MOhm | fast_hot |
| Current within its 0.6 V value, 0.35 to 1.0 V | at most 2 % | 0.088 % | fast_hot |
| Lane-to-lane sigma, 40 samples | at most 1 % | 0.545 % | slow_cold |
| Every sample within 2 %, 0.35 to 1.0 V | at most 2 % | 0.0075 % | slow_cold |
| Reference start-up after a 1 us ramp | at most 5 us | 1.41 us | slow_cold |
| Reference start-up after EN rises | at most 5 us | 0.141 us | slow_cold |
| Regulating-loop phase margin (four sinks and master) | at least 50 deg | 86.3 deg | tt |
| Current change, 1.08 to 1.32 V | at most 2 % | 0.187 % | slow_cold |
| Quiescent current | at most 250 uA | 124.2 uA | tt |
| Pair transconductance spread, -40 to 105 C (stretch) | at most 10 % | 5.70 % | fast_hot |
| Model against transistors | at most 2 % | not built | |

The project adds its own rows for the design review's findings, all met in the same run: 0.023 uA with EN low at tt (limit 1 uA), every lane at 90 % within 1.44 us (limit 5 us), 0 us after the end of a 1 ms ramp (limit 5 us), 0.56 % shift of the lane current between static and PRBS7 data (limit 1 %), and 86.3 deg of margin in the master's own loop (limit 50 deg).

## Repository

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit a file: jolmir_ref, jolmir_startup, jolmir_master, jolmir_sink, and the levels jolmir_array and jolmir |
| benches/ | one ngspice deck per bench, the lane load, the loop bench by Tian's method, the PRBS7 source and its generator |
| benches/post/ | the scripts that turn each bench's raw data into figures |
| signoff/ | jolmir.toml, the locked jolmir.limits.toml and the pending list |
| signoff/crossings/ | jolmir_crossings.toml, the sign-off configuration with the crossings added as corners, read only by `make crossings` |
| tests/ | tests of the measurement scripts on circuits with known answers and of the crossings report on typed runs (cases/), and the planted faults (faults/) |
| doc/ | the review table and the design notes |
| doc/crossings.* | the crossings report (crossings.rst), generated by crossings.py from the runs and from the hand-written crossings.rst.in |

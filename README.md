# Jolmir

Jolmir is a bias-distribution macro for the SerDes lanes of a network switch chip, built in IHP SG13G2 with sg13_lv devices only. A constant-gm beta-multiplier reference sets one current, a cascode master mirror turns it into a gate line, and four regulated-cascode sinks draw 100 uA each from the tail nodes of four CML lanes. The sinks hold their current while each tail node swings with data between 0.35 and 1.0 V at a supply of 1.08 to 1.32 V. A PMOS sourcing bank on the same reference sources 50 uA into each lane's common-mode loop, from VDD, with the sinks' design turned upside down.

```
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
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| EN | input | CMOS level, high enables the macro, low holds it in its zero-current state |
| OUT1 to OUT4 | output | sink of 100 uA at tt into the tail node of one lane, 0.35 to 1.0 V |
| SRC1 to SRC4 | output | source of 50 uA at tt from VDD into one lane's common-mode loop, 0.35 to 1.0 V below VDD |

EN can be driven from a logic supply below VDD, for example 1.08 V logic at a VDD of 1.32 V. The macro regenerates it to full rail before it reaches the clamps and the reference's resistor switch, so a high level below VDD does not move the lane currents. EN must meet these levels:

| Level | Value | What the macro guarantees |
|---|---|---|
| VIH | 0.8 VDD at most | every lane within 0.1 % of its current with EN at VDD |
| VIL | 0.2 VDD at least | at most 1 uA from VDD at tt, outputs excluded |

## The regulated-cascode sink

Each sink is an output device MO, a cascode MC and an amplifier that holds the drain of MO (node X) constant by driving the gate of MC. The output resistance is that of the plain cascode multiplied by the amplifier's gain. A plain NMOS common-source amplifier would set X at its own gate-source voltage, which puts the sink's compliance well above 0.35 V at the slow and cold corner. Jolmir shifts X down with a PMOS source follower MLS (gate at X, in its own n-well tied to its source Y) ahead of the NMOS common-source device MA, so X equals VGS(MA) minus VSG(MLS). MA is a stack of sixteen short gates in series. It keeps the high threshold of a 0.3 um channel, so its gate-source voltage falls with temperature much as VSG(MLS) does, and it has the gate area and the output resistance of a long device. X then sits at 0.17 V slow and cold, 0.22 V typical and 0.31 V fast and hot (sink bench on the extracted array, in the run of the results below). The master mirror drives its own cascode with an exact replica of this stage, so the master and every sink set X by the same mechanism.

## The regulated-cascode source

Each source is an output device MOP of four master units from VDD, a cascode MCP and a regulating stage that holds MOP's drain XP at a fixed distance below VDD. The PMOS output conductance keeps rising well past saturation, so XP must sit about 0.27 V below VDD for MOP to carry within 1 % of its current 50 mV before its drain reaches XP. An NMOS follower ahead of a PMOS amplifier would set that distance as a PMOS threshold minus an NMOS one, which does not track at the skewed process corners. Each source therefore compares XP with VDD in an NMOS pair. MLSN has a long channel and a low threshold and senses XP, the MAN stack of sixteen of the shortest gates has a high threshold and its gates at ENR (VDD while enabled), and both share one tail node, so the loop holds VDD - XP at the threshold step between the two channel lengths. MAN's current is folded through a PMOS mirror onto GP, which drives MCP. VDD - XP then reads 0.27 to 0.28 V at the sign-off corners and 0.25 to 0.29 V at the crossings. The PMOS master drives its cascode with an exact replica of this stage, VGP carries 48 pF to VDD, and a boost in the master slews VGP at start-up.

## Using the macro

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Verilator 5 and `signoff`, the project's sign-off command, on `PATH`, and `$PYTHON_EXE` with the klayout module. `signoff` runs the benches at the corners of the specification and judges every figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

These two commands do all the set-up that they need:

```
make top     # four lanes with PRBS7 data at the typical corner, prints the lane currents (lane_ua)
make test    # the measurement tests, the model's testbench, the kit rules on the drawn cells, then signoff run on every configuration in signoff/
```

.ci/run installs the packages that these need from apt, runs `make setup` once on the system's own directories (`PATH=/usr/local/bin:/usr/bin:/bin`) and then `make test`, with an empty HOME. On a clean clone of commit 46d7ea2 on eight cores it printed `ci: finished in 854 s` for `make test` and exited 0 (the clean-clone CI run of 2026-12-26, whose jolmir sign-off run finished at 06:07 UTC). pytest reported 670 passed and 1 xfailed, the listed miss test_loop_probed_backwards_differs. On a host of eight 2.0 GHz cores, a clean clone of commit 5ec6ab3 with the same figures printed `ci: finished in 2171 s`, over the 30-minute aim, and the next run timed out in the top bench at slow_cold. The longest benches now have twice the time that they took there (design notes, Bench time-outs on a slower host).

`make setup`, which both call, creates a virtual environment in build/venv with the first python3 on `PATH` and installs the Python packages of requirements.txt (NumPy, pytest, klayout, Matplotlib and Pillow) into it from PyPI. A distribution's own Python, which refuses pip as externally managed, is fine for this, and on Debian it needs the python3-venv package. The Makefile puts build/venv/bin first on `PATH` for every target, so the benches' post scripts that signoff starts run in the environment too, while the layout scripts run under `$PYTHON_EXE`. `make setup` then prints where it found ngspice, Verilator, signoff and python3, and stops unless ngspice is version 45, Verilator is version 5, `$PYTHON_EXE` imports klayout and the kit is under `PDK_ROOT`.

`make layout` draws the three drawn cells, the master and sink array, the bias (the reference with its start-up) and the PMOS bank. It runs layout/jolmir_array.py, layout/jolmir_bias.py and layout/jolmir_bank.py under `$PYTHON_EXE`, which must have the klayout module, places the kit's PCells from `$PDK_ROOT` and writes build/layout/CELL.gds. The GDS files are built, never committed.

| Target | What it does |
|---|---|
| `make model` | builds the real-number model and its testbench with Verilator into build/model |
| `make model-check` | runs the model's self-checking testbench |
| `make kit-rules` | measures LU.b and the spaces beside wide lines on the GDS of every drawn cell (layout/kit_rules.py) and writes build/kit_rules_CELL.txt |
| `make plots` | draws the datasheet's plots in doc/plots from a finished sign-off run (`PLOT_RUN`, by default build/signoff/jolmir), the noise density, supply coupling and output capacitance among them, and a picture of each drawn cell (layout/picture.py) |
| `make crossings` | runs the shortest benches at the crossings of the specified ranges, see below |
| `make mismatch` | runs the sink and source benches with 200 fixed-seed mismatch samples at slow_cold and reports each sigma with its 95 % confidence bounds, see below |

## The real-number model

model/jolmir_model.sv models the four sinks for system simulation. Each output draws I0 (1 + KV (vdd - VDD0)) + (v - 0.6) / ROUT, times tanh(v / VK) / tanh(0.6 / VK), with `en` high, and nothing with `en` low. Instantiate it with the parameter set of the corner that you simulate:

```systemverilog
jolmir_model #(.I0(100.39e-6), .VDD0(1.2), .ROUT(46.01e6), .VK(78.08e-3), .KV(0.572e-2))
    bias (.vdd(vdd), .en(bias_en), .vout(tail_v), .iout(tail_i));
```

`vdd` and `vout[4]` are real inputs in volts and `iout[4]` real outputs in amperes. The model bench (benches/model.py) fits a set to each corner from short block runs of the extracted cells and writes it to model_params.txt in its run folder. The datasheet gives the sets of the last run for tt, slow_cold and fast_hot. The model is static, and it does not model the start-up, the leakage with EN low or mismatch.

## Simulating the macro

A top level finds the macro's operating point with ngspice's default options. It needs no rshunt, no nodeset and no changed gmin: the dcop bench solves it by dynamic gmin stepping at every corner and in 40 mismatch samples at slow_cold, with EN high and with EN low (clean-clone CI run of 2026-12-26), and no bench of the project sets a shunt (see the design notes, Operating point without help). At the seven crossings it converged by dynamic gmin stepping too, with EN high and with EN low (`make crossings` run on the drawn cells, started 2026-12-26 at 05:22 UTC). The benches' transients use `option method=gear`, with `reltol=1e-4` or, for a current averaged under data, `reltol=1e-5 trtol=0.7` (see the design notes for the convergence runs). These tolerances serve the benches' accuracy, and a top level does not need them to converge. After a supply ramp the lanes reach 90 % of their current within 3.2 us at slow_cold, because VGN carries 24 pF of decoupling, and the sources within 3.4 us, so measure the outputs from about 6 us on. Terminate every SRC output that a simulation does not use, because an open source drives its output to VDD and its loop to a rail.

Benches that probe the inner nets of a drawn cell (X, G, VGN of the array, XP and VGP of the bank, NR and NS of the bias) must instantiate that cell at their own top level, as benches/macro.inc does, because the sign-off maps such a probe to the extracted netlist's name only under an instance that the deck itself makes.

No bench reads a net or a device inside a cell through the jolmir level, because those names are lost once a level is drawn. The reference current is read as i(VIM), from a 0 V source in series with IM in benches/macro.inc, and the loop bench finds its probe points by net in the flat extraction of each drawn level.

`make crossings` runs the sink, source, loop, startup, ref_supply and dcop benches once, without mismatch, at each of the seven crossings of the specified ranges (all at 1.08 V), then writes doc/crossings.rst from their results. It stays outside CI and outside `make test`, and took about 11 minutes with `make crossings CROSSING_JOBS=4` on eight cores while other runs shared the machine (run of 2026-12-26 from 05:22 to 05:33 UTC).

`make mismatch` runs each bench of `MISMATCH_BENCHES` (the sink and source benches) with 200 fixed-seed mismatch samples at slow_cold into build/mismatch, then doc/mismatch.py reads every sample's contrast_pct and writes build/mismatch/report.md with the sigma, its two-sided 95 % interval and its one-sided 95 % upper bound from the chi-square distribution. The script takes the chi-square quantiles from the Wilson-Hilferty approximation, which moves the bounds by less than 0.1 % from 20 samples on, and refuses fewer samples. It stays outside CI and outside `make test`, runs on three cores unless you set `MISMATCH_JOBS`, and took 23 minutes with `MISMATCH_JOBS=8` on eight cores (2026-12-25, 20:55 to 21:18 UTC): sigma 0.667 % for the lanes and 0.240 % for the sources from 200 samples, with one-sided 95 % upper bounds of 0.728 % and 0.261 % (see the design notes). That run came before the changes of 2026-12-26 to the reference and the PMOS master. Its first 40 samples gave 0.619 % and 0.266 %, where the 40 samples of the clean-clone CI run give 0.616 % and 0.202 % on the drawn cells.

## Results

The master and the four sinks (layout/jolmir_array.py), the reference with its start-up (layout/jolmir_bias.py) and the PMOS bank (layout/jolmir_bank.py) are drawn, and every row runs on their extracted netlists. The jolmir level that joins them keeps its estimated wire loads until the whole macro is drawn. The figures below come from the clean-clone CI run of 2026-12-26, in which `make test` ran `signoff run signoff/jolmir.toml` on a clean clone of commit 46d7ea2 (the jolmir run finished at 06:07 UTC, and CI printed `ci: finished in 854 s`). Its verdict is SIGNOFF OPEN, because the source's noise row is missed at slow_cold and stands in signoff/pending, recorded as out of reach with the three attempt records in doc/attempts/. Every other binding row is met, and the lock and the planted faults pass. The run's notes name no block as schematic. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 105 C, bcs). `signoff/pending` lists what is still open:

- a listed miss of the measurement tests (test_loop_probed_backwards_differs, kept as an expected failure, whose expectation that a probe facing backwards changes the loop margin contradicts Tian's method)
- the source's noise row source_noise_total, unmet after nine recorded attempts on MCP and recorded as out of reach
- the unmet stretch rows on the noise of lane 1 and source 1, both integrated and at 1 MHz, and the bank's unmet stretch row on the collapse of one source
- MCP's planned saturation at 0.35 V of headroom, at 1.08 V and hot, which is unmet although no row fails
- the whole macro drawn, with its extraction and LEF abstract
- the sources' part of the real-number model

The specification's rows come first. Worst means the worst corner or sample against the limit.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Lane current at typical | 95 to 105 uA | 100.35 uA | tt |
| Lane current, every corner | 50 to 200 uA | 68.04 to 150.6 uA | slow_cold, fast_hot |
| Sink output resistance at 0.6 V | at least 5 MOhm (20 stretch) | 28.22 MOhm | fast_hot |
| Current within its 0.6 V value, 0.35 to 1.0 V | at most 2 % | 0.084 % | fast_hot |
| Lane-to-lane sigma, 40 samples | at most 1 % | 0.616 % | slow_cold |
| Every sample within 2 %, 0.35 to 1.0 V | at most 2 % | 0.0073 % | slow_cold |
| Reference start-up after a 1 us ramp | at most 5 us | 2.16 us | fast_hot |
| Reference start-up after EN rises | at most 5 us | 0.330 us | fast_hot |
| Regulating-loop phase margin (four sinks and master) | at least 50 deg | 86.6 deg | tt |
| Current change, 1.08 to 1.32 V | at most 2 % | 0.182 % | slow_cold |
| Quiescent current, the bank included | at most 250 uA | 216.5 uA | tt |
| Pair transconductance spread, -40 to 105 C (stretch) | at most 10 % | 5.27 % | fast_hot |
| Model against transistors, each lane | at most 2 % | 0.309 % (0.024 % tt, 0.0014 % slow_cold) | fast_hot |

The project adds rows of its own for the design review's findings, all met in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Supply current with EN low | at most 1 uA | 0.042 uA | tt |
| Supply current with EN at VIL (printed at every corner) | at most 1 uA | 0.042 uA (0.88 uA at fast_hot) | tt |
| Lane current with EN at VIH, against EN at VDD | at most 0.1 % | 0.0003 % | fast_hot |
| Every lane at 90 %, from the supply ramp and from EN | at most 5 us | 3.18 us | slow_cold |
| Lane and source overshoot after the supply ramp and after EN | at most 100 % | 0 % | tt, slow_cold, fast_hot |
| Reference at 90 % after the end of a 1 ms ramp | at most 5 us | 0 us | every corner |
| Lane current shift, static to PRBS7 data | at most 1 % | 0.069 % | slow_cold |
| Master's own loop margin | at least 50 deg | 86.6 deg | tt |
| Reference's regulated-cascode margin | at least 50 deg | 62.6 deg | tt |
| Other lanes while one tail collapses to 20 mV in 10 ns and returns | at most 5 % (2 stretch) | 1.80 % | fast_hot |
| Lane current at the operating point with EN high, without the transient fallback | 50 to 200 uA | 68.09 to 150.5 uA | slow_cold, fast_hot |
| The same, 40 samples | 50 to 200 uA | 62.94 to 70.97 uA | slow_cold samples 26 and 35 |
| Source current at the operating point with EN high, without the transient fallback | 25 to 100 uA | 34.48 to 77.85 uA | slow_cold, fast_hot |
| The same, 40 samples | 25 to 100 uA | 31.94 to 36.14 uA | slow_cold samples 26 and 7 |
| Supply current at the operating point with EN low | at most 1 uA | 0.88 uA | fast_hot |
| Largest output shift from the operating point, 6 us after the start of a 1 us ramp | at most 0.1 % | 0.030 % | slow_cold |

The last six rows come from the dcop bench. Every operating point that it solved in this run, at the three corners and in the 40 samples, with EN high and with EN low, converged by ngspice's dynamic gmin stepping, as each run's post.log reports.

The PMOS sourcing bank has rows of its own in the same run. Headroom is VDD minus the output's voltage.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Source current into the common-mode load with data, typical | 47.5 to 52.5 uA | 50.86 uA | tt |
| Source current, every corner | 25 to 100 uA | 34.48 to 77.85 uA | slow_cold, fast_hot |
| Source output resistance at 0.6 V of headroom | at least 5 MOhm (20 stretch) | 99.2 MOhm | fast_hot |
| Current within its 0.6 V-headroom value, 0.35 to 1.0 V of headroom | at most 2 % | 0.046 % | fast_hot |
| Source-to-source sigma, 40 samples | at most 1 % | 0.202 % | slow_cold |
| Every sample within 2 %, 0.35 to 1.0 V of headroom | at most 2 % | 0.0152 % | slow_cold |
| VDD - XP above MOP's 1 % knee | at least 50 mV | 58.8 mV | fast_hot |
| Source loop margin with the common-mode load | at least 50 deg | 82.7 deg | fast_hot |
| PMOS master's loop margin | at least 50 deg | 83.9 deg | tt |
| Margin of the IP branch's regulated cascode | at least 50 deg | 73.5 deg | tt |
| Current change, 1.08 to 1.32 V | at most 2 % | 0.254 % | fast_hot |
| Every source at 90 %, from the supply ramp and from EN | at most 5 us | 3.40 us | slow_cold |
| Other sources while one is pulled to 20 mV under VDD in 10 ns and released | at most 5 % (2 stretch) | 4.81 %, the stretch row unmet | slow_cold |
| Source current with EN at VIH, against EN at VDD | at most 0.1 % | 0.0005 % | slow_cold |

Noise, supply coupling and output capacitance have rows of their own in the same run, for lane 1 and for source 1, at every corner. Noise is the output current's, integrated from 1 kHz to 1 GHz as a percentage of the output's own current.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Lane 1 noise, 1 kHz to 1 GHz | at most 0.3 % (0.1 stretch) | 0.201 %, the stretch row unmet | slow_cold |
| Lane 1 noise density at 1 MHz | at most 30 pA/√Hz (10 stretch) | 17.8 pA/√Hz, the stretch row unmet | fast_hot |
| Lane current per volt of VDD at 1 MHz | at most 10 uA/V | 9.16 uA/V | fast_hot |
| OUT1 capacitance at 1 GHz | at most 150 fF | 79.5 fF | fast_hot |
| Source 1 noise, 1 kHz to 1 GHz | at most 0.3 % (0.1 stretch) | 0.358 %, unmet and open (0.289 % at tt) | slow_cold |
| Source 1 noise density at 1 MHz | at most 30 pA/√Hz (10 stretch) | 12.9 pA/√Hz, the stretch row unmet | fast_hot |
| Source 1 current per volt of VDD at 1 MHz | at most 10 uA/V | 9.30 uA/V | fast_hot |
| SRC1 capacitance at 1 GHz | at most 150 fF | 54.5 fF | fast_hot |
| Noise power of an rppd resistor against 4kT/R at 100 MHz | 0.9 to 1.1 | 1.0001 | every corner |

The source's noise row is missed at slow_cold after nine recorded attempts on its cascode, and signoff/pending holds it with its figures (see the design notes, Noise of the sources). At tt it now reads 0.289 %, under the row.

Each drawn cell has its own configuration, whose run in the same CI run gives SIGNOFF PASS on the extracted cell:

| Cell | Size | LVS | Wiring capacitance | Its own row |
|---|---|---|---|---|
| jolmir_array | 190.2 by 215.6 um | 125 devices and 9 ports | 801.9 fF | array_rout: 28.2 MOhm at fast_hot, 46.0 at tt, 73.1 at slow_cold, against 5 MOhm |
| jolmir_bias | 185.3 by 127.2 um | 47 devices and 9 ports | 1597 fF | bias_startup: 1.99 us at fast_hot, 1.52 at tt, 1.30 at slow_cold, against 5 us; bias_current: 25.10 uA at tt, within 1 % of 25.0 uA |
| jolmir_bank | 214.0 by 353.2 um | 164 devices and 9 ports | 2041 fF | bank_rout: 99.2 MOhm at fast_hot, 190.7 at tt, 264.9 at slow_cold, against 5 MOhm |

![jolmir_bias](doc/plots/layout_bias.png)

![jolmir_bank](doc/plots/layout_bank.png)

The bias places MN1, MN2, MNB and MNP in one two-row common centroid of 12 um fingers with dummies and substrate ties, MP1, MP2 and MPO in one row with dummies, and R1 as two rppd segments between dummies beside MNSW. MN1, MNSW and MNP return to one VSS point, and everything else returns on a strap of its own that meets it only there. The bank's 96 MOP fingers and 6 MPM1 fingers share one n-well in two rows of 53 columns, each source's fingers spread symmetrically about the master's three in the middle, with the cascodes below and five alike stages above. Its sixteen 3 pF units on VGP sit on top. With wire resistance extracted in one cell at a time, no lane or source of the macro moves by more than 0.04 % at any corner (dcop bench in copies of the models configuration, 2026-12-26 from 05:13 to 05:22 UTC, which the CI run does not repeat; see the design notes, Wire resistance of the bias and the bank in the macro). The startup, ramp and loop benches ran on the extracted bias and bank before the first whole run (signoff sim, 2026-12-26) and in every sign-off run since.

`make kit-rules` in the same CI run measured these figures on the three GDS files. None of the cells has a line that the TopMetal2 and 10 um Metal1 rules apply to.

| Rule | jolmir_array | jolmir_bias | jolmir_bank | Limit |
|---|---|---|---|---|
| LU.b, N+ to its nearest substrate tie | 14.302 um | 18.822 um | 16.761 um | at most 20 um |
| M1.e, space beside wide Metal1 | 0.48 um | 0.40 um | 0.85 um | at least 0.22 um |
| Mn.e, space beside wide Metal2 to Metal5 | 0.40 um | 0.25 um | 0.30 um | at least 0.24 um |
| Mn.f, space beside 10 um lines of Metal2 to Metal5 | 1.2 um | 1.8 um | 1.8 um | at least 0.6 um |

`make crossings` was rerun on the drawn array, bias and bank (run started 2026-12-26 at 05:22 UTC) at all seven crossings, ff_hot_low, ss_hot_low, ff_cold_low, sf_cold_low, sf_hot_low, fs_cold_low and fs_hot_low, with the sink, source, loop, startup, ref_supply and dcop benches. No binding row missed, and the report is doc/crossings.rst.

Five planted faults, each a patch that signoff applies to a copy of the project, must each fail their named check, and in the CI run above each did (three in the jolmir configuration, one in jolmir_array and one in jolmir_bias). Each fault that touches a drawn cell is planted in its layout script as well as in its schematic, and its copy is rebuilt with `make layout`.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/no_startup_injector.patch | the start-up's injectors left out of the schematic and the drawn bias | spec:startup_ramp, the reference never starts at tt and slow_cold (1000 us) |
| tests/faults/amplifier_gate_on_x.patch | every MA gate wired to X instead of Y, as in the plain regulated cascode, in the sinks, the master's replica and the drawn stage | spec:model, 6.82 % at tt and at least 6.21 % at every corner against 2 % |
| tests/faults/stage_reference_on_xp.patch | every MAN gate of the sources and the PMOS master's replica wired to XP instead of ENR, in the schematics and the bank's drawn stage, so the pair compares XP with itself | spec:source_rout, 0.32 MOhm at fast_hot against 5 MOhm |
| tests/faults/core_finger_to_wrong_sink.patch | one core finger strapped to sink 2 instead of sink 1 (jolmir_array configuration) | lvs, sink 1's MO at 30 um against 40 um and sink 2's at 50 um |
| tests/faults/r1_segment_shorted.patch | one of R1's two segments shorted by a Metal1 strap in the drawn bias (jolmir_bias configuration) | lvs, R1 at 6.54 um against 13.08 um |

The datasheet, doc/datasheet.rst, gives the electrical characteristics, the design, the drawn cells, the model's fitted parameters and what a top-level simulation of the macro needs.

## Repository

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit a file: jolmir_ref, jolmir_startup, jolmir_master, jolmir_sink, jolmir_pmaster, jolmir_source, and the levels jolmir_bias (jolmir_ref with jolmir_startup), jolmir_array, jolmir_bank and jolmir |
| benches/ | one ngspice deck per bench (the operating-point bench dcop.sp among them, and bias.sp and bank.sp, the benches of the drawn bias's and bank's own configurations), the source bench's circuit and measurements that source.sp and bank.sp share (source.inc), the lane load, the common-mode amplifier tail on the sources (cmload.inc), the macro opened at a deck's top level (macro.inc), the loop bench by Tian's method, the model bench (model.py), the PRBS7 source and its generator |
| benches/post/ | the scripts that turn each bench's raw data into figures |
| signoff/ | jolmir.toml, the models configuration, and jolmir_array.toml, jolmir_bias.toml and jolmir_bank.toml, one for each drawn cell, each with its locked limits, and the pending list |
| layout/ | one KLayout Python script for each drawn cell (jolmir_array.py, jolmir_bias.py, jolmir_bank.py) with their shared PCell and drawing primitives (pcells.py), picture.py, which renders a drawn cell to a PNG, and kit_rules.py, which measures two of the kit's rules on a GDS |
| model/ | the real-number SystemVerilog model (jolmir_model.sv), its self-checking testbench and the sweep harness of the model bench |
| signoff/crossings/ | jolmir_crossings.toml, the sign-off configuration with the crossings added as corners, read only by `make crossings` |
| tests/ | tests of the measurement scripts on circuits with known answers, of the loop bench's probe placement on renumbered flat netlists of the array, the bias and the bank, of the dcop post script on logs with and without ngspice's transient fallback, of the crossings report on typed runs, of the model fit on a known macro, of the kit-rule script on small typed GDS cases, of the plot script on a typed run and of the mismatch report on typed runs of known sigma (cases/), and the planted faults (faults/) |
| doc/ | the datasheet, the review table, the design notes and the mismatch report script (mismatch.py) |
| doc/attempts/ | the records of the attempts on source_noise_total, which the row names as out of reach |
| doc/plots/ | the datasheet's plots, generated by doc/plots.py (`make plots`) from the sign-off run named in each plot |
| doc/crossings.* | the crossings report (crossings.rst), generated by crossings.py from the runs and from the hand-written crossings.rst.in |

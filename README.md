# kakharvestfront

kakharvestfront is a 900 MHz RF energy-harvesting front end in SKY130 for a battery-less condition-monitoring tag. A differential carrier at RFP and RFN, delivered by an off-chip balun and match, is rectified by a two-stage self-compensated cross-coupled rectifier onto the storage node VSTORE. A self-biased detector asserts PG once the storage is charged, and a PMOS load switch then connects VSTORE to the duty-cycled sensor at VOUT. The limiter holds VSTORE at or below 1.8 V, first by an RF clamp across the rectifier's first stage and then by a shunt. In test mode a tester ramps VSTORE and reads the detector trips through a level shifter and a small sequencer.

The project's sign-off is the `signoff` command installed on the design machine. It runs the testbenches at every corner and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

```
 50 ohm    balun    match    |RFP   rectifier (drawn)     |VSTORE    load_switch          |VOUT
 source -- Q 30 ---- Q 30 ---|RFN   stage-0 bias,         +--------> driver + PMOS ------>|  sensor
 (bench)   (bench)  (bench)  |      stage 1 + RF clamp,   |    |           ^ PG           |
                             |      stage 2               |    +--> limiter: shunt        |
                             |           ^ CLAMP          |         and CLAMP drive       |
                                                          +--> detector (drawn) --+-------|PG
                                                                                  +--> pg_shifter --|PGT
```

## Results

Every figure below is from `.ci/run` on a clean clone with an empty HOME (its first command `make sim BENCH=trip CORNER=ss TEMP=-40` before anything is built, then `make test`: layout, extraction, the model and the sequencer compiled, `signoff run` on every configuration), on commit 8f7d58e. The rectifier and detector configurations end in SIGNOFF PASS and the harvester, crossings and precharge configurations in SIGNOFF OPEN: every row of the specification holds except RF on to PG after a precharge and a wait at -40 C, and what fails is listed in `signoff/pending`: that row, the efficiency goal, the sensitivity at tt and ff_hot, and the own currents at fs 85 C. The drawn core, both rectifier stages and the detector, is simulated from its extraction in every row of the harvester and crossings configurations except the trips, whose testbench leaves the rectifier out; the limiter, load switch and shifter are not drawn and stay schematic, which is why signoff labels those rows "on the schematic". The worst corner is given, with the spread over tt, ss_cold (ss, -40 C) and ff_hot (ff, 85 C). Every efficiency figure is taken with the stage-0 bias at the level where its drift changes sign, which the testbench searches at each corner (doc/design_notes.rst, Rectifier and Testbenches).

| figure | limit (the specification's unless marked) | worst | corner | spread | view |
|---|---|---|---|---|---|
| efficiency at -10 dBm delivered, 11 kOhm | at least 30% | 45.4% | ss_cold | 45.4 to 59.0% | extracted core |
| VRECT at -10 dBm delivered, 11 kOhm | at least 0.56 V | 0.707 V | ss_cold | 0.707 to 0.806 V | extracted core |
| stage-0 bias at its equilibrium, -10 dBm delivered, 11 kOhm (printed) | | -0.576 V | ss_cold | -0.576 to -0.248 V | extracted core |
| RF on to PG rising, -10 dBm available, 10 pF at 0.9 V, chip at its RF-off operating point (an endless wait) | at most 2 us | 0.375 us | tt | 0.339 to 0.375 us | extracted core |
| the same with 10 pF ramped to 0.9 V in 1 us and held with RF off for 1, 3 or 10 ms, ff -40 C (resistors and capacitors low) and ss_cold (signoff/precharge.toml, open) | at most 2 us | no PG within 2.5 us, unmet | ff -40 C after every wait, ss_cold after 1 ms | 0.448 and 0.416 us at ss_cold after 3 and 10 ms | extracted core |
| the same after 0.1 ms at tt and after 1 ms at ff_hot and ss 85 C (signoff/precharge.toml) | at most 2 us | 1.42 us | tt | 0.290 to 1.42 us | extracted core |
| rising trip, 10 V/ms ramp, no RF | 1.00 to 1.50 V | 1.147 V | ff_hot | 1.147 to 1.296 V | extracted detector |
| hysteresis, 10 V/ms ramp, no RF | 80 to 300 mV | 165 mV | ss_cold | 165 to 172 mV | extracted detector |
| rising trip, 10 V/ms ramp, no RF, 30 mismatch samples a corner | 1.00 to 1.50 V | 1.122 V | ff_hot | 1.122 to 1.332 V | extracted detector |
| hysteresis, 10 V/ms ramp, no RF, 30 mismatch samples a corner | 80 to 300 mV | 154 mV | ss_cold | 154 to 181 mV | extracted detector |
| quiescent current at 0.9 V after a rising ramp, tt | at most 1 uA | 0.061 uA | tt | | extracted core |
| quiescent current at 0.9 V after a rising ramp, ff_hot | at most 3 uA | 0.19 uA | ff_hot | | extracted core |
| load-switch drop at 1 mA, VSTORE 1.2 V | at most 50 mV | 34.0 mV | ss_cold | 16.0 to 34.0 mV | schematic (switch alone) |
| PG cycles from empty storage, 9 us of carrier | at least 2 | 3 | tt | | extracted core |
| PG cycles from 0.9 V, chip at rest, 6 us of carrier | at least 2 | 2 | every corner | 2 | extracted core |
| VOUT while VSTORE ramps to 0.95 V, 10 us and 10 ms ramps | at most 50 mV | 0.38 mV | ff_hot | | extracted core |
| PG at the top of the ramp | at least 1.62 V | 1.733 V | ff_hot | 1.733 to 1.745 V | extracted core |
| limiter phase margin, 10 and 500 uA (limiter alone) | at least 45 deg | 59.9 deg | ff_hot, 500 uA | 59.9 to 85.0 deg | schematic (limiter alone) |
| cold start to PG, -10 dBm available, 1 uF from empty, tt | at most 100 ms | 29.3 ms | tt | | model fitted at tt |
| model efficiency minus transistors, -10 dBm delivered, 11 kOhm | at most 5 points | 1.60 points | ff_hot | 0.33 to 1.60 points | model against extracted core |
| test mode, decoded rising trip minus VSTORE at PG rising | at most 10 mV | 3.8 mV | ff_hot | 2.7 to 3.8 mV | extracted core with the sequencer |
| test mode, decoded falling trip minus VSTORE at PG falling | at most 10 mV | 1.9 mV | ss_cold | 1.5 to 1.9 mV | extracted core with the sequencer |
| sequencer testbench, failed cases of 22 | none, at least 16 cases | 0 | | | RTL in Icarus |
| sequencer, unknown output bits after reset | none | 0 | | | RTL in Icarus |
| sequencer setup and hold slack, ss and ff Liberty, 5% derate | at least 0 | 76.99 and 0.207 ns | ss and ff | | routed, OpenROAD |
| sequencer detailed-route violations | none | 0 | | | routed, OpenROAD |
| VSTORE peak, cold start straight into 0 dBm, 10 pF (project) | at most 1.8 V | 1.674 V | ff_hot | 1.360 to 1.674 V | extracted core |
| VSTORE peak after start-up, 0 dBm, 10 pF (project) | at most 1.8 V | 1.702 V | tt | 1.648 to 1.702 V | extracted core |
| gate stress at 0 dBm available, whole run (project) | at most 1.95 V | 1.941 V | tt | 1.851 to 1.941 V | extracted core |
| undershoot after a 1 dB RF step, ss_cold and ff_hot (project) | at most 30% of the rise | 5.0% | ss_cold | 1.4 to 5.0% | extracted core |
| overshoot after a 100 uA load step, ss_cold and ff_hot (project) | at most 30% of the dip | 19.6% | ff_hot | -1.9 to 19.6% | extracted core |
| own RF-off current at 1.45 V, ff_hot (project) | at most 3 uA | 2.55 uA | ff_hot | | extracted core |
| own current at 1.45 V 10 us after a -10 dBm carrier stops (project) | at most 3 uA | 2.77 uA | ff_hot | 1.24 to 2.77 uA | extracted core |
| model no-load level minus the transistors' at the model's sensitivity (project) | at most 30 mV | 1.5 mV | ss_cold | 0.1 to 1.5 mV | model against extracted core |
| sensitivity, VSTORE held at the rising trip (project, open) | at most -12 dBm | -10.28 dBm, unmet | ff_hot | -12.60 to -10.28 dBm | extracted core |
| efficiency at -10 dBm delivered, tt (project goal, open) | at least 55% | 54.8%, unmet | tt | | extracted core |
| efficiency at -8 dBm delivered, 11 kOhm (stretch) | at least 55% | 63.4% | tt | | extracted core |
| VRECT at -14 dBm delivered, 100 kOhm (stretch) | at least 0.80 V | 1.10 V | tt | | extracted core |
| sensitivity (stretch) | at most -15 dBm | -10.28 dBm, unmet | ff_hot | -12.60 to -10.28 dBm | extracted core |
| VSTORE peak at +5 dBm, cold and after start-up (stretch) | at most 1.8 V | 1.761 V | tt | 1.410 to 1.761 V | extracted core |
| gate stress at +5 dBm (stretch) | at most 1.95 V | 2.095 V, unmet | tt | 1.998 to 2.095 V | extracted core |
| rectifier alone, efficiency at -10 dBm delivered (signoff/rectifier.toml) | at least 30% | 45.2% | ss_cold | 45.2 to 59.1% | extracted |
| stage-0 bias from rest to within 10 mV of its equilibrium (signoff/rectifier.toml, stretch, tt only) | at most 10 us | 11 us, a lower bound, unmet | tt | | extracted |
| detector alone, rising trip (signoff/detector.toml) | 1.00 to 1.50 V | 1.148 V | ff_hot | 1.148 to 1.297 V | extracted |

At the crossings (signoff/crossings.toml, drawn cells from their extraction, VDDT at 1.6 V) the rising trip over 10 mismatch samples spans 1.081 V (ss 85 C) to 1.415 V (ff -40 C), the hysteresis is at least 139 mV (sf -40 C), iq at most 0.23 uA (fs 85 C), the switch drop at most 41.3 mV (sf -40 C), VOUT during the 10 us ramp at most 0.40 mV, PG at the top at least 1.707 V and the limiter's phase margin at least 59.2 degrees (ff -40 C, 500 uA). RF on to PG rising from the chip at rest is 0.288 us at ss 85 C and 1.095 us at ff -40 C. The own current at 1.45 V is 3.09 uA at fs 85 C, over its 3 uA, because the limiter, the detector and the load switch's driver draw 1.47, 0.96 and 0.65 uA there. The own current 10 us after the carrier stops is 1.41 uA at ss 85 C, 1.99 uA at sf -40 C, 2.17 uA at ff -40 C and 3.36 uA at fs 85 C, the last over 3 uA for the same reason. Both drawn cells pass the kit's KLayout DRC and Magic's full rules with no error and match their schematics in LVS: the rectifier is 15,405 um2 with 1,276 fF of extracted wiring, the detector 2,644 um2 with 204 fF.

Six planted faults are run, and each is caught: the detector's hysteresis switch on PG instead of PGB fails the hysteresis row, the stage-0 park path left out fails the own current after the carrier stops (182.6 uA at ff_hot), the start kick left out fails RF on to PG (2.32 us at ss_cold), stage 2's PMOS gates on their own stage's nodes fails the cold start (the model fitted to the faulty transistors reaches PG in 132.8 ms), the sequencer's rising capture on the falling PGT edge fails 19 of the 22 cases of its testbench, and a missing via3 in the rectifier's layout fails LVS. The stage-2 catch rests on the stage-0 bias that the fit's search finds (doc/design_notes.rst, Stage-2 gate fault and the stage-0 bias).

PG does not rise within 2 us at ff -40 C when the carrier starts 1, 3 or 10 ms after the tester has precharged the storage to 0.9 V, nor at ss -40 C after 1 ms: at -40 C the start kick's window and plates take 2 to 3 ms to recharge after a precharge, and plates charged that late hold V1 and the stage-0 gates high for tens of milliseconds. From the chip at rest, and after the waits at the other corners, it rises within 1.42 us. The rows stand in `signoff/pending`; doc/design_notes.rst (PG late after a precharge and a wait) records six attempts at the circuit, each of which moved a row that holds. `signoff sim signoff/precharge.toml pgwait --corner ff_cold_low --at wait=1e-3` runs one case.

The datasheet is doc/datasheet.rst, with its curves drawn by doc/plots.tcl (`make curves`, `make coldstart`, then `make plots`). The efficiency curves there predate the bias search.


### Simulation time

From the clean-clone run of `.ci/run` on commit bf62033, on 8 cores with each ngspice run on one thread. ngspice here prints a run's elapsed time for `rusage totalcputime`, which equals its CPU time with no more runs than cores. The model, coldstart and pgwait testbenches sum the times of their own ngspice runs, and the sequencer's flow, which runs no ngspice, is timed from its run folder. The whole `.ci/run` took 26.2 minutes of wall time and 109.2 CPU-minutes (user and system time); the signoff runs took 1521 s and logged 104.9 simulation minutes. The longest run is coldstart under the stage-2 fault, 5.7 minutes over eleven ngspice runs. This machine ran every testbench in about half the time that the clean-clone run on ea3166e logged (206.8 CPU-minutes then), so these minutes do not show what a slower CI host takes. The figures of the tables above are from the run on 8f7d58e; every figure of every configuration's report in the run on bf62033 equals them, and the commits between changed the documents and how the command testbenches read their files.

| configuration | testbench | runs | minutes |
|---|---|---|---|
| harvester | model (compared point with its search, fit, no-load comparison; one run a corner) | 3 | 14.1 |
| harvester | pce (power and bias searches) | 5 | 12.7 |
| harvester | limit | 6 | 12.3 |
| harvester | harvest | 4 | 11.7 |
| harvester | sens (trip ramp, then power and bias searches with VSTORE held) | 3 | 9.1 |
| harvester | trip (30 mismatch samples a corner) | 93 | 5.0 |
| harvester | coldstart (fit at tt and the model's record) | 1 | 4.9 |
| harvester | testmode | 3 | 3.2 |
| harvester | seqflow (OpenROAD flow and timing, from its run folder) | 1 | 2.0 |
| harvester | iq (with the carrier-stop case) | 3 | 1.1 |
| harvester | pgtime (the record stops once PG has risen) | 3 | 0.9 |
| harvester | startup, switch, limloop | 15 | 0.3 |
| harvester | seqbench, seqreset | 2 | 0.0 |
| harvester | coldstart under the stage-2 fault | 1 | 5.7 |
| harvester | pgtime under the start-kick fault | 3 | 1.9 |
| harvester | iq under the park fault | 3 | 1.1 |
| harvester | trip under the detector fault | 3 | 0.3 |
| harvester | make sim BENCH=trip CORNER=ss TEMP=-40, the first command | 1 | 0.1 |
| precharge | pgwait (the wait, then the carrier by .ic) | 9 | 8.8 |
| crossings | trip (10 mismatch samples a crossing) | 40 | 2.2 |
| crossings | iq, startup, switch, limloop | 20 | 1.7 |
| crossings | pgtime | 2 | 0.9 |
| rectifier | bias_settle (bias search, then up to 11 us from rest; tt only) | 1 | 4.8 |
| rectifier | pce_rectifier | 3 | 2.2 |
| detector | trip_detector | 3 | 0.0 |
| total, rows rounded (104.9 logged and 2.0 for the flow) | | 231 | 107.0 |

## Blocks

| block | file | function |
|---|---|---|
| rectifier | cells/rectifier.spice, layout/rectifier.tcl | stage-0 bias network with a start kick that takes its gates below V1 when a carrier starts and a park path that returns them to V1 when it stops, two cross-coupled stages on 2 pF MIM couplers, an RF clamp across stage 1's nodes, decoupling on V1 and VSTORE; drawn |
| detector | cells/detector.spice, layout/detector.tcl | self-biased Schmitt trigger on VSTORE, its trip set by the current ratio of a pfet_01v8 against a pfet_01v8_lvt chain, outputs PG and PGB; drawn |
| limiter | cells/limiter.spice | temperature-compensated reference ladder with a start-up current, the CLAMP drive with its own threshold, and a shunt from VSTORE to ground |
| load_switch | cells/load_switch.spice | 460 um PMOS switch from VSTORE to VOUT and its driver |
| pg_shifter | cells/pg_shifter.spice | PG to PGT in the tester's VDDT domain, low unless PG is high |
| harvester | cells/harvester.spice | top level, with estimated wire loads on the nets between blocks |
| model | model/harvester.va, model/fit.tcl | envelope model of the whole harvester in Verilog-A, with the rectifier's reverse conduction near open circuit, and its fit from loaded and held no-load runs of the transistors at each corner |

The off-chip network (50 Ohm source, lattice balun and shunt inductor, every element of Q 30) is benches/rf_network.spice. It is tuned once at tt for -10 dBm delivered into 11 kOhm on the extracted core, and is kept at every corner.

The drawn cells are simulated from their extraction. For the rectifier, whose extraction writes every finger as a device, layout/merge_fingers.tcl folds the parallel fingers into one line each (same junction totals, same wiring capacitors), which signoff compares with the schematic before it simulates it. doc/rectifier_layout.png and doc/detector_layout.png are drawn by layout/plot.py (`klayout -zz -rd cell=rectifier -r layout/plot.py`) from the GDS that `make layout` writes.

## Use

Every command is a make target, run from the project root.

| command | does |
|---|---|
| `make sim BENCH=pce CORNER=ss TEMP=-40 PIN=-10` | one testbench at one corner (CORNER tt, ss or ff; TEMP moves the temperature; PIN is the delivered power for pce and the available power for pgtime, harvest and limit; SAMPLES=30 adds mismatch samples where the testbench has them). It first builds the layout, extraction, model and sequencer where they are missing or older than their sources |
| `make layout` | draws the rectifier and the detector in Magic from the kit's device generators, into build/layout/ |
| `make extract` | the drawn cells' match and capacitance extraction by `signoff extract`, and the rectifier's folded netlist in build/merged/ |
| `make test` | the project's test command: layout and extraction, `signoff run` on every configuration, the open items, the unit tests and the simulation time per testbench |
| `make model` | compiles the envelope model model/harvester.va with OpenVAF into build/model/harvester.osdi, which every simulation of signoff/harvester.toml loads |
| `make coldstart PIN=-10 CSTORE=1u` | the envelope model from empty storage at tt, fitted from that corner's transistors (PIN is the available power in dBm, CSTORE the storage); the record is coldstart.dat in the run folder |
| `make testmode CORNER=ss` | the testmode testbench at one corner, as `make sim BENCH=testmode` (CORNER tt, ss or ff; TEMP moves the temperature) |
| `make rtl` | compiles rtl/sequencer.sv with Icarus into build/rtl/sequencer.vvp, which the testmode testbench loads |
| `make seq` | the sequencer's two Icarus testbenches and its OpenROAD flow, outside signoff |
| `make curves` | the datasheet's sweeps on the extracted core (efficiency against delivered power and load, trips against temperature), into build/curves/ |
| `make plots` | the datasheet's PNG curves from `make curves` and `make coldstart`, each run first where its output is missing, and the layout pictures, by doc/plots.tcl (needs gnuplot) |

| configuration | kind | holds |
|---|---|---|
| signoff/harvester.toml | models | every locked row, on the whole circuit with both drawn cells extracted, the model, test mode and the sequencer's command testbenches, project rows (the sensitivity and the efficiency goal among them), and the planted faults of the detector, stage 2, the stage-0 park path, the start kick and the sequencer |
| signoff/precharge.toml | models | RF on to PG after the tester's 1 us precharge to 0.9 V and a wait with RF off (benches/pgwait.tcl), at tt, ss_cold, ff_hot, ff -40 C with resistors and capacitors low and ss 85 C, as the specification's PG row |
| signoff/crossings.toml | models | the short testbenches at ff -40 C, ss 85 C, sf -40 C and fs 85 C with VDDT at 1.6 V, the own currents at 1.45 V among them, as project rows, with the drawn cells from their extraction |
| signoff/rectifier.toml | analog | the drawn rectifier: DRC, LVS, extraction, its efficiency alone, the stage-0 bias's settling from rest (stretch), and the missing-via fault |
| signoff/detector.toml | analog | the drawn detector: DRC, LVS, extraction and its rising trip alone |

The testbenches are plain ngspice decks in benches/. Figures that need more than a simulator measure are computed from the waveform by benches/measure.tcl. Its tests, and those of benches/cputime.tcl, benches/pgwait.tcl and layout/merge_fingers.tcl, are in tests/ (`tclsh tests/run.tcl`). benches/pgwait.tcl runs benches/precharge.sp with RF off at a 200 ns step for the wait, and starts benches/pgtime.sp from every chip node's end value by .ic (ngspice's wrnodev). The testmode testbench runs the extracted core with the sequencer in Icarus, inside ngspice through its d_cosim model, and reads the trips from the counts shifted out on TDO in the deck itself. Its tester and reading are the included files benches/testmode_tester.spice and benches/testmode_read.spice, which tests/testmode.test also runs on set trips.

## Test-mode sequencer

The sequencer (rtl/sequencer.sv) counts TCLK cycles from the release of TRST_N and shifts the counts at the two PGT edges out on TDO.

| port | direction | function |
|---|---|---|
| clk | input | TCLK, 10 MHz |
| rst_n | input | TRST_N, asynchronous and active low, released at count zero |
| pgt | input | PGT, asynchronous, through a two-flop synchroniser |
| tdo | output | rising count, then falling count, 12 bits each, MSB first from the edge where done rises |
| done | output | rises after the falling capture or when the count saturates at 4095, and stays high |

A capture needs two equal synchronised samples, so a one-clock glitch is ignored. The rising capture is armed once PGT has been low for 16 clocks at count 900 or above, and the falling capture once PGT has been high for 16 clocks after the rising capture. For a 10 V/ms ramp that starts at release, a rising count N reads as a trip of N - 3 mV and a falling count as 3603 - N mV, within 1 mV. A count of 4095 means that no trip was seen.

| file | holds |
|---|---|
| rtl/sequencer_tb.sv | self-checking testbench, 22 named cases around a model of the tester's ramp and the detector |
| rtl/sequencer_reset_tb.sv | reset from an unknown state, counting unknown output bits through release and a run |
| rtl/simulate.tcl | compiles and runs either testbench in Icarus Verilog |
| flow/config.mk, flow/sequencer.sdc | ORFS on sky130hd, repaired at ss -40 C 1.60 V and ff -40 C 1.95 V, on a 100 um square die |
| flow/run.tcl, flow/sta.tcl, flow/reports.tcl | the stock flow in build/flow, then OpenSTA at each Liberty corner alone with a 5% derate and the extracted parasitics |

| figure | limit | value |
|---|---|---|
| failed cases of the testbench | 0 | 0 of 22 |
| unknown output bits after reset | 0 | 0 |
| worst setup slack | at least 0 | 76.989 ns (ss) |
| worst hold slack | at least 0 | 0.207 ns (ff) |
| detailed-route violations | 0 | 0 |
| logic cells, fill and tap cells excluded | | 232 cells, 3298 um2 |

These figures are from the clean-clone CI runs above. The testbenches take about a second, and the flow took 2.0 minutes on the one core that signoff gives a run in the run on bf62033, and 4.1 to 4.7 minutes in the earlier runs on the slower machine. `make seq` runs the three outside signoff. The planted fault, a rising capture on the falling PGT edge, fails 19 of the 22 cases.

## Tools

The project needs the design machine's tools: `signoff` (the sign-off command, whose last line must read SIGNOFF PASS), ngspice 45 with its Icarus bridge (ivlng.so, for d_cosim), Icarus Verilog 13, OpenVAF (run by `make model`), OpenROAD with OpenSTA, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` (the sequencer's flow), Magic and netgen (run by `make layout` and by signoff), KLayout (the flow's GDS and the layout pictures), Tcl 8.6 with tcltest, and the SKY130 PDK under `$PDK_ROOT`. gnuplot draws the datasheet's curves and is needed only by `make plots`, which CI does not run. `.ci/run` installs Tcl and make from Debian's packages, checks that the rest is there, and then runs `make test`.

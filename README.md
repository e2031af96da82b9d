# kakharvestfront

kakharvestfront is a 900 MHz RF energy-harvesting front end in SKY130 for a battery-less condition-monitoring tag. A differential carrier at RFP and RFN, delivered by an off-chip balun and match, is rectified by a two-stage self-compensated cross-coupled rectifier onto the storage node VSTORE. A self-biased detector asserts PG once the storage is charged, and a PMOS load switch then connects VSTORE to the duty-cycled sensor at VOUT. A shunt limiter keeps VSTORE at or below 1.8 V. In test mode a tester ramps VSTORE and reads the detector trips through a level shifter and a small sequencer.

The project's sign-off is the `signoff` command installed on the design machine. It runs the testbenches at every corner and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

```
 50 ohm    balun    match    |RFP   rectifier            |VSTORE    load_switch          |VOUT
 source -- Q 30 ---- Q 30 ---|RFN   stage-0 bias,        +--------> driver + PMOS ------>|  sensor
 (bench)   (bench)  (bench)  |      stage 1, stage 2     |    |           ^ PG           |
                             |                           |    +--> limiter               |
                                                         +--> detector --+---------------|PG
                                                                         +--> pg_shifter --|PGT
```

## Results

Every figure below is from `.ci/run` on a clean clone (`make test`, which runs `signoff run signoff/harvester.toml -j 8`), on the schematic view with estimated wire loads. No layout is drawn yet, so no figure is from an extracted netlist, although the specification judges efficiency, vrect and the power-good time on the extracted core. The worst corner is given, with the spread over tt, ss_cold (ss, -40 C) and ff_hot (ff, 85 C).

| figure | limit (the specification's unless marked) | worst | corner | spread | view |
|---|---|---|---|---|---|
| efficiency at -10 dBm delivered, 11 kOhm | at least 30% | 41.6% | ss_cold | 41.6 to 58.4% | schematic |
| VRECT at -10 dBm delivered, 11 kOhm | at least 0.56 V | 0.676 V | ss_cold | 0.676 to 0.801 V | schematic |
| RF on to PG rising, -10 dBm available, 10 pF from 0.9 V | at most 2 us | 0.55 us | ss_cold | 0.13 to 0.55 us | schematic |
| rising trip, slow ramp | 1.00 to 1.50 V | 1.256 V | ss_cold | 1.184 to 1.256 V | schematic |
| hysteresis | 80 to 300 mV | 142 mV | ss_cold | 142 to 179 mV | schematic |
| rising trip, 30 mismatch samples a corner | 1.00 to 1.50 V | 1.152 V | ff_hot | 1.152 to 1.306 V | schematic |
| hysteresis, 30 mismatch samples a corner | 80 to 300 mV | 124 mV | ss_cold | 124 to 201 mV | schematic |
| quiescent current at 0.9 V after a rising ramp, tt | at most 1 uA | 0.075 uA | tt | | schematic |
| quiescent current at 0.9 V after a rising ramp, ff_hot | at most 3 uA | 0.43 uA | ff_hot | | schematic |
| load-switch drop at 1 mA, VSTORE 1.2 V | at most 50 mV | 34.0 mV | ss_cold | 16.0 to 34.0 mV | schematic |
| PG cycles from empty storage, 10 us | at least 2 | 4 | tt | | schematic |
| PG cycles from 0.9 V, 6 us | at least 2 | 2 | ff_hot | 2 to 3 | schematic |
| VOUT while VSTORE ramps to 0.95 V, 10 us and 10 ms ramps | at most 50 mV | 0.38 mV | ff_hot | | schematic |
| PG at the top of the ramp | at least 1.62 V | 1.717 V | ff_hot | 1.717 to 1.769 V | schematic |
| VSTORE peak, RF stepped to 0 dBm after start-up, 10 pF (project) | at most 1.8 V | 1.792 V | ss_cold | 1.711 to 1.792 V | schematic |
| own RF-off current at 1.45 V (project) | at most 3 uA | 1.38 uA | ff_hot | | schematic |
| gate stress at 0 dBm available (project) | at most 1.95 V | 2.03 V, unmet | ss_cold | 1.97 to 2.03 V | schematic |
| efficiency at -8 dBm delivered, 11 kOhm (stretch) | at least 55% | 65.7% | tt | | schematic |
| VRECT at -14 dBm delivered, 100 kOhm (stretch) | at least 0.80 V | 1.32 V | tt | | schematic |

The cold start on the model, the model's agreement, test mode and the sequencer's rows are not built yet and stand in `signoff/pending` with the rest of the open items. `.ci/run` on a clean clone took about 13 minutes of wall time on 8 cores, of which `signoff run` took 720 s.

## Blocks

| block | file | function |
|---|---|---|
| rectifier | cells/rectifier.spice | stage-0 bias network and two cross-coupled stages on 2 pF MIM couplers, decoupling on V1 and VSTORE |
| detector | cells/detector.spice | self-biased Schmitt trigger on VSTORE, outputs PG and PGB |
| limiter | cells/limiter.spice | shunt from VSTORE to ground that holds VSTORE at or below 1.8 V |
| load_switch | cells/load_switch.spice | 460 um PMOS switch from VSTORE to VOUT and its driver |
| pg_shifter | cells/pg_shifter.spice | PG to PGT in the tester's VDDT domain, low unless PG is high |
| harvester | cells/harvester.spice | top level, with estimated wire loads |

The off-chip network (50 Ohm source, lattice balun and shunt inductor, every element of Q 30) is benches/rf_network.spice. It is tuned once at tt for -10 dBm delivered into 11 kOhm and passes about 74% of the available power there.

## Use

Every command is a make target, run from the project root.

| command | does |
|---|---|
| `make sim BENCH=pce CORNER=ss TEMP=-40 PIN=-10` | one testbench at one corner (CORNER tt, ss or ff; TEMP moves the temperature; PIN is the delivered power for pce and the available power for pgtime, harvest and limit) |
| `make test` | the project's test command: `signoff run` on every configuration, the open items, and the measurement tests |
| `make layout`, `make extract` | not built yet, they fail with a message |
| `make model`, `make coldstart` | not built yet, they fail with a message |
| `make testmode` | not built yet, it fails with a message |

The testbenches are plain ngspice decks in benches/. Figures that need more than a simulator measure are computed from the waveform by benches/measure.tcl, whose tests are in tests/ (`tclsh tests/run.tcl`).

## Tools

The project needs the design machine's tools: `signoff` (the sign-off command), ngspice 45, Tcl 8.6 with tcltest, and the SKY130 PDK under `$PDK_ROOT`. `.ci/run` installs Tcl and make from Debian's packages and then runs `make test`.

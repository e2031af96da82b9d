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

RESULTS_TABLE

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

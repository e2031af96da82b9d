kakharvestfront
===============

900 MHz RF energy-harvesting front end in SKY130

kakharvestfront turns a differential 900 MHz carrier into stored charge and supplies a duty-cycled sensor through a power-good switch. It is meant for a battery-less condition-monitoring tag whose antenna reaches the chip through an off-chip balun and L-match. The rectifier is a two-stage self-compensated cross-coupled differential rectifier: each stage's PMOS gates take their bias from the stage below, so the gates keep their full dynamic drive while their DC level drops by VSTORE/2. A self-biased Schmitt-trigger detector asserts PG once the storage is charged, and a PMOS load switch then connects VSTORE to the sensor at VOUT. A limiter keeps VSTORE within 0 to 1.8 V, first through an RF clamp across the first rectifier stage and then through a shunt. In test mode a tester ramps VSTORE and supplies a clock, and a small sequencer returns the counts of the rising and falling trips on a serial output, so the thresholds are measured without any analog instrument.

The IP is delivered as SPICE subcircuits (cells/), Magic layout scripts for the drawn core (layout/), the synthesisable sequencer (rtl/sequencer.sv) and a Verilog-A envelope model (model/harvester.va).

Block diagram
-------------

::

    50 ohm    balun    match    |RFP   rectifier (drawn)     |VSTORE    load_switch          |VOUT
    source -- Q 30 ---- Q 30 ---|RFN   stage-0 bias,         +--------> driver + PMOS ------>|  sensor
                                |      stage 1 + RF clamp,   |    |           ^ PG           |
                                |      stage 2               |    +--> limiter: shunt        |
                                |           ^ CLAMP          |         and CLAMP drive       |
                                                             +--> detector (drawn) --+-------|PG
                                                                                     +--> pg_shifter --|PGT
                                               TCLK, TRST_N, PGT --> sequencer --> TDO, DONE

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - function
   * - RFP, RFN
     - input
     - RF
     - differential carrier input, DC ground through the off-chip balun
   * - VSTORE
     - inout
     - 0 to 1.8 V
     - rectifier output and storage capacitor; forced by the tester in test mode
   * - VOUT
     - output
     - VSTORE
     - switched sensor supply, connected to VSTORE while PG is high
   * - PG
     - output
     - VSTORE
     - power good, high from the rising trip until the falling trip
   * - PGT
     - output
     - VDDT
     - PG level-shifted to the tester's supply, low unless PG is high
   * - VDDT
     - supply
     - 1.6 to 1.95 V
     - tester supply of the level shifter and the sequencer, grounded in the field
   * - GND
     - supply
     -
     - ground and substrate
   * - TCLK
     - input
     - VDDT
     - sequencer clock, 10 MHz in test mode
   * - TRST_N
     - input
     - VDDT
     - sequencer reset, active low; its release is count zero
   * - TDO
     - output
     - VDDT
     - serial trip counts, MSB first
   * - DONE
     - output
     - VDDT
     - high once the counts are shifting out

The analog subcircuit is ``harvester rfp rfn vstore vout pg pgt vddt gnd``. The sequencer is ``sequencer clk rst_n pgt tdo done`` on TCLK, TRST_N, PGT, TDO and DONE.

Operation
---------

The carrier reaches RFP and RFN through an off-chip lattice balun and a shunt inductor, tuned once at the typical corner for −10 dBm delivered into 11 kOhm and kept at every corner. At that point the pins read 3.17 kOhm in parallel with 196 fF. Stage 1 of the rectifier runs from GND to the internal node V1 and stage 2 from V1 to VSTORE. A stage-0 bias network biases stage 1's PMOS gates about half a diode below ground, so both stages gain the same static bias. Without a carrier those gates rest at V1, where stage 1 is off and draws nothing from the storage. When a carrier starts, a capacitive kick takes them about 0.6 of VSTORE below V1 within about 0.1 us, and the bias network then holds them at its own level. When the carrier stops, a park path returns them to V1 within about 0.5 us. Efficiency is the power into the load over the power delivered to RFP and RFN, so the loss of the matching network is excluded.

PG rises when VSTORE passes the rising trip and falls when VSTORE drops below the falling trip, one hysteresis lower. The detector holds PG low from VSTORE of about 0.3 V upward, and the switch driver holds the switch's gate at VSTORE from 0 V, so VOUT stays off while the storage charges. While PG is high the load switch connects VSTORE to VOUT. The sensor then runs from the storage until VSTORE falls to the falling trip, and the cycle repeats as long as the carrier lasts.

Below its knee the limiter draws only its own bias. Above its own threshold the CLAMP output turns on an NMOS across stage 1's nodes, which keeps the peak of VSTORE at 1.65 to 1.71 V after start-up at 0 dBm available, and the shunt from VSTORE to GND holds the ceiling of 1.8 V. With RF off neither conducts at the storage voltages of normal use.

Electrical characteristics
--------------------------

Every figure below comes from `signoff run signoff/harvester.toml`, run by `.ci/run` on a clean clone of commit 8f7d58e, and the rows after a precharge from `signoff run signoff/precharge.toml` in the same run. Efficiency figures are taken with the stage-0 bias at its own equilibrium, which the testbench searches at each corner. Minimum and maximum are taken over the corners tt (27 C), ss_cold (ss, −40 C, resistors and capacitors high) and ff_hot (ff, 85 C, low), and typical is tt. The storage ceiling is 1.8 V at every corner and VDDT is 1.8, 1.6 and 1.95 V. The view says what was simulated. Extracted core means the rectifier and detector from their layouts and the limiter, load switch and level shifter from their schematics. Extracted detector means the same without the rectifier, which the trip testbench leaves out. The limit column is the specification's unless marked (project) or (stretch).

.. list-table::
   :header-rows: 1
   :widths: 30 24 8 8 8 6 16 16

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit
     - testbench, view
   * - efficiency
     - −10 dBm delivered, 11 kOhm
     - 45.4
     - 54.8
     - 59.0
     - %
     - at least 30
     - pce, extracted core
   * - VRECT
     - −10 dBm delivered, 11 kOhm
     - 0.707
     - 0.780
     - 0.806
     - V
     - at least 0.56
     - pce, extracted core
   * - efficiency
     - −8 dBm delivered, 11 kOhm, tt
     -
     - 63.4
     -
     - %
     - at least 55 (stretch)
     - pce, extracted core
   * - VRECT
     - −14 dBm delivered, 100 kOhm, tt
     -
     - 1.10
     -
     - V
     - at least 0.80 (stretch)
     - pce, extracted core
   * - RF on to PG rising
     - −10 dBm available, 10 pF at 0.9 V, chip at its RF-off operating point (an endless wait), no load
     - 0.339
     - 0.375
     - 0.375
     - us
     - at most 2
     - pgtime, extracted core
   * - RF on to PG rising after a precharge
     - as above, 10 pF ramped to 0.9 V in 1 us and held with RF off for 1 ms (ff_hot, ss 85 C) or 0.1 ms (tt)
     - 0.290
     - 1.42
     - 1.42
     - us
     - at most 2
     - pgwait, extracted core
   * - RF on to PG rising after a precharge, −40 C
     - as above, held for 1, 3 or 10 ms, ff −40 C with resistors and capacitors low, and ss_cold
     - 0.416
     -
     - no PG
     - us
     - at most 2, open
     - pgwait, extracted core
   * - cold start to PG rising
     - −10 dBm available, 1 uF from empty, tt
     -
     - 28.3
     -
     - ms
     - at most 100
     - coldstart, model fitted at tt
   * - rising trip
     - 10 V/ms ramp, no RF
     - 1.147
     - 1.229
     - 1.296
     - V
     - 1.00 to 1.50
     - trip, extracted detector
   * - falling trip
     - 10 V/ms ramp, no RF
     - 0.975
     - 1.060
     - 1.131
     - V
     -
     - trip, extracted detector
   * - hysteresis
     - 10 V/ms ramp, no RF
     - 165.0
     - 168.7
     - 171.6
     - mV
     - 80 to 300
     - trip, extracted detector
   * - rising trip with mismatch
     - 10 V/ms ramp, no RF, 30 samples a corner
     - 1.122
     -
     - 1.332
     - V
     - 1.00 to 1.50
     - trip, extracted detector
   * - hysteresis with mismatch
     - 10 V/ms ramp, no RF, 30 samples a corner
     - 154.3
     -
     - 181.1
     - mV
     - 80 to 300
     - trip, extracted detector
   * - quiescent current
     - VSTORE 0.9 V after a rising ramp, RF off, tt
     -
     - 0.061
     -
     - uA
     - at most 1
     - iq, extracted core
   * - quiescent current
     - as above, ff_hot
     -
     -
     - 0.19
     - uA
     - at most 3
     - iq, extracted core
   * - own current at 1.45 V
     - RF off, ff_hot
     -
     -
     - 2.55
     - uA
     - at most 3 (project)
     - iq, extracted core
   * - own current at 1.45 V after the carrier
     - 10 us after −10 dBm available stops, stage-0 bias pumped
     - 1.24
     - 1.86
     - 2.77
     - uA
     - at most 3 (project)
     - iq, extracted core
   * - sensitivity
     - available power at which VSTORE with no load settles at the rising trip
     - −12.60
     - −11.47
     - −10.28
     - dBm
     - at most −12 (project), unmet
     - sens, extracted core
   * - load-switch drop
     - 1 mA, VSTORE 1.2 V
     - 16.0
     - 20.5
     - 34.0
     - mV
     - at most 50
     - switch, schematic
   * - VOUT during a ramp of VSTORE to 0.95 V
     - 10 us and 10 ms ramps
     -
     -
     - 0.38
     - mV
     - at most 50
     - startup, extracted core
   * - PG at the top of the ramp
     - VSTORE 1.8 V ramp
     - 1.733
     -
     - 1.745
     - V
     - at least 1.62
     - startup, extracted core
   * - PG cycles
     - 100 pF held at 0.9 V with RF off until the carrier starts, 20 kOhm sensor, 6 us of −10 dBm available
     - 2
     - 2
     - 2
     -
     - at least 2
     - harvest, extracted core
   * - PG cycles
     - as above from empty, 9 us, tt
     -
     - 3
     -
     -
     - at least 2
     - harvest, extracted core
   * - highest VSTORE
     - 0 dBm available, 10 pF, no load, from empty
     - 1.360
     - 1.657
     - 1.674
     - V
     - at most 1.8 (project)
     - limit, extracted core
   * - highest VSTORE
     - 0 dBm available, 10 pF, no load, after start-up
     - 1.648
     - 1.702
     - 1.702
     - V
     - at most 1.8 (project)
     - limit, extracted core
   * - highest gate voltage of a rectifier device
     - 0 dBm available, whole run
     - 1.851
     - 1.941
     - 1.941
     - V
     - at most 1.95 (project)
     - limit, extracted core
   * - limiter phase margin
     - 10 pF, 10 and 500 uA
     - 59.9
     -
     - 85.0
     - deg
     - at least 45
     - limloop, schematic (limiter alone)
   * - model efficiency error
     - −10 dBm delivered, 11 kOhm
     - 0.33
     - 0.33
     - 1.60
     - points
     - at most 5
     - model, model against extracted core
   * - test-mode rising-trip error
     - ramp started 0.2 us after release
     - 2.7
     - 3.8
     - 3.8
     - mV
     - at most 10
     - testmode, extracted core with the sequencer
   * - test-mode falling-trip error
     - ramp started 0.2 us after release
     - 1.5
     - 1.9
     - 1.9
     - mV
     - at most 10
     - testmode, extracted core with the sequencer

At the four temperature crossings (ff −40 C, ss 85 C, sf −40 C and fs 85 C, VDDT 1.6 V, drawn cells from their extraction, `signoff run signoff/crossings.toml`) the rising trip over 10 mismatch samples spans 1.081 to 1.415 V and the hysteresis is at least 139 mV. RF on to PG rising from the chip at rest is 0.29 us at ss 85 C and 1.09 us at ff −40 C. The own current at 1.45 V with RF off is 3.09 uA at fs 85 C, over the 3 uA of the fast hot corner, and 10 us after a −10 dBm carrier stops it is 3.36 uA there, for the same reason. Both are open items.

PG does not rise within 2 us at ff −40 C (resistors and capacitors low) when the carrier starts 1, 3 or 10 ms after the tester has ramped the storage to 0.9 V in 1 us and held it there with RF off, nor at ss −40 C after 1 ms; at ss −40 C it rises 0.45 and 0.42 us after 3 and 10 ms (`signoff run signoff/precharge.toml`, extracted core). At −40 C the start kick's window and plates take 2 to 3 ms to recharge after such a precharge, and plates charged that late hold V1 and the stage-0 gates high for tens of milliseconds. From the RF-off operating point, the end of an endless wait, PG rises 1.26 us after RF on at ff −40 C with resistors and capacitors low (pgtime, `signoff sim signoff/harvester.toml pgtime --corner ff_hot --at temp=-40`); waits between 10 ms and that were not run. This row of the specification is unmet.

.. list-table:: Sequencer, sky130_fd_sc_hd at 10 MHz
   :header-rows: 1

   * - figure
     - value
     - limit
     - testbench
   * - testbench cases, failures
     - 22, 0
     - at least 16, none
     - seqbench (Icarus)
   * - unknown output bits after reset
     - 0
     - none
     - seqreset (Icarus)
   * - worst setup slack, ss −40 C 1.60 V and ff −40 C 1.95 V, 5% derate
     - 76.99 ns
     - at least 0
     - seqflow (OpenROAD, routed)
   * - worst hold slack, same corners
     - 0.207 ns
     - at least 0
     - seqflow (OpenROAD, routed)
   * - detailed-route violations
     - 0
     - none
     - seqflow
   * - cells, area
     - 232 cells, 3,298 um² without fill and taps, on a 100 um by 100 um die
     -
     - seqflow

Typical characteristics
-----------------------

The curves below were made by `make curves` (signoff sim of the pce and trip testbenches on the extracted core, the trips without mismatch) and `make coldstart PIN=-10 CSTORE=1u` (the model, fitted at tt), and drawn by `make plots` (doc/plots.tcl). The two efficiency curves and the cold start were made on commit 5aa4924, when the efficiency testbench started the stage-0 bias at −0.34 V and the model had no reverse-conduction term. They have not been redrawn since, so they run up to about 2 points higher than the tables above at tt and ss_cold.

.. image:: efficiency_power.png
   :alt: efficiency against delivered power at 11 kOhm

Efficiency against delivered power into 11 kOhm at the three corners. At tt and ff_hot the efficiency peaks near −8 dBm.

.. image:: efficiency_load.png
   :alt: efficiency and VRECT against load at -10 dBm

Efficiency and VRECT against load at −10 dBm delivered, tt. Above about 40 kOhm VRECT approaches the rectifier's open-circuit voltage at this power (1.43 V in the model's fit at tt) and the efficiency falls, so a lighter load gains little storage voltage.

.. image:: trips.png
   :alt: rising and falling trips against temperature

Rising and falling trips against temperature for the three process corners on the 10 V/ms ramp, without mismatch.

.. image:: coldstart.png
   :alt: cold start of 1 uF at -10 dBm available on the model

VSTORE and PG from empty 1 uF storage at −10 dBm available, envelope model fitted at tt. PG rises after 27.6 ms (28.3 ms with the present model, table above).

Application information
-----------------------

Carrier pauses and sensitivity
   When the reader pauses, the stage-0 bias would keep the rectifier's stack conducting from the storage. A detector on stage 1's swing kicks the park path at the carrier's end, which returns the bias to V1 within about 0.5 us, so 10 us after the carrier stops the chip draws at most 2.77 uA from 1.45 V at the three corners (1.86 uA at tt). The tag wakes only where the storage with no load settles above the rising trip: −11.5 dBm available at tt, −12.6 dBm at ss_cold and −10.3 dBm at ff_hot through the network of the testbenches. Below that power PG does not rise, whatever the storage.

Storage sizing
   The sensor runs from the charge that the storage gives up between the two trips, so the storage capacitor must hold the sensor's whole active period within the hysteresis. The switch's turn-on charge and the charge into CVOUT take at most a quarter of the hysteresis (see below), which leaves three quarters for the sensor::

      CSTORE >= ISENSOR * tON / (0.75 * VHYS,min)

   Here VHYS,min is 80 mV, the specification's least hysteresis, because the figures above are read on a 10 V/ms ramp and a sensor drains the storage far more slowly, where the hysteresis is narrower. A sensor that draws 100 uA for 1 ms therefore needs at least 1.67 uF. Charge that the rectifier delivers during the active period comes on top, and is ignored here. The storage capacitor's leakage at 1.2 V adds to the quiescent current.

Sensor input capacitance
   CVOUT must be at most CSTORE/100. At turn-on the switch takes 0.67 to 0.80 pC and CVOUT takes its share of the storage's charge. Both together dip VSTORE by at most a quarter of 144 mV, the least hysteresis on the 10 V/ms ramp, so PG does not fall back at turn-on.

Input power range
   The limiter and the RF clamp hold VSTORE at or below 1.8 V and the peak gate voltage of every rectifier device at or below 1.95 V up to 0 dBm available, at every corner, after start-up and from a cold start with 10 pF. At +5 dBm available VSTORE is still held below 1.8 V, but the gate voltage of the rectifier reaches 2.09 V, so inputs above 0 dBm available are outside the rated range.

Matching network
   The balun and shunt inductor are tuned for the pins' 3.17 kOhm in parallel with 196 fF. The values used for every figure of this datasheet are: lattice inductors 66.6 nH and capacitors 0.469 pF, shunt inductor 160 nH across the pins, each with Q 30 at 900 MHz, from a 50 Ohm source. The network passes 55 to 70% of the available power to the pins.

Test mode
---------

In production test the detector's trips are read without an analog measurement. The tester forces a ramp on VSTORE and supplies a clock, and the sequencer counts clock cycles from the start of the ramp to each edge of PGT. One count is 1 mV, because the ramp rises at 10 V/ms and the clock runs at 10 MHz.

.. list-table:: Test conditions
   :header-rows: 1

   * - item
     - value
   * - VDDT
     - 1.6 to 1.95 V
   * - TCLK
     - 10 MHz
   * - VSTORE ramp
     - 0 V to 1.8 V and back to 0 V, 10 V/ms each way (360 us), from a source of at most 100 Ohm
   * - ramp start
     - within 0.2 us after TRST_N is released
   * - RF input
     - off, RFP and RFN at ground through the balun
   * - VOUT
     - open

The procedure is:

1. Hold TRST_N low with TCLK running, RF off, VOUT open and VSTORE forced to 0 V.
2. Release TRST_N. The release is count zero.
3. Start the ramp within 0.2 us of the release.
4. Wait for DONE. It rises after the falling trip, or 409.5 us after the release if no fall was seen.
5. Sample TDO at the falling edge of TCLK, starting at the first falling edge at which DONE is high, for 24 clocks. The first 12 bits are the rising count NRISE and the last 12 the falling count NFALL, each MSB first.

The trips are decoded as::

   VRISE = (NRISE - 3) mV
   VFALL = (3603 - NFALL) mV
   VHYS  = VRISE - VFALL

The decoded trips are those of the 10 V/ms ramp, which reads the hysteresis wider than a slow ramp does. The specification's limits are set on a slow ramp, so a tester that compares the decoded figures with those limits needs a guard band.

The constant 3 is the sequencer's fixed latency (two synchroniser stages and one glitch-filter sample). A count of 4095 means that the edge was not seen: PGT never rose after being low for 16 clocks past count 900 (0.9 V), or never fell after being high for 16 clocks.

The ramp must start within 0.2 us of the release, because the count runs from the release and not from the ramp. A ramp that starts td late reads the rising trip high by td × 10 V/ms and the falling trip low by the same amount, and so the hysteresis too large by twice that. At 0.2 us that is 2 mV on each trip. With VOUT open the 100 Ohm source costs about 1.5 mV at the rising trip, where the detector switches. A load on VOUT would add its current through the source (11 mV into 10 kOhm), so VOUT must stay open. At the top of the ramp the limiter's shunt draws about 0.5 mA, which the tester must supply, and VSTORE stays about 50 mV below the source there without affecting the trips.

The sequencer ignores PGT until the count reaches 900 and PGT has then been low for 16 clocks, so a PGT that is high at release, or pulses while VSTORE is low, cannot be taken for the rising trip. A PGT pulse shorter than one clock period is never captured.

Envelope model
--------------

model/harvester.va (module ``harvester_env rf vstore vout pg gnd``) follows the harvester's envelope, not its carrier, so records of tens of milliseconds run in seconds. `make model` compiles it with OpenVAF into build/model/harvester.osdi, which ngspice loads as an OSDI device. The voltage on RF is the available power in microwatts. The model contains the network as a delivered-to-available factor, the rectifier as an open-circuit voltage and output resistance that depend on the delivered power, the limiter as a soft clamp, the load switch as a resistance, the quiescent current, and the detector with its hysteresis held as a continuous state. Its parameters are fitted at each corner from transistor runs of the extracted core (`signoff sim signoff/harvester.toml model --corner CORNER`), and the fitted values are printed by that run. doc/design_notes.rst gives the equations and the fit.

The model's efficiency at −10 dBm delivered into 11 kOhm, a point that the fit excludes, agrees with the transistors within the figures of the table below. `make coldstart PIN=-10 CSTORE=1u` fits the model at tt and runs it from empty storage; its record is the curve in Typical characteristics.

Sequencer
---------

rtl/sequencer.sv is synthesisable SystemVerilog for the sky130_fd_sc_hd library at 10 MHz. It contains a two-flop synchroniser on PGT, a 12-bit count from the release of TRST_N that stops at 4095, the two armed captures and a 24-bit shift register. TRST_N clears every register asynchronously, and both outputs come straight from registers.

.. list-table:: Sequencer registers
   :header-rows: 1

   * - register
     - bits
     - function
   * - sync, last
     - 3
     - PGT synchroniser and the previous synchronised sample
   * - count
     - 12
     - clocks since TRST_N release, held at 4095
   * - state, steady
     - 3, 5
     - capture state and the run length of a steady PGT level
   * - rise
     - 12
     - rising capture, 4095 until taken
   * - shift
     - 24
     - rising and falling counts, shifted out on TDO
   * - done
     - 1
     - counts ready and shifting

Layout
------

The drawn core is the rectifier (both stages, the stage-0 bias network, the RF clamp and the decoupling) and the detector. layout/rectifier.tcl and layout/detector.tcl draw them in Magic from the PDK's device generators (`make layout`). The rectifier is mirror-symmetric about its differential axis, with RFP and RFN entering from one edge and VSTORE, V1 and GND leaving from the opposite one. Each cross-coupled pair is interdigitated with a dummy at each end in its own tap ring, and the couplers are mirrored about the axis. The detector's mirror is common-centroid, with the hysteresis fingers at its outside next to the sense device. The limiter, load switch and level shifter are not drawn yet and are simulated from their schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - extracted wiring capacitance
     - DRC and LVS
   * - rectifier
     - 15,405 um²
     - 1,276 fF
     - clean, match
   * - detector
     - 2,644 um²
     - 204 fF
     - clean, match

.. image:: rectifier_layout.png
   :alt: rectifier layout

.. image:: detector_layout.png
   :alt: detector layout

Verification status
-------------------

Every row of the specification is met in the clean-clone run named under Electrical characteristics except RF on to PG rising after a precharge, which fails at ff −40 C after waits of 1, 3 and 10 ms and at ss −40 C after 1 ms. Each of the six planted faults is caught by the row aimed at it: the detector's hysteresis switch on PG, the stage-0 park path left out, the start kick left out (RF on to PG 2.32 us at ss_cold), stage 2's PMOS gates on their own stage's nodes (the model fitted to the faulty transistors reaches PG in 132.8 ms, over the 100 ms of the cold-start row), the sequencer's rising capture on the falling PGT edge, and a missing via in the rectifier's layout. The following project rows are open: the sensitivity at tt and ff_hot (−11.5 and −10.3 dBm against −12 dBm), the efficiency goal of 55% at tt (54.8%), and the own currents at fs 85 C given above. The following were not run and are not covered by this datasheet:

* the efficiency and limiter testbenches at the temperature crossings
* mismatch of the limiter and the level shifter
* antenna and density rules of the drawn cells
* noise, which no testbench estimates
* the cold start on transistors at 1 uF (the model's cold start is compared with the transistors only through its fit, the efficiency at −10 dBm and the no-load level at its sensitivity)
* a gate-level simulation of the routed sequencer

The stage-0 bias settles where a few nanoamperes balance, so its simulated level depends on the simulator's tolerance; the efficiency testbenches use reltol 1e-5, at which 10 and 5 ps steps agree, and a level within about 0.15 V of the one used here cannot be ruled out (design notes). The highest gate voltage of the rectifier at 0 dBm and tt is 1.941 V, 9 mV inside the project's limit of 1.95 V. At +5 dBm available it reaches 2.09 V, so that power is outside the rated range.

Design review
=============

The plan was reviewed before design work by readers who had no part in it and worked from the requirements and the plan alone. Each finding below is a concrete failing case. The plan was changed for every one, no requirement was eased, and the last column names the testbench or run that now covers the case. A second reading of the plan added the cases C1 to C3. The first cut and the revised plan (RF clamp, limiter start-up, detector centring, crossings, CPU budget, layout) were then read again in the same way, which added R12 to R16.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - At ss_cold, -10 dBm delivered into 11 kOhm, crest conduction bounds the efficiency by RL/(8 Rin). An input resistance above 4.6 kOhm fails 30% on conduction alone, and a stage-1 PMOS with only VSTORE/4 of static bias lacks gate drive.
     - Input resistance set by the efficiency (3.3 kOhm with 128 fF at tt, -10 dBm delivered into 11 kOhm). A stage-0 bias network inside the rectifier biases the stage-1 PMOS gates about Vd/2 below ground. Stage 2 was sized at ss_cold.
     - pce at ss_cold on the schematic before the sizes settled (design notes); efficiency and vrect rows at every corner
   * - R2
     - high
     - pgtime at ss_cold. The couplers and the V1 decoupling re-bias as VSTORE rises, and the network passes only part of the available power, so the charging current near the 1.43 V trip can be too small.
     - Effective capacitance budgeted, V1 decoupling kept at 0.4 pF. pgtime reports the last PG rise, so a chattering PG cannot pass.
     - pg_rise_time at every corner
   * - R3
     - high
     - At -7 dBm available and no load the open-circuit output exceeds 1.8 V, and at 0 dBm it would approach 5 V.
     - Shunt limiter on VSTORE, at most 50 nA below 1.5 V, loop shown stable by an RF step.
     - limit testbench, project row vstore_peak at every corner
   * - R4
     - high
     - Below about 0.6 V of VSTORE, PG and PGB are undefined, so a floating PG can half-turn the load switch and PGT keeps its power-up state.
     - The detector holds PG low from 0.3 V up, the driver holds the switch gate at VSTORE, and the level shifter gives PGT low unless PG is high.
     - startup rows at every corner, 10 us and 10 ms ramps, printing PG and PGT too
   * - R5
     - high
     - Test mode released with VSTORE at 0 V. If PGT starts high, a rise is captured at count 2.
     - The rising capture arms only after PGT has been low for 16 clocks past count 900, and the falling capture only after a rise.
     - seqbench cases (PGT high at release, a pulse below count 900, one-clock glitches, chatter at both trips, no trip, saturation) and the testmode rows at every corner
   * - R6
     - medium
     - Switch turn-on takes about 1.2 pC, which dips small storage by as much as the least hysteresis.
     - Harvest storage of 100 pF, harvest prints the lowest VSTORE after the first PG. CVOUT is budgeted with the switch charge (see C2).
     - harvest rows
   * - R7
     - medium
     - Storage precharged to 0.9 V can sit inside the hysteresis band, so the detector state comes from the operating point.
     - pgtime and harvest ramp VSTORE up from 0 V before RF is switched on.
     - pgtime and harvest testbenches
   * - R8
     - medium
     - A trip set by one pfet_01v8 threshold has only about 2% of room at the sf -40 C and fs 85 C crossings.
     - The trip follows the current ratio of a pfet_01v8 against a pfet_01v8_lvt chain, which cancels shifts common to both PMOS types (design notes), and is centred over the crossings (R14).
     - trip rows with mismatch; signoff/crossings.toml at ff -40 C, ss 85 C, sf -40 C and fs 85 C
   * - R9
     - medium
     - RF off at ff_hot with VSTORE at 1.45 V. The static bias leaves the rectifier stack conducting.
     - The iq testbench prints the RF-off current at 1.45 V and 1.8 V, held to 3 uA at ff_hot by project rows. Pull-ups park the stage-1 PMOS gates at V1 with RF off (design notes).
     - own_current_145 row at ff_hot; the 1.8 V figure is printed only, because the shunt conducts there by design (design notes)
   * - R10
     - medium
     - CPU time of long whole-circuit records and of the planted faults.
     - Harvest records of 6 us from 0.9 V and 10 us from empty; every testbench sets its minutes.
     - CI wall time in the README
   * - R11
     - medium
     - The drawn core needs DRC, LVS and PEX, which a configuration of kind models does not run.
     - The drawn leaf cells (rectifier and detector) get their own configurations of kind analog, and the harvester configuration simulates both drawn cells.
     - signoff/rectifier.toml and signoff/detector.toml: DRC, LVS, extraction and one row each; the rectifier's missing-via fault
   * - C1
     - high
     - At 0 dBm available with VSTORE limited to 1.8 V, the PMOS gates of both stages see about 2.1 V against their source or drain every carrier cycle, above the rating of 1.8 V devices.
     - The limit testbench prints the largest gate-to-source or gate-to-drain voltage of every rectifier device, held to 1.95 V by a project row.
     - project row gate_stress at every corner (see the results table for its state)
   * - C2
     - medium
     - CVOUT of CSTORE/20 dips VSTORE by 68 mV at turn-on at ss_cold, nearly all of an 80 mV hysteresis.
     - CVOUT and the switch charge are budgeted together against a quarter of the least hysteresis, which gives CVOUT at most CSTORE/100. The harvest testbench uses 1 pF on 100 pF.
     - harvest rows, lowest VSTORE after the first PG
   * - C3
     - medium
     - Count zero is tied to reset release, not to the start of the tester's ramp, so a late ramp shifts both trips and reads hysteresis too large.
     - The tester must start its ramp within 0.2 us of TRST_N release. The testmode run is to use that worst offset.
     - testmode rows at every corner, with the ramp started 0.2 us after TRST_N release; the datasheet's test-mode procedure states the rule
   * - R12
     - high
     - Cold start straight into 0 dBm available with 10 pF. The limiter's reference needs 2.1 to 4.3 us to settle and its hold-off keeps the shunt off meanwhile, while VSTORE passes 1.8 V about 0.16 us after the carrier starts. The first cut peaked at 2.03 V (tt) and 2.21 V (ss_cold), with 2.10 and 2.27 V on a stage-2 PMOS gate. A clamp driven from the shunt's gate would be held off the same way.
     - A start-up current drives the ladder and vr while rdy is low and is cut off by rdy, whose lag is shortened, so that the clamp and shunt are live before VSTORE can pass 1.5 V with 10 pF. The own current at 1.45 V is still held to 3 uA at ff_hot.
     - limit testbench: project rows vstore_peak_cold and gate_stress from cold at every corner, +5 dBm printed as goals
   * - R13
     - high
     - 0 dBm after start-up. A stage-2 PMOS gate sits on a stage-1 node whose trough is held near ground, so its gate-to-source voltage is VSTORE plus that node's excursion below ground (2.03 V at a 1.79 V peak). A clamp sharing the shunt's gate would act only at the knee, when the stress is already there.
     - The stress is budgeted as the highest VSTORE plus the largest excursion below ground. An NMOS across stage 1's nodes, its gate on CLAMP, has its own threshold in the limiter between the highest rising trip and the shunt's knee. It regulates VSTORE near 1.65 V with the carrier on, acts at least as fast as the shunt and is off with RF off.
     - limit testbench: project rows vstore_peak and gate_stress after start-up at every corner
   * - R14
     - medium
     - Detector at the temperature crossings. The rising trip is 1.452 V at ff -40 C, 2.5 sigma of mismatch below 1.50 V, and 1.098 V at ss 85 C. A shift alone leaves at most 3.65 sigma at both ends.
     - The trip's temperature slope is cut by at least 15 mV of spread over the crossings and the trip is then centred, keeping at least 4 sigma from both limits at every crossing.
     - signoff/crossings.toml: trip with 10 mismatch samples at ff -40 C, ss 85 C, sf -40 C and fs 85 C
   * - R15
     - medium
     - A loop-gain bench of the limiter alone with CLAMP open misses the clamp's gate capacitance, which halves the shunt gate's pole, and cannot show the loop through the rectifier, whose carrier-period delay costs 40 to 55 degrees near the crossover.
     - The loop-gain bench loads CLAMP with the clamp's gate. The clamp's own loop is shown with the carrier on by small steps of RF power and load current.
     - locked row limiter_stability (limloop); project step-response rows at ss_cold and ff_hot (limit)
   * - R16
     - medium
     - CPU. The first cut's sign-off run took 139 CPU-minutes for 40% of the rows; a later CI machine may have 2 cores against 120 minutes. The -14 dBm point was one 15-minute run and the extracted core had not been timed.
     - The whole of CI is held to 180 CPU-minutes with no run over 10 minutes: a 20 ps step where the figure is a time or a peak, shorter records where the circuit has settled, a shorter delivered-power search, CPU time logged by every run.
     - README table of CPU-minutes per testbench from the clean-clone CI run

Design review
=============

The plan was reviewed before design work by readers who had no part in it and worked from the requirements and the plan alone. Each finding below is a concrete failing case. The plan was changed for every one, no requirement was eased, and the last column names the testbench or run that now covers the case. A second reading of the plan added the cases C1 to C3. The first cut and the revised plan (RF clamp, limiter start-up, detector centring, crossings, CPU budget, layout) were then read again in the same way, which added R12 to R16. After the first sign-off of the specification's rows, the landed design and the next plan (stage-0 bias rule, input range, sensitivity, the macro, the fresh-clone rule) were read once more in the same way, which added R17 to R25; the rows below name the state of each after the work on the stage-0 bias.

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
   * - R17
     - high
     - Efficiency at -10 dBm delivered, tt, extracted. The stage-0 gates settle past their best bias, and the efficiency testbenches forced them to -0.34 V by .ic, which read about 2 points above the circuit's own steady state.
     - No internal rectifier node starts at a guessed level. The efficiency testbenches search the level where the gates' drift changes sign together with the delivered power and print it with the drifts of VSTORE and V1. The equilibrium sits only a few nanoamperes from balance, so its search runs at reltol 1e-5, where 10 and 5 ps steps agree (design notes). Its depth is not yet at the optimum: 0.5 to 0.6 points under the best fixed bias at tt.
     - pce, pce_rectifier, the model's compared point and make curves print bias_v and the drifts; the goal row efficiency_goal (55% at tt) is in signoff/pending
   * - R18
     - high
     - RF removed after the stage-0 gates have pumped, VSTORE held at 1.45 V: the stack drew 35 uA at tt and 181 uA at ff_hot, still flowing 20 us later.
     - A park path in the rectifier: a detector pair on A1 and B1 holds a node low while the carrier swings them, its release at the carrier's end is kicked below ground through a MIM, and two pfet_01v8 return the gates to V1 within about 0.5 us. It draws nothing without a carrier and tens of nanoamperes with one.
     - iq's carrier case at every corner and crossing (own_current_park, at most 3 uA 10 us after the carrier's end); the planted fault stage0_park_removed
   * - R19
     - medium
     - Settling of the stage-0 bias from rest, in weak inversion, cannot reach 2 us.
     - No 2 us rule. The time from rest to within 10 mV of the equilibrium is printed at every corner against a stretch row of 10 us.
     - bias_settle in signoff/rectifier.toml (stretch, unmet: the record's 11 us is printed as a lower bound)
   * - R20
     - medium
     - CPU of the new searches and testbenches against the 55 CPU-minutes left.
     - No settling records; the bias is searched within the runs that search the power, the model's fit points are separate short runs that start at the level one search found, sens holds VSTORE instead of charging it.
     - README table of CPU-minutes per testbench from the clean-clone CI run
   * - R21
     - high
     - +10 dBm available after start-up with 10 pF, VSTORE near the rising trip: VSTORE and the gate stress overshoot.
     - The plan's fix (CLAMP at full drive within about 4 ns, a shunt of 0.85 mA below 1.8 V, a pfet across A2 and B2) is not built yet.
     - not covered yet; the +5 dBm rows stay stretch rows
   * - R22
     - medium
     - The model's cold start below the sensitivity showed PG rising where the transistors never reach the trip.
     - The model's rectifier has a reverse-conduction term fitted from held no-load runs at two powers and the loaded runs on both sides of 11 kOhm, and its no-load level is compared with the transistors' at the model's sensitivity. make coldstart under the sensitivity prints that PG never rose.
     - model testbench, project row model_noload at every corner; make coldstart 1 dB under the sensitivity
   * - R23
     - high
     - A fresh clone: make sim with TEMP stopped in Icarus, and sim, coldstart and testmode stopped for want of the extraction.
     - TEMP is not exported by the Makefile. Every target that simulates depends on the drawn cells, the folded extraction, the model and the sequencer, which are rebuilt when a source is newer.
     - .ci/run's first command, make sim BENCH=trip CORNER=ss TEMP=-40, before anything is built
   * - R24
     - medium
     - Own current at 1.45 V with RF off at fs 85 C: 3.09 uA on the drawn cells. The crossings did not hold the row and simulated the schematic.
     - The crossings simulate the drawn cells and hold own_current_145. The current is in the limiter (1.47 uA), the detector (0.96 uA) and the load switch's driver (0.65 uA), the rectifier 2 nA; the fix in those blocks is not made yet.
     - signoff/crossings.toml own_current_145_crossing and own_current_park_crossing, both in signoff/pending at fs 85 C
   * - R25
     - medium
     - Sensitivity: no datasheet figure gave the lowest power at which the tag wakes.
     - sens holds VSTORE at the rising trip of the same run and searches the available power for zero net current, with the bias at its equilibrium. It reads -10.0 to -10.6 dBm, because with VSTORE at the trip the bias settles deep and the stack conducts backwards (design notes).
     - sens at every corner; project row sensitivity (at most -12 dBm) in signoff/pending, stretch row at -15 dBm
   * - R26
     - medium
     - Trips are read on the 10 V/ms ramp, which widens the hysteresis, so storage sized on them lets PG fall early.
     - Trips labelled 10 V/ms. Storage sized on 80 mV.
     - datasheet, Storage sizing
   * - R27
     - high
     - Carrier on a chip resting at 0.9 V: V1 falls below the stage-0 gates, so stage 1 stays off. PG after 2.32 us at ss_cold, never at ff -40 C.
     - Benches start at rest. A start kick takes the gates below V1.
     - pg_rise_time, pg_rise_time_crossing
   * - R28
     - high
     - Carrier 1 to 10 ms after a 0.9 V precharge: V1 still high. The specification's PG row fails at ff -40 C, and at ss_cold after 1 ms.
     - Open: six attempts each moved a held row.
     - signoff/precharge.toml, in signoff/pending

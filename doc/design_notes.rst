Design notes
============

Each entry records a design failure met during the work, its cause and the fix. Figures come from ngspice on the schematic with estimated wire loads unless an entry says otherwise.

Rectifier
---------

Stage 2 starved at ss_cold
   The first cut had 10 um NMOS in both stages. A schematic run at ss -40 C (plain ngspice, ideal differential drive searched to -10 dBm delivered, 11 kOhm) gave 40% with V1 at 0.53 V of 0.66 V, so stage 2 delivered only 0.13 V. Its NMOS sources sit at V1 over a grounded body, and the body effect raises their threshold at the cold slow corner. Widening the stage-2 NMOS to 20 um raised ss_cold to 47% at the same power. This run was made before the sizes settled, as the review asked. Once the cell existed, the pce testbench at ss_cold (`signoff sim signoff/harvester.toml pce --corner ss_cold`, schematic, 0.15 um PMOS) read 44.2% and 0.70 V; after the PMOS length change below it reads 41.6% and 0.68 V.

RF-off leakage of the statically biased stack
   With RF off and VSTORE forced, the first cut drew 5.9 uA at 0.9 V, 240 uA at 1.45 V and 720 uA at 1.8 V at ff_hot (plain ngspice transient). The stage-0 clamp held the stage-1 PMOS gates at ground, so both stages stayed biased on by the static compensation, and the stack conducted from VSTORE to ground. Two long pull-ups (pfet_01v8, 0.42/4) now park the stage-0 nodes at V1 when there is no carrier, and the clamp is a normal-threshold pfet_01v8 in a well tied to V1, so it cannot beat the pull-ups at rest and its junction never forward-biases. The RF-off current fell to 57 nA at 0.9 V and 0.42 uA at 1.8 V at ff_hot. Efficiency at ss_cold fell by about 3 points because the clamp is weaker.

Open-circuit voltage too close to the trip
   With 0.15 um PMOS the no-load VSTORE at -10 dBm available settled at 1.34 V at tt and 1.14 V at ff_hot, within 90 mV of the planned rising trips, because reverse conduction of the statically biased PMOS grows with VSTORE. A pgtime run would then have depended on the last tens of millivolts of a slow exponential. The PMOS length was raised to 0.2 um, which lifted the open-circuit VSTORE to 1.46 V at tt, 1.60 V at ss_cold and 1.32 V at ff_hot for 2 to 4 points of efficiency.

Stage-0 bias pumps slowly from rest
   At -10 dBm the stage-0 clamp pair (pfet_01v8, 5/0.35) sees only about 0.7 V between its gate and source at the crests, so it works in weak inversion and pumps the gate nodes g0a and g0b from rest at about 2 mV/us at ss_cold and 7 mV/us at tt. Their equilibrium, with the crests at ground, is a DC level of about -VSTORE/2 (-0.35 V at ss_cold, 0.703 V on VSTORE), which takes hundreds of microseconds to reach. A plain ngspice run of the schematic harvester at ss_cold, fixed at the amplitude found for -10 dBm delivered, read 40.2% after 0.5 us and 40.9% after 8 us from rest. Started at the equilibrium, the same point read 45.1%, with g0a's crest at +3 mV and VSTORE steady within 1 mV after 0.5 us. The efficiency testbenches therefore start VSTORE, V1 and the stage-0 gates at their pumped levels by .ic, so that the figure is the steady state of the definition. That start was later replaced by a search for the gates' equilibrium (next entry). pgtime and harvest were then thought to start from rest, which they did not (Start of pgtime and harvest, under Testbenches).

Efficiency at the bias's own equilibrium
   The efficiency testbenches started the stage-0 gates at -0.34 V by .ic at -10 dBm, at every corner, and never looked at where they went. They now search the level where the gates' drift changes sign (Testbenches, below). With that search at reltol 1e-5 (next entry) and the park path in place, the gates sit at -0.389 V at tt, -0.548 V at ss_cold and -0.270 V at ff_hot, and the efficiency at -10 dBm delivered into 11 kOhm reads 54.34% (54.46% from the old start), 44.79% (46.37%) and 58.65% (56.77%) on the extracted core. The gates settle deepest at ss_cold, where the loss is largest. The specification's rows hold with margin, and the efficiency goal of 55% at tt is missed by 0.66 points. Run: `signoff sim signoff/harvester.toml pce --corner tt,ss_cold,ff_hot --at pin_dbm=-10 --at rload=11000`.

Stage-0 equilibrium not resolved at the default reltol
   The gates' net current at their equilibrium is a few nanoamperes against about 0.5 mA of capacitive current through their couplers, so at ngspice's default reltol of 1e-3 the solver's error sets the level. On the extracted rectifier alone at tt, with the emf fixed for -10 dBm delivered and the gates started at -0.45 V, they drift by +0.15 mV/us at a 10 ps step, -15 mV/us at 5 ps, and about -330, -317 and -290 mV/us near -0.53 V at 2.5, 1.25 and 0.625 ps, all at the default reltol. A finer step at a loose reltol adds Newton error at every step and so made the drift worse, and a search at 2.5 ps ended at -0.632 V (44.89% on the rectifier alone) where it ended at -0.451 V at 10 ps. At reltol 1e-5 the 10 ps and 5 ps steps agree (below), and a run at reltol 1e-5, chgtol 1e-17 and 2 ps put the equilibrium near -0.35 V (Rectifier, stage-0 equilibrium at the default tolerances). The searches of the efficiency, sensitivity and settling testbenches therefore set reltol 1e-5, which costs about the same per run at a fixed 10 ps step.

   Runs: plain ngspice on the extracted rectifier alone at tt (benches/rf_network.spice, emf 0.245 V, 11 kOhm, VSTORE and V1 started at 0.76 and 0.38 V, 1.2 us), drift of the gates' mean between the 20 carrier cycles from 400 ns and the last 20.

   ==================================  ============  ============  ===============
   settings                            from -0.20 V  from -0.45 V  run time
   ==================================  ============  ============  ===============
   default, 10 ps                      -5.6 mV/us    -1.0 mV/us    48 s
   reltol 1e-5, 10 ps                  -3.1 mV/us    +5.9 mV/us    44 to 56 s
   reltol 1e-5, chgtol 1e-17, 10 ps    -3.5 mV/us    +3.7 mV/us    140 s
   reltol 1e-5, chgtol 1e-17, 5 ps     -2.9 mV/us    +3.8 mV/us    136 to 147 s
   reltol 1e-5, chgtol 1e-17, 2 ps     +0.7 mV/us    +2.9 mV/us    about 200 s
   ==================================  ============  ============  ===============

   The 2 ps row differs from the others by about 4 mV/us from -0.20 V, about 1 nA on the gates. Within a 1.2 us record the couplers' re-bias after the start moves the reading by a few mV/us, so this table bounds the equilibrium between about -0.2 and -0.35 V and cannot place it closer. The efficiency from a fixed start moves by at most 0.2 points between these settings.

Stage-0 depth: couplers and leaks tried
   To bring the equilibrium up towards the best fixed bias, scratch copies of the extracted rectifier alone were run at tt as in the entry above (reltol 1e-5, 10 ps). Smaller stage-0 couplers moved the equilibrium down, not up: with 7 x 7 um the drift was -3.7 mV/us from -0.30 V and +1.7 mV/us from -0.45 V, and with 5.5 x 5.5 um it stayed negative down to -0.45 V. A resistor of 2 or 5 MOhm from each gate to V1, which would make the level a balance of tens of nanoamperes and so stiff against the solver, pulled the gates above ground (drift of +140 to +280 mV/us, 45 to 52%), and with a clamp pair four or eight times wider and 10 or 20 MOhm the gates still rose past -0.13 V, where the efficiency is 2 to 4 points lower. The pair in weak inversion cannot hold more than a few nanoamperes below ground at -10 dBm, so a leak strong enough to set the level also sets it too shallow. The coupler and the pair are left as they were; a stiffer stage-0 bias is the open design step (efficiency goal and sensitivity in signoff/pending).

Reverse conduction at the trip with the bias at its equilibrium
   With VSTORE held at the rising trip (1.2285 V at tt) and the carrier at -12 dBm available, the stage-0 gates settle near -0.76 V, and the harvester takes 7.1 uA from the storage instead of giving current to it. At -10 dBm, with the gates again at their equilibrium, it takes 10.4 uA: the larger swing pumps the gates as deep, and the stacked PMOS conduct backwards, as after the carrier stops (design review R18). At ss_cold (trip 1.2967 V) the gates settle near -0.95 V and the storage loses 0.8 uA at -12 dBm and 1.0 uA at -11.2 dBm, a difference within the scatter of the bias. So with the bias in its own steady state the storage does not reach the trip without load at these powers, and the sensitivity row is missed: sens prints lower bounds of -10 dBm at tt and -11.18 dBm at ss_cold. At ff_hot (trip 1.1471 V) the net current is +2.16 uA at -10 dBm and -0.58 to -0.64 uA at -10.08 to -10.15 dBm, so the sensitivity lies near -10.02 dBm, but the search ran out of its 8 runs before its step fell below 0.02 dB and printed no figure. The pgtime and harvest testbenches start the bias from rest and last a few microseconds, in which the gates move by less than 0.4 V (bias_settle), so they do not see this. These figures were taken at the default reltol. With the search at reltol 1e-5 the gates settle at -0.465 V at tt, -0.627 V at ss_cold and -0.312 V at ff_hot with the storage held at the trip, and sens reads -10.39, -9.98 and -10.56 dBm, against the row's -12 dBm. Run: `signoff sim signoff/harvester.toml sens --corner tt,ss_cold,ff_hot`, before the start kick (Sensitivity with the start kick, below, has the present figures).

Sensitivity with the start kick
   With the start kick drawn, sens started the kick's plates at 0 V in every run. With the storage held at the trip their clamps pumped them up by about 3 mV/us at tt and 20 mV/us at ff_hot, and through the 1.25 pF plate capacitors they dragged the gates with them (+16 mV/us at ff_hot). At ff_hot the search climbed to +0.3 V and printed no figure after 8 runs (clean-clone run on cc1ee47). Every run now restarts the plates where the last one left them, and their drift then matches the gates' within 0.07 mV/us. With the storage held at the trip the gates settle at -0.29 V at tt, -0.22 V at ss_cold and -0.31 V at ff_hot, shallower than the -0.47 to -0.63 V read before the start kick, and sens reads -11.47, -12.60 and -10.28 dBm (`signoff sim signoff/harvester.toml sens --corner tt,ss_cold,ff_hot`, extracted core). The row's -12 dBm is met at ss_cold only.

Where the power goes at high load
   At -10 dBm delivered at tt (extracted core, 10 ps, bias at its searched equilibrium) VSTORE sits at 1.37 V into 47 kOhm and 1.53 V into 100 kOhm, and the efficiency is 39.9% and 23.5%. The conduction power of each rectifier device (channel and junctions, from the current at every terminal over the last 20 carrier cycles) is given below as a share of the delivered power (100.1 and 100.2 uW). Into 47 kOhm the gates settle at -0.375 V, and the four PMOS take 46.7%, more than the load: their gates sit far below their sources, so they conduct backwards over part of each cycle. Into 100 kOhm the gates settle at +0.094 V, which nearly turns off the stage-1 PMOS, and the stage-2 PMOS take 55.1%, since their gates follow stage 1's nodes down to ground while VSTORE stands at 1.53 V. The stage-0 pair and the pull-ups take a few nanowatts, the RF clamp at most 0.07 uW. The rest is the other blocks' current from VSTORE. Runs: scratch copies of the pce testbench at rload 47000 and 100000 with a 0 V sense source on every terminal of the rectifier's devices, searched and then rerun once at the level found (plain ngspice on signoff's header for tt).

   ==========================  ===============  ===============
   share of delivered power    47 kOhm          100 kOhm
   ==========================  ===============  ===============
   load                        39.9%            23.5%
   stage-1 PMOS a, b           13.0%, 12.2%     1.4%, 1.3%
   stage-2 PMOS a, b           11.4%, 10.1%     28.2%, 26.8%
   stage-1 NMOS a, b           2.0%, 2.0%       4.1%, 3.7%
   stage-2 NMOS a, b           4.2%, 4.1%       3.3%, 3.0%
   stage-0 pair, pull-ups      0.0%             0.0%
   RF clamp                    0.0%             0.1%
   other blocks                1.2%             4.7%
   ==========================  ===============  ===============

Layout: generators draw at the origin
   The kit's device generators reset the box and draw at the origin, and moving each new device swept up the ones drawn before (Magic's DRC reported that a MIM cap must be rectangular). The cell is now built away from the origin and each device is moved into place. Run: `make layout DRAWN=rectifier` with Magic's full DRC.

Layout: shorts found by LVS
   The first extractions showed RF shorted to the clamp and to a1 (via3 tabs of the MIM generator's bottom-plate contact left under the m4 wiring), VSTORE shorted to ground and g0a to g0b (column positions given as negative magnitudes times the side, so m4 rails crossed the axis), and the cross-coupled pairs diode-connected (the cross-coupling via on the pair's own drain lane). Each was fixed in the layout script. Run: `signoff extract signoff/rectifier.toml rectifier`.

Layout: DRC
   Adjacent via1 on the source strips beside each dummy were 0.12 um apart (met1.2) and are joined by one m1 patch. Unconnected gate pads at l = 0.35 were under the least m1 area (met1.6), so both gate rows are wired. Two n-wells too close (nwell.2a) became one well, and decap units are 3.5 um apart after capm.11. The MIM generator leaves a fixed bounding box on the cell, which Magic wrote 11 um above the cell, and the script clears it. Run: `signoff run signoff/rectifier.toml`.

Couplers as units
   The kit's MIM is at most 30 um on a side, so each 2 pF coupler is four units of 16 x 16 um (about 1% more capacitance from the perimeter), V1's decoupling two units of 14 x 7 um and VSTORE's four of 22.5 x 22.5 um, placed symmetrically about the axis. The schematic has the same units.

Extracted rectifier too slow to simulate
   Magic writes each finger as its own device, so the extracted rectifier has 58 transistors where the schematic has 15 multi-finger devices, and a pce step cost 1.8 times as much as on the schematic. harvest from empty would have passed the 10-minute limit of a run. layout/merge_fingers.tcl folds the parallel fingers of signoff's extraction into one line each with m=, keeping each net's junction area and perimeter and every wiring capacitor, and the configurations simulate that netlist through their extracted key, which signoff compares with the schematic. On one pce step at tt the folded and flat netlists gave the same delivered power and VSTORE to six digits (96.848 uW, 0.70785 V) in 67 s against 100 s (plain ngspice, both run together).

Stage-0 equilibrium at the default tolerances
   The stage-0 gates sit on about 0.3 pF and move by sub-nanoampere currents of the clamp pair, while their couplers carry about 0.3 mA of carrier current, so a drift of 1 mV/us is a charge error of a few parts in a million of each cycle's charge. At ngspice's default tolerances (reltol 1e-3) and the 10 ps step of the efficiency testbenches, the drift from a fixed start reads -12.2 mV/us at -0.30 V and changes sign near -0.44 V, which is the equilibrium first reported. With reltol 1e-4 and 5 ps it reads -5.2 mV/us at -0.30 V and +2.9 mV/us at -0.44 V. With reltol 1e-5, chgtol 1e-17, abstol 1e-14 and a 2 ps step it reads -0.47 mV/us at -0.30 V, +0.06 mV/us at -0.35 V and +1.48 mV/us at -0.40 V, so the circuit's own equilibrium is -0.35 V. Gear integration at 10 ps read -10.0 mV/us at -0.30 V, and four zero-volt probes in series with g0a's devices moved the default reading from -12.2 to -2.7 mV/us. The efficiency from a fixed start moves by at most 0.2 points between these settings. A search for the equilibrium must therefore use the tight settings, or its level is set by the integration error rather than by the circuit.
   Runs: plain ngspice decks on the extracted core at tt (harvester, benches/rf_network.spice, 11 kOhm), the emf fixed at 0.239045 V, the amplitude that the pce search finds for -10 dBm delivered, VSTORE, V1 and both gates started by .ic, efficiency over the last 20 carrier cycles of a 0.8 us record, drift from the mean of g0a over 20 cycles at 0.3 us and at the end of a 1 to 2 us record.

   ==========  ==========  ========  ================================
   gates at    efficiency  VSTORE    tolerances
   ==========  ==========  ========  ================================
   0 V         50.28%      0.732 V   default
   -0.10 V     53.04%      0.756 V   default
   -0.20 V     54.74%      0.771 V   default
   -0.30 V     54.90%      0.774 V   default (54.91% at reltol 1e-5)
   -0.35 V     54.36%      0.771 V   reltol 1e-5, 2 ps
   -0.40 V     53.37%      0.764 V   reltol 1e-5, 2 ps
   -0.44 V     52.37%      0.757 V   reltol 1e-4, 5 ps
   ==========  ==========  ========  ================================

   The equilibrium at -0.35 V gives 54.36%, 0.54 points under the best fixed start measured (54.90% at -0.30 V), so the rule of 0.5 points is not met yet. Attempts that did not move the equilibrium: the clamp pair two and four times wider (the default-tolerance drift at -0.40 V stayed at -5.3 mV/us), and a diode-connected nfet_01v8_lvt (10/0.5) under the clamp's sources to lift the crests, which stayed within 45 mV of ground because the clamp's net current is close to zero there. The coupling ratio was left as it is, because a smaller coupler lowers the swing and the forward drive together.

Stage-0 gates left pumped when the carrier stops
   With the carrier removed after the gates had pumped, the gates kept their charge, stage 1's PMOS saw about 1 V of VSG and the stack conducted from VSTORE to ground: 35.1 uA at tt, 179.6 uA at ff_hot and 2.58 uA at ss_cold, 10 us after the carrier's end with VSTORE held at 1.45 V. The 0.42/4 pull-ups, gates on ground, see only V1 of VSG and pass picoamperes. The park path below now returns the gates to V1 within 0.5 us of the carrier's end, and the same case reads 1.81 uA at tt, 2.91 uA at ff_hot and 1.24 uA at ss_cold, against 1.60, 2.46 and 1.06 uA at 1.45 V without a carrier. Runs: `signoff sim signoff/harvester.toml iq --corner tt,ff_hot,ss_cold -j 3`, extracted core, the iq testbench's carrier case (-10 dBm available for 0.5 us, VSTORE held at 1.45 V, gates started at -0.44 V, the deepest equilibrium found at -10 dBm, which the default tolerances give). At the crossings on the schematic (`signoff sim signoff/crossings.toml iq -j 3`) it reads 2.13 uA at ff -40 C, 1.27 uA at ss 85 C, 2.31 uA at sf -40 C and 3.09 uA at fs 85 C, where the limiter (1.47 uA), the detector (0.96 uA) and the load switch's driver (0.65 uA) already draw 3.09 uA at 1.45 V with no carrier at all and the rectifier 2 nA (plain ngspice on the extracted core, a zero-volt probe in each block's VSTORE pin).
   The detector must have seen the carrier before it stops. With the gates started at -0.7 V or deeper under a -10 dBm carrier and VSTORE held at 1.45 V, stage 1's PMOS holds a1 and b1 within 0.16 V of each other, rfoff never rises, and the gates stay pumped (31.6 uA at tt from -0.9 V). From -0.6 V the case parks (1.92 uA at tt), and from -0.9 V under a 0 dBm carrier as well (1.86 uA). Gates that deep come only from a stronger carrier, so the path fails only where the carrier falls from 0 dBm or more to -10 dBm and then stops before the gates have risen. Runs: plain ngspice on the extracted core at tt, the iq carrier case.

Stage-0 park
   The carrier shows only as the swing on the rectifier's nodes, so the park path detects it, turns its end into a falling edge, and couples that edge onto the gate of two park switches, below ground, so that they can pull g0a and g0b all the way to V1. A switch gate at ground gives only V1 of VSG, which is under the threshold of pfet_01v8 at tt and far under it at ss_cold. An nfet switch would put an n+ junction on nodes that sit below ground, and a gate that follows g0a or g0b can only raise them to about one pfet threshold below V1, where stage 1 still conducts.

   ========  ======================  ==========  ===========================================================
   device    type                    size        reason
   ========  ======================  ==========  ===========================================================
   xmda/b    nfet_01v8_lvt, a1-b1    8/0.15      a1 - b1 peaks near 0.55 V at fs 85 C with VSTORE at 1.45 V and the gates pumped, and 8 um holds rfon under 0.3 V there
   xmlift    pfet_01v8, gate gnd     0.42/20     holds rfon at VSTORE with the carrier off and loses to the detector under it
   xminp/n   inverter on VSTORE      0.42/1      rfoff at VSTORE under the carrier, at ground without it
   xckick    cap_mim_m3_1            5 x 5 um    about ten times the rest of park, so most of rfoff's fall reaches park
   xmrest    pfet_01v8, gate gnd     0.42/4      returns park to V1 over hundreds of microseconds and clips it when the carrier returns
   xmpa/b    pfet_01v8, gate park    2/0.3       pull g0a and g0b to V1 within 0.5 us at every corner once park is below ground
   ========  ======================  ==========  ===========================================================

   The detector's sources sit on a1 and b1, which stay at or above ground, and its gates take the other node, so it conducts only while the two differ. The pins were tried first (gates on RFP and RFN, sources on ground): their crest is 0.4 V at -10 dBm with VSTORE at 1.45 V and rfon stayed at 1.43 V at tt. A pull-up on rfon from V1 instead of VSTORE took 3.5 us to trip the inverter at tt and never tripped it at ss_cold, and a pull-up gated by the stage-0 nodes was as strong under the carrier as without it. With a 1 um detector and a 0.42/10 pull-up, rfon fell only to 1.39 V at fs 85 C.
   Layout: the path is drawn on the axis below stage 2, the detector as an interdigitated pair like the stage pairs, the two park switches as one two-finger device with g0a and g0b on its outer strips, the pfets in a V1 well and a VSTORE well of their own. The cell grows to 13,253 um2. Run: `make layout DRAWN=rectifier`, then `signoff run signoff/rectifier.toml --only drc,lvs`.

Park detector's cost at ff_hot
   With the emf fixed at 0.239045 V and the gates started at -0.34 V (as the pce testbench starts them), the extracted core reads 54.37% at -10.08 dBm delivered at tt against 54.45% at -10.03 dBm without the park path, and 56.44% at -10.04 dBm at ff_hot against 57.02% at -9.95 dBm. The same ff_hot run with the detector pair taken out of the extracted netlist reads 56.93% at -9.98 dBm, so the pair carries about 0.5 of the 0.6 points there. A pair of 0.5 um length, twice as slow, read 55.92% and no longer parked at fs 85 C, so its gate capacitance across a1 and b1, not its leakage, is the loss. The pce search gives 54.76% at tt, 46.73% at ss_cold and 56.33% at ff_hot (`signoff sim signoff/harvester.toml pce --corner tt,ss_cold,ff_hot -j 3`), against 54.46% at tt and 56.8% at ff_hot before. The path is therefore not free at ff_hot; a smaller pair needs a weaker pull-up on rfon than one 0.42/20 device, the longest length that the kit's models bin. Runs: plain ngspice on the extracted core, as in the equilibrium entry above.

Stage 1 held apart after the park
   At ff_hot the park leaves a1 at 0.46 V and b1 at ground, and the two meet only about 11 us later, through the leakage of the 2 pF couplers. The detector reads the difference as a carrier, rfon is pulled low, and the pull-up's current flows through the detector until a1 and b1 meet, which is why the own current 10 us after the carrier reads 2.91 uA at ff_hot against 2.46 uA at rest. When rfon rises again, park is kicked a second time with the gates already at V1. Run: plain ngspice on the extracted core at ff_hot, the iq carrier case with a 20.5 us record.

Park detector under a coarse time step
   The iq testbench steps at up to 50 ns. Through the carrier its truncation-error control kept about 23 steps a cycle, the detector's short pulses were lost, and rfon fell only to 0.57 V at fs 85 C, against 0.28 V at a fixed 20 ps step, so the inverter did not switch and the gates were never parked. The carrier case now runs with trtol 0.2, about 45 steps a cycle, which gives rfon 0.40 V there. The case takes 25 to 30 s a corner instead of 6 to 8 s; a fixed 20 ps step would take over 5 minutes.

Detector
--------

Trip reference changed from a threshold stack to a current ratio
   The plan set the rising trip by a pfet_01v8 plus nfet_01v8_lvt threshold stack. Run at a fixed current density it drifts about 2.7 mV/K and, set to 1.23 V at tt, spans 1.01 V (ff_hot) to 1.47 V (ss_cold), which leaves almost nothing for mismatch. The detector instead compares the current of a pfet_01v8 (0.42/6.6) with that of a chain of three pfet_01v8_lvt (0.42/16), both with their gates at ground, through an nfet_01v8 mirror. Shifts common to the two PMOS types cancel in the ratio.

Mirror mismatch
   With an nfet_01v8_lvt mirror of 1/4 the trip spread was 37 mV (1 sigma). nfet_01v8 has the smaller threshold mismatch, and 1.5/4 gives 18 to 20 mV. Larger mirrors broke the start-up on fast ramps.

PG chatter at the falling trip
   The hysteresis switch first sat at the source of the hysteresis device, and switching it kicked the mirror gate down through its gate capacitance, so PG chattered at the falling trip when the load switch let go. The switch now sits on the drain side and is driven from PGB, so the feedback closes before the load switch moves.

Early PG on a fast ramp
   After a fast ramp from 0 V the reference chain lags, and the sense branch won early (PG rose at 0.93 V on a 10 us ramp). A small MIM lifts a guard node with VSTORE, which holds the sense node low until the mirror runs. A feed-forward capacitor into the mirror was tried first and dropped, because it added rising delay and still failed at sf 27 C. A 32 fF MIM on PG outweighs the load switch driver's gate coupling to VSTORE (90 mV before), so PG stays below 30 mV on a 10 us ramp at -40 C.

Late PG after a fast precharge
   With a reference chain of four 0.42/20 devices, PG came about 0.6 us late at ss_cold after the 1 us precharge of the pgtime testbench, because the chain was still charging. Two devices fix that but draw 1.4 uA at 1.8 V at ff_hot, so the chain is three devices of 0.42/16.

Leakage of short devices at 85 C
   Output devices of 0.15 um length lifted PG to 0.24 V with VSTORE at 0.3 V at 85 C, and a 1/0.35 pfet_01v8_lvt leaked up to 0.77 uA at 1.8 V. No output device is now shorter than 0.35 um, and the pfet_01v8_lvt pull-ups are 0.42/1.

Trip measurement error
   With a 0.2 us time step the 11 mV storage dip after each PG edge (10 kOhm load through the 100 Ohm tester source) leaked into the interpolated trip. The trip testbench now steps at 20 ns.

Rising trip spread over the crossings
   The rising trip ran from 1.098 V (ss 85 C) to 1.452 V (ff -40 C) with 31 mV of mismatch (1 sigma) at ff -40 C, not the 18 to 22 mV of the locked corners, so ff -40 C was only 1.5 sigma below 1.50 V. The sense device is now 0.42/3.02 and the mirror's output fingers are twice the width of its diode's (diode 2 x 0.75/4, output 2 x 1.5/4, hysteresis 2 x 1.3/4). The temperature slope at ff fell from 2.18 to about 1.9 mV/K, and the spread from 354 to 285 mV. Sense length, chain length, stacking and mirror length alone gained nothing in scratch DC sweeps. Every crossing now keeps at least 5.2 sigma from both limits. Run: `signoff sim signoff/crossings.toml trip` at the four crossings, 10 samples, schematic.

One wide device against its fingers
   A mirror netlisted as one wide output device promised 295 mV of spread, and the same width as separate fingers, as drawn, gave 318 mV. The mirror is netlisted as its drawn fingers.

Detector delay after the fast precharge
   A mirror with 45.6 um2 of gate delayed PG by 0.49 us after the 1 us precharge of pgtime at ss_cold (0.769 us in all). Halving the mirror and placing it beside the sense device and chain brought the detector's share to 0.43 us (pgtime 0.706 us at ss_cold, extracted detector), still over the 0.4 us of the plan's budget though far inside the 2 us row. A mirror length of 3 um saves about 0.08 us for 10% more mismatch, and a 2 x 2 um guard capacitor about 0.05 us; neither is taken yet.

Layout: MIM spacing and a short to ground
   Via stacks under the detector's capacitors broke capm.11 and capm.2b_a, so the capacitors sit 2 um higher and 4 um apart (the generator's fixed bounding box is narrower than its metal3). The substrate ring's strap overlapped the first nmos drain stub and shorted PG to ground in LVS, so the ring moved out. Runs: `signoff run signoff/detector.toml` and `signoff extract signoff/detector.toml detector`.

Load switch and level shifter
-----------------------------

Switch leakage at ff_hot
   A 400 um switch of 0.15 um length leaked 1.4 uA at 0.9 V into 10 kOhm at ff_hot, against 0.3 uA in the quiescent budget. The switch is now 460 um of 0.18 um length (34 Ohm at ss_cold, 12 nA off at ff_hot).

Switch turned on by a floating PG
   A plain inverter driver turned the switch on with PG at 0.3 to 0.4 of VSTORE at ff_hot. The driver now pulls up with a pfet_01v8_lvt against a long nfet_01v8, so PG must reach 0.64 to 0.94 of VSTORE before VOUT passes 50 mV. pfet_01v8_lvt has no model below 0.35 um of length.

PGT following a fast VDDT ramp
   With both inputs low, PGT followed a 1 us VDDT ramp up to about 1 V because the inner node lagged. A 50 fF MIM from VDDT to that node now carries it up with the supply.

PGT held high at low VDDT
   At fs 85 C the output pull-up of 0.15 um length leaked more than the pull-down sank below 0.45 V of VDDT. The output stage now uses a 0.25 um pull-up and an nfet_01v8_lvt pull-down.

Testbench language
   In the ngspice control language, `let x = a > b` redirects output to a file named b. Comparisons in control blocks use `gt`.

Limiter
-------

A threshold-stack reference cannot serve
   A shunt referenced to a stack of MOS thresholds moves by about 0.4 V over the corners (-2.7 mV/K and the process spread), more than the 0.3 V between the 1.5 V leakage point and the 1.8 V ceiling. The limiter therefore uses a reference ladder whose output vr rises about 2.3 mV/K and cancels the drift of the sense pfet that compares VSTORE against it.

Shunt latched on at start-up
   The first limiter kept vr on a grounded 0.5 pF that charged at about 1 nA. While VSTORE ramped, the sense pfet saw its full gate drive, and the shunt held VSTORE at 0.3 to 1.1 V in the whole circuit at -10 dBm, too low for the reference to recover. A series switch in the sense drain now stays open until a node charged from the bias (rdy) passes 1 V, which happens after vr has settled at every corner.

Relaxation oscillation
   Three mirror stages at nanoamps put their poles far below the loop crossover, and a 0.5 mA current step into 10 pF or 100 pF made VSTORE relax between 0.2 and 2 V. The loop now has one comparison node at about 1 uA, set by a 600 kOhm res_high_po, and one mirror of 100 into a 60/0.15 shunt. A 0.5 mA step into 10 pF with a 3 kOhm source peaks at 1.79 to 1.84 V and settles within 0.35 us without ringing (plain ngspice, limiter alone).

Ladder nodes carried by a VSTORE step
   Ladder devices with their bodies tied to their sources coupled every node to VSTORE through the well junctions, so a 0.3 V step lifted vr by 0.25 V. The bodies are at ground and vr has 290 fF.

Reference settling after a cold start
   The first limiter's reference needed 2.1 to 4.3 us to settle from a cold start, and its hold-off kept the shunt off meanwhile, so 10 pF driven straight into 0 dBm available overshot to 2.0 V (tt) and 2.2 V (ss_cold). The RF clamp and the start-up current below replaced that arrangement, and the limit testbench now records the cold start in every run (vstore_peak_cold).

Leakage at 1.5 V
   The plan budgeted 50 nA below 1.5 V. The limiter draws 0.28 to 0.61 uA at 1.5 V (bias, ladder and the sense pfet's 127 mV per decade), 3.7 nA at 0.9 V at tt and 14 nA at ff_hot. A lower figure needs a gain of about 500 from a 0.3 uA knee, which puts the comparison node's pole at a quarter of the crossover with 10 pF. The chip's own current at 1.45 V is held to 3 uA at ff_hot instead.

RF-off current at 1.8 V
   The plan held the chip's own RF-off current at 1.45 V and at 1.8 V to 3 uA at ff_hot. At 1.8 V the limiter is above its knee by design (it must sink 0.3 mA by 1.75 V at every corner), and the iq testbench read 1.7 mA there at ff_hot. The 1.8 V figure is still printed (iq.own18_ua) but is no longer held by a row. The 1.45 V row stands, at 2.46 uA at ff_hot with the clamp drive and start-up current of the limiter in place (clean-clone CI run, extracted core).

No hold-off can come early enough for the clamp
   From a cold start straight into 0 dBm, 10 pF passes 1.0 V 52 ns and 1.5 V 82 ns after the carrier starts, and the ladder cannot give a correct vr before VSTORE is about 1.2 V, so any hold-off released by rdy comes late. The clamp's sense therefore has no hold-off. While vr lags, its threshold is low and the clamp acts early, which is safe because the clamp takes nothing from VSTORE and cannot latch the storage as the shunt once did. The shunt keeps its hold-off. Run: plain ngspice cold start of the whole circuit at tt, schematic.

Clamp holding VSTORE below where the bias starts
   Without a start-up current, the early clamp held VSTORE at 1.16 V (tt) and 1.34 V (ss_cold), where the gate-grounded bias pfets barely conduct, and nothing moved for 1.5 us. A pfet_01v8_lvt (xsu) now adds its current to the bias master while rdy is low and whenever VSTORE climbs faster than rdy. Plain ngspice cold start, tt and ss_cold.

Start-up current too weak at the slow corners
   With a 0.42/1 device for xsu, a pgtime-like ramp (0.9 V held, then 1.5 V within 1 us) turned the clamp fully on at 1.4 V at ss -40 C and ss 85 C, which would hold PG off. A 1/0.5 device fixed it. Limiter alone, five corners.

vr overshoot under the start-up current
   vr rises about 55 mV for each doubling of the bias current. With a 60/0.5 clamp sense and the stronger start-up current, vr reached 0.86 V at ff -40 C and the cold start peaked at 1.89 V. The clamp sense is 20/0.5 with a 0.42/4 diode and 1 MOhm on CLAMP. Whole circuit, plain ngspice, ff -40 C.

Gate stress after a step from -10 to 0 dBm
   With the first clamp drive the stress read 1.957 V at tt (limit, schematic). About 1 uA took 25 ns to lift the clamp gate to 0.6 V while VSTORE rose at 12 V/us, and the stress is VSTORE plus about 0.25 V while the storage charges. The clamp's load now takes several times the current (sense 42/0.5) and vr has 1.25 pF. A MIM from VSTORE to CLAMP as feed-forward made it worse (1.969 and 1.980 V, scratch runs at tt) because it lifted vr, and was dropped.

Shunt loop phase margin
   The first loop-gain runs gave 38.0 and 44.0 degrees at tt (10 and 500 uA) and 31.0 and 38.1 degrees at ss_cold (limloop, schematic). The shunt gate's pole, set by 600 kOhm and a mirror of 100, lay below the crossover. A mirror of 25 (diode 2.4/0.15), 150 kOhm and a 20/0.5 sense give at least 59 degrees at every corner and crossing.

Reference still drifting after start-up
   With 40 nA on vr the regulation level was still drifting 3 us after start-up, by about as much as a 1 dB step moves it, which made a step response impossible to read (limit, ff_hot). vr now has 80 nA of sink, both senses allow for the 25 mV lower vr, and the start-up current comes from a weaker 0.42/0.7 device. At ff_hot the stronger 1/0.5 device lifted vr 80 mV during a cold start, and the clamp let VSTORE and the stress follow it (1.769 V and 1.997 V).

Clamp drive early at hot corners
   With a 56 um clamp sense, CLAMP read 0.165 V at ff_hot and 0.201 V at fs_hot with VSTORE at 1.45 V (DC sweep of the limiter alone with the clamp's gate as load), where the detector's highest trip must still be reached with the clamp off. The sense is 42 um in three fingers.

Gate stress on the extracted core
   Once the core was extracted and the match retuned to it, the retuned match delivered more of 0 dBm to the pins, and the stress at ss_cold read 1.960 V (clean-clone CI run, extracted). The clamp gate's load was a 1.68/4 diode in parallel with 250 kOhm, whose compression above about 0.45 V held VSTORE 190 mV above the clamp's threshold before the gate reached the 0.9 V that the clamp needs at ss_cold. A DC sweep of the limiter alone at five corners showed where CLAMP reaches 0.9 V: 1.722 V at ss_cold with the 1.68/4 diode, 1.672 V with 0.84/8, and 1.645 V with the resistor alone, the point where CLAMP is 0.15 V staying where it was. With the resistor alone the stress fell to 1.850 V at ss_cold, but the clamp's loop rang on the load step (a 30 ns period, overshoot 86% of the dip) and on the RF step at ff_hot (68%). The 0.84/8 diode gives 1.849 V (ss_cold), 1.947 V (tt) and 1.895 V (ff_hot) with damped steps at ss_cold and ff_hot (limit, extracted core, signoff sim). tt keeps only 3 mV of margin, and its RF step undershoots by 46% of the rise, a corner that the step rows do not judge.

Recorded attempts on the gate stress
   1. First cut, no clamp: 1.97 to 2.03 V at 0 dBm. 2. Clamp with its own threshold and a start-up current: 1.957 V (tt), 1.960 V (ss_cold), schematic. 3. Faster clamp drive: 1.916 V (tt) and 1.939 V (ss_cold) on the schematic, 1.960 V at ss_cold on the extracted core with the retuned match. 4. A lighter clamp gate load (0.84/8): 1.849 to 1.947 V over the three corners, extracted core. At +5 dBm the stress stays at 2.05 to 2.11 V (stretch rows, printed only).

Ringing figures that read drift
   The step figures of the limit testbench were first divided by the settled change of VSTORE, which shrinks as the regulation stiffens, so a few millivolts of reference drift read as 1152% at ff_hot and 99% at ss_cold. Paired scratch runs with and without the step showed a response of 7.6 mV with 7% overshoot in the first case. Both figures are now divided by the step's first excursion (the first rise after an RF step, the first dip after a load step), so a monotonic settling reads near 0% and ringing reads its decay ratio.

PG late when the carrier finds the chip at rest
   pgtime and harvest used to turn the carrier on 0.2 us after the tester's 1 us ramp to 0.9 V was released, when V1 and the stage-0 gates had not yet risen to their rest level (0.02 and 0.01 V at ss_cold). A chip that waits at 0.9 V, or that the park path has returned to rest after a pause, has both at about VSTORE - 0.3 V: 0.60 V at ss_cold, 0.70 V at ff -40 C, 0.79 V at tt and 0.85 V at ff_hot. From there, within 50 ns of the carrier, stage 2 pulls V1 down to about 0.2 V, while the gates stay near 0.5 V, because the clamp pair moves them by only millivolts a microsecond. Stage 1's PMOS then see their gates above their sources and stay off. RF on to PG read 2.32 us at ss_cold, and at ff -40 C VSTORE levelled off at 1.25 V, under the rising trip, so PG never rose. With 100 pF from 0.9 V at rest, harvest gave no PG cycle at ss_cold in its 6 us. Runs: plain ngspice on signoff's header, the extracted core, the carrier from a 50 Ohm source at -10 dBm available through benches/rf_network.spice with a 2 ns edge, from the operating point with VSTORE held at 0.9 V by the tester and RF off.

   With the gates set at the start (.ic on the same operating point) PG rose 0.46 us after RF on from 0.3 V at ss_cold, 0.29 us from 0 V, and at ff -40 C 0.56 us from 0.15 V but 2.47 us from 0.3 V. The gates must therefore start about 0.5 V below V1's rest level. A rest level below V1 cannot be held statically: V1 - g0 is then stage 1's own VSG, and at 1.45 V and ff_hot any level that helps the start leaks tens of nanoamperes per side, and after a park the level is reached only in logarithmic time, while stage 1 mirrors the current of whatever device sets it (6 uA after 10 us in a hand estimate for a diode-connected pull-up). No pfet can pull the gates from V1 to ground with a gate at or above ground, and an nfet puts an n+ junction on nodes that swing to -0.8 V (0.5 uA at -0.77 V at ss_cold for 1 um of nfet_01v8_lvt drain). The fix is a capacitive kick when the carrier starts (Stage-0 start kick).

Stage-0 start kick
   Two 25 x 25 um MIM plates on g0a and g0b rest at VSTORE. In the carrier's first cycles a detector with its sources on ground pulls kickon low, the plate switches xmka and xmkb pull the plates after it, and the gates fall by about 0.6 of VSTORE. The switches' gate kickg is a window: a 14 x 14 um cap that a small detector pair across a1 and b1 discharges in about 0.2 us, and then holds at the troughs of a1 and b1, below the troughs of the floating plates, so the switches stay off under the carrier. Without a carrier, xmrx recharges the plates and kickg to VSTORE through xmra, xmrb and xmrg, which also kicks the gates up as the park pulls them to V1.

   ============  ===========================  ==========  ======================================================================================================================================
   device        type                         size        reason
   ============  ===========================  ==========  ======================================================================================================================================
   xcka/b        cap_mim_m3_1                 25 x 25 um  about 3.5 times the gates' own 0.35 pF, so the gates fall by about 0.6 of VSTORE; bottom plates on the kick nodes
   xmkda/b       nfet_01v8_lvt, gates a1, b1  2/0.15      sources on ground, so kickon never follows a1 and b1 below ground; pulls the plates down within 0.1 us
   xmka/b        nfet_01v8_lvt, gate kickg    2/0.5       plate switches; at ss_cold kickg nears the threshold while the plates are still halfway down, and 0.42/0.5 left them there
   xcwin         cap_mim_m3_1                 14 x 14 um  window, about 0.2 us with xmwa/b
   xmwa/b        nfet_01v8_lvt, a1-b1         0.42/2      pull kickg to the troughs of a1 and b1, below the plates' troughs, so that xmka/b stay off under the carrier; short gates on a1 and b1
   xmrx          pfet_01v8, gate rfoff        0.42/20     recharge without a carrier, too weak to hold the plates up while the window is open
   xmra/b, xmrg  pfet_01v8, gate gnd          0.42/4      stand between xmrx, whose gate is at VSTORE under the carrier, and the plates and kickg, which swing below ground
   ============  ===========================  ==========  ======================================================================================================================================

   Attempts, each on a scratch copy of the extracted rectifier with the devices added, in the same runs as the entry above unless named:

   * plates driven by an inverter of rfoff (pfet on VSTORE, 0.42/20 nfet): rfoff rises through a 0.42/1 pfet whose VSG is only VSTORE, under the threshold at ss_cold and sf -40 C with VSTORE at 0.9 V, and the inverter's gates loaded it further. PG rose 0.95 us after RF on at ss_cold and 1.22 us at ff -40 C, but 2.36 us at sf -40 C.
   * plates tied to rfon through 0.42/20 nfets, gates on VSTORE: 0.45 us at ss_cold, but rfon follows the troughs of a1 and b1 to -0.23 V under the carrier at tt, the plates with it, and the gates settled 0.14 V deeper, 49.3% against 53.7% at a fixed emf at tt.
   * the same resistors to a node pulled to ground by a pair with its sources on ground: 0.46 us at ss_cold and 0.64 us at ff -40 C, but the resistors' gates at VSTORE against plates that swing to -0.34 V at 0 dBm put 1.99 V across them, over the 1.95 V of the gate stress row.
   * plates switched to rfon while kickg, rfoff inverted, was high: at the carrier's end kickg rose and the plates loaded rfon, which then rose too slowly to kick park, so the gates stayed pumped and the own current 10 us after the carrier read 37.6 uA at ff_hot against 2.73 uA without the kick.
   * the same with a detector of its own, sources on a1 and b1: it passed pgtime at every corner on the drawn cell (0.36 to 0.88 us with the crossings, clean-clone CI run on 1339b66), but rfoff never rises at ss_cold with VSTORE at 0.64 V, the efficiency point, so the window stayed open and the plates followed kickon below ground. The efficiency search ended at 37.6% at ss_cold (bias -0.714 V) and 52.6% at tt, the sensitivity searches ran out of runs and the model testbench passed its time-out. A window that closes on rfoff cannot serve, because at the slow corners no pfet switches at that VSTORE.
   * a window closed by a pair of 0.42/20 devices on a1 and b1: 0.43 us at ss_cold, but their gates cost 0.28 points at tt (53.33% against 53.61% with 0.42/4). With 0.42/1 or 0.42/2 and a 7 x 7 um window cap the window closed before the plates had followed, and PG did not rise within 1.2 us at ff -40 C; 20 x 20 um plates with 1 um switches missed the same way.
   * the final circuit with 0.42/0.5 switches and a 1/0.15 kick detector, drawn: the plates stopped near 0.4 V at ss_cold, where kickg had fallen to the switches' threshold, the gates near 0.2 V, and harvest from 0.9 V at rest gave one PG cycle at ss_cold (first PG after 2.89 us, second rise at 5.62 us and its fall after the record), clean-clone CI run on 94447a6. Scratch copies of that extraction with the switches at 2/0.5 and the detector at 2/0.15 gave two cycles, the first PG after 2.30 us.

   The final circuit read, in the same runs: PG 0.35 us after RF on at tt, 0.42 us at ss_cold, 0.30 us at ff_hot, 0.28 us at ss 85 C, 0.49 us at sf -40 C, 0.79 us at ff -40 C (0.93 us with resistors and capacitors low); efficiency at a fixed emf and bias start 53.70, 45.07 and 55.15% at tt, ss_cold and ff_hot against 53.71, 45.04 and 55.12% without the kick, with the gates within 3 mV of where they settle without it; gate stress at 0 dBm 1.943 V at tt as before, still set by stage 2's devices; iq at ff_hot 0.186 uA and own current at 1.45 V 2.466 uA, against 0.184 and 2.462 uA; own current 10 us after the carrier 2.76, 1.85 and 1.24 uA at ff_hot, tt and ss_cold with the kick's nodes started low, against 2.72, 1.89 and 1.06 uA without the kick.

   The drawn circuit, in the clean-clone run on 71940d6: PG 0.375, 0.362 and 0.339 us after RF on at tt, ss_cold and ff_hot, 0.288 us at ss 85 C and 1.095 us at ff -40 C (resistors and capacitors low); 2 PG cycles from 0.9 V at rest at every corner and 3 from empty at tt; efficiency 54.82, 45.42 and 58.97%; gate stress at 0 dBm 1.941 V at tt; iq at ff_hot 0.188 uA and own current at 1.45 V 2.55 uA; own current 10 us after the carrier 2.77, 1.86 and 1.24 uA at ff_hot, tt and ss_cold. With the start kick left out (tests/faults/start_kick_removed.patch) PG came 2.32 us after RF on at ss_cold.

PG late after a precharge and a wait (open)
   A chip whose storage the tester has charged to 0.9 V in 1 us and then held with RF off for a few milliseconds has not yet come to rest, and the start kick does not start it. Runs of benches/pgwait.tcl (`signoff run signoff/precharge.toml`, extracted core, -10 dBm available, 10 pF, no load): at ff -40 C with resistors and capacitors low (VDDT 1.95 V) PG does not rise within 2.5 us after waits of 1, 3 and 10 ms; at ss_cold it does not rise after 1 ms and rises 0.448 and 0.416 us after 3 and 10 ms; at tt it rises 1.42 us after 0.1 ms, and after 1 ms 0.345 us at ff_hot and 0.290 us at ss 85 C. pgtime, which starts from the RF-off operating point, the end of an endless wait, reads 1.26 us at ff -40 C. Two causes:

   * The window cap and the plates recharge through xmrx (0.42/20) and xmra, xmrb and xmrg (0.42/4), which at -40 C pass a fraction of a nanoampere. kickg stands at 0.27 V at ff -40 C and 0.41 V at ss_cold after 1 ms, so the plate switches hardly conduct when the carrier comes. The ramp itself delays the recharge: rfon, lifted only by the 0.42/20 xmlift, lags VSTORE, so rfoff rises with VSTORE and holds xmrx off, and its later fall kicks park below ground as at a carrier's end.
   * Charged late, the plates push the gates above V1, and the gates take V1 up with them: at ff -40 C V1 goes from 0.69 V after 1 ms to 0.77 V after 3 ms and comes back only over tens of milliseconds, because at -40 C nothing leaks it down. With the gates that much higher the kick leaves them too high for stage 1, and VSTORE levels off under the rising trip.

   Attempts, each on a scratch copy of the extracted rectifier in plain ngspice on signoff's header at ff -40 C (resistors and capacitors low), ss_cold and tt, by the method of the testbench (the wait with RF off at a 200 ns step, its end state carried into the carrier run by .ic), waits of 0.1 to 10 ms:

   * xmrx 0.42/2, xmra, xmrb, xmrg and xmrest 0.42/1: 0.456 us at ss_cold after 1 ms and 0.364 us at tt after 0.1 ms, but at ff -40 C no PG after 1 ms and 2.47 us after 3 ms, V1 at 0.741 and 0.732 V, because the plates still charged over about 0.3 ms after the ramp.
   * 35 x 35 um plates: 0.67 us from the operating point at ff -40 C, but after 3 ms the larger plates had taken V1 to 0.82 V, and PG did not rise. With the stronger recharge as well: no PG after 1 and 3 ms, 1.71 us after 10 ms.
   * a 5 x 5 um cap from rfon to VSTORE with that recharge: rfoff stayed low through the ramp, but the plates still took about 0.3 ms to charge and V1 reached 0.738 V (rest run only). Normal-vt 2/0.5 and 1/0.5 recharge devices with it: the plates charged in about 50 us, V1 0.737 V (rest run only).
   * the cap with low-vt 1/0.5 recharge devices: the plates and kickg follow the ramp, the gates land at about 0.73 V and V1 settles from below onto 0.70 V at ff -40 C; PG 1.49 to 1.63 us at ff -40 C after 0.1 to 10 ms and from the operating point, 0.42 us at ss_cold. With 35 x 35 um plates on top, the gates landed higher and took V1 to 0.75 V (1.38 to 1.67 us after the waits). With a normal-vt xmrx, V1 0.728 V and 1.51 us after 1 ms.
   * the same with the rfoff inverter's pfet at 1/0.5 instead of 0.42/1, so that rfoff rises sooner when a carrier starts: 1.11 to 1.20 us at ff -40 C after 0.1 to 10 ms and from the operating point, 0.37 to 0.43 us at ss_cold, 0.33 to 0.38 us at tt, 0.32 to 0.35 us at ff_hot and 0.28 to 0.29 us at ss 85 C. This one was drawn (cap below the left plate, rfon to it on metal 4; DRC and LVS clean) and run through every configuration (`signoff run`, -j 6): the crossings stayed OPEN on their pending rows and the rectifier and detector configurations passed, but in signoff/harvester.toml the iq testbench at ff_hot did not finish within its 5 minutes, so the quiescent current at ff_hot and the two own-current rows gave no figure: after its carrier stopped, the rectifier went on oscillating through the matching network (a1 and b1 swinging between 0.14 and 0.7 V, rfon held at 0.2 V, so the park never fired; scratch run of the carrier-stop case). The efficiency at tt fell from 54.82 to 54.34% (stage-0 equilibrium -0.427 V instead of -0.400 V), the sensitivity search gave no figure at any corner, and with the start kick left out PG no longer rose within the record, so that fault gave no figure to fail. On scratch copies, xmra and xmrb normal-vt or gated by V1 brought the efficiency search back to -0.400 V and 54.75%, and with xmrx at 0.42/2 or 0.42/20 the carrier-stop case finished in about 20 s, as before.
   * the same with xmra, xmrb and xmrg gated by V1 instead of ground, and xmrx as two low-vt 1/0.5 devices in series: 1.27 to 1.31 us at ff -40 C, 0.40 us at ss_cold after 10 ms, 0.33 us at tt, and 54.75% at tt in the efficiency search; the carrier-stop case still oscillated from the iq testbench's start, and finished in 20 s once rfon started low as under a running carrier (its figure not read). But with VSTORE held at the rising trip the stage-0 bias settled at -0.48 V instead of -0.29 V at tt, and the sensitivity read -9.90 dBm at tt instead of -11.47 dBm, and no figure at ss_cold (-12.60 dBm before, where that project row holds). Without the rfon cap it read -10.83 dBm at tt, with a 3 x 3 um cap -10.52 dBm, and with the old 0.42/4 recharge pair added in parallel -9.93 dBm.

   No change was kept: each attempt that starts PG after every wait moves a row that holds today. The specification's PG row, whose condition these runs are, is unmet at ff -40 C and at ss_cold after 1 ms; pg_rise_after_wait_cold stands in signoff/pending. A bias network whose plates charge with the storage without loading the gates under a weak carrier is the open design step.

Testbenches
-----------

Delivered-power search at high VSTORE
   At -14 dBm into 100 kOhm VSTORE settles near 1.3 V, above the rising trip. With the 20 kOhm sensor on VOUT the load switch then added it to the load, the storage cycled, and the delivered power was not a steady function of the source amplitude, so the search needed 12 steps. The pce testbench leaves VOUT without a sensor, and its search brackets the target before bisecting.

CPU time of the carrier testbenches
   The first cut's sign-off run took 139 CPU-minutes, most of it in harvest, limit, pce and pgtime, against a budget of 180 for the whole of CI once the layout, crossings and later configurations are added. pgtime and harvest now step at 20 ps instead of 10 ps, because their figures are a time and a count of edges. The delivered-power search stops within 0.05 dB of its target, as the definition of delivered power allows, starts with a slope of 1.4 dB per dB because the input resistance falls as the amplitude grows, and uses false position inside the bracket instead of bisection. The -14 dBm point at 100 kOhm took 5 steps of 1.6 us (12 minutes) and now takes 4 steps of 1.2 us, since the storage has settled by 1.1 us. Storage started at its expected value through an .ic was tried and dropped: with only VSTORE set, the couplers and V1 re-bias after the carrier starts and VSTORE dips, so the first step missed by 0.35 dB instead of 0.035 dB.
   Each change was run once at tt on the schematic, before and after (`signoff sim signoff/harvester.toml BENCH --corner tt`), and moved its figure by less than a tenth of its margin: efficiency at -10 dBm 50.23% to 49.88% (margin 20 points), VRECT 0.744 to 0.738 V (margin 0.18 V), efficiency at -8 dBm 65.31% to 65.53%, VRECT at -14 dBm 1.311 to 1.309 V, pg_rise_time 0.283 to 0.287 us (margin 1.7 us), harvest 4 cycles from empty and 3 from 0.9 V, unchanged.

Start of pgtime and harvest
   The tester's ramp released 0.2 us before the carrier left V1 and the stage-0 gates near ground, where no chip that has waited at its storage voltage has them (PG late when the carrier finds the chip at rest, above). Both testbenches now start from the operating point with VSTORE held at the start voltage by the tester through its 100 Ohm relay and RF off, open the relay 50 ns before the carrier, and start the carrier with a 2 ns rise of its envelope at 0.2 us. At 0.9 V the storage is below the falling trip at every corner, so the detector has one state there and the operating point holds PG low, which pgtime prints as pg_on_v with the gates' level (bias_on_v) and V1 (v1_on_v) at carrier on. The records are 1.3 us shorter than before. The efficiency, sensitivity, model and iq testbenches start the circuit in the carrier's steady state by .ic, and they start the start-kick plates at 0 V, where a carrier that has run for a while leaves them; the efficiency and sensitivity searches print the plates' drift with the others.

Start kick in the efficiency testbenches
   The efficiency search started only the kick's plates at 0 V, and rfon came from the operating point with RF off, at VSTORE. rfoff then started low, the recharge xmrx was on until the detector had pulled rfon down, and the charge it left on kickx reached the floating plates through xmra and xmrb for the rest of the record. The plates drifted by +0.47 mV/us, and the gates' equilibrium at tt moved from -0.392 to -0.315 V, which read 55.13% where the settled circuit gives about 54.3% (clean-clone CI run on 94447a6, then a scratch copy of its pce run with kickx and rfon also started at 0 V, -0.392 V and -0.006 mV/us). The efficiency, sensitivity and model testbenches now start the plates, kickg, kickx and rfon at 0 V, where a carrier that has run for a while holds them, and print the plates' drift.

Run time as logged
   ngspice 45 on this machine was built without getrusage, so `rusage totalcputime` prints the run's elapsed time. Every testbench logs it at the end of its control block, and benches/cputime.tcl adds the logs up per testbench. With one thread a run and no more runs than cores, elapsed time equals CPU time.

Match detuned by the clamp and the extraction
   The network was tuned to the first cut's schematic, whose pins read 3.34 kOhm with 128 fF. With the clamp and both cells extracted they read 3.17 kOhm with 196 fF in the pumped steady state at tt, and the first search step at -10 dBm missed by 1.0 dB. The network was tuned again, once at tt, to the extracted core: the shunt inductor resonates 196 fF (160 nH) and the lattice's Z0 is sqrt(50 x 2.84 kOhm) = 377 Ohm (66.6 nH, 0.469 pF), each element still with Q 30. The first search step then lands within 0.03 dB at -10 and -8 dBm.

Stage-0 start set from VSTORE
   Starting the stage-0 gates at -VSTORE/2 holds only where the carrier swing and VSTORE are in the ratio of -10 dBm into 11 kOhm. At -14 dBm into 100 kOhm that start was -0.7 V, far below the gates' equilibrium, the stage-1 PMOS conducted backwards and VSTORE fell from 1.27 to 0.29 V within the record (clean-clone CI run, extracted). At -8 dBm the same start read 61.1% where about 67% was expected. The gates then started at minus 0.85 of the pin half-swing expected at the target power, their equilibrium at tt then (0.34 V at 0.8 V differential); their first start now follows the replica described in Bias search over the time-outs.

Clamp cost at -10 dBm
   At tt on the schematic, before the match was retuned, pce read 48.99% and 0.731 V with the clamp in place and 49.64% and 0.740 V with xmcl deleted (plain ngspice copy of the same run). The clamp's off-state leakage and capacitance cost about 0.7 points.

Trip record and harvest step
   The trip testbench now reaches 0.8 V in 10 us and ramps at 10 V/ms from there to 1.65 V and back to 0.7 V, instead of 0 to 1.8 V and back, which halves the record. At tt the rising trip moved from 1.22838 to 1.22834 V and the hysteresis from 169.43 to 169.39 mV, at ss_cold from 1.29619 to 1.29666 V and 165.22 to 165.69 mV (`signoff sim signoff/harvester.toml trip --samples 0`, extracted detector). harvest now steps at 30 ps, 37 points a carrier cycle: at tt from 0.9 V it still gives 2 cycles, with the first PG at 2.4385 us against 2.4446 us at 20 ps (extracted core).

Loop gain at the storage node
   The limiter's shunt loop closes through VSTORE, and the loop-gain testbench breaks it there, between the storage capacitor with its sink current and the limiter's pin, by Middlebrook's voltage injection. Both sides are one-ports at that point, so the ratio of the voltages on either side of the injection is the limiter's admittance over that of the storage, whose 1 + T vanishes exactly at the closed-loop poles. Tian's double injection needs a controlled source across the break and returns zero there (checked on a toy loop, where it matched the exact return ratio within 3e-9 when broken at a transconductor). In a scratch copy with a probe at the shunt gate the two breaks agreed within 1 to 3 degrees.

Runs over the 10-minute limit on the extracted core
   With both cells extracted, a carrier microsecond costs about 150 CPU-seconds at a 10 ps step and 56 at 30 ps. In a clean-clone CI run the -14 dBm search at 100 kOhm passed 13 minutes after four steps, and harvest from empty took 644 s. The -14 dBm point now steps at 20 ps, because its figure is VRECT, a DC level with 0.5 V of margin, while every efficiency keeps 10 ps. harvest from empty has nothing to precharge, so its carrier starts at 0.2 us instead of 1.5 us, and its record holds 9 us of carrier, where the first PG comes after about 3.3 us and a cycle takes about 1.8 us. pgtime and harvest from 0.9 V keep their timing (ramp end, relay and carrier at 1.0, 1.3 and 1.5 us).

Stage-0 bias in its own steady state
   Every efficiency figure is taken with the stage-0 bias at the level where its drift changes sign, found by the testbench at each corner and printed as bias_v with its drift. benches/pce_search.spice runs one transient per step and moves two things in each: the emf amplitude towards the delivered power (secant, then Illinois false position, as before) and the start of the two stage-0 gates towards the level where their drift is zero (the same steps on the drift, in start volts over emf volts, because the equilibrium follows the swing). The drift is the change of the gates' mean between the 20 carrier cycles from 450 ns and the last 20 cycles. VSTORE and V1 start at their first estimates (benches/pce_start.spice) and from then on where the last run ended, and their drifts over the same span are printed as vstore_drift_mv_per_us and v1_drift_mv_per_us. A run is the figure once the delivered power is within 0.05 dB and the gates drift by less than 0.1 mV/us, or the line through this run and the last one that drifted the other way crosses zero within 1 mV of this run's start. The search stops after 14 runs without one, prints that it did not converge, and writes no pce.dat. benches/bias_search.spice is the same search at a fixed amplitude, for the model's fit points, and states what the deck must give and what it prints. tests/search.test runs both on a toy with a set equilibrium and set drifts.

Bias search over the time-outs
   With the start kick in place, the project's CI run failed: the model testbench at ss_cold passed its 15-minute time-out. Its compared point runs the efficiency search, which at ss_cold took 13 runs (1104 s logged in a local clean-clone run on d5922d4 that shared the machine with other runs). The search started the stage-0 gates at minus 0.85 of the pin half-swing, -0.34 V at -10 dBm, 235 mV shallower than their equilibrium at ss_cold (-0.575 V). On that side the drift is flat (-2.4 to -1.3 mV/us over 150 mV), so its secant overstepped to -0.643 V (+5.7 mV/us), and the Illinois steps, with amplitude changes that move the start in proportion, took eight more runs. At tt two runs 1.4 mV apart drifted alike and their secant took the full 0.15 V step. The search now starts the gates at -0.41 V at -10 dBm, 8 mV deeper for each dB more, moved by 0.8 of the shift of a replica PMOS (stage 1's 40/0.2 at 1 uA, in the testbench) from the 0.651 V source-gate voltage that it reads at tt: it reads 0.861 V at ss_cold and 0.468 V at ff_hot, where the equilibrium lies 0.185 V deeper and 0.145 V shallower. No secant is taken flatter than 0.02 mV/us per mV, and the first amplitude takes 0.65 of the available power as delivered instead of 0.7. Runs and logged time (`signoff sim signoff/harvester.toml pce --corner tt`, and at ss_cold and ff_hot with `--at pin_dbm=-10 --at rload=11000`, extracted core; before, the run on d5922d4): -10 dBm at tt 2 runs, 168 s (6, 550 s); ss_cold 2 runs, 147 s (13, 1104 s); ff_hot 6 runs, 417 s (4, 351 s); -8 dBm 5 runs, 382 s (3, 282 s); -14 dBm 3 runs, 253 s (5, 463 s). The efficiency read 54.82% at tt (54.68%), 45.42% at ss_cold (45.44%) and 58.97% at ff_hot (58.98%). The rectifier alone now takes 1 to 3 runs (`signoff sim signoff/rectifier.toml pce_rectifier --corner tt,ss_cold,ff_hot`). At ff_hot the drift scatters by about 0.05 mV/us between starts 2 mV apart, and the search there still takes 4 to 6 runs.

CI over its time budget
   The clean-clone run of `.ci/run` on cc1ee47 passed, but took 54 minutes on 8 cores with 240 CPU-minutes (user and system time of the process tree) and 226.6 logged simulation minutes, against the project's 180. The model testbench at ff_hot logged 805 s, the bias_settle runs 458 to 571 s, sens at ff_hot 612 s without a figure, and coldstart under the stage-2 fault passed its 10-minute time-out. The changes, each run once with `signoff sim` on the extracted core before the next CI run:

   * pgtime stops its record once PG passes 1 V, above VSTORE/2 at every trip. A run at tt logged 35 s instead of 208 s, with the same figures (0.375, 0.362 and 0.339 us at tt, ss_cold and ff_hot).
   * The trip testbench leaves out the rectifier, whose extracted devices doubled the cost of every run while its nanoamperes move VSTORE through the tester's 100 Ohm by microvolts. At tt a run logged 4.4 s instead of 9.6 s, and the trips moved from 1.22848 to 1.22855 V and from 1.05874 to 1.05987 V (plain ngspice on a copy of the run). The model's own trip run puts the rectifier back, so that its IQ stays the whole chip's.
   * The model testbench takes the gates' drift at its compared point within 0.2 mV/us. At ff_hot the compared point took 3 runs (209 s) instead of 6 (508 s), and eff_error_pp read 1.596 instead of 1.633 points.
   * Inside the bracket the bias search weights an end that stays by Anderson and Bjorck's factor instead of a half. On a toy whose drift is e^1.5 times steeper 50 mV below its equilibrium than above (tests/search.test) both take 10 runs.
   * sens restarts the start kick's plates where the last run left them (Sensitivity with the start kick, Rectifier). At ff_hot it found a figure in 5 runs (370 s).
   * bias_settle, a stretch row that read 11 us, unmet, at every corner, runs at tt only.
   * coldstart's time-out is the wall time of its eleven ngspice runs, 15 minutes, as for the model testbench. Alone at tt it logged 490 s.

   The clean-clone run on 71940d6 logged 176.1 simulation minutes, and the one on ea3166e took 206.8 CPU-minutes. The one on 8f7d58e, with pgwait added (8.2 minutes), took 97.2 CPU-minutes and logged 93.5 minutes (README, Simulation time), because that machine ran every testbench in about half the time; whether the budget holds on a slower host was not measured. Without the rectifier the trip testbench's mismatch samples draw other values for the detector's devices, so the mismatch figures moved: the least hysteresis at ss_cold went from 141.4 to 154.3 mV and the highest rising trip from 1.316 to 1.332 V, with every sample inside the specification's range.

   Tried and not taken: a 30 ps step in bias_settle's run from rest saved nothing (570, 504 and 573 s against 571, 458 and 556 s), because the error control sets its steps. Saving only the vectors that a deck reads cut 4.5% from a run of the efficiency search and 7% from a trip run. The trip testbench at 50 ns ran 2.7 times faster but moved the rising trip by -6 mV and the hysteresis by -8 mV at tt, and at 30 ns the falling trip moved by +4.5 mV. At 10 ns the rising trip agreed with 20 ns and the falling trip moved by 2.6 mV, so 20 ns stays.

Test-mode unit test in a path with capitals
   tests/testmode.test named the compiled sequencer by the project's absolute path in the deck. ngspice lowers the case of a deck's text, so in a clone whose path had capitals d_cosim found no sequencer, the two cases with set trips printed no figures, and a later case waited with no CPU time until it was killed (clean-clone run on 71940d6). The test now copies the sequencer into each run folder and names it from there, as signoff does for the testmode testbench, and cuts an ngspice run off after 300 s.

Tolerance of the bias search
   Near the equilibrium at tt the efficiency moves by about 0.027 points per millivolt of bias (52.7% at -0.42 V and 51.9% at -0.45 V at fixed emf, design review R17), and the drift by 0.15 to 0.33 mV/us per millivolt (harvester at tt, steps of the search above). A drift within 0.1 mV/us then leaves the bias within 0.7 mV of its equilibrium, and the 1 mV line within 1 mV, 0.02 and 0.03 points. At ss_cold the drift changes faster with the level (about 0.7 mV/us per mV on the rectifier alone). A 3 us record on the rectifier alone from a start 3 mV off the equilibrium at tt (the first version of the search, below) moved the bias by 1.1 mV and kept the efficiency within 51.94 to 52.01%. Run: plain ngspice on a copy of the pce_rectifier run folder at tt.

False drift after each start
   The first search read the drift from about 270 ns of a 532 ns record. After every start the couplers re-bias, and at tt this moved the gates by about 0.3 mV/us in that window, so the search ended 3 mV from where a 3 us record from its level still drifted by +0.35 mV/us. The drift is now read from 450 ns. The first run of a search keeps the testbench's record, at least 600 ns, and the later runs, which restart VSTORE and V1 near their levels, stop at 600 ns. Run: plain ngspice on copies of the pce_rectifier run folder at tt.

Searches that ran out of runs
   On the rectifier alone at ss_cold the gates drifted by -0.14 mV/us from a start of -0.6267 V and by +0.94 mV/us from -0.6281 V, so no start within reach gave less than 0.1 mV/us and the search ran out of its 12 runs. The search now also takes a run whose line to the last opposite drift crosses zero within 1 mV of its start. At -14 dBm into 100 kOhm (20 ps step) the drift still scatters by about 1.5 mV/us within 3 mV of start, and the delivered power moves with the bias by up to 0.09 dB, so the amplitude's bracket went stale and the search again ran out of 12 runs. A bracket that no longer moves the amplitude is now dropped for a secant step, and the search has 14 runs. Runs: `signoff sim signoff/rectifier.toml pce_rectifier --corner ss_cold` and `signoff sim signoff/harvester.toml pce --corner tt --at pin_dbm=-14 --at rload=100000`.

Bias settling from rest
   bias_settle (signoff/rectifier.toml, rectifier alone) runs the efficiency search at -10 dBm delivered into 11 kOhm, then starts again with the carrier on, VSTORE and V1 at the testbench's first estimates and the stage-0 gates at V1, where the pull-ups park them without a carrier. A 5 ns filter on the gates' mean keeps the carrier out of ngspice's stop condition, which ends the run once the mean is within 10 mV of the equilibrium. The run is 11 us at most, and where the gates have not arrived, 11 us is printed as a lower bound, so that the 10 us goal reads as unmet. At 10 ps the gates had reached 0.013 V at tt, 0.171 V at ss_cold and -0.127 V at ff_hot after 11 us, from 0.371 V towards -0.446, -0.618 and -0.345 V, so the stretch row reads 11 us, unmet, at every corner. At reltol 1e-5 the equilibrium at tt is -0.375 V and the gates again have not arrived after 11 us. Run: `signoff sim signoff/rectifier.toml bias_settle --corner tt,ss_cold,ff_hot`.

Sensitivity with the bias at its equilibrium
   sens finds the rising trip on the trip testbench's ramp without RF (PG crossing VSTORE/2), then holds VSTORE there through the tester's 100 Ohm and steps the available power of the 50 Ohm source for zero net current into the held storage, with VOUT open and VDDT grounded. At each power the stage-0 bias is searched first, in volts, because with the storage held its equilibrium does not follow the swing, and a power step is taken only from a run whose bias was found. Every run restarts V1 and the start kick's plates where the last one ended. The search stops after 8 runs. With the storage held, the drift read from one start scatters by several mV/us, so the bias counts as found within 4 mV/us or where the line to the last opposite drift crosses zero within 3 mV, which moves the net current by about 0.3 uA at tt. Where, before any positive current, the net current is negative at two powers and falls as the power rises, there is no zero above them, and the higher power is printed as sens_dbm with a line that calls it a lower bound.

CPU time of the bias search
   The delivered-power search alone took one or two 532 ns runs at -10 dBm. With the bias searched in the same runs, a point takes 4 to 6 runs at the harvester's corners (600 ns each after the first), 4 to 10 on the rectifier alone, and the -14 dBm point more than 12 of its 20 ps runs. At the 150 CPU-seconds per carrier microsecond that the clean-clone CI run gave for the extracted core at 10 ps, a 6-run point costs about 9 minutes, close to the 10-minute limit of a run, and the five efficiency runs of signoff/harvester.toml about three times their earlier 10.6 minutes. bias_settle adds up to 11 us of the rectifier alone after its search, and sens a slow ramp and 5 to 8 runs of the whole harvester. Figures: `rusage totalcputime` of the runs above, on this machine shared with other work, so elapsed time and CPU time differ.

Model testbench past its time-out, and the CPU of the searches at reltol 1e-5
   The first clean-clone run with the searches at reltol 1e-5 (commit 5a4e30e) logged 166 minutes of simulation. Its model testbench at ss_cold was stopped at its 10-minute time-out, with 585 s of ngspice logged, 357 s of it in the efficiency search at the compared point (8 runs), so model_agreement and model_noload had no value there and the harvester configuration failed. The -14 dBm search into 100 kOhm took 13 runs and 11.3 minutes, because the bias drift there scatters by about 1.5 mV/us from one start and the search wanted 0.1 mV/us. The search now takes 1 mV/us as found above 50 kOhm, where the figure is VRECT with tenths of a volt of margin, the settling record of bias_settle steps at 20 ps, `make sim` runs no mismatch samples unless SAMPLES is set (the first command of CI ran 31 trip runs), and the model testbench's time-out is 15 minutes. The next clean-clone run (commit d4df042) logged 156.3 minutes of simulation and 3.9 of flow, 155.8 CPU-minutes for the whole of `.ci/run`. Its longest run was the model testbench at ss_cold, 593 s of ngspice with eight runs sharing the machine's eight cores, so that run stays within 10 minutes only narrowly.

Sequencer
---------

Capture rules tighter than the plan
   The plan arms the falling capture on the rising capture alone. With chatter at the rising trip, PGT drops for a clock or two right after the rise, and that drop would be stored as the fall, near the rising trip. The falling capture is therefore armed only once the synchronised PGT has been high for 16 clocks after the rise, the mirror of the rising rule. Each capture also needs two equal synchronised samples, so a pulse shorter than one clock period is never stored. Both rules add no variable delay: the stored count is three clocks after the PGT edge, and the decoding subtracts 3. The sequencer testbench holds chatter and glitch cases for both edges.

Hold repair out of buffers at clock-tree synthesis
   The first flow run stopped at clock-tree synthesis with RSZ-0060 after inserting 102 hold buffers. Before repair 61 endpoints missed the hold margin of 0.2 ns by up to 0.28 ns, and afterwards the worst still missed it by 0.10 ns. The SDC's clock uncertainty of 0.5 ns applied to hold as well as to setup, so nearly every register-to-register path needed a buffer. The uncertainty now applies to setup only and the flow's hold margin is 0.1 ns. Repair then finds no hold violation after the clock tree, and the routed design's worst hold slack is 0.207 ns at the fast corner with the 5% derate.

Strings in Icarus
   Icarus Verilog 13 pads the shorter string of a conditional expression with leading spaces and accepts no output argument in a function, so the testbenches build their messages with if and else, and judge a reading in a task.

Test mode
---------

Run time of the sequencer co-simulation
   The testmode testbench runs 364 us of the extracted core with the sequencer in Icarus, loaded through ngspice's d_cosim. ngspice lowers trtol from 7 to 1 in any deck that holds XSPICE devices, and a pulse source on TCLK sets four breakpoints a clock period, after each of which the time step starts again from a tenth of the edge. The first 20 us at tt took 10.8 s with 67 time points a period, so the record would have taken over three minutes. trtol is now set back to 7, the value that the trip testbench runs with, through the xtrtol variable. With trtol at 7, two whole records at tt run side by side took 170 s with the pulse source and 99 s with clock edges shaped by a tanh of a sine (about 3 ns from 10 to 90%), which sets no breakpoint and needs 12 time points a period. The tanh clock is kept, and the run alone takes about 100 s at tt.

Sequencer ahead of a shortened time step
   With the smooth clock and d_cosim's default output delay of 1 ns, the first full run at tt logged two time-reversal errors from the Icarus bridge while TDO shifted out. d_cosim runs Icarus up to each accepted time point, and an output that falls more than the output delay behind that point makes it shorten the step. Where ngspice then shortened the step further, the analog time fell behind the time that Icarus had already reached. The output delay is now 20 ns, the maximum time step, so no step is shortened for an output. TDO and DONE carry the same delay, and the bits are sampled from the edge of DONE.

PG edge found at the end of the ramp
   The reading first searched the rising PG edge from 50 us to the end of the record. In a test deck with PG held low it returned 0 V, the point where PG and half of VSTORE meet again once the ramp is back at 0 V, and printed that as a trip. The rising edge is now searched only up to the top of the ramp and the falling edge only from the top to the end of the ramp, and a trip is printed only when both edges, DONE and every TDO bit were found.

Envelope model
--------------

model/harvester.va (module harvester_env) follows the envelope of the harvester, not its carrier, and is compiled by `make model` with OpenVAF into build/model/harvester.osdi, which every simulation of signoff/harvester.toml loads. The pin RF carries the available power as a voltage in microwatts and draws no current. The network passes net_factor of it to the rectifier as the delivered power P. The rectifier drives VSTORE with the current

   I = ISC / (1 + exp((VSTORE - VOC) / VN)) - IREV exp((VSTORE - VREV) / VR)

The first term is the forward current, a source of ISC at low VSTORE that gives way around VOC over a knee of VN and never turns negative. The second is the reverse conduction of the stack near open circuit, IREV at VREV and growing e-fold every VR, and it sets the level that VSTORE reaches with no load. ISC follows a power of P, and VOC and VREV rise with the logarithm of P, all about PREF = -10 dBm. Below 10 dB under PREF the laws keep their value there and the current scales with P, so RF off leaves the storage open. The limiter is a soft clamp, a current of (VSOFT/RCLAMP) ln(1 + exp((VSTORE - VKNEE)/VSOFT)). The load switch is RSWITCH from VSTORE to VOUT, weighted by the PG state. The quiescent current IQ fades out below 0.1 V. The detector holds its state s between 0 and 1 on an internal node through ddt: TDET ds/dt is a smooth step at VRISE times (1 - s) minus a smooth step below VFALL times s, so s is set above the rising trip, cleared below the falling one and held in between. PG is s times VSTORE.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - source
   * - net_factor
     - delivered over available power
     - fit, geometric mean of the four loaded runs
   * - isc_ref, isc_exp
     - ISC at PREF, and its power of P/PREF
     - fit
   * - voc_ref, voc_slope
     - VOC at PREF, and its rise per neper of P
     - fit
   * - vn
     - knee of the forward current
     - fixed, 0.2 V
   * - vrev_ref, vrev_slope
     - VREV at PREF, and its rise per neper of P
     - fit
   * - irev, vr
     - reverse conduction at VREV, and its e-fold voltage
     - fixed, 1 uA and 50 mV
   * - vrise, vfall
     - detector trips
     - fit, trip run
   * - iq
     - quiescent current
     - fit, trip run
   * - vknee, vsoft, rclamp
     - limiter knee, softness and slope
     - fixed, 1.7 V, 20 mV, 100 Ohm
   * - rswitch
     - load switch
     - fixed, 34 Ohm
   * - vwidth, tdet
     - width of the trips' steps and the detector's time constant
     - fixed, 2 mV and 1 us

The fit (model/fit.tcl) is made at each corner from the transistors of that corner, the drawn cells extracted. Every fit run holds a fixed source amplitude and starts the stage-0 gates at one level found by the bias search of the efficiency testbenches. In the model testbench that is the equilibrium that the efficiency testbench finds at the compared point, which runs first. The coldstart testbench has no compared point, so its first loaded run runs the fixed-amplitude search of benches/bias_search.spice. Every other fit run uses 20 ps steps and prints the gates' drift between a window at three fifths of its record and its last 20 carrier cycles, and the largest of those drifts is printed as fit_bias_drift_mv_per_us. Four loaded runs are aimed at -12 and -8 dBm delivered, each into 5.6 and 22 kOhm, run 700 ns, and average the delivered power and VSTORE over the last 20 carrier cycles. VSTORE and V1 start at the efficiency testbench's estimate. The no-load runs are the efficiency testbench's circuit with VSTORE held by a source in place of the load, at a fixed available power, with V1 started at half of VSTORE and a 300 ns record, within which V1 and the current settle. They average the net current into VSTORE over the same window. At one power the held voltage moves towards zero current, first by 80 mV and then along the line through the two runs nearest to zero, 20 mV past its crossing, until two runs bracket zero. The no-load level is the straight line's crossing between those two. Levels are found at -12 dBm available and at -14 or -10 dBm, whichever lies towards the rising trip, so the two powers bracket the sensitivity. In the model such a level sits at net_factor times the available power, where the rectifier gives the chip's own current IQ.

The forward laws are fitted to the loaded runs first. The inverse of the forward current, 1/ISC + exp(VSTORE/VN) exp(-VOC/VN)/ISC, is a sum of two powers of P, which a first guess fits in each half of the powers alone and Gauss-Newton then refines on the current. The reverse term starts from the current that each level needs from that fit, and all six parameters are then fitted together on the four loaded currents and the two levels, which they meet exactly. A trip run on the ramp of the trip testbench gives the trips, where PG crosses VSTORE/2, and IQ, the mean of the forcing current at 0.9 V on the way up and on the way down, where the ramp's capacitive current cancels.

The model testbench runs the efficiency testbench at -10 dBm into 11 kOhm on the transistors first, its delivered-power and bias searches included with the gates' drift taken within 0.2 mV/us instead of 0.1, then the fit, and then the model at the power that the search reached. It prints eff_error_pp with both efficiencies. It then finds the model's sensitivity, the available power at which the fitted model's no-load level equals the fitted rising trip, by bisection on the fitted equations (fit::sensitivity), and runs the model there with no load. The transistors' no-load level at that power comes from held runs 30 mV below and above the trip, with more runs where those two do not bracket zero current. The testbench prints noload_error_mv, the magnitude of the difference, with both levels (noload_model_v, noload_transistor_v), the sensitivity (sens_dbm) and the fitted parameters. The project row model_noload holds noload_error_mv to 30 mV at every corner. The coldstart testbench fits again at tt and runs the model from empty storage at the available power and storage of its row for 300 ms. It prints t_pg_ms, the time at which PG passes VSTORE/2, and keeps the record (VSTORE and PG against time) as coldstart.dat in its run folder. It prints pg_rose, 1 or 0, and vstore_end_v, VSTORE at the end of the record. Where PG has not risen within the record, it also says so on a line of its own and prints the record's length as t_pg_ms, a lower bound. Each testbench prints ngspice_s, the sum of the run times that its ngspice runs logged, and writes the same sum in ngspice's form to run.log in its run folder. signoff keeps a command's output in command.log, which benches/cputime.tcl does not read, so without this line the two testbenches would be missing from the simulation time.

The model testbench at each corner (`signoff sim signoff/harvester.toml model --corner tt`, and the same for ss_cold and ff_hot, on the extracted core with the efficiency testbenches' bias search) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - model
     - transistors
     - eff_error_pp
     - sens_dbm
     - no-load level, model
     - no-load level, transistors
     - noload_error_mv
     - fit_bias_drift_mv_per_us
   * - tt
     - 52.82%
     - 52.52%
     - 0.30
     - -10.82
     - 1.2284 V
     - 1.2296 V
     - 1.2
     - 8.4
   * - ss_cold
     - 43.93%
     - 41.88%
     - 2.05
     - -10.69
     - 1.2967 V
     - 1.2978 V
     - 1.2
     - 21.5
   * - ff_hot
     - 56.45%
     - 58.02%
     - 1.57
     - -10.77
     - 1.1470 V
     - 1.1480 V
     - 1.0
     - 13.3

.. list-table::
   :header-rows: 1

   * - corner
     - net_factor
     - isc_ref
     - isc_exp
     - voc_ref
     - voc_slope
     - vrev_ref
     - vrev_slope
   * - tt
     - 0.644
     - 74.6 uA
     - 0.902
     - 1.281 V
     - 0.216 V
     - 1.248 V
     - 0.255 V
   * - ss_cold
     - 0.598
     - 65.9 uA
     - 0.904
     - 1.322 V
     - 0.452 V
     - 1.371 V
     - 0.255 V
   * - ff_hot
     - 0.671
     - 82.5 uA
     - 0.910
     - 1.173 V
     - 0.108 V
     - 1.129 V
     - 0.237 V

The testbench's ngspice runs logged 314, 423 and 375 s at tt, ss_cold and ff_hot, of which the efficiency testbench at the compared point took 200 to 267 s. Each run of signoff sim took 5.3, 7.0 and 6.2 CPU-minutes, measured while the machine ran other simulations.

The cold start from empty 1 uF at -10 dBm available takes 29.4 ms at tt (`make coldstart PIN=-10 CSTORE=1u`) against the limit of 100 ms. At -11.82 dBm, 1 dB under the model's sensitivity at tt, PG never rises within the 300 ms record and VSTORE ends at 1.165 V, under the rising trip of 1.228 V (`make coldstart PIN=-11.82 CSTORE=1u`). The two cold starts' ngspice runs logged 326 and 283 s, most of it in the fit.

A Thevenin line misreads the rectifier
   The first model was the straight line VSTORE = VOC - ROUT I, with VOC and ROUT powers of P. At tt it fitted VOC = 3.79 V and ROUT = 40.8 kOhm at -10 dBm, VOC falling with power, and read 58.6% at the compared point against 54.5% on the transistors. A sweep at tt of five more loads (8.2 to 56 kOhm) at both aimed powers showed why: the tuned network feeds the rectifier nearly as a current source. At 90 uW available the output current stayed between 40.8 and 42.3 uA from 0.24 to 0.61 V and fell to 21 uA at 1.18 V. The line through two such points depends on which two, and the same form read -2 to +57 points at 11 kOhm over the load pairs of the sweep. With the knee of the present form, fitted to the same points of 5.6 and 22 kOhm, the error at 11 kOhm stayed within 1.6 points for VN from 0.15 to 0.3 V, and the cold start, integrated from the fitted current outside ngspice, lay between 27.1 and 30.2 ms. At 0.1 V the fitted VOC at the cold start's power fell below the rising trip. VN is 0.2 V.

Fit singular at ss_cold
   The first guess of the knee form came from one straight fit of all four points, and the knee term spans three decades between the loads (exp(VSTORE/VN) of 2.5 to 1285 at ss_cold). The normal equations were singular, and the straight guess gave a knee current that turned negative at the lower power. The columns are now scaled to unit length, and the first guess fits each power's pair alone, carried to the pair's mean power by the exponents of the previous pass.

Fit runs at 20 ps
   A fit run at -12 dBm aimed into 22 kOhm at tt read 52.90 uW and 0.8334 V at 10 ps and 53.12 uW and 0.8340 V at 20 ps, and took 71 s against 40 s. The fit runs step at 20 ps. The compared point keeps the 10 ps of the efficiency testbench. A record of 300 ns at 10 ps instead read VSTORE 0.9% high, because the storage had not settled.

Loaded laws put the no-load level too high
   The first model fitted its rectifier to the four loaded runs alone. At tt its no-load level was 1.25 V at -14 dBm available and 1.31 V at -12 dBm, while held runs of the transistors crossed zero current at 1.10 V and 1.24 V. At -14 dBm the model's level lay above the rising trip of 1.228 V and the transistors' under it. Held runs at tt, made by hand on the same circuit with the stage-0 gates at the efficiency testbench's estimate (-15 to -11 dBm available, VSTORE from 0.9 to 1.5 V, 400 ns), showed that the loaded laws over-read the current at every held voltage, by about 6 uA at -11 dBm and 10 to 13 uA at -13 and -15 dBm. With VSTORE held at 1.0 V and -13 dBm available the pins took only 13.5 of the 50 uW. The loaded runs do not see this, so the no-load levels are fitted as well.

A reverse term under a forward current that turns negative
   The reverse conduction was first subtracted from the earlier forward current (VN/ROUT)(1 - exp((VSTORE - VOC)/VN)), which turns negative above VOC. A reverse current can only lower the level, and at ss_cold and ff_hot the held level at -10 dBm available (1.506 V and 1.202 V) lay above that form's own zero, so the fit stopped (`signoff sim signoff/harvester.toml model --corner ss_cold,ff_hot`). Loads of 5.6 and 47 kOhm at -12 dBm, which put one run on the knee, moved the zero up far enough at ss_cold but not at ff_hot (1.199 V against a level of 1.207 V). The forward current is now ISC/(1 + exp((VSTORE - VOC)/VN)), which falls towards zero above VOC and never below it, so a reverse current can give any level, and the loads are 5.6 and 22 kOhm again.

No-load levels 4 dB apart
   With the levels fitted at -14 and -10 dBm available, the model's level between them missed held runs at -13 to -11 dBm, made by hand as above, by up to 32 mV at ss_cold and 23 mV at ff_hot. At ss_cold the level rises by 136, 95, 77 and 71 mV a dB from -14 to -10 dBm, which laws in ln P follow only near their fit powers. The second level is now 2 dB from -12 dBm on the side of the trip, and the misses at those runs within the span fell to at most 13 mV.

Reverse conduction's e-fold voltage
   VR was set on the held runs at tt with the earlier forward form. Fitted through -15 and -11 dBm available, the model read the level at -13 dBm 5 mV high with VR at 50 mV and 14 mV high with 100 mV, and with 200 mV it could not meet both levels. Fitting VR to the held currents as well, by golden section between 20 and 300 mV on the exact fit, gave 190 to 225 mV at the three corners and left the levels at the sensitivity as they were, but at tt it turned VOC downwards with power (voc_slope -0.99 V), so the no-load level fell above -8 dBm. VR stays fixed at 50 mV. The model's current therefore falls more steeply near its level than the transistors' (about 690 uA/V against 140 uA/V at tt, -12 dBm and 40 mV under the level), which shortens the last part of a cold start.

Stage-2 gate fault and the stage-0 bias
   With the planted fault on stage 2's gates and the stage-0 gates started at the efficiency testbench's first estimate, the transistors' no-load level was 1.32 V at -12 dBm available and 1.04 V at -14 dBm. Held runs at -10 dBm on the fault's extracted netlist, made by hand, gave 34 uA at 0.6 V, 22 uA at 0.9 V, 14 uA at 1.1 V and 10 uA at 1.2 V, so the faulty rectifier charged 1 uF past the rising trip in about 50 ms, and the model fitted from those runs reached PG at 47.8 ms (`signoff run signoff/harvester.toml --only faults`). The cold_start row did not catch the fault then. The earlier model had caught it only because its loaded fit put VOC at 0.99 V at the cold start's power, far under the transistors' own no-load level. With the gates at the level found by the bias search (`signoff sim signoff/harvester.toml coldstart --corner tt` on a copy with the fault applied), the faulty rectifier is weaker, the fitted VOC at PREF is 0.76 V and the model reaches PG at 155.9 ms against 29.4 ms without the fault, so the row fails and the fault is caught. The catch therefore depends on the stage-0 bias, and a shallower bias can bring the fault's cold start back under 100 ms. With the bias searched at reltol 1e-5 the model under the fault reached PG in 91.8 ms, and the fault stood as a listed miss. With the start kick drawn and the fit's bias search started from the replica PMOS (Bias search over the time-outs, Testbenches), the clean-clone run on 71940d6 read 132.8 ms under the fault and 29.3 ms without it, so the row catches the fault again. Its coldstart logged 687 s there, over the 10 minutes that a run should take, because its first fit point's search took 7 runs against 5 without the fault.

A bias search in every fit run
   With the stage-0 bias search of benches/bias_search.spice in every fit run, each search took 3 to 9 steps of 700 ns. The first three loaded runs took 9, 6 and 8 steps and 471 s at tt, and the first four 7, 3, 5 and 6 steps and 426 s at ss_cold, so the fit alone would have passed the testbench's 10 minutes. Only one search is now made, and every other fit run starts its gates at the level that it found. Scaled with the amplitude, that start left the runs at -8 dBm drifting by 91 and 102 mV/us at tt, while the same level unscaled leaves every fit run within 8.4 mV/us there. A held run with the gates at -0.43 V took 59 to 74 s for 700 ns, against 38 s at -0.2 V, so held runs keep the 300 ns record of the first cut, which takes about 7 s.

No-load level and the stage-0 bias
   At tt and -12 dBm available the held level was 1.245 V with the gates at the efficiency testbench's first estimate (-0.23 V) and 1.150 V with them at the equilibrium found at the compared point (-0.43 V), where they still drift by about -3 mV/us with VSTORE held near 1.2 V. The model's sensitivity at tt moved from -12.2 to -10.8 dBm. Both levels of the model_noload row are taken with the gates at the same searched level, so the row compares the model with the transistors that it was fitted from, but neither level is at the bias equilibrium of the no-load circuit itself, which lies deeper.


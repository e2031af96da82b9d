test mode: trips read through the sequencer on a tester ramp without rf

.include cells/harvester.spice

* balun is a dc ground, no rf
rrfp rfp 0 1
rrfn rfn 0 1

xtop rfp rfn vstore vout pg pgt vddt 0 harvester

.include benches/testmode_tester.spice
.include benches/testmode_read.spice
.end

precharge: the tester charges the storage to {vstart} in 1 us through 100 ohm and holds it there with rf off for {wait}

* the circuit of benches/rf_on.spice without a carrier: the network's source rests at 0 v and the
* relay stays closed. benches/pgwait.tcl starts benches/pgtime.sp from the node voltages that this
* run leaves, so that the carrier finds the chip where a chip precharged {wait} earlier has it
.include benches/rf_network.spice
.include cells/harvester.spice

vemf emf 0 0
xnet emf rfp rfn rf_network
xdut rfp rfn vstore vout pg pgt vddt 0 harvester
vddt vddt 0 0
vforce force 0 pwl(0 0 1u {vstart})
rrelay force vstore 100
cstore vstore 0 {cstore}

* nothing moves faster than the tester's 1 us ramp without a carrier, so a 200 ns step serves;
* a 50 ns step moved every node by under 0.3 mv (ff -40 c, resistors and capacitors low, 1 ms)
.tran 200n {1u + wait} 0 200n

.control
run
* every node's last value as an .ic line
wrnodev precharge.ic
rusage totalcputime
.endc
.end

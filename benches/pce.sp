pce: efficiency and rectified voltage at a delivered rf power

.include benches/rf_network.spice
.include cells/harvester.spice

.param amp=0.5
vemf emf 0 sin(0 {amp} 900meg)
xnet emf rfp_ext rfn_ext rf_network
vinp rfp_ext rfp 0
vinn rfn_ext rfn 0
xdut rfp rfn vstore vout pg pgt vddt 0 harvester
rload vstore 0 {rload}
csensor vout 0 1p
vddt vddt 0 0

* vout carries no sensor: above the trip the switch would add it to rload
* and cycle the storage, so the efficiency would not settle

* storage, v1 and the stage-0 gates start where the search puts them (benches/pce_search.spice)
.ic v(vstore)={vinit} v(xdut.v1)={v1init} v(xdut.xrect.g0a)={vgate} v(xdut.xrect.g0b)={vgate}
.ic v(xdut.xrect.kicka)={vkick} v(xdut.xrect.kickb)={vkick} v(xdut.xrect.kickg)={vkick}
.ic v(xdut.xrect.kickx)={vkick} v(xdut.xrect.rfon)={vkick}
bv1 v1 0 v=v(xdut.v1)
bbias bias 0 v=(v(xdut.xrect.g0a) + v(xdut.xrect.g0b))/2
bkick kick 0 v=(v(xdut.xrect.kicka) + v(xdut.xrect.kickb))/2

* replica of stage 1's PMOS (40/0.2) at 1 uA, gate and drain on ground: vsgrep reads its
* source-gate voltage, which follows their threshold over process and temperature, and sets where
* the search first starts the stage-0 gates (benches/pce_start.spice)
ireplica 0 vsgrep 1u
xreplica 0 0 vsgrep vsgrep sky130_fd_pr__pfet_01v8 w=40 l=0.2 nf=4 ad=5.8 as=5.8 pd=1.16 ps=1.16

* the record grows with the load, which sets the settling of the storage node. at
* 100 kohm the storage has settled by 1.1 us, after the dip where pg first rises. at
* least 600 ns, so that the bias drift is read over 130 ns past the couplers' re-bias. the
* search's later runs restart the storage near its level and stop at 600 ns
vstop stop 0 {min(max(600n, 400n + rload*12p), 1.2u)}

* time step: at 100 kohm the figure is vrect, a dc level with 0.5 v of margin, and 20 ps
* keeps its search within the cpu limit of a run; efficiencies keep 10 ps
vtstep tstep 0 {rload > 50000 ? 20p : 10p}

.include benches/pce_start.spice
.include benches/pce_search.spice
.end

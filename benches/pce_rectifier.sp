pce_rectifier: efficiency and rectified voltage of the rectifier alone at a delivered rf power

.include benches/rf_network.spice
.include cells/rectifier.spice

.param amp=0.5
vemf emf 0 sin(0 {amp} 900meg)
xnet emf rfp_ext rfn_ext rf_network
vinp rfp_ext rfp 0
vinn rfn_ext rfn 0

* clamp gate on ground, as the limiter holds it below its threshold
xdut rfp rfn vstore v1 0 0 rectifier
rload vstore 0 {rload}

* storage, v1 and the stage-0 gates start where the search puts them (benches/pce_search.spice)
.ic v(vstore)={vinit} v(v1)={v1init} v(xdut.g0a)={vgate} v(xdut.g0b)={vgate}
.ic v(xdut.kicka)={vkick} v(xdut.kickb)={vkick} v(xdut.kickg)={vkick}
.ic v(xdut.kickx)={vkick} v(xdut.rfon)={vkick}
bbias bias 0 v=(v(xdut.g0a) + v(xdut.g0b))/2
bkick kick 0 v=(v(xdut.kicka) + v(xdut.kickb))/2

* replica of stage 1's PMOS (40/0.2) at 1 uA, gate and drain on ground: vsgrep reads its
* source-gate voltage, which follows their threshold over process and temperature, and sets where
* the search first starts the stage-0 gates (benches/pce_start.spice)
ireplica 0 vsgrep 1u
xreplica 0 0 vsgrep vsgrep sky130_fd_pr__pfet_01v8 w=40 l=0.2 nf=4 ad=5.8 as=5.8 pd=1.16 ps=1.16

vstop stop 0 {max(600n, 400n + rload*12p)}
vtstep tstep 0 10p

.include benches/pce_start.spice
.include benches/pce_search.spice
.end

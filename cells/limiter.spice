.subckt limiter vstore gnd

* bias current
* twenty 0.42/20 pfets in series with the gate at gnd: about 10 nA near 1.6 V, close to flat over temperature
xpc1 c1 gnd vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc2 c2 gnd c1 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc3 c3 gnd c2 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc4 c4 gnd c3 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc5 c5 gnd c4 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc6 c6 gnd c5 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc7 c7 gnd c6 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc8 c8 gnd c7 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc9 c9 gnd c8 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc10 c10 gnd c9 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc11 c11 gnd c10 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc12 c12 gnd c11 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc13 c13 gnd c12 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc14 c14 gnd c13 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc15 c15 gnd c14 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc16 c16 gnd c15 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc17 c17 gnd c16 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc18 c18 gnd c17 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc19 c19 gnd c18 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc20 bn gnd c19 vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 4/2 master: the sinks below take a tenth to a fifth of the bias
xnc bn bn gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.42/2: a tenth of the bias for the pfet master
xnpm bp bn gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xppm bp bp vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference ladder
* each cell adds the threshold difference of the two nfet types plus a ptat step from a 1200:1 density ratio, so vr rises
* about 2.2 mV/K and cancels the sense pfet; the nfets with body at source sit in their own p-wells in deep n-well
* 0.42/4 sources: half of the 0.42/2 master, about 1 nA per cell
xps0 m0 bp vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps1 m1 bp vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps2 m2 bp vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42/20 diodes: the dense side of the ratio
xd0 m0 m0 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 10/0.5 followers: the sparse side of the ratio
xf0 vstore m0 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.42/2 sinks: twice the cell current
xk1 n1 bn gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1 m1 m1 n1 n1 sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf1 vstore m1 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk2 n2 bn gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2 m2 m2 n2 n2 sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf2 vstore m2 vr vr sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk3 vr bn gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.5 pF holds vr while vstore moves
xcr vr gnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* sense and current comparison
* 2/1 sense: its source follows vstore, so it reaches the reference current at about 1.6 V
xms d vr vstore vstore sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.8/2: a fifth of the bias, sets the knee within the 0.3 V window
xmr d bn gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
* 0.5/1 diode takes only the excess of sense over reference
xnd d d gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gain chain
* 20/1: forty times the excess
xng g d gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 0.42/2 bleed feeds the leakage of the stage below, so it is not mirrored up at ff_hot
xbg g bp vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2/0.5 and 20/0.5: ten times
xpg g g vstore vstore sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph h g vstore vstore sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 1/2 bleed takes the pfet leakage before it reaches the shunt gate
xbh h bn gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/0.5 diode: the shunt is 200 times this
xnh h h gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shunt
* 400/0.5: 0.6 mA with about 0.8 V of gate, and little leakage at ff_hot
xsh vstore h gnd gnd sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
.ends

.subckt rectifier rfp rfn vstore v1 clamp gnd

* stage-0 bias: gate nodes g0a and g0b sit about vd/2 below ground under rf
xcb0a g0a rfp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb0b g0b rfn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 5/0.35: only the stage-1 gate leakage to hold, normal vt so it cannot beat the pull-ups at rest
xmc0a g0a g0b gnd v1 sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=2 ad=0.725 as=0.725 pd=0.58 ps=0.58
xmc0b g0b g0a gnd v1 sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=2 ad=0.725 as=0.725 pd=0.58 ps=0.58
* 0.42/4 pull-ups hold the stage-1 gates at v1 while the chip powers up without rf
xmu0a v1 gnd g0a v1 sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.0 ps=1.0
xmu0b v1 gnd g0b v1 sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.0 ps=1.0

* stage-0 park
* pumped gates keep their charge when the carrier stops, and the stack then conducts from vstore.
* the detector pair holds rfon low while a1 and b1 swing. at the carrier's end rfoff falls, the kick
* cap takes park below ground, and the park switches pull g0a and g0b back to v1.
* 8 um: a1 - b1 peaks near 0.55 v at fs 85 c with vstore at 1.45 v and the gates pumped
xmda rfon b1 a1 gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.32 as=1.32 pd=4.66 ps=4.66
xmdb rfon a1 b1 gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.32 as=1.32 pd=4.66 ps=4.66
* 0.42/20 holds rfon at vstore with rf off and loses to the detector under rf
xmlift rfon gnd vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.0 ps=1.0
xminp rfoff rfon vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.0 ps=1.0
xminn rfoff rfon gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.0 ps=1.0
* 5 x 5 um, about ten times the rest of park, so most of rfoff's fall reaches it
xckick park rfoff sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 0.42/4 brings park back to v1 over hundreds of microseconds, and clips it when the carrier returns
xmrest v1 gnd park v1 sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.0 ps=1.0
* 2/0.3: with park below ground they return g0a and g0b to v1 within 0.5 us at every corner
xmpa v1 park g0a v1 sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmpb v1 park g0b v1 sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.29 as=0.29 pd=2.29 ps=2.29

* stage-0 start kick
* at rest the gates sit at v1, and within 50 ns of a carrier stage 2 pulls v1 below them, while the
* clamp pair takes hundreds of microseconds to pump them down, so stage 1 would stay off. as the
* carrier starts, the kick plates are pulled from vstore to kickon and couple the gates about 0.6
* of vstore down. kickg closes the window after about 0.2 us and then follows the troughs of a1 and
* b1, so the plate switches stay off while the floating plates swing with the gates
* 25 x 25 um: about 3.5 times the gates' own 0.35 pf
xcka g0a kicka sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xckb g0b kickb sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* sources on gnd, so that kickon never follows a1 and b1 below ground
xmkda kickon a1 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.53 as=0.53 pd=4.53 ps=4.53
xmkdb kickon b1 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.53 as=0.53 pd=4.53 ps=4.53
* 2/0.5: at ss_cold kickg is near the threshold by the time the plates are halfway down, and a
* narrower switch leaves them there
xmka kicka kickg kickon gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.53 as=0.53 pd=4.53 ps=4.53
xmkb kickb kickg kickon gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.53 as=0.53 pd=4.53 ps=4.53
* window: 14 x 14 um against 0.42/2 sets it; short gates, because every femtofarad on a1 and b1
* costs efficiency
xcwin kickg gnd sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xmwa kickg b1 a1 gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.0 ps=1.0
xmwb kickg a1 b1 gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.0 ps=1.0
* recharge of plates and window without a carrier, 0.42/20 so that it cannot hold the plates up
* while the window is open. the plates and kickg swing below ground, so xmra, xmrb and xmrg, gates
* on gnd, stand between them and xmrx, whose gate is at vstore under the carrier
xmrx kickx rfoff vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.0 ps=1.0
xmra kicka gnd kickx vstore sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.0 ps=1.0
xmrb kickb gnd kickx vstore sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.0 ps=1.0
xmrg kickg gnd kickx vstore sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.0 ps=1.0

* stage 1, gnd to v1
* 2 pf couplers: 58 fc a cycle at 52 ua gives 30 mv droop; four 16 um units, as the kit's mim is 30 um at most
xc1a a1 rfp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4
xc1b b1 rfn sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4
* 16 um: vgs is only vd at the crest
xmn1a a1 b1 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.64 as=2.64 pd=1.32 ps=1.32
xmn1b b1 a1 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.64 as=2.64 pd=1.32 ps=1.32
* 40/0.2: stage 1 limits at ss_cold; 0.2 um cuts reverse leakage, raising open-circuit vstore at ff_hot
xmp1a a1 g0b v1 v1 sky130_fd_pr__pfet_01v8 w=40 l=0.2 nf=4 ad=5.8 as=5.8 pd=1.16 ps=1.16
xmp1b b1 g0a v1 v1 sky130_fd_pr__pfet_01v8 w=40 l=0.2 nf=4 ad=5.8 as=5.8 pd=1.16 ps=1.16

* rf clamp across stage 1
* a1 and b1 never go far below ground, so with clamp at 0 V the device is off and no junction forward-biases.
* 50 um: shunts the 1.6 mA short-circuit current of the pins at 0 dbm with about 0.35 V of gate drive
xmcl a1 clamp b1 gnd sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=9.5 as=9.5 pd=13.8 ps=13.8

* stage 2, v1 to vstore, pmos gates from stage 1
xc2a a2 rfp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4
xc2b b2 rfn sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4
* 20 um: source at v1 over a grounded body, so vt is raised
xmn2a a2 b2 v1 gnd sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=3.3 pd=1.32 ps=1.32
xmn2b b2 a2 v1 gnd sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.3 as=3.3 pd=1.32 ps=1.32
* 30/0.2: peak vsg is vstore/2 + vd; wider or shorter leaks backwards at ff_hot
xmp2a a2 b1 vstore vstore sky130_fd_pr__pfet_01v8 w=30 l=0.2 nf=4 ad=4.35 as=4.35 pd=1.16 ps=1.16
xmp2b b2 a1 vstore vstore sky130_fd_pr__pfet_01v8 w=30 l=0.2 nf=4 ad=4.35 as=4.35 pd=1.16 ps=1.16

* decoupling, v1 kept small because it re-biases with vstore; v1 in two units and vstore in four,
* one or two each side of the axis
xcv1 v1 gnd sky130_fd_pr__cap_mim_m3_1 w=14 l=7 m=2
xcst vstore gnd sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 m=4

.ends

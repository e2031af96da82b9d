.subckt pg_shifter vstore vddt pg pgb pgt gnd
* vstore is not connected: pg and pgb reach gates only, so no path joins vstore and vddt

* cross-coupled pull-ups
* long and narrow so that a 0.75 V input overcomes them at ss_cold
xmpx x y vddt vddt sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpy y x vddt vddt sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pull-downs
* 2/0.15 low-threshold: well above the pull-ups with 0.75 V of gate drive
xmnx x pg gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmny y pgb gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* default state
* 0.42/20 weak permanent pull-up holds pgt low while neither input is high
xmpd x gnd vddt vddt sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 50 fF: x follows a fast vddt ramp, so pgt stays low while the pull-up is still below threshold
xcx vddt x sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* output inverter
* l=0.25 pull-up: at 0.15 its off-state leakage holds pgt high below 0.45 V of vddt at fs 85 C
xmpo pgt x vddt vddt sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low-threshold pull-down keeps pgt low while vddt is still ramping
xmno pgt x gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

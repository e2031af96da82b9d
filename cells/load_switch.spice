.subckt load_switch vstore pg vout gnd

* gate driver
* low-threshold pull-up against a long pull-down keeps the gate high until pg is near vstore, also below 0.5 V
xmp gate pg vstore vstore sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5/1: gate down in about 100 ns, a few fF on pg
xmn gate pg gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* switch, 46 fingers of 10 um
* 460 um: 35 ohm at ss_cold; l=0.18 because 0.15 leaks over 1 uA at ff_hot
xsw vout gate vstore vstore sky130_fd_pr__pfet_01v8 w=460 l=0.18 nf=46 ad=66.7 as=69.6 pd=473.3 ps=493.9
.ends

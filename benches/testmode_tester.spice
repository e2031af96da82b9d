* tester supply, clock and reset through the pins
.param t_release=0.45u
vvddt vddt 0 {vddt}

* the clock's edges (about 3 ns) are shaped by tanh. a pulse source sets four breakpoints a
* period, each of which restarts the time step from a tenth of an edge, and made the run 1.7
* times as long
btclk tclk_force 0 v={vddt}/2*(1 + tanh(12*sin(2*pi*10meg*time)))
rtclk tclk_force tclk 50
ctclk tclk 0 10p

vtrst trst_force 0 pwl(0 0 {t_release - 1n} 0 {t_release + 1n} {vddt})
rtrst trst_force trst_n 50
ctrst trst_n 0 10p

* the reset is released midway between clock edges, and the ramp starts 0.2 us after it,
* the latest start allowed, so the decoded trips carry the largest ramp offset
.param t_ramp={t_release + 0.2u}
vforce force 0 pwl(0 0 {t_ramp} 0 {t_ramp + 180u} 1.8 {t_ramp + 360u} 0)
rforce force vstore 100

* sequencer in icarus
abridge [tclk trst_n pgt] [clk_d rst_n_d pgt_d] tester_in
.model tester_in adc_bridge in_low={vddt/2} in_high={vddt/2}
aseq [clk_d rst_n_d pgt_d] [tdo_d done_d] sequencer
* icarus cannot step back, so an output is given a delay of one maximum time step; a shorter
* one makes ngspice cut back a step that the sequencer has already run past
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=20n
aout [tdo_d done_d] [tdo done] tester_out
.model tester_out dac_bridge out_low=0 out_high={vddt} t_rise=2n t_fall=2n

* half of vstore, the level at which the pg edges are taken
bhalf half 0 v=v(vstore)/2

.tran 20n 364u 0 20n

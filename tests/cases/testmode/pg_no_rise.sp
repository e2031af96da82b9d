testmode reading with pg high from the start, so it has no rising edge

.param vddt=1.8
.include testmode_tester.spice

rstore vstore 0 1g
.param t_up={t_ramp + 123.43u} t_down={t_ramp + 180u + 73.83u}
vpg pg 0 pwl(0 1.8 {t_down} 1.8 {t_down + 2n} 0)
vpgt pgt 0 pwl(0 0 {t_up} 0 {t_up + 2n} {vddt} {t_down} {vddt} {t_down + 2n} 0)

.include testmode_read.spice
.end

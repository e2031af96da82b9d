testmode reading of set trips, 1.2343 v rising and 1.0617 v falling, vddt 1.8 v

.param vddt=1.8
.include testmode_tester.spice

* vstore follows the force, and pg and pgt switch when the ramp passes the set levels
rstore vstore 0 1g
.param t_up={t_ramp + 123.43u} t_down={t_ramp + 180u + 73.83u}
vpg pg 0 pwl(0 0 {t_up} 0 {t_up + 2n} 1.8 {t_down} 1.8 {t_down + 2n} 0)
vpgt pgt 0 pwl(0 0 {t_up} 0 {t_up + 2n} {vddt} {t_down} {vddt} {t_down + 2n} 0)

.include testmode_read.spice
.end

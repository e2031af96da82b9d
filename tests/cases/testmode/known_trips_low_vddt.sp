testmode reading of set trips, 1.4507 v rising and 0.9012 v falling, vddt 1.6 v

.param vddt=1.6
.include testmode_tester.spice

* vstore follows the force, and pg and pgt switch when the ramp passes the set levels
rstore vstore 0 1g
.param t_up={t_ramp + 145.07u} t_down={t_ramp + 180u + 89.88u}
vpg pg 0 pwl(0 0 {t_up} 0 {t_up + 2n} 1.8 {t_down} 1.8 {t_down + 2n} 0)
vpgt pgt 0 pwl(0 0 {t_up} 0 {t_up + 2n} {vddt} {t_down} {vddt} {t_down + 2n} 0)

.include testmode_read.spice
.end

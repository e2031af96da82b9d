testmode reading with pg and pgt held low

.param vddt=1.8
.include testmode_tester.spice

rstore vstore 0 1g
vpg pg 0 0
vpgt pgt 0 0

.include testmode_read.spice
.end

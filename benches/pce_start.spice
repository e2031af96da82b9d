* storage, v1 and the stage-0 gates start at their pumped levels. the gates settle with their
* crests at ground, so their dc is minus their own swing, which is about 0.85 of each pin's
* half-swing (0.34 v at 0.8 v differential, ss_cold). the pin swing is estimated from the
* target power into the 3.2 kohm that the pins read at -10 dbm. from rest the stage-0 pair,
* in weak inversion at these swings, takes hundreds of microseconds to pump them there
.param vinit={sqrt(0.5e-3*pwr(10, pin_dbm/10)*rload)}
.param vgate={-0.85*sqrt(2e-3*pwr(10, pin_dbm/10)*3200)/2}

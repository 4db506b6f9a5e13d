Power-good on a storage ramp at a set rate, monitor alone
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cstore.spice
.include ../cells/bias.spice
.include ../cells/vref.spice
.include ../cells/divider.spice
.include ../cells/pg_comp.spice
.include ../cells/limiter.spice
.include ../cells/bukwell.spice
.include trim_pins.spice

.param b0=0 b1=0 b2=0 b3=1
.param v0=1.30 v1=0.95 rate=20e3 t_ramp=50u pg0=1

* SUPPLY
* The storage sits at v0 until t_ramp, then moves to v1 at rate (V/s) through 100 Ohm and stays.
vramp src 0 pwl(0 {v0} {t_ramp} {v0} {t_ramp+abs(v1-v0)/rate} {v1})
rsrc src vout 100

* TRIM PINS
xtrim vout trim0 trim1 trim2 trim3 trim_pins b0={b0} b1={b1} b2={b2} b3={b3}

xmon vout 0 pg trim0 trim1 trim2 trim3 monitor
cpg pg 0 20f

* PRESETS
* pg0 = 1 is the state that a rising VOUT leaves above the trip, pg0 = 0 the state below it.
.ic v(pg)={pg0*v0} v(xmon.xpg.above)={pg0*v0} v(xmon.xpg.ref_drain)={v0-0.4*(1-pg0)}
.ic v(xmon.xpg.tap_drain)={v0-0.4*pg0}
* The ready chain starts settled, so that a failed operating point cannot leave it halfway.
.ic v(xmon.xpg.stretch)={v0} v(xmon.xpg.settle)={v0} v(xmon.xpg.delay)={v0}

* ngspice-45 segfaults on .ic with pg_comp unless every node has a shunt to ground.
.option rshunt=1e12 klu
.save v(vout) v(pg)
.tran {0.002/rate} {t_ramp+abs(v1-v0)/rate+20u} 0 {0.002/rate}

.control
run
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vout) v(pg)
.endc
.end

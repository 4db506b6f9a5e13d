Power-good threshold ramp, monitor alone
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
.param v0=1.06 v1=1.36 v2=1.06 t1=10m t2=20m

* SUPPLY RAMP
* The storage is driven through 100 Ohm, so cstore still loads the source.
vramp src 0 pwl(0 {v0} {t1} {v1} {t2} {v2})
rsrc src vout 100

* TRIM PINS
xtrim vout trim0 trim1 trim2 trim3 trim_pins b0={b0} b1={b1} b2={b2} b3={b3}

xmon vout 0 pg trim0 trim1 trim2 trim3 monitor
cpg pg 0 20f

* PRESETS
* The ramp starts below the trip, so the comparator starts in its low state.
.ic v(pg)=0 v(xmon.xpg.above)=0 v(xmon.xpg.tap_drain)={v0}
* The part has been running, so its ready chain starts settled.
.ic v(xmon.xpg.stretch)={v0} v(xmon.xpg.settle)={v0} v(xmon.xpg.delay)={v0}

* ngspice-45 segfaults on .ic with pg_comp unless every node has a shunt to ground.
.option rshunt=1e12 klu
.save v(vout) v(pg)
.tran 5u {t2}

.control
run
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vout) v(pg)
.endc
.end

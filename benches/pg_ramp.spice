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
.param v0=1.06 v1=1.36 v2=1.06 t0=300u t1=10m t2=20m

* SUPPLY RAMP
* The storage is driven through 100 Ohm, so cstore still loads the source. VOUT rises from 0 V in 50 us
* and waits at v0 until t0, so the bias, the VREF fast start and the ready chain start from dead nodes.
vramp src 0 pwl(0 0 50u {v0} {t0} {v0} {t1} {v1} {t2} {v2})
rsrc src vout 100

* TRIM PINS
xtrim vout trim0 trim1 trim2 trim3 trim_pins b0={b0} b1={b1} b2={b2} b3={b3}

xmon vout 0 pg trim0 trim1 trim2 trim3 monitor
cpg pg 0 20f

.option klu
.save v(vout) v(pg)
.tran 5u {t2} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vout) v(pg)
.endc
.end

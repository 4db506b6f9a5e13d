Power-good held low on a fast rise from 0 V that stops below the threshold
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
.param vstop=1.15

* SUPPLY STEP
* The tag starts dead and the storage reaches its level in 20 us, faster than the reference settles.
vramp src 0 pwl(0 0 20u {vstop})
rsrc src vout 100

* TRIM PINS
xtrim vout trim0 trim1 trim2 trim3 trim_pins b0={b0} b1={b1} b2={b2} b3={b3}

xmon vout 0 pg trim0 trim1 trim2 trim3 monitor
cpg pg 0 20f

* ngspice-45 segfaults on .ic with pg_comp unless every node has a shunt to ground.
.option rshunt=1e12 klu
.save v(vout) v(pg)
.tran 0.2u 1m 0 2u uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata fast.txt v(vout) v(pg)
.endc
.end

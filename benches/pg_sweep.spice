Power-good range sweep from 0 V to the top of the range and back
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
.param vtop=1.95 rate=20

* SUPPLY SWEEP
vramp src 0 pwl(0 0 {vtop/rate} {vtop} {2*vtop/rate} 0)
rsrc src vout 100

* TRIM PINS
xtrim vout trim0 trim1 trim2 trim3 trim_pins b0={b0} b1={b1} b2={b2} b3={b3}

xmon vout 0 pg trim0 trim1 trim2 trim3 monitor
cpg pg 0 20f

* ngspice-45 segfaults on .ic with pg_comp unless every node has a shunt to ground.
.option rshunt=1e12 klu
.save v(vout) v(pg)
.tran 20u {2*vtop/rate} 0 20u

.control
run
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(vout) v(pg)
.endc
.end

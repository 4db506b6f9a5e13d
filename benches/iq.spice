Quiescent current of the reference, monitor and limiter at the corner supply, at most 1.5 V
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
* ff_hot's 1.95 V lies above the clamp, where the shunt would carry the supply's current.
.param vsupply={min(vdd, 1.5)}

* SUPPLY
* No rectifier: the storage node is the supply, and the current is averaged over the second half of a transient.
vsup vout 0 {vsupply}

* TRIM PINS
xtrim vout trim0 trim1 trim2 trim3 trim_pins b0={b0} b1={b1} b2={b2} b3={b3}

xmon vout 0 pg trim0 trim1 trim2 trim3 monitor
cpg pg 0 20f

.ic v(pg)={vsupply} v(xmon.xpg.above)={vsupply} v(xmon.xpg.ref_drain)={vsupply}
.ic v(xmon.xpg.stretch)={vsupply} v(xmon.xpg.settle)={vsupply} v(xmon.xpg.delay)={vsupply}
* ngspice-45 segfaults on .ic with pg_comp unless every node has a shunt to ground.
.option rshunt=1e12 klu
.save v(vout) v(pg) i(vsup)
.tran 1u 400u 0 2u

.control
run
set wr_singlescale
set wr_vecnames
wrdata iq.txt v(vout) v(pg) i(vsup)
.endc
.end

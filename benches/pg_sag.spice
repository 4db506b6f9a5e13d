Power-good after a brown-out of the storage, monitor alone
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
.param vhigh=1.22 vsag=0.5 vheld=1.19
.param edge=20u t_fall=50u t_return=170u t_ramp=990u t_end=1.4m

* SUPPLY
* PG starts high above the trip. The storage sags, dwells for 100 us, returns to vheld, waits
* out the ready delay and then ramps to vhigh. 5 kOhm and 20 us edges make a real source.
vsag src 0 pwl(0 {vhigh} {t_fall} {vhigh} {t_fall+edge} {vsag} {t_return} {vsag}
+ {t_return+edge} {vheld} {t_ramp} {vheld} {t_ramp+edge} {vhigh} {t_end} {vhigh})
rsrc src vout 5k

* TRIM PINS
xtrim vout trim0 trim1 trim2 trim3 trim_pins b0={b0} b1={b1} b2={b2} b3={b3}

xmon vout 0 pg trim0 trim1 trim2 trim3 monitor
cpg pg 0 20f

* PRESETS
* The state that a rising VOUT leaves above the trip: comparator and PG high.
.ic v(pg)={vhigh} v(xmon.xpg.above)={vhigh} v(xmon.xpg.ref_drain)={vhigh}
* The ready chain starts settled, so that a failed operating point cannot leave it halfway.
.ic v(xmon.xpg.stretch)={vhigh} v(xmon.xpg.settle)={vhigh} v(xmon.xpg.delay)={vhigh}

* ngspice-45 segfaults on .ic with pg_comp unless every node has a shunt to ground.
.option rshunt=1e12 klu
.save v(vout) v(pg) v(xmon.xpg.ready)
.tran 1u {t_end} 0 1u

.control
run
set wr_singlescale
set wr_vecnames
wrdata sag.txt v(vout) v(pg) v(xmon.xpg.ready)
.endc
.end

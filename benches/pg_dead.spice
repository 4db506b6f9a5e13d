Power-good from dead nodes, monitor alone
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
.param vhold=1.3 edge=50u hold=2m

* SUPPLY
* Every node starts at 0 V and nothing is preset. VOUT rises in 50 us through 1 kOhm and is held above
* the trimmed rising trip for about ten times the slowest ready sequence.
vsup src 0 pwl(0 0 {edge} {vhold})
rsrc src vout 1k

* TRIM PINS
xtrim vout trim0 trim1 trim2 trim3 trim_pins b0={b0} b1={b1} b2={b2} b3={b3}

xmon vout 0 pg trim0 trim1 trim2 trim3 monitor
cpg pg 0 20f

.option klu
.save v(vout) v(pg)
.tran 1u {edge+hold} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata dead.txt v(vout) v(pg)
.endc
.end

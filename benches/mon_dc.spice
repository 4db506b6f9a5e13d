Monitor, reference, bias and limiter current against VOUT at DC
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

* SUPPLY
* The storage node is the supply. The sweep runs down from the top, so the bias starts where it has headroom.
vsup vout 0 dc 1.95 ac 1
xtrim vout trim0 trim1 trim2 trim3 trim_pins b0={b0} b1={b1} b2={b2} b3={b3}
xmon vout 0 pg trim0 trim1 trim2 trim3 monitor
cpg pg 0 20f

.option rshunt=1e12

.control
dc vsup 1.95 0 -0.01
set wr_singlescale
set wr_vecnames
wrdata mon.txt i(vsup) v(pg) v(xmon.vref)

* STORAGE CAPACITANCE
* At the RF frequency, from the monitor's admittance at VOUT.
alter vsup dc = 1.5
ac lin 1 915meg 915meg
let cstore_pf = 1e12 * imag(-i(vsup)) / (2 * pi * 915e6)
echo "cstore_pf = $&cstore_pf"
.endc
.end

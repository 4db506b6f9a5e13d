Limiter on a fast rise: 200 uA into cstore from a biased start
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cstore.spice
.include ../cells/bias.spice
.include ../cells/vref.spice
.include ../cells/divider.spice
.include ../cells/limiter.spice
.include mirror_loads.spice

.param irise=200u vstart=1.5 trelease=2u trise=1u

* HARVESTER
* VOUT is held at vstart with the bias running, then released as the harvested current ramps to
* irise in trise, as a reader switching on takes the input from -14 dBm to 0 dBm. 1 MOhm stands
* for the rectifier's output resistance and the load.
vhold hold 0 dc {vstart}
vcontrol control 0 pwl(0 1 {trelease} 1 {trelease+1n} 0)
shold hold vout control 0 release
.model release sw vt=0.5 vh=0.1 ron=10 roff=1e13
ifeed 0 vout pwl(0 0 {trelease} 0 {trelease+trise} {irise})
rharv vout 0 1meg

* MONITOR LOADS
xstore vout 0 cstore
xdiv vout 0 tap_lim t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 divider
xbias vout 0 vref icmp ilim vcopy bias
xref vref vcopy 0 vref
xcmp icmp 0 comp_load
xlim vout 0 tap_lim vref ilim limiter
.nodeset v(xbias.n1)=0.5 v(xbias.nr)=0.067 v(xbias.dn2)=0.18 v(xbias.dnb)=0.22 v(xbias.sx)=0
+ v(vref)=0.7 v(xref.x)=0.55 v(ilim)=0.5 v(icmp)=0.5

.save v(vout) v(xlim.gate)
.tran 0.5n {trelease+6u} 0 2n

.meas tran peak_v max v(vout) from={trelease} to={trelease+6u}
.meas tran end_v find v(vout) at={trelease+6u}
.meas tran gate_end_v find v(xlim.gate) at={trelease+6u}

.control
run
.endc
.end

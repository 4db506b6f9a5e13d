Harvester hold and release behind the L-match
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rect_core.spice
.include ../cells/cstore.spice
.include ../cells/bias.spice
.include ../cells/vref.spice
.include ../cells/divider.spice
.include ../cells/pg_comp.spice
.include ../cells/limiter.spice
.include ../cells/bukwell.spice
.include trim_pins.spice
.include lmatch.spice

.param period={1/915e6}
.param emf=0.126 vhold=1.25 rload=1meg
.param hold_cycles=3000 stop_cycles=4000
.param b0=0 b1=0 b2=0 b3=1 pg_high=1 stop_on_pg=0

* RF SOURCE
* 50 Ohm source of EMF sqrt(8 * 50 Ohm * P_av), then the board match
vrf emf 0 sin(0 {emf} 915meg)
rsrc emf src 50
xmatch src rf 0 lmatch

* HOLD
* The storage sits on the hold source until the switch opens, so the stage nodes settle to their own profile.
vhold hold 0 {vhold}
vctl ctl 0 pwl(0 1 {hold_cycles*period} 1 {hold_cycles*period+period} 0)
shold hold vout ctl 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e13

* TRIM PINS
xtrim vout trim0 trim1 trim2 trim3 trim_pins b0={b0} b1={b1} b2={b2} b3={b3}

xdut rf vout 0 pg trim0 trim1 trim2 trim3 bukwell
rload vout 0 {rload}
cpg pg 0 20f

* PRESETS
* Stage nodes start on the profile that the chain settles to at -14 dBm, tt, as fractions of VOUT.
.ic v(vout)={vhold} v(pg)={pg_high*vhold}
.ic v(xdut.xmon.xpg.above)={pg_high*vhold} v(xdut.xmon.xpg.tap_drain)={vhold-0.4*pg_high}
.ic v(xdut.xmon.xpg.ref_drain)={vhold-0.4*(1-pg_high)}
* The tag has been running, so the ready chain starts settled whatever PG's state.
.ic v(xdut.xmon.xpg.stretch)={vhold} v(xdut.xmon.xpg.settle)={vhold} v(xdut.xmon.xpg.delay)={vhold}
.ic v(xdut.xrect.n1)={vhold*0.178} v(xdut.xrect.n2)={vhold*0.296} v(xdut.xrect.n3)={vhold*0.477}
.ic v(xdut.xrect.n4)={vhold*0.636} v(xdut.xrect.n5)={vhold*0.752} v(xdut.xrect.n6)={vhold*0.9}
.ic v(xdut.xrect.n7)={vhold*1.013} v(xdut.xrect.n8)={vhold*1.105} v(xdut.xrect.n9)={vhold*1.184}
.ic v(xdut.xrect.n10)={vhold*1.258} v(xdut.xrect.n11)={vhold*1.168}

* PG WATCH
* With stop_on_pg = 1 the run ends once PG passes 0.99 VOUT after the release, so the cap is only a cap.
bwatch watch 0 v={stop_on_pg}*(v(pg)-0.99*v(vout))*(time>{(hold_cycles+1)*period}) - 1 + {stop_on_pg}
rwatch watch 0 1meg

* ngspice-45 segfaults on .ic with pg_comp unless every node has a shunt to ground.
.option rshunt=1e12 klu
.save v(vout) v(pg) v(watch)
.tran {period/20} {stop_cycles*period} 0 {period/20}

.control
stop when v(watch) > 0
run
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(vout) v(pg)
.endc
.end

Power-good on a harvested sag: the RF leaves a held harvester and, with restore = 1, returns after a brown-out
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
.param emf=0.126 vhold=1.3 rload=1meg vrestore=0.85 restore=1 vfloor=0.70
.param hold_cycles=3000 stop_cycles=40000 step_free=5n
.param b0=0 b1=0 b2=0 b3=1

* RF SOURCE
* The RF runs while the storage is held, stops at the release and, with restore = 1, returns once VOUT
* has fallen to vrestore, ramping in over 1 us. rfon latches the return.
bflag 0 rfon i=({restore*1e-6})*(time>{hold_cycles*period})*(v(vout)<{vrestore})*(v(rfon)<1)
cflag rfon 0 1p
bamp amp 0 v={emf}*min((time<{hold_cycles*period})+v(rfon), 1)
brf emf 0 v=v(amp)*sin(2*3.14159265358979*915e6*time)
rsrc emf src 50
xmatch src rf 0 lmatch

* HOLD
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
* Stage nodes start on the profile that the chain settles to at -14 dBm, tt, as fractions of VOUT; the
* comparator, the ready chain and PG start high.
.ic v(vout)={vhold} v(pg)={vhold} v(rfon)=0
.ic v(xdut.xmon.xpg.above)={vhold} v(xdut.xmon.xpg.tap_drain)={vhold-0.4} v(xdut.xmon.xpg.ref_drain)={vhold}
.ic v(xdut.xmon.xpg.stretch)={vhold} v(xdut.xmon.xpg.settle)={vhold} v(xdut.xmon.xpg.delay)={vhold}
.ic v(xdut.xrect.n1)={vhold*0.178} v(xdut.xrect.n2)={vhold*0.296} v(xdut.xrect.n3)={vhold*0.477}
.ic v(xdut.xrect.n4)={vhold*0.636} v(xdut.xrect.n5)={vhold*0.752} v(xdut.xrect.n6)={vhold*0.9}
.ic v(xdut.xrect.n7)={vhold*1.013} v(xdut.xrect.n8)={vhold*1.105} v(xdut.xrect.n9)={vhold*1.184}
.ic v(xdut.xrect.n10)={vhold*1.258} v(xdut.xrect.n11)={vhold*1.168}

* WATCH
* With restore = 1 the run ends once PG passes 0.9 VOUT after the RF has returned, otherwise once VOUT
* is at vfloor, so the cap is only a cap.
bwatch watch 0 v=({restore})*(v(rfon)>0.5)*(v(pg)-0.9*v(vout)) + ({1-restore})*(time>{hold_cycles*period})*({vfloor}-v(vout)) - 1e-3
rwatch watch 0 1meg

* STEPS
* The RF source limits the step while it runs; without RF the storage moves on microseconds, so the
* largest step is step_free rather than a fraction of the RF period.
.option rshunt=1e12 klu
.save v(vout) v(pg) v(rfon) v(xdut.xmon.xpg.ready) v(watch)
.tran {period/20} {stop_cycles*period} 0 {step_free}

.control
stop when v(watch) > 0
run
set wr_singlescale
set wr_vecnames
wrdata fall.txt v(vout) v(pg) v(rfon) v(xdut.xmon.xpg.ready)
.endc
.end

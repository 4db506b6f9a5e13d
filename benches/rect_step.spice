Harvester under an RF power step behind the L-match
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
.param a0=0.126 a1=1.0 vstart=1.25 pg_high=1 dead=0 stop_cycles=2000 tap_lim=0.41176 vref_settled=0.7
.param b0=0 b1=0 b2=0 b3=1

* RF SOURCE
* The reader's power changes over 1 us, starting after 200 RF cycles.
vamp amp 0 pwl(0 {a0} {200*period} {a0} {200*period+1u} {a1})
brf emf 0 v=v(amp)*sin(2*3.14159265358979*915e6*time)
rsrc emf src 50
xmatch src rf 0 lmatch

* TRIM PINS
xtrim vout trim0 trim1 trim2 trim3 trim_pins b0={b0} b1={b1} b2={b2} b3={b3}

xdut rf vout 0 pg trim0 trim1 trim2 trim3 bukwell
rload vout 0 1meg
cpg pg 0 20f

* PRESETS
* Stage nodes start on the profile that the chain settles to at -14 dBm, tt, as fractions of VOUT.
* vstart = 0 is a dead tag: every node, the bias and the reference start at 0 V.
.ic v(vout)={vstart} v(pg)={pg_high*vstart}
.ic v(xdut.xmon.xpg.above)={pg_high*vstart} v(xdut.xmon.xpg.tap_drain)={max(vstart-0.4*pg_high, 0)}
.ic v(xdut.xmon.xpg.ref_drain)={max(vstart-0.4*(1-pg_high), 0)}
.ic v(xdut.xmon.xpg.stretch)={vstart} v(xdut.xmon.xpg.settle)={vstart} v(xdut.xmon.xpg.delay)={vstart}
.ic v(xdut.xrect.n1)={vstart*0.178} v(xdut.xrect.n2)={vstart*0.296} v(xdut.xrect.n3)={vstart*0.477}
.ic v(xdut.xrect.n4)={vstart*0.636} v(xdut.xrect.n5)={vstart*0.752} v(xdut.xrect.n6)={vstart*0.9}
.ic v(xdut.xrect.n7)={vstart*1.013} v(xdut.xrect.n8)={vstart*1.105} v(xdut.xrect.n9)={vstart*1.184}
.ic v(xdut.xrect.n10)={vstart*1.258} v(xdut.xrect.n11)={vstart*1.168}

* PEAK WATCH
* pk follows the highest VOUT, so that a run can stop once VOUT has fallen back from its peak.
bpk 0 pk i=1e-3*max(v(vout)-v(pk), 0)
cpk pk 0 1p
bdrop drop 0 v=v(pk)-v(vout)
.ic v(pk)={vstart}

* SETTLED CLAMP
* settled is 1 once VREF is within 1 % of its settled value, from the monitor at DC, and VOUT within
* 50 mV of the clamp that VREF sets through TAP_LIM.
bsettled settled 0 v=(abs(v(xdut.xmon.vref)-{vref_settled}) < 0.01*{vref_settled})
+ * (abs(v(vout)-v(xdut.xmon.vref)/{tap_lim}) < 0.05)
rsettled settled 0 1meg

* ngspice-45 segfaults on .ic with pg_comp unless every node has a shunt to ground.
.option rshunt=1e12 klu
* The eight shunt fingers share gate and drain, so one finger carries an eighth of the shunt current.
.save v(vout) v(pg) v(drop) v(settled) v(xdut.xmon.vref) @m.xdut.xmon.xlim.xshunt.xms1.msky130_fd_pr__nfet_01v8[id]
.tran {period/20} {stop_cycles*period} 0 {period/20}

.control
* STOP
run
set wr_singlescale
set wr_vecnames
let ishunt = 8*@m.xdut.xmon.xlim.xshunt.xms1.msky130_fd_pr__nfet_01v8[id]
wrdata step.txt v(vout) v(pg) ishunt v(xdut.xmon.vref)
.endc
.end

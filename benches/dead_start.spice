Dead tag at constant RF power behind the L-match, every node starting at 0 V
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
.param emf=0.126 rload=1meg stop_cycles=100000 sample_cycles=5
.param b0=0 b1=0 b2=0 b3=1

* RF SOURCE
vrf emf 0 sin(0 {emf} 915meg)
rsrc emf src 50
xmatch src rf 0 lmatch

* TRIM PINS
xtrim vout trim0 trim1 trim2 trim3 trim_pins b0={b0} b1={b1} b2={b2} b3={b3}

xdut rf vout 0 pg trim0 trim1 trim2 trim3 bukwell
rload vout 0 {rload}
cpg pg 0 20f

* PG WATCH
* The run ends once PG passes 0.9 VOUT with VOUT above 0.9 V, so the cap is only a cap.
bwatch watch 0 v=(v(pg)-0.9*v(vout))*(v(vout)>0.9) - 1e-3
rwatch watch 0 1meg

* ngspice-45 segfaults on .ic with pg_comp unless every node has a shunt to ground.
* interp writes the waveform on the sample grid, so a run of 10^5 cycles stays small.
.option rshunt=1e12 klu interp
* The eight shunt fingers share gate and drain, so one finger carries an eighth of the shunt current.
.save v(vout) v(pg) v(watch) v(xdut.xmon.vref) v(xdut.xmon.vcopy) v(xdut.xmon.xpg.ready)
+ v(xdut.xmon.tap_lim) v(xdut.xmon.xlim.gate) @m.xdut.xmon.xlim.xshunt.xms1.msky130_fd_pr__nfet_01v8[id]
+ v(xdut.xrect.n1) v(xdut.xrect.n2) v(xdut.xrect.n3) v(xdut.xrect.n4) v(xdut.xrect.n5) v(xdut.xrect.n6)
+ v(xdut.xrect.n7) v(xdut.xrect.n8) v(xdut.xrect.n9) v(xdut.xrect.n10) v(xdut.xrect.n11)
.tran {sample_cycles*period} {stop_cycles*period} 0 {period/20} uic

.control
stop when v(watch) > 0
run
set wr_singlescale
set wr_vecnames
let ishunt = 8*@m.xdut.xmon.xlim.xshunt.xms1.msky130_fd_pr__nfet_01v8[id]
wrdata dead.txt v(vout) v(pg) v(xdut.xmon.vref) v(xdut.xmon.vcopy) v(xdut.xmon.xpg.ready) ishunt v(xdut.xmon.tap_lim) v(xdut.xmon.xlim.gate) v(xdut.xrect.n1) v(xdut.xrect.n2) v(xdut.xrect.n3) v(xdut.xrect.n4) v(xdut.xrect.n5) v(xdut.xrect.n6) v(xdut.xrect.n7) v(xdut.xrect.n8) v(xdut.xrect.n9) v(xdut.xrect.n10) v(xdut.xrect.n11)
.endc
.end

Rectifier loss breakdown behind the L-match, output held
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rect_core.spice
.include lmatch.spice

.param period={1/915e6}
.param emf=0.126 vhold=1.25 rload=1meg
.param hold_cycles=3000 window_cycles=20

* SOURCE AND MATCH
vant ant 0 sin(0 {emf} 915meg)
rant ant src 50
xmatch src rf 0 lmatch
xrect rf vout 0 rect_core

* HOLD AND LOAD
vhold vout 0 {vhold}
rload vout 0 {rload}

* PRESETS
.ic v(xrect.n1)={vhold*0.178} v(xrect.n2)={vhold*0.296} v(xrect.n3)={vhold*0.477}
.ic v(xrect.n4)={vhold*0.636} v(xrect.n5)={vhold*0.752} v(xrect.n6)={vhold*0.9}
.ic v(xrect.n7)={vhold*1.013} v(xrect.n8)={vhold*1.105} v(xrect.n9)={vhold*1.184}
.ic v(xrect.n10)={vhold*1.258} v(xrect.n11)={vhold*1.168}

* PROBES
* BSIM4 reports the channel current as a magnitude, so its direction comes from the node voltages.
.save v(src) v(rf) v(xmatch.loss) v(vout) i(vant) i(vhold)
.save v(xrect.n1) v(xrect.n2) v(xrect.n3) v(xrect.n4) v(xrect.n5) v(xrect.n6)
.save v(xrect.n7) v(xrect.n8) v(xrect.n9) v(xrect.n10) v(xrect.n11)
* DEVICE PROBES
.tran {period/50} {(hold_cycles+window_cycles)*period} {hold_cycles*period} {period/50}

.control
run
set wr_singlescale
set wr_vecnames
wrdata loss.txt all
.endc
.end

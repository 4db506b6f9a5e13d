Rectifier core hold and release behind the L-match
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rect_core.spice
.include lmatch.spice

.param period={1/915e6}
.param emf=0.126 vhold=1.25 rload=1meg
.param hold_cycles=3000 stop_cycles=4000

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

xdut rf vout 0 rect_core
rload vout 0 {rload}
* The kit's MIM model has no bottom-plate parasitic, so cstore is this capacitor.
cstore vout 0 50p

* PRESETS
* Stage nodes start on the profile that the chain settles to at -14 dBm, tt, as fractions of VOUT.
.ic v(vout)={vhold}
.ic v(xdut.n1)={vhold*0.178} v(xdut.n2)={vhold*0.296} v(xdut.n3)={vhold*0.477}
.ic v(xdut.n4)={vhold*0.636} v(xdut.n5)={vhold*0.752} v(xdut.n6)={vhold*0.9}
.ic v(xdut.n7)={vhold*1.013} v(xdut.n8)={vhold*1.105} v(xdut.n9)={vhold*1.184}
.ic v(xdut.n10)={vhold*1.258} v(xdut.n11)={vhold*1.168}

.option klu
.save v(vout)
.tran {period/20} {stop_cycles*period} 0 {period/20}

.control
run
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(vout)
.endc
.end

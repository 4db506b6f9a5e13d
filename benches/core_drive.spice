Rectifier core with its output held, driven behind the L-match
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rect_core.spice
.include lmatch.spice

.param period={1/915e6}
.param emf=0.126 vhold=1.5 cycles=3400 window_cycles=200

* RF SOURCE
vrf emf 0 sin(0 {emf} 915meg)
rsrc emf src 50
xmatch src rf 0 lmatch

* CORE
* vsense carries the core's input current, so the input admittance is its fundamental over v(rf).
vsense rf rfin 0
xdut rfin vout 0 rect_core
vhold vout 0 {vhold}

* PRESETS
* Stage nodes start on the profile that the chain settles to at -14 dBm, tt, as fractions of VOUT.
.ic v(xdut.n1)={vhold*0.178} v(xdut.n2)={vhold*0.296} v(xdut.n3)={vhold*0.477}
.ic v(xdut.n4)={vhold*0.636} v(xdut.n5)={vhold*0.752} v(xdut.n6)={vhold*0.9}
.ic v(xdut.n7)={vhold*1.013} v(xdut.n8)={vhold*1.105} v(xdut.n9)={vhold*1.184}
.ic v(xdut.n10)={vhold*1.258} v(xdut.n11)={vhold*1.168}

* Only the last three windows are written, for the settling check and the averages.
.option klu
.save v(rf) i(vsense) i(vhold)
.tran {period/20} {cycles*period} {(cycles-3*window_cycles)*period} {period/20}

.control
run
set wr_singlescale
set wr_vecnames
wrdata drive.txt v(rf) i(vsense) i(vhold)
.endc
.end

Rectifier core reverse leakage at DC
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rect_core.spice

* No RF: the input rests on ground through the match, and the storage is swept.
vrf rf 0 0
xdut rf vout 0 rect_core
vhold vout 0 1.5

.dc vhold 0 1.95 0.05

.control
run
set wr_singlescale
set wr_vecnames
wrdata leak.txt i(vhold)
.endc
.end

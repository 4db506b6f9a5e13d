Rectifier core input admittance at 915 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rect_core.spice

* SMALL SIGNAL
* Storage held at 1.25 V and no RF drive, so every device sits at its DC point.
vrf rf 0 dc 0 ac 1
vout vout 0 1.25
xdut rf vout 0 rect_core

.ac lin 1 915meg 915meg

.control
run
let cin_ff = 1e15 * imag(-i(vrf)) / (2 * pi * 915e6)
let rin_kohm = 1e-3 / real(-i(vrf))
print cin_ff rin_kohm
.endc
.end

Bias start-up on a 10 ms storage ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/vref.spice
.include mirror_loads.spice

* SUPPLY RAMP
* uic starts every node at 0 V, so nothing but the start-up can lift the bias.
vsup vout 0 pwl(0 0 10m {vdd} 12m {vdd})

* LOADS
xbias vout 0 ivref icmp ilim icopy bias
vmeas ivref iref 0
xvref iref icopy 0 vref
xcmp icmp 0 comp_load
xlim ilim 0 lim_load

.save v(vout) i(vmeas)
.tran 10u 12m uic

.control
run
meas tran iend find i(vmeas) at=11.9m
let i_na = iend * 1e9
echo "i_na = $&i_na"
.endc
.end

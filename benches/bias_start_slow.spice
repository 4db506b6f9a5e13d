Bias start-up on a 10 s storage ramp, and a restart after a sag
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/vref.spice
.include mirror_loads.spice

* SUPPLY RAMP
* 10 s is 10 uF filling at -14 dBm. The sag to 0.3 V stops the bias before VOUT returns.
vsup vout 0 pwl(0 0 10 {vdd} 11 {vdd} 12 0.3 14 0.3 15 {vdd} 16 {vdd})

* LOADS
xbias vout 0 ivref icmp ilim icopy bias
vmeas ivref iref 0
xvref iref icopy 0 vref
xcmp icmp 0 comp_load
xlim ilim 0 lim_load

.save v(vout) i(vmeas)
.tran 1m 16 uic

.control
run
meas tran iend find i(vmeas) at=10.9
let i_na = iend * 1e9
echo "i_na = $&i_na"
meas tran ilow find i(vmeas) at=13.9
let i_low_na = ilow * 1e9
echo "i_low_na = $&i_low_na"
meas tran irestart find i(vmeas) at=15.9
let i_restart_na = irestart * 1e9
echo "i_restart_na = $&i_restart_na"
.endc
.end

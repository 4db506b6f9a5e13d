rect_match
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rect_core.spice
.include lmatch.spice

* SOURCE AND MATCH
vant ant 0 sin(0 0.126 915meg)
rant ant src 50
xmatch src rf 0 lmatch
xrect rf vout 0 rect_core

* HOLD AND LOAD
vhold vout 0 1.25
rload vout 0 1meg

* PRESETS
* Stage profile settled at tt, -14 dBm, vout held at 1.25 V, so that 3000 cycles reach steady state.
.ic v(xrect.n1)=0.22 v(xrect.n2)=0.37 v(xrect.n3)=0.60 v(xrect.n4)=0.80 v(xrect.n5)=0.94 v(xrect.n6)=1.13 v(xrect.n7)=1.27 v(xrect.n8)=1.38 v(xrect.n9)=1.48 v(xrect.n10)=1.57 v(xrect.n11)=1.46

.option klu
.save rf vant#branch vhold#branch

.control
alter vant sin = [ 0 0.126 915meg ]
alter vhold dc = 1.25
alter rload 1meg
tran 2.1858e-11 3.278689e-06 0 2.1858e-11
let prx = -v(rf)*i(vant)
meas tran prx avg prx from=3.060109e-06 to=3.278689e-06
meas tran ihold avg i(vhold) from=3.060109e-06 to=3.278689e-06
meas tran ihold_early avg i(vhold) from=2.841530e-06 to=3.060109e-06
let iout = ihold + 1.25/1e6
let p_rx_m14_uw = prx*1e6
let p_out_m14_uw = 1.25*iout*1e6
let i_out_m14_ua = iout*1e6
let i_settle_m14_na = (ihold - ihold_early)*1e9
let conv_m14_pct = 100*p_out_m14_uw/p_rx_m14_uw
echo "p_rx_m14_uw = $&p_rx_m14_uw"
echo "p_out_m14_uw = $&p_out_m14_uw"
echo "conv_m14_pct = $&conv_m14_pct"
echo "i_out_m14_ua = $&i_out_m14_ua"
echo "i_settle_m14_na = $&i_settle_m14_na"
destroy all

alter vant sin = [ 0 0.2 915meg ]
alter vhold dc = 1.2247
alter rload 250k
tran 2.1858e-11 3.278689e-06 0 2.1858e-11
let prx = -v(rf)*i(vant)
meas tran prx avg prx from=3.060109e-06 to=3.278689e-06
meas tran ihold avg i(vhold) from=3.060109e-06 to=3.278689e-06
meas tran ihold_early avg i(vhold) from=2.841530e-06 to=3.060109e-06
let iout = ihold + 1.2247/250e3
let p_rx_m10_uw = prx*1e6
let p_out_m10_uw = 1.2247*iout*1e6
let i_out_m10_ua = iout*1e6
let i_settle_m10_na = (ihold - ihold_early)*1e9
let conv_m10_pct = 100*p_out_m10_uw/p_rx_m10_uw
echo "p_rx_m10_uw = $&p_rx_m10_uw"
echo "p_out_m10_uw = $&p_out_m10_uw"
echo "conv_m10_pct = $&conv_m10_pct"
echo "i_out_m10_ua = $&i_out_m10_ua"
echo "i_settle_m10_na = $&i_settle_m10_na"
destroy all
.endc

.end

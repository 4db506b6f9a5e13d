Limiter clamp: settled VOUT at a fixed harvested current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cstore.spice
.include ../cells/bias.spice
.include ../cells/vref.spice
.include ../cells/divider.spice
.include ../cells/limiter.spice
.include mirror_loads.spice

* HARVESTER
* 100 uA in parallel with the rectifier's 1 MOhm output resistance. Solved with this source alone,
* the operating point can settle in a false state near 10 V, so VOUT is held by vhold and bisected
* to where vhold carries no current, which is the settled VOUT of the current-fed node.
ifeed 0 vout dc 100u
rharv vout 0 1meg
vhold vout 0 dc 1.8

* MONITOR LOADS
xstore vout 0 cstore
xdiv vout 0 tap_lim t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 divider
xbias vout 0 vref icmp ilim vcopy bias
xref vref vcopy 0 vref
xcmp icmp 0 comp_load
xlim vout 0 tap_lim vref ilim limiter
.nodeset v(xbias.n1)=0.5 v(xbias.nr)=0.067 v(xbias.dn2)=0.18 v(xbias.dnb)=0.22 v(xbias.sx)=0
+ v(vref)=0.7 v(xref.x)=0.55 v(ilim)=0.5 v(icmp)=0.5

.save v(vout) v(xlim.gate) i(vhold)

.control
set vlow = 1.3
set vhigh = 2.4
repeat 24
  let vmid = ($vlow + $vhigh) / 2
  set vmid = "$&vmid"
  alter vhold dc = $vmid
  op
  let ihold = i(vhold)
  if ihold < 0
    set vhigh = $vmid
  else
    set vlow = $vmid
  end
end

* SETTLED VALUE
* A bracket that closed on either end means the clamp lies outside 1.3 to 2.4 V.
let ihold = i(vhold)
let vnow = v(vout)
let gate = v(xlim.gate)
echo "hold current $&ihold A, gate $&gate V"
if abs(ihold) < 1u
  echo "vout_v = $&vnow"
  echo "gate_v = $&gate"
else
  echo "no clamp between 1.3 and 2.4 V"
end
.endc
.end

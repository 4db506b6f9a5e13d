Power-good threshold noise at VOUT, an estimate from .noise of the comparator's first stage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cstore.spice
.include ../cells/bias.spice
.include ../cells/vref.spice
.include ../cells/divider.spice
.include ../cells/pg_comp.spice
.include ../cells/limiter.spice
.include ../cells/bukwell.spice
.include trim_pins.spice

.param b0=0 b1=0 b2=0 b3=1
.param vlow=1.06 vhigh=1.31 tramp=10m margin=20m
.csparam vlow={vlow} tramp={tramp} margin={margin}

* SUPPLY
* VOUT is the noise input, so the divider, VREF and the comparator are referred to it together.
* The ramp source is zero at t = 0, so the ops after the ramp see only the DC of vsup.
vsup vout ramp dc {vlow} ac 1
vramp ramp 0 pwl(0 0 {tramp} {vhigh-vlow})

* TRIM PINS
xtrim vout trim0 trim1 trim2 trim3 trim_pins b0={b0} b1={b1} b2={b2} b3={b3}

xmon vout 0 pg trim0 trim1 trim2 trim3 monitor
cpg pg 0 20f

* STATE PIN
* Open during the ramp. For the ops it holds tap_drain at its value on the ramp through a 1e12 H
* choke, 6e12 Ohm at 1 Hz, so the latch has one DC solution and .ac and .noise see it open.
vpin pin 0 dc 0
rpin pin choke 1e15
lpin choke xmon.xpg.tap_drain 1e12

* PRESETS
* The ramp starts below the falling trip, where the low state is the only one, so it needs no .ic.
.nodeset v(xmon.xbias.n1)=0.5 v(xmon.xbias.nr)=0.067 v(xmon.xbias.dn2)=0.18 v(xmon.xbias.dnb)=0.22 v(xmon.xbias.sx)=0

.control
set wr_singlescale
set wr_vecnames

* RISING TRIP
tran 5u $&tramp
meas tran ttrip when v(xmon.xpg.tap_drain)=v(xmon.xpg.ref_drain) fall=1
meas tran vtrip find v(vout) at=$&ttrip

* OPERATING POINT
* Inside the hysteresis the latch is bistable, and an op from scratch lands on any of its three
* branches. At the trip its pole reaches zero and its gain diverges. VOUT therefore sits 20 mV below
* the trip on the low branch, where the pole has reached its plateau, and tap_drain is pinned at its
* value there on the ramp, so the ops find that branch and no other.
let vop = vtrip - margin
meas tran top when v(vout)=$&vop rise=1
meas tran vtap find v(xmon.xpg.tap_drain) at=$&top
meas tran vref_drain find v(xmon.xpg.ref_drain) at=$&top
set vop = "$&vop"
set vtap = "$&vtap"
set vref_drain = "$&vref_drain"
alter vsup dc = $vop
alter rpin r = 1m

* PIN
* tap_drain lags a little on the ramp, so a secant on the pin voltage nulls its current, which makes
* the last op that of the free circuit at vop. alter keeps the full precision of the sum.
set offset_a = 0
alter vpin dc = $vtap
op
let current = i(vpin)
set current_a = "$&current"
set offset_b = -1m
repeat 4
  alter vpin dc = $vtap + $offset_b
  op
  let current = i(vpin)
  set current_b = "$&current"
  if abs(current) < 1e-15
    break
  end
  let offset = $offset_b - ($current_b) * ($offset_b - $offset_a) / (($current_b) - ($current_a))
  set offset_a = $offset_b
  set current_a = $current_b
  set offset_b = "$&offset"
end
alter vpin dc = $vtap + $offset_b
op
let drains = v(xmon.xpg.tap_drain) - v(xmon.xpg.ref_drain)
let ref_error = v(xmon.xpg.ref_drain) - $vref_drain
let pin_current = i(vpin)
echo "vop = $vop"
echo "drains = $&drains"
echo "ref_error = $&ref_error"
echo "pin_current = $&pin_current"
echo "pin_offset = $offset_b"

* STAGE GAIN
* The output is the drain difference, the latch's own state. tap_drain alone gives an
* input-referred density within 5 % of it.
ac dec 20 1 10meg
let stage = v(xmon.xpg.tap_drain) - v(xmon.xpg.ref_drain)
let gain = mag(stage)
let gain_real = real(stage)
wrdata gain.txt gain gain_real

* NOISE, AN ESTIMATE
* Devices are silent in transient and ngspice has no periodic noise, so this is the small-signal
* noise of one operating point, referred to VOUT. The spectra are the plot before the summary.
noise v(xmon.xpg.tap_drain, xmon.xpg.ref_drain) vsup dec 20 1 10meg
setplot previous
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end

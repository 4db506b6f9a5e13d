Limiter loop gain with a Tian probe between the amplifier output and the shunt gate
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cstore.spice
.include ../cells/bias.spice
.include ../cells/vref.spice
.include ../cells/divider.spice
.include ../cells/pg_comp.spice
.include ../cells/limiter.spice
.include trim_pins.spice

.param b0=0 b1=0 b2=0 b3=1

* TIAN PROBE
* Node a faces the amplifier and node b the shunt gate, with v(b) - v(a) = vinj and iinj into a.
.subckt tian a b
vinj b a dc 0 ac 1
iinj 0 a dc 0 ac 0
.ends tian

* HARVESTER
* The rectifier's output resistance is about 1 MOhm at -14 dBm, tt: rect_ratio's drifts at the
* 1.25 V and 1.45 V holds differ by 0.39 uA into 50 pF, 1.96 uS with the 1 MOhm load counted.
* VOUT is held at DC by vhold through a 1e12 H choke, 6 GOhm at the 1 mHz sweep start, so the AC
* sees the rectifier resistance as a Norton source would. A Norton current source lets the op
* settle in a false state near 10 V above 250 uA. The vdd case opens rhold and feeds rharv from vdd.
vfeed feed 0 dc 0
vsupply supply 0 dc {vdd}
rharv feed vout 1meg
vhold hold 0 dc 1.7
rhold hold choke 1m
lhold choke vout 1e12
cext vout 0 1f
xstore vout 0 cstore

* MONITOR
* The divider, bias, reference and comparator load VOUT, TAP_LIM and VREF as in the harvester.
xdiv vout 0 tap_lim t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 divider
xbias vout 0 vref icmp ilim vcopy bias
xref vref vcopy 0 vref
xtrim vout trim0 trim1 trim2 trim3 trim_pins b0={b0} b1={b1} b2={b2} b3={b3}
xpg vout 0 vref vcopy icmp trim0 trim1 trim2 trim3 pg t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 pg_comp
cpg pg 0 20f

* The bias needs a start in its running state at every corner, and the comparator the state
* that a rising VOUT gives.
.nodeset v(xbias.n1)=0.5 v(xbias.nr)=0.067 v(xbias.dn2)=0.18 v(xbias.dnb)=0.22 v(xbias.sx)=0
+ v(vref)=0.7 v(xref.x)=0.55 v(ilim)=0.5 v(icmp)=0.5
+ v(pg)=1.7 v(xpg.above)=1.7 v(xpg.below)=0

* LIMITER, LOOP BROKEN AT THE GATE
xamp vout 0 tap_lim vref ilim out limiter_amp
xprobe out gate tian
vsense vout vshunt 0
xshunt vshunt 0 gate limiter_shunt

.save v(vout) v(out) v(gate) v(supply) v(pg) i(vsense) i(v.xprobe.vinj)

.control
set wr_singlescale
set count = 0

op
let vsupply = v(supply)
set vsupply = "$&vsupply"

foreach current 5n 1u 10u 100u 400u vdd

  * OPERATING POINT
  * With VOUT held, the shunt current rises with VOUT, so bisection on vhold finds the target.
  * Separate ops are used instead of a dc sweep, which left single glitched points at ss_cold.
  strcmp mark $current vdd
  if $mark = 0
    alter rhold r = 1e15
    alter vfeed dc = $vsupply
  else
    set vlow = 1.3
    set vhigh = 2.4
    repeat 24
      let vmid = ($vlow + $vhigh) / 2
      set vmid = "$&vmid"
      alter vhold dc = $vmid
      op
      let inow = i(vsense)
      if inow > $current
        set vhigh = $vmid
      else
        set vlow = $vmid
      end
    end
  end
  op
  let vnow = v(vout)
  let inow = i(vsense)
  let pgnow = v(pg) / v(vout)
  echo "case $current: vout $&vnow V, shunt $&inow A, pg/vout $&pgnow"

  foreach cap 50p 1n 10n 100n 1u 10u
    let cvalue = $cap + 1f
    if cvalue < 60p
      let cvalue = 1f
    end
    alter cext c = $&cvalue

    * TWO INJECTIONS
    * 1 mHz is a decade below the lowest pole, 1 MOhm with 10 uF outside.
    alter @v.xprobe.vinj[acmag] = 1
    alter @i.xprobe.iinj[acmag] = 0
    ac dec 20 1m 10g
    let tv = -v(out) / v(gate)
    set voltplot = $curplot
    alter @v.xprobe.vinj[acmag] = 0
    alter @i.xprobe.iinj[acmag] = 1
    ac dec 20 1m 10g
    let ip = -i(v.xprobe.vinj)
    let ti = (1 - ip) / ip
    let t = ({$voltplot}.tv * ti - 1) / ({$voltplot}.tv + ti + 2)
    wrdata loop_{$current}_{$cap}.txt t
    let count = $count + 1
    set count = "$&count"

    * The vdd case has cstore alone.
    if $mark = 0
      break
    end
  end
end

echo "cases written: $count"
.endc
.end

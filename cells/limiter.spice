* limiter
.subckt limiter vout gnd tap_lim vref ilim
xamp vout gnd tap_lim vref ilim gate limiter_amp
xshunt vout gnd gate limiter_shunt
.ends limiter

.subckt limiter_amp vout gnd tap_lim vref ilim out

* TAIL
XMB ilim ilim gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks ilim, long for matching at 15 nA
* A fast VOUT rise couples into kick, so the tail grows before the replica acts, and a large
* error steers it to the pull-up. Near balance the extra tail current is common to both sides.
XMTA tail kick gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail half, copies MB
XMTB tail kick gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail half, 30 nA together
XRK kick ilim gnd sky130_fd_pr__res_high_po w=0.35 l=2154 $ 2 MOhm, 1 us with XCK, so the kick lasts through a 1 us RF rise
XCK kick vout sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, kick follows 0.94 of a VOUT step
CCKW vout gnd 0.05p $ estimated bottom-plate load
XMR tail out gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica, 1/20 of the shunt, sized to feed the strong leak

* INPUT PAIR
XM1 d1 tap_lim tail gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 28 at 15 nA, lvt keeps the tail above 0.1 V
XM2 d2 vref tail gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches M1

* MIRRORS
* Every mirror is built from w=1 units so that narrow-width effects cancel in the ratios. The
* pull-down path copies I2 1:1:1 in four units each, because single units there set most of the offset.
* The pull-down's output conductance and the leaks set the gate conductance. The PMOS stay
* at l=1, because at l=0.5 their off leakage matched the idle pull-down at ff_hot, and at l=2
* their gain takes the margin at 400 uA, ss_cold, below 45 degrees.
XM3A d1 d1 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for 0.9 V headroom, unit 1 of 4
XM3B d1 d1 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2
XM3C d1 d1 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3
XM3D d1 d1 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4
XM5A out d1 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full tail current pulls the gate up
XM5B out d1 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2
XM5C out d1 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3
XM5D out d1 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4
XM4A d2 d2 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches M3, unit 1 of 4
XM4B d2 d2 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2
XM4C d2 d2 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3
XM4D d2 d2 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4
XM6A d6 d2 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies I2 in full, four units for matching
XM6B d6 d2 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2
XM6C d6 d2 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3
XM6D d6 d2 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4
XM7A d6 d6 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down mirror input, 1:1 with M8 for matching
XM7B d6 d6 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2
XM7C d6 d6 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3
XM7D d6 d6 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4
XM8A out d6 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the full tail current, unit 1 of 4
XM8B out d6 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2
XM8C out d6 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3
XM8D out d6 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4

* LEAD
XCL out vout sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6 $ 2.4 pF, about ten times the shunt gate
CCLW vout gnd 0.24p $ estimated bottom-plate load

* LEAKS
* The weak stack holds the gate low when nothing else runs. The strong leak is switched by en,
* so it adds the gate conductance the loop needs only once the bias runs.
XLK1 out out lk gnd sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode leak, draws nothing with the gate low
XLK2 lk out gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked, the l=20 bin fails at ss near zero bias
* The enable must never limit the strong leak. A limited leak lets the replica in the tail
* raise the gate faster than the leak can follow, so the gate latches high for a held VOUT.
XLS out out ls gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong leak, about 1/180 of the shunt, for phase margin at 400 uA
XLE ls en gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch, under 1 mV at 400 uA with its gate at VOUT

* ENABLE
* run is pulled low by a copy of the bias current and held at VOUT by a leak while the bias is off.
* Once run is low the sense device sits in triode and draws only that leak.
XNS run ilim gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies MB, 15 nA against a leak of at most 30 pA
XPR run vout vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off-state leak sets run high with no bias
XCR run vout sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, run follows a fast VOUT edge so a dead tag keeps the leak off
CCRW vout gnd 5f $ estimated bottom-plate load
XIP en run vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter, long to bound the crowbar current on a slow run edge
XIN en run gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter

* DEAD TAG
* A dead tag at 0 dBm rises about 0.2 V/us, so the lead capacitor drives 0.5 uA into the gate
* before the bias runs. run holds the gate low until then. Once the bias runs, the clamp follows
* VREF, which is still settling.
XPS out run gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks several uA at VOUT = 0.6 V, lvt to work from 0.5 V

* RELEASE
* dn rises once I2 exceeds 1.5 I1 (TAP_LIM about 14 mV below VREF) and XPD then empties the gate,
* so the shunt lets go after a fade instead of following VOUT down through the lead capacitor.
* Near the clamp dn stays low. XPD is bounded by XRD, so a fast rise from below the clamp still
* lifts the gate through the lead capacitor. en holds dn at VOUT while the bias is off.
XD1A i1c d1 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies I1, matches M3, unit 1 of 4
XD1B i1c d1 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2
XD1C i1c d1 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3
XD1D i1c d1 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4
XD2A i1c i1c gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, long for matching, unit 1 of 4
XD2B i1c i1c gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2
XD2C i1c i1c gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3
XD2D i1c i1c gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4
XD3A dn i1c gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks 1.5 I1, unit 1 of 6
XD3B dn i1c gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2
XD3C dn i1c gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3
XD3D dn i1c gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4
XD3E dn i1c gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 5
XD3F dn i1c gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 6
XD4A dn d2 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sources I2, matches M4, unit 1 of 4
XD4B dn d2 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2
XD4C dn d2 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3
XD4D dn d2 vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4
XD5 dn en vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds dn at VOUT with no bias, off leak far below I2
XPD out dn pd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate pull-down, lvt for a low dn
XRD pd gnd gnd sky130_fd_pr__res_high_po w=0.35 l=1077 $ 1 MOhm bounds the pull-down near 1.3 uA, so a fast rise still lifts the gate
.ends limiter_amp

.subckt limiter_shunt vout gnd gate

* SHUNT
* 80 um at l=0.15 sinks 200 uA at 0.56-0.69 V and leaks 0.06 nA at 1.3 V, ff_hot.
XMS1 vout gate gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ shunt finger 1 of 8
XMS2 vout gate gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 2
XMS3 vout gate gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 3
XMS4 vout gate gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 4
XMS5 vout gate gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 5
XMS6 vout gate gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 6
XMS7 vout gate gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 7
XMS8 vout gate gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 8
.ends limiter_shunt

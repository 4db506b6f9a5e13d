* rect_core
.subckt rect_core rf vout gnd

* NMOS STAGES, GATE THREE NODES AHEAD
XM1 gnd n4 n1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width: reverse gate drive reaches 0.85 V at ss_cold
XM2 n1 n5 n2 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM1
XM3 n2 n6 n3 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM1; l=0.5 halves the -10 dBm output

* PMOS STAGES, GATE FOUR NODES BEHIND, WELL ON SOURCE
* Drains sit on the inner diffusion, because the drain-to-well junction is forward-biased in the reverse phase.
* Length falls up the chain. The lower stages see the largest reverse gate drive (about 0.8 V on XM4, whose gate
* is gnd), so they need the better subthreshold slope of a long channel. The upper stages need forward current.
XM4 n4 gnd n3 n3 sky130_fd_pr__pfet_01v8 w=12 l=0.4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ l=0.4 against reverse conduction, forward drive is n3 plus the swing
XM5 n5 n1 n4 n4 sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ reverse drive near 0.7 V
XM6 n6 n2 n5 n5 sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ reverse drive near 0.75 V
XM7 n7 n3 n6 n6 sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ reverse drive near 0.65 V
XM8 n8 n4 n7 n7 sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ reverse drive near 0.6 V
XM9 n9 n5 n8 n8 sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ l=0.15 here costs 0.2 uA at -14 dBm
XM10 n10 n6 n9 n9 sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ l=0.15 for forward current, reverse drive is down to 0.45 V
XM11 n11 n7 n10 n10 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ twice XM10: carries the ss_cold forward current where |VTP| is 0.84 V

* OUTPUT DIODE
XM12 vout vout n11 n11 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ uncompensated, so width sets its drop at ss_cold; wider adds input capacitance

* PUMP CAPACITORS
* Odd caps face the stage node with the bottom plate, so its parasitic falls inside the stage-node wire load
* and not on rf. At 0.29 pF the 10 % bottom plate parasitic stays within the 30 fF budget.
XC1 rf n1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF; the load needs only 1.6 fC a cycle, so the cap is sized for swing against the node load
XC2 n2 gnd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.24 pF: wider holds the even nodes against coupled swing (ss_cold) but costs -10 dBm current (tt)
XC3 rf n3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF; the load needs only 1.6 fC a cycle, so the cap is sized for swing against the node load
XC4 n4 gnd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.24 pF: wider holds the even nodes against coupled swing (ss_cold) but costs -10 dBm current (tt)
XC5 rf n5 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF; the load needs only 1.6 fC a cycle, so the cap is sized for swing against the node load
XC6 n6 gnd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.24 pF: wider holds the even nodes against coupled swing (ss_cold) but costs -10 dBm current (tt)
XC7 rf n7 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF; the load needs only 1.6 fC a cycle, so the cap is sized for swing against the node load
XC8 n8 gnd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.24 pF: wider holds the even nodes against coupled swing (ss_cold) but costs -10 dBm current (tt)
XC9 rf n9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF; the load needs only 1.6 fC a cycle, so the cap is sized for swing against the node load
XC10 n10 gnd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.24 pF: wider holds the even nodes against coupled swing (ss_cold) but costs -10 dBm current (tt)
XC11 rf n11 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF; the load needs only 1.6 fC a cycle, so the cap is sized for swing against the node load

.ends rect_core

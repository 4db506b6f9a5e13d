* rect_base
.subckt rect_base rf vout gnd

* NMOS STAGES
XM1 gnd gnd n1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same size as rect_core, diode-connected
XM2 n1 n1 n2 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same size as rect_core, diode-connected
XM3 n2 n2 n3 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same size as rect_core, diode-connected

* PMOS STAGES, WELL ON SOURCE
XM4 n4 n4 n3 n3 sky130_fd_pr__pfet_01v8 w=12 l=0.4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same size as rect_core, diode-connected
XM5 n5 n5 n4 n4 sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same size as rect_core, diode-connected
XM6 n6 n6 n5 n5 sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same size as rect_core, diode-connected
XM7 n7 n7 n6 n6 sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same size as rect_core, diode-connected
XM8 n8 n8 n7 n7 sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same size as rect_core, diode-connected
XM9 n9 n9 n8 n8 sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same size as rect_core, diode-connected
XM10 n10 n10 n9 n9 sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same size as rect_core, diode-connected
XM11 n11 n11 n10 n10 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ same size as rect_core, diode-connected

* OUTPUT DIODE
XM12 vout vout n11 n11 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ same size as rect_core, diode-connected

* PUMP CAPACITORS
* Odd caps face the stage node with the bottom plate, so its parasitic falls inside the stage-node wire load
* and not on rf. At 0.29 pF the 10 % bottom plate parasitic stays within the 30 fF budget.
XC1 rf n1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF; the load needs only 1.6 fC a cycle, so the cap is sized for swing against the node load
XC2 n2 gnd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ same size as rect_core
XC3 rf n3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF; the load needs only 1.6 fC a cycle, so the cap is sized for swing against the node load
XC4 n4 gnd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ same size as rect_core
XC5 rf n5 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF; the load needs only 1.6 fC a cycle, so the cap is sized for swing against the node load
XC6 n6 gnd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ same size as rect_core
XC7 rf n7 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF; the load needs only 1.6 fC a cycle, so the cap is sized for swing against the node load
XC8 n8 gnd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ same size as rect_core
XC9 rf n9 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF; the load needs only 1.6 fC a cycle, so the cap is sized for swing against the node load
XC10 n10 gnd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ same size as rect_core
XC11 rf n11 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF; the load needs only 1.6 fC a cycle, so the cap is sized for swing against the node load

* ESTIMATED WIRE LOADS
* The same as rect_core's schematic estimates in benches/rect_core_loads.spice.
CWRF rf gnd 20f $ RF bus and its feeds
CF1 rf n1 14f $ top-plate fringe beside each odd pump capacitor
CF3 rf n3 14f
CF5 rf n5 14f
CF7 rf n7 14f
CF9 rf n9 14f
CF11 rf n11 14f
CW1 n1 gnd 14f
CW2 n2 gnd 20f
CW3 n3 gnd 14f
CW4 n4 gnd 30f
CW5 n5 gnd 14f
CW6 n6 gnd 30f
CW7 n7 gnd 14f
CW8 n8 gnd 20f
CW9 n9 gnd 14f
CW10 n10 gnd 20f
CW11 n11 gnd 14f
.ends rect_base

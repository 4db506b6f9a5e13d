* bias
.subckt bias vout gnd ivref icmp ilim icopy

* BETA MULTIPLIER
XMN1 n1 n1 gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion at 15 nA, long for DIBL
XMN2A dn2 n1 nr gnd sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 8, one of eight
XMN2B dn2 n1 nr gnd sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 8
XMN2C dn2 n1 nr gnd sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 8
XMN2D dn2 n1 nr gnd sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 8
XMN2E dn2 n1 nr gnd sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 8
XMN2F dn2 n1 nr gnd sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 8
XMN2G dn2 n1 nr gnd sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 8
XMN2H dn2 n1 nr gnd sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 8
XMC2 p1 n1 dn2 gnd sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, lvt so it fits under n1
XR1A nr r1 gnd sky130_fd_pr__res_high_po w=0.35 l=1500 $ 4.5 mm gives 15 nA at 27 C
XR1B r1 r2 gnd sky130_fd_pr__res_high_po w=0.35 l=1500 $ segment
XR1C r2 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=1500 $ segment
XMP1 a1 p1 vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 0.9 V headroom
XMPC1 n1 vcp a1 vout sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, holds 0.15 V on MP1
XMP2 a2 p1 vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MP1
XMPC2 p1 vcp a2 vout sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide-swing diode, same drain as MP1

* GATE HOLD
XCP p1 vout sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, p1 follows a fast VOUT edge
XCV vcp vout sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, vcp follows a fast VOUT edge

* CASCODE BIAS
XMNB dnb n1 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2.8 nA
XMCB vcp n1 dnb gnd sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ keeps vcp off the supply
XMPB1 vcp vcp ab vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak stack sets 0.15 V below the mirrors
XMPB2 ab vcp vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second half of the stack

* START-UP
* While the core is off, sx follows VOUT and pulls p1 and vcp low. Pulling n1 up
* alone is not enough, because the cascodes stay off while vcp sits near VOUT.
XCS sx vout sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF against 50 fF on sx, so a VOUT step reaches sx
XSP sx vout vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off-state leak for slow ramps, 0.34 nA at ff_hot
XSD sx n1 gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 times MN1, empties sx within microseconds once n1 is up
XSV vcp sx gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt to work from 0.9 V, overrides the weak MPB stack
XSQ p1 sx gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to bound the mirror kick

* CASCODED OUTPUTS
XMP3 a3 p1 vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy for vref
XMPC3 ivref vcp a3 vout sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode for line regulation of VREF
XMP4 a4 p1 vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy for pg_comp
XMPC4 icmp vcp a4 vout sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMP5 a5 p1 vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy for limiter
XMPC5 ilim vcp a5 vout sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMP6 a6 p1 vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy for the unfiltered reference, matches MP3
XMPC6 icopy vcp a6 vout sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, matches MPC3
.ends bias

* vref
.subckt vref vref vcopy gnd

* REFERENCE
XR2A vref r1 gnd sky130_fd_pr__res_high_po w=0.35 l=3250 $ 9.75 mm sets TC -0.1 mV/K and 0.700 V
XR2B r1 r2 gnd sky130_fd_pr__res_high_po w=0.35 l=3250 $ segment
XR2C r2 x gnd sky130_fd_pr__res_high_po w=0.35 l=3250 $ segment
XMD x x gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=8.4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ length chosen for the 0.700 V intercept
XCF vref gnd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, 18 us with the resistor, rides out a bias surge

* UNFILTERED COPY
* The same string and diode on a second copy of the bias current, with no filter, so that it settles
* within microseconds of the bias and tells when VREF has caught up.
XR3A vcopy c1 gnd sky130_fd_pr__res_high_po w=0.35 l=3250 $ matches XR2A
XR3B c1 c2 gnd sky130_fd_pr__res_high_po w=0.35 l=3250 $ matches XR2B
XR3C c2 y gnd sky130_fd_pr__res_high_po w=0.35 l=3250 $ matches XR2C
XMDC y y gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=8.4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMD
.ends vref

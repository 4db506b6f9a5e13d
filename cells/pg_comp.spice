* pg_comp
.subckt pg_comp vout gnd vref vcopy icmp trim0 trim1 trim2 trim3 pg t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15

* TRIM INVERTERS
XTRIMP0 trim_bar0 trim0 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input; L=0.35 keeps leakage low at ff_hot
XTRIMN0 trim_bar0 trim0 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XTRIMP1 trim_bar1 trim1 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input; L=0.35 keeps leakage low at ff_hot
XTRIMN1 trim_bar1 trim1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XTRIMP2 trim_bar2 trim2 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input; L=0.35 keeps leakage low at ff_hot
XTRIMN2 trim_bar2 trim2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XTRIMP3 trim_bar3 trim3 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input; L=0.35 keeps leakage low at ff_hot
XTRIMN3 trim_bar3 trim3 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size

* TRIM TREE
* trim0 switches the level next to the taps, trim3 the last level. Every switch carries only
* the comparator's gate, so it is minimum width; L = 0.5 um keeps its leakage error under 0.3 mV at 70 C.
XTG1_0N level1_0 trim_bar0 t0 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width; every switch of the tree has this size
XTG1_0P level1_0 trim0 t0 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width; every switch of the tree has this size
XTG1_1N level1_0 trim0 t1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_1P level1_0 trim_bar0 t1 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_2N level1_1 trim_bar0 t2 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_2P level1_1 trim0 t2 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_3N level1_1 trim0 t3 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_3P level1_1 trim_bar0 t3 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_4N level1_2 trim_bar0 t4 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_4P level1_2 trim0 t4 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_5N level1_2 trim0 t5 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_5P level1_2 trim_bar0 t5 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_6N level1_3 trim_bar0 t6 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_6P level1_3 trim0 t6 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_7N level1_3 trim0 t7 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_7P level1_3 trim_bar0 t7 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_8N level1_4 trim_bar0 t8 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_8P level1_4 trim0 t8 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_9N level1_4 trim0 t9 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_9P level1_4 trim_bar0 t9 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_10N level1_5 trim_bar0 t10 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_10P level1_5 trim0 t10 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_11N level1_5 trim0 t11 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_11P level1_5 trim_bar0 t11 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_12N level1_6 trim_bar0 t12 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_12P level1_6 trim0 t12 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_13N level1_6 trim0 t13 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_13P level1_6 trim_bar0 t13 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_14N level1_7 trim_bar0 t14 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_14P level1_7 trim0 t14 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_15N level1_7 trim0 t15 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1_15P level1_7 trim_bar0 t15 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_0N level2_0 trim_bar1 level1_0 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_0P level2_0 trim1 level1_0 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_1N level2_0 trim1 level1_1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_1P level2_0 trim_bar1 level1_1 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_2N level2_1 trim_bar1 level1_2 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_2P level2_1 trim1 level1_2 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_3N level2_1 trim1 level1_3 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_3P level2_1 trim_bar1 level1_3 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_4N level2_2 trim_bar1 level1_4 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_4P level2_2 trim1 level1_4 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_5N level2_2 trim1 level1_5 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_5P level2_2 trim_bar1 level1_5 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_6N level2_3 trim_bar1 level1_6 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_6P level2_3 trim1 level1_6 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_7N level2_3 trim1 level1_7 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2_7P level2_3 trim_bar1 level1_7 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG3_0N level3_0 trim_bar2 level2_0 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG3_0P level3_0 trim2 level2_0 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG3_1N level3_0 trim2 level2_1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG3_1P level3_0 trim_bar2 level2_1 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG3_2N level3_1 trim_bar2 level2_2 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG3_2P level3_1 trim2 level2_2 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG3_3N level3_1 trim2 level2_3 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG3_3P level3_1 trim_bar2 level2_3 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG4_0N selected trim_bar3 level3_0 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG4_0P selected trim3 level3_0 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG4_1N selected trim3 level3_1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG4_1P selected trim_bar3 level3_1 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS
* One unit (nfet_01v8_lvt, w=1 l=4) carries 3.75 nA of the 15 nA into icmp.
XDIODE0 icmp icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit; lvt leaves the bias PMOS 0.5 V at 0.9 V
XDIODE1 icmp icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit; lvt leaves the bias PMOS 0.5 V at 0.9 V
XDIODE2 icmp icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit; lvt leaves the bias PMOS 0.5 V at 0.9 V
XDIODE3 icmp icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit; lvt leaves the bias PMOS 0.5 V at 0.9 V
XTAIL0 tail icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 15 nA tail in all
XTAIL1 tail icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 15 nA tail in all
XTAIL2 tail icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 15 nA tail in all
XTAIL3 tail icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 15 nA tail in all
XSINKP pgate icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, feeds the PMOS diode
XPDIODE pgate pgate vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS mirror unit; lvt for 0.9 V headroom

* TAP LEAD
* The string and the trim tree put the tap about 40 mV behind VOUT on a 20 mV/us fall. XCLEAD feeds
* VOUT onto the tap so that, with the gate and tree capacitance below it, the tap follows a fast edge
* at about its divider ratio.
XCLEAD selected vout sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ 120 fF against about 100 fF on selected; more leads the tap at tt and ss_cold

* COMPARATOR
* Each drain has a diode pair and a cross pair of five units to two, so the latch flips when one
* side carries 2.5 times the other. The input pair is in weak inversion, so the trips sit
* nVt ln 2.5 either side of VREF and the hysteresis is close to PTAT.
XINTAP tap_drain selected tail gnd sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ weak inversion; 8 um2 for matching
XINREF ref_drain vref tail gnd sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ weak inversion; 8 um2 for matching
XDTAP0 tap_drain tap_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt for 0.95 V at ss_cold; narrow and long for 0.23 V of VSG at ff_hot
XDTAP1 tap_drain tap_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit
XXTAP0 tap_drain ref_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross unit, saturated on the diode's VSG
XXTAP1 tap_drain ref_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross unit
XXTAP2 tap_drain ref_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross unit
XXTAP3 tap_drain ref_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross unit
XXTAP4 tap_drain ref_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross unit
XDREF0 ref_drain ref_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt for 0.95 V at ss_cold; narrow and long for 0.23 V of VSG at ff_hot
XDREF1 ref_drain ref_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit
XXREF0 ref_drain tap_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross unit, saturated on the diode's VSG
XXREF1 ref_drain tap_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross unit
XXREF2 ref_drain tap_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross unit
XXREF3 ref_drain tap_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross unit
XXREF4 ref_drain tap_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross unit
* Hold the comparator below the threshold until ready asserts.
XHOLD tap_drain ready vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ outruns the 15 nA tail

* GAIN STAGE
XGAINP0 above tap_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four load units outrun GAINN down to the falling trip
XGAINP1 above tap_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gain unit
XGAINP2 above tap_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gain unit
XGAINP3 above tap_drain vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gain unit
XGAINN above icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 3.75 nA pull-down
XCLEAR above waiting gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds above low before the bias starts

* VREF FAST START
* A buffer drives VREF onto its unfiltered copy while boosting is high. The reference side has three
* units against one on the copy and the boost mirror four, so it sources up to 120 nA far below the
* copy and settles about 10 mV above it. The copy-side current, against sinks of six units and, doubled,
* of one, tells whether VREF is more than about 75 mV below the copy (behind) or 55 mV above it (level
* low). Both lie a current ratio of three or more from the balance, which the mismatch and DIBL of the
* w = 1 um mirror units at ss_cold do not close.
XFSC fs_diode vcopy fs_tail gnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, 4 um2 for matching
XFSR0 fs_boost vref fs_tail gnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, matches FSC
XFSR1 fs_boost vref fs_tail gnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
XFSR2 fs_boost vref fs_tail gnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
XFSTAIL0 fs_source icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four mirror units, 15 nA
XFSTAIL1 fs_source icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four mirror units, 30 nA tail in all
XFSEN fs_tail boosting fs_source gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so its leakage moves VREF by well under 1 mV
XFSD fs_diode fs_diode vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS mirror unit
XFSB0 fs_boost fs_diode vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost unit
XFSB1 fs_boost fs_diode vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost unit
XFSB2 fs_boost fs_diode vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost unit
XFSB3 fs_boost fs_diode vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost unit, four against three
XFSPASS fs_boost boosting vref gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt passes 120 nA at 0.3 V of VGS; off, it blocks the mirror's 0.7 nA leakage at ff_hot
XFSOFF fs_diode boosting vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic; shuts the boost mirror
XFSSENSE behind fs_diode vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the copy-side current
XFSSINK0 behind icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XFSSINK1 behind icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XFSSINK2 behind icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XFSSINK3 behind icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XFSSINK4 behind icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XFSSINK5 behind icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, six of the eight in the tail
XFSSENSEL0 level fs_diode vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the copy-side current
XFSSENSEL1 level fs_diode vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second unit
XFSSINKL level icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, one of the eight in the tail

* READY TIMER
* settle charges while VREF agrees with its copy and is emptied while VREF is behind, the bias is off
* or the brown-out stretch runs. Once settle passes KILLN, boosting falls: the buffer stops, which also
* keeps behind low, and KEEP latches settle high. Then XCREADY charges, so that counting falls once
* VREF has relaxed to its own level for about 25 us.
XCHSETTLE settle_feed pgate vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half a PMOS unit, 1.9 nA
XAHEAD settle_feed level settle gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic; passes the charge unless VREF is ahead
XKEEP settle_feed boosting settle vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic; passes the charge once the buffer has stopped
XCSETTLE settle gnd sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF: the buffer runs about 15 us, until the copy has settled after a bias restart
XBEHIND settle behind gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ outruns the 1.9 nA charge
XRSETTLE settle unbiased gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties 32 fF within a microsecond
XHSETTLE settle hold gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties 32 fF while hold is high
XKILLP boosting pgate vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half a PMOS unit, 1.9 nA detector load
XKILLN boosting settle gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, trips near 0.3 V on settle
XCHARGE delay pgate vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS mirror unit, 3.75 nA into XCREADY
XCREADY delay gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, about 25 us to the detector at tt
XRESTART delay boosting gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds delay empty while the buffer runs
XRESET delay unbiased gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties 0.2 pF within a microsecond
XREARM delay hold gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties 0.2 pF while hold is high
XDETP counting pgate vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half a PMOS unit, 1.9 nA detector load
XDETN counting delay gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, trips near 0.44 V on delay

* FAST FALL
* A small pair copies the comparator's input. While the comparator reads above and the tap falls below
* VREF, its reference side grows the comparator tail through XTAILF, so the latch flips in microseconds.
* The pair stays biased, and above switches only its mirror, so that its source does not kick the tap.
XFFTAP vout selected ff_tail gnd sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice FFREF, so the extra tail grows only once the tap is about 25 mV below VREF
XFFREF ff_ref vref ff_tail gnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion
XFFTAIL ff_tail icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 3.75 nA
XFFP ff_ref ff_ref vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small for a fast mirror, long against DIBL at ff_hot
XFFM ff_mirror ff_ref vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1:1; at l=1 its DIBL leakage, 38 times over, added 100 nA at ff_hot
XFFEN ff_mirror above ff_gate gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic; idle once the latch has flipped
XFFN ff_gate ff_gate gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long diode, so XTAILF carries many times the pair current
XTAILF0 tail ff_gate gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 30 times XFFN
XTAILF1 tail ff_gate gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 30 times XFFN
XTAILF2 tail ff_gate gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 30 times XFFN; the third meets the 50 mV row at ff_hot
XGAINF above ff_gate gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of the extra tail, pulls above down once the latch flips

* BIAS LOSS
* unbiased goes high while the bias is off: XCUNB lifts it on a fast rise, LEAK on a slow collapse.
XSINKU unbiased icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, holds unbiased low
XLEAK unbiased vout vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off; its leakage lifts unbiased once SINKU stops, and stays at 0.8 nA at fs and 70 C
XCUNB unbiased vout sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF lifts unbiased on a fast rise before SINKU has current

* BROWN-OUT COMPARATOR
* The unfiltered copy of VREF against sub-tap t0 asserts low below about 0.95 V at tt. VREF is still regulated there, and
* the code-0 rising trip lies about 40 mV higher because it carries half the hysteresis.
XBOTAP bo_tap t0 bo_tail gnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, 4 um2 for matching
XBOREF bo_ref vcopy bo_tail gnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, 4 um2 for matching
XBOTAIL bo_tail icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four mirror units, 15 nA, so bo_ref slews in microseconds on a harvested sag
XBOLTAP bo_tap bo_tap vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror; lvt for headroom at 0.9 V
XBOLREF bo_ref bo_tap vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror; lvt for headroom at 0.9 V
XBOUTP0 low bo_ref vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units outrun BOUTN at balance
XBOUTP1 low bo_ref vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second unit
XBOUTN low icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four mirror units, 15 nA pull-down, in step with the tail

* STRETCH
* low empties XCSTRETCH, and hold then stays high for about 10 us after VOUT returns, so that the ready
* timer restarts with full gate drive even after a sag too deep for low to do it.
XCHSTRETCH stretch pgate vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half a PMOS unit, 1.9 nA
XCSTRETCH stretch gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about 10 us of hold after VOUT returns
XRSTRETCH stretch low gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt to work in a sag to 0.4 V
XHOLDP hold pgate vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half a PMOS unit, 1.9 nA detector load
XHOLDN hold stretch gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips near 0.42 V on stretch

* LOGIC
* ready = NOR(counting, unbiased, low); long devices limit the crowbar current while counting ramps.
* low drops ready at once on a brown-out, before the stretch and the timer have answered.
XREADYP1 ready_stack counting vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, long L limits crowbar
XREADYP2 ready_low unbiased ready_stack vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, long L limits crowbar
XREADYP3 ready low ready_low vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, long L limits crowbar
XREADYN3 ready low gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, long L limits crowbar
XREADYN1 ready counting gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, long L limits crowbar
XREADYN2 ready unbiased gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, long L limits crowbar
XWAITP waiting ready vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XWAITN waiting ready gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XNANDP1 pg_bar above vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic; L=0.35 keeps leakage low at ff_hot
XNANDP2 pg_bar ready vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic; L=0.35 keeps leakage low at ff_hot
XNANDN1 pg_bar above nand_stack gnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XNANDN2 nand_stack ready gnd gnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XOUTP pg pg_bar vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output drive
XOUTN pg pg_bar gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output drive
* low and hold clamp PG in a sag too deep for the logic and on the way back, while the bias
* restarts and its mirrors are still weak.
XPGLOW pg low gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt to pull down at 0.3 V
XPGHOLD pg hold gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt to pull down at 0.3 V
* Couple pg_bar to vout so that PG stays low while vout rises fast.
XCPG pg_bar vout sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF holds pg_bar with VOUT on a fast rise
.ends pg_comp

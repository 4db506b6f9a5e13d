* lmatch
.subckt lmatch src rf gnd

* Tuned at -14 dBm, tt, vout held at 1.25 V on the schematic core with its RF bus estimate (best of 92, 95,
* 98 and 104 nH, 2.93 uA at 98 nH). Retuned once the core is drawn.
* The rectifier input capacitance (about 0.28 pF) still covers the shunt capacitance the match needs,
* so C1 is kept at 1 fF only to keep the network in its form.
L1 src loss 98n
R1 loss rf 18.8 $ wL/30, inductor Q of 30
C1 rf gnd 1f
.ends lmatch

* lmatch
.subckt lmatch src rf gnd

* Tuned at -14 dBm, tt, vout held at 1.25 V on the extracted core (signoff extract of layout/rect_core.py):
* best of 116, 119 and 122 nH, 3.13 uA at 119 nH.
* The rectifier input capacitance (about 0.25 pF) still covers the shunt capacitance the match needs,
* so C1 is kept at 1 fF only to keep the network in its form.
L1 src loss 119n
R1 loss rf 22.8 $ wL/30, inductor Q of 30
C1 rf gnd 1f
.ends lmatch

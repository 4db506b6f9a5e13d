* ESTIMATED WIRE LOADS OF THE SCHEMATIC CORE
* Inserted into rect_core where a bench compares schematics (rect_ratio, with rect_base carrying the same).
* Stage nodes, 30 fF each for n-well junction, odd-cap bottom plate and wiring
CWRF rf gnd 30f $ RF bus and its feeds to the six odd caps
CW1 n1 gnd 30f
CW2 n2 gnd 30f
CW3 n3 gnd 30f
CW4 n4 gnd 30f
CW5 n5 gnd 30f
CW6 n6 gnd 30f
CW7 n7 gnd 30f
CW8 n8 gnd 30f
CW9 n9 gnd 30f
CW10 n10 gnd 30f
CW11 n11 gnd 30f

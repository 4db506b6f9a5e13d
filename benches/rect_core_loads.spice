* ESTIMATED WIRE LOADS OF THE SCHEMATIC CORE
* Inserted into rect_core where a bench compares schematics (rect_ratio, with rect_base carrying the same).
* Back-annotated from the extraction of layout/rect_core.py and rounded; node-to-node coupling is left out.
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

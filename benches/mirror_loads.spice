* Loads of the bias outputs as the cells that take them have them

* pg_comp's input diode on icmp
.subckt comp_load icmp gnd
XDIODE0 icmp icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XDIODE0 to 3 of pg_comp
XDIODE1 icmp icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 2
XDIODE2 icmp icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 3
XDIODE3 icmp icmp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 4
.ends comp_load

* the limiter's input diode on ilim
.subckt lim_load ilim gnd
XMB ilim ilim gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMB of the limiter
.ends lim_load

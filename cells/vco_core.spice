* Four-stage ring with replica, buffer dummies and power-down kick
.subckt vco_core VDD VSS VBN VBP REP EN OUTP OUTN

* The wire loads come from the layout's extraction now (layout/vco_core.tcl). Magic extracts
* the junction of each isolated p-well to the deep n-well, and of the deep n-well to the
* substrate, as plain capacitors: no diode and no leakage, so a forward-biased or leaking
* well is not seen in simulation.

* RING
* the crossing at the wrap closes the loop with an odd number of inversions
x1 VDD VSS OUTN OUTP s1p s1n VBN VBP vco_delay
x2 VDD VSS s1p s1n s2p s2n VBN VBP vco_delay
x3 VDD VSS s2p s2n s3p s3n VBN VBP vco_delay
x4 VDD VSS s3p s3n OUTP OUTN VBN VBP vco_delay

* REPLICA
xrep VDD VSS VBN VBP REP vco_replica

* BUFFER DUMMIES
* stage 4 drives two lvt gates a side in the buffer; stages 1 to 3 get the same
xd1p VSS s1p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1q VSS s1p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n VSS s1n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1m VSS s1n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2p VSS s2p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2q VSS s2p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n VSS s2n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2m VSS s2n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3p VSS s3p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3q VSS s3p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3n VSS s3n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3m VSS s3n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN KICK
* A regular-Vt PMOS from s1n to VSS, on while EN is low. It turns itself off as s1n falls
* toward its threshold, so it holds s1n 0.07 to 0.2 V below s1p for 0.05 to 1 uA (ss_cold to
* ff_hot) and leaves the ring in a defined state with the tails off.
xkick s1n EN VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vco_core

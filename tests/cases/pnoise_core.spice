* The cells of bench pnoise
* vco_core, extracted by Magic
.subckt vco_core VDD VSS VBN VBP REP EN OUTP OUTN
X13 s1p OUTP x1_cs x1_cs sky130_fd_pr__nfet_01v8_lvt ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X14 s2p s1n x2_cs x2_cs sky130_fd_pr__nfet_01v8_lvt ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
Cw1 s2p VSS 10e-15
Cw2 s2p x2_cs 2.5f
Cw3 s2n VSS 12e-15
Cw4 x3_cs s2n 1.5e-15
Cw5 s2n s2p 3.75e-15
Cw6 s1p s1n 8e-15
.ends vco_core

.subckt vco_tail D G VSS
C1 s2p VSS 1p
.ends vco_tail

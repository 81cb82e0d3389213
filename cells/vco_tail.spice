* Degenerated tail current source
.subckt vco_tail D G VSS
* Small, because the common-source node's capacitance sets much of the pushing (the first
* 64/4 tail pushed 4 %/V at tt, doc/failures.rst). L = 1 um keeps the saturation voltage low:
* at ss_cold and 1.62 V the drawn ring needs about 140 uA at 440 MHz, and at L = 2.5 um the
* common-source dip took the tail to the edge of triode (13.5 %/V). 4 fingers of 8 um, drains
* on the two inner strips.
xm D G s VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74
* res_high_po 1.41 um wide, about 1 kOhm at tt: gm R near 1 still doubles r0. The 1.8 kOhm of
* l = 6 um dropped 0.3 V at ss_cold with VTUNE 1.4 V and left the tail and the mirror's output
* cascode in triode.
xrs s VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3
.ends vco_tail

* Degenerated tail current source
.subckt vco_tail D G VSS
* Small, because the common-source node's capacitance, not the tail's drain resistance, sets
* the pushing (the first 64/4 tail pushed 4 %/V at tt, doc/failures.rst). 32/2.5 um gives the
* tail 0.2 V more drain room than 16/2.5 um at ss_cold and 1.62 V, where the common source
* dips at 87 uA. 4 fingers of 8 um, drains on the two inner strips.
xm D G s VSS sky130_fd_pr__nfet_01v8 w=32 l=2.5 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74
* res_high_po 1.41 um wide, about 1.8 kOhm at tt: gm R near 1.5 doubles r0; more eats the
* drain voltage that the device needs at ss_cold
xrs s VSS VSS sky130_fd_pr__res_high_po w=1.41 l=6
.ends vco_tail

* Replica-biased symmetric-load delay cell
.subckt vco_delay VDD VSS INP INN OUTP OUTN VBN VBP

* INPUT PAIR
* lvt in an isolated p-well tied to the common source: no body effect, and the drain
* junctions see OUT - CS, which does not follow VDD; W/L = 80 keeps sqrt(2) Vov under the
* 0.27 V swing at ff_hot
xin1 OUTN INP cs cs sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xin2 OUTP INN cs cs sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* SYMMETRIC LOADS
* each device carries I/2 at Vsg = swing, so W/L sets the swing; lvt because the regular pfet
* leaves no headroom at ss_cold. L = 0.45 um raises |Vt| and the overdrive at the floor, where
* 0.35 um left VDD - VBP at five thermal voltages at ff_hot and the stage gain near sqrt(2).
xdp OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.45 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xsp OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.45 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdn OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.45 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xsn OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.45 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* TAIL
xtail cs VBN VSS vco_tail
.ends vco_delay

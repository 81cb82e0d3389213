* Half-cell replica for the VBP loop
.subckt vco_replica VDD VSS VBN VBP REP

* input device fully on, so one load carries the whole tail current and REP sits at the
* low level of the swing; same device, well and tail as the delay cell
xin REP VDD cs cs sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xd REP REP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.45 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xs REP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.45 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xtail cs VBN VSS vco_tail
.ends vco_replica

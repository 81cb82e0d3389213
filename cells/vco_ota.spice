* Replica-loop OTA driving the load gates
.subckt vco_ota VDD VSS REP VBP NBO EN CLAMP
xamp VDD VSS REP VBP VBP NBO vco_ota_amp
xclamp VDD VSS REP VBP EN CLAMP vco_ota_clamp
.ends vco_ota

* The amplifier is a subcircuit of its own so that the loop bench can split its output from
* its inverting input.
.subckt vco_ota_amp VDD VSS INP INN OUT NBO

* INPUT PAIR
* lvt, wide and in a p-well tied to the tail node, so the pair runs in weak inversion without
* body effect and leaves the tail its headroom with VBP at 0.82 V (ss_cold)
xinp mir INP tail tail sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=26.9
xinn OUT INN tail tail sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=26.9

* MIRROR
* lvt, so the output still has room at ff_hot where VBP sits about 0.25 V below VDD
xmd mir mir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmo OUT mir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* TAIL
* an exact copy of the NBO diode, so about 10 uA; twice that puts the UGB near 300 MHz at
* ss_cold, too close to the REP and mirror poles
xtail tail NBO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
cw_mir mir VSS 1f
cw_tail tail VSS 1f
.ends vco_ota_amp

.subckt vco_ota_clamp VDD VSS REP VBP EN CLAMP

* POWER-DOWN
xoff VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP CLAMP
* While CLAMP is high VBP is shorted to REP, so the replica's load pair is a diode that sits at
* exactly the working level for the replica's present tail current, and that current pulls
* the load gates down from VDD. The weak-inversion OTA alone would take far too long to slew
* VBP, and a fixed clamp current lands up to 0.25 V off at ff_hot. The switch is an lvt PMOS
* because VBP sits too close to VDD at ff_hot for an NMOS and too low at ss_cold for a
* regular PMOS.
xbinvp clampb CLAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbinvn clampb CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshort REP clampb VBP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* WIRE LOADS
cw_clampb clampb VSS 1f
.ends vco_ota_clamp

model_core extracted core with its replica loop, fed by a current into a tail diode
.param itail=80u

* BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclamp clamp 0 0
inbo vdd nbo 10u
xnbo nbo nbo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias vdd vbn {itail}
xbias vbn vbn 0 vco_tail

* CORE, REPLICA LOOP AND BUFFER
xdut vdd 0 vbn vbp rep en outp outn vco_core
xota vdd 0 rep vbp nbo en clamp vco_ota
xbuf vdd 0 outp outn en ckout vco_buffer

* WIRE LOADS
* as in ring_vco, with the divider's input and its wire on CKOUT
cw_vbn vbn 0 12f
cw_vbp vbp 0 10f
cw_rep rep 0 4f
cw_outp outp 0 6f
cw_outn outn 0 6f
cw_ck ckout 0 14f

* TAIL COPY
* biased after the sweep at the VBN and common-source level of the model's 440 MHz point, for
* its Norton drain resistance
vgt gt 0 0.8
vdt dt 0 dc 0.9 ac 1
xcopy dt gt 0 vco_tail

* START
* The balanced ring is an operating point that it leaves only slowly, so stage 1 starts unbalanced.
.ic v(xdut.s1p)={vdd-0.05} v(xdut.s1n)={vdd-0.35}
.save v(outp) v(outn) v(vbp) v(vbn) v(xdut.x2_cs) v(xdut.s2p) v(xdut.s2n) i(vdt)
.end

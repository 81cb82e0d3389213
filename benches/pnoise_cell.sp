pnoise_cell one delay cell held at its crossing point, loaded by the next stage
.param vbn=0.8 vbp=1.2 vcross=1.4 cwire=20f cpair=4f

* BIAS
* VBN and VBP come from sources at the levels of the running ring, so the bias network's own
* noise stays out of this term
vdd vdd 0 {vdd}
vbn vbn 0 {vbn}
vbp vbp 0 {vbp}
vinp inp 0 dc {vcross} ac 1
vinn inn 0 {vcross}

* CELL UNDER TEST AND ITS LOAD
xcell vdd 0 inp inn outp outn vbn vbp vco_delay
xnext vdd 0 outp outn nextp nextn vbn vbp vco_delay
xdp1 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp2 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn1 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOAD
* read from the extracted core's inner stage; the coupling between the two outputs is kept
* between them, the rest goes to ground
cwp outp 0 {cwire}
cwn outn 0 {cwire}
cpn outp outn {cpair}
.end

core vco_core alone at a fixed tail bias, the replica loop closed by an ideal amplifier

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 2n 0 2.1n {vdd})

* TAIL BIAS
* 104 uA in every tail, the current of the frequency plan, from a diode-connected copy of vco_tail
.param ibias=104u
ibias vdd vbn {ibias}
xbias vbn vbn sbias 0 sky130_fd_pr__nfet_01v8 w=32 l=2.5 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74
rbias_gate vbn vbn_core 1k
xbias_r sbias 0 0 sky130_fd_pr__res_high_po w=1.41 l=6
cbias vbn_core 0 1p

* REPLICA LOOP
* A gain of 200 through 20 kOhm into the load gates stands in for vco_ota, so the figure
* depends on the drawn core alone.
eloop drive 0 rep vbp 200
rloop drive vbp 20k

* CORE AND ITS BUFFER LOAD
xdut vdd 0 vbn_core vbp rep en outp outn vco_core
xlp1 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln1 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(outp) v(outn) v(vbp) v(vdd)
tran 5p 150n

* FREQUENCY AND SWING
* twenty cycles from the 15th rising crossing after EN, swing over the same window
meas tran t_start when v(outp)=v(outn) rise=15 td=2n
meas tran t_stop when v(outp)=v(outn) rise=35 td=2n
meas tran vbp_avg avg v(vbp) from=t_start to=t_stop
meas tran vdd_avg avg v(vdd) from=t_start to=t_stop
let diff = v(outp) - v(outn)
meas tran diff_max max diff from=t_start to=t_stop
meas tran diff_min min diff from=t_start to=t_stop
let f_mhz = 20 / (t_stop - t_start) / 1e6
let swing_mv = 1e3 * (diff_max - diff_min)
let swing_pct = 100 * (diff_max - diff_min) / (2 * (vdd_avg - vbp_avg))
let vbp_v = vbp_avg
print f_mhz swing_mv swing_pct vbp_v
.endc
.end

cell delay-cell frequency against tail current, core with its replica loop
.param itail=45u

* BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclamp clamp 0 0
inbo vdd nbo 10u
xnbo nbo nbo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias vdd vbn {itail}
xbias vbn vbn 0 vco_tail

* CORE AND REPLICA LOOP
xdut vdd 0 vbn vbp rep en outp outn vco_core
xota vdd 0 rep vbp nbo en clamp vco_ota

* BUFFER INPUT LOAD
xlp1 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln1 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwp outp 0 6f
cwn outn 0 6f

* START
* The operating point is the balanced ring with the replica loop settled, so a short pull on
* OUTP starts it.
ikick outp 0 pwl(0 0 0.1n 20u 1n 20u 1.1n 0)

.control
save v(outp) v(outn)

* SWEEP
* Frequency over whole cycles from the first rising crossing after 60 ns to the last one. A
* point that ran short, stopped or barely swings clears valid, and the slopes are then left
* unprinted so that the run fails.
set valid = 1
foreach current 30 45 65 90 120
  alterparam itail = {$current}u
  reset
  tran 5p 110n
  meas tran t_first when v(outp)=v(outn) rise=1 td=60n
  meas tran t_second when v(outp)=v(outn) rise=2 td=60n
  meas tran t_last when v(outp)=v(outn) rise=last
  meas tran swing pp v(outp) from=60n to=110n
  let cycles = floor((t_last - t_first) / (t_second - t_first) + 0.5)
  let f_ring = cycles / (t_last - t_first)
  set f$current = "$&f_ring"
  if cycles < 5
    echo "cell: only $&cycles whole cycles at $current uA"
    set valid = 0
  end
  if t_last < 105e-9
    echo "cell: the ring stopped before the end of the record at $current uA"
    set valid = 0
  end
  if swing < 0.1
    echo "cell: stage 4 swings only $&swing V at $current uA"
    set valid = 0
  end
end

* FIGURES
let f_30ua_mhz = $f30 / 1e6
let f_45ua_mhz = $f45 / 1e6
let f_65ua_mhz = $f65 / 1e6
let f_90ua_mhz = $f90 / 1e6
let f_120ua_mhz = $f120 / 1e6
print f_30ua_mhz f_45ua_mhz f_65ua_mhz f_90ua_mhz f_120ua_mhz
if $valid > 0
  let dlnf_dlni = ln(f_65ua_mhz / f_45ua_mhz) / ln(65 / 45)
  let dlnf_dlni_high = ln(f_120ua_mhz / f_90ua_mhz) / ln(120 / 90)
  print dlnf_dlni dlnf_dlni_high
end
.endc
.end

rid tail Norton drain resistance at the running ring's own operating point
.include cells/ring_vco.spice
.include cells/vco_ready.spice
.include benches/io.spice

* RING AT MID BAND
.param vtune=0.8
vdd vdd 0 {vdd}
vio vio 0 {vdd}
vtune vtune_src 0 {vtune}
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
xio vio 0 vtune_src vtune en_src en ckout div vco_bench_io
xdut vdd 0 vtune en ckout ready ring_vco

* TAIL UNDER TEST
* gate and drain are moved to the ring's averages after the transient
vgt gt 0 0.8
vdt dt 0 dc 0.3 ac 1
xtail dt gt 0 vco_tail

* TAIL COPY
* The same device and resistor as vco_tail, written out so that their small-signal parameters
* can be read by name even where the cell's own devices are renumbered. Its current and r_id
* must match the cell's within 1 %, so the copy cannot drift from the cell unnoticed.
vdc dcopy 0 dc 0.3 ac 1
xcopy_m dcopy gt scopy 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74
xcopy_r scopy 0 0 sky130_fd_pr__res_high_po w=1.41 l=3

* SHEET VALUE
* the corner's body sheet value of res_high_po, carried out of the model card for the hand value
vrsh rsh 0 {sw_sky130_fd_pr__res_high_po_rs}
btemp celsius 0 v=temper

.control
save v(xdut.outp) v(xdut.outn) v(xdut.xcore.x1_cs) v(xdut.vbn) i(vdt) i(vdc) v(scopy) v(rsh) v(celsius)

* RING OPERATING POINT
* The averages run over whole cycles, from the first rising crossing after 70 ns to the last.
tran 5p 150n
meas tran t_first when v(xdut.outp)=v(xdut.outn) rise=1 td=70n
meas tran t_second when v(xdut.outp)=v(xdut.outn) rise=2 td=70n
meas tran t_last when v(xdut.outp)=v(xdut.outn) rise=last
meas tran vds_tail avg v(xdut.xcore.x1_cs) from=$&t_first to=$&t_last
meas tran vbn_ring avg v(xdut.vbn) from=$&t_first to=$&t_last
let cycles = floor((t_last - t_first) / (t_second - t_first) + 0.5)
let f_ring = cycles / (t_last - t_first)
set vds_bias = $&vds_tail
set vgs_bias = $&vbn_ring
set ring_cycles = $&cycles
set ring_end = $&t_last
set ring_mhz = "$&f_ring"

* TAIL AT THAT POINT
alter @vgt[dc] = $vgs_bias
alter @vdt[dc] = $vds_bias
alter @vdc[dc] = $vds_bias
op
let gm = @m.xcopy_m.msky130_fd_pr__nfet_01v8[gm]
let gmb = @m.xcopy_m.msky130_fd_pr__nfet_01v8[gmbs]
let gds = @m.xcopy_m.msky130_fd_pr__nfet_01v8[gds]
let vth = @m.xcopy_m.msky130_fd_pr__nfet_01v8[vth]
let i_cell = -i(vdt)
let i_copy = -i(vdc)
let current_mismatch = 100 * abs(i_copy - i_cell) / i_cell
set gm_s = $&gm
set gmb_s = $&gmb
set gds_s = $&gds
set vth_s = $&vth
set vs_s = "$&v(scopy)"
set rsh_s = "$&v(rsh)"
set celsius_s = "$&v(celsius)"
set i_tail = $&i_cell
set current_pct = $&current_mismatch

* SMALL-SIGNAL DRAIN RESISTANCE
* At 1 kHz the gate and junction capacitances are negligible.
ac lin 1 1k 1k
let rid_sim = 1 / mag(i(vdt))
let rid_copy = 1 / mag(i(vdc))
let rts_sim = mag(v(scopy)) / mag(i(vdc))
let rid_small_signal = (1 / $gds_s) * (1 + rts_sim * ($gm_s + $gmb_s)) + rts_sim

* HAND VALUE
* Equations of "The MOSFET: Device Equations" (Leach), sections on gm, gmb, r0 and the Norton
* drain circuit. The tail runs in moderate inversion (0.11 to 0.15 V of overdrive above the
* threshold that the operating point reports), where the square law's 2 I / Vov gives up to 32 %
* too much gm, so gm is taken as 2 I / (Vov + 2 n UT), which tends to I / (n UT) in weak
* inversion, with n = 1 + gmb/gm. The body factor is from the kit's nfet_01v8 card, bin 4 (L 1 to
* 2 um, W 7 um and up): k1 = 0.517 V^0.5, k2 = -0.021, phi_s = 0.4 + UT ln(ndep/ni) = 1.00 V at
* ndep = 1.7e17 cm^-3. r0 = (V_A + V_DS) / I_D with V_A = 12.58 V per um of channel, from
* `signoff sim signoff/ring_vco.toml early --corner tt` (one 8/1 um finger at Vgs 0.81 V,
* Vds 0.9 V, Vsb 0.09 V: r0 I = 13.39 V). R_ts is the card's body sheet value at the corner over
* the drawn squares, plus its 345.8 ohm um head term over the width, with the body's tc1 of
* 0.514e-3/K.
let vov = $vgs_bias - $vs_s - $vth_s
let chi = 0.517 / (2 * sqrt(1.00 + $vs_s)) + 0.021
let thermal_voltage = 8.617e-5 * ($celsius_s + 273.15)
let gm_hand = 2 * $i_tail / (vov + 2 * (1 + chi) * thermal_voltage)
let gmb_hand = gm_hand * chi
let r0_hand = (12.58 * 1 + $vds_bias - $vs_s) / $i_tail
let rts_hand = ($rsh_s * (3 + 0.247) / 1.41 + 345.8 / (1.41 + 0.156)) * (1 + 0.514e-3 * ($celsius_s - 30))
let rid_hand = r0_hand * (1 + rts_hand * (gm_hand + gmb_hand)) + rts_hand

let rid_sim_kohm = rid_sim / 1e3
let rid_hand_kohm = rid_hand / 1e3
let rid_small_signal_kohm = rid_small_signal / 1e3
let rts_kohm = rts_sim / 1e3
let rts_hand_kohm = rts_hand / 1e3
let r0_kohm = 1 / $gds_s / 1e3
let r0_hand_kohm = r0_hand / 1e3
let copy_mismatch_pct = 100 * abs(rid_copy - rid_sim) / rid_sim
let current_mismatch_pct = $current_pct
let i_tail_ua = $i_tail * 1e6
let vds_tail_v = $vds_bias
let vgs_tail_v = $vgs_bias
let vov_v = vov
let gm_us = $gm_s * 1e6
let gmb_us = $gmb_s * 1e6
let gm_hand_us = gm_hand * 1e6
let gmb_hand_us = gmb_hand * 1e6
let gds_ns = $gds_s * 1e9
let f_ring_mhz = $ring_mhz / 1e6
let i_rid_v = $i_tail * rid_sim
let error_pct = 100 * abs(rid_hand - rid_sim) / rid_sim

print f_ring_mhz vds_tail_v vgs_tail_v vov_v i_tail_ua
print gm_us gm_hand_us gmb_us gmb_hand_us gds_ns
print r0_kohm r0_hand_kohm rts_kohm rts_hand_kohm
print current_mismatch_pct copy_mismatch_pct
print rid_hand_kohm rid_small_signal_kohm rid_sim_kohm i_rid_v

* VOIDED RUNS
* error_pct is printed only when the ring ran to the end of the record and the copy matches the
* cell; otherwise the row has no value and fails.
if $ring_cycles < 20
  echo "rid: only $ring_cycles whole cycles in the window; the ring is not running"
else
  if $ring_end < 145e-9
    echo "rid: the last rising crossing is at $ring_end s; the ring stopped before the end"
  else
    if current_mismatch_pct > 1
      echo "rid: the copy's current differs from vco_tail's by more than 1 %"
    else
      if copy_mismatch_pct > 1
        echo "rid: the copy's r_id differs from vco_tail's by more than 1 %"
      else
        print error_pct
      end
    end
  end
end
.endc
.end

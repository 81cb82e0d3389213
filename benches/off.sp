off ring_vco supply current in power-down, whole and by block
.include cells/ring_vco.spice
.include cells/vco_ready.spice
.include benches/io.spice

* EN LOW FROM THE START
.param vtune=0.8
vdd vdd 0 {vdd}
vio vio 0 {vdd}
vtune vtune_src 0 {vtune}
ven en_src 0 0
xio vio 0 vtune_src vtune en_src en ckout div vco_bench_io
xdut vdd 0 vtune en ckout ready ring_vco

* METERED COPY
* ring_vco's analog blocks, each on a 0 V meter, with a supply of their own. vco_ready stays out
* because a second d_cosim instance of its library crashes ngspice, so its kit buffers count in
* the whole figure only. No share is printed unless the copy draws within 1 % of xdut and holds
* VBN, VBP and stage 1 within 1 mV of it, so a copy that drifts from cells/ring_vco.spice shows.
vdm vdm 0 {vdd}
xiom vio 0 vtune_src vtune_met en_src en_met ckout_met div_met vco_bench_io
xmet vdm 0 vtune_met en_met ckout_met ring_vco_analog

.subckt ring_vco_analog VDD VSS VTUNE EN CKOUT
xv2i vdd_v2i VSS VTUNE EN vbn nbo clamp bias_ok vco_v2i
xcore vdd_core VSS vbn vbp rep EN outp outn vco_core
xota vdd_ota VSS rep vbp nbo EN clamp vco_ota
xbuf vdd_buf VSS outp outn EN CKOUT vco_buffer
vm_v2i VDD vdd_v2i 0
vm_core VDD vdd_core 0
vm_ota VDD vdd_ota 0
vm_buf VDD vdd_buf 0
cw_vbn vbn VSS 12f
cw_vbp vbp VSS 10f
cw_rep rep VSS 4f
cw_nbo nbo VSS 6f
cw_clamp clamp VSS 5f
cw_bok bias_ok VSS 3f
cw_outp outp VSS 6f
cw_outn outn VSS 6f
cw_ck CKOUT VSS 4f
.ends ring_vco_analog

.control
save i(vdd) i(vdm) i(v.xmet.vm_v2i) i(v.xmet.vm_core) i(v.xmet.vm_ota) i(v.xmet.vm_buf)
save v(vdd) v(xdut.vbn) v(xdut.vbp) v(xdut.xcore.s1p) v(xdut.xcore.s1n) v(ckout) v(ready)
save v(xmet.vbn) v(xmet.vbp) v(xmet.xcore.s1p) v(xmet.xcore.s1n)

* The operating point with EN low is only the transient's start: a failed one silently becomes
* a transient one, so the current is taken from the last 100 ns of the record.
tran 0.1n 300n

* SUPPLY CURRENT
meas tran total avg i(vdd) from=200n to=300n
meas tran early avg i(vdd) from=200n to=250n
meas tran late avg i(vdd) from=250n to=300n
meas tran copy avg i(vdm) from=200n to=300n
meas tran v2i avg i(v.xmet.vm_v2i) from=200n to=300n
meas tran core avg i(v.xmet.vm_core) from=200n to=300n
meas tran ota avg i(v.xmet.vm_ota) from=200n to=300n
meas tran buf avg i(v.xmet.vm_buf) from=200n to=300n

* STATE
meas tran vbn avg v(xdut.vbn) from=200n to=300n
meas tran vbp avg v(xdut.vbp) from=200n to=300n
meas tran s1p avg v(xdut.xcore.s1p) from=200n to=300n
meas tran s1n avg v(xdut.xcore.s1n) from=200n to=300n
meas tran supply avg v(vdd) from=200n to=300n
meas tran ckout_high max v(ckout) from=200n to=300n
meas tran ready_high max v(ready) from=200n to=300n
meas tran vbn_copy avg v(xmet.vbn) from=200n to=300n
meas tran vbp_copy avg v(xmet.vbp) from=200n to=300n
meas tran s1p_copy avg v(xmet.xcore.s1p) from=200n to=300n
meas tran s1n_copy avg v(xmet.xcore.s1n) from=200n to=300n

let i_off_ua = -total * 1e6
let i_off_drift_pct = 100 * abs(late - early) / abs(total)
let vbn_off_mv = vbn * 1e3
let vdd_minus_vbp_off_mv = (supply - vbp) * 1e3
let kick_off_mv = (s1p - s1n) * 1e3
let ckout_off_mv = ckout_high * 1e3
let ready_off_mv = ready_high * 1e3
print i_off_ua i_off_drift_pct vbn_off_mv vdd_minus_vbp_off_mv kick_off_mv ckout_off_mv ready_off_mv

* BLOCK SHARES
* The meters run from VDD into each block, so a block that draws current reads positive.
let state_error = vector(4)
let state_error[0] = abs(vbn_copy - vbn)
let state_error[1] = abs(vbp_copy - vbp)
let state_error[2] = abs(s1p_copy - s1p)
let state_error[3] = abs(s1n_copy - s1n)
let state_error_mv = 1e3 * maximum(state_error)
let copy_mismatch_pct = 100 * abs(copy - total) / abs(total)
print state_error_mv copy_mismatch_pct
if state_error_mv > 1
  echo "off: the metered copy does not sit in xdut's power-down state; no shares"
else
  if copy_mismatch_pct > 1
    echo "off: the metered copy draws a different current from ring_vco; no shares"
  else
    let i_off_v2i_ua = v2i * 1e6
    let i_off_core_ua = core * 1e6
    let i_off_ota_ua = ota * 1e6
    let i_off_buf_ua = buf * 1e6
    print i_off_v2i_ua i_off_core_ua i_off_ota_ua i_off_buf_ua
  end
end
.endc
.end

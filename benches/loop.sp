loop replica-bias loop gain, broken at VBP, at VTUNE 0.2, 0.8 and 1.4 V

.include cells/vco_ota.spice

* BLOCKS
* Nets as in ring_vco. The amplifier's output is split from VBP by the probe source, and the
* amplifier's current returns through vss_amp so that its tail current can be read.
.param vtune=0.2 vac=1 iac=0
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtune vtune_src 0 {vtune}
rsrc vtune_src vtune 10k
cpin vtune 0 50f
vamp vss_amp 0 0
xv2i vdd 0 vtune en vbn nbo clamp bias_ok vco_v2i
xcore vdd 0 vbn vbp rep en outp outn vco_core
xamp vdd vss_amp rep vbp amp_out nbo vco_ota_amp
xclamp vdd 0 rep vbp en clamp vco_ota_clamp

* WIRE LOADS
cw_vbn vbn 0 12f
cw_vbp vbp 0 10f
cw_rep rep 0 4f
cw_nbo nbo 0 6f
cw_clamp clamp 0 5f
cw_bok bias_ok 0 3f
cw_outp outp 0 6f
cw_outn outn 0 6f

* BREAK
* Middlebrook's double injection: a series voltage and a shunt current at the same point give
* the loop gain with both sides' loading.
vz vbp amp_out dc 0 ac {vac}
iz 0 amp_out dc 0 ac {iac}

* TAIL COPY
* A copy of the amplifier's tail at the same gate and drain voltages, because signoff may
* renumber a cell's devices and they cannot then be read by name. Its current must match the amplifier's
* within 2 %, so the copy cannot drift from the cell unnoticed.
ecopy dcopy 0 xamp.tail 0 1
xcopy dcopy nbo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
let pm_all = vector(3)
let ugb_all = vector(3)
let room_all = vector(3)
let copy_err = 0
let n = 0
foreach vt 0.2 0.8 1.4
  alterparam vtune=$vt
  alterparam vac=1
  alterparam iac=0
  reset

  * OPERATING POINT
  op
  let room = v(xamp.tail) - @m.xcopy.msky130_fd_pr__nfet_01v8[vdsat]
  let err = abs(abs(@m.xcopy.msky130_fd_pr__nfet_01v8[id] / i(vamp)) - 1)
  if err > copy_err
    let copy_err = err
  end
  let room_all[n] = room

  * VOLTAGE INJECTION
  ac dec 40 10k 10g
  let tv = -v(amp_out) / v(vbp)
  set first = $curplot

  * CURRENT INJECTION
  alterparam vac=0
  alterparam iac=1
  reset
  ac dec 40 10k 10g
  let ti = (1 + i(vz)) / (-i(vz))
  let tv = {$first}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)

  * UNITY CROSSING
  * interpolated in log frequency between the two points that straddle 0 dB
  if tdb[0] <= 0
    echo "error: the loop gain is below 0 dB at the lowest frequency"
    quit 1
  end
  if abs(tph[0]) > 45
    echo "error: the loop feeds back with the wrong sign"
    quit 1
  end
  let k = 0
  let last = length(tdb) - 1
  while k < last
    if tdb[k + 1] <= 0
      break
    end
    let k = k + 1
  end
  if k >= last
    echo "error: the loop gain never falls below 0 dB"
    quit 1
  end
  let share = tdb[k] / (tdb[k] - tdb[k + 1])
  let f0 = real(frequency[k])
  let f1 = real(frequency[k + 1])
  let pm_all[n] = 180 + tph[k] + share * (tph[k + 1] - tph[k])
  let ugb_all[n] = exp(ln(f0) + share * (ln(f1) - ln(f0))) / 1e6
  let n = n + 1
end

* FIGURES
let pm_low_deg = pm_all[0]
let pm_mid_deg = pm_all[1]
let pm_high_deg = pm_all[2]
let ugb_low_mhz = ugb_all[0]
let ugb_mid_mhz = ugb_all[1]
let ugb_high_mhz = ugb_all[2]
let pm_deg = vecmin(pm_all)
let ugb_mhz = vecmax(ugb_all)
let ota_tail_headroom_v = vecmin(room_all)
let tail_copy_error_pct = 100 * copy_err
print pm_low_deg pm_mid_deg pm_high_deg
print ugb_low_mhz ugb_mid_mhz ugb_high_mhz
print tail_copy_error_pct
if copy_err > 0.02
  echo "error: the tail copy differs from the amplifier's tail by more than 2 %"
  quit 1
end
print pm_deg ugb_mhz ota_tail_headroom_v
.endc
.end

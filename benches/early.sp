early Early voltage per um of channel of the tail's device at the ring's tail bias
* V_A = 1/lambda of r0 = (V_A + V_DS) / I_D
* one finger of vco_tail's device (8 um) at the tail's current density, drain at 0.9 V and
* source 0.09 V above the body, as in the running ring at tt
.param lchan=1
vd d 0 0.9
vg g 0 0.81
vs s 0 0.09
xm d g s 0 sky130_fd_pr__nfet_01v8 w=8 l={lchan} nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
foreach length 0.5 1 2 4
  alterparam lchan = $length
  reset
  op
  let id = -i(vd)
  let gds = @m.xm.msky130_fd_pr__nfet_01v8[gds]
  let va = id / gds - 0.81
  let va_per_um = va / $length
  echo "l = $length um"
  print id gds va va_per_um
end
.endc
.end

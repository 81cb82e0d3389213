pnoise_bias V-to-I with its floor driving the tail gates of the ring
.param vtune=0.8 vtail=0.9

* VTUNE through the loop filter's source impedance and the pin's wire load
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtune vtune_src 0 dc {vtune} ac 1
rsrc vtune_src vtune 10k
cpin vtune 0 50f
xv2i vdd 0 vtune en vbn nbo clamp bias_ok vco_v2i
cw_vbn vbn 0 12f

* TAILS
* four stages and the replica, drains held at the ring's common-source level
vtail tail 0 {vtail}
xt1 tail vbn 0 vco_tail
xt2 tail vbn 0 vco_tail
xt3 tail vbn 0 vco_tail
xt4 tail vbn 0 vco_tail
xt5 tail vbn 0 vco_tail
.end

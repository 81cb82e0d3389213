model_v2i V-to-I alone with its floor, VBN diode current against VTUNE

* EN tied to VDD, so a supply sweep keeps the block enabled
vdd vdd 0 {vdd}
vtune vtune 0 0.8
xv2i vdd 0 vtune vdd vbn nbo clamp bias_ok vco_v2i
cw_vbn vbn 0 12f
.end

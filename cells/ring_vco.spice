* ring_vco top level
.subckt ring_vco VDD VSS VTUNE EN CKOUT READY
xv2i VDD VSS VTUNE EN vbn nbo clamp bias_ok vco_v2i
xcore VDD VSS vbn vbp rep EN outp outn vco_core
xota VDD VSS rep vbp nbo EN clamp vco_ota
xbuf VDD VSS outp outn EN CKOUT vco_buffer
xready VDD VSS CKOUT EN bias_ok READY vco_ready

* WIRE LOADS
* Estimated at 0.15 fF/um of met1/met2 plus via stacks; lengths from the floorplan row of
* vco_core (about 60 um) and the blocks placed along it.
cw_vbn vbn VSS 12f
cw_vbp vbp VSS 10f
cw_rep rep VSS 4f
cw_nbo nbo VSS 6f
cw_clamp clamp VSS 5f
cw_bok bias_ok VSS 3f
cw_outp outp VSS 6f
cw_outn outn VSS 6f
cw_ck CKOUT VSS 4f
cw_ready READY VSS 4f
.ends ring_vco
